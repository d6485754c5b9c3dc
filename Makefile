# ALRIC: tests, sign-off and plots
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: check test signoff loop loop-whole oscillator detector pump model logic plots blocks divider phase-noise tank charge settled

check: test wired signoff

test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, because the loop bench leaves cores idle for most of
# its hour. Each one's report follows when all have ended.
signoff: wired
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# typical closed loop on transistors, with each simulation's start and end printed as it goes
LOOP_LOG := build/signoff/alric.sim.loop/spec/loop/tt/command.log

loop: wired
	rm -f $(LOOP_LOG)
	$(PYTHON) bench/follow.py $(LOOP_LOG) -- $(SIGNOFF) sim signoff/alric.toml loop --corner tt

# The loop bench, and beside it every block on transistors for 3.5 us from the settling run's
# start, with the drawn divider. The whole run takes about two hours of one core, so it runs
# from a configuration in build/ that lengthens the loop bench's time-out.
loop-whole: wired
	printf 'include = "signoff/alric.toml"\nname = "alric-whole"\npatience = 4\n' > build/loop_whole.toml
	env -u ALRIC_WHOLE_US ALRIC_LOOP=whole $(SIGNOFF) sim build/loop_whole.toml loop --corner tt --out build/loop_whole

oscillator: wired
	$(SIGNOFF) sim signoff/alric.toml oscillator --corner tt

detector: wired
	$(SIGNOFF) sim signoff/alric.toml detector --corner tt

pump: wired
	$(SIGNOFF) sim signoff/alric.toml pump --corner tt

model: wired
	$(SIGNOFF) sim signoff/alric.toml model --corner tt

logic: wired
	$(SIGNOFF) sim signoff/alric.toml logic --corner tt

divider: wired
	$(SIGNOFF) sim signoff/cml_div4.toml divider --corner tt

tank: wired
	$(SIGNOFF) sim signoff/vco.toml tank --corner tt

charge: wired
	$(SIGNOFF) sim signoff/chargepump.toml charge --corner tt

# static error at the low end of the pull range, at its row's corner (ss, -40 C, 1.71 V), nominal part
settled: wired
	$(SIGNOFF) sim signoff/alric.toml settled --corner ss --at temp=-40 --at vdd=1.71 --samples 0

# alric_ctrl through the OpenROAD flow, timed at the slow and fast corners
.PHONY: flow
flow: wired
	$(SIGNOFF) sim signoff/alric.toml flow --corner tt

# plots from the typical runs that `make oscillator loop` leaves, or from those of a whole run
OSCILLATOR_RUN ?= build/signoff/alric.sim.oscillator/spec/oscillator/tt
LOOP_RUN ?= build/signoff/alric.sim.loop/spec/loop/tt

plots:
	$(PYTHON) bench/plots.py $(OSCILLATOR_RUN) $(LOOP_RUN) doc

# phase noise by source from the typical run that `make model` leaves; MODEL_COMMIT names the
# commit that ran it, HEAD by default
MODEL_RUN ?= build/signoff/alric.sim.model/spec/model/tt
MODEL_COMMIT ?= $(shell git rev-parse --short HEAD)

phase-noise:
	$(PYTHON) model/noise.py plot $(MODEL_RUN)/phase_noise.csv doc/phase_noise_tt.png --commit $(MODEL_COMMIT) --corner tt

# block testbenches at one corner (CORNER=tt|ss|ff), each run in build/blocks
CORNER ?= tt
BLOCK_BENCHES := $(wildcard bench/blocks/*_tb.spice)

blocks:
	$(PYTHON) bench/corner.py $(CORNER) build/blocks
	@for deck in $(BLOCK_BENCHES); do \
	    echo "== $$deck ($(CORNER))"; \
	    (cd build/blocks && ngspice -b ../../$$deck) > build/blocks/$$(basename $$deck .spice).$(CORNER).log 2>&1 || exit 1; \
	done

# drawn divider, oscillator core and charge pump: GDS from their klayout.db scripts, and a picture of each
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: layout layout-plot
layout:
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/cml_div4.py build/gds/cml_div4.gds
	$(KLAYOUT_PYTHON) layout/vco.py build/gds/vco.gds
	$(KLAYOUT_PYTHON) layout/chargepump.py build/gds/chargepump.gds

# The benches simulate the drawn oscillator core and charge pump as their schematics, flattened, with
# the wiring capacitors of Magic's extraction, which keeps the schematic's multi-finger devices and
# names. Each extraction runs from a configuration without that netlist, which it has to write first.
.PHONY: wired
wired: layout
	printf 'include = "signoff/vco.limits.toml"\nname = "vco-magic"\n[library]\ncells = ["vco"]\nschematic = "circuits/{cell}.spice"\nlayout = "build/gds/{cell}.gds"\n' > build/vco_magic.toml
	$(SIGNOFF) extract build/vco_magic.toml vco
	mkdir -p build/wired
	$(PYTHON) layout/wired.py circuits/vco.spice vco build/extracted/vco.spice build/wired/vco.spice
	printf 'include = "signoff/chargepump.limits.toml"\nname = "chargepump-magic"\n[library]\ncells = ["chargepump"]\nschematic = "circuits/{cell}.spice"\nlayout = "build/gds/{cell}.gds"\n' > build/chargepump_magic.toml
	$(SIGNOFF) extract build/chargepump_magic.toml chargepump
	$(PYTHON) layout/wired.py circuits/chargepump.spice chargepump build/extracted/chargepump.spice build/wired/chargepump.spice

layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/cml_div4.gds doc/cml_div4_layout.png
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/vco.gds doc/vco_layout.png
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/chargepump.gds doc/chargepump_layout.png

# bring-up: the behavioural loop with one block at a time on transistors
.PHONY: bringup
bringup:
	$(PYTHON) bench/behavioural/swap.py

# The loop bench with its settling run and model started as an earlier whole run, and compared
# with its record (WHOLE is that run's folder, for example build/loop_whole/spec/loop/tt)
.PHONY: loop-compare
loop-compare: wired
	test -n "$(WHOLE)"
	ALRIC_LOOP=compare ALRIC_WHOLE_FROM=$(abspath $(WHOLE)) $(SIGNOFF) sim signoff/alric.toml loop --corner tt --out build/loop_compare
