# Crossings

The three CI corners move the transistors, the supply, the temperature and the passives together.
The reference current follows Vth across the rppd resistor and the Schmitt window follows Vth, so
the frequency follows 1/(R C) of the resistor and the MIM capacitor, whose corners are independent
of the transistors'. Before the corners count as closed, each block's shortest bench therefore runs
once at four crossings that the ranges allow, outside CI.

| Crossing | Process | Supply | Temperature | Resistors and capacitors | Reference oscillator |
|---|---|---|---|---|---|
| ss_cold_1v32 | ss | 1.32 V | -20 C | wcs | 158 kHz |
| ff_hot_1v08 | ff | 1.08 V | 85 C | bcs | 236 kHz |
| ss_bcs_hot_1v08 | ss | 1.08 V | 85 C | bcs | 303 kHz |
| ff_wcs_cold_1v32 | ff | 1.32 V | -20 C | wcs | 129 kHz |

The frequencies are those of the reference oscillator in the convert bench (Cr of 14.3 pF at wcs
and 11.7 pF at bcs). The CI corners span only 190 to 195 kHz.

## Running them

```
make crossings JOBS=2
```

crossings/tapir.toml includes signoff/tapir.toml and adds the four corners. It lives outside
signoff/, because CI runs every configuration there. The target runs `signoff sim` on the
extracted core at all four crossings for each bench below, each into its own folder under
build/crossings/, and prints signoff's verdict on each row over the four. `CROSSING_BENCHES`
picks some of the benches.

| Block | Bench | Points |
|---|---|---|
| tapir_bias | bias | one |
| split-path controller | splitpath | one |
| Schmitt trigger with its real load | window | one (DC sweeps) |
| channel | offset | one (12 pF and Cr together) |
| whole IP, start-up | startup | supply settled (ramp 0) and ramped in 1 us (ramp 1u), each with the logic supply settled and ramping with it |
| whole IP, conversion | convert | Cs of 12 and 14 pF |

## Results

These figures are from the final circuit, with tapir_core extracted from its layout (the
controller's input inverter in the Schmitt trigger's slot) and the rest from the schematic, in
runs of 2026-12-25: `make crossings JOBS=8` (17:10 to 17:30 UTC) for bias, splitpath, offset and
startup, and `make crossings JOBS=5 CROSSING_BENCHES=convert` (17:37 to 17:50 UTC) for convert,
whose first run there had used a host clock that crashed ngspice and was not kept
(doc/failures.md). The offset bench crashed at ss_cold_1v32 in the first of these runs. Its
figures there are from `signoff sim crossings/tapir.toml offset --corner ss_cold_1v32` with the
deck's analog edge counter (17:37 UTC), which only decides when the run ends. The window bench
joined the list later and ran on the same circuit with `make crossings CROSSING_BENCHES=window
JOBS=4` (22:47 UTC). Each cell gives the
worst figure of that crossing over the bench's points, with the point where it occurs, and the duty
cells give the range. The start-up cells take the worst of all four start-ups (supply settled or
ramped, logic supply settled or ramping). Every row is met at all four crossings except the
Schmitt trigger's window, which misses at two of them.

These runs came before the sense pad and its copy were added to the whole-IP decks, before the
split count order and before the model was refitted on 10 and 16 pF, and they have not been run
again since. The pad bench and the drift bench have not been run at the crossings. The convert deck
now ends at a fixed time, which `make crossings` moves to 230 us for the slow crossings.

| Bench | Row | Limit | ss_cold_1v32 | ff_hot_1v08 | ss_bcs_hot_1v08 | ff_wcs_cold_1v32 |
|---|---|---|---|---|---|---|
| bias | bias_loop_gain | at most 0.9 | 0.198 | 0.349 | 0.306 | 0.226 |
| bias | bias_startup_current | at most 1 nA | 1.35e-11 | 0.000697 | 7.29e-07 | 8.54e-08 |
| splitpath | splitpath_gap_min | at least 2 ns | 2.87 | 4.23 | 5.23 | 2.49 |
| splitpath | splitpath_gap_max | at most 10 ns | 3.16 | 4.64 | 5.71 | 2.78 |
| offset | offset_td_rise_limit | at most 107.2 ns | 56.1 | 56.2 | 65.0 | 43.6 |
| offset | offset_td_fall_limit | at most 63.8 ns | 47.8 | 59.7 | 58.9 | 46.3 |
| window | trigger_window | 0.33 to 0.45 V | 0.455, missed | 0.304, missed | 0.331 | 0.426 |
| window | trigger_low_headroom | at least 0.28 V | 0.424 | 0.383 | 0.360 | 0.446 |
| window | trigger_high_headroom | at least 0.28 V | 0.440 | 0.393 | 0.389 | 0.448 |
| startup | startup, startup_logic_ramp | at most 20 us | 12.7 (ramp 1u) | 8.37 (ramp 1u) | 7.25 (ramp 1u) | 15.0 (ramp 1u) |
| startup | bias_startup, bias_startup_logic_ramp | at most 10 us | 2.55 (ramp 1u) | 3.15 (ramp 1u) | 5.3 (ramp 1u) | 2.65 (ramp 1u) |
| convert | ratio_error | at most 1 % | 0.0674 (14p) | 0.102 (12p) | 0.426 (14p) | 0.0637 (14p) |
| convert | duty_ref | 47 to 53 % | 50.12 to 50.12 | 50.53 to 50.53 | 50.44 to 50.44 | 50.11 to 50.12 |
| convert | duty_sense | 47 to 53 % | 50.12 to 50.17 | 50.41 to 50.51 | 50.39 to 50.44 | 50.12 to 50.18 |
| convert | function | at most 1 % | 0.104 (14p) | 0.147 (12p) | 0.390 (14p) | 0.0694 (12p) |
| convert | convert_gap | at least 2 ns | 3.84 (14p) | 5.51 (12p) | 7.12 (14p) | 3.21 (14p) |

