# tapir datasheet

tapir is a capacitance-to-frequency converter for a MEMS pressure sensor, built as analog IP on IHP
SG13G2 with sg13_lv devices. Two matched relaxation oscillators, one on the sensor Cs and one on an
on-chip 13 pF cap_cmim reference Cr, run one after the other from one self-biased cascode current
reference. A synthesisable sequencer counts a 16 MHz clock over n periods of each, and the count
ratio count_sense / count_ref follows Cs / Cr. The absolute current, the Schmitt thresholds and the
clock frequency drop out of the ratio, so the IP needs no trim of its own, and the sensor is
calibrated in the ratio (see "Using the ratio").

Each channel charges its timing node from a cascode PMOS source and discharges it into a cascode
NMOS sink through CMOS transmission gates. A six-transistor Schmitt trigger flips at VH and VL, and a
split-path controller drives the four switch gates separately, so the charge and discharge paths
never conduct together. The period is

    T = (C + Cp) (VH - VL) (1/Ip + 1/In) + 4 t_d + 2 t_gap

where Cp is the timing node's own capacitance, t_d the delay from a threshold crossing to the path
turning off and t_gap the controller's gap. Both channels carry the same Cp, t_d and t_gap, so the
ratio departs from Cs / Cr only through these offsets, which the specification's 1% limit covers at
every corner.

## Block diagram

```
            en                        run_ref  run_sense
            |                            |        |
   +--------v--------+  vbp vbpc  +------v--------v--------------------------+
   |   tapir_bias    |----------->|                tapir_core                |
   | self-biased     |  vbn vbnc  |  x_ref:   mirror, switches, Schmitt      |--> osc_ref
   | cascode ref,    |----------->|           trigger, split-path control    |
   | start-up from   |            |  x_sense: the same, mirrored             |--> osc_sense
   | the en edge     |            +------+----------------------------+------+
   +-----------------+                   | cref                       | sense
                                       rppd                  padres of the sense pad cell
                                         | refpad                     | rppd
                              Cr: 2 x cap_cmim (13.0 pF)         pad -- 100 ohm -- Cs
                              + unbonded pad cell copy               (sensor, bench model)

   tapir_sequencer: clk 16 MHz, rst_n, start, n[7:0], osc_ref, osc_sense
        -> en, run_ref, run_sense, busy, done, error, count_ref[20:0], count_sense[20:0]
```

The leaf cells are drawn in xschem (pictures at the end). tapir_core, both channels, is drawn in
Magic. The bias, Cr and the routes to Cr and the sense pin stay outside the core.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.08 to 1.32 V |
| en | input | wakes the bias; low is power-down |
| run_ref, run_sense | input | runs one oscillator; at most one is high |
| sense | analog | sensor electrode; joined to padres of a bonded sg13g2_IOPadAnalog, whose pad carries the sensor (other plate at vssa) |
| refpad | analog | Cr's net; joined to the pad of a second sg13g2_IOPadAnalog, left unbonded, placed beside the sense pad, its padres open |
| osc_ref, osc_sense | output | oscillator outputs, low while idle |

The integrator places the two analog pad cells side by side in the pad ring, both on the chip's io
supply. The unbonded one is a matched copy of the bonded one: it puts the same pad capacitance and
leakage on Cr's net as the bonded cell puts on the sensor, and tapir_top puts an rppd equal to the
cell's secondary protection resistor in front of Cr, so the pad and its resistor cancel in the
ratio (see "Sense pad").

The analog IP's inputs are logic levels from the sequencer's supply vddd, a separate net at the same
voltage as vdda, so no level shifter is needed.

| Sequencer pin | Direction | Description |
|---|---|---|
| clk | input | 16 MHz clock |
| rst_n | input | asynchronous reset, released synchronously |
| start | input | a rising edge starts one conversion |
| n[7:0] | input | periods counted per channel, 1 to 255 |
| osc_ref, osc_sense | input | asynchronous, each through a two-flop synchroniser on each clock edge |
| en, run_ref, run_sense | output | to the analog IP |
| busy, done, error | output | status; done and error hold until the next start |
| count_ref[20:0], count_sense[20:0] | output | counts over n periods, in half clock cycles (32 a microsecond) |

## Operating conditions

