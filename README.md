# tapir

tapir is a capacitance-to-frequency converter for a wearable health patch that reads a MEMS
capacitive pressure sensor. Two matched relaxation oscillators, one on the sensor Cs and one on an
on-chip 13 pF cap_cmim reference Cr, run one after the other from one self-biased cascode current
reference. A SystemVerilog sequencer counts a 16 MHz clock over n periods of each, so the count ratio
follows Cs/Cr while the absolute current, the Schmitt thresholds and the clock drop out. The IP is
built on IHP SG13G2 with sg13_lv devices, for a 1.08 to 1.32 V supply over -20 to 85 C.

```
            en                        run_ref  run_sense
            |                            |        |
   +--------v--------+  vbp vbpc  +------v--------v--------------------------+
   |   tapir_bias    |----------->|                tapir_core                |
   | self-biased     |  vbn vbnc  |  x_ref:   mirror, switches, Schmitt      |--> osc_ref
   | cascode ref,    |----------->|           trigger, split-path control    |
   | start-up from   |            |  x_sense: the same                       |--> osc_sense
   | the en edge     |            +------+----------------------------+------+
   +-----------------+                   | cref                       | sense
                                       rppd                  padres of the sense pad cell
                                         | refpad                     | rppd
                              Cr: 2 x cap_cmim (13.0 pF)         pad -- 100 ohm -- Cs
                              + unbonded pad cell copy               (sensor, bench model)

   tapir_sequencer (SystemVerilog): clk 16 MHz, start, n[7:0], osc_ref, osc_sense
        -> en, run_ref, run_sense, busy, done, error, count_ref, count_sense
```

Each channel charges its timing node from a cascode PMOS source and discharges it into a cascode
NMOS sink through CMOS transmission gates. A six-transistor Schmitt trigger flips at VH and VL, and
the split-path controller turns the two paths' four gates on and off separately: on each edge the
path that is on opens at once, and the other closes after a gap of a few nanoseconds, so the charge
and discharge currents never flow together. The period is

    T = (C + Cp) dV (1/Ip + 1/In) + 4 t_d + 2 t_gap,   dV = VH - VL

so T_sense / T_ref equals Cs/Cr up to the node capacitance Cp and the loop delays, which act alike
in both channels. An idle channel holds its node at vssa through a reset NMOS, so the Schmitt trigger
draws nothing in power-down.

## Results

The datasheet (doc/datasheet.md) gives every row at every corner, the plots, the model, the
sequencer and how to use the ratio. The figures below come from the CI run on a clean clone of
commit b19b764 (`CI=true HOME=$(mktemp -d) bash .ci/run`, 2026-12-26, 16:48 to 17:38 UTC, 8
cores), which ended `SIGNOFF PASS` for signoff/core.toml and `SIGNOFF OPEN` for
signoff/tapir.toml, whose open items are the row trigger_window_supply and the three pad leakage
rows (see Status). That commit has both pad cells, the rppd in front of Cr and the split count
order in every whole-IP bench.
Every bench of signoff/tapir.toml that runs the whole IP simulates
tapir_core as extracted from its layout (capacitance only) with tapir_bias, Cr, the kit buffers and
the routes outside the core from their schematics with estimated wire loads, marked "extracted
core". The split-path, bias and window benches run their own cell's schematic. The worst value
over the corners and points that each row names is given.

| Row | Limit | Figure | Where | Netlist |
|---|---|---|---|---|
| ratio error against Cs/Cr (ratio_error) | at most 1% | 0.608% | ss_cold, 12 pF | extracted core |
| mismatch sigma of the ratio, 30 seeds (ratio_sigma) | at most 1% | 0.791% | tt, 13 pF | extracted core |
| duty cycle, reference (duty_ref) | 47 to 53% | 50.25 to 50.38% | every corner | extracted core |
| duty cycle, sense (duty_sense) | 47 to 53% | 50.22 to 50.43% | every corner | extracted core |
| start-up to the first good period (startup) | at most 20 us | 10.62 us | ss_cold, settled supply | extracted core |
| ratio change over 1.08 to 1.32 V (supply_ratio) | at most 0.2% | 0.051% | tt, 14 pF | extracted core |
| supply current, one oscillator (active_current) | at most 25 uA | 15.4 uA | tt | extracted core |
| power-down current (powerdown_current) | at most 200 nA | 92.9 nA | ff_hot | extracted core |
| period jitter, estimate from .noise (stretch) | at most 0.05% | 0.142%, missed | ss_cold | schematic cells, period and slopes from the extracted core |
| model against transistors on f_ref/f_sense (model_agreement) | at most 0.3% | 0.050% | ss_cold, 14 pF | model against extracted core |
| count ratio error, typical (function_typical) | at most 1% | 0.308% | tt, 14 pF | extracted core |
| count ratio error, every corner (function) | at most 1% | 0.703% | ss_cold, 12 pF | extracted core |
| bias settling (bias_startup) | at most 10 us | 3.05 us | ss_cold, ramped supply | extracted core |
| sequencer bench over the model, failed checks (sequencer_bench) | 0 | 0 of 49 | n = 64 | model and RTL |
| unknown outputs after reset (sequencer_unknowns) | 0 | 0 | | RTL |
| setup slack of the routed sequencer (flow_setup_slack) | at least 0 | 30.07 ns | slow | routed logic |
| hold slack of the routed sequencer (flow_hold_slack) | at least 0 | 0.111 ns | fast | routed logic |
| routing violations of the sequencer (flow_violations) | 0 | 0 | | routed logic |
| start-up with the logic supply ramping too | at most 20 us | 10.60 us | ss_cold | extracted core |
| bias settling with the logic supply ramping too | at most 10 us | 3.05 us | ss_cold | extracted core |
| bias loop gain at its operating point | at most 0.9 | 0.350 | ff_hot | schematic |
| start-up path current once settled | at most 1 nA | 0.0008 nA | ff_hot | schematic |
| bias settling, tapir_bias alone (bias_wake) | at most 10 us | 2.78 us | ff_hot | schematic |
| smallest gap between the two paths, split-path bench | at least 2 ns | 3.44 ns | ff_hot | schematic |
| largest gap between the two paths, split-path bench | at most 10 ns | 4.30 ns | ss_cold | schematic |
| smallest gap between the two paths, whole IP (convert_gap) | at least 2 ns | 4.40 ns | ff_hot | extracted core |
| Schmitt window VH - VL (trigger_window) | 0.33 to 0.45 V | 0.369 to 0.383 V | every corner | schematic |
| Schmitt window at 1.08 and 1.32 V (trigger_window_supply) | 0.33 to 0.45 V | 0.304 to 0.455 V, missed (out of reach, pending) | ff_hot at 1.08 V, ss_cold at 1.32 V | schematic |
| VL above the sink's headroom (trigger_low_headroom) | at least 0.28 V | 0.335 V | ss_cold | schematic |
| vdda - VH above the source's headroom (trigger_high_headroom) | at least 0.28 V | 0.376 V | ss_cold | schematic |
| loop delay at VH, ss_cold (offset_td_rise_limit) | at most 107.2 ns | 105.0 ns | Cr slope | extracted core |
| loop delay at VL, ss_cold (offset_td_fall_limit) | at most 63.8 ns | 62.5 ns | Cr slope | extracted core |
| pad equivalent against the pad cell, capacitance at 0.3, 0.6, 0.9 V | at most 3% | 0.534% | ss_cold, 0.9 V | schematic |
| pad equivalent against the pad cell, leakage at 0.3, 0.6, 0.9 V | at most 3% | 1143%, missed (out of reach, pending) | ss_cold, 0.3 V | schematic |
| edge-time ratio change under a 10 mV drift (drift_ratio) | at most 0.05% | 0.012% | tt, 13 pF | extracted core |
| channels' period ratio on equal loads (core.toml, channel_match) | at most 0.1% | 0.0054% | ff_hot | extracted core |

