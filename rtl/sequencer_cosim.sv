// ----------------------------------------------------------------------------
// sequencer_cosim.sv   sequencer and its bench clock for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_cosim #(
    parameter int  HOLDOFF = 4,
    parameter int  IDLE    = 200,    // armed cycles before a refresh
    parameter real PERIOD  = 20.0,   // ns, 50 MHz
    parameter real FIRST   = 10.1,   // ns, first rising edge
    parameter real RELEASE = 30.0    // ns, rst_n rises
) (
    input  logic [4:0] inputs,
    output logic [5:0] outputs
);

    // ------------------------------------------------------------------------
    // Bench clock and reset
    // ------------------------------------------------------------------------
    // The clock runs here rather than in the analog deck, where its edges
    // were about a thousand breakpoints in a 10 us run. The decks stop the
    // analog steps just before the edges where an output may change, at
    // these same times.
    // rst_n starts low from time 0, so that its fall resets every flop.

    logic clk, rst_n;

    initial begin
        clk   = 1'b0;
        rst_n = 1'b0;
        #(FIRST);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial #(RELEASE) rst_n = 1'b1;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    sequencer #(.HOLDOFF(HOLDOFF), .IDLE(IDLE)) sequencer (
        .clk        (clk),
        .rst_n      (rst_n),
        .enable     (1'b1),
        .state      (inputs[4:3]),
        .ready      (inputs[2]),
        .decision   (inputs[1]),
        .decided    (inputs[0]),
        .arm        (outputs[5]),
        .rst        (outputs[4]),
        .az         (outputs[3]),
        .fire       (outputs[2]),
        .data       (outputs[1]),
        .data_valid (outputs[0])
    );

endmodule
