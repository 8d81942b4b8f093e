# Combined 5.2 GHz power amplifier

CELLS := pa_stage pa_reference wilkinson_split wilkinson_combine collector_feed pa_detector
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3

.PHONY: all netlist test main design strap_sweep stability_sweep drop_sweep resistor_values mirror_offset crossings operating_point disable_threshold half_ratio_budget bad_device datasheet clean bvcer sink_trial ratings ratings_attempts compression_length testmode_length reference_sizing detector_step_length
all: netlist

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/symbols/*.sym) | build/xschem
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; exit 1; }

build/xschem:
	mkdir -p $@

clean:
	rm -rf build

# the test command: the project's own tests, then the sign-off of every configuration. The drawn
# cells' configurations run beside the amplifier's on two cores each, so they fill the cores that
# its last long runs leave idle.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: netlist layout
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in combined_pa) cores=8;; *) cores=2;; esac; \
	  signoff run $$config -j $$cores > build/signoff_$$name.log 2>&1 & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/signoff_$$name.log; \
	  tail -n 1 build/signoff_$$name.log | grep -q 'SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

# the main benches at the typical corner, with their figures
main: netlist
	@for bench in main dc sparams; do signoff sim signoff/combined_pa.toml $$bench --corner tt; done

# design runs, recorded in runs/ (failures too)
design: netlist
	$(PYTHON) design/operating_point.py
	$(PYTHON) design/stage_y22.py
	$(PYTHON) design/loadpull.py
	$(PYTHON) design/dividers.py
	mkdir -p build/design && cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/design/
	cd build/design && PDK=ihp-sg13g2 ngspice -b ../../design/feed_lead.sp > feed_lead.log
	! grep -i error build/design/feed_lead.log
	design/run_corners.sh design/reference_corners.sp build/design/reference_corners.raw
	design/run_corners.sh design/detector_law.sp build/design/detector_law.raw
	$(PYTHON) design/step_length.py
	$(PYTHON) design/strap_sweep.py
	$(PYTHON) design/stability_sweep.py
	$(PYTHON) design/resistor_values.py
	$(PYTHON) design/mirror_offset.py

# least in-band gain at slow_hot against the emitter strap, 0 to 100 pH
strap_sweep: netlist
	$(PYTHON) design/strap_sweep.py

# K from 1 to 20 GHz at the fast corners, with and without the splitter's stabiliser
stability_sweep: netlist
	$(PYTHON) design/stability_sweep.py

# model drop with one branch disabled against the dividers' isolation networks, every corner and crossing
drop_sweep: netlist layout
	$(PYTHON) design/drop_sweep.py

# every kit resistor of the leaf cells with its contacts, at three corners
resistor_values: netlist
	$(PYTHON) design/resistor_values.py

# mirror ratio of each stage at the five corners, with and without self-heating in the array and replica
mirror_offset: netlist
	$(PYTHON) design/mirror_offset.py

# pa_reference's branch currents and mirror headroom at the five corners: the l = 1 um resistor
# lengths, the first pick and the design, in runs/reference_sizing.txt
reference_sizing: netlist
	$(PYTHON) design/reference_sizing.py --r1 25.63 --r2 90.98 --record build/reference_sizing_old.txt
	$(PYTHON) design/reference_sizing.py --r1 23.45 --r2 95.8 --record build/reference_sizing_first.txt
	$(PYTHON) design/reference_sizing.py --record build/reference_sizing_design.txt
	{ echo "# R1 and R2 of the l = 0.5 um reference (make reference_sizing)."; \
	  echo; echo "## 1: the resistor lengths of the l = 1 um drawing"; cat build/reference_sizing_old.txt; \
	  echo; echo "## 2: first pick"; cat build/reference_sizing_first.txt; \
	  echo; echo "## 3: the design"; cat build/reference_sizing_design.txt; } > runs/reference_sizing.txt

# the benches' starting guess, benches/operating_point.inc, from the slow_cold operating point
operating_point: netlist
	$(PYTHON) design/operating_point.py

# sensitivity of the halves' current ratio to each HBT's area, at tt
half_ratio_budget: netlist
	$(PYTHON) design/half_ratio_budget.py

# one of stage A's array devices on an open or shorted ballast: ratio, power and drops at three corners
bad_device: netlist
	$(PYTHON) design/bad_device.py

# DISA thresholds from a slow ramp of the pin at every corner, recorded in runs/disable_threshold.txt
disable_threshold: netlist
	$(PYTHON) design/disable_threshold.py

# BVcer of the array against the feed resistance, recorded in runs/bvcer.txt
bvcer: netlist
	$(PYTHON) design/bvcer.py

# a larger standing sink with a wider driver, tried for BVcer and not kept, recorded in runs/sink_trial.txt
sink_trial: netlist
	$(PYTHON) design/bvcer.py --feeds 300 --record runs/sink_trial.txt
	$(PYTHON) design/bvcer.py --feeds 300 --sink-fingers 7 --driver-scale 1.3333 --record build/sink_trial_7.txt
	cat build/sink_trial_7.txt >> runs/sink_trial.txt

# absolute maximum RF input and the via and strap currents there, recorded in runs/ratings.txt
ratings: netlist layout
	signoff extract signoff/combined_pa.toml pa_stage
	$(PYTHON) design/ratings.py

# the rating with 150 and 100 ohm feeds at the fast corners, beside the design's 300 ohm, in runs/ratings_attempts.txt
ratings_attempts: netlist layout
	signoff extract signoff/combined_pa.toml pa_stage
	$(PYTHON) design/ratings.py --feed-length 0.89 --corners fast_hot,fast_cold --record build/ratings_feed_150.txt
	$(PYTHON) design/ratings.py --feed-length 0.5 --corners fast_hot,fast_cold --record build/ratings_feed_100.txt
	{ echo "# Three attempts at the absolute maximum input, by feed resistance (make ratings_attempts)."; \
	  echo; echo "## 1: 300 ohm feeds (rppd 2 x 2.05 um), the design, runs/ratings.txt"; grep -v '^#' runs/ratings.txt; \
	  echo; echo "## 2: 150 ohm feeds (rppd 2 x 0.89 um)"; cat build/ratings_feed_150.txt; \
	  echo; echo "## 3: 100 ohm feeds (rppd 2 x 0.5 um)"; cat build/ratings_feed_100.txt; } > runs/ratings_attempts.txt

# compression bench with the earlier 605 ns staircase against the present one, in runs/compression_length.txt
compression_length: netlist layout
	signoff extract signoff/combined_pa.toml pa_stage
	$(PYTHON) design/compression_length.py

# test-mode figures from 60 ns states against the present 20 ns ones, in runs/testmode_length.txt
testmode_length: netlist layout
	signoff extract signoff/combined_pa.toml pa_stage pa_reference pa_detector
	$(PYTHON) design/testmode_length.py

# the model's detector law from 30 ns steps against 15 ns ones, from a model run made with 30 ns steps
MODEL_RUN ?= build/signoff/combined_pa/spec/model/tt
MODEL_RUN_COMMAND ?= signoff sim signoff/combined_pa.toml model --corner tt
detector_step_length:
	$(PYTHON) design/detector_step_length.py --run $(MODEL_RUN) --command "$(MODEL_RUN_COMMAND)"

# the datasheet (doc/datasheet.md, doc/datasheet/*.png) and the README's results table from a sign-off run
SIGNOFF ?= build/signoff
datasheet:
	$(PYTHON) doc/datasheet.py --signoff $(SIGNOFF)

# benches at the crossings of the specification's ranges, outside CI, recorded in runs/crossings.txt
crossings: netlist
	$(PYTHON) design/crossings.py

# layout of the drawn cells (one GDS each, never committed) and their pictures
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := pa_stage $(patsubst layout/%.tcl,%,$(filter-out layout/common.tcl layout/pa_stage.tcl,$(wildcard layout/*.tcl)))

.PHONY: layout layout-picture
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/cells.py
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null
	@! grep -i 'error' build/layout/$*.log || exit 1
	@test -s $@ || { tail -n 20 build/layout/$*.log; exit 1; }

layout-picture: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/render.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/render.py -rd gds=$< -rd out=$@ -rd width=1200 -rd height=600

# S-parameters of the amplifier at tt as a Touchstone file, build/combined_pa_tt.s2p
.PHONY: sparams
sparams: netlist layout
	signoff sim signoff/combined_pa.toml sparams --corner tt --samples 0 --out build/signoff/sparams_tt
	cp build/signoff/sparams_tt/spec/sparams/tt/combined_pa.s2p build/combined_pa_tt.s2p
