# Mismatch of the ratio

The ratio_sigma row is the sample sigma of T_sense / T_ref against Cs / Cr over the 30 fixed seeds
of the mismatch bench (tt, 13 pF). The two channels share the bias and the clock, so only what
differs between them counts: the window and delay of each Schmitt trigger, the mirror output
devices, the switches, the split-path controllers and Cr itself. Since T is about
(C + Cp) dV (1/Ip + 1/In), an error of 0.1% in one channel's window dV or in the mean of its two
currents moves the ratio by about 0.1%.

All figures below are from the schematic and were run on 2026-12-25. Each mismatch run names its
seeds. signoff numbers them 1 to N, so the first 30 of a longer run are the CI's 30.

## The mismatch bench

One sample runs the reference channel from en at 1 us and the sense channel from 17 us, and
stops at 28.5 us. It times one settled period of each: the reference from its second rising edge
(the first period after en is 0.07% short while the bias settles), the sense channel from its first
rising edge. A Schmitt trip costs about 1300 time points with backward Euler, against 50 a
microsecond on the ramps, so the run time follows the number of trips, and a second period of each
channel would add 40%. Successive settled periods agree to 0.002%.

| Deck | Seed 1 | Seed 2 | Seed 3 | Seed 4 | CPU of one sample |
|---|---|---|---|---|---|
| first: 52 us, 5 ns step limit, two and three periods | 1.0852% | -1.0429% | 0.6658% | 0.4983% | 110 s |
| now: 28.5 us, 20 ns step limit, one period each | 1.0855% | -1.0444% | 0.6752% | 0.4919% | 59 to 61 s |

Over all 30 seeds the largest difference between the two decks is 0.012%, and the sigma is 0.8355%
with the first deck and 0.8356% with the new one (first circuit). The CPU time is the "Total
analysis time" that `rusage time` writes into each run's log. All these runs shared the eight cores
with other simulations, which costs time: the first deck took 94 s on a quiet machine and 110 s
here. On the first circuit the new deck took 55 to 72 s (mean 62 s) in the 30-seed run with four
samples at once, and on the circuit in use 47 to 64 s (median 52 s, two of 100 over 60 s) in the
100-sample run with two at once.

## Where the sigma comes from

Mismatch was switched off one block at a time with mm_ok=0 on the kit devices, in a scratch copy of
the netlists, with the same 30 seeds:

| Run | First circuit | Circuit in use |
|---|---|---|
| as is | 0.836% | 0.647% |
| mm_ok=0 on the six Schmitt devices of both channels | 0.384% | 0.382% |
| mm_ok=0 on the four devices of tapir_mirror, both channels | 0.660% | 0.491% |

```
signoff sim signoff/tapir.toml mismatch --corner tt -j 4
```

On the first circuit the runs started at 11:37 (as is), 11:46 (Schmitt devices off, -j 3) and 12:00
UTC (mirror devices off, -j 3). On the circuit in use the first figure is seeds 1 to 30 of the
100-sample run below, and the two others started at 13:33 and 13:35 UTC (-j 2).

On the first circuit the Schmitt triggers carry sqrt(0.836^2 - 0.384^2) = 0.74% and the mirrors
0.51%, and on the circuit in use 0.52% and 0.42%. The two shares add to more than the whole
(0.74^2 + 0.51^2 = 0.82 against 0.70 on the first circuit), because a device with mm_ok=0 draws no
random numbers, so every device after it in the netlist gets another draw. The runs are not
paired, and each 30-seed sigma is itself uncertain by about 13%.

### The Schmitt trigger on its own

`make trigger CORNER=ss_cold JOBS=4` runs benches/trigger.sp on seeds 1 to 30 through tapir/montecarlo.py.
The bench holds one channel, with its own tapir_bias and Cr, so the node ramps at its real slope
(0.147 mV/ns at ss_cold). The thresholds come from DC sweeps of the same instances in 0.1 mV steps,
and t_d runs from the node crossing the threshold to the later gate of the path turning off, in the
third cycle. A threshold is resolved to about 0.05 mV, which is 0.3 ns of delay. The first circuit
ran at ss_cold from 11:59 and at tt from 13:14 UTC (-j 1), the circuit in use at ss_cold from 12:48
UTC (-j 2).

| First circuit, seeds 1 to 30 | tt mean | tt sigma | ss_cold mean | ss_cold sigma |
|---|---|---|---|---|
| window dV | 389.5 mV | 1.47 mV (0.38%) | 371.7 mV | 1.23 mV (0.33%) |
| t_d rise (at VH) | 56.0 ns | 0.50 ns | 104.8 ns | 1.9 ns |
| t_d fall (at VL) | 52.4 ns | 0.51 ns | 63.2 ns | 0.74 ns |
| node slope near VH | 0.151 mV/ns | | 0.147 mV/ns | |

The delay varies little between samples. Even at ss_cold both delays together move a channel's
period by about 2 sqrt(1.9^2 + 0.74^2) = 4.1 ns in 5.3 us, which is 0.08% a channel and 0.11% on
the ratio, and at tt a third of that. So almost all of the Schmitt share comes from the static
window, 0.38% a channel at tt, or 0.53% on the ratio. A scratch deck of the trigger
alone with its split-path load at tt put a one-sigma gate offset on each device in turn and
found 1.68 mV of window sigma (0.43% of dV a channel, a little more than the Monte Carlo), mostly
from MN2 (0.94 mV), MN3 (0.88 mV), MP3 (0.78 mV) and MP2 (0.64 mV).

