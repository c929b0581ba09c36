# turnsense build and checks

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ota1 sc1 ota2 sc2 trim refdiv comp clkgen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3

.PHONY: all netlists cosim layout layout-png run test plots crossings clean
.PHONY: calibration-samples dead-zones

all: netlists cosim layout

# main job: the calibrated modulator at typical
run: all
	signoff sim signoff/turnsense.toml loop --corner typical

test: all
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# each block's shortest testbenches at the crossings of the ranges, outside CI
CROSSINGS := ff_lowv_hot ss_lowv_hot ff_lowv_cold ss_bcs_passives ff_wcs_passives
CROSSING_BENCHES := int1_ac int2_ac int1_step trim startup
crossings: all
	rm -f build/crossings.log
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSINGS); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner 2>&1 | tee -a build/crossings.log; \
	  done; \
	done

# The longer runs outside CI take signoff's exit status through tee.
calibration-samples dead-zones: SHELL := /bin/bash
calibration-samples dead-zones: .SHELLFLAGS := -o pipefail -c

# calibration of three mismatch samples at slow on transistors against the model
calibration-samples: all
	@mkdir -p build
	signoff sim benches/longer.toml calibration --corner slow --samples 3 2>&1 | tee build/calibration-samples.log

# The model's dead-zone sweep at each corner. Each signoff sim empties the run folder of the one
# before, so every corner's sweep is copied out. A failed corner fails the target at the end.
DEAD_ZONE_CORNERS := typical slow fast
DEAD_ZONE_RUNS := build/signoff/turnsense-longer.sim.dead_zones/spec/dead_zones
dead-zones: all
	@mkdir -p build
	rm -f build/dead-zones.log build/dead-zones-*.csv
	status=0; for corner in $(DEAD_ZONE_CORNERS); do \
	  signoff sim benches/longer.toml dead_zones --corner $$corner --samples 0 2>&1 | tee -a build/dead-zones.log || status=1; \
	  cp $(DEAD_ZONE_RUNS)/$$corner/dead_zones.csv build/dead-zones-$$corner.csv || status=1; \
	done; exit $$status

# datasheet plots from a loop testbench record (by default the one `make run` leaves)
RECORD ?= build/signoff/turnsense.sim.loop/spec/loop/typical/loop_wave.txt
plots:
	$(PYTHON) doc/plots/make_plots.py $(RECORD) doc/plots

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@test -s $@

# first integrator drawn in Magic; the GDS gets the EXTBlock that Magic leaves out
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/ota1.gds build/layout/sc1.gds

EXTRACTED := build/layout/ota1.spice build/layout/sc1.spice

layout: $(LAYOUTS) $(EXTRACTED)

$(LAYOUTS) &: layout/int1.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl > build/layout/int1.log 2>&1 \
	  || { tail -20 build/layout/int1.log; exit 1; }
	@for gds in $(LAYOUTS); do test -s $$gds || { echo "no $$gds"; exit 1; }; done
	$(PYTHON) layout/extblock.py $(LAYOUTS)

# Magic extracts each finger as a transistor; merged, the testbenches count the schematic's MOS
$(EXTRACTED) &: $(LAYOUTS) build/netlist/ota1.spice build/netlist/sc1.spice layout/merge_fingers.py
	signoff extract layout/extract.toml ota1 sc1
	for cell in ota1 sc1; do \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/layout/$$cell.spice || exit 1; \
	done

# picture for the documentation, from the built GDS
layout-png: doc/layout_int1.png

doc/layout_int1.png: $(LAYOUTS) layout/render.py
	klayout -zz -r layout/render.py -rd build=build/layout -rd out=$@

cosim: build/cosim/search.vvp

build/cosim/search.vvp: rtl/search.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s turnsense_search -o $@ $<

clean:
	rm -rf build spec
