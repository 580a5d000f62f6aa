# Reeline

CONFIG := signoff/reeline.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam gm noise p1db power function stability startup replica
CORNER ?= typical

.PHONY: all sim test signoff check clean $(addprefix sim-,$(BENCHES))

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

clean:
	rm -rf build
