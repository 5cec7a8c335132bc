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

    localparam logic [1:0] IDLE    = 2'd0;
    localparam logic [1:0] RESET   = 2'd1;
    localparam logic [1:0] RAMP    = 2'd2;
    localparam logic [1:0] RECOVER = 2'd3;

    // The counters hold WARMUP - 1 and TIMEOUT - 1 at most.
    localparam int WARM_BITS = WARMUP > 2 ? $clog2(WARMUP) : 1;
    localparam int COUNT_BITS = TIMEOUT > 8 ? $clog2(TIMEOUT) : 4;
    localparam int LOW_BITS = 3;       // phase counter bits clocked in every counting cycle

    logic [1:0] state, state_next;
    logic [1:0] phase, phase_next;
    logic [COUNT_BITS-1:0] count, count_next;
    logic [WARM_BITS-1:0] warm_count;
    logic failed, failed_next;
    logic rst_next, selr_next, selx_next, start_next, done_next, err_next;
    logic stop_meta, stop_sync;

    // CLOCK GATES
    // Each group of registers is clocked only in the cycles where its value can change:
    // the warm-up until READY, the state and outputs on a change of state, the
    // synchroniser and the counter's low bits outside idle, and the counter's high bits
    // on a carry into them or a clear. The kit's gate latches its enable while CLK is low.
    logic warm_clk, step_clk, run_clk, carry_clk;
    logic step, run, carry;

    assign step = (state_next != state);
    assign run = (state != IDLE);
    assign carry = (count_next[COUNT_BITS-1:LOW_BITS] != count[COUNT_BITS-1:LOW_BITS]);

    sg13g2_lgcp_1 warm_gate  (.CLK(clk), .GATE(!ready), .GCLK(warm_clk));
    sg13g2_lgcp_1 step_gate  (.CLK(clk), .GATE(step),   .GCLK(step_clk));
    sg13g2_lgcp_1 run_gate   (.CLK(clk), .GATE(run),    .GCLK(run_clk));
    sg13g2_lgcp_1 carry_gate (.CLK(clk), .GATE(carry),  .GCLK(carry_clk));

    // STOP SYNCHRONISER
    // It is clocked from the first reset cycle of a measurement, so it has flushed
    // whatever it held in idle by the last reset cycle.
    always_ff @(posedge run_clk or negedge rst_n) begin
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
    always_ff @(posedge warm_clk or negedge rst_n) begin
        if (!rst_n) begin
            warm_count <= '0;
            ready <= 1'b0;
        end else begin
            warm_count <= warm_count + 1'b1;
            if (warm_count == WARM_BITS'(WARMUP - 1))
                ready <= 1'b1;
        end
    end

    // NEXT STATE
    // Selects move only on the edge that leaves RECOVER or IDLE, while RST has
    // already been high for a cycle, so no select path closes on a charged ramp.
    // The counter returns to zero on the edge that leaves RESET or RAMP, so its high
    // bits, clocked on a change alone, start every count at zero.
    always_comb begin
        state_next = state;
        phase_next = phase;
        count_next = '0;
        failed_next = failed;
        rst_next = rst;
        selr_next = selr;
        selx_next = selx;
        start_next = start;
        done_next = done;
        err_next = err;

        case (state)
            IDLE: begin
                if (ready && go) begin
                    state_next = RESET;
                    phase_next = 2'd0;
                    failed_next = 1'b0;
                    done_next = 1'b0;
                    err_next = 1'b0;
                    selr_next = 1'b0;
                    selx_next = 1'b0;
                end
            end

            // RST falls on the edge that raises START, so RAMP never floats before its
            // ramp. STOP must be low by the last reset cycle: a high one means a stuck
            // comparator or an open reset, and no ramp is started.
            RESET: begin
                if (count != COUNT_BITS'(RESET_CYCLES - 1)) begin
                    count_next = count + 1'b1;
                end else if (stop_sync) begin
                    state_next = RECOVER;
                    failed_next = 1'b1;
                end else begin
                    state_next = RAMP;
                    rst_next = 1'b0;
                    start_next = 1'b1;
                end
            end

            RAMP: begin
                if (stop_sync || count == COUNT_BITS'(TIMEOUT - 1)) begin
                    state_next = RECOVER;
                    failed_next = !stop_sync;
                    start_next = 1'b0;
                    rst_next = 1'b1;
                end else begin
                    count_next = count + 1'b1;
                end
            end

            RECOVER: begin
                if (failed || phase == 2'd2) begin
                    state_next = IDLE;
                    done_next = !failed;
                    err_next = failed;
                    selr_next = 1'b0;
                    selx_next = 1'b0;
                end else begin
                    state_next = RESET;
                    phase_next = phase + 1'b1;
                    selr_next = (phase == 2'd0);
                    selx_next = (phase == 2'd1);
                end
            end
        endcase
    end

    // PHASE COUNTER
    always_ff @(posedge run_clk or negedge rst_n) begin
        if (!rst_n)
            count[LOW_BITS-1:0] <= '0;
        else
            count[LOW_BITS-1:0] <= count_next[LOW_BITS-1:0];
    end

    always_ff @(posedge carry_clk or negedge rst_n) begin
        if (!rst_n)
            count[COUNT_BITS-1:LOW_BITS] <= '0;
        else
            count[COUNT_BITS-1:LOW_BITS] <= count_next[COUNT_BITS-1:LOW_BITS];
    end

    // STATE AND OUTPUTS
    always_ff @(posedge step_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            phase <= 2'd0;
            failed <= 1'b0;
            rst <= 1'b1;
            selr <= 1'b0;
            selx <= 1'b0;
            start <= 1'b0;
            done <= 1'b0;
            err <= 1'b0;
        end else begin
            state <= state_next;
            phase <= phase_next;
            failed <= failed_next;
            rst <= rst_next;
            selr <= selr_next;
            selx <= selx_next;
            start <= start_next;
            done <= done_next;
            err <= err_next;
        end
    end

endmodule
