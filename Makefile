# mazecoil-lna
PYTHON ?= python3
CONFIG := signoff/lna.toml
BENCHES := sparam noise supply
COILS := coils/coil_lg.spice coils/coil_ls.spice coils/coil_ld.spice

.PHONY: all coils sims test pytest signoff gmid clean

all: coils sims

coils: $(COILS)

$(COILS): coils/coils.toml $(wildcard mazecoil/*.py)
	$(PYTHON) -m mazecoil coils coils/coils.toml

# Run each bench once at the typical corner, without mismatch samples
sims: coils
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done
	@echo
	@echo "Results at tt (schematic)"
	@for bench in $(BENCHES); do \
		tail -n +3 build/signoff/lna.sim.$$bench/spec/table.md; \
	done

pytest:
	$(PYTHON) -m pytest -s tests

# Sign off every configuration in signoff/
signoff: coils
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff

gmid:
	$(PYTHON) scripts/gmid_table.py

clean:
	rm -rf build
