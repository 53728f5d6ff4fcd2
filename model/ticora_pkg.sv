// ----------------------------------------------------------------------------
// ticora_pkg.sv   interval comparison equations of the model
// ----------------------------------------------------------------------------
// Units are SI throughout (A, F, C, s, V, S). The residue is V(P) - V(N) in
// hold, so a negative residue means the second interval was the longer.

`timescale 1ns / 1ps

package ticora_pkg;

    // ------------------------------------------------------------------------
    // First interval
    // ------------------------------------------------------------------------
    // P's own parasitic and top both charge with the capacitor.

    function automatic real first_voltage(
        input real current,
        input real t1,
        input real capacitance,
        input real plate_p,
        input real top
    );
        return current * t1 / (capacitance + plate_p + top);
    endfunction

    // ------------------------------------------------------------------------
    // Output conductance
    // ------------------------------------------------------------------------
    // The source loses g V(t) of its current while top is above vref and
    // gains it while top is below. Top rises from vref to vref + V1 in the
    // first interval, and from vref - V1 upwards in the second, so the
    // second interval carries more charge and the residue falls.

    function automatic real droop_charge(
        input real current,
        input real t1,
        input real t2,
        input real first,
        input real conductance,
        input real charging,
        input real discharging
    );
        real lost, gained;
        lost   = conductance * current * t1 * t1 / (2.0 * charging);
        gained = conductance * (first * t2 - current * t2 * t2 / (2.0 * discharging));
        return lost + gained;
    endfunction

    // ------------------------------------------------------------------------
    // Residue in hold
    // ------------------------------------------------------------------------
    // P's parasitic is lost to vref at the swap. dump parks top on vref in
    // the swap's gap, and the charge that the swap leaves beyond that,
    // carried as a capacitance, crosses to N, so (C - carried) V1 is left
    // to discharge. It is mostly top's charge where dump is on too briefly
    // to park it, and is negative where the plates' junctions give back
    // more near vref. Cn loads N in the second interval alone. The skew
    // lengthens the first interval against the second.

    function automatic real residue(
        input real current,
        input real t1,
        input real t2,
        input real capacitance,
        input real plate_p,
        input real plate_n,
        input real top,
        input real carried,
        input real swap_charge,
        input real conductance,
        input real skew
    );
        real first, charging, discharging, droop;
        charging    = capacitance + plate_p + top;
        discharging = capacitance + plate_n + top;
        first       = first_voltage(current, t1 + skew, capacitance, plate_p, top);
        droop       = droop_charge(current, t1 + skew, t2, first, conductance,
                                   charging, discharging);
        return ((capacitance - carried) * first - current * t2 - swap_charge - droop)
               / discharging;
    endfunction

    // ------------------------------------------------------------------------
    // Decision
    // ------------------------------------------------------------------------
    // offset is V(N) - V(P) at the comparator's flip, and memory the part of
    // the previous residue that the reset leaves to the next pair. A one
    // means N ends above P.

    function automatic logic decide(
        input real value,
        input real offset,
        input real memory,
        input real previous
    );
        return (value + offset + memory * previous) < 0.0;
    endfunction

    // ------------------------------------------------------------------------
    // Flip point
    // ------------------------------------------------------------------------
    // Second interval at which the decision changes for a given first one,
    // by bisection on the residue, which falls monotonically with t2.

    function automatic real flip_point(
        input real current,
        input real t1,
        input real capacitance,
        input real plate_p,
        input real plate_n,
        input real top,
        input real carried,
        input real swap_charge,
        input real conductance,
        input real skew,
        input real offset
    );
        real low, high, middle;
        low  = 0.0;
        high = 4.0 * t1 + 1.0e-6;
        repeat (80) begin
            middle = 0.5 * (low + high);
            if (residue(current, t1, middle, capacitance, plate_p, plate_n, top, carried,
                        swap_charge, conductance, skew) + offset > 0.0)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

endpackage