In that run signoff/core.toml ended `SIGNOFF PASS`: the kit's DRC has no violation, LVS matches
102 devices and 12 ports, the core is 120 x 100 um (12000 um2), and the planted layout fault is
caught by LVS. signoff/tapir.toml ended `SIGNOFF OPEN`: 34 of its 38 spec items met, the open ones
being trigger_window_supply and pad_leakage_03, _06 and _09, and all three of its planted faults
caught (bias_wake 19 us against 10, trigger_window 0.588 V against 0.45, sequencer_bench 12 failed
checks against 0).

The two loop-delay rows hold the delay at ss_cold at the first circuit's figures, which were taken
on the schematic with 2 fF estimated loads on every controller line. The core as first drawn loaded
the trigger's output with 18.1 fF of wire and missed both bars (118.5 and 67.0 ns). The controller's
input inverter now sits in the trigger's slot, so the trigger drives 7.4 fF and the inverter the
long line. The rows read the agreement bench's edge-time deck, which runs the channels on 12 pF and
on Cr, the slopes at which the bars were set, and take the longer delay of the two. In the run above
that is Cr's, 105.0 and 62.5 ns on the extracted core, met with 2.2 and 1.3 ns to spare
(doc/failures.md, doc/layout.md). The offset deck's fit loads are not held to the bars: at ss_cold
its 16 pF ramp is slower than Cr's and gives 111.6 and 64.9 ns in the same run.
The ratio_sigma figure is a fresh draw: which device a seed's draws land on follows the order of the
devices in the netlist, and the drawing changed it. 100 seeds on this core give 0.636% (see
Mismatch).

The agreement bench runs the offset deck for the model's parameters at each corner. The deck runs
the sense channel of two copies of the IP, each on its own bias, on sensors of 10 and 16 pF. Both
loads lie at least 1.5 pF from the agreement rows' 12 and 14 pF and from Cr at every corner (11.71
to 14.31 pF), and the model's delay, step and dump laws interpolate between them for 12 pF, 14 pF
and Cr. So model_agreement holds the model to the transistors at loads that the fit never saw. The
figures below come from `signoff sim signoff/tapir.toml agreement --corner CORNER --at cs=12p`
(extracted core, commit 08a73af, 2026-12-26, 04:13 to 04:26 UTC), which also wrote the committed
parameter files:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VH / VL | 0.783 / 0.400 V | 0.704 / 0.335 V | 0.850 / 0.478 V |
| Ip / In at mid-window | 1.989 / 2.010 uA | 2.117 / 2.120 uA | 1.779 / 1.801 uA |
| Cp on the charge / discharge ramp, pad left out | 202 / 288 fF | 151 / 233 fF | 218 / 328 fF |
| pad capacitance at mid-window (no pad in the decks yet) | 0 | 0 | 0 |
| t_d at VH, 10 / 16 pF | 48.3 / 56.5 ns | 88.0 / 110.6 ns | 47.6 / 55.7 ns |
| t_d at VL, 10 / 16 pF | 46.8 / 54.8 ns | 54.9 / 64.5 ns | 52.3 / 61.6 ns |
| t_gap after VH / VL, both loads | 4.79 / 4.59 ns | 5.51 / 5.38 ns | 4.61 / 4.40 ns |
| step after VH / VL, 16 pF | 11.1 / 15.5 mV | 9.4 / 13.2 mV | 13.4 / 17.2 mV |
| charge at the turn after VH / VL, 10 pF | 184 / 249 fC | 155 / 201 fC | 218 / 279 fC |
| charge at the turn after VH / VL, 16 pF | 181 / 251 fC | 153 / 212 fC | 219 / 279 fC |
| bias settling to 1% (en to both gate lines within 1 mV) | 3.06 us | 4.41 us | 3.30 us |

