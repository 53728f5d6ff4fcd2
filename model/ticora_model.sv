// ----------------------------------------------------------------------------
// ticora_model.sv   real-number model of the analog top
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ticora_model
    import ticora_pkg::*;
#(
    // plates, SI units, from the model_bits bench at tt_1v80_27 without
    // mismatch on the extracted core
    parameter real CURRENT         = 0.937e-6,   // A
    parameter real CAPACITANCE     = 4.040e-12,  // F
    parameter real PLATE_P         = 14.8e-15,   // F
    parameter real PLATE_N         = 55.1e-15,   // F
    parameter real TOP             = 13.6e-15,   // F
    parameter real CARRIED         = 7.7e-15,    // F of top's charge crossing the swap
    parameter real SWAP_CHARGE     = 2.01e-15,   // C
    parameter real CONDUCTANCE     = 0.15e-9,    // S
    parameter real SKEW            = 0.0,        // s
    parameter real OFFSET          = 1.625e-3,   // V, V(N) - V(P) at the flip
    parameter real MEMORY          = 1.2e-5,     // of the previous residue

    // timing, ns. The latch values are the decision times of offset
    // trials at tt_1v80_27 on the extracted core, fire to decided: 2.4 ns
    // at 16 mV from the flip, then 0.41 ns more for each halving to 1 mV.
    parameter real RECEIVER_NS     = 4.0,        // spad to pulse
    parameter real BRIDGE_NS       = 2.0,        // pulse to state
    parameter real READY_NS        = 8.0,        // hold to ready
    parameter real LATCH_NS        = 1.9,        // fire to decision, large input
    parameter real REGENERATION_NS = 0.6,        // latch time constant
    parameter real RESOLVED        = 16.0e-3,    // V at the plates, decided in LATCH_NS
    parameter real DECIDED_NS      = 0.5         // decision to decided
) (
    input  logic       spad,
    input  logic       arm,
    input  logic       rst,
    input  logic       az,
    input  logic       fire,
    output logic [1:0] state,
    output logic       ready,
    output logic       decision,
    output logic       decided
);

    localparam real NS = 1.0e-9;

    // ------------------------------------------------------------------------
    // Receiver and bridge counter
    // ------------------------------------------------------------------------
    // The counter saturates in hold and is cleared while rst is high or arm
    // is low. Interval ends are taken at the pulse, since every state change
    // passes through the same bridge delay.

    logic pulse;
    logic clear;
    int   phase;
    real  first_start, second_start, first_length, second_length;

    assign #(RECEIVER_NS) pulse = spad;
    assign clear = rst || !arm;

    initial begin
        phase         = 0;
        first_start   = 0.0;
        second_start  = 0.0;
        first_length  = 0.0;
        second_length = 0.0;
    end

    always @(posedge clear)
        phase = 0;

    always @(posedge pulse)
        if (!clear)
            case (phase)
                0: begin
                    first_start = $realtime;
                    phase = 1;
                end
                1: begin
                    first_length = $realtime - first_start;
                    second_start = $realtime;
                    phase = 2;
                end
                2: begin
                    second_length = $realtime - second_start;
                    phase = 3;
                end
                default: ;
            endcase

    // ------------------------------------------------------------------------
    // Plates
    // ------------------------------------------------------------------------
    // V(P) - V(N) as the bridge leaves it at a given time.

    function automatic real plates(input real now);
        case (phase)
            1: return first_voltage(CURRENT, (now - first_start) * NS,
                                    CAPACITANCE, PLATE_P, TOP);
            2: return residue(CURRENT, first_length * NS, (now - second_start) * NS,
                              CAPACITANCE, PLATE_P, PLATE_N, TOP, CARRIED, SWAP_CHARGE,
                              CONDUCTANCE, SKEW);
            3: return residue(CURRENT, first_length * NS, second_length * NS,
                              CAPACITANCE, PLATE_P, PLATE_N, TOP, CARRIED, SWAP_CHARGE,
                              CONDUCTANCE, SKEW);
            default: return 0.0;
        endcase
    endfunction

    // reset memory
    real previous;

    initial previous = 0.0;

    always @(posedge rst)
        previous = plates($realtime);

    // ------------------------------------------------------------------------
    // State and ready
    // ------------------------------------------------------------------------

    logic [1:0] gray;
    logic       hold;

    always_comb
        case (phase)
            1:       gray = 2'b01;
            2:       gray = 2'b11;
            3:       gray = 2'b10;
            default: gray = 2'b00;
        endcase

    assign hold = (phase == 3);

    assign #(BRIDGE_NS) state = gray;
    assign #(READY_NS, BRIDGE_NS) ready = hold;

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    // The latch resolves in LATCH_NS for an input above RESOLVED and takes
    // REGENERATION_NS longer for each factor of e below it. A fire that
    // falls first leaves decided low and the SR latch holding the old
    // decision.

    int  firing;
    real value;

    initial begin
        firing   = 0;
        decision = 1'b0;
        decided  = 1'b0;
    end

    function automatic real resolve_ns(input real voltage);
        real size;
        size = (voltage < 0.0) ? -voltage : voltage;
        if (size >= RESOLVED)
            return LATCH_NS;
        if (size < 1.0e-30)
            size = 1.0e-30;
        return LATCH_NS + REGENERATION_NS * $ln(RESOLVED / size);
    endfunction

    task automatic latch(input int token, input real value, input real earlier);
        #(resolve_ns(value + OFFSET + MEMORY * earlier));
        if (fire && token == firing) begin
            decision = decide(value, OFFSET, MEMORY, earlier);
            #(DECIDED_NS);
            if (fire && token == firing)
                decided = 1'b1;
        end
    endtask

    always @(posedge fire) begin
        firing = firing + 1;
        value = plates($realtime);
        fork
            latch(firing, value, previous);
        join_none
    end

    always @(negedge fire) begin
        firing = firing + 1;
        #(DECIDED_NS);
        if (!fire)
            decided = 1'b0;
    end

endmodule
