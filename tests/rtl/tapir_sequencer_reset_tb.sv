// Reset test of tapir_sequencer: every output bit must be 0 or 1 from the reset on

`timescale 1ns / 1ps

module tapir_sequencer_reset_tb;

    localparam realtime CLOCK_PERIOD = 62.5;
    localparam int      WIDTH = 48;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [7:0]  n = 8'd8;
    logic        osc_ref = 1'b0, osc_sense = 1'b0;
    logic        en, run_ref, run_sense, busy, done, error;
    logic [20:0] count_ref, count_sense;

    tapir_sequencer dut (.*);

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Each output bit that was ever unknown once reset was asserted
    logic [WIDTH-1:0] outputs;
    bit   [WIDTH-1:0] unknown = '0;
    int               samples = 0;

    assign outputs = {en, run_ref, run_sense, busy, done, error, count_ref, count_sense};

    task automatic sample();
        samples++;
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    endtask

    // rst_n starts unknown like the flops, so its fall is the first reset edge
    initial begin
        #5 rst_n = 1'b0;
        #1 sample();
        repeat (4) begin
            @(negedge clk);
            sample();
        end
        rst_n = 1'b1;

        // Through the 32 cycles off and into idle
        repeat (40) begin
            @(negedge clk);
            sample();
        end

        $display("reset test: %0d samples of %0d output bits", samples, WIDTH);
        $display("reset test: %0d unknown output bits", $countones(unknown));
        $finish;
    end

endmodule
