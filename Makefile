# ullchopref build and verification

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/ullchopref.toml
CONFIGS := signoff/ullchopref.toml signoff/fsa_core.toml signoff/crossings.toml

LEAF_CELLS := bgr_core startup bias chopper chopper_out fsa_core integrator comparator clockgen ls_up ls_down
NETLISTS := $(LEAF_CELLS:%=build/netlist/%.spice)

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
GDS := build/layout/fsa_core.gds

.PHONY: all netlists cosim gds extracted layout typ settled robust corners crossings flow test clean

all: netlists cosim gds extracted

netlists: $(NETLISTS)

# xschem writes the top of a schematic as a commented subcircuit; the sed turns it into a real one
build/netlist/%.spice: design/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $*.raw.spice $<
	sed -e '/^\*\*\.subckt/,/^\*\.[io]*pin/s/^\*+/+/' -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	rm -f $(@D)/$*.raw.spice
	grep -q '^\.subckt $* ' $@

cosim: build/cosim/chopref_cosim.vvp

build/cosim/chopref_cosim.vvp: rtl/chopref_ctrl.sv rtl/chopref_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/chopref_cosim.sv rtl/chopref_ctrl.sv

# Magic draws the FSA core in a fresh folder, because it reads any .mag left there
gds: $(GDS)
	$(PYTHON) -m chopref.layout_rules $(GDS) --top fsa_core

$(GDS): design/layout/fsa_core.tcl design/layout/fsa_bank.tcl chopref/extblock.py
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath design/layout/fsa_core.tcl) < /dev/null > magic.log 2>&1
	@if grep -n "Error parsing" $(@D)/magic.log; then rm -f $@; exit 1; fi
	$(PYTHON) -m chopref.extblock $@ --top fsa_core

# Magic's extraction through signoff, with each device's fingers joined into one instance: the
# benches then solve as many MOS as the schematic has, and the power-up ran 28% faster than on
# Magic's netlist
EXTRACTED := build/extracted/fsa_core_merged.spice

extracted: $(EXTRACTED)

$(EXTRACTED): $(GDS) build/netlist/fsa_core.spice chopref/merge_fingers.py
	signoff extract signoff/fsa_core.toml -D merged= fsa_core
	$(PYTHON) -m chopref.merge_fingers build/extracted/fsa_core.spice $@

# DRC, LVS and extraction of the drawn core, then its post-layout bench at every corner
layout: all
	signoff run signoff/fsa_core.toml

typ: all
	$(PYTHON) -m chopref.powerup

# The settled typical state that the mismatch bench starts from; commit benches/settled_tt.ic after it
settled: all
	signoff sim $(CONFIG) settled --corner tt

# The typical power-up again at a second maximum step and at the block benches' tolerance, the
# short start-up deck and the clock-path deck at every corner, each in its own folder; outside CI.
robust: all
	SIGNOFF_DIR=$(abspath build/robust/step37) $(PYTHON) -m chopref.powerup --max-step 37e-9
	SIGNOFF_DIR=$(abspath build/robust/reltol4) $(PYTHON) -m chopref.powerup --options "reltol=1e-4 klu method=gear"
	signoff sim $(CONFIG) ramp_start --corner tt
	for corner in tt slow_cold fast_hot; do signoff sim $(CONFIG) clock_stress --corner $$corner || exit 1; done

corners: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	for bench in clockgen_td comparator_os headroom fsa_range; do \
	  for corner in tt slow_cold fast_hot; do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; \
	done

# The block benches at the crossings of the supply, temperature and process ranges; outside CI.
CROSSING_BENCHES := fsa_ac fsa_cmfb integrator_ac clockgen_td comparator_os ramp_start clock_stress
CROSSING_CORNERS := slow_cold_high fast_hot_low fast_wcs slow_bcs slow_bcs_hot

crossings: all
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSING_CORNERS); do \
	    signoff sim signoff/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner || exit 1; \
	  done; \
	done

# chopref_ctrl through the kit's stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) -m chopref.flow

test: all
	$(PYTHON) -m pytest -q tests
	@echo 'Open items (signoff/pending):'
	@cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
