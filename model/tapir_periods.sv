// Settled periods of both channels of the model, for the agreement bench and the linearity sweep

`timescale 1ns / 1fs

module tapir_periods;

    localparam realtime SETTLE  = 40us;
    localparam int      PERIODS = 4;

    logic en = 1'b0, run_ref = 1'b0, run_sense = 1'b0;
    logic osc_ref, osc_sense;

    tapir_model model (.*);

    logic osc;

    assign osc = run_sense ? osc_sense : osc_ref;

    // Watchdog
    initial begin
        #5ms;
        $fatal(1, "tapir_periods: no settled periods within 5 ms");
    end

    // Mean period over PERIODS rising edges, after skipping the first ones
    task automatic measure(input int skip, output realtime period);
        realtime first;
        repeat (skip) @(posedge osc);
        first = $realtime;
        repeat (PERIODS) @(posedge osc);
        period = ($realtime - first) / PERIODS;
    endtask

    realtime period_ref, period_sense;
    real     sensor;

    initial begin
        if (!$value$plusargs("cs=%f", sensor)) $fatal(1, "tapir_periods: no +cs=FARADS given");
        model.set_sensor(sensor);
        #10;

        // Reference channel, started with the bias as the sequencer does
        en      = 1'b1;
        run_ref = 1'b1;
        #(SETTLE);
        measure(1, period_ref);

        // Sense channel; its first edge ends the charge from 0 V
        run_ref   = 1'b0;
        run_sense = 1'b1;
        measure(2, period_sense);

        $display("period_ref_ns = %.6f", period_ref);
        $display("period_sense_ns = %.6f", period_sense);
        $display("ratio = %.10f", period_sense / period_ref);
        $finish(0);
    end

endmodule