The trigger's window leaves its range at ss_cold_1v32 (0.455 V) and ff_hot_1v08 (0.304 V). Its
thresholds follow the supply as well as Vth, and at the CI corners the slow corner has the low
supply, so the two cancel there and add at these crossings. Three attempts at resizing the trigger
did not bring the spread within the bar (doc/failures.md). The case is kept as the row
trigger_window_supply at 1.08 and 1.32 V on each CI corner, listed in signoff/pending. The
headroom rows hold with 80 mV or more to spare, and the benches that run the whole IP meet every
row at both crossings.

The closest of the met rows are the ratio error of 0.43% and the count error of 0.39% at ss_bcs_hot_1v08 and
14 pF, where the oscillator runs fastest, so the loop offset is the largest share of the period,
and Cr (11.7 pF) lies farthest from Cs. Next come the split-path bench's gap of 2.49 ns at
ff_wcs_cold_1v32 against its floor of 2 ns (its cell is a schematic, unchanged), and the start-up
of 15.0 us there, at 129 kHz, against 20 us. The fall delay at ff_hot_1v08 is now 59.7 ns (63.0 ns
on the first drawing). The bias settles in 5.3 us at ss_bcs_hot_1v08 with the supply ramped,
against about 3 us at the CI corners.

The run on the first drawing of the core (13:52 to 14:49 UTC, the trigger's output on an 18 fF
line) met every row at every crossing too, with 0.47% of ratio error and 0.49% of count error at
ss_bcs_hot_1v08 and 14 pF and a fall delay of 63.0 ns at ff_hot_1v08.

The first run, on the first circuit's schematic with its estimated wire loads and before the Schmitt
trigger was resized, met every row at every crossing too, with 0.45% of ratio error and 0.59% of
count error at ss_bcs_hot_1v08 and 14 pF.

## Loop offset at the crossings

The offset bench's figures for the model, at the crossings and, for comparison, at the CI corners,
from the first run (the first circuit's schematic, `signoff sim signoff/tapir.toml offset --corner
CORNER`, 2026-12-25). The figures of the circuit in use at the CI corners are in the README.

| Figure | tt | ss_cold | ff_hot | ss_cold_1v32 | ff_hot_1v08 | ss_bcs_hot_1v08 | ff_wcs_cold_1v32 |
|---|---|---|---|---|---|---|---|
| VH (V) | 0.786 | 0.706 | 0.859 | 0.881 | 0.694 | 0.695 | 0.876 |
| VL (V) | 0.397 | 0.334 | 0.472 | 0.423 | 0.379 | 0.357 | 0.443 |
| Cr (pF) | 13 | 14.3 | 11.7 | 14.3 | 11.7 | 11.7 | 14.3 |
| Ip (uA) | 1.99 | 2.12 | 1.78 | 2.11 | 1.77 | 2.52 | 1.6 |
| In (uA) | 2.01 | 2.13 | 1.8 | 2.14 | 1.78 | 2.51 | 1.63 |
| Cp, charge ramp (fF) | 179 | 152 | 203 | 172 | 202 | 195 | 193 |
| Cp, discharge ramp (fF) | 251 | 217 | 269 | 242 | 248 | 203 | 266 |
| t_d at VH, 12 pF (ns) | 56.9 | 98.5 | 55.7 | 58.2 | 61.5 | 69.1 | 44.9 |
| t_d at VL, 12 pF (ns) | 49.5 | 60 | 54.9 | 45.6 | 62.5 | 61.2 | 44.1 |
| t_d at VH, Cr (ns) | 58.5 | 107 | 55.2 | 62.3 | 60.9 | 68.4 | 47.6 |
| t_d at VL, Cr (ns) | 50.7 | 63.8 | 54.4 | 48.5 | 61.9 | 60.6 | 46.6 |
| t_gap after VH (ns) | 3.84 | 4.3 | 3.76 | 3.17 | 4.64 | 5.71 | 2.77 |
| t_gap after VL (ns) | 3.47 | 3.92 | 3.44 | 2.87 | 4.24 | 5.23 | 2.49 |
| step after VH, 12 pF (mV) | 12.8 | 11 | 14.6 | 11.9 | 14.5 | 16.9 | 11.1 |
| step after VL, 12 pF (mV) | 19.5 | 16.2 | 21.7 | 18 | 20.8 | 20 | 18.2 |
| step after VH, Cr (mV) | 11.7 | 9.11 | 15 | 9.8 | 14.9 | 17.3 | 9.04 |
| step after VL, Cr (mV) | 18.1 | 13.9 | 22.2 | 15.3 | 21.3 | 20.5 | 15.4 |
| charge after VH, 12 pF (fC) | 157 | 135 | 179 | 146 | 178 | 206 | 136 |
| charge after VL, 12 pF (fC) | 238 | 197 | 265 | 219 | 254 | 244 | 221 |
| charge after VH, Cr (fC) | 156 | 132 | 180 | 143 | 178 | 207 | 132 |
| charge after VL, Cr (fC) | 239 | 201 | 265 | 222 | 254 | 244 | 224 |

The step is counted positive along the new ramp, so it shortens the ramp that follows (README,
Verification, has the definitions). The charge behind it agrees between the two loads within 3.5%,
so it acts as a charge and not as a shift of the threshold. Cp comes from a smaller difference of
slopes at the bcs crossings and at ff_hot, where Cr (11.7 pF) lies only 0.3 pF from the 12 pF
sensor, so a given error in the slopes moves it about three times as far there as at tt.
