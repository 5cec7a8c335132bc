// Sequencer of one capacitance measurement: three ramps, each reset, released and timed by STOP.
`timescale 1ns / 1ps

module sequencer #(
    parameter int WARMUP = 1024,       // cycles from reset release to READY
    parameter int RESET_CYCLES = 4,
    parameter int TIMEOUT = 256        // START cycles before a ramp is given up
) (
    input  logic clk,
    input  logic rst_n,                // asynchronous, active low
    input  logic go,
    input  logic stop,                 // asynchronous, from the comparator
    output logic rst,
    output logic selr,
    output logic selx,
    output logic start,
    output logic ready,
    output logic done,
    output logic err
);

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] RESET   = 3'd1;
    localparam logic [2:0] GUARD   = 3'd2;
    localparam logic [2:0] RAMP    = 3'd3;
    localparam logic [2:0] RECOVER = 3'd4;

    localparam int WARM_BITS = $clog2(WARMUP + 1);
    localparam int COUNT_BITS = $clog2(TIMEOUT + 1);

    logic [2:0] state;
    logic [1:0] phase;
    logic [COUNT_BITS-1:0] count;
    logic [WARM_BITS-1:0] warm_count;
    logic failed;
    logic stop_meta, stop_sync;

    // STOP SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stop_meta <= 1'b0;
            stop_sync <= 1'b0;
        end else begin
            stop_meta <= stop;
            stop_sync <= stop_meta;
        end
    end

    // WARM-UP
    // The bias filter settles within 50 us of power-up; READY waits twice that.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            warm_count <= '0;
            ready <= 1'b0;
        end else if (!ready) begin
            warm_count <= warm_count + 1'b1;
            if (warm_count == WARM_BITS'(WARMUP - 1))
                ready <= 1'b1;
        end
    end

    // PHASES
    // Selects move only on the edge that leaves RECOVER or IDLE, while RST has
    // already been high for a cycle, so no select path closes on a charged ramp.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            phase <= 2'd0;
            count <= '0;
            failed <= 1'b0;
            rst <= 1'b1;
            selr <= 1'b0;
            selx <= 1'b0;
            start <= 1'b0;
            done <= 1'b0;
            err <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (ready && go) begin
                        state <= RESET;
                        phase <= 2'd0;
                        count <= '0;
                        failed <= 1'b0;
                        done <= 1'b0;
                        err <= 1'b0;
                        selr <= 1'b0;
                        selx <= 1'b0;
                    end
                end

                RESET: begin
                    count <= count + 1'b1;
                    if (count == COUNT_BITS'(RESET_CYCLES - 1)) begin
                        state <= GUARD;
                        rst <= 1'b0;
                    end
                end

                // STOP must still be low after the reset: a high one means a stuck
                // comparator or an open reset, and no ramp is started.
                GUARD: begin
                    count <= '0;
                    if (stop_sync) begin
                        state <= RECOVER;
                        failed <= 1'b1;
                        rst <= 1'b1;
                    end else begin
                        state <= RAMP;
                        start <= 1'b1;
                    end
                end

                RAMP: begin
                    count <= count + 1'b1;
                    if (stop_sync || count == COUNT_BITS'(TIMEOUT - 1)) begin
                        state <= RECOVER;
                        failed <= !stop_sync;
                        start <= 1'b0;
                        rst <= 1'b1;
                    end
                end

                RECOVER: begin
                    count <= '0;
                    if (failed || phase == 2'd2) begin
                        state <= IDLE;
                        done <= !failed;
                        err <= failed;
                        selr <= 1'b0;
                        selx <= 1'b0;
                    end else begin
                        state <= RESET;
                        phase <= phase + 1'b1;
                        selr <= (phase == 2'd0);
                        selx <= (phase == 2'd1);
                    end
                end

                default: begin
                    state <= IDLE;
                    rst <= 1'b1;
                    start <= 1'b0;
                end
            endcase
        end
    end

endmodule
