// Self-checking testbench of the sequencer with the product's warm-up, against a behavioural front end.
`timescale 1ns / 1ps

module sequencer_tb;

    import frontend_model_pkg::*;

    localparam int WARMUP = 1024;
    localparam int RESET_CYCLES = 4;
    localparam int TIMEOUT = 256;
    localparam realtime PERIOD = 100.0;     // 10 MHz
    localparam int SYNC_EDGES = 3;          // STOP rise to START fall, in rising edges

    typedef enum int {FINISHED, TIMED_OUT, STUCK} outcome_t;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic go = 1'b0;
    logic stop;
    logic rst, selr, selx, start, ready, done, err;

    int failures = 0;
    int checks = 0;
    int cycle = 0;                           // rising edges since time 0
    int stop_cycle = -1;                     // edges before the last STOP rise
    int ramp_cycles [0:2];
    int failing_phase = 0;                  // phase that times out or sees STOP stuck
    string case_name = "start-up";

    sequencer #(
        .WARMUP(WARMUP),
        .RESET_CYCLES(RESET_CYCLES),
        .TIMEOUT(TIMEOUT)
    ) dut (
        .clk(clk), .rst_n(rst_n), .go(go), .stop(stop),
        .rst(rst), .selr(selr), .selx(selx), .start(start),
        .ready(ready), .done(done), .err(err)
    );

    frontend_model frontend (
        .rst(rst), .selr(selr), .selx(selx), .start(start), .stop(stop)
    );

    always #(PERIOD / 2) clk = !clk;
    always @(posedge clk) cycle++;
    always @(posedge stop) stop_cycle = cycle;

    // CHECKS
    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.1f ns [%s] %s", $realtime, case_name, message);
    endtask

    task automatic expect_outputs(input string step, input logic e_rst, input logic e_selr,
                                  input logic e_selx, input logic e_start, input logic e_ready,
                                  input logic e_done, input logic e_err);
        checks++;
        if ({rst, selr, selx, start, ready, done, err} !== {e_rst, e_selr, e_selx, e_start, e_ready, e_done, e_err})
            fail($sformatf("%s: rst selr selx start ready done err = %b %b %b %b %b %b %b, expected %b %b %b %b %b %b %b",
                           step, rst, selr, selx, start, ready, done, err,
                           e_rst, e_selr, e_selx, e_start, e_ready, e_done, e_err));
    endtask

    task automatic expect_idle(input string step, input logic e_ready, input logic e_done, input logic e_err);
        expect_outputs(step, 1'b1, 1'b0, 1'b0, 1'b0, e_ready, e_done, e_err);
    endtask

    // Rules that hold in every cycle: selects move only while RST is high (or under
    // RST_N, which moves them together with RST), one select at a time, no START under RST,
    // and no RST low without START, which would leave RAMP floating.
    logic last_rst, last_selr, last_selx;
    bit reset_between = 1'b1;
    always @(negedge rst_n) reset_between = 1'b1;
    always @(negedge clk) begin
        if (!reset_between && {selr, selx} !== {last_selr, last_selx} && !(last_rst === 1'b1 && rst === 1'b1))
            fail("a select moved while RST was low");
        if (selr === 1'b1 && selx === 1'b1)
            fail("both selects high");
        if (start === 1'b1 && rst !== 1'b0)
            fail("START high while RST is not low");
        if (rst === 1'b0 && start !== 1'b1)
            fail("RST low while START is not high");
        {last_rst, last_selr, last_selx} = {rst, selr, selx};
        reset_between = !rst_n;
    end

    // STIMULUS
    task automatic release_reset();
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Counts the warm-up from the release, with GO pulsed in it, and checks READY at edge WARMUP exactly.
    // With then_go, GO stays high after READY, so the first edge after READY takes it.
    task automatic warm_up(input bit then_go);
        int edges;
        release_reset();
        for (edges = 1; edges <= WARMUP; edges++) begin
            go = (edges % 97 == 5) || edges >= WARMUP - 3;
            @(negedge clk);
            if (edges < WARMUP)
                expect_idle($sformatf("warm-up cycle %0d", edges), 1'b0, 1'b0, 1'b0);
            else
                expect_idle("READY at the warm-up's last edge", 1'b1, 1'b0, 1'b0);
        end
        if (then_go)
            return;
        go = 1'b0;
        repeat (20) begin
            @(negedge clk);
            expect_idle("idle after GO before READY", 1'b1, 1'b0, 1'b0);
        end
    endtask

    // One measurement from a GO pulse, checked cycle by cycle at falling edges. With hold_go,
    // GO stays high through the measurement and is dropped in its last cycle. With go_now,
    // GO is raised at once rather than a cycle later.
    task automatic measure(input outcome_t outcome, input bit hold_go, input bit go_now);
        int phase, phases, edges, ramp, rises;
        logic e_selr, e_selx;
        bit start_due;

        if (!go_now)
            @(negedge clk);
        go = 1'b1;
        @(negedge clk);
        go = hold_go;
        phases = (outcome == FINISHED) ? 3 : failing_phase + 1;
        for (phase = 0; phase < 3; phase++)
            ramp_cycles[phase] = 0;

        for (phase = 0; phase < phases; phase++) begin
            e_selr = (phase == 1);
            e_selx = (phase == 2);

            for (edges = 0; edges < RESET_CYCLES; edges++) begin
                expect_outputs($sformatf("phase %0d reset cycle %0d", phase, edges),
                               1'b1, e_selr, e_selx, 1'b0, 1'b1, 1'b0, 1'b0);
                @(negedge clk);
            end

            // START is due until the timeout, or until the third rising edge after STOP rose
            if (outcome != STUCK) begin
                ramp = 0;
                rises = frontend.rises;
                start_due = 1'b1;
                while (start_due && ramp <= TIMEOUT) begin
                    if (outcome == TIMED_OUT && phase == failing_phase)
                        start_due = ramp < TIMEOUT;
                    else
                        start_due = !(frontend.rises > rises && cycle >= stop_cycle + SYNC_EDGES);
                    if (start_due) begin
                        expect_outputs($sformatf("phase %0d ramp cycle %0d", phase, ramp),
                                       1'b0, e_selr, e_selx, 1'b1, 1'b1, 1'b0, 1'b0);
                        ramp++;
                        @(negedge clk);
                    end
                end
                ramp_cycles[phase] = ramp;
                if (ramp > TIMEOUT)
                    fail($sformatf("phase %0d: START high beyond the timeout", phase));
            end

            expect_outputs($sformatf("phase %0d end of ramp", phase), 1'b1, e_selr, e_selx, 1'b0, 1'b1, 1'b0, 1'b0);
            if (phase < phases - 1)
                @(negedge clk);
        end

        if (outcome == TIMED_OUT && ramp_cycles[failing_phase] != TIMEOUT)
            fail($sformatf("START high for %0d cycles at the timeout, expected %0d",
                           ramp_cycles[failing_phase], TIMEOUT));

        @(negedge clk);
        go = 1'b0;
        expect_idle("result", 1'b1, outcome == FINISHED, outcome != FINISHED);
        repeat (10) begin
            @(negedge clk);
            expect_idle("idle after the result", 1'b1, outcome == FINISHED, outcome != FINISHED);
        end
    endtask

    task automatic set_ramps(input realtime cp, input realtime cref, input realtime cx);
        frontend.ramp_ns[0] = cp;
        frontend.ramp_ns[1] = cref;
        frontend.ramp_ns[2] = cx;
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        $display("case: %s", name);
    endtask

    // CASES
    initial begin : cases
        int rises_before;
        frontend.behaviour = RAMPS;
        repeat (3) @(negedge clk);
        expect_idle("under RST_N", 1'b0, 1'b0, 1'b0);

        begin_case("warm-up, GO before READY ignored");
        warm_up(1'b0);

        begin_case("normal measurement");
        measure(FINISHED, 1'b0, 1'b0);
        $display("  ramp cycles %0d %0d %0d", ramp_cycles[0], ramp_cycles[1], ramp_cycles[2]);

        begin_case("back-to-back measurement");
        rises_before = frontend.rises;
        measure(FINISHED, 1'b0, 1'b0);
        if (frontend.rises - rises_before != 3)
            fail($sformatf("%0d STOP rises, expected 3", frontend.rises - rises_before));

        begin_case("GO held through a measurement");
        measure(FINISHED, 1'b1, 1'b0);

        begin_case("timeout, STOP never rises");
        frontend.behaviour = SILENT;
        measure(TIMED_OUT, 1'b0, 1'b0);

        begin_case("measurement after an error");
        frontend.behaviour = RAMPS;
        measure(FINISHED, 1'b0, 1'b0);

        begin_case("ramps of code 1 at ss_cold");
        set_ramps(11030.0, 15020.0, 15410.0);
        measure(FINISHED, 1'b0, 1'b0);
        $display("  ramp cycles %0d %0d %0d", ramp_cycles[0], ramp_cycles[1], ramp_cycles[2]);
        if (ramp_cycles[1] < 150)
            fail($sformatf("code-1 ramp of phase 1 lasted %0d cycles", ramp_cycles[1]));
        set_ramps(411.0, 562.0, 577.0);

        // The phase counter is clocked only while it counts, so it must start the
        // timeout from zero after a ramp that STOP ended.
        begin_case("timeout in the Cref ramp after a Cp ramp ended by STOP");
        set_ramps(411.0, 1.0e6, 577.0);
        failing_phase = 1;
        measure(TIMED_OUT, 1'b0, 1'b0);
        failing_phase = 0;
        set_ramps(411.0, 562.0, 577.0);

        begin_case("STOP high at START");
        frontend.behaviour = STUCK_HIGH;
        repeat (3) @(negedge clk);
        measure(STUCK, 1'b0, 1'b0);
        frontend.behaviour = RAMPS;
        repeat (3) @(negedge clk);
        if (stop !== 1'b0)
            fail("STOP still high after the stuck case");

        begin_case("measurement after a stuck STOP");
        measure(FINISHED, 1'b0, 1'b0);

        begin_case("RST_N in the Cref ramp");
        @(negedge clk);
        go = 1'b1;
        @(negedge clk);
        go = 1'b0;
        wait (selr === 1'b1 && start === 1'b1);
        #(PERIOD * 2.3);
        rst_n = 1'b0;
        #1;
        expect_idle("at once under RST_N", 1'b0, 1'b0, 1'b0);
        repeat (5) begin
            @(negedge clk);
            expect_idle("under RST_N", 1'b0, 1'b0, 1'b0);
        end
        warm_up(1'b0);
        measure(FINISHED, 1'b0, 1'b0);

        // The warm-up's clock gate closes on the edge that raises READY, and the
        // state's gate must open on the next one.
        begin_case("GO on the first edge after READY");
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        warm_up(1'b1);
        measure(FINISHED, 1'b0, 1'b1);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung case ends the run as a failure.
    initial begin
        #(5ms);
        fail("the cases did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
