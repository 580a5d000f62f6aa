# Reeline

CONFIG := signoff/reeline.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam gm noise p1db power function stability startup replica
CORNER ?= typical
PDK_ROOT ?= /opt/pdk

.PHONY: all sim test layout extract plots signoff check clean $(addprefix sim-,$(BENCHES))

# Run every bench at one corner, then list the figures
all: sim

sim: $(addprefix sim-,$(BENCHES))
	@tclsh meas/table.tcl $(CORNER) $(BENCHES)

$(addprefix sim-,$(BENCHES)): sim-%:
	@echo "bench $* at $(CORNER)"
	@signoff sim $(CONFIG) $* --corner $(CORNER) > build/sim-$*.log 2>&1 || { cat build/sim-$*.log; exit 1; }
	@cat build/sim-$*.log

$(addprefix sim-,$(BENCHES)): | build extract

build:
	@mkdir -p build

# Unit tests of the measurement code
test:
	@tclsh tests/all.tcl

# Drawn core, from the kit's device generators
layout: build/layout/reeline_core.gds

build/layout/reeline_core.gds: $(wildcard layout/*.tcl)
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
plots: doc/reeline_core.png

doc/reeline_core.png: build/layout/reeline_core.gds layout/render.py
	@klayout -zz -rd gds=$< -rd png=$@ -rd width=1200 -rd height=400 \
	  -rd properties=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r layout/render.py

# Sign-off of every configuration
signoff: layout extract

	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done

check: test layout signoff

clean:
	rm -rf build
