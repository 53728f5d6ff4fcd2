// ----------------------------------------------------------------------------
// icarus_gates_bench.sv   reset delay of one kit flop
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module icarus_gates_bench;

    logic clk = 1'b0;
    logic rst_n;
    logic d   = 1'b1;
    logic q;
    real  fall;

`ifdef GATES
    reset_flop dut (.clk(clk), .rst_n(rst_n), .d(d), .q(q));
`else
    initial $fatal(1, "built without GATES");
`endif

    initial begin
        #10;
        if (q !== 1'bx)
            $fatal(1, "q is %b before the reset", q);
        rst_n = 1'b0;
        fall  = $realtime;
        wait (q === 1'b0);
        $display("figure reset_ps = %0d", int'(($realtime - fall) * 1000.0));
        #5 rst_n = 1'b1;
        #5 clk = 1'b1;
        #5;
        $display("figure loaded = %0d", q === 1'b1);
        $finish;
    end

endmodule
