# ullchopref build and verification

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/ullchopref.toml
CONFIGS := signoff/ullchopref.toml signoff/fsa_core.toml

LEAF_CELLS := bgr_core startup bias chopper chopper_out fsa_core integrator comparator clockgen ls_up ls_down
NETLISTS := $(LEAF_CELLS:%=build/netlist/%.spice)

.PHONY: all netlists cosim typ settled robust corners crossings test clean

all: netlists cosim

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

typ: all
	$(PYTHON) -m chopref.powerup

# The settled typical state that the mismatch bench starts from; commit benches/settled_tt.ic after it
settled: all
	$(PYTHON) -m chopref.settled

# The typical power-up again at a second maximum step and at the block benches' tolerance, the
# short start-up deck and the clock-path deck at every corner, each in its own folder; outside CI.
robust: all
	SIGNOFF_DIR=$(abspath build/robust/step37) $(PYTHON) -m chopref.powerup --max-step 37e-9
	SIGNOFF_DIR=$(abspath build/robust/reltol4) $(PYTHON) -m chopref.powerup --options "reltol=1e-4 klu method=gear"
	signoff sim $(CONFIG) ramp_start --corner tt
	for corner in tt slow_cold fast_hot; do signoff sim $(CONFIG) clock_stress --corner $$corner || exit 1; done

corners: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	for bench in clockgen_td comparator_os headroom; do \
	  for corner in tt slow_cold fast_hot; do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; \
	done

# The block benches at the crossings of the supply, temperature and process ranges; outside CI.
CROSSING_BENCHES := fsa_ac fsa_cmfb integrator_ac clockgen_td comparator_os ramp_start clock_stress
CROSSING_CORNERS := slow_cold_high fast_hot_low fast_wcs slow_bcs

crossings: all
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSING_CORNERS); do \
	    signoff sim signoff/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner || exit 1; \
	  done; \
	done

test: all
	$(PYTHON) -m pytest -q tests
	@echo 'Open items (signoff/pending):'
	@cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
