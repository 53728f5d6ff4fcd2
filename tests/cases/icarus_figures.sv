// ----------------------------------------------------------------------------
// icarus_figures.sv   two known figures, or a fatal stop before them
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module icarus_figures #(
    parameter int STOP = 0
) ();

    int count = 0;

    initial begin
        repeat (7) #10 count++;
        if (STOP)
            $fatal(1, "stopped before the figures");
        $display("figure failures = %0d", count - 7);
        $display("figure checks = %0d", count * 3);
        $finish;
    end

endmodule