| Condition | Range |
|---|---|
| supply vdda (and vddd) | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| sensor | 12 to 14 pF to vssa, on the bonded pad, behind 100 ohm of lead (see Lead resistance) |
| io supply of the two pad cells | 3.0 to 3.6 V |
| clock | 16 MHz |
| periods n | 1 to 255 (8 in the transistor benches, 64 in the model bench) |

The benches run at three corners: tt (1.20 V, 27 C), ss_cold (ss devices, worst-case passives,
1.08 V, -20 C) and ff_hot (ff devices, best-case passives, 1.32 V, 85 C).
The crossings of supply, temperature and passives against the transistors are in
doc/crossings.md. Every ratio, count, duty and start-up row holds at all four of them. The Schmitt
trigger's window follows the supply as well as Vth, and at ff with 1.08 V (0.304 V) and at ss with
1.32 V (0.455 V) it leaves the 0.33 to 0.45 V range of its design (window bench on the trigger's
schematic, in the CI run named under Electrical characteristics). This row,
trigger_window_supply, is open (see doc/failures.md).

## Sense pad and lead resistance

The sense pin reaches the sensor through a bonded sg13g2_IOPadAnalog, joined at its padres, and
Cr's net (refpad) carries an unbonded copy of the same cell, joined at its pad. tapir_top puts an
rppd equal to the cell's secondary protection resistor in front of Cr. Both capacitors then sit
behind one such resistor and beside one pad cell, so the pad's 0.25 to 0.26 pF and the resistor
cancel in the ratio, and what is left is Cpad (1/Cs - 1/Cr) with Cr at its corner value: up to
+0.35% at ss_cold and 12 pF, and -0.36% at ff_hot and 14 pF. Without the copy the pad alone would
put +2.1 to +2.4% on the ratio.

The lead between the pad and the sensor is not cancelled. The trigger sees the pin, not the
sensor's plate, so the node jumps by 2 I R_lead at each turn and every sense period shortens by
2 I R_lead / dV, about 0.09% per 100 ohm. The edge-time ratio error at tt (extracted core with both
pads; 100 ohm from the CI run named under Electrical characteristics, the others from `signoff sim
signoff/tapir.toml convert --corner tt --at cs=12p,14p --at lead=0,500,1000`, commit 5b80bcc,
2026-12-26, 08:04 to 08:21 UTC), signed:

| Lead | 12 pF | 14 pF |
|---|---|---|
| 0 ohm | +0.197% | -0.179% |
| 100 ohm | +0.113% | -0.264% |
| 500 ohm | -0.258% | -0.636% |
| 1000 ohm | -0.719% | -1.103% |

At tt the ratio error stays within the specification's 1% up to about 890 ohm of lead, and the
count ratio, which adds the quantisation at n = 8, up to about 770 ohm. At ff_hot, where 14 pF
already reads -0.40% at 100 ohm, the ratio error reaches 1% near 750 ohm (estimated from the same
slope, not run). A lead that is known can be taken out by the host as a factor of
(1 + 2 I R_lead / dV) on the ratio, or by the trim below. No series resistor on the Cr side is
fitted to cancel a nominal lead, because the lead varies with the board and such a resistor would
add its own error where the lead is short.

## Conversion sequence

A rising edge on start raises en and run_ref together, so the first charge of Cr overlaps the bias
start-up. The sequencer waits 320 cycles (20 us), then counts from the next rising edge of osc_ref
over the first half of n periods, on both clock edges (the odd period of an odd n goes to this
window). It then drops run_ref, raises run_sense, ignores the sense channel's first rising edge
(the end of the charge from 0 V) and counts n sense periods the same way. It then switches back to
the reference channel, again ignores its first rising edge and counts the remaining periods, which
add to count_ref. Both counts are latched, en and the run line fall, and done rises 32 cycles
later. The ratio is count_sense / count_ref. The two reference windows sit on either side of the
sense window, so a supply that drifts linearly during a conversion moves both counts alike and the
drift cancels in the ratio. At n = 1 there is only one reference window, and the drift then does
not cancel. A conversion at n = 8 takes about 125 us, and at n = 64 about 690 us.

![Conversion at tt](datasheet_timing.png)

The sequencer powers the IP down and raises error, with both counts at zero, when n is 0, when 4096
cycles pass without an oscillator edge (a shorted sensor, or a bias that never started), or when a
period is shorter than 16 cycles (an open sensor, whose node holds only Cp). A start while busy is
ignored. A low rst_n powers the IP down at once.

