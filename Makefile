# mazecoil-lna
PYTHON ?= python3
CONFIG := signoff/lna.toml
BENCHES := sparam noise supply
COILS := coils/coil_lg.spice coils/coil_ls.spice coils/coil_ld.spice

.PHONY: all coils sims test pytest signoff gmid crossings clean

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

# Run the benches once at each corner crossing, outside sign-off
CROSSINGS := ss_cold ff_hot_low ss_fast_passives_cold ss_fast_passives_hot ff_slow_passives_cold ff_slow_passives_hot

crossings: coils
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
		for bench in $(BENCHES); do \
			echo "signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 --schematic"; \
			signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 --schematic \
				> build/crossings/$$bench.$$corner.txt 2>&1 || exit 1; \
			grep -E "^(row|$$bench )" build/crossings/$$bench.$$corner.txt; \
		done; \
	done
	@echo "signoff sim benches/crossings.toml supply --corner ss_cold --samples 10 --schematic"
	@signoff sim benches/crossings.toml supply --corner ss_cold --samples 10 --schematic \
		> build/crossings/supply.ss_cold.mismatch.txt 2>&1
	@grep -E "^(row|supply )" build/crossings/supply.ss_cold.mismatch.txt

gmid:
	$(PYTHON) scripts/gmid_table.py

clean:
	rm -rf build
