// ----------------------------------------------------------------------------
// ticora_flip.sv   model flip point for one first interval
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ticora_flip;

    import ticora_pkg::*;

    // plate values in SI units, times in ns
    real t1          = 200.0;
    real current     = 0.937e-6;
    real capacitance = 4.025e-12;
    real plate_p     = 17.5e-15;
    real plate_n     = 58.4e-15;
    real top         = 10.1e-15;
    real swap_charge = 2.27e-15;
    real conductance = 0.15e-9;
    real skew        = 0.0;
    real offset      = -0.4e-3;
    real memory      = 0.0;

    task automatic take(input string name, inout real value);
        string pattern;
        pattern = {name, "=%f"};
        void'($value$plusargs(pattern, value));
        $display("parameter %s %g", name, value);
    endtask

    initial begin
        take("t1", t1);
        take("current", current);
        take("capacitance", capacitance);
        take("plate_p", plate_p);
        take("plate_n", plate_n);
        take("top", top);
        take("swap_charge", swap_charge);
        take("conductance", conductance);
        take("skew", skew);
        take("offset", offset);
        take("memory", memory);
        $display("flip_ns = %.6f",
                 1.0e9 * flip_point(current, t1 * 1.0e-9, capacitance, plate_p, plate_n,
                                    top, swap_charge, conductance, skew * 1.0e-9, offset));
        $finish;
    end

endmodule
