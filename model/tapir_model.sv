// Real-number model of the tapir analog IP: bias start-up and the two relaxation oscillators.
// Parameters are read from +params=FILE, which the agreement bench writes from its block
// simulations at one corner on two sensor loads (10 and 16 pF) that no agreement row names. A
// bench sets the sensor with set_sensor(capacitance) and shorts it with short_sensor(1). Either
// takes effect at the next rise of run_sense.

`timescale 1ns / 1fs

module tapir_model (
    input  logic en,
    input  logic run_ref,
    input  logic run_sense,
    output logic osc_ref,
    output logic osc_sense
);

    // Parameter file
    localparam int COUNT = 26;

    string names [COUNT];
    real   values [COUNT];
    bit    found [COUNT];
    string corner;
    bit    ready = 1'b0;

    function automatic int index_of(input string name);
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    function automatic real value_of(input string name);
        int index = index_of(name);
        if (index < 0) $fatal(1, "tapir_model: no parameter named %s", name);
        return values[index];
    endfunction

    task automatic read_parameters(input string path);
        string line, name, text, rest;
        int    file, line_number, fields, index, hash;
        real   value;
        bit    corner_found = 1'b0;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tapir_model: cannot open parameter file %s", path);
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            hash = -1;
            for (int i = 0; i < line.len() && hash < 0; i++)
                if (line[i] == "#") hash = i;
            if (hash == 0) line = "";
            else if (hash > 0) line = line.substr(0, hash - 1);

            fields = $sscanf(line, "%s %s %s", name, text, rest);
            if (fields <= 0) continue;
            if (fields != 2)
                $fatal(1, "tapir_model: %s line %0d is not 'name value': %s", path, line_number, line);

            if (name == "corner") begin
                corner = text;
                corner_found = 1'b1;
                continue;
            end
            index = index_of(name);
            if (index < 0)
                $fatal(1, "tapir_model: %s line %0d: unknown parameter %s", path, line_number, name);
            if (found[index])
                $fatal(1, "tapir_model: %s line %0d: %s given twice", path, line_number, name);
            if ($sscanf(text, "%f%s", value, rest) != 1)
                $fatal(1, "tapir_model: %s line %0d: %s is not a number", path, line_number, text);
            values[index] = value;
            found[index] = 1'b1;
        end
        $fclose(file);

        if (!corner_found) $fatal(1, "tapir_model: %s gives no corner", path);
        for (int i = 0; i < COUNT; i++)
            if (!found[i]) $fatal(1, "tapir_model: %s gives no %s", path, names[i]);
    endtask

    // Channel and sensor figures, SI units
    real ip, in, vh, vl, cp_up, cp_down, c_pad, cr, r_lead, c_a, c_b;
    real td_rise_a, td_rise_b, slope_rise_a, slope_rise_b;
    real td_fall_a, td_fall_b, slope_fall_a, slope_fall_b;
    real gap_high, gap_low;
    real dump_high_a, dump_high_b, dump_low_a, dump_low_b;
    real tau;

    real sensor = 13.0e-12;
    bit  sensor_shorted = 1'b0;

    initial begin
        string path;

        names = '{"ip", "in", "vh", "vl", "cp_up", "cp_down", "c_pad", "cr", "r_lead", "c_a", "c_b",
                  "td_rise_a", "td_rise_b", "slope_rise_a", "slope_rise_b",
                  "td_fall_a", "td_fall_b", "slope_fall_a", "slope_fall_b",
                  "gap_high", "gap_low", "dump_high_a", "dump_high_b", "dump_low_a", "dump_low_b",
                  "bias_settle"};
        if (!$value$plusargs("params=%s", path)) $fatal(1, "tapir_model: no +params=FILE given");
        read_parameters(path);

        // Each from the agreement bench's runs at one corner. Load a is the offset deck's 10 pF
        // sensor and load b its 16 pF sensor, both on a sense channel behind the lead.
        ip           = value_of("ip");  // offset deck: charge ramps on the two loads, at mid-window
        in           = value_of("in");  // offset deck: discharge ramps, the same way
        vh           = value_of("vh");  // offset deck: DC sweep up of the trigger with its real load
        vl           = value_of("vl");  // offset deck: DC sweep down
        cp_up        = value_of("cp_up");  // offset deck: the two charge slopes at one current, less the pad
        cp_down      = value_of("cp_down");  // offset deck: the two discharge slopes, less the pad
        c_pad        = value_of("c_pad");  // offset deck: AC of the pad probe at mid-window, 0 without a pad
        cr           = value_of("cr");  // offset deck: the simulated cap_cmim pair
        r_lead       = value_of("r_lead");  // sensor model (benches/sensor.spice)
        c_a          = value_of("c_a");  // offset deck: load a as simulated
        c_b          = value_of("c_b");  // offset deck: load b as simulated
        td_rise_a    = value_of("td_rise_a");  // offset deck: VH crossing to charge path off, on load a
        td_rise_b    = value_of("td_rise_b");  // offset deck: the same on load b
        slope_rise_a = value_of("slope_rise_a");  // offset deck: charge slope on load a
        slope_rise_b = value_of("slope_rise_b");  // offset deck: charge slope on load b
        td_fall_a    = value_of("td_fall_a");  // offset deck: VL crossing to discharge path off, on load a
        td_fall_b    = value_of("td_fall_b");  // offset deck: the same on load b
        slope_fall_a = value_of("slope_fall_a");  // offset deck: discharge slope on load a
        slope_fall_b = value_of("slope_fall_b");  // offset deck: discharge slope on load b
        gap_high     = value_of("gap_high");  // offset deck: charge off to discharge on, mean of both loads
        gap_low      = value_of("gap_low");  // offset deck: discharge off to charge on, mean of both loads
        dump_high_a  = value_of("dump_high_a");  // offset deck: step after VH times C + C_pad + Cp, on load a
        dump_high_b  = value_of("dump_high_b");  // offset deck: the same on load b
        dump_low_a   = value_of("dump_low_a");  // offset deck: step after VL times C + C_pad + Cp, on load a
        dump_low_b   = value_of("dump_low_b");  // offset deck: the same on load b
        tau          = value_of("bias_settle") / $ln(100.0);  // agreement bench: en to both bias gate lines within 1 mV

        // Gaps must be positive, because an open sensor's dump can step the node past the far
        // threshold at once, and zero gaps would then loop in zero time.
        if (ip <= 0 || in <= 0 || cr <= 0 || vh <= vl || vl <= 0 || r_lead < 0 || tau <= 0 ||
            cp_up < 0 || cp_down < 0 || c_pad < 0 || gap_high <= 0 || gap_low <= 0 || c_a == c_b ||
            slope_rise_a <= 0 || slope_rise_b <= 0 || slope_fall_a <= 0 || slope_fall_b <= 0 ||
            slope_rise_a == slope_rise_b || slope_fall_a == slope_fall_b)
            $fatal(1, "tapir_model: %s holds a value out of range", path);
        ready = 1'b1;
    end

    // Sensor setting
    task automatic set_sensor(input real capacitance);
        if (capacitance < 0) $fatal(1, "tapir_model: negative sensor capacitance %g", capacitance);
        sensor = capacitance;
    endtask

    task automatic short_sensor(input bit shorted);
        sensor_shorted = shorted;
    endtask

    // Bias current, as a share of the settled one
    // bias_on and bias_off are the last edges of en, with bias_off far ahead while en is high.
    localparam real NEVER = 1.0e30;

    real  bias_on = NEVER, bias_off = NEVER;
    event bias_changed;

    always @(en) begin
        if (en === 1'b1) begin
            bias_on  = $realtime * 1.0e-9;
            bias_off = NEVER;
        end else if (bias_on < NEVER && bias_off == NEVER) begin
            bias_off = $realtime * 1.0e-9;
        end
        -> bias_changed;
    end

    function automatic real bias_share(input real t);
        if (t < bias_on || t >= bias_off) return 0.0;
        return 1.0 - $exp(-(t - bias_on) / tau);
    endfunction

    function automatic real bias_integral(input real t0, input real t1);
        real low, high;
        low  = (t0 > bias_on) ? t0 : bias_on;
        high = (t1 < bias_off) ? t1 : bias_off;
        if (high <= low) return 0.0;
        return (high - low) - tau * ($exp(-(low - bias_on) / tau) - $exp(-(high - bias_on) / tau));
    endfunction

    // First time t >= t0 at which offset + rate * bias_integral(t0, t) + lead * bias_share(t)
    // reaches 0, or -1 when the bias is off. The start guess lies at or past the root, and Newton
    // steps close in from there, with bisection as a guard, to a few parts in 1e16 of t. Once
    // the bias has settled, the first step lands on the root.
    function automatic real crossing(input real t0, input real offset, input real rate,
                                     input real lead);
        real low, high, t, next, h, slope;

        if (offset + lead * bias_share(t0) >= 0) return t0;
        if (t0 < bias_on || t0 >= bias_off || rate <= 0) return -1.0;

        low  = t0;
        high = t0 - offset / rate + tau * $exp(-(t0 - bias_on) / tau);
        t    = high;
        for (int i = 0; i < 200; i++) begin
            h = offset + rate * bias_integral(t0, t) + lead * bias_share(t);
            if (h >= 0) high = t;
            else        low  = t;
            slope = rate * bias_share(t) + lead * $exp(-(t - bias_on) / tau) / tau;
            next  = (slope > 0) ? t - h / slope : 0.5 * (low + high);
            if (!(next > low && next < high)) next = 0.5 * (low + high);
            if ((next > t ? next - t : t - next) <= 1.0e-15 * t) return next;
            if (high - low <= 1.0e-15 * t) return high;
            t = next;
        end
        return high;
    endfunction

    // Loop delay and dump charge
    function automatic real delay_at(input real slope, input real slope_a, input real slope_b,
                                     input real delay_a, input real delay_b);
        real x, x_a, x_b, delay;

        // Without current the slope is taken at 1 % of the measured one, to keep the delay finite
        if (slope < 0.01 * slope_b) slope = 0.01 * slope_b;
        x     = slope ** (-1.0 / 3.0);
        x_a   = slope_a ** (-1.0 / 3.0);
        x_b   = slope_b ** (-1.0 / 3.0);
        delay = delay_a + (delay_b - delay_a) * (x - x_a) / (x_b - x_a);
        return (delay > 0) ? delay : 0.0;
    endfunction

    function automatic real dump_at(input real capacitance, input real dump_a, input real dump_b);
        return dump_a + (dump_b - dump_a) * (capacitance - c_a) / (c_b - c_a);
    endfunction

    // Channels, 0 reference and 1 sense
    typedef enum {HELD, SHORTED, CHARGE, OVER_HIGH, GAP_HIGH, DISCHARGE, OVER_LOW, GAP_LOW} phase_t;

    for (genvar k = 0; k < 2; k++) begin : channel
        logic   run;
        logic   osc = 1'b0;
        phase_t phase = HELD;
        real    node = 0.0;
        real    since = 0.0;
        real    turn = 0.0;
        real    load, lead, c_up, c_down;

        assign run = (k == 0) ? run_ref : run_sense;

        // Node voltage at time t, from the state held at time since, on C + C_pad + Cp. The sink
        // cannot pull the node below vssa, so the falling side stops at 0 V.
        function automatic real node_at(input real t);
            real v;
            case (phase)
                CHARGE, OVER_HIGH: v = node + ip / c_up * bias_integral(since, t);
                DISCHARGE, OVER_LOW: begin
                    v = node - in / c_down * bias_integral(since, t);
                    if (v < 0) v = 0.0;
                end
                default: v = node;
            endcase
            return v;
        endfunction

        function automatic real next_event();
            case (phase)
                CHARGE:
                    return crossing(since, node - vh, ip / c_up, ip * lead);
                DISCHARGE:
                    return crossing(since, vl - node, in / c_down, in * lead);
                OVER_HIGH, GAP_HIGH, OVER_LOW, GAP_LOW:
                    return turn;
                default:
                    return -1.0;
            endcase
        endfunction

        always begin : step
            real now, event_time, slope;
            bit  timed_out;

            wait (ready);
            event_time = next_event();
            timed_out  = 1'b0;
            if (event_time >= 0) begin
                fork
                    begin
                        #((event_time * 1.0e9 > $realtime) ? event_time * 1.0e9 - $realtime : 0.0);
                        timed_out = 1'b1;
                    end
                    @(run or bias_changed);
                join_any
                disable fork;
            end else begin
                @(run or bias_changed);
            end

            // Keep the exact event time, so the rounding of each delay to 1 fs never adds up
            now = timed_out ? event_time : $realtime * 1.0e-9;
            if (now < since) now = since;
            node  = node_at(now);
            since = now;

            if (timed_out) begin
                case (phase)
                    CHARGE: begin
                        osc   <= 1'b1;
                        slope = ip * bias_share(now) / c_up;
                        turn  = now + delay_at(slope, slope_rise_a, slope_rise_b, td_rise_a, td_rise_b);
                        phase = OVER_HIGH;
                    end
                    OVER_HIGH: begin
                        turn  = now + gap_high;
                        phase = GAP_HIGH;
                    end
                    GAP_HIGH: begin
                        node  = node - dump_at(load, dump_high_a, dump_high_b) / c_down;
                        node  = (node > 0) ? node : 0.0;
                        phase = DISCHARGE;
                    end
                    DISCHARGE: begin
                        osc   <= 1'b0;
                        slope = in * bias_share(now) / c_down;
                        turn  = now + delay_at(slope, slope_fall_a, slope_fall_b, td_fall_a, td_fall_b);
                        phase = OVER_LOW;
                    end
                    OVER_LOW: begin
                        turn  = now + gap_low;
                        phase = GAP_LOW;
                    end
                    GAP_LOW: begin
                        node  = node + dump_at(load, dump_low_a, dump_low_b) / c_up;
                        phase = CHARGE;
                    end
                    default: ;
                endcase
            end

            // A low run holds the node at 0 V, and a rise starts the charge from there
            if (run !== 1'b1) begin
                phase = HELD;
                node  = 0.0;
                osc   <= 1'b0;
            end else if (phase == HELD) begin
                load   = (k == 0) ? cr : sensor;
                c_up   = load + c_pad + cp_up;
                c_down = load + c_pad + cp_down;
                lead   = (k == 0) ? 0.0 : r_lead;
                node  = 0.0;
                phase = (k == 1 && sensor_shorted) ? SHORTED : CHARGE;
            end
        end
    end

    assign osc_ref   = channel[0].osc;
    assign osc_sense = channel[1].osc;

endmodule