## Electrical characteristics

Every row of the sign-off configurations, with its limit and its worst figure at each corner (over
the sensor values and ramps that the row names). "extracted" means tapir_core extracted from its
layout by Magic (capacitance only), with tapir_bias, Cr, the kit buffers and the routes outside the
core from their schematics. "schematic" rows simulate one leaf cell from its schematic, "model"
rows run the real-number model in Icarus, and the agreement rows compare the model with the
extracted transistors. Rows without a limit print the model's parameters.

<!-- characteristics: written by doc/table.py -->
From the CI run of commit b19b764 on a clean clone (CI=true, empty HOME, 2026-12-26, 16:48 to 17:38 UTC, 8 cores), which ended SIGNOFF PASS for core and SIGNOFF OPEN for tapir, whose open items are trigger_window_supply and the three pad leakage rows of signoff/pending.

| Row | Description | Limit | Unit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|---|---|
| ratio_error | error of f_ref/f_sense against Cs/Cr, Cr at its corner value, before trim | at most 1 | % | 0.2643 | 0.6082 | 0.3959 | extracted core |
| ratio_sigma | mismatch sigma of f_ref/f_sense against Cs/Cr at 13 pF, before trim | at most 1 | % | 0.7905 | - | - | extracted core |
| duty_ref | duty cycle of the reference oscillator | 47 to 53 | % | 50.25 | 50.38 | 50.35 | extracted core |
| duty_sense | duty cycle of the sense oscillator | 47 to 53 | % | 50.22 to 50.28 | 50.39 to 50.43 | 50.26 to 50.34 | extracted core |
| startup | time from enable to the first period within 1% of its settled value (ramp 0: supply settled; 1u: supply ramped in 1 us) | at most 20 | us | 10.37 | 10.62 | 9.594 | extracted core |
| supply_ratio | change in f_ref/f_sense over a 1.08 to 1.32 V supply | at most 0.2 | % | 0.05082 | - | - | extracted core |
| active_current | analog supply current, one oscillator running at 13 pF | at most 25 | uA | 15.36 | - | - | extracted core |
| powerdown_current | analog supply current in power-down | at most 200 | nA | - | - | 92.87 | extracted core |
| jitter | period jitter, an estimate from .noise | at most 0.05 | % | 0.07088 | 0.1422 | 0.0555 | schematic cells (trigger, mirrors, bias), period and slopes from the extracted core |
| model_agreement | model against transistors on f_ref/f_sense | at most 0.3 | % | 0.01828 | 0.05048 | 0.02066 | model against the extracted core |
| function_typical | conversion: count ratio against Cs/Cr, typical corner | at most 1 | % | 0.3079 | - | - | extracted core and sequencer RTL |
| function | conversion: count ratio against Cs/Cr, every corner | at most 1 | % | 0.3079 | 0.7028 | 0.4318 | extracted core and sequencer RTL |
| bias_startup | time from enable to the reference current within 1% of its settled value | at most 10 | us | 2.75 | 3.05 | 2.9 | extracted core |
| sequencer_bench | sequencer self-checking bench over the model (N = 64; 12, 13, 14 pF) and reset test: failed checks | at most 0 |  | 0 | - | - | model and sequencer RTL |
| sequencer_unknowns | outputs unknown after reset in the Icarus reset test | at most 0 |  | 0 | - | - | sequencer RTL |
| flow_setup_slack | worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | ns | 30.07 | - | - | routed sequencer |
| flow_hold_slack | worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | ns | 0.1107 | - | - | routed sequencer |
| flow_violations | routing violations of the sequencer's layout | at most 0 |  | 0 | - | - | routed sequencer |
| bias_loop_gain | gain of the self-biased loop at its operating point | at most 0.9 |  | 0.2533 | 0.2062 | 0.3499 | schematic (tapir_bias) |
| bias_startup_current | current in the start-up path once the bias has settled | at most 1 | nA | 2.244e-07 | 1.126e-11 | 0.0007735 | schematic (tapir_bias) |
| bias_wake | time from en to the branch current within 1% of its settled value, tapir_bias alone with its two mirrors, supply settled | at most 10 | us | 2.539 | 2.495 | 2.78 | schematic (tapir_bias) |
| splitpath_gap_min | smallest gap between conduction of the charge and discharge paths, both edges, all four gates | at least 2 | ns | 3.47 | 3.91 | 3.44 | schematic (split-path controller) |
| splitpath_gap_max | largest gap between conduction of the charge and discharge paths, both edges | at most 10 | ns | 3.84 | 4.3 | 3.77 | schematic (split-path controller) |
| convert_gap | smallest gap between conduction of the two paths in the whole IP, both channels, both edges, all four gates | at least 2 | ns | 4.59 | 5.383 | 4.403 | extracted core |
| startup_logic_ramp | start-up time with vdda and the logic supply ramped together in 1 us, en rising with the logic supply | at most 20 | us | 10.36 | 10.6 | 9.579 | extracted core |
| bias_startup_logic_ramp | bias settling time with vdda and the logic supply ramped together in 1 us | at most 10 | us | 2.75 | 3.05 | 2.9 | extracted core |
| trigger_window | static window VH - VL of the Schmitt trigger with its real load | 0.33 to 0.45 | V | 0.383 | 0.369 | 0.3725 | schematic (Schmitt trigger) |
| trigger_window_supply | static window VH - VL of the Schmitt trigger with its real load, at both ends of the supply range | 0.33 to 0.45 | V | 0.345 to 0.4195 | 0.369 to 0.4555 | 0.3045 to 0.3725 | schematic (Schmitt trigger) |
| trigger_low_headroom | static lower threshold VL, above the NMOS sink's headroom | at least 0.28 | V | 0.3998 | 0.3353 | 0.4778 | schematic (Schmitt trigger) |
| trigger_high_headroom | vdda - VH, above the PMOS source's headroom | at least 0.28 | V | 0.4173 | 0.3758 | 0.4698 | schematic (Schmitt trigger) |
| offset_vh | static upper threshold of the Schmitt trigger with its real load | none (printed) | V | 0.7827 | 0.7042 | 0.8502 | schematic (Schmitt trigger) |
| offset_vl | static lower threshold of the Schmitt trigger with its real load | none (printed) | V | 0.3998 | 0.3353 | 0.4778 | schematic (Schmitt trigger) |
| offset_ip | charge current at mid-window, from the ramps on 10 and 16 pF | none (printed) | uA | 1.988 | 2.117 | 1.781 | extracted core |
| offset_in | discharge current at mid-window, from the ramps on 10 and 16 pF | none (printed) | uA | 2.011 | 2.121 | 1.801 | extracted core |
| offset_cp_up | timing-node capacitance on the charge ramp less the pad's, from the ramps on 10 and 16 pF | none (printed) | fF | 198.6 | 150.4 | 217.5 | extracted core |
| offset_cp_down | timing-node capacitance on the discharge ramp less the pad's, from the ramps on 10 and 16 pF | none (printed) | fF | 292 | 238.2 | 334.9 | extracted core |
| offset_c_pad | capacitance of the sense pin's pad at mid-window, by AC, 0 without a pad | none (printed) | fF | 259.2 | 263.9 | 254.4 | schematic (pad equivalent of kit devices) |
| offset_td_rise_10p | delay from the node crossing VH to the charge path off, at the slope of 10 pF | none (printed) | ns | 48.82 | 89.05 | 48.19 | extracted core |
| offset_td_fall_10p | delay from the node crossing VL to the discharge path off, at the slope of 10 pF | none (printed) | ns | 47.45 | 55.73 | 53.27 | extracted core |
| offset_td_rise_16p | delay from the node crossing VH to the charge path off, at the slope of 16 pF | none (printed) | ns | 57.07 | 111.6 | 56.27 | extracted core |
| offset_td_fall_16p | delay from the node crossing VL to the discharge path off, at the slope of 16 pF | none (printed) | ns | 55.42 | 64.93 | 62.51 | extracted core |
| offset_gap_high_10p | gap from the charge path off to the discharge path on, on 10 pF | none (printed) | ns | 4.793 | 5.509 | 4.615 | extracted core |
| offset_gap_low_10p | gap from the discharge path off to the charge path on, on 10 pF | none (printed) | ns | 4.59 | 5.384 | 4.403 | extracted core |
| offset_gap_high_16p | gap from the charge path off to the discharge path on, on 16 pF | none (printed) | ns | 4.793 | 5.509 | 4.615 | extracted core |
| offset_gap_low_16p | gap from the discharge path off to the charge path on, on 16 pF | none (printed) | ns | 4.59 | 5.384 | 4.403 | extracted core |
| offset_step_high_10p | step of the capacitor along its new ramp at the turn after VH, on 10 pF | none (printed) | mV | 17.32 | 14.65 | 20.4 | extracted core |
| offset_step_low_10p | step of the capacitor along its new ramp at the turn after VL, on 10 pF | none (printed) | mV | 23.69 | 19.21 | 26.61 | extracted core |
| offset_step_high_16p | step of the capacitor along its new ramp at the turn after VH, on 16 pF | none (printed) | mV | 10.77 | 9.113 | 12.92 | extracted core |
| offset_step_low_16p | step of the capacitor along its new ramp at the turn after VL, on 16 pF | none (printed) | mV | 15.23 | 12.89 | 16.93 | extracted core |
| offset_dump_high_10p | charge behind the step at the turn after VH, on 10 pF | none (printed) | fC | 182.7 | 153.8 | 216.1 | extracted core |
| offset_dump_low_10p | charge behind the step at the turn after VL, on 10 pF | none (printed) | fC | 247.8 | 200 | 278.6 | extracted core |
| offset_dump_high_16p | charge behind the step at the turn after VH, on 16 pF | none (printed) | fC | 178.3 | 150.4 | 214.4 | extracted core |
| offset_dump_low_16p | charge behind the step at the turn after VL, on 16 pF | none (printed) | fC | 250.7 | 211.6 | 278.9 | extracted core |
| offset_td_rise_limit | delay from the node crossing VH to the charge path off, the longer of the slopes of 12 pF and Cr (edge-time deck) | at most 107.2 | ns | - | 105 | - | extracted core |
| offset_td_fall_limit | delay from the node crossing VL to the discharge path off, the longer of the slopes of 12 pF and Cr (edge-time deck) | at most 63.8 | ns | - | 62.53 | - | extracted core |
| pad_capacitance_03 | capacitance of the pad equivalent against the analog pad cell at 0.3 V on the pad, absolute difference | at most 3 | % | 0.3027 | 0.09406 | 0.464 | schematic (pad cell copy and its equivalent) |
| pad_capacitance_06 | capacitance of the pad equivalent against the analog pad cell at 0.6 V on the pad, absolute difference | at most 3 | % | 0.1214 | 0.265 | 0.06556 | schematic (pad cell copy and its equivalent) |
| pad_capacitance_09 | capacitance of the pad equivalent against the analog pad cell at 0.9 V on the pad, absolute difference | at most 3 | % | 0.4355 | 0.5338 | 0.451 | schematic (pad cell copy and its equivalent) |
| pad_leakage_03 | leakage of the pad equivalent against the analog pad cell at 0.3 V on the pad, absolute difference | at most 3 | % | 165.6 | 1143 | 22.31 | schematic (pad cell copy and its equivalent) |
| pad_leakage_06 | leakage of the pad equivalent against the analog pad cell at 0.6 V on the pad, absolute difference | at most 3 | % | 127.5 | 231.8 | 41.17 | schematic (pad cell copy and its equivalent) |
| pad_leakage_09 | leakage of the pad equivalent against the analog pad cell at 0.9 V on the pad, absolute difference | at most 3 | % | 115 | 154.8 | 82.32 | schematic (pad cell copy and its equivalent) |
| drift_ratio | change of the edge-time ratio over the counted windows (2 + 4 + 2 periods) with vdda drifting down 10 mV across them | at most 0.05 | % | 0.0117 | - | - | extracted core |
| drift_count | change of the count ratio, from the same edges on a 16 MHz clock's both edges, under the same drift; two conversions' quantisation is about 0.08% rms | none (printed) | % | 0.1513 | - | - | extracted core |
| drift_step_ratio | change of the edge-time ratio with vdda stepping down 5 mV as the sense window starts | none (printed) | % | -0.1878 | - | - | extracted core |
| drift_step_count | change of the count ratio under the same step | none (printed) | % | -0.1534 | - | - | extracted core |
| channel_match | period ratio of the two channels on equal 13 pF loads behind equal routes, from 1 | at most 0.1 | % | 9.865e-05 | 0.003899 | 0.005425 | extracted core alone |
<!-- end of characteristics -->