Cp, taken from the ramps on two loads at the same current, holds the node's junctions and gates and
whatever the mirror output adds while it settles after a turn, so it is larger than the wiring and
gates alone and differs between the two ramps. The pad on the sense pin is a known load in that fit
(see Verification), so Cp leaves it out, and the model adds the pad's capacitance to Cr and to the
sensor alike. The model agrees with the transistors' edge-time ratio as follows (same runs, and
the runs at cs=14p beside them). The last column gives the parameter files fitted before on 12 pF
and Cr, run against the same transistor ratios.

| Corner | Cs | model f_ref/f_sense | transistors | difference (limit 0.3%) | fitted on 12 pF and Cr |
|---|---|---|---|---|---|
| tt | 12 pF | 0.921734 | 0.921855 | 0.013% | 0.006% |
| tt | 14 pF | 1.07460 | 1.07465 | 0.005% | 0.011% |
| ss_cold | 12 pF | 0.840955 | 0.841170 | 0.026% | 0.022% |
| ss_cold | 14 pF | 0.977933 | 0.977521 | 0.042% | 0.042% |
| ff_hot | 12 pF | 1.02353 | 1.02371 | 0.017% | 0.004% |
| ff_hot | 14 pF | 1.19451 | 1.19464 | 0.011% | 0.076% |

