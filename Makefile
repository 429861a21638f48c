CELLS := hold_switch phase_driver hold_capacitor buffer_amplifier beta_bias
NETLISTS := $(CELLS:%=build/netlists/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

CONFIG ?= signoff/sample_hold.toml
BENCH ?= wake
CORNER ?= typical

.PHONY: all netlists rtl bench signoff clean
all: netlists rtl

# NETLISTS
netlists: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o $(abspath $(@D)) -N $*.spice $*.sch
	@test -s $@

# LOGIC
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# SIMULATION
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)-$(CORNER) -j 1

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
