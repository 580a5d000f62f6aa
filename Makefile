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

# Drain line variant, each a file netlist/reeline_drain_VARIANT.spice
# The uniform's build folders and pictures keep their plain names, and another variant's carry its
# name, so that both can stand side by side.
VARIANT ?= uniform
VARIANTS := uniform taper
variant_tag = $(if $(filter uniform,$(1)),,_$(1))
tag := $(call variant_tag,$(VARIANT))
plot_dir = build/plots$(call variant_tag,$(1))
PLOT_DIR := $(call plot_dir,$(VARIANT))
RECORD_DIR := build/records$(tag)
CROSSING_DIR := build/crossings$(tag)
stress_dir = build/stress$(call variant_tag,$(1))
MODEL_PARAMS ?= model/params/reeline_$(VARIANT)_params_typical.sv

comma := ,
empty :=
space := $(empty) $(empty)
commas = $(subst $(space),$(comma),$(strip $(1)))

.SECONDEXPANSION:

.PHONY: all sim test model-test layout extract plots p1db-variants gnuplot signoff check datasheet variants clean \
	mismatch startup crossings records \
	$(addprefix sim-,$(BENCHES))

# Run every bench at one corner, then list the figures
all: sim

sim: $(addprefix sim-,$(BENCHES))
	@tclsh meas/table.tcl reeline-$(VARIANT) $(CORNER) $(BENCHES)

$(addprefix sim-,$(BENCHES)): sim-%:
	@echo "bench $* at $(CORNER), $(VARIANT) drain line"
	@signoff sim $(CONFIG) $* -D variant=$(VARIANT) --corner $(CORNER) > build/sim$(tag)-$*.log 2>&1 \
	  || { $(call measured,build/sim$(tag)-$*.log); }
	@cat build/sim$(tag)-$*.log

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
plot_runs = $(foreach corner,$(2),$(PLOT_DIR)/$(1)-$(corner)/spec/values.csv)

plots: doc/reeline_core.png doc/reeline_cells.png $(PLOTS:%=doc/reeline$(tag)_%.png) doc/reeline$(tag)_eye.png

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

MODEL_SOURCES := model/bench.tcl model/cells.tcl model/params.tcl model/step.tcl model/reeline_model.sv \
	model/reeline_model_tb.sv model/reeline_prbs_tb.sv model/reeline_step_writer.sv bench/cells.sp \
	bench/passives.sp bench/follower.sp bench/sparam.sp bench/p1db.sp meas/agreement.tcl meas/eye.tcl

# One bench at one corner on the extracted core, named BENCH-CORNER, and the model bench, named
# model-CORNER, in each variant's folder
# The rules are written once a variant, so that a picture can draw runs of both variants.
define plot_rules
$(call plot_dir,$(1))/%/spec/values.csv: bench/$$$$(firstword $$$$(subst -, ,$$$$*)).sp $(PLOT_INPUTS)
	@mkdir -p $(call plot_dir,$(1))
	@echo "plots: $$(firstword $$(subst -, ,$$*)) at $$(lastword $$(subst -, ,$$*)), $(1) drain line"
	@signoff sim $(CONFIG) $$(firstword $$(subst -, ,$$*)) -D variant=$(1) --corner $$(lastword $$(subst -, ,$$*)) \
	  --samples 0 --out $(call plot_dir,$(1))/$$* > $(call plot_dir,$(1))/$$*.log 2>&1 \
	  || { $$(call measured,$(call plot_dir,$(1))/$$*.log); }

$(call plot_dir,$(1))/model-%/spec/values.csv: $(MODEL_SOURCES) $(PLOT_INPUTS)
	@mkdir -p $(call plot_dir,$(1))
	@echo "plots: model at $$*, $(1) drain line"
	@signoff sim $(CONFIG) model -D variant=$(1) --corner $$* --samples 0 --out $(call plot_dir,$(1))/model-$$* \
	  > $(call plot_dir,$(1))/model-$$*.log 2>&1 || { $$(call measured,$(call plot_dir,$(1))/model-$$*.log); }
endef

$(foreach name,$(sort $(VARIANTS) $(VARIANT)),$(eval $(call plot_rules,$(name))))

# Each plot's runs, then its data and its picture
$(PLOTS:%=doc/reeline$(tag)_%.png): doc/reeline$(tag)_%.png: $$(call plot_runs,$$*,$$($$*_corners)) doc/plots.tcl \
		doc/$$*.gp | gnuplot
	@tclsh doc/plots.tcl $* $(PLOT_DIR) $(PLOT_DIR)/$*.dat $($*_corners)
	@gnuplot -e "data='$(PLOT_DIR)/$*.dat'; corners='$($*_corners)'; output='$@'" doc/$*.gp
	@echo "plots: wrote $@"