## Count ratio, frequency and supply current

![Count ratio against Cs/Cr](datasheet_ratio.png)

![Frequency over the corners](datasheet_frequency.png)

![Start-up](datasheet_startup.png)

![Supply current](datasheet_current.png)

## Model

The real-number model (model/tapir_model.sv) runs the bias start-up and both oscillators as their
equations around the sequencer's own RTL. Each half period is the ramp from the node's turning level
to the next threshold at I / (C + C_pad + Cp), plus the loop delay t_d at that ramp's slope
(interpolated as slope to the power -1/3 between the two measured slopes), plus the gap, less the
step that the reconnected mirror output's charge gives. The sensor's lead resistance moves both
thresholds by I R_lead. C_pad is the pad's capacitance at mid-window, which the model adds to Cr and
to the sensor alike, because the sense pin's pad has a matched copy on the Cr net.

The agreement bench measures every parameter at each corner on the extracted core with the offset
deck (benches/offset.sp, run by the bench itself). The deck runs the sense channel on 10 and
16 pF, loads that no agreement row names and that lie at least 1.5 pF from 12 and 14 pF and from Cr
at every corner, each behind its pad, and an AC analysis reads the pad's capacitance on a copy of
the pad alone. The bench writes a parameter file, runs the model in Icarus and compares its ratio
with the transistors' edge-time ratio from its own deck (benches/agreement.sp, the reference
channel on Cr and the sense channel on the sensor, each on its own bias, with both pads, two periods
a channel). The delay, step and dump of 12 pF, 14 pF and Cr are interpolated between the two fit
loads, so the comparison is made at loads that the fit never saw. The files model/tapir_tt.params,
tapir_ss_cold.params and tapir_ff_hot.params were copied from the bench's runs at 12 pF, and their
first lines name the run.

