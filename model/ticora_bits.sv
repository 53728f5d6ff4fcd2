// ----------------------------------------------------------------------------
// ticora_bits.sv   raw bits and flip points of the model, no clock
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ticora_bits;

    import ticora_pkg::*;

    // ------------------------------------------------------------------------
    // Plusargs
    // ------------------------------------------------------------------------
    // Plate values are in SI units and times in ns. Every value has a
    // typical default, and every one used is printed.

    int  bits        = 1000;
    int  seed        = 1;
    real mean        = 500.0;      // ns between arrivals
    real cycle       = 20.0;       // ns, sequencer clock
    int  interval    = 76;         // cycles, longest kept interval
    int  idle        = 200;        // armed cycles before a refresh
    real current     = 0.937e-6;
    real capacitance = 4.040e-12;
    real plate_p     = 14.8e-15;
    real plate_n     = 55.1e-15;
    real top         = 13.6e-15;
    real carried     = 0.34e-15;
    real swap_charge = 2.01e-15;
    real conductance = 0.15e-9;
    real skew        = 0.0;        // ns
    real offset      = 1.625e-3;   // V
    real memory      = 1.2e-5;
    real first_ns    = 0.0;        // asks for the flip point alone

    task automatic take_real(input string name, inout real value);
        string pattern;
        pattern = {name, "=%f"};
        void'($value$plusargs(pattern, value));
        $display("parameter %s %g", name, value);
    endtask

    task automatic take_int(input string name, inout int value);
        string pattern;
        pattern = {name, "=%d"};
        void'($value$plusargs(pattern, value));
        $display("parameter %s %0d", name, value);
    endtask

    // ------------------------------------------------------------------------
    // Uniform draws
    // ------------------------------------------------------------------------
    // A 64-bit LCG (Knuth's MMIX constants) in plain arithmetic, because a
    // $random call costs Icarus more than the rest of a pair. Only its upper
    // 32 bits are used. An interval is -ln(u) in units of the mean, taken as
    // ln(2^32) - ln(upper + 0.5).

    localparam longint unsigned MULTIPLIER = 64'd6364136223846793005;
    localparam longint unsigned INCREMENT  = 64'd1442695040888963407;
    localparam real             RANGE      = 22.1807097779182;   // ln(2^32)

    longint unsigned draw;

    // ------------------------------------------------------------------------
    // Residue as a polynomial in the intervals
    // ------------------------------------------------------------------------
    // residue() expanded in t1 and t2 in units of the mean, with the skew
    // folded into the coefficients, because Icarus spends about the same
    // time on each statement whatever it holds. expanded() is checked
    // against residue() on a grid before the first bit, and the event loop
    // repeats its expression inline.

    real linear_first, linear_second, constant;
    real square_first, product, square_second;

    function automatic real expanded(input real first, input real second);
        return (linear_first - square_first * first - product * second) * first
               - (linear_second - square_second * second) * second - constant;
    endfunction

    task automatic expand();
        real charging, discharging, unit, shift, worst, exact, error;
        charging      = capacitance + plate_p + top;
        discharging   = capacitance + plate_n + top;
        unit          = mean * 1.0e-9;
        shift         = skew / mean;

        // in t1 + skew
        linear_first  = (capacitance - carried) * current / (charging * discharging) * unit;
        linear_second = current / discharging * unit;
        constant      = swap_charge / discharging;
        square_first  = conductance * current / (2.0 * charging * discharging) * unit * unit;
        product       = conductance * current / (charging * discharging) * unit * unit;
        square_second = conductance * current / (2.0 * discharging * discharging) * unit * unit;

        // in t1
        constant      = constant - linear_first * shift + square_first * shift * shift;
        linear_first  = linear_first - 2.0 * square_first * shift;
        linear_second = linear_second + product * shift;

        worst = 0.0;
        for (int i = 0; i <= 8; i++)
            for (int j = 0; j <= 8; j++) begin
                exact = residue(current, 200.0e-9 * i, 200.0e-9 * j, capacitance,
                                plate_p, plate_n, top, carried, swap_charge, conductance,
                                skew * 1.0e-9);
                error = expanded(200.0 * i / mean, 200.0 * j / mean) - exact;
                if (error < 0.0)
                    error = -error;
                if (error > worst)
                    worst = error;
            end
        if (worst > 1.0e-12)
            $fatal(1, "expanded residue differs from residue() by %g V", worst);
    endtask

    // ------------------------------------------------------------------------
    // Event loop
    // ------------------------------------------------------------------------
    // A pair is armed, waits for its first arrival, and needs two intervals
    // of at most interval cycles. A longer interval aborts the pair at that
    // count, so the reset finds the plates charged. An armed wait past idle
    // cycles repeats the reset on empty plates. Only the number of armed
    // waits between refreshes matters, so it is drawn as one geometric count.

    localparam int CHUNK = 64;

    logic [CHUNK-1:0] chunk;
    int  position, dropped, refreshes, waits;
    real longest, refresh_odds, first, second, value, previous;

    function automatic int geometric();
        draw = draw * MULTIPLIER + INCREMENT;
        return int'($floor((RANGE - $ln(draw[63:32] + 0.5)) / -$ln(1.0 - refresh_odds)));
    endfunction

    initial begin
        take_int("bits", bits);
        take_int("seed", seed);
        take_real("mean", mean);
        take_real("cycle", cycle);
        take_int("interval", interval);
        take_int("idle", idle);
        take_real("current", current);
        take_real("capacitance", capacitance);
        take_real("plate_p", plate_p);
        take_real("plate_n", plate_n);
        take_real("top", top);
        take_real("carried", carried);
        take_real("swap_charge", swap_charge);
        take_real("conductance", conductance);
        take_real("skew", skew);
        take_real("offset", offset);
        take_real("memory", memory);

        // second interval at which the decision flips for a first of
        // first_ns, after a pair that left a residue of previous
        if ($value$plusargs("t1=%f", first_ns)) begin
            previous = 0.0;
            take_real("previous", previous);
            $display("flip_ns = %.6f",
                     1.0e9 * flip_point(current, first_ns * 1.0e-9, capacitance, plate_p,
                                        plate_n, top, carried, swap_charge, conductance,
                                        skew * 1.0e-9, offset + memory * previous));
            $finish;
        end

        if (bits < 1)
            $fatal(1, "bits must be at least 1, not %0d", bits);
        if (!(mean > 0.0) || !(cycle > 0.0) || interval < 1 || idle < 1)
            $fatal(1, "mean, cycle, interval and idle must be positive");
        expand();

        // seed mixing
        draw = 64'(unsigned'(seed));
        repeat (4)
            draw = draw * MULTIPLIER + INCREMENT;

        longest      = interval * cycle / mean;
        refresh_odds = $exp(-idle * cycle / mean);
        waits        = geometric();
        previous     = 0.0;
        position     = CHUNK - 1;
        dropped      = 0;
        refreshes    = 0;

        repeat (bits) begin
            forever begin
                if (waits == 0) begin
                    refreshes = refreshes + 1;
                    previous  = 0.0;
                    waits     = geometric();
                end
                waits = waits - 1;

                draw   = draw * MULTIPLIER + INCREMENT;
                first  = RANGE - $ln(draw[63:32] + 0.5);
                draw   = draw * MULTIPLIER + INCREMENT;
                second = RANGE - $ln(draw[63:32] + 0.5);
                if (first <= longest && second <= longest)
                    break;

                dropped = dropped + 1;
                if (first > longest)
                    previous = first_voltage(current, (interval * cycle + skew) * 1.0e-9,
                                             capacitance, plate_p, top);
                else
                    previous = expanded(first, longest);
            end

            // expanded() and decide(), inline
            value = (linear_first - square_first * first - product * second) * first
                    - (linear_second - square_second * second) * second - constant;
            chunk[position] = (value + offset + memory * previous) < 0.0;
            previous = value;
            if (position == 0) begin
                $display("bits %b", chunk);
                position = CHUNK - 1;
            end else
                position = position - 1;
        end

        if (position < CHUNK - 1) begin
            $write("bits ");
            for (int i = CHUNK - 1; i > position; i--)
                $write("%b", chunk[i]);
            $write("\n");
        end
        $display("count %0d", bits);
        $display("pairs %0d", bits + dropped);
        $display("dropped %0d", dropped);
        $display("refreshes %0d", refreshes);
        $finish;
    end

endmodule
