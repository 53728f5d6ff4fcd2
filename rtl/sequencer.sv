// ----------------------------------------------------------------------------
// sequencer.sv   pair sequencer on the 50 MHz clock
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer #(
    parameter int HOLDOFF  = 1600,   // cycles after rst_n or enable
    parameter int RESET    = 5,      // cycles of rst and az
    parameter int IDLE     = 200,    // armed cycles before a refresh
    parameter int INTERVAL = 76      // longest kept interval, cycles
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [1:0] state,        // bridge phase, Gray coded
    input  logic       ready,
    input  logic       decision,
    input  logic       decided,
    output logic       arm,
    output logic       rst,
    output logic       az,
    output logic       fire,
    output logic       data,
    output logic       data_valid
);

    // The hold-off count takes phase as its top two bits, see below.
    localparam int LONGEST = (IDLE - 1 > INTERVAL) ?
                             ((IDLE - 1 > RESET - 1) ? IDLE - 1 : RESET - 1) :
                             ((INTERVAL > RESET - 1) ? INTERVAL : RESET - 1);
    localparam int WIDTH   = ($clog2(LONGEST + 1) > $clog2(HOLDOFF) - 2) ?
                             $clog2(LONGEST + 1) : $clog2(HOLDOFF) - 2;

    localparam logic [1:0] ARMED = 2'b00;

    logic holdoff, resetting, releasing;
    logic fired, stop;
    logic fire_rise, fire_fall, capture_rise, capture_fall;
    logic go;

    logic [WIDTH-1:0] count;
    logic             count_clock, count_enable, count_clear, count_wrap;

    // ------------------------------------------------------------------------
    // Bridge state synchroniser
    // ------------------------------------------------------------------------
    // Nothing reads phase until arm rises, which is RESET + 1 cycles after
    // the hold-off at the earliest. During the hold-off the second stage
    // therefore holds the top two bits of the count, so that the 1600 cycles
    // need no more counter flops, and it takes state_meta again from the
    // first cycle of reset.

    logic [1:0] state_meta, phase;

    assign count_wrap = count_enable && (count == '1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state_meta <= ARMED;
            phase      <= ARMED;
        end else begin
            state_meta <= state;
            if (!enable)
                phase <= ARMED;
            else if (holdoff)
                phase <= phase + count_wrap;
            else
                phase <= state_meta;
        end

    // ------------------------------------------------------------------------
    // Control states, held in the outputs themselves
    // ------------------------------------------------------------------------
    // holdoff = no output high, reset = rst and az, release = az alone,
    // armed = arm. A pair ends in reset, so all-low only ever means hold-off.

    assign holdoff   = !rst && !az && !arm;
    assign resetting = rst;
    assign releasing = az && !rst;

    // ------------------------------------------------------------------------
    // Shared counter on a gated clock
    // ------------------------------------------------------------------------
    // The counter restarts at each phase change. Its clock is gated off
    // while fire is high in hold, and runs through reset and through fire in
    // an open interval, so that the reset lasts RESET cycles after a fired
    // pair and an interval's bound is still counted.

    assign count_clear  = resetting && (count == WIDTH'(RESET - 1)) ||
                          holdoff   && ({phase, count} == (WIDTH + 2)'(HOLDOFF - 1)) ||
                          releasing ||
                          arm && (phase != state_meta) ||
                          stop;
    assign count_enable = !enable || count_clear || !fire || !arm || phase[0];

    clock_gate counter_gate (
        .clock   (clk),
        .enable  (count_enable),
        .gated   (count_clock)
    );

    always_ff @(posedge count_clock or negedge rst_n)
        if (!rst_n)
            count <= '0;
        else if (!enable || count_clear)
            count <= '0;
        else
            count <= count + 1'b1;

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // A pair stops once its decision has been captured, on an interval
    // past INTERVAL, on an idle wait past IDLE, and when ready never comes.

    assign fired = fire_rise && fire_fall;
    assign stop  = arm && (fired ||
                           phase == ARMED && count == WIDTH'(IDLE - 1) ||
                           phase != ARMED && count == WIDTH'(INTERVAL));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rst <= 1'b0;
            az  <= 1'b0;
            arm <= 1'b0;
        end else if (!enable) begin
            rst <= 1'b0;
            az  <= 1'b0;
            arm <= 1'b0;
        end else if (holdoff) begin
            if ({phase, count} == (WIDTH + 2)'(HOLDOFF - 1)) begin
                rst <= 1'b1;
                az  <= 1'b1;
            end
        end else if (resetting) begin
            if (count == WIDTH'(RESET - 1))
                rst <= 1'b0;
        end else if (releasing) begin
            az  <= 1'b0;
            arm <= 1'b1;
        end else if (stop) begin
            rst <= 1'b1;
            az  <= 1'b1;
            arm <= 1'b0;
        end

    // ------------------------------------------------------------------------
    // Fire on either clock edge, capture on the next
    // ------------------------------------------------------------------------
    // ready is sampled only here, by one flop on each edge, so the latch
    // fires at most half a cycle after ready. The edge after the first one
    // captures decided; decision itself is held by the comparator's own
    // latch until the next fire.

    // ready can fire and capture a pair before the synchronised state shows
    // the end of its last interval. The capture is held off when that
    // interval, with the one or two edges it still needs to pass the
    // synchroniser, runs past INTERVAL.

    logic late;

    assign go   = ready && arm;
    assign late = phase[0] &&
                  int'(count) + ((state_meta != phase) ? 1 : 2) > INTERVAL;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            fire_rise    <= 1'b0;
            capture_rise <= 1'b0;
        end else begin
            fire_rise    <= go;
            capture_rise <= go && fire_fall && !fire_rise && decided && !late;
        end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            fire_fall    <= 1'b0;
            capture_fall <= 1'b0;
        end else begin
            fire_fall    <= go;
            capture_fall <= go && fire_rise && !fire_fall && decided && !late;
        end

    assign fire       = fire_rise || fire_fall;
    assign data_valid = capture_rise || capture_fall;
    assign data       = decision;

endmodule