<!-- agreement: written by doc/table.py -->
From the CI run of commit b19b764 on a clean clone (CI=true, empty HOME, 2026-12-26, 16:48 to 17:38 UTC, 8 cores), which ended SIGNOFF PASS for core and SIGNOFF OPEN for tapir, whose open items are trigger_window_supply and the three pad leakage rows of signoff/pending.

| Corner | Cs | model f_ref/f_sense | transistors f_ref/f_sense | difference (limit 0.3%) |
|---|---|---|---|---|
| tt | 12 pF | 0.923267 | 0.923436 | 0.018% |
| tt | 14 pF | 1.0731 | 1.0732 | 0.009% |
| ss_cold | 12 pF | 0.843845 | 0.84391 | 0.008% |
| ss_cold | 14 pF | 0.978315 | 0.977821 | 0.050% |
| ff_hot | 12 pF | 1.023 | 1.02317 | 0.017% |
| ff_hot | 14 pF | 1.19023 | 1.19048 | 0.021% |
<!-- end of agreement -->

The model's periods come within 40 ns of the transistors' (5181 against 5150 ns for the reference
channel at tt), although the loop delay alone is 4 x 50 to 110 ns of each period, because the model
counts each delay twice and takes the dumped charge off the next ramp. Most of that difference is
the rppd in front of each capacitor, which the model leaves out because it acts alike on both
channels.

