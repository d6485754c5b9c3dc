# ALRIC: tests, sign-off and plots
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: check test signoff loop oscillator detector model logic plots blocks

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# typical closed loop on transistors
loop:
	$(SIGNOFF) sim signoff/alric.toml loop --corner tt

oscillator:
	$(SIGNOFF) sim signoff/alric.toml oscillator --corner tt

detector:
	$(SIGNOFF) sim signoff/alric.toml detector --corner tt

model:
	$(SIGNOFF) sim signoff/alric.toml model --corner tt

logic:
	$(SIGNOFF) sim signoff/alric.toml logic --corner tt

# plots from the typical runs that `make oscillator loop` leaves, or from those of a whole run
OSCILLATOR_RUN ?= build/signoff/alric.sim.oscillator/spec/oscillator/tt
LOOP_RUN ?= build/signoff/alric.sim.loop/spec/loop/tt

plots:
	$(PYTHON) bench/plots.py $(OSCILLATOR_RUN) $(LOOP_RUN) doc

# block testbenches at one corner (CORNER=tt|ss|ff), each run in build/blocks
CORNER ?= tt
BLOCK_BENCHES := $(wildcard bench/blocks/*_tb.spice)

blocks:
	$(PYTHON) bench/corner.py $(CORNER) build/blocks
	@for deck in $(BLOCK_BENCHES); do \
	    echo "== $$deck ($(CORNER))"; \
	    (cd build/blocks && ngspice -b ../../$$deck) > build/blocks/$$(basename $$deck .spice).$(CORNER).log 2>&1 || exit 1; \
	done

# bring-up: the behavioural loop with one block at a time on transistors
.PHONY: bringup
bringup:
	$(PYTHON) bench/behavioural/swap.py
