CELLS := hold_switch phase_driver hold_capacitor buffer_amplifier beta_bias
NETLISTS := $(CELLS:%=build/netlists/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

CONFIG ?= signoff/sample_hold.toml
BENCH ?= wake
CORNER ?= typical

.PHONY: all netlists rtl bench signoff test schematics-check tolerance review crossings clean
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

# TESTS
# Schematics typed out by a script must equal what the script writes now.
SCHEMATIC_SCRIPTS := $(wildcard xschem/*.py)

schematics-check:
	@mkdir -p build/schematics
	@for script in $(SCHEMATIC_SCRIPTS); do \
	  python3 $$script build/schematics || exit 1; \
	  name=$$(basename $$script .py); \
	  diff -q xschem/$$name.sch build/schematics/$$name.sch || exit 1; \
	done
	@echo "schematics = $(words $(SCHEMATIC_SCRIPTS)) typed out, equal to the committed ones"

# A miss listed in tests/cases/sequencer_misses.txt is reported and kept; any other miss fails.
test: schematics-check build/rtl/sequencer_test.vvp
	vvp -n build/rtl/sequencer_test.vvp | tee build/rtl/sequencer_test.log
	@grep -q '^failures = ' build/rtl/sequencer_test.log
	@grep '^MISS' build/rtl/sequencer_test.log | sed 's/^MISS at [0-9]* ns: //' | sort > build/rtl/sequencer_misses.txt || true
	@grep -v '^#' tests/cases/sequencer_misses.txt | sort | comm -23 build/rtl/sequencer_misses.txt - > build/rtl/sequencer_new_misses.txt
	@if [ -s build/rtl/sequencer_new_misses.txt ]; then echo "unlisted sequencer misses:"; cat build/rtl/sequencer_new_misses.txt; exit 1; fi

build/rtl/sequencer_test.vvp: tests/sequencer_test.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# SIMULATION
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)-$(CORNER) -j 1

# TOLERANCE
# Refresh and wake at typical with reltol 1e-3, 1e-5 and 1e-6; the last two must agree.
TOLERANCES := 1e-3 1e-5 1e-6
TOLERANCE_BENCHES := refresh wake

tolerance: all
	@mkdir -p build/tolerance
	@printf 'include = ["$(CONFIG)"]\n' > build/tolerance/config.toml
	@for bench in $(TOLERANCE_BENCHES); do for tol in $(TOLERANCES); do \
	  sed 's/reltol=1e-5/reltol='$$tol'/' benches/$$bench.sp > build/tolerance/$$bench-$$tol.sp; \
	  grep -q "reltol=$$tol" build/tolerance/$$bench-$$tol.sp || exit 1; \
	  printf '[[bench]]\nname = "%s"\ndeck = "%s"\n' $$bench-$$tol build/tolerance/$$bench-$$tol.sp >> build/tolerance/config.toml; \
	done; done
	@for bench in $(TOLERANCE_BENCHES); do for tol in $(TOLERANCES); do \
	  signoff sim build/tolerance/config.toml $$bench-$$tol --corner typical --out build/tolerance/$$bench-$$tol -j 1; \
	done; done | tee build/tolerance/summary.txt

# REVIEW RUNS
# Hold leakage of the sleeping core at 85 C at every corner, buffer headroom at the two extremes.
LEAKAGE_CORNERS := typical slow_cold fast_hot fast_hot_low
HEADROOM_CORNERS := slow_cold fast_hot_low

review: all
	@mkdir -p build/review
	@for corner in $(LEAKAGE_CORNERS); do \
	  signoff sim $(CONFIG) hold_leakage --corner $$corner --at temp=85 --at vin=0.25,0.35 --out build/review/hold_leakage-$$corner -j 1; \
	done | tee build/review/summary.txt
	@for corner in $(HEADROOM_CORNERS); do \
	  signoff sim $(CONFIG) buffer_headroom --corner $$corner --out build/review/buffer_headroom-$$corner -j 1; \
	done | tee -a build/review/summary.txt

# CROSSINGS
# The shortest bench of each block at the corners that the specification's ranges allow
# beyond the four sign-off corners. The corner table lives in benches/crossings.toml.
CROSSINGS := slow_hot fast_cold slow_passives_fast fast_passives_slow logic_low
CROSSING_BENCHES := refresh pedestal loop startup

crossings: all
	@mkdir -p build/crossings
	@printf 'include = ["$(CONFIG)", "benches/crossings.toml"]\n' > build/crossings/config.toml
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim build/crossings/config.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$bench-$$corner -j 1; \
	done; done | tee build/crossings/summary.txt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
