// ----------------------------------------------------------------------------
// clock_gate.sv   latch-based clock gate
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 latch (
        .CLK  (clock),
        .GATE (enable),
        .GCLK (gated)
    );
`else
    logic open;

    always_latch
        if (!clock)
            open = enable;

    assign gated = clock && open;
`endif

endmodule
