# ------------------------------------------------------------------------------
# Makefile    Sizing, netlists, layouts and sign-off for each plan
# ------------------------------------------------------------------------------
PLAN           ?= a
PYTHON         ?= python3
PDK_ROOT       ?= /opt/pdk
PDK            := ihp-sg13g2
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

export PDK_ROOT PDK

PLAN_FILE      := $(firstword $(wildcard plans/$(PLAN).toml tests/cases/plans/$(PLAN).toml) plans/$(PLAN).toml)
BUILD          := build/$(PLAN)
SIZES          := $(BUILD)/sizes.tcl
CELLS          := ring_mixer polyphase_filter downconverter charge_pump loop_filter
BENCHES        := conversion leakage current_match lock
NETLISTS       := $(CELLS:%=$(BUILD)/netlist/%.spice)
DECKS          := $(BENCHES:%=$(BUILD)/bench/%.sp)
LAYOUTS        := $(CELLS:%=$(BUILD)/gds/%.gds)
CONFIGS        := downconverter pll
REDUCED        := charge_pump loop_filter
MAGICRC        := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
EXTRACT_LOCK   := build/extract.lock
SWEEP_PLANS    ?= $(sort $(basename $(notdir $(wildcard tests/cases/plans/sweep_*.toml))))
SWEEP          := build/sweep
SIGNOFF_FLAGS  ?=
SWEEP_FILES_downconverter := $(addprefix $(BUILD)/,netlist/ring_mixer.spice netlist/polyphase_filter.spice \
                             netlist/downconverter.spice bench/conversion.sp bench/leakage.sp \
                             gds/ring_mixer.gds gds/polyphase_filter.gds gds/downconverter.gds)
SWEEP_FILES_pll           := $(addprefix $(BUILD)/,netlist/charge_pump.spice netlist/loop_filter.spice \
                             bench/current_match.sp bench/lock.sp extracted/charge_pump.spice \
                             extracted/loop_filter.spice)

.PHONY: all install size netlist layout spacing extract study signoff sweep sweep-plan sweep-table test clean

# ==============================================================================
# Default: install, build plan a, sign off
# ==============================================================================
all: install signoff

install:
	$(PYTHON) -m pip install --quiet -e '.[test,study]'

# ==============================================================================
# Sizing
# ==============================================================================
size: $(SIZES)

