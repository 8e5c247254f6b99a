# mazecoil-lna
PYTHON ?= python3
CONFIG := signoff/lna.toml
BENCHES := sparam noise supply
COILS := coils/coil_lg.spice coils/coil_ls.spice coils/coil_ld.spice
CORE := $(wildcard netlist/lna_*.spice)
GDS := build/gds/lna_core.gds
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all coils sims layout rules klayout-lvs picture test pytest signoff gmid crossings clean

all: coils sims

coils: $(COILS)

$(COILS): coils/coils.toml $(wildcard mazecoil/*.py)
	$(PYTHON) -m mazecoil coils coils/coils.toml

# Draw the active core with the kit's PCells
layout: $(GDS)

$(GDS): layout/lna_core.py
	@mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -rd gds=$@ -r layout/lna_core.py

# Measure LU.b and the wide-line spacing rules on the drawn core
rules: $(GDS)
	$(PYTHON) layout/rules.py $(GDS)

# The kit's own KLayout LVS. Its reader takes CDL element letters, so the
# netlists' x lines of devices become M, C and R lines first.
klayout-lvs: $(GDS)
	@rm -rf build/klayout-lvs && mkdir -p build/klayout-lvs
	cat $(CORE) | sed -E 's/;.*//; s/^x(\S+)(.*\ssg13_lv_[np]mos\s)/M\1\2/; s/^x(\S+)(.*\scap_cmim\s)/C\1\2/; s/^x(\S+)(.*\srppd\s)/R\1\2/' \
		> build/klayout-lvs/lna_core.cdl
	$(PYTHON) $(KIT_KLAYOUT)/tech/lvs/run_lvs.py --layout=$(GDS) --netlist=build/klayout-lvs/lna_core.cdl \
		--topcell=lna_core --run_mode=deep --run_dir=build/klayout-lvs > build/klayout-lvs/run.log 2>&1 || true
	@grep -E "Status|Outcome" build/klayout-lvs/run.log
	@grep -q "Comparison mode: PASS" build/klayout-lvs/run.log

# Picture of the drawn core for the documents
picture: $(GDS)
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -rd gds=$(GDS) -rd png=doc/lna_core_layout.png -r layout/picture.py

# Run each bench once at the typical corner, without mismatch samples
sims: coils $(GDS)
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done
	@echo
	@echo "Results at tt (extracted core, coil models)"
	@for bench in $(BENCHES); do \
		tail -n +3 build/signoff/lna.sim.$$bench/spec/table.md; \
	done

pytest:
	$(PYTHON) -m pytest -s tests

# Sign off every configuration in signoff/
signoff: coils $(GDS)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest rules klayout-lvs signoff

# Run the benches once at each corner crossing, outside sign-off
CROSSINGS := ss_cold ff_hot_low ss_fast_passives_cold ss_fast_passives_hot ff_slow_passives_cold ff_slow_passives_hot

crossings: coils $(GDS)
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
		for bench in $(BENCHES); do \
			echo "signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0"; \
			signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
				> build/crossings/$$bench.$$corner.txt 2>&1 || exit 1; \
			grep -E "^(row|$$bench )" build/crossings/$$bench.$$corner.txt; \
		done; \
	done
	@echo "signoff sim benches/crossings.toml supply --corner ss_cold --samples 10"
	@signoff sim benches/crossings.toml supply --corner ss_cold --samples 10 \
		> build/crossings/supply.ss_cold.mismatch.txt 2>&1
	@grep -E "^(row|supply )" build/crossings/supply.ss_cold.mismatch.txt

gmid:
	$(PYTHON) scripts/gmid_table.py

clean:
	rm -rf build
