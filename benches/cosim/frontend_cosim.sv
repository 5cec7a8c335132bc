// Sequencer in the front-end testbench, with the tester's GO, for d_cosim.
`timescale 1ns / 1ps

// d_cosim's Verilog shims may take a module's ports in an order of their own
// (vlnggen does), so the pins share one input and one output vector. The most
// significant bit is the first node of the deck's instance.
module frontend_cosim #(
    parameter int WARMUP = 4
) (
    input  logic [2:0] pins_in,      // clk, rst_n, stop
    output logic [5:0] pins_out      // rst_b, selr, selx, start, done, err
);

    logic clk, rst_n, stop;
    logic rst, selr, selx, start, ready, done, err;
    logic go, sent;

    assign {clk, rst_n, stop} = pins_in;

    // RST leaves inverted: every d_cosim output is low at the operating point,
    // and the deck's bridge on this bit swaps its levels, so that RST is high
    // there as it is in idle.
    assign pins_out = {!rst, selr, selx, start, done, err};

    sequencer #(.WARMUP(WARMUP)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .go(go),
        .stop(stop),
        .rst(rst),
        .selr(selr),
        .selx(selx),
        .start(start),
        .ready(ready),
        .done(done),
        .err(err)
    );

    // TESTER
    // GO is held for one cycle after READY is first seen, so one measurement
    // runs and GO is low long before DONE.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            go <= 1'b0;
            sent <= 1'b0;
        end else begin
            go <= ready && !sent;
            if (ready)
                sent <= 1'b1;
        end
    end

endmodule
