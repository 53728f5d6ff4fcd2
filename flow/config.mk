# ----------------------------------------------------------------------------
# config.mk   ORFS configuration of the sequencer on sky130hd
# ----------------------------------------------------------------------------

PROJECT := $(realpath $(dir $(DESIGN_CONFIG))/..)
HOLDOFF ?= 1600
IDLE    ?=

export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

# ============================================================================
# Sources
# ============================================================================

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT)/rtl/clock_gate.sv $(PROJECT)/rtl/sequencer.sv
export VERILOG_TOP_PARAMS = HOLDOFF $(HOLDOFF) $(if $(IDLE),IDLE $(IDLE))
export SDC_FILE           = $(PROJECT)/flow/sequencer.sdc

# ============================================================================
# Corners
# ============================================================================
# The specification's slow and fast corners, ss_1v62_m40 and ff_1v98_85,
# are nearest to these views. Synthesis and placement stay on typical.

KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ============================================================================
# Clock tree
# ============================================================================
# With the stock settings TritonCTS built clkbuf_16 trees of two levels on
# the clock net, the register net split from it and the gated net, with
# delay buffers to match the gate's latency, and OpenSTA gave 127 uW of
# clock power at typical for 20 flops. Small buffers, the clock gate taken
# as a plain sink and no dummy loads leave six clkbuf_2 cells and 25 uW.

export CTS_ARGS = -buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2} \
                  -no_insertion_delay -dont_use_dummy_load -repair_clock_nets

# ============================================================================
# Ports
# ============================================================================
# buffer_ports picked clkdlybuf4s15_1, a slow and weak delay cell, for every
# port. fire, rst, az and arm drive the analog core, and the decks model each
# of them behind a buf_2.

export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Pins on the left and right edges sat on met3 beside the met3 of the
# power grid's via stacks, and the detailed router took 29 passes and
# 5.5 minutes to clear their spacing. On the top and bottom edges they are
# on met2, and the route is clean after a few passes in 20 s.

export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# ============================================================================
# Floorplan
# ============================================================================

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6
