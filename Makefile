# mazecoil-lna
PYTHON ?= python3
CONFIG := signoff/lna.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise supply
COILS := coils/coil_lg.spice coils/coil_ls.spice coils/coil_ld.spice coils/coils_coupled.spice
STRAPS := coils/vss_return.spice
TOP_COILS = $(shell awk 'tolower($$1) ~ /^x/ && $$NF ~ /^coils?_/ { print $$NF }' netlist/lna.spice | sort -u)
CORE := $(wildcard netlist/lna_*.spice)
GDS := build/gds/lna_core.gds
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# Give each KLayout run its own TMPDIR. The kit's PCell library writes its
# preprocessed modules under a fixed name there and removes them, and the
# sign-off's fault builds draw the core side by side.
KIT_KLAYOUT_RUN = tmp=$$(mktemp -d) && trap 'rm -rf "$$tmp"' EXIT && TMPDIR=$$tmp KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz
TOOLS := ngspice klayout magic netgen signoff
STAMP := build/requirements.stamp

.PHONY: all setup check coils sims layout rules klayout-lvs picture macro macro-check macro-picture coupling-record coil-layout coil-picture coil-check test pytest signoff gmid crossings wires two-tone large-signal switch-two-tone sweeps temperature datasheet clean

all: coils sims

# Name each stage of make test as it starts
announce = $(if $(TESTING),@echo "test: $1")
test: TESTING = yes

# Check the tools, Python and the PDK, then install the Python packages once
setup: $(STAMP)

check:
	@missing=""; for tool in $(TOOLS); do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	[ -z "$$missing" ] || { echo "setup: not found on PATH:$$missing"; exit 1; }
	@command -v $(PYTHON) >/dev/null || { echo "setup: $(PYTHON) is not on PATH, and Python 3.11 or later is needed"; exit 1; }
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || \
		{ echo "setup: $(PYTHON) is $$($(PYTHON) -V 2>&1), and the calculator needs 3.11 or later (tomllib)"; exit 1; }
	@[ -n "$(PDK_ROOT)" ] || { echo "setup: PDK_ROOT is not set, and it must name the folder that holds ihp-sg13g2"; exit 1; }
	@[ -d "$(PDK_ROOT)/ihp-sg13g2" ] || { echo "setup: PDK_ROOT=$(PDK_ROOT) does not hold ihp-sg13g2"; exit 1; }

$(STAMP): requirements.txt | check
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

# Write the coils, and fail if one that the top level uses is missing or stale
coils: $(COILS) $(STRAPS)
	@[ -n "$(TOP_COILS)" ] || { echo "coils: no coil instance found in netlist/lna.spice"; exit 1; }
	@for coil in $(TOP_COILS); do \
		[ -s coils/$$coil.spice ] && [ ! coils/coils.toml -nt coils/$$coil.spice ] || \
			{ echo "coils: netlist/lna.spice uses $$coil, but coils/$$coil.spice was not written"; exit 1; }; \
	done

