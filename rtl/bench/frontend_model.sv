// Behavioural front end for the sequencer's testbenches: STOP from the ramps that START and RST allow.
`timescale 1ns / 1ps

package frontend_model_pkg;
    typedef enum int {RAMPS, STUCK_HIGH, SILENT} behaviour_t;
endpackage

module frontend_model
    import frontend_model_pkg::*;
(
    input  logic rst,
    input  logic selr,
    input  logic selx,
    input  logic start,
    output logic stop
);

    behaviour_t behaviour = RAMPS;
    realtime ramp_ns [0:2];                           // ramps to the threshold
    realtime release_ns = 30.0;                       // comparator's fall after RST
    realtime rise_time;                               // last STOP rise, for the checker
    int rises = 0;

    // Typical ramps of Cp, Cp + Cref and Cp + Cx
    initial begin
        ramp_ns[0] = 411.0;
        ramp_ns[1] = 562.0;
        ramp_ns[2] = 577.0;
        stop = 1'b0;
    end

    // STUCK AND SILENT COMPARATORS
    always @(behaviour)
        stop = (behaviour == STUCK_HIGH);

    // RAMP
    // The ramp charges only while START is high and RST low, so a START that falls
    // early, or a reset, ends it without a STOP.
    always @(posedge start) begin : ramp
        realtime length;
        length = ramp_ns[selx ? 2 : selr ? 1 : 0];
        fork
            #(length);
            @(negedge start);
            @(posedge rst);
        join_any
        disable fork;
        if (behaviour == RAMPS && start && !rst) begin
            stop = 1'b1;
            rise_time = $realtime;
            rises++;
        end
    end

    // RESET
    always @(posedge rst) begin
        if (behaviour != STUCK_HIGH)
            stop <= #(release_ns) 1'b0;
    end

endmodule
