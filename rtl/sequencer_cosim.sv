// ----------------------------------------------------------------------------
// sequencer_cosim.sv   sequencer with vector ports for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_cosim #(
    parameter int HOLDOFF = 4
) (
    input  logic [7:0] inputs,
    output logic [5:0] outputs
);

    sequencer #(.HOLDOFF(HOLDOFF)) sequencer (
        .clk        (inputs[7]),
        .rst_n      (inputs[6]),
        .enable     (inputs[5]),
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