$(COILS) &: coils/coils.toml $(wildcard mazecoil/*.py) | $(STAMP)
	$(PYTHON) -m mazecoil coils coils/coils.toml

$(STRAPS): coils/straps.toml $(wildcard mazecoil/*.py) | $(STAMP)
	$(PYTHON) -m mazecoil straps coils/straps.toml

# Draw the active core with the kit's PCells. A failed or empty drawing is
# removed, so that the next run draws it again.
layout: $(GDS)

$(GDS): layout/lna_core.py layout/layers.py | $(STAMP)
	@mkdir -p $(dir $@) && rm -f $@
	$(KIT_KLAYOUT_RUN) -rd gds=$@ -r layout/lna_core.py || { rm -f $@; exit 1; }
	@[ -s $@ ] || { rm -f $@; echo "layout: klayout ran, but $@ was not written"; exit 1; }

# Measure LU.b and the wide-line spacing rules on the drawn core, then its DC
# paths at the currents of the supply bench at ff_cold
PATHS_RUN := signoff sim $(CONFIG) supply --corner ff_cold --samples 0
PATHS_LOG := build/signoff/lna.sim.supply/spec/supply/ff_cold/run.log

rules: coils $(GDS)
	$(call announce,rules)
	$(PYTHON) layout/rules.py $(GDS)
	$(PATHS_RUN) > build/paths-currents.txt 2>&1 || { echo "rules: $(PATHS_RUN) failed, last lines:"; tail -n 30 build/paths-currents.txt; exit 1; }
	$(PYTHON) layout/paths.py $(GDS) layout/paths.toml --currents $(PATHS_LOG) --corner ff_cold --run "$(PATHS_RUN)" --netlist netlist/lna.spice

# The kit's own KLayout LVS. Its reader takes CDL element letters, so the
# netlists' x lines of devices become M, C and R lines first.
LVS_LOG := build/klayout-lvs/run.log

klayout-lvs: $(GDS)
	$(call announce,klayout-lvs)
	@rm -rf build/klayout-lvs && mkdir -p build/klayout-lvs
	cat $(CORE) | sed -E 's/;.*//; s/^x(\S+)(.*\ssg13_lv_[np]mos\s)/M\1\2/; s/^x(\S+)(.*\scap_cmim\s)/C\1\2/; s/^x(\S+)(.*\s(rppd|rsil)\s)/R\1\2/' \
		> build/klayout-lvs/lna_core.cdl
	@status=0; $(PYTHON) $(KIT_KLAYOUT)/tech/lvs/run_lvs.py --layout=$(GDS) --netlist=build/klayout-lvs/lna_core.cdl \
		--topcell=lna_core --run_mode=deep --run_dir=build/klayout-lvs > $(LVS_LOG) 2>&1 || status=$$?; \
	grep -E "Status|Outcome" $(LVS_LOG); \
	if [ $$status -ne 0 ] || ! grep -q "Comparison mode: PASS" $(LVS_LOG); then \
		echo "klayout-lvs: failed (exit $$status), last lines of $(LVS_LOG):"; tail -n 30 $(LVS_LOG); exit 1; \
	fi

# Picture of the drawn core for the documents
picture: $(GDS)
	$(KIT_KLAYOUT_RUN) -rd gds=$(GDS) -rd png=doc/lna_core_layout.png -r layout/picture.py

# Place the core and the three coils into the macro. A failed or empty
# drawing is removed, so that the next run draws it again.
MACRO_GDS := build/gds/lna_macro.gds
MACRO_PARTS := $(GDS) build/gds/coil_lg_bare.gds build/gds/coil_ls.gds build/gds/coil_ld.gds

macro: $(MACRO_GDS)

$(MACRO_GDS): $(MACRO_PARTS) coils/coils.toml layout/macro.py layout/layers.py $(wildcard mazecoil/*.py) | $(STAMP)
	@mkdir -p $(dir $@) && rm -f $@
	$(PYTHON) layout/macro.py coils/coils.toml $(MACRO_PARTS) --gds $@ || { rm -f $@; exit 1; }
	@[ -s $@ ] || { rm -f $@; echo "macro: $@ was not written"; exit 1; }

# Hold the drawn macro to the coil file: area, centres, leads and where they
# land, LU.b and the wide-line spacing rules
macro-check: $(MACRO_GDS) | $(STAMP)
	$(call announce,macro-check)
	$(PYTHON) layout/macro_check.py coils/coils.toml $(MACRO_GDS)

# Picture of the macro for the documents
macro-picture: $(MACRO_GDS)
	$(KIT_KLAYOUT_RUN) -rd gds=$(MACRO_GDS) -rd png=doc/lna_macro_layout.png -rd size=1400x600 -r layout/picture.py

# S21, S11, K and NF at every corner with the coils apart, coupled, and on
# Magic's capacitance to SUB, outside CI (design notes, "Drawn coils and the macro")
coupling-record: coils $(GDS) | $(STAMP)
	$(PYTHON) scripts/coupling_record.py

# Draw coil_lg on its shield from coils/shielded/coils.toml, once with the
# shield and once bare, and the amplifier's coil_ls and coil_ld from
# coils/coils.toml. A failed or empty drawing is removed, so that the next run
# draws it again.
SHIELDED := coils/shielded/coils.toml
COIL_GDS := build/gds/coil_lg.gds build/gds/coil_lg_bare.gds build/gds/coil_ls.gds build/gds/coil_ld.gds
INDUCTOR2 := $(addprefix coils/inductor2/,inductor2.spice coil_lg.spice coil_ls.spice coil_ld.spice)
COIL_EXTRACTED := $(patsubst %,build/coils/%.extracted.spice,coil_lg coil_ls coil_ld)

coil-layout: $(COIL_GDS) coils/shielded/coil_lg.spice $(INDUCTOR2) $(COIL_EXTRACTED)

coils/shielded/coil_lg.spice: $(SHIELDED) $(wildcard mazecoil/*.py) | $(STAMP)
	$(PYTHON) -m mazecoil coils $(SHIELDED)

# Write the kit's inductor2 as every drawn coil's circuit, and each coil's
# schematic as one inductor2. coil_lg takes its shielded form, which
# signoff/coil_lg.toml signs off.
$(INDUCTOR2) &: $(SHIELDED) coils/coils.toml $(wildcard mazecoil/*.py) | $(STAMP)
	$(PYTHON) -m mazecoil inductor2 coils/inductor2 $(SHIELDED) coils/coils.toml

# Extract each drawn coil as one inductor2 and the capacitance to SUB that
# Magic finds beyond the calculator's circuit
$(COIL_EXTRACTED): build/coils/%.extracted.spice: build/gds/%.gds layout/coil_check.py $(wildcard mazecoil/*.py) | $(STAMP)
	$(PYTHON) layout/coil_check.py $(if $(filter coil_lg,$*),$(SHIELDED),coils/coils.toml) $* $< --extracted $@ \
		|| { rm -f $@; exit 1; }

$(COIL_GDS): build/gds/%.gds: $(SHIELDED) coils/coils.toml layout/coil.py layout/layers.py $(wildcard mazecoil/*.py) | $(STAMP)
	@mkdir -p $(dir $@) && rm -f $@
	$(PYTHON) layout/coil.py $(if $(filter coil_lg%,$*),$(SHIELDED),coils/coils.toml) $(patsubst %_bare,%,$*) $@ \
		$(if $(filter %_bare,$*),--bare) || { rm -f $@; exit 1; }
	@[ -s $@ ] || { rm -f $@; echo "coil-layout: $@ was not written"; exit 1; }

# Picture of the drawn coil_lg for the documents
coil-picture: build/gds/coil_lg.gds
	$(KIT_KLAYOUT_RUN) -rd gds=$< -rd png=doc/coil_lg_layout.png -rd size=900x900 -r layout/picture.py

# Check the drawn coils against the calculator. Magic extracts one coil at a
# time: coil_lg bare and shielded, then coil_ls and coil_ld, each beside
# coil_lg bare, since a bare coil has no shielded twin to be held to.
coil-check: $(COIL_GDS) | $(STAMP)
	$(call announce,coil-check)
	$(PYTHON) layout/coil_check.py $(SHIELDED) coil_lg build/gds/coil_lg.gds --bare build/gds/coil_lg_bare.gds --pending signoff/pending
	$(PYTHON) layout/coil_check.py coils/coils.toml coil_ls build/gds/coil_ls.gds --pending signoff/pending --reference $(SHIELDED) coil_lg build/gds/coil_lg_bare.gds
	$(PYTHON) layout/coil_check.py coils/coils.toml coil_ld build/gds/coil_ld.gds --pending signoff/pending --reference $(SHIELDED) coil_lg build/gds/coil_lg_bare.gds

# Run each bench once at the typical corner, without mismatch samples
sims: coils $(GDS)
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done
	@echo
	@echo "Results at tt (extracted core, coil models)"
	@for bench in $(BENCHES); do \
		tail -n +3 build/signoff/lna.sim.$$bench/spec/table.md || exit 1; \
	done

pytest: $(STAMP)
	$(call announce,pytest)
	$(PYTHON) -m pytest -s -rxX tests

# Sign off every configuration in signoff/
signoff: coils $(GDS) coil-layout macro
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "$(if $(TESTING),test: )signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Close with each configuration's table, the worst value of every row and its
# corner. The run folder takes the configuration's file name.
test: pytest rules klayout-lvs coil-check macro-check signoff
	@for config in $(CONFIGS); do \
		table=build/signoff/$$(basename $$config .toml)/spec/table.md; \
		[ -s $$table ] || { echo "test: signoff run $$config left no $$table"; exit 1; }; \
		echo; echo "Results of signoff run $$config ($$table)"; \
		cat $$table; \
	done

# Run a command with its output in a log, and show the log's end if it fails
logged = $(1) > $(2) 2>&1 || { echo "$@: failed, last lines of $(2):"; tail -n 30 $(2); exit 1; }

# Run the benches once at each corner crossing, and the modes bench at the
# leakage corner, outside sign-off
CROSSINGS := ss_cold ff_hot_low ss_fast_passives_cold ss_fast_passives_hot ff_slow_passives_cold ff_slow_passives_hot

crossings: coils $(GDS)
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
		for bench in $(BENCHES); do \
			log=build/crossings/$$bench.$$corner.txt; \
			echo "signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0"; \
			$(call logged,signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0,$$log); \
			grep -E "^(row|$$bench )" $$log; \
		done; \
	done
	@echo "signoff sim benches/crossings.toml supply --corner ss_cold --samples 10"
	@log=build/crossings/supply.ss_cold.mismatch.txt; \
	$(call logged,signoff sim benches/crossings.toml supply --corner ss_cold --samples 10,$$log); \
	grep -E "^(row|supply )" $$log
	@echo "signoff sim benches/crossings.toml modes --corner leakage --samples 0"
	@log=build/crossings/modes.leakage.txt; \
	$(call logged,signoff sim benches/crossings.toml modes --corner leakage --samples 0,$$log); \
	grep -E "^(row|modes )" $$log

# The sparam and noise benches with every bond wire at 1 pH, half its bound
# and its bound, in every combination, at every corner of the stated ranges
# (the sign-off corners and those of benches/wires.toml), outside sign-off.
# Each wire keeps its bound's resistance.
WIRE_CORNERS = $(shell $(PYTHON) -c "from lnamodel.sweeps import corners; print(','.join(corners('benches/wires.toml')))")
WIRE_GRID := --at vdd_inductance=1e-12,0.5e-9,1e-9 --at vddo_inductance=1e-12,0.5e-9,1e-9 \
	--at vss_inductance=1e-12,0.25e-9,0.5e-9 --at vsso_inductance=1e-12,0.5e-9,1e-9

wires: coils $(GDS)
	@mkdir -p build/wires
	@[ -n "$(WIRE_CORNERS)" ] || { echo "wires: no corner read from benches/wires.toml and the file it includes"; exit 1; }
	@for bench in sparam noise; do \
		log=build/wires/$$bench.txt; \
		command="signoff sim benches/wires.toml $$bench --corner $(WIRE_CORNERS) --samples 0 -j 8 $(WIRE_GRID)"; \
		echo "$$command"; \
		$(call logged,$$command,$$log); \
		grep -E "^row " $$log; \
	done

# Transistor two-tone of the whole amplifier at tt over input levels up past
# 1 dB compression, with the model's intercept and compression beside it
TWO_TONE_RUN := signoff sim benches/two_tone.toml two_tone --corner tt --samples 0
TWO_TONE_LOG := build/two-tone.txt

two-tone: coils $(GDS)
	@mkdir -p build
	@echo "$(TWO_TONE_RUN)"
	@$(call logged,$(TWO_TONE_RUN),$(TWO_TONE_LOG))
	@grep -E "^two_tone " $(TWO_TONE_LOG)
	@echo "two-tone: levels and powers in build/signoff/two_tone.sim.two_tone/spec/two_tone/tt/two_tone.csv"

# High-gain transistor two-tone at ff_cold as drawn and with the low-gain
# switch left out, whose drain follows the tank above VDD
SWITCH_RUN := signoff sim benches/two_tone.toml switch_two_tone --corner ff_cold --samples 0
SWITCH_LOG := build/switch-two-tone.txt

switch-two-tone: coils $(GDS)
	@mkdir -p build
	@echo "$(SWITCH_RUN)"
	@$(call logged,$(SWITCH_RUN),$(SWITCH_LOG))
	@grep -E "^switch_two_tone " $(SWITCH_LOG)
	@echo "switch-two-tone: levels and powers in build/signoff/two_tone.sim.switch_two_tone/spec/switch_two_tone/ff_cold"

# Large-signal runs of the whole amplifier, outside sign-off: the RF envelope
# after EN rises at tt and ss_cold, and the largest input power that keeps
# every device inside its voltage limits at tt and ff_cold, with EN high and
# low as separate runs. Each entry is bench:corners:sweep:figures, where sweep
# is an --at setting or empty, and up to four runs go side by side.
LARGE_SIGNAL_RUNS := \
	wake_envelope:tt,ss_cold::envelope_settle_us,output_power_dbm,current_wake_up_us \
	max_input:tt,ff_cold:max_input_enable=1,0:max_input_dbm_on,max_input_dbm_off

large-signal: coils $(GDS)
	@mkdir -p build/large-signal
	@for run in $(LARGE_SIGNAL_RUNS); do \
		bench=$${run%%:*}; rest=$${run#*:}; corners=$${rest%%:*}; rest=$${rest#*:}; \
		sweep=$${rest%%:*}; figures=$${rest#*:}; \
		log=build/large-signal/$$bench.txt; \
		command="signoff sim benches/large_signal.toml $$bench --corner $$corners --samples 0 -j 4$${sweep:+ --at $$sweep}"; \
		echo "$$command"; \
		$(call logged,$$command,$$log); \
		for corner in $$(echo $$corners | tr , ' '); do \
			lines=$$(grep -E "^$$bench $$corner[ :]" $$log); \
			for figure in $$(echo $$figures | tr , ' '); do \
				echo "$$lines" | grep -qE "[:,] $$figure=" || \
					{ echo "large-signal: $$bench at $$corner printed no $$figure, see $$log"; exit 1; }; \
			done; \
			echo "$$lines"; \
		done; \
	done
	@grep "set by" build/signoff/large_signal.sim.max_input/spec/max_input/*/run.log
	@echo "large-signal: peaks per level and pair in build/signoff/large_signal.sim.max_input/spec/max_input/CORNER_max_input_enable_*/max_input.csv"

# Two-tone and dynamic-range sweeps of the model, from the model runs of
# signoff run $(CONFIG) and the transistor points of make two-tone
sweeps: $(STAMP)
	$(PYTHON) -m lnamodel sweeps --config $(CONFIG)

# S21 and NF at 2.44 GHz at tt from -40 to 85 C at 1.08, 1.2 and 1.32 V, with
# the first cut's curves dashed beside them
TEMPERATURE_FIRST_CUT := doc/temperature_first_cut.csv

temperature: coils $(GDS) | $(STAMP)
	$(PYTHON) scripts/temperature.py $(if $(wildcard $(TEMPERATURE_FIRST_CUT)),--first-cut $(TEMPERATURE_FIRST_CUT))

# Write doc/datasheet.md and its plots from results that are already present.
# Nothing is rerun here, so each input names the command that makes it.
DATASHEET_INPUTS := \
	build/signoff/lna/spec/values.csv:"signoff run $(CONFIG)" \
	build/signoff/two_tone.sim.two_tone/spec/two_tone/tt/command.log:"make two-tone" \
	build/signoff/large_signal.sim.wake_envelope/spec/wake_envelope/tt/post.log:"make large-signal" \
	build/signoff/large_signal.sim.max_input/spec/max_input/tt_max_input_enable_1.0/run.log:"make large-signal" \
	doc/sweeps_two_tone.png:"make sweeps" \
	doc/sweeps_sfdr.png:"make sweeps" \
	doc/lna_core_layout.png:"make picture" \
	build/gds/lna_macro.gds:"make macro" \
	doc/lna_macro_layout.png:"make macro-picture" \
	build/temperature/temperature.csv:"make temperature" \
	doc/temperature.png:"make temperature"

datasheet: $(STAMP)
	@missing=0; for input in $(DATASHEET_INPUTS); do \
		[ -s "$${input%%:*}" ] || { echo "datasheet: $${input%%:*} is missing, run $${input#*:} first"; missing=1; }; \
	done; [ $$missing -eq 0 ]
	$(PYTHON) scripts/datasheet.py

gmid: $(STAMP)
	$(PYTHON) scripts/gmid_table.py

clean:
	rm -rf build
