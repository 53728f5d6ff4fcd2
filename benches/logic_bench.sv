// ----------------------------------------------------------------------------
// logic_bench.sv   sequencer around the model, self-checking
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_bench;

    localparam real CLOCK_NS   = 20.0;
    localparam real PULSE_NS   = 6.0;      // SPAD pulse width
    localparam real PHASE_NS   = 2.5;      // pulses after the rising edge
    localparam real CONTROL_NS = 3.0;      // enable and rst_n after the edge
    localparam real SEPARATED  = 40.0;     // ns, pairs whose bit is judged
    localparam int  HOLDOFF    = 1600;
    localparam int  SETTLING   = 2000;     // cycles allowed to re-arm
    localparam int  SEED       = 11;

    // ------------------------------------------------------------------------
    // Clock, controls and the SPAD
    // ------------------------------------------------------------------------

    logic clk    = 1'b0;
    logic rst_n;
    logic enable = 1'b1;
    logic spad   = 1'b0;

    // Holding decided low to the sequencer stands for a latch that has not
    // resolved by the capture edge, which the model only reaches for a
    // residue far below a picovolt.
    logic slow_latch = 1'b0;

    always #(CLOCK_NS / 2.0) clk = !clk;

    // ------------------------------------------------------------------------
    // Model, sequencer and reference
    // ------------------------------------------------------------------------

    logic [1:0] state;
    logic       ready, decision, decided, decided_seen;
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

    assign decided_seen = decided && !slow_latch;

    sequencer #(.HOLDOFF(HOLDOFF)) dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .enable     (enable),
        .state      (state),
        .ready      (ready),
        .decision   (decision),
        .decided    (decided_seen),
        .arm        (arm),
        .rst        (rst),
        .az         (az),
        .fire       (fire),
        .data       (data),
        .data_valid (data_valid)
    );

    sequence_reference #(.CLOCK_NS(CLOCK_NS), .HOLDOFF(HOLDOFF)) reference (
        .clk        (clk),
        .rst_n      (rst_n),
        .enable     (enable),
        .state      (state),
        .ready      (ready),
        .decision   (decision),
        .decided    (decided_seen),
        .arm        (arm),
        .rst        (rst),
        .az         (az),
        .fire       (fire),
        .data       (data),
        .data_valid (data_valid)
    );

    // ------------------------------------------------------------------------
    // Outcome monitors and sequence checks
    // ------------------------------------------------------------------------

    int   failures    = 0;
    int   checks      = 0;
    int   resets      = 0;
    int   valid_count = 0;
    logic last_data   = 1'b0;
    int   seed        = SEED;

    always @(posedge rst) resets++;

    always @(posedge data_valid) begin
        valid_count++;
        last_data = data;
    end

    task automatic expect_that(input logic condition, input string message);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %0.1f ns  %s", $realtime, message);
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic spad_pulse();
        spad = 1'b1;
        #(PULSE_NS);
        spad = 1'b0;
    endtask

    task automatic edge_plus(input real delay);
        @(posedge clk);
        #(delay);
    endtask

    // Waits for the sequencer armed with the bridge idle for two cycles,
    // after a reset that followed mark. A pair that late pulses opened
    // after a discard is left to end first.
    task automatic settle(input int mark, input string name);
        int waited, idle;
        waited = 0;
        idle   = 0;
        while (idle < 2 && waited < SETTLING) begin
            edge_plus(PHASE_NS);
            waited++;
            if (resets > mark && arm === 1'b1 && state === 2'b00)
                idle++;
            else
                idle = 0;
        end
        expect_that(idle == 2, {name, ": the sequencer did not re-arm"});
    endtask

    // kept: 1 for a bit, 0 for none, -1 to leave it to the reference
    task automatic pair(input real first_ns, input real second_ns,
                        input real phase_ns, input int kept,
                        input real fourth_ns, input string name);
        int mark, valid_before;

        repeat (3) @(posedge clk);
        #(phase_ns);
        mark         = resets;
        valid_before = valid_count;
        spad_pulse();
        #(first_ns - PULSE_NS);
        spad_pulse();
        #(second_ns - PULSE_NS);
        spad_pulse();
        if (fourth_ns > 0.0) begin
            #(fourth_ns - PULSE_NS);
            spad_pulse();
        end
        settle(mark, name);

        if (kept >= 0)
            expect_that(valid_count - valid_before == kept,
                        $sformatf("%s: %0.1f/%0.1f ns gave %0d bits, expected %0d",
                                  name, first_ns, second_ns,
                                  valid_count - valid_before, kept));
        if (kept == 1 && (second_ns - first_ns >= SEPARATED ||
                          first_ns - second_ns >= SEPARATED))
            expect_that(last_data === (second_ns > first_ns),
                        $sformatf("%s: %0.1f/%0.1f ns gave bit %b",
                                  name, first_ns, second_ns, last_data));
    endtask

    // cycles of 20 ns, so every pulse keeps its phase to the clock
    function automatic real cycles_ns(input int count);
        return count * CLOCK_NS;
    endfunction

    // Whatever the phase, a pair is kept for sure with both intervals within
    // 75 cycles, and dropped for sure with one of 78 cycles or more.
    function automatic int kept_for_sure(input real first_ns, input real second_ns);
        if (first_ns >= cycles_ns(78) || second_ns >= cycles_ns(78))
            return 0;
        if (first_ns <= cycles_ns(75) && second_ns <= cycles_ns(75))
            return 1;
        return -1;
    endfunction

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    task automatic power_up();
        int mark;
        #1 rst_n = 1'b0;
        repeat (5) @(posedge clk);
        #(CONTROL_NS) rst_n = 1'b1;

        // pulses in hold-off and reset reach no pair
        mark = resets;
        repeat (40) begin
            repeat (37) @(posedge clk);
            #(PHASE_NS);
            spad_pulse();
        end
        settle(mark, "power-up");
        expect_that(reference.kept == 0, "power-up: a bit before the first pair");
    endtask

    task automatic normal_pairs();
        real first_ns, second_ns;

        // both orders after the longest opposite pair
        pair(1500.0,   20.0, PHASE_NS, 1, 0.0, "normal");
        pair(  20.0, 1500.0, PHASE_NS, 1, 0.0, "normal");
        pair( 200.0,  250.0, PHASE_NS, 1, 0.0, "normal");
        pair( 250.0,  200.0, PHASE_NS, 1, 0.0, "normal");
        pair(1450.0, 1500.0, PHASE_NS, 1, 0.0, "normal");
        pair(1500.0, 1450.0, PHASE_NS, 1, 0.0, "normal");
        pair(  20.0,   70.0, PHASE_NS, 1, 0.0, "normal");
        pair(  70.0,   20.0, PHASE_NS, 1, 0.0, "normal");
        pair( 600.0,  600.0, PHASE_NS, 1, 0.0, "normal");

        // seeded intervals to past the bound, at every phase
        repeat (120) begin
            first_ns  = $dist_uniform(seed, 20, 1700);
            second_ns = $dist_uniform(seed, 20, 1700);
            pair(first_ns, second_ns, $dist_uniform(seed, 0, 19) + 0.5,
                 kept_for_sure(first_ns, second_ns), 0.0, "seeded");
        end
    endtask

    task automatic interval_bound();
        int earlier;

        earlier = reference.too_long;
        pair(cycles_ns(75), 200.0, PHASE_NS, 1, 0.0, "bound");
        pair(cycles_ns(76), 200.0, PHASE_NS, 1, 0.0, "bound");
        pair(cycles_ns(77),  40.0, PHASE_NS, 0, 0.0, "bound");
        pair(200.0, cycles_ns(75), PHASE_NS, 1, 0.0, "bound");
        pair(200.0, cycles_ns(76), PHASE_NS, 1, 0.0, "bound");
        pair(200.0, cycles_ns(77), PHASE_NS, 0, 0.0, "bound");
        pair(cycles_ns(76), cycles_ns(76), PHASE_NS, 1, 0.0, "bound");
        pair(cycles_ns(77), cycles_ns(76), PHASE_NS, 0, 0.0, "bound");
        pair(cycles_ns(76), cycles_ns(77), PHASE_NS, 0, 0.0, "bound");
        pair(cycles_ns(78),  40.0, PHASE_NS, 0, 0.0, "bound");
        pair(200.0, cycles_ns(78), PHASE_NS, 0, 0.0, "bound");
        expect_that(reference.too_long - earlier >= 6,
                    "bound: the reference dropped fewer than six pairs");

        // at every phase, with the shortest other interval, so that ready
        // can fire the latch before the interval's end is synchronised
        for (int phase = 0; phase < 20; phase++) begin
            pair(cycles_ns(76), 20.0, phase + 0.5, 1, 0.0, "bound phase");
            pair(cycles_ns(77), 20.0, phase + 0.5, 0, 0.0, "bound phase");
            pair(20.0, cycles_ns(76), phase + 0.5, 1, 0.0, "bound phase");
            pair(20.0, cycles_ns(77), phase + 0.5, 0, 0.0, "bound phase");
        end
    endtask

    task automatic fourth_pulse();
        pair(300.0, 500.0, PHASE_NS, 1, 11.0, "fourth pulse");
        pair(500.0, 300.0, PHASE_NS, 1, 11.0, "fourth pulse");
        pair(300.0, 500.0, PHASE_NS, 1, 30.0, "fourth pulse");
        pair(500.0, 300.0, PHASE_NS, 1, 30.0, "fourth pulse");
        pair(300.0, 500.0, PHASE_NS, 1, 70.0, "fourth pulse");
    endtask

    // enable low in the first interval, the second, and hold-off
    task automatic enable_low(input int which);
        int mark, valid_before, aborted;

        repeat (3) @(posedge clk);
        #(PHASE_NS);
        mark         = resets;
        valid_before = valid_count;
        aborted      = reference.aborted;
        spad_pulse();
        if (which >= 2) begin
            #(300.0 - PULSE_NS);
            spad_pulse();
        end
        repeat (6) @(posedge clk);
        #(CONTROL_NS) enable = 1'b0;
        repeat (10) @(posedge clk);
        #(CONTROL_NS) enable = 1'b1;
        if (which == 3) begin
            repeat (800) @(posedge clk);
            #(CONTROL_NS) enable = 1'b0;
            repeat (2) @(posedge clk);
            #(CONTROL_NS) enable = 1'b1;
        end

        // the pair's last pulse falls in hold-off
        repeat (20) @(posedge clk);
        #(PHASE_NS);
        spad_pulse();
        settle(mark, "enable low");
        expect_that(valid_count == valid_before, "enable low: the aborted pair gave a bit");
        expect_that(reference.aborted == aborted + 1, "enable low: the pair was not aborted");
    endtask

    task automatic reset_low(input int which);
        int mark, valid_before, aborted;

        repeat (3) @(posedge clk);
        #(PHASE_NS);
        mark         = resets;
        valid_before = valid_count;
        aborted      = reference.aborted;
        spad_pulse();
        if (which >= 2) begin
            #(300.0 - PULSE_NS);
            spad_pulse();
        end
        repeat (6) @(posedge clk);
        #(CONTROL_NS) rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(CONTROL_NS) rst_n = 1'b1;
        repeat (20) @(posedge clk);
        #(PHASE_NS);
        spad_pulse();
        settle(mark, "rst_n low");
        expect_that(valid_count == valid_before, "rst_n low: the aborted pair gave a bit");
        expect_that(reference.aborted == aborted + 1, "rst_n low: the pair was not aborted");
    endtask

    // waits with no pulse, then pulses about the refresh
    task automatic idle_refresh();
        int earlier, mark;

        earlier = reference.refreshes;
        mark   = resets;
        repeat (650) @(posedge clk);
        #(PHASE_NS);
        expect_that(reference.refreshes - earlier == 3,
                    $sformatf("idle: %0d refreshes in 13 us, expected 3",
                              reference.refreshes - earlier));
        expect_that(resets - mark == 3,
                    $sformatf("idle: rst rose %0d times in 13 us, expected 3", resets - mark));
        settle(mark, "idle");
        pair(400.0, 700.0, PHASE_NS, 1, 0.0, "after idle");

        // first pulse on either side of the refresh
        for (int late = 195; late <= 202; late++) begin
            mark = resets;
            while (arm !== 1'b1)
                edge_plus(PHASE_NS);
            repeat (late - 2) @(posedge clk);
            #(PHASE_NS);
            spad_pulse();
            #(400.0 - PULSE_NS);
            spad_pulse();
            #(700.0 - PULSE_NS);
            spad_pulse();
            settle(mark, "refresh edge");
        end
    endtask

    task automatic undecided();
        int earlier;

        earlier = reference.undecided;
        slow_latch = 1'b1;
        pair(400.0, 900.0, PHASE_NS, 0, 0.0, "decided low");
        pair(900.0, 400.0, PHASE_NS, 0, 0.0, "decided low");
        slow_latch = 1'b0;
        expect_that(reference.undecided - earlier == 2,
                    "decided low: the reference saw no undecided capture");
        pair(400.0, 900.0, PHASE_NS, 1, 0.0, "after decided low");
    endtask

    // the closing pulse stepped over the clock period
    task automatic ready_phases();
        int rises, falls;

        rises = reference.fired_rise;
        falls = reference.fired_fall;
        for (int step = 0; step < 40; step++)
            pair((step % 2) ? 300.0 : 420.0, (step % 2) ? 420.0 : 300.0,
                 (step % 20) + 0.5, 1, 0.0, "ready phase");
        expect_that(reference.fired_rise - rises >= 10,
                    "ready phase: too few fires on the rising edge");
        expect_that(reference.fired_fall - falls >= 10,
                    "ready phase: too few fires on the falling edge");
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        power_up();
        normal_pairs();
        interval_bound();
        fourth_pulse();
        ready_phases();
        undecided();
        idle_refresh();
        for (int which = 1; which <= 3; which++)
            enable_low(which);
        for (int which = 1; which <= 2; which++)
            reset_low(which);
        pair(700.0, 400.0, PHASE_NS, 1, 0.0, "last");

        // every rule met at least once
        expect_that(reference.kept       > 150, "too few pairs kept");
        expect_that(reference.too_long   > 0,   "no interval past the bound");
        expect_that(reference.undecided  > 0,   "no undecided capture");
        expect_that(reference.refreshes  > 0,   "no idle refresh");
        expect_that(reference.aborted    >= 5,  "too few aborted pairs");
        expect_that(reference.fired_rise > 0,   "no fire on a rising edge");
        expect_that(reference.fired_fall > 0,   "no fire on a falling edge");

        $display("pairs kept %0d, undecided %0d, too long %0d, refreshes %0d, aborted %0d",
                 reference.kept, reference.undecided, reference.too_long,
                 reference.refreshes, reference.aborted);
        $display("fires on rising edges %0d, on falling edges %0d",
                 reference.fired_rise, reference.fired_fall);
        $display("figure failures = %0d", failures + reference.failures);
        $display("figure checks = %0d", checks + reference.checks);
        $finish;
    end

    // a bench that hangs ends with no figure
    initial begin
        #(5.0e6);
        $display("FAIL the bench ran past 5 ms");
        $fatal(1);
    end

endmodule
