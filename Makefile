# ----------------------------------------------------------------------
# Makefile                         views, tests and sign-off of mespix
# ----------------------------------------------------------------------

SHELL    := /bin/bash
PYTHON3  ?= python3
VENV     := .venv
PYTHON   := $(VENV)/bin/python
CONFIGS  := signoff/comparator_sky130.toml signoff/pixel_pwm_sky130.toml signoff/primitives_sky130.toml \
            signoff/primitives_sg13g2.toml
BLOCKS   := comparator pixel_pwm pair_interdigitated pair_centroid mirror_1to4 capacitor_array switch_az
KIT      := sky130
ACTIVE_SG13G2     := pair_interdigitated pair_centroid mirror_1to4 switch_az
PASSIVE_SG13G2    := capacitor_array photodiode
STRUCTURES_SG13G2 := $(ACTIVE_SG13G2) $(PASSIVE_SG13G2)

export TIMEFORMAT := signoff CPU time: %U s user, %S s system, %R s wall

.PHONY: all test unit schedule-tests views netlists layouts models pictures rings signoff pending cace crossings transfer widths clean

all: views rings signoff pending

test: unit all

# ----------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------

$(VENV)/done: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

# ----------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------

views: netlists layouts models

netlists: $(VENV)/done
	for schematic in comparator pixel_pwm; do \
	  $(PYTHON) -m mespix netlist xschem/$(KIT)/$$schematic.sch --kit $(KIT) --out build/xschem || exit 1; \
	done
	$(PYTHON) -m mespix netlist xschem/sg13g2/comparator.sch --kit sg13g2 --out build/xschem_sg13g2

layouts: $(VENV)/done
	for block in $(BLOCKS); do \
	  $(PYTHON) -m mespix layout $$block --kit $(KIT) --out build/$(KIT) || exit 1; \
	done
	for block in comparator $(STRUCTURES_SG13G2); do \
	  $(PYTHON) -m mespix layout $$block --kit sg13g2 --out build/sg13g2 || exit 1; \
	done

models:
	mkdir -p build/models
	openvaf models/comparator.va -o build/models/comparator.osdi

# ----------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------

# Outside CI. The PNG is committed for the datasheet; the GDS it comes from is not.
pictures: layouts
	$(PYTHON) -m mespix.picture build/$(KIT)/pixel_pwm.gds doc/pixel_pwm_$(KIT).png --cell pixel_pwm --width 700
	for block in $(STRUCTURES_SG13G2); do \
	  $(PYTHON) -m mespix.picture build/sg13g2/$$block.gds doc/primitives_sg13g2_$$block.png --cell $$block \
	    --width 500 --kit sg13g2 || exit 1; \
	done

# ----------------------------------------------------------------------
# Guard-ring check
# ----------------------------------------------------------------------

# The check reads the views as built and does not rebuild them, because a planted
# fault's build step has made them already. Every block is checked even when one fails.
# The SG13G2 structures without transistors are checked for their supply ties alone.
rings: $(VENV)/done
	@status=0; \
	$(PYTHON) -m mespix rings build/$(KIT)/comparator.gds build/xschem/comparator.spice --kit $(KIT) || status=1; \
	$(PYTHON) -m mespix rings build/$(KIT)/pixel_pwm.gds build/xschem/pixel_pwm.spice --kit $(KIT) --cell pixel_pwm --rings 2 || status=1; \
	$(PYTHON) -m mespix rings build/sg13g2/comparator.gds build/xschem_sg13g2/comparator.spice --kit sg13g2 \
	  || status=1; \
	for block in $(ACTIVE_SG13G2); do \
	  $(PYTHON) -m mespix rings build/sg13g2/$$block.gds spice/sg13g2/$$block.spice --kit sg13g2 --cell $$block \
	    || status=1; \
	done; \
	for block in $(PASSIVE_SG13G2); do \
	  $(PYTHON) -m mespix rings build/sg13g2/$$block.gds spice/sg13g2/$$block.spice --kit sg13g2 --cell $$block \
	    --no-transistors || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------
# Unit tests
# ----------------------------------------------------------------------

unit: $(VENV)/done
	$(PYTHON) -m pytest -q tests

# The planted fault schedule_swapped runs these alone.
schedule-tests: $(VENV)/done
	$(PYTHON) -m pytest -q tests/test_schedule.py

# ----------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------

# Every configuration runs even when one fails; the verdicts are read back at the end.
signoff: views
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "=== signoff run $$config"; \
	  time signoff run $$config > build/signoff-$$name.txt 2>&1; code=$$?; \
	  cat build/signoff-$$name.txt; \
	  echo "$$name: $$(tail -n 1 build/signoff-$$name.txt) (exit $$code)"; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	exit $$status

pending:
	@echo "=== signoff/pending"
	@cat signoff/pending

# ----------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------

CACE      ?= cace
CACE_JOBS ?= 4

# Outside CI. CACE ends with exit 0 when it cannot read its datasheet, so the
# runs folder is emptied first and the table fails when no run was written.
cace: views
	signoff extract signoff/comparator_sky130.toml comparator
	rm -rf build/cace/runs
	$(CACE) cace/comparator_sky130.yaml --source schematic --jobs $(CACE_JOBS) --no-progress-bar
	$(PYTHON) cace/offset_figures.py build/cace/runs/RUN_*

# ----------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------

STUDY_JOBS     ?= 6
RUN_NAME        = $(shell date -u +%F) on commit $(shell git describe --always --dirty --abbrev=7)
WIDTH_CURRENTS := 5e-10,1e-9,2e-9,5e-9,1e-8,2e-8,5e-8,1e-7,2e-7

$(VENV)/plot-done: $(VENV)/done
	$(PYTHON) -m pip install --quiet -e '.[plot]'
	touch $@

# Outside CI, after make views. Each reads the views as built, so that two can run at
# once, and writes its report into the pixel's datasheet, also when a row misses.
crossings:
	@status=0; \
	signoff run signoff/pixel_pwm_sky130_crossings.toml --only spec -j $(STUDY_JOBS) || status=1; \
	$(PYTHON) -m mespix.studies crossings build/signoff/pixel_pwm_sky130_crossings doc/pixel_pwm_crossings.rst \
	  --config signoff/pixel_pwm_sky130_crossings.toml --run "$(RUN_NAME)" || exit 1; \
	exit $$status

transfer: $(VENV)/plot-done
	@status=0; \
	signoff sim signoff/pixel_pwm_sky130_transfer.toml transfer --corner tt,ss,ff -j 3 \
	  --out build/studies/transfer || status=1; \
	$(PYTHON) -m mespix.studies transfer build/studies/transfer doc/pixel_pwm_transfer.rst \
	  --picture doc/pixel_pwm_transfer.png --run "$(RUN_NAME)" || exit 1; \
	exit $$status

widths: $(VENV)/plot-done
	@status=0; \
	signoff sim signoff/pixel_pwm_sky130.toml pulse --corner tt,ss,ff --at iph=$(WIDTH_CURRENTS) -j $(STUDY_JOBS) \
	  --out build/studies/widths || status=1; \
	$(PYTHON) -m mespix.studies widths build/studies/widths doc/pixel_pwm_widths.rst \
	  --picture doc/pixel_pwm_widths.png --run "$(RUN_NAME)" || exit 1; \
	exit $$status

clean:
	rm -rf build