`make linearity` sweeps the model over 21 sensor values from 12 to 14 pF at each corner
(8 s, also run by `make check`). The largest departure of the model's f_ref/f_sense from the
straight line through the end points is printed by it, and it is a model figure. The transistors'
own figure comes from the convert runs of a sign-off run (`make linearity-transistors`, also run by
`make check`), as the departure of the edge-time ratio at 13 pF from the line through its values at
12 and 14 pF. Since Cs/Cr is itself a line in Cs, this is also the departure of the ratio error from
a straight line, and it is what a two-point trim leaves. The periods are printed to six digits, so
the departure is good to about 0.0003%.

<!-- linearity: written by doc/table.py -->
From the CI run of commit b19b764 on a clean clone (CI=true, empty HOME, 2026-12-26, 16:48 to 17:38 UTC, 8 cores), which ended SIGNOFF PASS for core and SIGNOFF OPEN for tapir, whose open items are trigger_window_supply and the three pad leakage rows of signoff/pending.

| Corner | ratio error at 12 / 13 / 14 pF | departure at 13 pF |
|---|---|---|
| tt | +0.1126 / -0.0867 / -0.2644% | +0.0037% |
| ss_cold | +0.6082 / +0.2746 / -0.0150% | +0.0019% |
| ff_hot | -0.1267 / -0.2695 / -0.3959% | +0.0022% |
<!-- end of linearity -->