The model's ratio departs from a straight line over 12 to 14 pF by 0.0057% at most (`make
linearity`, a model figure). The same figure on the transistors comes from the convert runs of a
sign-off run (`make linearity-transistors SPEC=build/signoff/tapir/spec`), as the departure of the
edge-time ratio at 13 pF from the line through 12 and 14 pF. The convert runs of `signoff sim
signoff/tapir.toml convert --corner tt,ss_cold,ff_hot --at cs=12p,13p,14p` (extracted core, commit
08a73af, 2026-12-26, 04:26 to 04:53 UTC) give +0.0019% at tt, +0.0012% at ss_cold and +0.0043%
at ff_hot. The periods are printed to six digits, so the figure is good to about 0.0003%.

The reference oscillator runs at about 190 to 205 kHz at the CI corners with Cr at its corner
value. At n = 8 the counts are about 1120 to 1510. The reference count is taken in two windows, so
the quantisation of the ratio is up to 2/count_ref + 1/count_sense, under 0.25%.

The jitter row is an estimate from .noise, since ngspice has no periodic noise analysis. The
Schmitt trigger's input-referred spectrum near each trip is now weighted by a box-car average over
the trigger's own decision time (node crossing to output edge, 45 to 100 ns), and each threshold
sample counts in both ramps that meet at its turn. The earlier estimate integrated the spectrum to
1 GHz and counted each sample once. The result, 0.056 to 0.142% in the CI run of b19b764, misses
the stretch limit of 0.05% at every corner (doc/datasheet.md, Jitter estimate).

### Mismatch

The sigma was split with mismatch switched off one block at a time (mm_ok=0, the CI's 30 seeds, on
the schematic, doc/mismatch.md). Before the Schmitt resize the triggers carried about 0.74% and the
mirrors about 0.51% of 0.836%. The trigger's delay varies by under 2 ns between seeds (cell Monte
Carlo at the real node slope, `make trigger`), so its share is the static window, and the window's
four main devices now have twice their area. On the schematic the 30 CI seeds then give 0.647%, of
which about 0.52% is the triggers' and 0.42% the mirrors' by the same split, and
100 seeds (`make mismatch100`) give 0.624% with a one-sided 95% upper bound of 0.708%. On the final
core, extracted, 100 seeds give 0.636% with a bound of 0.721% (`make mismatch100`, 2026-12-25,
16:58 to 17:08 UTC). A seed's draws land on devices in netlist order, so the extracted core's
samples are other draws than the schematic's, and its first 30 seeds, the CI's, gave 0.784% before
the pads (CI run of a838115) and give 0.791% with both pads (CI run of b19b764).

### Sense pad

In the chip the sense pin reaches the sensor through the kit's analog pad cell, sg13g2_IOPadAnalog,
whose 0.26 pF on the sense channel alone would be +2.1 to +2.4% of ratio error. The integrator
therefore places two of these cells side by side in the pad ring (see Ports): the bonded one, with
the sense pin on its padres, and an unbonded copy with refpad, the net of Cr, on its pad. tapir_top
puts the same 2 x 1 um rppd as the cell's secondary protection in front of Cr, so both capacitors
sit behind one such resistor and beside one pad cell, and both the pad and the resistor cancel in
the ratio. doc/pad.md gives the reasons for the copy and for padres.

Every whole-IP bench carries both pads with the io supply at 3.3 V (3.0 V at ss_cold, 3.6 V at
ff_hot). The kit cell's dantenna diodes stall a transient, so the benches use an equivalent of kit
devices (benches/pad_equivalent.spice). The pad bench runs it beside the cell and meets the
capacitance rows at every corner (0.53% at worst against 3%). Its leakage misses the leakage rows,
which are listed in signoff/pending, because the dantenna current that stalls the transient is
also most of the cell's leakage and no smooth kit device follows it.

The conversion with and without the pads (`signoff sim signoff/tapir.toml convert --corner X --at
cs=12p,14p`, extracted core, 2026-12-26, 04:50 to 05:24 UTC, and the same command on commit 8b2a7e4
for the figures without the pads):

| Corner | Cs | ratio_error_pct without / with | count_error_pct without / with |
|---|---|---|---|
| tt | 12 pF | 0.060 / 0.110 | 0.090 / 0.033 |
| tt | 14 pF | 0.130 / 0.265 | 0.138 / 0.308 |
| ss_cold | 12 pF | 0.258 / 0.614 | 0.153 / 0.703 |
| ss_cold | 14 pF | 0.056 / 0.022 | 0.102 / 0.003 |
| ff_hot | 12 pF | 0.071 / 0.129 | 0.144 / 0.182 |
| ff_hot | 14 pF | 0.035 / 0.397 | 0.022 / 0.432 |

The pads move the edge-time ratio by +0.17, -0.14, +0.35, +0.04, -0.06 and -0.36% in the order of
the table, within 0.01% of Cpad (1/Cs - 1/Cr) with Cr at its corner value, so the rppd in front of
Cr cancels the one at padres. Every row is met, the worst being 0.61% (ratio) and 0.70% (count) at
ss_cold and 12 pF. On the mismatch deck at tt the pads add 4.6 and 5.2% of CPU (two seeds, both
decks run at once), and over the tt runs of every whole-IP bench about 6% (doc/pad.md).

The sensor's lead is a parameter of the sensor model (`lead`, 100 ohm by default). At tt with the
pads (`signoff sim signoff/tapir.toml convert --corner tt --at cs=12p,14p --at lead=0,500,1000`,
2026-12-26, 06:20 to 06:46 UTC, extracted core, and 100 ohm from the runs above), the edge-time
ratio error is:

| Lead | 12 pF | 14 pF |
|---|---|---|
| 0 ohm | +0.199% | -0.178% |
| 100 ohm | +0.108% | -0.266% |
| 500 ohm | -0.258% | -0.638% |
| 1000 ohm | -0.718% | -1.105%, missed |

Each 100 ohm takes about 0.092% off the ratio at both loads, so at tt the ratio error stays within
1% up to about 890 ohm of lead, and the count error (1.15% at 14 pF and 1 kohm) up to about 850
ohm. We leave out a series resistor on the Cr side that would cancel a nominal lead. The lead is
the user's wiring and varies from board to board, and at 100 ohm such a resistor would lift the
worst figure (ss_cold, 12 pF) from 0.61 to about 0.70% while easing ff_hot at 14 pF by as much. A
known lead is better taken out by the host.

### Supply drift

The period follows vdda at about 0.073% a millivolt, so the count order decides what a supply that
moves during a conversion does to the ratio. The drift bench runs two copies of the IP with the
sequencer's windows at n = 8 and compares the moving copy's edge-time ratio with the steady
copy's. These runs are on the extracted core at tt and 13 pF
(`signoff sim signoff/tapir.toml drift --corner tt --at cs=13p --at stepped=0,1`, 2026-12-26,
04:14 to 04:25 UTC):

| Case | Edge-time ratio | Count ratio | First reference window alone |
|---|---|---|---|
| vdda drifting down 10 mV over the counted windows | +0.0022% (at most 0.05%) | +0.077% | -0.282% |
| vdda stepping down 5 mV as the sense window starts | -0.185% | -0.232% | -0.372% |

The last column takes the sense window against the first reference window alone, which is what
a single reference window before the sense window would see. The split order cancels the linear
drift to 0.0022%, under a hundredth of that. The cancellation is only to first order, and it needs
both reference windows to last equally and the two restarts to be alike. The switch times are
fixed on the steady copy's edges, so in the moving copy the switch back to the reference comes
0.42 us after its last sense edge against 0.28 us after its last reference edge. Its two restarts
then differ by 0.11 us, which moves the sense window's centre 0.03 us off the middle of the two
reference windows' centres, about 0.0002% at the period's slope. The rest is second order in the
drift or the simulation's own noise, which these runs do not tell apart. With the other benches'
transient tolerance (trtol=1 against the deck's 2) the same drift gives 0.0036%. A step is not
cancelled, only halved, because it reaches the sense window and the second reference window but
not the first. The count ratio carries the quantisation of two conversions (about 0.08% rms at
n = 8), so its change is printed without a bar.

### CPU

Each deck but the window deck ends with ngspice's `rusage time`, so every run's log holds its own
analysis CPU time. The table gives the sums from the CI run of commit b19b764 (2026-12-26, 16:48 to
17:38 UTC, 8 cores, no other simulation running on the machine). The last column gives the CI run
of a838115 (2026-12-25), made in an earlier session on a machine not known to be this one, so the
ratio of the two mixes the machines with the changes between the commits. The agreement bench runs
two decks a run: in b19b764 the offset deck took 305 to 367 s and its own edge-time deck 199 to
272 s.

| Bench | Runs | CPU, all runs | CPU, one run (mean) | a838115, all runs |
|---|---|---|---|---|
| convert | 9 | 103.7 min | 691 s (at most 703 s) | 51.2 min |
| agreement | 6 | 55.9 min | 559 s | 30.6 min |
| startup | 9 | 40.7 min | 272 s | 24.0 min |
| mismatch | 30 | 36.7 min | 73 s (at most 96 s) | 21.1 min |
| drift | 2 | 22.6 min | 677 s | not in that run |
| supply | 2 | 14.6 min | 439 s | 8.1 min |
| current | 2 | 12.2 min | 367 s | 6.7 min |
| jitter | 3 | 7.7 min | 154 s | 4.5 min |
| core (signoff/core.toml) | 3 | 7.4 min | 147 s | 5.2 min |
| splitpath | 3 | 0.8 min | 17 s | 0.8 min |
| bias | 3 | 0.2 min | 5 s | 0.2 min |
| bias under the planted fault startup_cap_vdda | 3 | 0.2 min | 5 s | 8.7 min (6 startup runs) |
| pad | 3 | under 0.1 min | 0.09 s | not in that run |
| window at the three corners and at 1.08 and 1.32 V, and under the planted fault schmitt_feedback_wide | 12 | not in the total | about 1 s of wall time a run | not in the total |
| total ngspice | 84 | 302.9 min | | 161.1 min (82 runs) |

The CI run of b19b764 took 49 minutes on 8 cores from the clone to its last line, past CI's 35,
and its ngspice decks alone 302.9 CPU minutes, past the 210 that let a 2-core machine finish
within CI's 120. Its whole CPU total was not timed (no `/usr/bin/time` around `.ci/run`). The flow
took 367 CPU seconds. No other CI run was made on that machine, so there is no run before it on
the same machine to compare with.

In the CI run of a838115 the flow took 168 CPU seconds, and the sequencer bench and the linearity
sweep a few seconds each. That whole run, timed with `/usr/bin/time -v` around `.ci/run`, took
165.6 CPU minutes (user 9852 s and system 87 s, every tool included) and 27 minutes on 8 cores.
Earlier runs of the same work took 166.2 (349c131) and 170.9 CPU minutes (1800b55), so about 5
minutes of spread between runs should be allowed for. A conversion (342 s there) stays above the
plan's 120 s, because n = 8 and the sequencer's 320-cycle wait fix its length.

Since the refit on 10 and 16 pF, the offset deck stops after the last turn that its figures use.
In the agreement runs of 2026-12-26 (commit 08a73af, about five other simulations running on the
machine) it took 157 to 172 CPU seconds and the edge-time deck 90 to 113 s, so one agreement run
took 248 to 285 s, 262 s on average. Run side by side at tt, the offset deck took 117000 Newton
iterations and 160.6 CPU seconds against 121900 and 170.2 s for the deck on 12 pF and Cr that it
replaces.

The split count order and the drift bench came after the CI run of a838115, and were timed on one
machine on 2026-12-26 with other simulations running beside them. A conversion at tt and 13 pF took
359 CPU seconds, against 305 s for commit 8b2a7e4 (one reference window) on the same machine the
same night, because the reference's restart adds about 10 us to a conversion. The current bench took
209 s, and the drift bench 567 s (stepped = 0) and 527 s (stepped = 1). Nine conversions and the
drift bench then add about 8 and 18 CPU minutes to CI.

## Design

| Block | Form | Contents |
|---|---|---|
| tapir_bias | xschem | threshold-referenced self-biased cascode reference: a small sense NMOS sets about 0.35 V across a 176 kohm rppd resistor, 2 uA a branch; capacitor-coupled start-up from the en edge; power-down clamps |
| tapir_mirror | xschem | one channel's cascode PMOS source and NMOS sink, unit devices of 141 um2 shared with the bias |
| tapir_switch | xschem | charge and discharge transmission gates, node reset NMOS |
| tapir_schmitt | xschem | six-transistor CMOS Schmitt trigger |
| tapir_splitpath | xschem | split-path controller (delay line, NAND3 and NOR3 gates), output buffer, idle state |
| tapir_channel | SPICE | mirror, switch, Schmitt trigger and controller |
| tapir_core | SPICE, drawn | both channels on shared bias lines; drawn in Magic (layout/tapir_core.tcl), 120 x 100 um |
| tapir_top | SPICE | bias, core, Cr as two 65.8 x 65.8 um cap_cmim in parallel, logic and sense routes |
| tapir_sequencer | SystemVerilog | conversion sequencer |

The reference current follows the threshold voltage, as the Schmitt window does, so the frequency
moves little over the corners (191 to 203 kHz with Cr at its corner value). The start-up
capacitor is driven from en through two inverters, so the clamps let go before the kick arrives. The
start node is discharged only by a device that the running bias turns on, so the kick lasts until the
loop carries current. That covers an en edge that arrives while vdda is still ramping. In power-down
every gate is at a rail and a PMOS switch opens the diode link of the reference.

Only one channel runs at a time. The idle channel's controller holds all four path gates off and its
reset NMOS holds the node at vssa, which also keeps its Schmitt trigger from conducting.

The Schmitt trigger's devices are sized for window matching (0.24% of dV a channel at ss_cold in
the 30-seed Monte Carlo of `make trigger`), and the branch that carries the trip current has a W/L
high enough to keep the delay at the first circuit's or below on the schematic. Its delay from the
threshold crossing to the path turning off is 100 ns at VH and 61 ns at VL at ss_cold on the
schematic (mean of the same 30 seeds) and 105.0 and 62.5 ns on the extracted core (edge-time deck in the agreement bench, CI run of b19b764),
far above the 6 to 12 ns that the plan budgets, because the six-transistor cell
regenerates from nanoamperes at a ramp of 0.15 mV/ns. The ratio error is nonetheless well inside
its limit at every corner. The delay is not a fixed time (it grows about as the ramp rate to the
power -1/3), and the charge that the open path's mirror output dumps onto the node when it closes
works against it, so the delay term of the period formula overstates the error. The offset deck
measures both on a channel running from its own bias (see Results, and doc/crossings.md for the
crossings).

## Layout

tapir_core is drawn by layout/tapir_core.tcl, a short Magic script that places the kit's device
generators and wires them (doc/layout.md). The mirror output devices of both channels sit in the
middle, interleaved common-centroid (ref, sense, sense, ref) in two-finger slots with shorted end
dummies, and each channel's cascodes, switch, Schmitt trigger and split-path controller are exact
mirror images about the centre line. Its ports are labelled on Metal3 and Metal2 at the core's edge.

![tapir_core layout](doc/tapir_core_layout.png)

| Pin | Layer | Place |
|---|---|---|
| vdda, vbp, vbpc, vbnc, vbn, vssa | Metal3 | top edge, centre |
| cref, sense | Metal3 | left and right edges, mirrored |
| run_ref, run_sense, osc_ref, osc_sense | Metal2 | bottom edge, mirrored about the centre line |

signoff/core.toml signs the core off on its own: the kit's DRC, LVS, extraction (capacitance only)
and one row, the period ratio of the two channels on equal 13 pF loads behind equal routes.
`make layout-rules` measures the substrate-tie distance (LU.b) and the wide-metal spacing on the
GDS, and `make layout-match` compares the extracted capacitance of the timing node, src, snk and the
mirror's internal nodes ps and ns between the channels, within 2 fF. Both run in `make check`.

## Getting started

The IP needs ngspice 45, xschem, Icarus Verilog 13, Magic, OpenROAD with Yosys and
OpenROAD-flow-scripts (`$FLOW_HOME`), KLayout, GNU make, Python 3.11 or newer, the IHP SG13G2 PDK
under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), and **signoff**, the project's sign-off command.
signoff judges every figure against the specification's limits. Only `SIGNOFF PASS`, its last line,
is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in
signoff/pending. Python packages (numpy, spicelib, pytest) are installed by the commands below.

On a fresh machine these two commands do all the set-up they need:

```
make convert    # one conversion at tt on the default 13 pF sensor: prints both counts and the ratio
make check      # the whole test: pytest, then signoff run on each configuration in signoff/
```

`make convert` prints `count_ref`, `count_sense`, `count_ratio` (count_sense / count_ref) and
`cs_over_cr`, with the errors against Cs/Cr. `make check` is what CI runs through `.ci/run`. A
missing tool or file stops make with a message that names it. Other targets: `make netlists`
rebuilds netlist/ from the schematics, `make rtl` compiles the sequencer for co-simulation, `make
test` runs pytest alone. `make layout` draws tapir_core in Magic (build/layout), `make layout-rules`
checks its substrate ties and wide-metal spacing, `make layout-match` compares the two channels'
extracted capacitances (see "tapir_core layout" in doc/), and `make crossings` runs each block's
shortest bench at the crossings of supply, temperature and passives (doc/crossings.md), outside CI.
Two more design runs stay outside CI: `make trigger CORNER=ss_cold` (the Schmitt
trigger's thresholds and delay on 30 seeds) and `make mismatch100` (the mismatch bench on 100 seeds,
with the sigma's 95% upper bound). `make linearity` sweeps the real-number model over 21 sensor
values at each corner (also part of `make check`), `make flow` runs the sequencer through the stock
OpenROAD flow into build/flow and `make flow-picture` draws it, `make schematic-pictures` writes
the schematics' pictures (it needs rsvg-convert and ImageMagick), and `make datasheet
RUN_BUILD=... RUN="..."` writes the datasheet's plots and its table of characteristics from a
sign-off run's build folder (it needs the plot extra, `pip install -e '.[plot]'`).

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: tapir_bias, tapir_mirror, tapir_switch, tapir_schmitt, tapir_splitpath, and draw.py, which writes them |
| netlist/ | their netlists, written by `make netlists` |
| spice/ | hand-written levels: tapir_channel, tapir_core, tapir_top |
| rtl/ | tapir_sequencer.sv |
| model/ | real-number model of the IP, its period top, and the parameter files that the agreement bench wrote |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints and the script that runs and times it |
| benches/ | ngspice testbenches, the sensor model and the sequencer's co-simulation host |
| tapir/ | Python measurement code used by the benches |
| layout/ | Magic script of tapir_core, layout rule and matching scripts, picture script |
| tests/ | pytest tests, the sequencer's Icarus testbenches, test cases and planted faults |
| signoff/ | sign-off configuration, the locked limits and the open list |
| doc/ | datasheet and its plot and table scripts, design review, design failures, the core's layout, the sequencer's flow, schematic pictures |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.08 to 1.32 V |
| en | input | wakes the bias; low is power-down |
| run_ref, run_sense | input | runs one oscillator; at most one is high |
| sense | analog | sensor electrode; joined to padres of a bonded sg13g2_IOPadAnalog, whose pad carries the sensor (other plate at vssa) |
| refpad | analog | Cr's net; joined to the pad of a second sg13g2_IOPadAnalog, left unbonded, placed beside the sense pad, its padres open |
| osc_ref, osc_sense | output | oscillator outputs, low while idle |

The inputs are logic levels from the sequencer's supply vddd, a separate net at the same voltage as
vdda, so no level shifter is needed.

| Sequencer port | Direction | Description |
|---|---|---|
| clk | input | 16 MHz clock |
| rst_n | input | asynchronous reset, released synchronously |
| start | input | a rising edge starts one conversion while busy is low |
| n[7:0] | input | periods counted per oscillator, 1 to 255 |
| osc_ref, osc_sense | input | asynchronous, each through a two-flop synchroniser |
| en, run_ref, run_sense | output | to the analog IP |
| busy | output | high from an accepted start, and during the 32-cycle off time after a conversion or a reset |
| done, error | output | rise when the off time ends and hold until the next start |
| count_ref[20:0], count_sense[20:0] | output | counts over n periods, in half clock cycles (32 a microsecond); count_ref is the sum of its two windows |

A conversion raises en and run_ref together and waits 320 cycles (20 us). It then counts three
windows in turn: the reference channel over the first half of n periods, the sense channel over n
periods, and the reference channel over the rest. count_ref is the sum of the two reference
windows. Each window after a channel switch ignores the first rising edge (the end of the charge
from 0 V) and counts from the next one.

| n | First reference window | Sense window | Second reference window |
|---|---|---|---|
| 8 | 4 periods | 8 periods | 4 periods |
| 7 | 4 periods | 7 periods | 3 periods |
| 1 | 1 period | 1 period | none |

The reference windows sit on either side of the sense window, so a linear drift of the supply during
a conversion moves both counts alike and cancels in the ratio. It cancels to first order, and only
where the two reference windows last equally and the two restarts are alike. The first window takes
the odd period of an odd n, so that n = 1 keeps its single reference window with the same rule. An
odd n then leaves about 1/n of the drift's effect, and at n = 1 the drift does not cancel at all.
The ratio is count_sense / count_ref. The sequencer raises error with both counts at zero
when n is 0, when 4096 cycles pass without an oscillator edge, or when a period is shorter than 16
cycles (an open sensor). en stays low for at least 32 cycles between conversions and after a reset,
so the start-up coupling capacitor of the bias is empty before the next wake. A host must wait for
busy to fall before it pulses start.

## Verification

Every bench is a plain ngspice deck in benches/ that includes tapir_top and the sensor model (Cs in
series with 100 ohm of lead resistance, or the deck's `lead` parameter). Every whole-IP deck carries
the pad equivalent on the sense pin (the sensor on its pad) and on refpad, with the io supply at
3.3 V (3.0 V at ss_cold, 3.6 V at ff_hot). signoff runs each one at the three corners of the
specification and supplies the kit's models. Cr's value is read from the simulated instances, so
every ratio is against the capacitor that ran. The measurement code in tapir/ turns each run's raw
file into figures.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_cold | ss | 1.08 V | -20 C | wcs |
| ff_hot | ff | 1.32 V | 85 C | bcs |

| Bench | What runs | Figures |
|---|---|---|
| convert | whole IP with the sequencer in d_cosim on Icarus, n = 8, Cs = 12, 13, 14 pF; the sequencer's outputs reach the IP through kit buffers at transistor level | ratio_error_pct from edge times, count_error_pct from the latched counts, duty of each oscillator, smallest gap between the two paths |
| mismatch | whole IP, fixed enable sequence, 13 pF, 30 fixed seeds, one settled period of each channel | ratio_deviation_pct |
| startup | whole IP from en, supply settled or ramped in 1 us (logic supply settled or ramping too), and a second wake 2 us after a power-down | time_us, bias_us, bias_kick_pct |
| supply | two copies of the IP at 1.08 and 1.32 V, fixed enable sequence, one settled period of each channel | ratio_change_pct |
| current | a conversion at n = 2 by the sequencer in d_cosim: reference oscillator running, then power-down with the node near VH | active_ua, powerdown_na |
| drift | two copies of the IP at tt and 13 pF, one fixed enable sequence in the sequencer's order at n = 4 (2 + 4 + 2 periods, each window from its second rising edge, each run falling half a period after the window's last counted edge), one copy on a steady vdda and one whose vdda drifts down 10 mV from the first counted edge to the last (stepped = 0) or steps down 5 mV as the sense window starts (stepped = 1) | ratio_change_pct from the edge times of the counted windows; count_change_pct, step_ratio_change_pct and step_count_change_pct, printed |
| jitter | .noise on the timing current, and the Schmitt trigger's input noise near each threshold weighted by its crossing (see Jitter estimate) | period_rms_pct (an estimate) |
| bias | tapir_bias with both mirrors, woken by en with the supply settled | loop_gain, startup_na, startup_us, ibias_ua |
| pad | the copy of the kit's analog pad cell and its equivalent side by side on one source at the pad, padres open: AC at 1 MHz and operating points at 0.3, 0.6 and 0.9 V | cap_difference_v03_pct to v09, leak_difference_v03_pct to v09 |
| splitpath | split-path controller driving its switch | gap_min_ns, gap_max_ns |
| agreement | a command (tapir/agreement.py) at 12 and 14 pF: the offset deck (two copies of the IP, each on its own bias, each running its sense channel on a sensor, 10 and 16 pF, to the turn at VL after each channel's third rising edge, the trigger's static thresholds from DC sweeps with its real load, and the pad's capacitance from an AC analysis), then its own edge-time deck (one copy's reference channel on Cr and the other's sense channel on the sensor at the run's own Cs, two periods each, both with their pads), then the model in Icarus on the parameters the offset deck gave | ratio_difference_pct, model_ratio, extracted_ratio; VH, VL, Ip, In, Cp on each ramp, the pad's capacitance, and at each fit load the delay, gap, step and dumped charge at both turns; the loop delay on Cr and on the run's sensor in the edge-time deck (td_rise_ns and td_fall_ns, the longer of the two) |
| window | the Schmitt trigger with its real load, DC sweeps both ways | vh_v, vl_v, window_v, headroom_high_v |
| sequencer | a command (tapir/sequencer.py): the sequencer's self-checking Icarus testbench around the real-number model with tt parameters, and its reset test | failures, unknown_outputs |
| flow | a command (flow/run.py): the kit's stock OpenROAD flow on the sequencer, then OpenSTA at the slow and fast corners with a 5% derate | setup_slack_ns, hold_slack_ns, route_violations |
| core (signoff/core.toml) | tapir_core alone, extracted, from tapir_bias, both channels in turn on equal 13 pF loads behind equal routes | period_ratio_error_pct |

A few definitions need stating. The ratio error is taken over the same periods that the sequencer
counts. In each window these are the periods between the last n_w + 1 rising edges before its run
falls, and the reference period is the sum of both reference windows' durations over n. A path gate counts as conducting once it is
0.3 V from its off rail, and a transmission gate conducts while either half does, so the gap is the
time from the last of the four gates of one path turning off to the first of the other turning on.
The start-up time runs from the start of the en edge to the end of the first reference period within
1% of the settled period, after which every period stays within 1%. Each oscillator edge kicks the
bias loop by about 1.5% for under a microsecond, so the bias settling time averages the reference
current (its drop across the rppd resistor) over 0.5 us and leaves out 1 us after each edge. Where
the half period is under 2.14 us, both windows shrink in proportion to 70% of it. The largest kick
after settling is printed as bias_kick_pct.

The offset deck gives what the real-number model needs. The delay t_d runs from the node crossing
the static threshold to the path turning off. Each ramp is fitted over the same stretch of time
after its turn on both loads (35 to 80% of the shorter ramp), and the two slopes at the same
current give Ip or In and Cp for that direction. The step at a turn is taken on the capacitor's own
voltage: the new ramp's line, drawn through the node's next threshold crossing, at the moment the
new path conducts, less the old ramp's line at the moment the old path stopped. It is counted
positive along the new ramp, so a half period is exactly t_d + t_gap + (window + slope_old t_d -
step) / slope_new. The step holds the mirror output's dump, the gates' injection, the bias kick and
the ramp's bend near the threshold, and the charge printed beside it is the step times
C + C_pad + Cp. C_pad is the capacitance of the sense pin's pad at mid-window, which an AC analysis
reads on a copy of the pad alone on the deck's net pad_probe. Each fit load is the sensor and its
pad, so Cp leaves the pad out and the model counts it once, on Cr and on the sensor alike. A deck
without a pad reads 0, and the agreement bench stops if a sensor pin in either deck carries other
pad cells than pad_probe does. With a plain 0.28 pF capacitor standing in for the pad on both sense
pins and on pad_probe, the offset deck at tt read 280 fF and gave Cp of 201.3 and 289.5 fF against
201.6 and 288.2 fF without it (`signoff sim ... offset --corner tt` on a scratch copy of the deck,
2026-12-26, 04:51 UTC). The jitter figure is an estimate from
.noise, because ngspice has no periodic noise analysis and its devices make no noise in a transient.

Outside signoff, pytest runs the measurement code on synthetic waveforms (a square wave of known
period and duty, a swapped edge, a truncated raw file, worst values in both orders), holds every
cap_cmim in the netlists to 5625 um2 (the kit's largest MIM device, rule MIM.g), and runs the
sequencer's Icarus smoke testbench on square-wave oscillators (counts at n = 8, 7, 3, 2 and 1,
each equal to the clock edges between the edges that the window order names, with the reference
at another period after its restart so that the split shows in count_ref; half-cycle resolution,
n = 0, stopped and fast oscillators, a reference that stops after its restart, a start while busy,
a start in the cycle after done, and a one-cycle reset followed by a start). The convert bench's
measurement is checked end to end on a synthetic conversion written as ngspice writes its raw file,
and the drift bench's on a steady and a moving synthetic copy. It also holds the real-number model to its
closed-form period, runs the sequencer bench's runner, and tests the agreement bench's deck
preparation and pad check, the jitter weighting (white noise at several periods, where a dropped
or aliased correlation term fails), the linearity arithmetic on the model and on a
sign-off run's convert runs, and the flow script's parsing.

Four planted faults are in, each a patch that signoff applies to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| startup_cap_vdda | the bias's start-up coupling capacitor on vdda instead of the buffered en | bias_wake, on the bias bench (seconds a corner) |
| schmitt_feedback_wide | the Schmitt trigger's feedback device MN3 entered with w=31u for 3.1u, so VH and the window (a model parameter) move | trigger_window, on the window bench (DC sweeps, about a second a corner) |
| source_finger_crossed | one via of the layout's common-centroid PMOS source row on the other channel's track | lvs in signoff/core.toml |
| sequencer_period_short | the sequencer takes each window's arming edge as its first counted period, so every window stops one period early | sequencer_bench |

## Status

Every analog block is at transistor level, tapir_core is drawn and signed off on its own (DRC, LVS,
channel matching), and every bench of signoff/tapir.toml that runs the whole IP simulates the
extracted core. The real-number model, fitted on 10 and 16 pF, agrees with the extracted
transistors at every corner at 12 and 14 pF within 0.042% in the agreement runs of 08a73af and
within 0.050% in the CI run of b19b764, the sequencer passes its self-checking bench over the
model and its reset test, and it goes through the kit's stock OpenROAD flow with positive slack at
the slow and fast corners. In short:

- The Schmitt trigger's window leaves its 0.33 to 0.45 V range at the ends of the supply range
  (0.304 V at ff_hot and 1.08 V, 0.455 V at ss_cold and 1.32 V, schematic, in the CI run of a838115
  as in the crossings run of 22:47 UTC), which the crossings found. Its thresholds follow vdda as
  well as Vth, and three attempts at resizing the trigger did not bring the spread within the bar
  (doc/failures.md). The row trigger_window_supply is printed as out of reach and stands in
  signoff/pending with the three pad leakage rows, so signoff/tapir.toml ends `SIGNOFF OPEN`. The
  ratio, count, duty and start-up rows are all met at those supplies.
- The stretch row for jitter misses (0.056 to 0.142% against 0.05%, an estimate from .noise on
  the schematic cells with the period and slopes of the extracted core, CI run of b19b764). It is
  printed and gates nothing, so signoff does not count it as open, and it is written down here
  instead. The Schmitt trigger's input noise through its slow crossing dominates.
- The loop-delay rows offset_td_rise_limit and offset_td_fall_limit read the edge-time deck on
  12 pF and Cr and are met at ss_cold with little to spare (105.0 against 107.2 ns and 62.5
  against 63.8 ns, extracted core, CI run of b19b764). The offset deck's 16 pF fit load gives
  111.6 and 64.9 ns in the same run.
- The CI run of b19b764 took 49 minutes on 8 cores, past CI's 35, and its ngspice decks 302.9 CPU
  minutes, past the 210 that a 2-core machine allows (see CPU). A conversion took 691 CPU seconds
  there against the plan's 120 s, and 342 s in the CI run of a838115, made on a machine not known to
  be the same. The split count order (about 10 us more a conversion) and the drift bench (two whole
  copies over a conversion, 677 s a run) came in between; how much of the rest is the machine was
  not measured. The drift bench alone is far above the few minutes that the plan gave it. No deck
  has been cut since, so CI stays over both bounds.
