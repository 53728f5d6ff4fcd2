// ----------------------------------------------------------------------------
// icarus_broken.sv   a module that does not compile
// ----------------------------------------------------------------------------

module icarus_broken;
    initial begin
        $display("figure checks = 1")
    end
endmodule