# The model's eye, from the PRBS of the model bench
eye_corners := typical fast

doc/reeline$(tag)_eye.png: $(eye_corners:%=$(PLOT_DIR)/model-%/spec/values.csv) doc/plots.tcl doc/eye.gp | gnuplot
	@tclsh doc/plots.tcl eye $(PLOT_DIR) $(PLOT_DIR)/eye.dat $(eye_corners)
	@gnuplot -e "data='$(PLOT_DIR)/eye.dat'; corners='$(eye_corners)'; output='$@'" doc/eye.gp
	@echo "plots: wrote $@"

# Compression of every variant at slow, 1.62 V, from each variant's p1db run
# A variant whose run fails stops the target, so the picture never shows fewer curves than variants.
p1db-variants: doc/reeline_p1db_variants.png

doc/reeline_p1db_variants.png: $(foreach name,$(VARIANTS),$(call plot_dir,$(name))/p1db-slow/spec/values.csv) \
		doc/plots.tcl doc/p1db_variants.gp | gnuplot
	@for pair in $(foreach name,$(VARIANTS),$(name):$(call plot_dir,$(name))); do \
	  tclsh doc/plots.tcl p1db $${pair#*:} build/plots/p1db_variant_$${pair%%:*}.dat slow || exit 1; \
	done
	@gnuplot -e "data='$(foreach name,$(VARIANTS),build/plots/p1db_variant_$(name).dat)'; \
	  variants='$(VARIANTS)'; output='$@'" doc/p1db_variants.gp
	@echo "plots: wrote $@"

doc/reeline_core.png: build/layout/reeline_core.gds layout/render.py
	@klayout -zz -rd gds=$< -rd png=$@ -rd width=1600 -rd height=120 \
	  -rd properties=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r layout/render.py

doc/reeline_cells.png: build/layout/reeline_core.gds layout/render.py
	@klayout -zz -rd gds=$< -rd png=$@ -rd width=1200 -rd height=220 -rd x1=-2 -rd x2=203 \
	  -rd properties=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r layout/render.py

# Sign-off of every configuration, and of every variant of the amplifier's
# The variants run side by side, four cores each, and each one's log is printed when it ends. A run
# whose last verdict is not PASS or OPEN, or that printed none, fails the target once every run has
# ended.
verdict = grep -E '^SIGNOFF ' $(1) | tail -n 1 | grep -Eq '^SIGNOFF (PASS|OPEN)'

signoff: layout extract | build
	@pids=""; \
	for variant in $(VARIANTS); do \
	  echo "signoff run $(CONFIG) -D variant=$$variant, log in build/signoff-reeline-$$variant.log"; \
	  { signoff run $(CONFIG) -D variant=$$variant -j 4 > build/signoff-reeline-$$variant.log 2>&1; \
	    status=$$?; \
	    echo "signoff run $(CONFIG) -D variant=$$variant ended with exit status $$status:"; \
	    cat build/signoff-reeline-$$variant.log; \
	    test $$status -eq 0 && $(call verdict,build/signoff-reeline-$$variant.log); } & \
	  pids="$$pids $$!"; \
	done; \
	failed=0; \
	for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
	  echo "signoff run $$config"; \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; \
	  status=$$?; \
	  cat build/signoff-$$(basename $$config .toml).log; \
	  test $$status -eq 0 && $(call verdict,build/signoff-$$(basename $$config .toml).log) || failed=1; \
	done; \
	test $$failed -eq 0 || { echo "signoff: a run failed or gave no verdict"; exit 1; }

check: test signoff

# Datasheet figures, from the last sign-off run and every bench on the schematic
# A row that misses on the schematic does not stop the target, because the datasheet prints it.
SIGNOFF_RUN := build/signoff/reeline-$(VARIANT)

datasheet: $(call stress_dir,$(VARIANT))/spec/values.csv | build extract
	@test -f $(SIGNOFF_RUN)/report.json || { echo "datasheet: no sign-off run in $(SIGNOFF_RUN), run make signoff first"; exit 1; }
	@echo "datasheet: every bench on the schematic, $(VARIANT) drain line"
	@signoff sim $(CONFIG) $(BENCHES) model -D variant=$(VARIANT) --schematic --samples 0 -j $(JOBS) \
	  --out build/schematic$(tag) > build/schematic$(tag).log 2>&1 \
	  || echo "datasheet: a row missed or failed on the schematic, see build/schematic$(tag).log"
	tclsh doc/datasheet.tcl $(VARIANT) $(SIGNOFF_RUN) build/schematic$(tag) build/stress$(tag) \
	  doc/datasheet_figures$(tag).rst $(BENCHES) model

# Records outside CI, each written into doc/ by its generator
RECORD_CORNERS := typical slow fast slow_cold
PRBS_CORNERS := typical slow fast
HOLD_CORNERS := typical slow
SWINGS := 100 250

# p1db at 1.98 V on the extracted core, one run a variant, for the safe input power
# The taper's own output power row misses at 1.98 V as at 1.62 V, so a missed row does not stop
# the run, and a row not measured does.
define stress_rule
$(call stress_dir,$(1))/spec/values.csv: bench/p1db.sp meas/p1db.tcl meas/tone.tcl meas/swing.tcl $(PLOT_INPUTS) \
		| build extract
	@echo "p1db at 1.98 V on the extracted core, $(1) drain line"
	@signoff sim $(CONFIG) p1db -D variant=$(1) --corner $(call commas,$(RECORD_CORNERS)) --at vdd=1.98 \
	  --samples 0 -j $(JOBS) --out $(call stress_dir,$(1)) > $(call stress_dir,$(1)).log 2>&1 \
	  || { $$(call measured,$(call stress_dir,$(1)).log); }
endef

$(foreach name,$(sort $(VARIANTS) $(VARIANT)),$(eval $(call stress_rule,$(name))))

# Both variants side by side, from each one's sign-off run and its p1db at 1.98 V
variants: $(foreach name,$(VARIANTS),$(call stress_dir,$(name))/spec/values.csv) | build extract
	@for variant in $(VARIANTS); do \
	  test -f build/signoff/reeline-$$variant/report.json || { \
	    echo "variants: no sign-off run in build/signoff/reeline-$$variant, run make signoff first"; exit 1; }; \
	done
	tclsh doc/variants.tcl build/signoff/reeline-uniform build/signoff/reeline-taper \
	  $(call stress_dir,uniform) $(call stress_dir,taper) doc/variants_figures.rst

# PRBS through the extracted amplifier at one corner, named prbs-CORNER
$(RECORD_DIR)/prbs-%/spec/values.csv: bench/prbs.sp bench/prbs_source.spice bench/records.toml $(PLOT_INPUTS)
	@mkdir -p $(RECORD_DIR)
	@echo "records: transistor PRBS at $*, $(VARIANT) drain line"
	@signoff sim bench/records.toml prbs -D variant=$(VARIANT) --corner $* --samples 0 --out $(RECORD_DIR)/prbs-$* \
	  > $(RECORD_DIR)/prbs-$*.log 2>&1 || { cat $(RECORD_DIR)/prbs-$*.log; exit 1; }

# Step held 2 us through the extracted amplifier at one corner, named hold-CORNER
$(RECORD_DIR)/hold-%/spec/values.csv: bench/hold.sp meas/hold.tcl bench/records.toml $(PLOT_INPUTS)
	@mkdir -p $(RECORD_DIR)
	@echo "records: transistor step held at $*, $(VARIANT) drain line"
	@signoff sim bench/records.toml hold -D variant=$(VARIANT) --corner $* --samples 0 --out $(RECORD_DIR)/hold-$* \
	  > $(RECORD_DIR)/hold-$*.log 2>&1 || { cat $(RECORD_DIR)/hold-$*.log; exit 1; }

# Dense sweeps and PRBS eyes from the model, the transistors' eyes beside them, and each corner's
# parameter package for the chip's simulations
records: $(RECORD_CORNERS:%=$(PLOT_DIR)/model-%/spec/values.csv) \
		$(PRBS_CORNERS:%=$(RECORD_DIR)/prbs-%/spec/values.csv) \
		$(HOLD_CORNERS:%=$(RECORD_DIR)/hold-%/spec/values.csv) model/reeline_prbs_tb.sv \
		model/reeline_delay_tb.sv model/reeline_hold_tb.sv doc/records.tcl
	@mkdir -p $(RECORD_DIR) model/params
	@for corner in $(RECORD_CORNERS); do \
	  package=$$(echo $(PLOT_DIR)/model-$$corner/spec/model/*/reeline_params.sv); \
	  test -f "$$package" || { echo "records: no parameter package for $$corner"; exit 1; }; \
	  iverilog -g2012 -o $(RECORD_DIR)/prbs-$$corner.vvp $$package model/reeline_model.sv \
	    model/reeline_prbs_tb.sv || exit 1; \
	  for swing in $(SWINGS); do \
	    echo "records: model PRBS at $$corner, $$swing mVpp"; \
	    vvp -n $(RECORD_DIR)/prbs-$$corner.vvp +swing_mv=$$swing +patterns=3 \
	      +record=$(RECORD_DIR)/prbs-$$corner-$$swing.dat > $(RECORD_DIR)/prbs-$$corner-$$swing.log 2>&1 \
	      || { cat $(RECORD_DIR)/prbs-$$corner-$$swing.log; exit 1; }; \
	  done; \
	  iverilog -g2012 -o $(RECORD_DIR)/delay-$$corner.vvp $$package model/reeline_model.sv \
	    model/reeline_delay_tb.sv || exit 1; \
	  vvp -n $(RECORD_DIR)/delay-$$corner.vvp +record=$(RECORD_DIR)/delay-$$corner.txt \
	    > $(RECORD_DIR)/delay-$$corner.log 2>&1 || { cat $(RECORD_DIR)/delay-$$corner.log; exit 1; }; \
	  sed '1a // Copied into model/params by make records' $$package \
	    > model/params/reeline_$(VARIANT)_params_$$corner.sv; \
	done
	@for corner in $(HOLD_CORNERS); do \
	  package=$$(echo $(PLOT_DIR)/model-$$corner/spec/model/*/reeline_params.sv); \
	  echo "records: model step held at $$corner"; \
	  iverilog -g2012 -o $(RECORD_DIR)/hold-model-$$corner.vvp $$package model/reeline_model.sv \
	    model/reeline_hold_tb.sv || exit 1; \
	  vvp -n $(RECORD_DIR)/hold-model-$$corner.vvp +record=$(RECORD_DIR)/hold-model-$$corner.dat \
	    > $(RECORD_DIR)/hold-model-$$corner.log 2>&1 || { cat $(RECORD_DIR)/hold-model-$$corner.log; exit 1; }; \
	done
	tclsh doc/records.tcl $(VARIANT) $(PLOT_DIR) $(RECORD_DIR) doc/records$(tag).rst $(RECORD_CORNERS) \
	  -- $(PRBS_CORNERS) -- $(HOLD_CORNERS)

mismatch: | build extract
	signoff sim bench/mismatch.toml sparam -D variant=$(VARIANT) --corner slow --samples 100 --out build/mismatch$(tag) \
	  > build/mismatch$(tag).log 2>&1 || { $(call measured,build/mismatch$(tag).log); }
	@tail -n 3 build/mismatch$(tag).log
	tclsh doc/mismatch.tcl $(VARIANT) build/mismatch$(tag) doc/mismatch$(tag).rst

startup: | build extract
	signoff sim bench/startup.toml startup -D variant=$(VARIANT) --corner $(call commas,typical slow fast $(CROSSINGS)) \
	  -j $(JOBS) --out build/startup$(tag)/supply_10us > build/startup$(tag)-10us.log 2>&1 \
	  || { cat build/startup$(tag)-10us.log; exit 1; }
	signoff sim bench/startup.toml startup_ramp -D variant=$(VARIANT) --corner $(call commas,$(RAMPS)) \
	  -j $(JOBS) --out build/startup$(tag)/ramps > build/startup$(tag)-ramps.log 2>&1 \
	  || { cat build/startup$(tag)-ramps.log; exit 1; }
	tclsh doc/startup.tcl $(VARIANT) build/startup$(tag) doc/startup$(tag).rst

# A crossing may miss a row that the specification holds at one corner only, or one of the design's
# own rows, so a miss does not stop the target. The generator fails on a run that left no table.
crossings: $(CROSSINGS:%=$(CROSSING_DIR)-%.stamp) $(CROSSING_DIR)-power-samples.stamp
	tclsh doc/crossings.tcl $(VARIANT) $(CROSSING_DIR) doc/crossings$(tag).rst $(CROSSINGS)

# One crossing, every bench and the model bench, so that make -j runs crossings side by side
# A crossing runs again when the design or a bench changes.
CROSSING_INPUTS := $(PLOT_INPUTS) $(MODEL_SOURCES) $(wildcard bench/*.sp) bench/crossings.toml

$(CROSSING_DIR)-%.stamp: $(CROSSING_INPUTS) | build extract
	@echo "crossing $*, $(VARIANT) drain line"
	@signoff sim bench/crossings.toml $(BENCHES) model -D variant=$(VARIANT) --corner $* --samples 0 -j $(JOBS) \
	  --out $(CROSSING_DIR)/$* > $(CROSSING_DIR)-$*.log 2>&1 \
	  || echo "crossing $*: a row missed or failed, see $(CROSSING_DIR)-$*.log"
	@touch $@

$(CROSSING_DIR)-power-samples.stamp: $(CROSSING_INPUTS) | build extract
	@echo "crossing $(HOTTEST): power over 20 mismatch samples, $(VARIANT) drain line"
	@signoff sim bench/crossings.toml power -D variant=$(VARIANT) --corner $(HOTTEST) --samples 20 -j $(JOBS) \
	  --out $(CROSSING_DIR)/power_samples > $(CROSSING_DIR)-power-samples.log 2>&1 \
	  || { $(call measured,$(CROSSING_DIR)-power-samples.log); }
	@touch $@

clean:
	rm -rf build