$(SIZES): $(PLAN_FILE) $(wildcard lagoon/*.py) $(wildcard lagoon/data/*.json)
	$(PYTHON) -m lagoon size $< --out $(BUILD)

# ==============================================================================
# Schematic netlists
# ==============================================================================
netlist: $(NETLISTS) $(DECKS)

$(BUILD)/netlist/%.spice: xschem/%.sch $(SIZES) xschem/xschemrc
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	    --tcl 'set undo_type memory; source $(SIZES)' \
	    -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -n '?' $@ || { echo "xschem wrote ? for an attribute it could not evaluate, is a size missing from $(SIZES)?"; rm -f $@; exit 1; }

# The top cell's netlist carries its subcells' schematics
$(BUILD)/netlist/downconverter.spice: xschem/ring_mixer.sch xschem/ring_mixer.sym \
                                      xschem/polyphase_filter.sch xschem/polyphase_filter.sym

# Benches are top-level decks, and signoff supplies the cells they instantiate
$(BUILD)/bench/%.sp: xschem/%.sch xschem/downconverter.sym xschem/charge_pump.sym xschem/loop_filter.sym $(SIZES) xschem/xschemrc
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	    --tcl 'set undo_type memory; set top_is_subckt 0; source $(SIZES)' \
	    -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@! grep -n '^\.subckt\|IS MISSING' $@ || { echo "xschem wrote a subcircuit or lost a symbol in $@"; rm -f $@; exit 1; }
	@! grep -n '?' $@ || { echo "xschem wrote ? for an attribute it could not evaluate, is a value missing from $(SIZES)?"; rm -f $@; exit 1; }

# ==============================================================================
# Layouts
# ==============================================================================
layout: $(LAYOUTS)

$(BUILD)/gds/%.gds: layout/%.tcl $(wildcard layout/draw.tcl) layout/fix_gds.py $(SIZES)
	@mkdir -p $(BUILD)/magic $(dir $@)
	cd $(BUILD)/magic && SIZES=$(abspath $(SIZES)) GDS_OUT=$(abspath $(BUILD)/magic/$*.gds) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null
	$(KLAYOUT_PYTHON) layout/fix_gds.py $(BUILD)/magic/$*.gds $@

# The top cell places the Magic views that the cell generators leave behind
$(BUILD)/gds/downconverter.gds: $(BUILD)/gds/ring_mixer.gds $(BUILD)/gds/polyphase_filter.gds

# The kit's deck behind signoff flags M1.e, M1.f, Mn.e and Mn.f only where
# one of the two lines is narrow, so two wide lines are judged here
spacing: $(LAYOUTS)
	$(PYTHON) -m lagoon.spacing $(LAYOUTS)

# ==============================================================================
# Extracted PLL cells with their parallel transistor units merged
# ==============================================================================
extract: $(REDUCED:%=$(BUILD)/extracted/%.spice)

# signoff extract refuses a configuration whose cells name their own extracted
# netlists, so it reads a copy without them. It writes one folder for every
# plan, so each cell is reduced into the plan's folder straight after, and
# both steps hold one lock so that plans built side by side take turns.
$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds $(BUILD)/netlist/%.spice signoff/pll.toml lagoon/reduce.py
	@mkdir -p $(dir $@)
	sed -e '/^extracted /d' -e '0,/^name /s/^name .*/name = "extract-$$plan"/' signoff/pll.toml > $(BUILD)/extract.toml
	flock $(EXTRACT_LOCK) sh -c 'signoff extract $(BUILD)/extract.toml -D plan=$(PLAN) $* && \
	    $(PYTHON) -m lagoon.reduce build/extracted/$*.spice $@'

# ==============================================================================
# Filter R and C study
# ==============================================================================
study: $(BUILD)/study/rc_study.csv

$(BUILD)/study/rc_study.csv: $(PLAN_FILE) $(wildcard lagoon/*.py) lagoon/data/sg13g2.json
	$(PYTHON) -m lagoon study rc --plan $< --out $(BUILD)/study

# ==============================================================================
# Sign-off
# ==============================================================================
signoff: netlist layout spacing extract
	@status=0; for config in $(CONFIGS); do \
	    signoff run signoff/$$config.toml -D plan=$(PLAN) || status=1; \
	done; exit $$status

# ==============================================================================
# Sweep of the frequency plans in tests/cases/plans/sweep_*.toml
# ==============================================================================
# .ci/run does not call the sweep, which takes about 20 minutes a plan on two
# cores. A plan goes on past a failed step, which leaves its mark
# in build/sweep/, and the table shows the misses. Several plans can run side
# by side with make sweep-plan PLAN=NAME, and make sweep-table follows them.
sweep:
	@for plan in $(SWEEP_PLANS); do $(MAKE) --no-print-directory sweep-plan PLAN=$$plan; done
	@$(MAKE) --no-print-directory sweep-table SWEEP_PLANS="$(SWEEP_PLANS)"

# The plan's build folder is emptied first, so that the table never reads a
# stale sizes.json or layout of an earlier run.
sweep-plan:
	@mkdir -p $(SWEEP)
	@rm -rf $(BUILD) $(SWEEP)/$(PLAN).*
	@if $(PYTHON) -m lagoon size $(PLAN_FILE) --out $(BUILD) > $(SWEEP)/$(PLAN).size.log 2> $(SWEEP)/$(PLAN).size; then \
	    rm -f $(SWEEP)/$(PLAN).size; \
	else \
	    echo "sweep: $(PLAN) does not size"; exit 0; \
	fi; \
	$(foreach config,$(CONFIGS),\
	if $(MAKE) --no-print-directory PLAN=$(PLAN) $(SWEEP_FILES_$(config)) > $(SWEEP)/$(PLAN).$(config).build.log 2>&1; then \
	    signoff run signoff/$(config).toml -D plan=$(PLAN) $(SIGNOFF_FLAGS) > $(SWEEP)/$(PLAN).$(config).log 2>&1; \
	    tail -n 1 $(SWEEP)/$(PLAN).$(config).log > $(SWEEP)/$(PLAN).$(config); \
	    echo "sweep: $(PLAN) $(config) $$(cat $(SWEEP)/$(PLAN).$(config))"; \
	else \
	    grep -v '^make.*\*\*\*' $(SWEEP)/$(PLAN).$(config).build.log | tail -n 1 > $(SWEEP)/$(PLAN).$(config).build; \
	    echo "sweep: $(PLAN) $(config) does not build"; \
	fi;)

sweep-table:
	$(PYTHON) scripts/sweep_table.py --out doc/sweep.rst $(SWEEP_PLANS)

# ==============================================================================
# Tests
# ==============================================================================
test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