## Sequencer

The sequencer's self-checking testbench (tests/rtl/tapir_sequencer_model_tb.sv) runs the RTL
around the model with the tt parameters, a 16 MHz clock and n = 64. Every count must equal the
number of half clock cycles in n of the model's periods, within one count for each window that
adds to it (two for count_ref), and the windows must run in the order reference, sense, reference.

<!-- sequencer: written by doc/table.py -->
From the CI run of commit b19b764 on a clean clone (CI=true, empty HOME, 2026-12-26, 16:48 to 17:38 UTC, 8 cores), which ended SIGNOFF PASS for core and SIGNOFF OPEN for tapir, whose open items are trigger_window_supply and the three pad leakage rows of signoff/pending.

| Case | Count | Expected | Result |
|---|---|---|---|
| 12 pF | count_ref | 10611.58 | 10612 |
| 12 pF | count_sense | 9797.32 | 9797 |
| 13 pF | count_ref | 10611.58 | 10612 |
| 13 pF | count_sense | 10592.56 | 10592 |
| 14 pF | count_ref | 10611.58 | 10612 |
| 14 pF | count_sense | 11387.26 | 11387 |
| start while busy | count_ref | 10611.58 | 10612 |
| start while busy | count_sense | 10592.56 | 10592 |
| start after done | count_ref | 10611.58 | 10612 |
| start after done | count_sense | 9797.32 | 9797 |
| after reset | count_ref | 10611.58 | 10612 |
| after reset | count_sense | 11387.26 | 11387 |

49 checks, 0 failed.
<!-- end of sequencer -->

The same bench checks the cases below, each with its expected outcome, and a reset test in Icarus
requires every output to be known after reset (sequencer_unknowns).

| Case | Expected |
|---|---|
| n = 0 | error, no counting |
| open sensor (only Cp) | error from the minimum-period check |
| shorted sensor (no edge) | error after the 4096-cycle timeout |
| start while busy | ignored, counts of the running conversion |
| start in the cycle after done | a new conversion with the right counts |
| one-cycle reset mid-conversion, then start | outputs at their reset values, then the right counts |

The sequencer goes through the kit's stock OpenROAD flow on sg13g2_stdcell at 16 MHz with the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries and a 5% derate (doc/sequencer_flow.md). The
worst setup path is the half-cycle path from the falling-edge synchronisers.

<!-- flow: written by doc/table.py -->
From the CI run of commit b19b764 on a clean clone (CI=true, empty HOME, 2026-12-26, 16:48 to 17:38 UTC, 8 cores), which ended SIGNOFF PASS for core and SIGNOFF OPEN for tapir, whose open items are trigger_window_supply and the three pad leakage rows of signoff/pending.

| Figure | Slow corner | Fast corner |
|---|---|---|
| setup slack | 30.07 ns | 30.65 ns |
| hold slack | 0.334 ns | 0.111 ns |

1354 cells (21092 um2) on a 215 x 215 um die, 0 routing violations, 367 CPU seconds for the flow.
<!-- end of flow -->

![Routed sequencer](sequencer_layout.png)

## Layout

![tapir_core layout](tapir_core_layout.png)

tapir_core is 120 x 100 um (12000 um2) in Metal1 to Metal3. The mirror output devices of both
channels are interleaved common-centroid in the middle, and each channel's cascodes, switch, Schmitt
trigger and controller are mirror images about the centre line (doc/layout.md). Cr is two cap_cmim
of 65.8 x 65.8 um outside the core.

| Pin | Layer | Place |
|---|---|---|
| vdda, vbp, vbpc, vbnc, vbn, vssa | Metal3 | top edge, centre |
| cref, sense | Metal3 | left and right edges, mirrored |
| run_ref, run_sense, osc_ref, osc_sense | Metal2 | bottom edge, mirrored about the centre line |

The route from cref to Cr and from sense to the sensor's pad must be alike in length, layer and
neighbours (about 40 fF each in the benches), because any difference adds to the ratio as a
capacitance. 13 fF of difference is 0.1% of ratio error.

