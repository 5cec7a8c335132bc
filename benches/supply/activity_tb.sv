// One measurement of the sequencer, RTL or routed netlist, with the switching recorded from the first START to DONE.
`timescale 1ns / 1ps

module activity_tb;

    parameter real PERIOD = 100.0;          // 10 MHz, as in the front end
    parameter real RELEASE = 20.0;          // RST_N rises, as in the front end
    parameter real RAMP0 = 411.0;           // START to STOP of each phase
    parameter real RAMP1 = 562.0;
    parameter real RAMP2 = 577.0;
    parameter real STOP_FALL = 30.0;        // STOP falls after RST rises
    parameter real LIMIT = 200000.0;        // the run gives up here

    logic clk = 1'b0;
    logic rst_n;
    logic go, sent;
    logic stop = 1'b0;
    logic rst, selr, selx, start, ready, done, err;
    realtime ramps [0:2];
    realtime window_start;
    int starts = 0;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .go(go), .stop(stop),
        .rst(rst), .selr(selr), .selx(selx), .start(start),
        .ready(ready), .done(done), .err(err)
    );

    // CLOCK AND RESET
    // The first rising edge is half a period in, as the deck's clock source gives it.
    // RST_N is released before that edge, as in the front end, so the registers are set
    // by the asynchronous reset alone. It falls 1 ns in, where every process waits for it.
    always #(PERIOD / 2) clk = !clk;

    initial begin
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        #(RELEASE - 1) rst_n = 1'b1;
    end

    // TESTER
    // GO for one cycle once READY is seen, as in the front end's wrapper.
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

    // COMPARATOR
    initial begin
        ramps[0] = RAMP0;
        ramps[1] = RAMP1;
        ramps[2] = RAMP2;
    end

    always @(posedge start) begin
        if (starts < 3)
            stop <= #(ramps[starts]) 1'b1;
        starts++;
    end

    always @(posedge rst)
        if (stop)
            stop <= #(STOP_FALL) 1'b0;

    // EDGES AND ACTIVITY WINDOW
    // Outputs are logged at falling edges, so the RTL's and the netlist's logs compare
    // line by line whatever the order of events within a time step.
    logic [6:0] outputs, logged;
    assign outputs = {rst, selr, selx, start, ready, done, err};

    always @(negedge clk)
        if (rst_n === 1'b1 && outputs !== logged) begin
            $display("outputs %0.1f rst selr selx start ready done err = %b", $realtime, outputs);
            logged = outputs;
        end

    initial begin
        @(posedge start);
        window_start = $realtime;
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        @(posedge done or posedge err);
        $dumpflush;
        $display("window_start_ns = %0.3f", window_start);
        $display("window_end_ns = %0.3f", $realtime);
        $display("starts = %0d", starts);
        $display("done = %b", done);
        $display("err = %b", err);
        $finish;
    end

    initial begin
        #(LIMIT);
        $display("the measurement did not end within %0.0f ns", LIMIT);
        $finish;
    end

endmodule
