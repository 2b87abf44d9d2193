// Self-checking testbench of tapir_sequencer around the real-number model of the IP

`timescale 1ns / 1fs

module tapir_sequencer_model_tb;

    localparam realtime CLOCK_PERIOD   = 62.5;
    localparam int      TIMEOUT_CYCLES = 4096;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [7:0]  n = 8'd64;
    logic        osc_ref, osc_sense;
    logic        en, run_ref, run_sense, busy, done, error;
    logic [20:0] count_ref, count_sense;

    tapir_sequencer dut (.*);
    tapir_model model (.en, .run_ref, .run_sense, .osc_ref, .osc_sense);

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // Model periods
    // The latest full period of each channel. Both channels have settled well before a count
    // ends, so the last period stands for all n that were counted, in both reference windows.
    realtime last_rise [2] = '{-1.0, -1.0};
    realtime period [2] = '{0.0, 0.0};

    always @(posedge run_ref) begin
        last_rise[0] = -1.0;
        period[0]    = 0.0;
    end

    always @(posedge run_sense) begin
        last_rise[1] = -1.0;
        period[1]    = 0.0;
    end

    always @(posedge osc_ref) begin
        if (last_rise[0] >= 0) period[0] = $realtime - last_rise[0];
        last_rise[0] = $realtime;
    end

    always @(posedge osc_sense) begin
        if (last_rise[1] >= 0) period[1] = $realtime - last_rise[1];
        last_rise[1] = $realtime;
    end

    // Half clock cycles in n periods
    function automatic real expected_count(input int periods, input realtime period);
        return 2.0 * periods * period / CLOCK_PERIOD;
    endfunction

    // Each window that adds to a count can move it by up to a half cycle either way
    task automatic check_count(input string name, input int count, input int periods,
                               input realtime period, input int windows);
        real expected = expected_count(periods, period);
        $display("%s %0d, expected %.2f", name, count, expected);
        check(period > 0 && count >= expected - windows && count <= expected + windows,
              $sformatf("%s %0d, expected %.2f (%0d periods of %.3f ns)", name, count, expected,
                        periods, period));
    endtask

    // Wake, window and status monitors
    // The windows of a conversion in the order they ran, r for reference and s for sense
    int      wakes = 0;
    realtime sense_start = 0.0;
    string   order = "", last_order = "";

    always @(posedge en) wakes++;
    always @(posedge run_sense) sense_start = $realtime;
    always @(posedge run_ref) order = {order, "r"};
    always @(posedge run_sense) order = {order, "s"};

    always @(negedge en) begin
        last_order = order;
        order      = "";
    end

    // Stimulus helpers
    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // Returns as soon as done or error is seen, or after limit with finished low
    task automatic wait_result(output bit finished, input realtime limit = 2ms);
        finished = 1'b0;
        fork
            begin
                wait (done || error);
                finished = 1'b1;
            end
            #(limit);
        join_any
        disable fork;
    endtask

    task automatic check_powered_down(input string what);
        check(!en && !run_ref && !run_sense && !busy, {what, ": IP powered down and idle"});
    endtask

    task automatic check_conversion(input string what);
        string windows = "rsr";
        if (n < 2) windows = "rs";
        check(done && !error, {what, ": done without error"});
        check(last_order == windows, $sformatf("%s: windows in the order %s", what, last_order));
        check_count({what, ": count_ref"}, count_ref, n, period[0], (n < 2) ? 1 : 2);
        check_count({what, ": count_sense"}, count_sense, n, period[1], 1);
    endtask

    // Watchdog
    initial begin
        #40ms;
        failures++;
        $display("FAIL at %0t: testbench hung", $realtime);
        $display("sequencer bench: %0d checks, %0d failed", checks, failures);
        $finish;
    end

    // Cases
    bit      finished;
    int      wakes_before;
    realtime error_delay;
    bit      stayed;

    initial begin
        $timeformat(-9, 1, " ns", 12);
        #10 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        wait (!busy);
        @(negedge clk);
        check(!done && !error && count_ref == 0 && count_sense == 0, "no status after reset");

        // n = 64 over the sensor range
        n = 64;
        for (int picofarads = 12; picofarads <= 14; picofarads++) begin
            model.set_sensor(picofarads * 1.0e-12);
            pulse_start();
            wait_result(finished);
            check(finished, $sformatf("%0d pF: conversion ends", picofarads));
            check_conversion($sformatf("%0d pF", picofarads));
            @(negedge clk);
            check_powered_down($sformatf("%0d pF", picofarads));
        end

        // n = 0 wakes nothing and gives error
        n = 0;
        wakes_before = wakes;
        pulse_start();
        wait_result(finished);
        check(finished && error && !done, "n = 0: error without done");
        check(count_ref == 0 && count_sense == 0, "n = 0: both counts zero");
        check(wakes == wakes_before, "n = 0: the IP is never woken");
        n = 64;

        // Open sensor, only the node capacitance: the minimum period check must trip well
        // before the timeout could
        model.set_sensor(0.0);
        pulse_start();
        wait_result(finished);
        error_delay = $realtime - sense_start;
        check(finished && error && !done, "open sensor: error without done");
        check(count_ref == 0 && count_sense == 0, "open sensor: both counts zero");
        check(error_delay < TIMEOUT_CYCLES * CLOCK_PERIOD / 4,
              $sformatf("open sensor: error %0t after run_sense, too late for the minimum period check",
                        error_delay));
        @(negedge clk);
        check_powered_down("open sensor");

        // Shorted sensor, no edge: only the timeout can end it
        model.set_sensor(13.0e-12);
        model.short_sensor(1'b1);
        pulse_start();
        wait_result(finished);
        error_delay = $realtime - sense_start;
        check(finished && error && !done, "shorted sensor: error without done");
        check(count_ref == 0 && count_sense == 0, "shorted sensor: both counts zero");
        check(error_delay >= TIMEOUT_CYCLES * CLOCK_PERIOD,
              $sformatf("shorted sensor: error %0t after run_sense, before the timeout", error_delay));
        @(negedge clk);
        check_powered_down("shorted sensor");
        model.short_sensor(1'b0);

        // Start while busy, in the first reference window and in the sense count
        wakes_before = wakes;
        pulse_start();
        #(30us);
        pulse_start();
        wait (run_sense);
        #(30us);
        pulse_start();
        wait_result(finished);
        check(finished && wakes == wakes_before + 1, "start while busy: one conversion only");
        check_conversion("start while busy");

        // Start sampled in the clock cycle after done rose
        wakes_before = wakes;
        model.set_sensor(12.0e-12);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        check(busy && !done && en && run_ref, "start after done: a new conversion is under way");
        wait_result(finished);
        check(finished && wakes == wakes_before + 1, "start after done: conversion ends");
        check_conversion("start after done");

        // One-cycle reset in the reference count, then a start once idle
        model.set_sensor(14.0e-12);
        pulse_start();
        #(25us);
        check(en && run_ref && busy, "reset: conversion under way before it");
        @(negedge clk) rst_n = 1'b0;
        #1;
        check(!en && !run_ref && !run_sense && busy && !done && !error && count_ref == 0
              && count_sense == 0, "reset: outputs at their reset values");
        @(negedge clk) rst_n = 1'b1;
        stayed = 1'b1;
        while (busy) begin
            @(negedge clk);
            if (en || run_ref || run_sense || done || error) stayed = 1'b0;
        end
        check(stayed && count_ref == 0 && count_sense == 0,
              "reset: outputs held at their reset values until idle");
        pulse_start();
        wait_result(finished);
        check(finished, "reset: the next conversion ends");
        check_conversion("after reset");

        $display("sequencer bench: %0d checks, %0d failed", checks, failures);
        $finish;
    end

endmodule
