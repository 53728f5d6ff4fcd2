# ----------------------------------------------------------------------------
# Makefile   Ticora simulation, sign-off and tests
# ----------------------------------------------------------------------------

CORNER  ?= tt_1v80_27
SEED    ?= 1
N       ?= 1000000
CONFIG  := signoff/ticora.toml
LIMITS  := signoff/ticora.limits.toml
CORNERS := $(shell sed -n 's/^name *= *"\(.*\)"/\1/p' $(LIMITS) | grep -E '^(tt|ss|ff|sf|fs)_')

RTL     := rtl/clock_gate.sv rtl/sequencer.sv rtl/sequencer_cosim.sv
COSIM   := build/rtl/sequencer_cosim.vvp
CELLS   := build/rtl/sequencer_cells.spice
ROUTED  := build/flow/results/sky130hd/sequencer/holdoff4_idle257/6_final.v
PRODUCT := build/flow/results/sky130hd/sequencer/holdoff1600/6_final.v
FLOWSRC := rtl/clock_gate.sv rtl/sequencer.sv flow/config.mk flow/sequencer.sdc
KIT     := build/kit/sky130_fd_sc_hd.spice
USERS   := $(wildcard cells/*.spice benches/*.sp benches/*.inc benches/*.tcl) $(CELLS)

KIT_HD  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIB_TT  := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: all rtl kit model layout flow sim mc bits crossings test corner-check core plots
.PHONY: logic logic-bench logic-reset

all: rtl kit

# ----------------------------------------------------------------------------
# OpenROAD flow of the sequencer
# ----------------------------------------------------------------------------
# flow/flow.tcl runs the stock flow on sky130hd into build/flow and prints
# the figures of the flow bench. The product build has HOLDOFF = 1600.

flow: $(PRODUCT)
	tclsh flow/flow.tcl

$(PRODUCT): $(FLOWSRC)
	tclsh flow/flow.tcl

# ----------------------------------------------------------------------------
# Sequencer for the decks, HOLDOFF = 4 cycles
# ----------------------------------------------------------------------------
# d_cosim runs the RTL in Icarus. The power bench takes the routed netlist
# of a HOLDOFF = 4 build of the flow, which holds the clock tree, written
# as SPICE in sky130_fd_sc_hd cells by tcl/netlist.tcl with the wire
# capacitance of each routed net. IDLE = 257 gives its counter the nine
# bits of the product, so that it has the product's 20 flops.

rtl: $(COSIM) $(CELLS)

$(COSIM): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s sequencer_cosim -P sequencer_cosim.HOLDOFF=4 $(RTL)

$(ROUTED): $(FLOWSRC)
	tclsh flow/flow.tcl 4 257

build/rtl/sequencer_cells.json: $(ROUTED)
	@mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l build/rtl/read.log -p "\
	    read_liberty -lib $(LIB_TT); \
	    read_verilog $<; \
	    hierarchy -check -top sequencer; \
	    tee -q -o build/rtl/cells_stat.txt stat -liberty $(LIB_TT); \
	    write_json $@"

$(CELLS): build/rtl/sequencer_cells.json tcl/netlist.tcl
	tclsh tcl/netlist.tcl $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice sequencer $@ \
	    $(ROUTED:.v=.spef)

# ----------------------------------------------------------------------------
# Kit cells with junction areas
# ----------------------------------------------------------------------------
# The kit's SPICE cells have no ad, as, pd or ps. Every kit cell named in
# cells/, benches/ and the sequencer netlist is extracted from the kit's
# layout, which also gives its inner wiring, rather than given areas by a
# rule. signoff/ticora.toml includes the library ahead of the cells in every
# deck and command bench.

kit: $(KIT)

$(KIT): $(USERS) tcl/kit_cells.tcl
	tclsh tcl/kit_cells.tcl $@ $(USERS)

# ----------------------------------------------------------------------------
# Whole circuit on seeded arrivals
# ----------------------------------------------------------------------------

corner-check:
	@if ! echo " $(CORNERS) " | grep -q " $(CORNER) "; then \
	    echo "unknown CORNER '$(CORNER)'; the corners are: $(CORNERS)" >&2; \
	    exit 2; \
	fi

sim: corner-check rtl kit layout
	@start=$$(date +%s); \
	SIM_SEED=$(SEED) signoff sim $(CONFIG) arrivals --corner $(CORNER) --samples 0; \
	status=$$?; \
	pairs=build/signoff/ticora.sim.arrivals/spec/arrivals/$(CORNER)/pairs.txt; \
	if [ -f $$pairs ]; then cat $$pairs; fi; \
	echo "wall time $$(( $$(date +%s) - start )) s"; \
	exit $$status

# ----------------------------------------------------------------------------
# Mismatch set: function_mismatch and offset
# ----------------------------------------------------------------------------
# SEED=1 is signoff's own draw, the one that CI runs. Any other SEED asks
# signoff for that draw of samples, into a folder of its own.

MC_DRAW := $(if $(filter 1,$(SEED)),,--seed $(SEED) --out build/signoff/mc_seed$(SEED))

mc: rtl kit layout
	@if ! echo "$(SEED)" | grep -qE '^[1-9][0-9]*$$'; then \
	    echo "SEED=$(SEED): a draw of samples is a whole number from 1" >&2; \
	    exit 2; \
	fi
	signoff sim $(CONFIG) pair offset --corner tt_1v80_27 $(MC_DRAW)

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
# The model's event loop runs in Verilator, about a hundred times faster
# than in Icarus for 10^6 bits, with the same bits. -fno-localize keeps the
# module's variables static: Verilator otherwise moved those that only the
# initial block reads into locals, and their declared defaults never
# reached them. The sources' checksums beside the binary let the benches
# refuse a stale one, also in a copy of the project whose files have new
# times.

MODEL := build/model/ticora_bits

model: $(MODEL)

$(MODEL): model/ticora_pkg.sv model/ticora_bits.sv
	@mkdir -p $(dir $@)
	verilator --binary -j 1 -fno-localize --top-module ticora_bits \
	    -Mdir build/model/obj $^
	cp build/model/obj/Vticora_bits $@
	md5sum $^ > $@.md5

# ----------------------------------------------------------------------------
# Model bits
# ----------------------------------------------------------------------------
# The model_bits bench at one corner with no mismatch: block simulations on
# the extracted core for the parameters, then N bits from the model.

BITS_OUT := build/signoff/bits_$(CORNER)

bits: corner-check kit layout model
	@if ! echo "$(N)" | grep -qE '^[1-9][0-9]*$$' || [ "$(N)" -lt 2 ]; then \
	    echo "N=$(N): the number of bits is a whole number from 2" >&2; \
	    exit 2; \
	fi
	@start=$$(date +%s); \
	MODEL_BITS=$(N) signoff sim $(CONFIG) model_bits --corner $(CORNER) --samples 0 \
	    --out $(BITS_OUT); \
	status=$$?; \
	cat $(BITS_OUT)/spec/model_bits/$(CORNER)/report.txt; \
	echo "wall time $$(( $$(date +%s) - start )) s"; \
	exit $$status

# ----------------------------------------------------------------------------
# Sequencer bench and reset test, HOLDOFF = 1600 cycles
# ----------------------------------------------------------------------------
# Both run the product sequencer around the model in Icarus. signoff judges
# their rows; each run folder keeps the Icarus log with every failed check.

LOGIC_OUT := build/signoff/logic

logic: logic-bench logic-reset flow

logic-bench: kit
	@signoff sim $(CONFIG) logic_bench --corner tt_1v80_27 --out $(LOGIC_OUT)/bench; \
	status=$$?; \
	echo "log: $(LOGIC_OUT)/bench/spec/logic_bench/tt_1v80_27/logic_bench.log"; \
	exit $$status

logic-reset: kit $(PRODUCT)
	@signoff sim $(CONFIG) logic_reset --corner tt_1v80_27 --out $(LOGIC_OUT)/reset; \
	status=$$?; \
	echo "log: $(LOGIC_OUT)/reset/spec/logic_reset/tt_1v80_27/logic_reset.log"; \
	exit $$status

# ----------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# ----------------------------------------------------------------------------

CROSSINGS := benches/crossings/crossings.toml

crossings: rtl kit layout
	signoff sim $(CROSSINGS) startup bias_loop swing count preamp_loop latency pair \
	    --out build/signoff/crossings

# ----------------------------------------------------------------------------
# Drawn core: layout, DRC, LVS, extraction and its row
# ----------------------------------------------------------------------------
# layout/core.tcl writes every cell and core.gds to build/layout.

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl </dev/null

core: layout
	signoff run signoff/core.toml

doc/core.png: layout/render.py build/layout/core.gds
	$(PYTHON_EXE) layout/render.py build/layout/core.gds $@

# ----------------------------------------------------------------------------
# Datasheet curves
# ----------------------------------------------------------------------------
# From the values of the last `signoff run` of the main configuration.
# matplotlib is installed into a virtual environment of the build.

VALUES ?= build/signoff/ticora/spec/values.csv
RUN    ?= $(shell git rev-parse --short HEAD)
VENV   := build/venv

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib

plots: $(VENV)/bin/python doc/plots.py doc/core.png
	$(VENV)/bin/python doc/plots.py $(VALUES) doc "signoff run of $(RUN)"

# ----------------------------------------------------------------------------
# CI check
# ----------------------------------------------------------------------------

# The builds run side by side, the flows on two cores each. The drawn
# core's checks run on a core or two beside the main configuration, and
# their output follows it.

test:
	$(MAKE) -j4 rtl kit model layout flow
	tclsh tcl/tests/all.tcl
	@signoff run signoff/core.toml > build/core_signoff.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); main=$$?; \
	wait $$core; status=$$?; \
	echo; echo "== signoff run signoff/core.toml"; cat build/core_signoff.log; \
	[ $$main -eq 0 ] && [ $$status -eq 0 ]
