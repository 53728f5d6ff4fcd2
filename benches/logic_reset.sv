// ----------------------------------------------------------------------------
// logic_reset.sv   unknown sequencer outputs after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset;

    localparam real CLOCK_NS   = 20.0;
    localparam real PULSE_NS   = 6.0;
    localparam real PHASE_NS   = 2.5;
    localparam real CONTROL_NS = 3.0;
    localparam real RESET_NS   = 1.0;      // rst_n falls
    localparam real FIRST_NS   = 40.0;     // first clock edge, rising
    localparam int  HOLDOFF    = 1600;

    // ------------------------------------------------------------------------
    // Clock, controls, model and sequencer
    // ------------------------------------------------------------------------

    logic clk    = 1'b0;
    logic rst_n;
    logic enable = 1'b1;
    logic spad   = 1'b0;

    // The clock stays low until well after rst_n falls, so that a flop
    // without its reset shows x before any edge can load it.
    initial begin
        #(FIRST_NS);
        forever begin
            clk = !clk;
            #(CLOCK_NS / 2.0);
        end
    end

    logic [1:0] state;
    logic       ready, decision, decided;
    logic       arm, rst, az, fire, data, data_valid;

    ticora_model model (
        .spad     (spad),
        .arm      (arm),
        .rst      (rst),
        .az       (az),
        .fire     (fire),
        .state    (state),
        .ready    (ready),
        .decision (decision),
        .decided  (decided)
    );

    // the routed netlist has HOLDOFF built in
`ifdef GATES
    sequencer dut (
`else
    sequencer #(.HOLDOFF(HOLDOFF)) dut (
`endif
        .clk        (clk),
        .rst_n      (rst_n),
        .enable     (enable),
        .state      (state),
        .ready      (ready),
        .decision   (decision),
        .decided    (decided),
        .arm        (arm),
        .rst        (rst),
        .az         (az),
        .fire       (fire),
        .data       (data),
        .data_valid (data_valid)
    );

    // ------------------------------------------------------------------------
    // Unknown outputs, a quarter cycle after each edge
    // ------------------------------------------------------------------------

    int   cycles  = 0;
    int   unknown = 0;
    int   bits    = 0;
    logic watching = 1'b0;
    logic marked   = 1'b0;   // this cycle already counted

    always @(posedge clk)
        if (watching) begin
            cycles++;
            marked = 1'b0;
        end

    // Icarus 13's $isunknown reads 1 for a concatenation of known bits, so
    // the reduction XOR is taken, which is x for any x or z.
    task automatic check_outputs();
        if ((^{arm, rst, az, fire, data, data_valid}) === 1'bx && !marked) begin
            unknown++;
            marked = 1'b1;
            if (unknown <= 20)
                $display("UNKNOWN %0.1f ns  arm %b rst %b az %b fire %b data %b data_valid %b",
                         $realtime, arm, rst, az, fire, data, data_valid);
        end
    endtask

    always @(clk)
        if (watching) begin
            #(CLOCK_NS / 4.0);
            check_outputs();
        end

    always @(posedge data_valid) bits++;

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    task automatic spad_pulse();
        spad = 1'b1;
        #(PULSE_NS);
        spad = 1'b0;
    endtask

    task automatic pair(input real first_ns, input real second_ns);
        while (arm !== 1'b1) begin
            @(posedge clk);
            #(PHASE_NS);
        end
        repeat (3) @(posedge clk);
        #(PHASE_NS);
        spad_pulse();
        #(first_ns - PULSE_NS);
        spad_pulse();
        #(second_ns - PULSE_NS);
        spad_pulse();
        repeat (20) @(posedge clk);
    endtask

    // abort in the first interval by a low control
    task automatic opened();
        while (arm !== 1'b1) begin
            @(posedge clk);
            #(PHASE_NS);
        end
        spad_pulse();
        repeat (5) @(posedge clk);
    endtask

    initial begin
        // unknown until the reset is asserted
        #(RESET_NS) rst_n = 1'b0;

        // the reset alone, before any clock edge
        #(FIRST_NS - RESET_NS - CLOCK_NS / 4.0);
        check_outputs();
        watching = 1'b1;

        repeat (4) @(posedge clk);
        #(CONTROL_NS) rst_n = 1'b1;

        pair(300.0, 700.0);
        pair(700.0, 300.0);

        // idle refresh
        repeat (250) @(posedge clk);
        pair(1500.0, 20.0);

        opened();
        #(CONTROL_NS) enable = 1'b0;
        repeat (4) @(posedge clk);
        #(CONTROL_NS) enable = 1'b1;
        pair(20.0, 1500.0);

        opened();
        #(CONTROL_NS) rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(CONTROL_NS) rst_n = 1'b1;
        pair(400.0, 450.0);

        $display("figure unknown_cycles = %0d", unknown);
        $display("figure cycles = %0d", cycles);
        $display("figure bits = %0d", bits);
        $finish;
    end

    initial begin
        #(1.0e6);
        $display("the reset test ran past 1 ms");
        $fatal(1);
    end

endmodule
