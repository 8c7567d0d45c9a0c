# ----------------------------------------------------------------------
# Makefile  builds the heida views and runs the tests
# ----------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
BUILD    := build

PRIM_CELLS   := prim_mim_cc prim_mim_full prim_pair_n prim_pair_p prim_ring_ptap prim_ring_dnw \
                prim_mirror_n prim_mirror_p prim_ladder_8 prim_pnp_068
ADC_CELLS    := heida_cmp heida_cdac
CELLS        := $(PRIM_CELLS) $(ADC_CELLS)
PRIM_SOURCES := $(wildcard prim/*.tcl prim/params/*.tcl cells/*.tcl)
CONFIGS      := signoff/heida_prims.toml signoff/heida_adc.toml

GDS   := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF   := $(CELLS:%=$(BUILD)/lef/%.lef)
SPICE := $(PRIM_CELLS:%=$(BUILD)/spice/%.spice)
SCHEMATICS  := $(ADC_CELLS:%=cells/%.spice)
DESCRIPTORS := $(CELLS:%=$(BUILD)/describe/%.json)

.PHONY: all views netlists descriptors check-sizes check-layout test unit-tests signoff hand-checks \
        cdac-wiring weights-cross clean
.DELETE_ON_ERROR:

all: views netlists

views: $(GDS) $(LEF)

netlists: $(SPICE)

# ---------------------------------------------------------------- layout
# Magic is fed from /dev/null so that a script error ends the run
# instead of waiting at its prompt.

# The cells without a net are drawn once, into their own folder, before
# any cell that places them.
SHARED := $(BUILD)/mag/shared

$(SHARED)/.drawn: $(PRIM_SOURCES)
	@rm -rf $(@D) && mkdir -p $(BUILD)/log $(@D)
	CELLS="$(CELLS)" MAGDIR=$(@D) $(MAGIC) prim/shared.tcl < /dev/null > $(BUILD)/log/shared.draw.log 2>&1
	@ls $(@D)/*.mag > /dev/null 2>&1 || { echo "no shared cells, see $(BUILD)/log/shared.draw.log"; exit 1; }
	@touch $@

$(BUILD)/mag/%/.drawn: $(PRIM_SOURCES) $(SHARED)/.drawn
	@rm -rf $(@D) && mkdir -p $(BUILD)/log $(@D)
	CELL=$* MAGDIR=$(@D) $(MAGIC) prim/build.tcl < /dev/null > $(BUILD)/log/$*.draw.log 2>&1
	@test -s $(@D)/$*.mag || { echo "no layout for $*, see $(BUILD)/log/$*.draw.log"; exit 1; }
	@touch $@

$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef &: $(BUILD)/mag/%/.drawn prim/views.tcl
	@rm -f $(BUILD)/gds/$*.gds $(BUILD)/lef/$*.lef
	CELL=$* MAGDIR=$(BUILD)/mag/$* GDS=$(BUILD)/gds/$*.gds LEF=$(BUILD)/lef/$*.lef \
	    $(MAGIC) prim/views.tcl < /dev/null > $(BUILD)/log/$*.views.log 2>&1
	@test -s $(BUILD)/gds/$*.gds && test -s $(BUILD)/lef/$*.lef \
	    || { echo "no GDS or LEF for $*, see $(BUILD)/log/$*.views.log"; exit 1; }

# ---------------------------------------------------------------- netlists

$(BUILD)/spice/%.spice: $(PRIM_SOURCES)
	@mkdir -p $(@D)
	tclsh prim/netlist.tcl $* $@

# ---------------------------------------------------------------- descriptors
# What the layout check expects of each cell: its arrays, groups and rings

descriptors: $(DESCRIPTORS)

$(BUILD)/describe/%.json: $(PRIM_SOURCES)
	@mkdir -p $(@D)
	tclsh prim/describe.tcl $* $@

# ---------------------------------------------------------------- checks

check-sizes: views netlists
	$(PYTHON) check/sizes.py --pending signoff/pending $(ADC_CELLS:%=--block $(BUILD)/gds/%.gds) \
	    $(GDS) $(LEF) $(SPICE) $(SCHEMATICS)

# Every cell is checked before the verdict, so one report names every
# failing cell.
check-layout: views descriptors
	@status=0; \
	for cell in $(CELLS); do \
	    $(KLAYOUT_PYTHON) check/layout.py $$cell --gds $(BUILD)/gds/$$cell.gds \
	        --describe $(BUILD)/describe/$$cell.json || status=1; \
	done; \
	exit $$status

unit-tests:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# ---------------------------------------------------------------- sign-off
# Each configuration is run whole and timed. The times are kept for
# .ci/run, which prints them.

signoff: views netlists
	@mkdir -p $(BUILD)
	@: > $(BUILD)/signoff-times.txt
	@for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    status=0; signoff run $$config || status=$$?; \
	    printf '%-32s %5d s  exit %d\n' $$config $$(( $$(date +%s) - start )) $$status \
	        >> $(BUILD)/signoff-times.txt; \
	    test $$status -eq 0 || exit $$status; \
	done

MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/continuous

# ---------------------------------------------------------------- CDAC wiring
# The weights of heida_cdac's half groups from its capacitance-only
# extraction, and one charge-step simulation of the same netlist

EXTRACTED := $(BUILD)/extracted

$(EXTRACTED)/heida_cdac.spice: $(BUILD)/gds/heida_cdac.gds cells/heida_cdac.spice
	signoff extract signoff/heida_adc.toml heida_cdac

cdac-wiring: $(EXTRACTED)/heida_cdac.spice
	$(PYTHON) check/cdac_wiring.py --netlist $< --models $(MODELS) --limit 0.01
	$(PYTHON) check/cdac_step.py --netlist $< --models $(MODELS) --net P64A P4B N64B

# The weights bench's tt weights against the same sums. The bench's
# post log is written by signoff, which hand-checks runs first.
WEIGHTS_POST := $(BUILD)/signoff/heida_adc/spec/weights/tt/post.log

weights-cross: $(EXTRACTED)/heida_cdac.spice
	$(PYTHON) check/weights_cross.py --post $(WEIGHTS_POST) --netlist $< --models $(MODELS)

REPORT := $(BUILD)/signoff/heida_prims/report.json
VALUES := $(BUILD)/signoff/heida_prims/spec/values.csv

hand-checks: signoff cdac-wiring weights-cross
	$(PYTHON) check/mim_hand.py --report $(REPORT) --models $(MODELS)
	$(PYTHON) check/mim_hand.py --report $(REPORT) --models $(MODELS) \
	    --groups 4 1 --figure spec.mim_group4_sigma
	$(PYTHON) check/mim_hand.py --report $(REPORT) --models $(MODELS) \
	    --groups 2 1 --figure spec.mim_group2_sigma
	$(PYTHON) check/pair_hand.py --report $(REPORT) --models $(MODELS) \
	    --device nfet_01v8 --finger 2.0 0.5 --fingers 8
	$(PYTHON) check/pair_hand.py --report $(REPORT) --models $(MODELS) \
	    --device pfet_01v8 --finger 2.0 0.5 --fingers 8 --figure spec.pair_p_offset_sigma
	for cell in n p; do \
	    $(PYTHON) check/mirror_hand.py --report $(REPORT) --values $(VALUES) --models $(MODELS) \
	        --netlist $(BUILD)/spice/prim_mirror_$$cell.spice --cell prim_mirror_$$cell \
	        --rows mirror_$$cell; \
	done
	$(PYTHON) check/pnp_hand.py --report $(REPORT) --models $(MODELS)
	$(PYTHON) check/pnp_hand.py --report $(REPORT) --models $(MODELS) \
	    --current 10e-6 --figure vbe10_mv
	$(PYTHON) check/ladder_hand.py --report $(REPORT) --models $(MODELS) \
	    --segment 5.73 20 --segments 8 --tap 4
	$(PYTHON) check/ladder_hand.py --report $(REPORT) --models $(MODELS) \
	    --segment 5.73 20 --segments 8 --tap 2 --figure spec.ladder_quarter_sigma
	$(PYTHON) check/ladder_hand.py --report $(REPORT) --models $(MODELS) \
	    --segment 5.73 20 --segments 8 --tap 1 --figure spec.ladder_eighth_sigma
	$(PYTHON) check/offset_cross.py --bench benches/offset.sp --netlist cells/heida_cmp.spice \
	    --models $(MODELS)
	$(PYTHON) check/noise_cross.py --models $(MODELS) --netlist cells/heida_cmp.spice

test: check-sizes check-layout unit-tests signoff hand-checks

clean:
	rm -rf $(BUILD)