## Using the ratio

The count ratio is

    R = count_sense / count_ref = (Cs + C_off) / (Cr + C_off) (1 + e)

where C_off is the common offset capacitance of the two channels (Cp and the loop delays, a fraction
of a picofarad) and e the channels' mismatch (sigma about 0.7% from part to part). Both are fixed
for a part at a given supply and temperature, so R is a straight line in Cs, and the model puts its
departure from a straight line over 12 to 14 pF below 0.01% at every corner.

- One-point trim: at one known pressure the part reads R0, and the sensor's nominal capacitance
  there is C0. Store k = C0 / R0 and report Cs = k R. This removes the mismatch and the error of Cr,
  and leaves the offset term, which is under 0.3% of Cs over the range.
- Two-point trim: read R1 and R2 at two known pressures P1 and P2 against a calibrated sensor, and
  report P = P1 + (P2 - P1) (R - R1) / (R2 - R1). Gain and offset of both the IP and the sensor
  are removed, and what remains is the IP's nonlinearity (under 0.01%) and the counts' quantisation,
  1 / count_ref + 1 / count_sense (about 0.02% at n = 64).

For example, with n = 64 at tt a 13 pF sensor reads about 10380 counts on each channel. A change of
0.1 pF then moves count_sense by about 80 counts.

## Jitter estimate

The period jitter is an estimate from .noise, since ngspice has no periodic noise analysis and its
devices are silent in a transient. The jitter bench (benches/jitter.sp) takes three parts.

- Timing current: the noise density of each mirror output at the oscillation frequency, with its
  output held at mid-window, integrated over its ramp as white noise.
- Threshold noise: the Schmitt trigger's input-referred spectrum from 1 kHz to 1 GHz, solved a
  few millivolts short of each trip with the controller's input inverter as its load (schematic
  cells). The spectrum, which ngspice writes at 20 points a decade, is put on a uniform grid of
  1 / (40 T) before it is weighted, so the correlation term below does not alias. The trigger
  decides over the time from the node's crossing to the channel's output edge (about 50 ns at tt
  and 100 ns at VH at ss_cold, measured in the same deck), so the spectrum is weighted by a box-car
  average over that time, a noise bandwidth of 1 / (2 t_decide). Above that bandwidth the
  input-referred density only reflects the falling gain, and the earlier estimate, which
  integrated it to 1 GHz, counted it.
- Turning levels: a threshold noise sample moves the level at which the node turns, so it
  lengthens the ramp before the turn and the ramp after it. A period between rising edges holds the
  two VH samples at its ends once each, added with their correlation one period apart, and the VL
  sample in its middle twice. The period between falling edges is the mirror case, and the larger
  of the two is taken.

<!-- jitter: written by doc/table.py -->
From the CI run of commit b19b764 on a clean clone (CI=true, empty HOME, 2026-12-26, 16:48 to 17:38 UTC, 8 cores), which ended SIGNOFF PASS for core and SIGNOFF OPEN for tapir, whose open items are trigger_window_supply and the three pad leakage rows of signoff/pending.

| Corner | trigger noise at VH / VL | threshold term, rising / falling periods | timing current | period jitter |
|---|---|---|---|---|
| tt | 236 / 120 uV | 2.74 / 3.35 ns | 1.44 ns | 3.65 ns (0.071%) |
| ss_cold | 512 / 209 uV | 5.80 / 7.40 ns | 1.28 ns | 7.51 ns (0.142%) |
| ff_hot | 138 / 101 uV | 1.87 / 2.09 ns | 1.84 ns | 2.78 ns (0.056%) |
<!-- end of jitter -->

The specification's stretch limit of 0.05% rms is missed at every corner. The trigger's slow
regeneration, which also sets the loop delay, sets the jitter. A count over n periods averages the
part that is white, so at n = 64 the worst corner's estimate adds about 0.14% x sqrt(2 / 64) =
0.025% rms to the count ratio, about as much as the count quantisation.

## Schematics

![tapir_bias](schematics/tapir_bias.png)

![tapir_mirror](schematics/tapir_mirror.png)

![tapir_switch](schematics/tapir_switch.png)

![tapir_schmitt](schematics/tapir_schmitt.png)

![tapir_splitpath](schematics/tapir_splitpath.png)
