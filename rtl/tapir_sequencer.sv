// Conversion sequencer of the tapir converter. A start wakes the bias and the reference oscillator
// together, waits 320 clock cycles, then times the windows of a small table in turn: half the
// reference periods, the n sense periods and the other half of the reference periods, so a linear
// drift of the supply cancels in the ratio. Every window after the first restarts its oscillator,
// skips the edge that ends the charge from 0 V, and adds its half clock cycles to the count that
// its table entry names. Each oscillator is also sampled on the falling clock edge, which tells the
// half cycle an edge came in, while all control stays on the rising edge.

`timescale 1ns / 1ps

module tapir_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [7:0]  n,
    input  logic        osc_ref,
    input  logic        osc_sense,
    output logic        en,
    output logic        run_ref,
    output logic        run_sense,
    output logic        busy,
    output logic        done,
    output logic        error,
    output logic [20:0] count_ref,
    output logic [20:0] count_sense
);

    localparam int WAKE_CYCLES    = 320;
    localparam int OFF_CYCLES     = 32;
    localparam int TIMEOUT_CYCLES = 4096;
    localparam int MIN_PERIOD     = 16;

    typedef enum logic [2:0] {
        OFF,
        IDLE,
        WAKE,
        SKIP,
        ARM,
        COUNT
    } state_t;

    // Window table
    // The odd period of an odd n goes to the first reference window, so n = 1 leaves the second
    // one empty and ends after the sense window without a special case.
    typedef enum logic [1:0] {
        FIRST_HALF,
        ALL,
        SECOND_HALF
    } share_t;

    typedef struct packed {
        logic   sense_channel;
        share_t share;
        logic   to_sense;
    } window_t;

    localparam int WINDOWS = 3;

    function automatic window_t window_entry(input logic [1:0] index);
        case (index)
            // sense channel, share of n, adds to count_sense
            2'd0:    return {1'b0, FIRST_HALF, 1'b0};
            2'd1:    return {1'b1, ALL, 1'b1};
            default: return {1'b0, SECOND_HALF, 1'b0};
        endcase
    endfunction

    function automatic logic [7:0] window_periods(input share_t share, input logic [7:0] total);
        case (share)
            FIRST_HALF:  return total - (total >> 1);
            SECOND_HALF: return total >> 1;
            default:     return total;
        endcase
    endfunction

    // Reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Oscillator synchronisers, index 0 reference, 1 sense
    logic [1:0] osc_in;
    logic [1:0] rise_meta, rise_sync, rise_last;
    logic [1:0] fall_meta, fall_sync, fall_retimed;

    assign osc_in = {osc_sense, osc_ref};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rise_meta    <= '0;
            rise_sync    <= '0;
            rise_last    <= '0;
            fall_retimed <= '0;
        end else begin
            rise_meta    <= osc_in;
            rise_sync    <= rise_meta;
            rise_last    <= rise_sync;
            fall_retimed <= fall_sync;
        end
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            fall_meta <= '0;
            fall_sync <= '0;
        end else begin
            fall_meta <= osc_in;
            fall_sync <= fall_meta;
        end
    end

    // Edge of the running channel
    // The falling-edge sample lies half a cycle before the newest rising-edge sample, so a high
    // value there puts the oscillator edge in the earlier half of the cycle.
    logic channel;
    logic osc_rise;
    logic osc_early;

    assign channel   = run_sense;
    assign osc_rise  = rise_sync[channel] & ~rise_last[channel];
    assign osc_early = fall_retimed[channel];

    // Start edge
    logic start_last;
    logic start_rise;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) start_last <= 1'b0;
        else          start_last <= start;
    end

    assign start_rise = start & ~start_last;

    // Sequencer state
    state_t      state;
    logic [8:0]  timer;
    logic [11:0] since_edge;
    logic        edge_seen;
    logic [7:0]  periods;
    logic [7:0]  periods_left;
    logic [1:0]  window;
    logic [20:0] tally;
    logic [20:0] total_ref;
    logic [20:0] total_sense;
    logic        finished;
    logic        failed;

    window_t     opening;
    window_t     current;
    window_t     following;
    logic        last_window;
    logic        watching;
    logic        window_open;
    logic        short_period;
    logic        timed_out;
    logic        fault;
    logic [20:0] tally_end;

    assign opening      = window_entry(2'd0);
    assign current      = window_entry(window);
    assign following    = window_entry(window + 2'd1);
    assign last_window  = (window == 2'(WINDOWS - 1)) || (window_periods(following.share, periods) == 8'd0);
    assign watching     = (state == ARM) || (state == COUNT) || (state == SKIP);
    assign window_open  = (state == COUNT);
    assign short_period = osc_rise && edge_seen && (since_edge < 12'(MIN_PERIOD - 1));
    assign timed_out    = !osc_rise && (since_edge == 12'(TIMEOUT_CYCLES - 1));
    assign fault        = watching && (short_period || timed_out);
    assign tally_end    = tally + 21'd2 - 21'(osc_early);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= OFF;
            timer        <= '0;
            since_edge   <= '0;
            edge_seen    <= 1'b0;
            periods      <= '0;
            periods_left <= '0;
            window       <= '0;
            tally        <= '0;
            total_ref    <= '0;
            total_sense  <= '0;
            finished     <= 1'b0;
            failed       <= 1'b0;
            en           <= 1'b0;
            run_ref      <= 1'b0;
            run_sense    <= 1'b0;
            busy         <= 1'b1;
            done         <= 1'b0;
            error        <= 1'b0;
            count_ref    <= '0;
            count_sense  <= '0;
        end else begin
            // Edge spacing
            if (osc_rise) begin
                since_edge <= '0;
                edge_seen  <= 1'b1;
            end else if (!timed_out) begin
                since_edge <= since_edge + 12'd1;
            end

            if (window_open) tally <= tally + 21'd2;

            if (fault) begin
                state     <= OFF;
                timer     <= '0;
                failed    <= 1'b1;
                en        <= 1'b0;
                run_ref   <= 1'b0;
                run_sense <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        timer <= timer + 9'd1;
                        if (timer == 9'(OFF_CYCLES - 1)) begin
                            state <= IDLE;
                            busy  <= 1'b0;
                            done  <= finished;
                            error <= failed;
                        end
                    end

                    IDLE: begin
                        timer <= '0;
                        if (start_rise) begin
                            busy        <= 1'b1;
                            done        <= 1'b0;
                            error       <= 1'b0;
                            finished    <= 1'b0;
                            count_ref   <= '0;
                            count_sense <= '0;
                            total_ref   <= '0;
                            total_sense <= '0;
                            periods     <= n;
                            window      <= '0;
                            if (n == 8'd0) begin
                                state  <= OFF;
                                failed <= 1'b1;
                            end else begin
                                state     <= WAKE;
                                failed    <= 1'b0;
                                en        <= 1'b1;
                                run_ref   <= !opening.sense_channel;
                                run_sense <= opening.sense_channel;
                            end
                        end
                    end

                    // The first window arms at the end of the wake, long after the charge from 0 V
                    WAKE: begin
                        timer <= timer + 9'd1;
                        if (timer == 9'(WAKE_CYCLES - 1)) begin
                            state      <= ARM;
                            since_edge <= '0;
                            edge_seen  <= 1'b0;
                        end
                    end

                    // First edge after a restart ends the charge from 0 V
                    SKIP: begin
                        if (osc_rise) state <= ARM;
                    end

                    ARM: begin
                        if (osc_rise) begin
                            state        <= COUNT;
                            tally        <= (current.to_sense ? total_sense : total_ref) + 21'(osc_early);
                            periods_left <= window_periods(current.share, periods);
                        end
                    end

                    COUNT: begin
                        if (osc_rise) begin
                            periods_left <= periods_left - 8'd1;
                            if (periods_left == 8'd1) begin
                                if (current.to_sense) total_sense <= tally_end;
                                else                  total_ref   <= tally_end;
                                if (last_window) begin
                                    state       <= OFF;
                                    timer       <= '0;
                                    finished    <= 1'b1;
                                    count_ref   <= current.to_sense ? total_ref : tally_end;
                                    count_sense <= current.to_sense ? tally_end : total_sense;
                                    en          <= 1'b0;
                                    run_ref     <= 1'b0;
                                    run_sense   <= 1'b0;
                                end else begin
                                    state      <= SKIP;
                                    window     <= window + 2'd1;
                                    run_ref    <= !following.sense_channel;
                                    run_sense  <= following.sense_channel;
                                    since_edge <= '0;
                                    edge_seen  <= 1'b0;
                                end
                            end
                        end
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

endmodule
