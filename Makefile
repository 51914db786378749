# Coaly: benches, sizing, records and tests

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise sp idle tran
WORK ?= build/work

.PHONY: all setup test pytest docs core gds magic own lef rules signoff $(SIGNOFF_RUNS) bench-tt crossings extraction assembly size cells twotone twotone-high-gain twotone-low-gain diagnosis fullband plots xschem clean

all: test

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the test command of the README and of CI
# Its parts need nothing from each other once the core is built, so they run side by side,
# each one's output printed whole when it ends: pytest, the documents, the rule script and
# one signoff run per configuration.
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

test:
	@$(MAKE) --no-print-directory -j 8 --output-sync=target pytest docs rules $(SIGNOFF_RUNS)

# Every part but coaly's signoff run, the longest, runs at a lower priority, so that it
# takes the cores that coaly leaves idle rather than stretch it.
pytest docs rules $(filter-out signoff-coaly,$(SIGNOFF_RUNS)): RUN := nice -n 10

# signoff splits its jobs evenly between the planted faults, so on 8 jobs the two faults
# that run the model bench at four corners get two each and take two rounds, while the
# other two finish in seconds. 16 jobs run all four corners at once; every bench is one
# ngspice thread, so the extra jobs only queue for a core (same figures, 289 s to 238 s).
signoff-coaly: SIGNOFF_FLAGS := -j 16

# drawn core: GDS, Magic's extraction, our own extracted netlist, in that order, and the
# assembly's LEF abstract
# lna_bias is drawn and extracted with the others but needs no netlist of our own.
CORE_CELLS := lna_stage lna_tuning
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

core: own lef

gds: setup
	$(PYTHON) layout/draw_core.py

# The core configuration has layout keys only, so this is always Magic's own netlist.
magic: gds
	signoff extract signoff/coaly_core.toml --to build/magic --out build/magic/log

own: magic
	$(PYTHON) layout/own_netlist.py $(CORE_CELLS) --magic build/magic --gds build/gds --out build/own

# coaly_core's abstract, written by Magic from the drawn assembly
lef: gds
	@mkdir -p build/lef
	rm -f build/lef/coaly_core.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/write_lef.tcl > build/lef/magic.log 2>&1 || { cat build/lef/magic.log; exit 1; }
	test -s build/lef/coaly_core.lef || { cat build/lef/magic.log; exit 1; }

# our own rule measurements, with the current density of the DC paths at the idle bench's
# largest currents
# The process specification's current limits hold at 105 C, so the hottest crossing with
# the largest current (ff, 85 C, 1.32 V, bcs passives) joins the sign-off corners; its
# corner comes from the crossings' configuration, which includes the sign-off corners.
# The corners run in one signoff call, two at a time, because a second call on the same
# bench is refused while the first holds its output folder.
RULE_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot_1v32
RULE_NETS := --nets lna_stage:s,mid,d,dump,vdd=main --nets lna_stage:vss,rep=reference --unlabelled mid=s,d \
	--nets lna_tuning:d=main --nets lna_tuning:vdd=supply

rules: gds own
	@mkdir -p build/rules
	$(PYTHON) tools/crossings.py --out build/rules --config-only
	$(RUN) signoff sim build/rules/crossings.toml idle --corner $(RULE_CORNERS) --samples 0 -j 2 \
		--out build/rules/idle > build/rules/idle.log 2>&1 || { cat build/rules/idle.log; exit 1; }
	grep '^idle ' build/rules/idle.log > build/rules/idle.txt || { cat build/rules/idle.log; exit 1; }
	$(PYTHON) layout/rules.py $(foreach cell,$(CORE_CELLS),build/gds/$(cell).gds) \
		--currents build/rules/idle.txt --corners $(RULE_CORNERS) $(RULE_NETS)

pytest: setup
	$(RUN) $(PYTHON) -m pytest -q tests

# every doc/*.rst to HTML; a warning, a missing or large image or too many PNG files fail
docs: setup
	$(RUN) $(PYTHON) tools/render_docs.py --folder doc --out build/docs

signoff: $(SIGNOFF_RUNS)

signoff-%: setup core
	@echo "== signoff run signoff/$*.toml"
	$(RUN) signoff run signoff/$*.toml $(SIGNOFF_FLAGS)

# every bench once at tt, no mismatch samples, with its wall time
bench-tt: setup core
	@set -eo pipefail; for bench in $(BENCHES); do \
		start=$$(date +%s.%N); \
		signoff sim signoff/coaly.toml $$bench --corner tt --samples 0 | grep "^$$bench tt:"; \
		echo "$$bench tt: $$(awk "BEGIN { printf \"%.1f\", $$(date +%s.%N) - $$start }") s wall"; \
	done

# the shortest benches at the corner crossings outside CI, recorded
crossings: setup core
	$(PYTHON) tools/crossings.py --out build/crossings --record doc/records/crossings.md

# gain, NF, S11 and K in both modes on the assembly's extraction against the leaves', recorded
assembly: setup core
	signoff extract signoff/coaly_assembly.toml --to build/assembly --out build/assembly/log
	$(PYTHON) tools/assembly_record.py --magic build/magic --assembly build/assembly \
		--work $(WORK)/assembly --record doc/records/assembly.md

# gain, NF, S11 and K on the schematic and on both extracted netlists, recorded
extraction: setup core
	$(PYTHON) tools/extraction_record.py --out build/extraction --record doc/records/extraction.md

# the sizing table; every two-port also lands as a Touchstone file in $(WORK)/size
size: setup
	$(PYTHON) tools/size_lna.py --out tools/sizing_table.md --work $(WORK)/size

# the stage as drawn against fewer, wider devices, at tt on schematic leaves, recorded
cells: setup
	$(PYTHON) tools/cells_vs_fingers.py --work $(WORK)/cells --out doc/records/cells_vs_fingers.md

# linearity and device stress on transistors and on the fitted model at the four sign-off
# corners and the slow crossing with bcs passives at -40 C, and the full band on both, recorded
# twotone also records low gain on transistors alone at three corners, in a record of its
# own, so that either mode can be renewed alone.
# Both keep their raw points in build/records for the plots. JOBS sets the ngspice runs at a
# time, at each corner for twotone, whose corners run side by side.
twotone: twotone-high-gain twotone-low-gain

twotone-high-gain: setup core
	$(PYTHON) tools/twotone.py --corners tt,ss_hot,ss_cold,ff_cold,ss_cold_bcs --low-gain-corners "" \
		--work $(WORK)/twotone --out doc/records/twotone.md --jobs $(or $(JOBS),2)

twotone-low-gain: setup core
	$(PYTHON) tools/twotone.py --corners "" --low-gain-corners tt,ss_cold,ff_cold \
		--work $(WORK)/twotone --out doc/records/twotone_low_gain.md --jobs $(or $(JOBS),2)

# the two-tone test with the gain stage, then the mixer stand-in, made linear, recorded
diagnosis: setup core
	$(PYTHON) tools/linearity_diagnosis.py --work $(WORK)/diagnosis --out doc/records/linearity_diagnosis.md \
		--jobs $(or $(JOBS),2)

fullband: setup core
	$(PYTHON) tools/fullband.py --work $(WORK)/fullband --out doc/records/fullband.md

# the xschem testbench's netlist, to look at or to run by hand beside the kit's .spiceinit
xschem:
	xschem -n -s -q -x -r --no_x --rcfile xschem/xschemrc -o build/xschem xschem/coaly_tb.sch < /dev/null

# the datasheet's plots from those points
plots: setup
	$(PYTHON) tools/plot_datasheet.py --points build/records --out doc/plots

clean:
	rm -rf build
