# Reeline

CONFIG := signoff/reeline.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam gm noise p1db power function stability startup replica lowend
CORNER ?= typical
PDK_ROOT ?= /opt/pdk
CROSSINGS := slow_cold fast_hot_low_supply fast_hot_high_supply slow_passives_low_cold \
	slow_passives_low_hot fast_passives_high_cold fast_passives_high_hot
HOTTEST := fast_hot_high_supply
RAMPS := slow_cold_ramp_100ns fast_ramp_100ns slow_cold_ramp_1ms fast_ramp_1ms
JOBS ?= 3
MODEL_PARAMS ?= model/params/reeline_uniform_params_typical.sv

comma := ,
empty :=
space := $(empty) $(empty)
commas = $(subst $(space),$(comma),$(strip $(1)))

.SECONDEXPANSION:

.PHONY: all sim test model-test layout extract plots gnuplot signoff check datasheet clean mismatch startup \
	crossings records \
	$(addprefix sim-,$(BENCHES))

# Run every bench at one corner, then list the figures
all: sim

sim: $(addprefix sim-,$(BENCHES))
	@tclsh meas/table.tcl $(CORNER) $(BENCHES)

$(addprefix sim-,$(BENCHES)): sim-%:
	@echo "bench $* at $(CORNER)"
	@signoff sim $(CONFIG) $* --corner $(CORNER) > build/sim-$*.log 2>&1 || { $(call measured,build/sim-$*.log); }
	@cat build/sim-$*.log

$(addprefix sim-,$(BENCHES)): | build extract

build:
	@mkdir -p build

# Unit tests of the measurement code, then the model's testbench, the second running even when the first fails
test:
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	$(MAKE) --no-print-directory model-test || status=1; \
	exit $$status

model-test:
	@tclsh model/testbench.tcl $(MODEL_PARAMS) build/model

# Drawn core, from the kit's device generators
layout: build/layout/reeline_core.gds

build/layout/reeline_core.gds: layout/reeline_core.tcl layout/reeline_cell.tcl layout/reeline_bias.tcl
	@mkdir -p build/layout
	@echo "layout: drawing reeline_core"
	@cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/reeline_core.tcl > magic.log 2>&1 < /dev/null || { cat magic.log; exit 1; }
	@test -s $@ || { cat build/layout/magic.log; echo "layout: no GDS written"; exit 1; }
	@echo "layout: wrote $@"

# Extracted core with each device's fingers merged, for the whole amplifier's benches
extract: build/extracted/reeline_core_merged.spice

build/extracted/reeline_core_merged.spice: build/layout/reeline_core.gds layout/merge_fingers.tcl netlist/reeline_core.spice
	@signoff extract signoff/reeline_core.toml reeline_core
	@tclsh layout/merge_fingers.tcl build/extracted/reeline_core.spice $@

