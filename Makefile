# Leoset build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LIB_TT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PYTHON ?= python3

LEAVES := bandgap bandgap_amp bandgap_startup reference_check divider comparator supply_detector delay_timer qualify output_stage
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all deps netlists synth logic flow layout typical test results crossings wake-records datasheet-benches datasheet-plots clean

all: netlists synth layout build/benches/step_limit.spice

# Python packages that the scripts import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# Netlist each leaf schematic
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Synthesise the command register to kit cells
synth: build/synth/command_register.spice

build/synth/command_register.json: rtl/command_register.sv synth/command_register.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp LIB_TT=$(LIB_TT) yosys -q -l build/synth/yosys.log -c synth/command_register.tcl

build/synth/command_register.spice: build/synth/command_register.json tools/netlist_spice.py
	$(PYTHON) tools/netlist_spice.py $< $(CELLS_SPICE) command_register > $@.tmp
	mv $@.tmp $@

# Command register bench and reset test in Icarus
logic: synth
	SIGNOFF_DIR=build/logic benches/logic/run.sh

# Command register through the stock flow, routed and timed, in build/flow
flow:
	env -u SIGNOFF_DIR flow/run.sh

# Threshold core layout from its Magic script, and its picture
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/threshold_core.gds build/layout/threshold_core.png

build/layout/threshold_core.gds: layout/threshold_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > magic.log 2>&1
	@if grep -A3 '^Error\|problems occurred\|must be at least' $(@D)/magic.log; then rm -f $@; exit 1; fi
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

build/layout/threshold_core.png: build/layout/threshold_core.gds tools/layout_png.py
	klayout -zz -r tools/layout_png.py -rd gds=$< -rd png=$@ -rd width=640

# Time-step limit while power_cycle clocks the register
build/benches/step_limit.spice: tools/step_limit.py
	@mkdir -p $(@D)
	$(PYTHON) tools/step_limit.py step_limit 130 164 20 > $@

# Whole circuit at the typical corner, with a plot
typical: deps all
	signoff sim signoff/leoset.toml power_cycle --corner tt
	@mkdir -p build/plots
	$(PYTHON) tools/plot.py build/signoff/leoset.sim.power_cycle/spec/power_cycle/tt/wave.txt \
	  build/plots/power_cycle_tt.png "Power cycle at tt, extracted threshold core"

# Crossings of the specification's ranges, outside CI: each block's shortest bench once
CROSSING_CORNERS := ss_cold ff_hot_low_supply ss_cold_low_res ff_hot_high_res
CROSSING_BENCHES := bandgap_op bandgap_loop startup bandgap_ramp divider_op comparator_op detector_sweep \
  timer_op qualify_op output_op threshold supply_step brownout
TRIP_BENCHES := detector_sweep brownout ramp_10us wake
TRIP_SHIFT_top := 0.030
TRIP_SHIFT_bottom := -0.030

build/crossings/supply_detector_%.spice: build/netlist/supply_detector.spice
	@mkdir -p $(@D)
	sed 's/^XMP1 sense sense vdd vdd/XMP1 sense shift vdd vdd/; s/^\.ends/vshift shift sense dc $(TRIP_SHIFT_$*)\n.ends/' $< > $@

crossings: all build/crossings/supply_detector_top.spice build/crossings/supply_detector_bottom.spice
	@rm -f build/crossings/*.txt
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== $$corner $$bench"; \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 2>&1 | tee -a build/crossings/$$corner.txt; \
	done; done
	@for trip in top bottom; do for bench in $(TRIP_BENCHES); do \
	  echo "== detector $$trip $$bench"; \
	  signoff sim crossings/crossings.toml $$bench --corner ss_cold --samples 0 \
	    -D detector=build/crossings/supply_detector_$$trip.spice 2>&1 | tee -a build/crossings/detector_$$trip.txt; \
	done; done

# Model through long duty-cycled wake sequences, outside CI; PARAMS names a model run's leoset_params.svh
WAKE_CYCLES := 10000
WAKE_SEED := 20261221

wake-records:
	$(PYTHON) tools/wake_records.py --cycles $(WAKE_CYCLES) --seed $(WAKE_SEED) $(if $(PARAMS),--params $(PARAMS))

# Datasheet benches, outside CI: each run's printed figures, cells and tables go to build/datasheet
DATASHEET_RUNS := current_supply:tt dip:tt dip:ss_cold dip:ff_hot \
  detector_sweep:tt detector_sweep:ss_cold detector_sweep:ff_hot

datasheet-benches: all
	@rm -rf build/datasheet
	@mkdir -p build/datasheet
	@for run in $(DATASHEET_RUNS); do \
	  bench=$${run%%:*}; corner=$${run#*:}; place=build/datasheet/$$bench/$$corner; \
	  echo "== $$bench $$corner"; mkdir -p $$place; start=$$(date +%s); \
	  signoff sim signoff/leoset.toml $$bench --corner $$corner --samples 0 > $$place/printed.txt 2>&1; \
	  status=$$?; cat $$place/printed.txt; \
	  echo "$$bench $$corner $$(( $$(date +%s) - start )) s" | tee -a build/datasheet/times.txt; \
	  [ $$status -eq 0 ] || { echo "$$bench at $$corner failed"; exit 1; }; \
	  folder=build/signoff/leoset.sim.$$bench/spec/$$bench/$$corner; \
	  cp $$folder/cells.spice $$place/ || exit 1; \
	  for file in $$folder/*.csv; do [ ! -e $$file ] || cp $$file $$place/ || exit 1; done; \
	  grep "^$$bench $$corner: " $$place/printed.txt >> build/datasheet/figures.txt || exit 1; \
	done

# Datasheet plots from a whole sign-off run's spec folder and the datasheet benches
datasheet-plots: deps
	@test -n "$(RUN)" || { echo "datasheet-plots needs RUN=<spec folder of a whole sign-off run>"; exit 1; }
	$(PYTHON) tools/datasheet_plots.py $(RUN) build/datasheet doc

# Project tests
test: deps all
	$(PYTHON) -m pytest -q tests

# README results table from the last whole sign-off run
results:
	$(PYTHON) tools/results_table.py signoff/leoset.toml build/signoff/leoset/spec/values.csv README.md "$(RUN)"

clean:
	rm -rf build
