# breve-sizer build: tables, sizes, netlists and Magic layouts of the cells built so far
# Python runs in a virtual environment of the project's own, because Debian's python3 refuses pip
# installs outside one
SYSTEM_PYTHON ?= python3
VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
VENV_READY = $(VENV)/requirements.txt
.DEFAULT_GOAL := all
BUILD ?= build
SPEC ?= spec/rectifier.yaml
PDK ?= sky130A
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
SPICE_MODELS = $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice
CELLS = mos_resistor core_mirror

TABLES ?= $(BUILD)/tables
TABLES_DONE = $(TABLES)/done
MISMATCH ?= $(TABLES)/mismatch.json
SIZES = $(BUILD)/sizing/sizes.json
# input_path and the rectifier have schematics only so far, and rectifier_loop is the rectifier
# with the follower's loop open for the stability bench
SCHEMATICS = input_path rectifier rectifier_loop
NETLISTS = $(CELLS:%=$(BUILD)/netlists/%.spice) $(SCHEMATICS:%=$(BUILD)/netlists/%.spice) $(BUILD)/netlists/trim_code.param
LAYOUTS = $(CELLS:%=$(BUILD)/gds/%.gds)
PACKAGE = $(wildcard breve_sizer/*.py)

.PHONY: all venv tables sizes netlists layout check-layout cosim test report clean FORCE
.DELETE_ON_ERROR:

# The environment is made once and installed again only when requirements.txt changes. Its own
# copy of the file is written last, so an install that stops half-way is tried again.
venv: $(VENV_READY)
$(VENV_READY): FORCE
	@cmp -s requirements.txt $@ || { \
	  echo "venv: installing requirements.txt into $(VENV)"; \
	  { test -x $(PYTHON) || $(SYSTEM_PYTHON) -m venv $(VENV); } \
	    || { echo "make: $(SYSTEM_PYTHON) -m venv failed; install python3-venv"; exit 1; }; \
	  $(PYTHON) -m pip install --disable-pip-version-check -q -r requirements.txt && cp requirements.txt $@; }

# Every goal but clean needs the kit, except sizes and netlists from a sizes file (SIZES_SRC).
# They stop here, before anything is written, when the kit is not there.
NO_KIT_GOALS = clean venv $(if $(SIZES_SRC),sizes netlists)
ifneq ($(filter-out $(NO_KIT_GOALS),$(or $(MAKECMDGOALS),all)),)
ifneq ($(words $(wildcard $(MAGICRC) $(SPICE_MODELS))),2)
$(error no $(PDK) under PDK_ROOT ($(or $(PDK_ROOT),not set)))
endif
endif

all: netlists layout

tables: $(TABLES_DONE) $(MISMATCH)
sizes: $(SIZES)
netlists: $(NETLISTS)
layout: $(LAYOUTS)

# Rebuilt when the hash of their generators changes, not their dates, because a copy of the tree
# (a fault run) does not keep the dates in order
$(TABLES_DONE): FORCE | $(VENV_READY)
	$(PYTHON) -m breve_sizer tables -o $(TABLES) --stamp $@

$(MISMATCH): FORCE | $(VENV_READY)
	$(PYTHON) -m breve_sizer mismatch -o $@ --stamp $@.key

# The engine (or the check of a sizes file named by SIZES_SRC) is asked on every make and rewrites
# sizes.json only when the sizes change, so the build follows content and not dates. The engine
# itself is skipped while the hash of all that it reads matches its stamp. A refused
# specification or sizes file takes every earlier product with it.
STALE = rm -rf $(BUILD)/sizing $(BUILD)/netlists $(BUILD)/gds $(BUILD)/magic
ifdef SIZES_SRC
$(SIZES): FORCE | $(VENV_READY)
	$(PYTHON) -m breve_sizer sizes $(SIZES_SRC) -o $@ || { $(STALE); exit 1; }
else
$(SIZES): FORCE $(TABLES_DONE) $(MISMATCH) | $(VENV_READY)
	$(PYTHON) -m breve_sizer size $(SPEC) --tables $(TABLES) --mismatch $(MISMATCH) -o $@ \
	  --stamp $(BUILD)/sizing/sizes.key || { $(STALE); exit 1; }
endif

$(NETLISTS) &: $(SIZES) $(wildcard templates/cells/*.j2 templates/benches/*.j2) $(PACKAGE) | $(VENV_READY)
	$(PYTHON) -m breve_sizer netlists $(SIZES) -o $(BUILD)/netlists

# Magic runs in a scratch folder of its own because it leaves files in the working directory.
# It exits 0 even after a Tcl error at start-up, so the old GDS goes first and its absence is the failure.
$(BUILD)/gds/%.gds: layout/%.tcl $(wildcard layout/*.tcl) $(SIZES)
	rm -f $@
	mkdir -p $(BUILD)/gds $(BUILD)/magic/$*
	cd $(BUILD)/magic/$* && BREVE_SIZES=$(abspath $(SIZES)) BREVE_GDS=$(abspath $@) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/$*.tcl) </dev/null >magic.out 2>&1 \
	  || { tail -n 20 magic.out; exit 1; }
	@test -s $@ || { echo "make: Magic wrote no $@"; tail -n 20 $(BUILD)/magic/$*/magic.out; exit 1; }

check-layout: $(LAYOUTS) | $(VENV_READY)
	$(PYTHON) layout/check_rules.py --rules layout/rules.yaml $(LAYOUTS)

# The calibration state machine as a library for ngspice's d_cosim, built by Verilator through
# vlnggen. vlnggen writes into its working folder and exits 0 after a failed build, so it runs in a
# fresh $(BUILD)/cosim and the missing library is the failure. CXXFLAGS and CPPFLAGS are cleared
# because Verilator's own make would add them from the environment to its -Os and vlnggen's -fpic.
COSIM = $(BUILD)/cosim/trim_cal.so

cosim: $(COSIM)

$(COSIM): rtl/trim_cal.v
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	echo "set num_threads=1" >$(BUILD)/cosim/.spiceinit
	cd $(BUILD)/cosim && env -u CXXFLAGS -u CPPFLAGS ngspice vlnggen $(abspath $<) </dev/null >vlnggen.out 2>&1 \
	  || { tail -n 20 vlnggen.out; exit 1; }
	@test -s $@ || { echo "make: vlnggen wrote no $@"; tail -n 20 $(BUILD)/cosim/vlnggen.out; exit 1; }

# Every step runs even when an earlier one fails, so CI always prints the sign-off table and the pending list
test: all cosim
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(MAKE) --no-print-directory check-layout || status=1; \
	signoff run signoff/rectifier.toml || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# Outside CI: doc/sizing.md from the engine's predictions and the last sign-off run
report: $(SIZES) | $(VENV_READY)
	$(PYTHON) -m breve_sizer report --predictions $(BUILD)/sizing/predictions.json --tables $(TABLES) \
	  --mismatch $(MISMATCH) --signoff $(BUILD)/signoff/rectifier -o doc/sizing.md

clean:
	rm -rf $(BUILD)
