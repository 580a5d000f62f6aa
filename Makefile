# Reeline

CONFIG := signoff/reeline.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam gm noise p1db power function stability startup replica
CORNER ?= typical
CROSSINGS := slow_cold fast_hot_low_supply slow_passives_low_cold slow_passives_low_hot \
	fast_passives_high_cold fast_passives_high_hot
RAMPS := slow_cold_ramp_100ns fast_ramp_100ns slow_cold_ramp_1ms fast_ramp_1ms
JOBS ?= 3

comma := ,
empty :=
space := $(empty) $(empty)
commas = $(subst $(space),$(comma),$(strip $(1)))

.PHONY: all sim test signoff check clean mismatch startup crossings $(addprefix sim-,$(BENCHES))

# Run every bench at one corner, then list the figures
all: sim

sim: $(addprefix sim-,$(BENCHES))
	@tclsh meas/table.tcl $(CORNER) $(BENCHES)

$(addprefix sim-,$(BENCHES)): sim-%:
	@echo "bench $* at $(CORNER)"
	@signoff sim $(CONFIG) $* --corner $(CORNER) > build/sim-$*.log 2>&1 || { cat build/sim-$*.log; exit 1; }
	@cat build/sim-$*.log

$(addprefix sim-,$(BENCHES)): | build

build:
	@mkdir -p build

# Unit tests of the measurement code
test:
	@tclsh tests/all.tcl

# Sign-off of every configuration
signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done

check: test signoff

# Records outside CI, each written into doc/ by its generator
mismatch: | build
	signoff sim bench/mismatch.toml sparam --corner slow --samples 100 --out build/mismatch \
	  > build/mismatch.log 2>&1 || { cat build/mismatch.log; exit 1; }
	@tail -n 3 build/mismatch.log
	tclsh doc/mismatch.tcl build/mismatch doc/mismatch.rst

startup: | build
	signoff sim bench/startup.toml startup --corner $(call commas,typical slow fast $(CROSSINGS)) \
	  -j $(JOBS) --out build/startup/supply_10us > build/startup-10us.log 2>&1 || { cat build/startup-10us.log; exit 1; }
	signoff sim bench/startup.toml startup_ramp --corner $(call commas,$(RAMPS)) \
	  -j $(JOBS) --out build/startup/ramps > build/startup-ramps.log 2>&1 || { cat build/startup-ramps.log; exit 1; }
	tclsh doc/startup.tcl build/startup doc/startup.rst

# A crossing may miss a row that the specification holds at one corner only, so a miss does not
# stop the target. The generator fails on a run that left no table.
crossings: | build
	@for corner in $(CROSSINGS); do \
	  echo "crossing $$corner"; \
	  signoff sim bench/crossings.toml $(BENCHES) --corner $$corner --samples 0 -j $(JOBS) \
	    --out build/crossings/$$corner > build/crossings-$$corner.log 2>&1 \
	    || echo "crossing $$corner: a row missed or failed, see build/crossings-$$corner.log"; \
	done
	tclsh doc/crossings.tcl build/crossings doc/crossings.rst $(CROSSINGS)

clean:
	rm -rf build
