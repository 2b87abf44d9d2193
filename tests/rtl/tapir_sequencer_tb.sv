// Icarus smoke testbench for tapir_sequencer with square-wave oscillator models

`timescale 1ns / 1ps

module tapir_sequencer_tb;

    localparam realtime CLOCK_PERIOD = 62.5;
    localparam realtime COUNT_STEP   = 31.25;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [7:0]  n = 8'd8;
    logic        osc_ref, osc_sense;
    logic        en, run_ref, run_sense, busy, done, error;
    logic [20:0] count_ref, count_sense;

    tapir_sequencer dut (.*);

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // Oscillator models
    // Each output stays low while its run input is low and rises first after the charge from 0 V.
    // The first high half is stretched, so a count that starts on the first edge is caught, and
    // the reference runs at another period after its restart, so the split of n shows in
    // count_ref. A stopped model never rises.
    realtime ref_period = 5000.0, ref_period_late = 5600.0, sense_period = 5400.0;
    realtime ref_first = 3001.3, sense_first = 3203.7;
    realtime first_stretch = 400.0;
    bit      ref_stopped = 1'b0, ref_late_stopped = 1'b0, sense_stopped = 1'b0;
    logic    ref_wave = 1'b0, sense_wave = 1'b0;
    int      ref_starts = 0;

    always begin
        @(posedge run_ref);
        ref_starts++;
        begin : ref_running
            realtime period;
            period = (ref_starts > 1) ? ref_period_late : ref_period;
            #(ref_first);
            ref_wave = 1'b1;
            #(first_stretch);
            forever begin
                ref_wave = 1'b1;
                #(period / 2);
                ref_wave = 1'b0;
                #(period / 2);
            end
        end
        ref_wave = 1'b0;
    end

    always @(negedge run_ref) disable ref_running;

    always begin
        @(posedge run_sense);
        begin : sense_running
            #(sense_first);
            sense_wave = 1'b1;
            #(first_stretch);
            forever begin
                sense_wave = 1'b1;
                #(sense_period / 2);
                sense_wave = 1'b0;
                #(sense_period / 2);
            end
        end
        sense_wave = 1'b0;
    end

    always @(negedge run_sense) disable sense_running;

    assign osc_ref   = run_ref & ref_wave & !ref_stopped & !(ref_late_stopped && ref_starts > 1);
    assign osc_sense = run_sense & sense_wave & !sense_stopped;

    // Edge and window records of the latest conversion
    // Window 0 is the first reference window, 1 the sense window and 2 the second reference one.
    localparam int EDGES = 64;

    realtime edge_time [3][EDGES];
    int      edge_total [3] = '{0, 0, 0};
    realtime en_rise = 0.0;
    string   order = "", last_order = "";

    always @(posedge en) begin
        en_rise = $realtime;
        for (int window = 0; window < 3; window++) edge_total[window] = 0;
    end

    always @(negedge en) begin
        last_order = order;
        order      = "";
        ref_starts = 0;
    end

    always @(posedge run_ref) order = {order, "r"};
    always @(posedge run_sense) order = {order, "s"};

    task automatic record(input int window);
        if (edge_total[window] < EDGES) edge_time[window][edge_total[window]] = $realtime;
        edge_total[window]++;
    endtask

    always @(posedge osc_ref) record(ref_starts > 1 ? 2 : 0);
    always @(posedge osc_sense) record(1);

    // Unknown outputs
    // Icarus 13 reports $isunknown as true for some known vectors wider than 32 bits, so the
    // reduction XOR is compared with x instead.
    bit reset_seen = 1'b0;
    int unknown_outputs = 0;

    always @(negedge rst_n) #1 reset_seen = 1'b1;

    always @(clk or en or run_ref or run_sense or busy or done or error or count_ref or count_sense) begin
        if (reset_seen && (^{en, run_ref, run_sense, busy, done, error, count_ref, count_sense}) === 1'bx)
            unknown_outputs++;
    end

    // Off time and status timing
    // en must stay low for 32 cycles after it falls and after reset, and done or error may
    // rise only once those cycles have passed.
    int low_cycles = 0;
    int short_off_times = 0;
    int early_status = 0;
    int en_rises = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) low_cycles <= 0;
        else if (!en) low_cycles <= low_cycles + 1;
        else low_cycles <= 0;
    end

    always @(posedge en) begin
        en_rises++;
        if (low_cycles < 32) short_off_times++;
    end

    always @(posedge done or posedge error) begin
        if (low_cycles < 32) early_status++;
    end

    // Stimulus helpers
    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic wait_result(output bit finished, output realtime at);
        finished = 1'b0;
        fork
            begin : watch_status
                wait (done || error);
                finished = 1'b1;
            end
            begin : watchdog
                #2ms;
            end
        join_any
        disable fork;
        at = $realtime;
        @(negedge clk);
    endtask

    function automatic bit near(input int count, input real expected, input int windows = 1);
        return (count >= expected - windows) && (count <= expected + windows);
    endfunction

    function automatic real expected_count(input int periods, input realtime period);
        return periods * period / COUNT_STEP;
    endfunction

    // Reference count from the model's periods: the first window takes the odd period
    function automatic real expected_ref(input int periods);
        return expected_count(periods - periods / 2, ref_period) + expected_count(periods / 2, ref_period_late);
    endfunction

    function automatic int ref_windows(input int periods);
        return (periods > 1) ? 2 : 1;
    endfunction

    // Expected counts from the recorded edges
    // The sequencer counts half clock cycles, so a window from edge a to edge b gives the number
    // of clock edges of either sense between them. The first reference window arms on the first
    // edge after the 320-cycle wake, and every later window skips the first edge after its restart.
    localparam realtime WAKE_TIME = 320 * CLOCK_PERIOD;
    localparam realtime ARM_MARGIN = 4 * CLOCK_PERIOD;

    function automatic int half_cycles(input realtime moment);
        return int'($floor(moment / COUNT_STEP));
    endfunction

    function automatic int window_count(input int window, input int first, input int periods);
        return half_cycles(edge_time[window][first + periods]) - half_cycles(edge_time[window][first]);
    endfunction

    int ref_expected, sense_expected;

    task automatic check_windows(input string what);
        int first = n - n / 2;
        int second = n / 2;
        int arming = 0;
        string windows = "rsr";
        if (second == 0) windows = "rs";
        while (arming < edge_total[0] && edge_time[0][arming] < en_rise + WAKE_TIME) arming++;

        check(last_order == windows, $sformatf("%s: windows in the order %s", what, last_order));
        check(arming == edge_total[0] || edge_time[0][arming] > en_rise + WAKE_TIME + ARM_MARGIN,
              $sformatf("%s: a reference edge lies too near the end of the wake", what));
        check(edge_total[0] == arming + first + 1,
              $sformatf("%s: %0d reference edges in the first window, %0d expected", what, edge_total[0],
                        arming + first + 1));
        check(edge_total[1] == n + 2,
              $sformatf("%s: %0d sense edges, %0d expected", what, edge_total[1], n + 2));
        check(edge_total[2] == (second ? second + 2 : 0),
              $sformatf("%s: %0d reference edges in the second window, %0d expected", what, edge_total[2],
                        second ? second + 2 : 0));
        if (edge_total[0] == arming + first + 1 && edge_total[1] == n + 2
            && edge_total[2] == (second ? second + 2 : 0)) begin
            ref_expected   = window_count(0, arming, first) + (second ? window_count(2, 1, second) : 0);
            sense_expected = window_count(1, 1, n);
        end else begin
            ref_expected   = -1;
            sense_expected = -1;
        end
        check(count_ref == ref_expected,
              $sformatf("%s: count_ref %0d, expected %0d", what, count_ref, ref_expected));
        check(count_sense == sense_expected,
              $sformatf("%s: count_sense %0d, expected %0d", what, count_sense, sense_expected));
    endtask

    // Watchdog
    initial begin
        #20ms;
        failed++;
        $display("FAIL at %0t: testbench hung", $realtime);
        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(1);
    end

    // Scenarios
    bit      finished;
    realtime started, ended, plain_time;
    int      rises_before;
    bit      stayed_low;

    initial begin
        $timeformat(-9, 1, " ns", 12);
        #10 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        wait (!busy);
        @(negedge clk);
        check(!done && !error, "no status after reset");

        // Nominal pair at n = 8
        n = 8;
        started = $realtime;
        pulse_start();
        wait_result(finished, ended);
        plain_time = ended - started;
        check(finished && done && !error, "n = 8 conversion ends with done");
        check(near(count_ref, expected_ref(8), 2),
              $sformatf("count_ref %0d, expected %.1f", count_ref, expected_ref(8)));
        check(near(count_sense, expected_count(8, sense_period)),
              $sformatf("count_sense %0d, expected %.1f", count_sense, expected_count(8, sense_period)));
        check_windows("n = 8");
        check(!en && !run_ref && !run_sense && !busy, "IP powered down after done");

        // Half-cycle resolution over eight phases of the sense edges and of the reference's
        // restart
        for (int phase = 0; phase < 8; phase++) begin
            sense_first = 3203.7 + phase * CLOCK_PERIOD / 8;
            ref_period_late = 5600.0 + phase * CLOCK_PERIOD / 8;
            pulse_start();
            wait_result(finished, ended);
            check(finished && done && near(count_sense, expected_count(8, sense_period)),
                  $sformatf("phase %0d: count_sense %0d, expected %.1f", phase, count_sense,
                            expected_count(8, sense_period)));
            check_windows($sformatf("phase %0d", phase));
        end
        sense_first = 3203.7;
        ref_period_late = 5600.0;

        // Odd n with longer periods: two reference periods before the sense window, one after
        n = 3;
        ref_period = 7311.0;
        ref_period_late = 6511.0;
        sense_period = 6047.0;
        pulse_start();
        wait_result(finished, ended);
        check(finished && done && near(count_ref, expected_ref(3), 2)
              && near(count_sense, expected_count(3, sense_period)),
              $sformatf("n = 3 pair %0d %0d, expected %.1f %.1f", count_ref, count_sense, expected_ref(3),
                        expected_count(3, sense_period)));
        check_windows("n = 3");

        n = 7;
        pulse_start();
        wait_result(finished, ended);
        check(finished && done && near(count_ref, expected_ref(7), 2),
              $sformatf("n = 7: count_ref %0d, expected %.1f", count_ref, expected_ref(7)));
        check_windows("n = 7");
        ref_period = 5000.0;
        ref_period_late = 5600.0;
        sense_period = 5400.0;

        // n = 1: one reference window, so the conversion ends after the sense window
        n = 1;
        started = $realtime;
        pulse_start();
        wait_result(finished, ended);
        check(finished && done && !error, "n = 1 conversion ends with done");
        check(near(count_ref, expected_ref(1), ref_windows(1))
              && near(count_sense, expected_count(1, sense_period)),
              $sformatf("n = 1 pair %0d %0d, expected %.1f %.1f", count_ref, count_sense, expected_ref(1),
                        expected_count(1, sense_period)));
        check(ended - started < plain_time - 8 * ref_period,
              $sformatf("n = 1 conversion took %0t", ended - started));
        check_windows("n = 1");

        n = 2;
        pulse_start();
        wait_result(finished, ended);
        check(finished && done && near(count_ref, expected_ref(2), 2),
              $sformatf("n = 2: count_ref %0d, expected %.1f", count_ref, expected_ref(2)));
        check_windows("n = 2");
        n = 8;

        // n = 0
        n = 0;
        rises_before = en_rises;
        pulse_start();
        wait_result(finished, ended);
        check(finished && error && !done, "n = 0 raises error");
        check(count_ref == 0 && count_sense == 0, "n = 0 leaves both counts zero");
        check(en_rises == rises_before, "n = 0 never wakes the IP");
        n = 8;

        // Stopped sense oscillator
        sense_stopped = 1'b1;
        pulse_start();
        wait_result(finished, ended);
        check(finished && error && !done, "stopped sense oscillator raises error");
        check(count_ref == 0 && count_sense == 0 && !en && !run_sense, "timeout powers down with zero counts");
        sense_stopped = 1'b0;

        // Stopped reference oscillator, from the start and after its restart
        ref_stopped = 1'b1;
        pulse_start();
        wait_result(finished, ended);
        check(finished && error && !done, "stopped reference oscillator raises error");
        ref_stopped = 1'b0;

        ref_late_stopped = 1'b1;
        pulse_start();
        wait_result(finished, ended);
        check(finished && error && !done && count_ref == 0 && count_sense == 0 && last_order == "rsr",
              "reference stopped in its second window raises error with zero counts");
        ref_late_stopped = 1'b0;

        // Short sense period (9.6 cycles)
        sense_period = 600.0;
        pulse_start();
        wait_result(finished, ended);
        check(finished && error && !done && count_sense == 0, "short sense period raises error");

        // Period of 17.6 cycles is still accepted
        sense_period = 1100.0;
        pulse_start();
        wait_result(finished, ended);
        check(finished && done && !error && near(count_sense, expected_count(8, sense_period)),
              $sformatf("17.6-cycle period gives count_sense %0d", count_sense));
        check_windows("17.6-cycle period");
        sense_period = 5400.0;

        // Start while busy
        rises_before = en_rises;
        started = $realtime;
        pulse_start();
        #(30us);
        pulse_start();
        wait (run_sense);
        #(3us);
        pulse_start();
        wait_result(finished, ended);
        check(finished && done && en_rises == rises_before + 1, "start while busy is ignored");
        check(ended - started > plain_time - sense_period && ended - started < plain_time + sense_period,
              "conversion time unchanged by a start while busy");
        check(near(count_ref, expected_ref(8), 2) && near(count_sense, expected_count(8, sense_period)),
              "counts unchanged by a start while busy");
        check_windows("start while busy");

        // Start held high through the end of a conversion
        rises_before = en_rises;
        @(negedge clk) start = 1'b1;
        @(posedge done);
        repeat (40) @(negedge clk);
        start = 1'b0;
        check(done && !busy && en_rises == rises_before + 1, "a start held high runs one conversion");

        // Start in the cycle after done
        pulse_start();
        wait (done);
        rises_before = en_rises;
        pulse_start();
        @(negedge clk);
        check(busy && !done, "start in the cycle after done is accepted");
        wait_result(finished, ended);
        check(finished && done && en_rises == rises_before + 1
              && near(count_ref, expected_ref(8), 2), "back-to-back conversion completes");
        check_windows("back-to-back");

        // One-cycle reset mid-conversion, then start at once
        pulse_start();
        #(25us);
        check(en && run_ref, "conversion under way before reset");
        @(negedge clk) rst_n = 1'b0;
        #1;
        check(!en && !run_ref && !run_sense, "reset powers the IP down at once");
        @(negedge clk) rst_n = 1'b1;
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        stayed_low = 1'b1;
        repeat (32) begin
            @(negedge clk);
            if (en) stayed_low = 1'b0;
        end
        check(stayed_low, "en low for 32 cycles after reset");
        wait (!busy);
        @(negedge clk);
        check(!done && !error, "no status after a reset mid-conversion");
        pulse_start();
        wait_result(finished, ended);
        check(finished && done && near(count_sense, expected_count(8, sense_period)), "conversion after reset");
        check_windows("after reset");

        // Monitors
        check(short_off_times == 0, $sformatf("%0d wakes after less than 32 cycles off", short_off_times));
        check(early_status == 0, $sformatf("%0d results before the off time ended", early_status));
        check(unknown_outputs == 0, $sformatf("%0d unknown outputs after reset", unknown_outputs));

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
