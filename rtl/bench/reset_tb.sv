// Reset test of the sequencer: every register starts unknown, and no output may stay X or Z.
`timescale 1ns / 1ps

module reset_tb;

    localparam int WARMUP = 1024;
    localparam realtime PERIOD = 100.0;
    localparam int RESET_CYCLES_HELD = 8;
    localparam int CYCLES_AFTER_RELEASE = WARMUP + 100;

    logic clk = 1'b0;
    logic rst_n;
    logic go = 1'b0;
    logic stop = 1'b0;
    logic [6:0] outputs;
    int unknown_cycles [0:6];
    string names [0:6];

    sequencer #(.WARMUP(WARMUP)) dut (
        .clk(clk), .rst_n(rst_n), .go(go), .stop(stop),
        .rst(outputs[6]), .selr(outputs[5]), .selx(outputs[4]), .start(outputs[3]),
        .ready(outputs[2]), .done(outputs[1]), .err(outputs[0])
    );

    always #(PERIOD / 2) clk = !clk;

    task automatic sample();
        logic value;
        // Icarus 13 reads $isunknown of a variable bit-select as unknown, so each bit is compared.
        for (int bit_index = 0; bit_index < 7; bit_index++) begin
            value = outputs[6 - bit_index];
            if (value !== 1'b0 && value !== 1'b1)
                unknown_cycles[bit_index]++;
        end
    endtask

    // The registers have no initial values. RST_N is low from time 0, and the outputs
    // are sampled from the first falling clock edge, once a rising edge has passed under reset.
    initial begin
        names[0] = "rst";
        names[1] = "selr";
        names[2] = "selx";
        names[3] = "start";
        names[4] = "ready";
        names[5] = "done";
        names[6] = "err";
    end

    initial begin
        int outputs_unknown;
        rst_n = 1'b0;
        @(posedge clk);
        repeat (RESET_CYCLES_HELD) begin
            @(negedge clk);
            sample();
            go = !go;
        end
        go = 1'b0;
        rst_n = 1'b1;
        repeat (CYCLES_AFTER_RELEASE) begin
            @(negedge clk);
            sample();
        end

        outputs_unknown = 0;
        for (int bit_index = 0; bit_index < 7; bit_index++) begin
            $display("%-5s unknown in %0d of %0d cycles", names[bit_index], unknown_cycles[bit_index],
                     RESET_CYCLES_HELD + CYCLES_AFTER_RELEASE);
            if (unknown_cycles[bit_index] > 0)
                outputs_unknown++;
        end
        if (outputs[2] !== 1'b1) begin
            $display("READY did not rise after the release");
            outputs_unknown++;
        end
        $display("unknown_outputs = %0d", outputs_unknown);
        $finish;
    end

endmodule
