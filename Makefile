# ----------------------------------------------------------------------------
# Makefile   Ticora simulation, sign-off and tests
# ----------------------------------------------------------------------------

CORNER  ?= tt_1v80_27
SEED    ?= 1
CONFIG  := signoff/ticora.toml
LIMITS  := signoff/ticora.limits.toml
CORNERS := $(shell sed -n 's/^name *= *"\(.*\)"/\1/p' $(LIMITS) | grep -E '^(tt|ss|ff|sf|fs)_')

RTL     := rtl/clock_gate.sv rtl/sequencer.sv rtl/sequencer_cosim.sv
COSIM   := build/rtl/sequencer_cosim.vvp

.PHONY: all rtl sim mc test corner-check

all: rtl

# ----------------------------------------------------------------------------
# Sequencer for d_cosim, HOLDOFF = 4 cycles
# ----------------------------------------------------------------------------

rtl: $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s sequencer_cosim -P sequencer_cosim.HOLDOFF=4 $(RTL)

# ----------------------------------------------------------------------------
# Whole circuit on seeded arrivals
# ----------------------------------------------------------------------------

corner-check:
	@if ! echo " $(CORNERS) " | grep -q " $(CORNER) "; then \
	    echo "unknown CORNER '$(CORNER)'; the corners are: $(CORNERS)" >&2; \
	    exit 2; \
	fi

sim: corner-check rtl
	@start=$$(date +%s); \
	SEED=$(SEED) signoff sim $(CONFIG) arrivals --corner $(CORNER); \
	status=$$?; \
	echo "wall time $$(( $$(date +%s) - start )) s"; \
	exit $$status

# ----------------------------------------------------------------------------
# Mismatch set: function_mismatch and offset
# ----------------------------------------------------------------------------

mc: rtl
	signoff run $(CONFIG) --only function_mismatch,offset,offset_raw -v

# ----------------------------------------------------------------------------
# CI check
# ----------------------------------------------------------------------------

test: rtl
	tclsh tcl/tests/all.tcl
	signoff run $(CONFIG)
