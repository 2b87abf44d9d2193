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
                                   Cr: 2 x cap_cmim            sense pin -- 100 ohm -- Cs
                                   (13.0 pF at typical)                 (sensor)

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
| sense | analog | sensor electrode; the sensor's other plate is at vssa |
| osc_ref, osc_sense | output | oscillator outputs, low while idle |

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
| sensor | 12 to 14 pF to vssa, behind up to 100 ohm of lead |
| clock | 16 MHz |
| periods n | 1 to 255 (8 in the transistor benches, 64 in the model bench) |

The benches run at three corners: tt (1.20 V, 27 C), ss_cold (ss devices, worst-case passives,
1.08 V, -20 C) and ff_hot (ff devices, best-case passives, 1.32 V, 85 C).
The crossings of supply, temperature and passives against the transistors are in
doc/crossings.md.

## Conversion sequence

A rising edge on start raises en and run_ref together, so the first charge of Cr overlaps the bias
start-up. The sequencer waits 320 cycles (20 us), then counts from the next rising edge of osc_ref
over n periods, on both clock edges. It then drops run_ref, raises run_sense, ignores the sense
channel's first rising edge (the end of the charge from 0 V) and counts n sense periods the same
way. Both counts are latched, en and run_sense fall, and done rises 32 cycles later. The ratio is
count_sense / count_ref. A conversion at n = 8 takes about 115 us, and at n = 64 about 680 us.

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
<!-- end of characteristics -->

## Count ratio, frequency and supply current

![Count ratio against Cs/Cr](datasheet_ratio.png)

![Frequency over the corners](datasheet_frequency.png)

![Start-up](datasheet_startup.png)

![Supply current](datasheet_current.png)

## Model

The real-number model (model/tapir_model.sv) runs the bias start-up and both oscillators as their
equations around the sequencer's own RTL. Each half period is the ramp from the node's turning level
to the next threshold at I / (C + Cp), plus the loop delay t_d at that ramp's slope (interpolated
as slope to the power -1/3 between the two measured slopes), plus the gap, less the step that the
reconnected mirror output's charge gives. The sensor's lead resistance moves both thresholds by
I R_lead. The agreement bench measures every parameter at each corner on the extracted core
(benches/offset.sp, run by the bench itself), writes them to a parameter file, runs the model in
Icarus and compares its ratio with the transistors' edge-time ratio from its own deck
(benches/agreement.sp, both channels on their own bias, two periods a channel). The files
model/tapir_tt.params, tapir_ss_cold.params and tapir_ff_hot.params are those runs' files at 12 pF.

AGREEMENT_TABLE

LINEARITY_TEXT

## Sequencer

SEQUENCER_TEXT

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
  few millivolts short of each trip with the controller's input inverter as its load. The trigger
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

JITTER_RESULT

## Schematics

![tapir_bias](schematics/tapir_bias.png)

![tapir_mirror](schematics/tapir_mirror.png)

![tapir_switch](schematics/tapir_switch.png)

![tapir_schmitt](schematics/tapir_schmitt.png)

![tapir_splitpath](schematics/tapir_splitpath.png)