## The repair

The four devices that set most of the window got twice their area. A larger feedback device loads
the trigger's own output, and larger inputs load its internal nodes, so the delay grows about as
the area over the trip current. The trip current was therefore raised through W/L at constant area
on MN1, MN3, MP1 and MP3 (the branch that carries it), and MN2 and MP2 got a higher W/L for loop
gain, which costs no current.

| Device | First circuit W / L | Now W / L | Area |
|---|---|---|---|
| MP1 | 2 / 2.01 um | 2.8 / 1.44 um | 4.0 um2 |
| MP2 | 2.8 / 0.72 um | 6.85 / 0.59 um | 4.0 um2, was 2.0 |
| MN2 | 1.61 / 2 um | 3.95 / 1.63 um | 6.4 um2, was 3.2 |
| MN1 | 0.92 / 4 um | 1.3 / 2.83 um | 3.7 um2 |
| MN3 | 1.55 / 2.73 um | 3.1 / 2.73 um | 8.5 um2, was 4.2 |
| MP3 | 1.48 / 1.03 um | 2.96 / 1.03 um | 3.0 um2, was 1.5 |

| Figure | First circuit | Now | Run |
|---|---|---|---|
| window sigma, ss_cold (cell, 30 seeds) | 1.23 mV of 371.7 mV | 0.88 mV of 369.0 mV | `make trigger CORNER=ss_cold` |
| t_d rise, ss_cold, mean of 30 seeds | 104.8 ns | 100.3 ns | same |
| t_d fall, ss_cold, mean of 30 seeds | 63.2 ns | 61.4 ns | same |
| Cp, tt | 0.106 pF | 0.131 pF | benches/channel.sp |
| one channel's current, tt | 6.0 uA | 10.5 uA | benches/channel.sp |
| ratio_sigma, seeds 1 to 30 | 0.836% | 0.647% | mismatch bench, tt |

The window stays where it was: 0.383 V at tt (VH 0.783 V, VL 0.400 V in benches/channel.sp) and
0.369 V at ss_cold. A first resize with three times the trip current met the same rows but drew
20.2 uA at tt (Design failures, Ratio sigma and the Schmitt delay).

The Schmitt trigger now draws about 4.5 uA more while its channel runs, because MN1 (or MP1) conducts
through the feedback device for most of each ramp, and that branch's current at the trip is what
makes the regeneration fast enough. The rows that the resize touches were run at the corners that
bound them (`signoff sim signoff/tapir.toml BENCH --corner CORNER [--at cs=...]`, schematic):

| Row | Corner | Limit | Now |
|---|---|---|---|
| ratio_error, count_error | ss_cold, 12 pF | at most 1% | 0.239%, 0.364% |
| ratio_error, count_error | ff_hot, 14 pF | at most 1% | 0.026%, 0.004% |
| duty_ref, duty_sense | ss_cold 12 pF, ff_hot 14 pF | 47 to 53% | 50.20 to 50.45% |
| convert gap_min_ns | ss_cold 12 pF, ff_hot 14 pF | at least 2 ns | 3.44 ns |
| splitpath gap_min_ns, gap_max_ns | ss_cold | 2 to 10 ns | 3.91, 4.30 ns |
| startup time_us (settled, ramped, logic ramped) | ss_cold | at most 20 us | 10.48, 10.99, 10.98 us |
| startup bias_us | ss_cold | at most 10 us | 3.05 us |
| active_current | tt | at most 25 uA | 15.3 uA |
| powerdown_current | ff_hot | at most 200 nA | 93.5 nA |

For comparison, the first circuit's CI run gave 0.265% and 0.280% at ss_cold and 12 pF, 11.05 us
of start-up, 10.8 uA at tt and 83.7 nA in power-down at ff_hot.

## 100 seeds

`make mismatch100 JOBS=4` runs the mismatch bench on seeds 1 to 100 into build/mismatch100 and then
prints the sample sigma and its one-sided 95% upper bound from chi-square with n - 1 degrees of
freedom (tapir/sigma.py).

| Run | Samples | Sigma | 95% upper bound |
|---|---|---|---|
| resized circuit, schematic, tt, seeds 1 to 100 | 100 | 0.624% | 0.708% |
| final core, extracted (input inverter in the trigger's slot), tt, seeds 1 to 100 | 100 | 0.636% | 0.721% |

```
make -o build/setup.stamp mismatch100 JOBS=2
```

(-o build/setup.stamp skipped the package install, which was already done on this machine.)

This ran on 2026-12-25 from 12:51 to 13:35 UTC (88 CPU minutes). The first 30 of its seeds, the CI's,
give 0.647%.

The second run was `make -o build/setup.stamp mismatch100 JOBS=8` on the final circuit, with
tapir_core extracted from its layout, on 2026-12-25 from 16:58 to 17:08 UTC; a sample took 42 to 58
CPU seconds (median 47 s, at trtol=2, eight at once). Which device a seed's draw lands on follows
the order of the devices in the netlist, so the extracted core's samples are other draws than the
schematic's. The first 30 of its seeds give 0.784%, and samples 20001 to 20030 (`--seed 2`) 0.836%;
on the first drawing of the core, seeds 1 to 30 gave 0.653%. Thirty samples leave a sigma
uncertain by about 13%, and the 100 give 0.636%.
