// ----------------------------------------------------------------------------
// sequence_reference.sv   pair sequence reference and output checker
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequence_reference #(
    parameter real CLOCK_NS = 20.0,
    parameter int  HOLDOFF  = 1600,     // cycles without output
    parameter int  RESET    = 5,        // cycles of rst and az
    parameter int  LONGEST  = 76,       // cycles, longest kept interval
    parameter real IDLE_NS  = 4000.0,   // armed wait before a refresh
    parameter int  REPORTED = 200       // failures printed in full
) (
    input logic       clk,
    input logic       rst_n,
    input logic       enable,
    input logic [1:0] state,
    input logic       ready,
    input logic       decision,
    input logic       decided,
    input logic       arm,
    input logic       rst,
    input logic       az,
    input logic       fire,
    input logic       data,
    input logic       data_valid
);

    localparam int         IDLE  = int'(IDLE_NS / CLOCK_NS);
    localparam logic [1:0] ARMED = 2'b00;
    localparam logic [1:0] HOLD  = 2'b10;

    typedef enum int {HOLDING_OFF, RESETTING, RELEASING, WAITING} step_t;

    // ------------------------------------------------------------------------
    // Tallies
    // ------------------------------------------------------------------------

    int failures = 0;
    int checks   = 0;

    int kept       = 0;   // pairs with data_valid
    int undecided  = 0;   // decided low at capture
    int too_long   = 0;   // an interval past LONGEST
    int refreshes  = 0;   // idle waits past IDLE_NS
    int aborted    = 0;   // enable or rst_n low while armed
    int fired_rise = 0;   // fire on a rising edge
    int fired_fall = 0;   // fire on a falling edge

    // ------------------------------------------------------------------------
    // Reference state
    // ------------------------------------------------------------------------

    step_t      step         = HOLDING_OFF;
    int         cycles       = 0;      // in hold-off or reset
    int         age          = 0;      // cycles since the synchronised state moved
    logic [1:0] first_stage  = ARMED;
    logic [1:0] synchronised = ARMED;
    logic       fired        = 1'b0;
    logic       captured     = 1'b0;
    int         valid_edges  = 0;      // edges left with data_valid high
    logic       fire_loose   = 1'b0;   // fire not judged while it falls
    logic       expect_data  = 1'b0;

    realtime last_edge      = -1.0;
    realtime last_rise      = -1.0;
    realtime state_change   = -2.0;
    realtime ready_change   = -2.0;
    realtime decided_change = -2.0;

    // bridge state changes of the pair, as they reach the sequencer
    realtime opened  = 0.0;
    realtime swapped = 0.0;
    realtime held    = 0.0;

    always @(state) begin
        state_change = $realtime;
        case (state)
            2'b01:   opened  = $realtime;
            2'b11:   swapped = $realtime;
            HOLD:    held    = $realtime;
            default: ;
        endcase
    end

    always @(ready)   ready_change   = $realtime;
    always @(decided) decided_change = $realtime;

    // ------------------------------------------------------------------------
    // Judging
    // ------------------------------------------------------------------------

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL %0.1f ns  %s", $realtime, message);
    endtask

    task automatic check(input string name, input logic seen, input logic wanted);
        checks++;
        if (seen !== wanted)
            fail($sformatf("%s is %b, expected %b (step %s, age %0d)",
                           name, seen, wanted, step.name(), age));
    endtask

    // ------------------------------------------------------------------------
    // Sequence steps
    // ------------------------------------------------------------------------

    // A state change reaches the synchronised state on the second rising
    // edge after it. An interval that passes LONGEST there drops the pair,
    // even where ready fires the latch before its end is synchronised.
    function automatic realtime synchronised_at(input realtime change);
        return last_rise + ($floor((change - last_rise) / CLOCK_NS) + 2.0) * CLOCK_NS;
    endfunction

    function automatic int interval_cycles(input realtime start, input realtime finish);
        return int'((synchronised_at(finish) - synchronised_at(start)) / CLOCK_NS);
    endfunction

    task automatic end_pair();
        if (fired)
            fire_loose = 1'b1;
        step     = RESETTING;
        cycles   = 0;
        fired    = 1'b0;
        captured = 1'b0;
    endtask

    task automatic stop_all();
        if (step == WAITING)
            aborted++;
        if (fired)
            fire_loose = 1'b1;
        step     = HOLDING_OFF;
        cycles   = 0;
        fired    = 1'b0;
        captured = 1'b0;
    endtask

    always @(negedge rst_n) begin
        stop_all();
        first_stage  = ARMED;
        synchronised = ARMED;
        valid_edges  = 0;
        fire_loose   = 1'b0;
    end

    // Each edge takes arm as it was before the edge, as the flops that
    // fire and capture do.
    task automatic clock_edge(input logic rising);
        logic waiting, had_captured;

        last_edge = $realtime;
        if (rst_n !== 1'b1)
            return;

        waiting      = (step == WAITING);
        had_captured = captured;

        // data_valid lasts one cycle
        if (valid_edges > 0)
            valid_edges--;

        // fire on the first edge after ready, capture on the next
        if (waiting && fired && !captured) begin
            captured = 1'b1;
            if (state == HOLD && (interval_cycles(opened, swapped) > LONGEST ||
                                  interval_cycles(swapped, held) > LONGEST))
                too_long++;
            else if (decided) begin
                valid_edges = 2;
                expect_data = decision;
                kept++;
            end else
                undecided++;
        end else if (waiting && !fired && ready) begin
            fired = 1'b1;
            if (rising)
                fired_rise++;
            else
                fired_fall++;
        end

        if (!rising)
            return;

        last_rise  = $realtime;
        fire_loose = 1'b0;

        // control steps on the rising edge
        if (!enable)
            stop_all();
        else
            case (step)
                HOLDING_OFF: begin
                    cycles++;
                    if (cycles == HOLDOFF) begin
                        step   = RESETTING;
                        cycles = 0;
                    end
                end
                RESETTING: begin
                    cycles++;
                    if (cycles == RESET)
                        step = RELEASING;
                end
                RELEASING: begin
                    step     = WAITING;
                    age      = 0;
                    fired    = 1'b0;
                    captured = 1'b0;
                end
                WAITING: begin
                    age++;
                    if (had_captured)
                        end_pair();
                    else if (synchronised == ARMED && age >= IDLE) begin
                        refreshes++;
                        end_pair();
                    end else if (synchronised != ARMED && synchronised != HOLD &&
                                 age > LONGEST) begin
                        too_long++;
                        end_pair();
                    end
                end
            endcase

        // bridge state through two flops
        if (first_stage != synchronised) begin
            synchronised = first_stage;
            age          = 0;
        end
        first_stage = state;
    endtask

    always @(posedge clk) clock_edge(1'b1);
    always @(negedge clk) clock_edge(1'b0);

    // ------------------------------------------------------------------------
    // Outputs against the reference, a quarter cycle after each edge
    // ------------------------------------------------------------------------

    task automatic compare();
        logic valid;

        valid = (valid_edges > 0);
        check("arm", arm, rst_n === 1'b1 && step == WAITING);
        check("rst", rst, rst_n === 1'b1 && step == RESETTING);
        check("az",  az,  rst_n === 1'b1 && (step == RESETTING || step == RELEASING));
        if (!fire_loose)
            check("fire", fire, rst_n === 1'b1 && fired);
        check("data_valid", data_valid, valid);
        if (valid)
            check("data", data, expect_data);

        // an input moving on the edge would make the flops' choice a race
        if (state_change == last_edge || ready_change == last_edge ||
            decided_change == last_edge)
            fail("an input of the sequencer changed on a clock edge");
    endtask

    always @(clk)
        if (last_edge >= 0.0) begin
            #(CLOCK_NS / 4.0);
            compare();
        end

endmodule
