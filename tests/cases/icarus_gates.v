// ----------------------------------------------------------------------------
// icarus_gates.v   one kit flop with its reset, as a flow writes it
// ----------------------------------------------------------------------------

module reset_flop (clk, rst_n, d, q);
    input clk;
    input rst_n;
    input d;
    output q;

    sky130_fd_sc_hd__dfrtp_1 flop (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q));
endmodule