# Pictures for the docs
PLOTS := sparam lowend noise p1db gm model
sparam_corners := typical slow fast slow_cold
lowend_corners := typical slow fast slow_cold
noise_corners := typical slow fast slow_cold
p1db_corners := typical slow fast slow_cold
gm_corners := slow
model_corners := typical slow fast slow_cold
PLOT_INPUTS := $(CONFIG) signoff/reeline.limits.toml build/extracted/reeline_core_merged.spice \
	$(wildcard netlist/*.spice) bench/fixture.spice
plot_runs = $(foreach corner,$(2),build/plots/$(1)-$(corner)/spec/values.csv)

plots: doc/reeline_core.png doc/reeline_cells.png $(PLOTS:%=doc/reeline_%.png) doc/reeline_eye.png

# Install Debian's gnuplot-nox when no gnuplot is on the path
gnuplot: | build
	@command -v gnuplot > /dev/null || { \
	  echo "plots: installing gnuplot-nox"; \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox > build/gnuplot-install.log 2>&1 \
	    || { cat build/gnuplot-install.log; echo "plots: gnuplot is missing and gnuplot-nox did not install"; exit 1; }; \
	  command -v gnuplot > /dev/null || { echo "plots: gnuplot-nox installed no gnuplot"; exit 1; }; }

# Check that a run measured every row
# A plot or a record shows a missed row too, and signoff sim exits 1 on one, so its log is read
# instead. A row not measured, or a log with no row at all, stops the target.
measured = grep -q '^row ' $(1) && ! grep -q '^row [^,]*, not measured' $(1) || { cat $(1); \
	echo "a row of $(1) was not measured"; exit 1; }

# One bench at one corner on the extracted core, named BENCH-CORNER
build/plots/%/spec/values.csv: bench/$$(firstword $$(subst -, ,$$*)).sp $(PLOT_INPUTS)
	@mkdir -p build/plots
	@echo "plots: $(firstword $(subst -, ,$*)) at $(lastword $(subst -, ,$*))"
	@signoff sim $(CONFIG) $(firstword $(subst -, ,$*)) --corner $(lastword $(subst -, ,$*)) --samples 0 \
	  --out build/plots/$* > build/plots/$*.log 2>&1 || { $(call measured,build/plots/$*.log); }

# The model bench at one corner, named model-CORNER
MODEL_SOURCES := model/bench.tcl model/cells.tcl model/params.tcl model/step.tcl model/reeline_model.sv \
	model/reeline_model_tb.sv model/reeline_prbs_tb.sv model/reeline_step_writer.sv bench/cells.sp \
	bench/passives.sp bench/follower.sp bench/sparam.sp bench/p1db.sp meas/agreement.tcl meas/eye.tcl

build/plots/model-%/spec/values.csv: $(MODEL_SOURCES) $(PLOT_INPUTS)
	@mkdir -p build/plots
	@echo "plots: model at $*"
	@signoff sim $(CONFIG) model --corner $* --samples 0 --out build/plots/model-$* \
	  > build/plots/model-$*.log 2>&1 || { $(call measured,build/plots/model-$*.log); }

# Each plot's runs, then its data and its picture
$(PLOTS:%=doc/reeline_%.png): doc/reeline_%.png: $$(call plot_runs,$$*,$$($$*_corners)) doc/plots.tcl \
		doc/$$*.gp | gnuplot
	@tclsh doc/plots.tcl $* build/plots build/plots/$*.dat $($*_corners)
	@gnuplot -e "data='build/plots/$*.dat'; corners='$($*_corners)'; output='$@'" doc/$*.gp
	@echo "plots: wrote $@"

# The model's eye, from the PRBS of the model bench
eye_corners := typical fast

doc/reeline_eye.png: $(eye_corners:%=build/plots/model-%/spec/values.csv) doc/plots.tcl doc/eye.gp | gnuplot
	@tclsh doc/plots.tcl eye build/plots build/plots/eye.dat $(eye_corners)
	@gnuplot -e "data='build/plots/eye.dat'; corners='$(eye_corners)'; output='$@'" doc/eye.gp
	@echo "plots: wrote $@"

doc/reeline_core.png: build/layout/reeline_core.gds layout/render.py
	@klayout -zz -rd gds=$< -rd png=$@ -rd width=1600 -rd height=120 \
	  -rd properties=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r layout/render.py

doc/reeline_cells.png: build/layout/reeline_core.gds layout/render.py
	@klayout -zz -rd gds=$< -rd png=$@ -rd width=1200 -rd height=220 -rd x1=-2 -rd x2=203 \
	  -rd properties=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r layout/render.py

# Sign-off of every configuration
signoff: layout extract
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done

check: test signoff

# Datasheet figures, from the last sign-off run and every bench on the schematic
# A row that misses on the schematic does not stop the target, because the datasheet prints it.
datasheet: | build extract
	@test -f build/signoff/reeline/report.json || { echo "datasheet: no sign-off run in build/signoff/reeline, run make signoff first"; exit 1; }
	@echo "datasheet: every bench on the schematic"
	@signoff sim $(CONFIG) $(BENCHES) model --schematic --samples 0 -j $(JOBS) --out build/schematic \
	  > build/schematic.log 2>&1 || echo "datasheet: a row missed or failed on the schematic, see build/schematic.log"
	@echo "datasheet: p1db at 1.98 V on the extracted core"
	@signoff sim $(CONFIG) p1db --corner $(call commas,$(RECORD_CORNERS)) --at vdd=1.98 --samples 0 -j $(JOBS) \
	  --out build/stress > build/stress.log 2>&1 || { cat build/stress.log; exit 1; }
	tclsh doc/datasheet.tcl build/signoff/reeline build/schematic build/stress doc/datasheet_figures.rst \
	  $(BENCHES) model

# Records outside CI, each written into doc/ by its generator
RECORD_CORNERS := typical slow fast slow_cold
PRBS_CORNERS := typical slow fast
HOLD_CORNERS := typical slow
SWINGS := 100 250

# PRBS through the extracted amplifier at one corner, named prbs-CORNER
build/records/prbs-%/spec/values.csv: bench/prbs.sp bench/prbs_source.spice bench/records.toml $(PLOT_INPUTS)
	@mkdir -p build/records
	@echo "records: transistor PRBS at $*"
	@signoff sim bench/records.toml prbs --corner $* --samples 0 --out build/records/prbs-$* \
	  > build/records/prbs-$*.log 2>&1 || { cat build/records/prbs-$*.log; exit 1; }

# Step held 2 us through the extracted amplifier at one corner, named hold-CORNER
build/records/hold-%/spec/values.csv: bench/hold.sp meas/hold.tcl bench/records.toml $(PLOT_INPUTS)
	@mkdir -p build/records
	@echo "records: transistor step held at $*"
	@signoff sim bench/records.toml hold --corner $* --samples 0 --out build/records/hold-$* \
	  > build/records/hold-$*.log 2>&1 || { cat build/records/hold-$*.log; exit 1; }

# Dense sweeps and PRBS eyes from the model, the transistors' eyes beside them, and each corner's
# parameter package for the chip's simulations
records: $(RECORD_CORNERS:%=build/plots/model-%/spec/values.csv) \
		$(PRBS_CORNERS:%=build/records/prbs-%/spec/values.csv) \
		$(HOLD_CORNERS:%=build/records/hold-%/spec/values.csv) model/reeline_prbs_tb.sv \
		model/reeline_delay_tb.sv model/reeline_hold_tb.sv doc/records.tcl
	@mkdir -p build/records model/params
	@for corner in $(RECORD_CORNERS); do \
	  package=$$(echo build/plots/model-$$corner/spec/model/*/reeline_params.sv); \
	  test -f "$$package" || { echo "records: no parameter package for $$corner"; exit 1; }; \
	  iverilog -g2012 -o build/records/prbs-$$corner.vvp $$package model/reeline_model.sv \
	    model/reeline_prbs_tb.sv || exit 1; \
	  for swing in $(SWINGS); do \
	    echo "records: model PRBS at $$corner, $$swing mVpp"; \
	    vvp -n build/records/prbs-$$corner.vvp +swing_mv=$$swing +patterns=3 \
	      +record=build/records/prbs-$$corner-$$swing.dat > build/records/prbs-$$corner-$$swing.log 2>&1 \
	      || { cat build/records/prbs-$$corner-$$swing.log; exit 1; }; \
	  done; \
	  iverilog -g2012 -o build/records/delay-$$corner.vvp $$package model/reeline_model.sv \
	    model/reeline_delay_tb.sv || exit 1; \
	  vvp -n build/records/delay-$$corner.vvp +record=build/records/delay-$$corner.txt \
	    > build/records/delay-$$corner.log 2>&1 || { cat build/records/delay-$$corner.log; exit 1; }; \
	  sed '1a // Copied into model/params by make records' $$package > model/params/reeline_params_$$corner.sv; \
	done
	@for corner in $(HOLD_CORNERS); do \
	  package=$$(echo build/plots/model-$$corner/spec/model/*/reeline_params.sv); \
	  echo "records: model step held at $$corner"; \
	  iverilog -g2012 -o build/records/hold-model-$$corner.vvp $$package model/reeline_model.sv \
	    model/reeline_hold_tb.sv || exit 1; \
	  vvp -n build/records/hold-model-$$corner.vvp +record=build/records/hold-model-$$corner.dat \
	    > build/records/hold-model-$$corner.log 2>&1 || { cat build/records/hold-model-$$corner.log; exit 1; }; \
	done
	tclsh doc/records.tcl build/plots build/records doc/records.rst $(RECORD_CORNERS) -- $(PRBS_CORNERS) \
	  -- $(HOLD_CORNERS)

mismatch: | build extract
	signoff sim bench/mismatch.toml sparam --corner slow --samples 100 --out build/mismatch \
	  > build/mismatch.log 2>&1 || { $(call measured,build/mismatch.log); }
	@tail -n 3 build/mismatch.log
	tclsh doc/mismatch.tcl build/mismatch doc/mismatch.rst

startup: | build extract
	signoff sim bench/startup.toml startup --corner $(call commas,typical slow fast $(CROSSINGS)) \
	  -j $(JOBS) --out build/startup/supply_10us > build/startup-10us.log 2>&1 || { cat build/startup-10us.log; exit 1; }
	signoff sim bench/startup.toml startup_ramp --corner $(call commas,$(RAMPS)) \
	  -j $(JOBS) --out build/startup/ramps > build/startup-ramps.log 2>&1 || { cat build/startup-ramps.log; exit 1; }
	tclsh doc/startup.tcl build/startup doc/startup.rst

# A crossing may miss a row that the specification holds at one corner only, or one of the design's
# own rows, so a miss does not stop the target. The generator fails on a run that left no table.
crossings: $(CROSSINGS:%=build/crossings-%.stamp) build/crossings-power-samples.stamp
	tclsh doc/crossings.tcl build/crossings doc/crossings.rst $(CROSSINGS)

# One crossing, every bench and the model bench, so that make -j runs crossings side by side
# A crossing runs again when the design or a bench changes.
CROSSING_INPUTS := $(PLOT_INPUTS) $(MODEL_SOURCES) $(wildcard bench/*.sp) bench/crossings.toml

build/crossings-%.stamp: $(CROSSING_INPUTS) | build extract
	@echo "crossing $*"
	@signoff sim bench/crossings.toml $(BENCHES) model --corner $* --samples 0 -j $(JOBS) \
	  --out build/crossings/$* > build/crossings-$*.log 2>&1 \
	  || echo "crossing $*: a row missed or failed, see build/crossings-$*.log"
	@touch $@

build/crossings-power-samples.stamp: $(CROSSING_INPUTS) | build extract
	@echo "crossing $(HOTTEST): power over 20 mismatch samples"
	@signoff sim bench/crossings.toml power --corner $(HOTTEST) --samples 20 -j $(JOBS) \
	  --out build/crossings/power_samples > build/crossings-power-samples.log 2>&1 \
	  || { $(call measured,build/crossings-power-samples.log); }
	@touch $@

clean:
	rm -rf build
