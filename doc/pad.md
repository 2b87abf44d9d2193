# Sense pad

In the chip the sense pin reaches the sensor through the kit's analog pad cell, sg13g2_IOPadAnalog.
Its clamps and diodes put about 0.26 pF on the pin at every corner. On the sense channel alone that
is Cpad / Cs, +2.1 to +2.4% of ratio error, more than twice the specification's limit, so the reference channel
carries an identical copy of the cell and the pad cancels in the ratio.

| Pin of tapir_top | Pad cell | Joined at |
|---|---|---|
| sense | bonded sg13g2_IOPadAnalog, the sensor on its pad | padres |
| refpad (Cr's net) | unbonded sg13g2_IOPadAnalog placed beside the sense pad | pad (padres left open) |

Both cells take iovdd and iovss from the pad ring. The io supply is 3.3 V at tt, 3.0 V at ss_cold
and 3.6 V at ff_hot in the benches, the supplies at which the kit's io libraries are characterised.

## The matched reference

We use a second, unbonded sg13g2_IOPadAnalog rather than a copy of its ESD devices on both capacitor
nets inside the macro. A copy of the devices matches only what a netlist shows. It leaves out the
bond pad's metal and the cell's wiring, it would sit elsewhere on the die among other neighbours, and
it would bring hv devices and the 3.3 V io supply into a 1.2 V macro. The unbonded cell is the same
layout from the same library beside the bonded one, so it tracks process, temperature, the io supply
and the pad metal, and it costs the macro one port and the ring one pad site. Its pad must stay
unbonded.

The copy sits on refpad, the net of Cr's two cap_cmim, and not on the core's cref pin. A swap mode
will put a cross-over cell between the core's two pins and the two pad paths, and the copy must then
travel with Cr as the bonded pad travels with Cs.

## Joined at padres

The timing node carries the Schmitt trigger's thin-oxide gates, so the sense pin joins its pad
behind the secondary protection, at padres, as such gates normally are. That puts the secondary
protection's 2 x 1 um rppd (584 ohm at tt, 634 ohm at ss_cold, 534 ohm at ff_hot) in series with
the sensor. A series resistance R shortens a channel's period by about 2 I R / dV, 0.1% per 100
ohm, so on the sense side alone this rppd would cost about 0.6% of ratio. The copy's own rppd does
not help, because Cr's current does not pass through it. tapir_top therefore places the same rppd
(xrpad) between the core's cref pin and Cr, and the copy is joined to Cr's net at its pad. Each
capacitor then sits behind one rppd of the same drawing and beside one pad cell, and the resistance
cancels in the ratio as the pad does.

What is left is Cpad (1/Cs - 1/Cr) with Cr at its corner value, which the conversions put at +0.35% at
ss_cold and 12 pF and -0.36% at ff_hot and 14 pF.

## The cell in a transient

benches/pad_cell.spice is a copy of the kit cell's subcircuits under the project's own names, since
signoff refuses a deck that names the kit's io cell. It runs in operating-point and ac analyses but
stalls a transient. The culprit is the dantenna diode (the cell's DCN diodes and the secondary
protection's n+ diode). From the kit darea model's ibv and nbv, ngspice 45 fits its breakdown knee
below zero volts, so the breakdown branch covers the whole reverse range and starts at 3 n Vt
(about 80 mV) of reverse bias. The current and the diffusion charge step there, and a timing node
that charges from 0 V crosses that point slowly and the time step collapses. The dpantenna diodes
stay reverse-biased from iovdd by 2 V or more and run clean.

Parts of the cell on both nets of the mismatch deck (tt, seed 1, extracted core, its first 19 us,
2026-12-26, 03:27 to 04:10 UTC):

| Parts in the deck | CPU to 19 us |
|---|---|
| none | 29.0 s |
| whole cell | not finished in 900 s |
| DCN and DCP diodes | 28.1 s |
| secondary protection | not finished in 12 min |
| its rppd alone | 26.1 s |
| its dantenna alone | not finished in 240 s |
| its dpantenna alone | 29.3 s |

The large DCN diodes got through in that run, but not reliably: a dantenna alone on a 13 pF node
charged at 2 uA, with the benches' options and trtol=1, stalls at 85 C at every area tried up to
1000 um2, at 27 C up to 100 um2, and runs at -20 C.

Solver options tried on the whole cell, mismatch deck at tt, seed 1, all 28.5 us, 2026-12-26, 04:18
to 04:32 UTC (the deck's own options are gear, order 1, trtol=2, reltol=1e-4, abstol=1e-10,
vntol=1e-4):

| Option | With the cell | Without the cell | Ratio with / without |
|---|---|---|---|
| none | not finished (see above) | 36.5 s | - / -0.8655% |
| chgtol=1e-12 | timestep too small at 17.12 us | 8.5 s | - / -0.9859% |
| abstol=1e-9 | timestep too small at 17.12 us | 36.8 s | - / -0.8126% |
| trtol=4 | not finished in 600 s | 25.9 s | - / -0.8544% |
| trtol=7 | 38.6 s | 20.5 s | -0.8662 / -0.8772% |
| maxord=2 | 16.6 s | 9.4 s | -0.8421 / -0.8711% |
| method=trap maxord=2 | 16.7 s | 8.7 s | -0.8621 / -0.8868% |

Three options let the cell through at tt, and each of them is one that the benches gave up on
(signoff/tapir.toml, [spice]): second-order integration stops one run in ten at a Schmitt trip, and
trtol=7 stopped a start-up run and moved the loop delay at ss_cold by 4 ns. Each also moves the
ratio without the pad, by 0.006 to 0.021%. On a single dantenna at 85 C, trtol up to 7 and reltol=3e-4
still stall. No option was taken.

## The equivalent

benches/pad_equivalent.spice stands in for the cell in every whole-IP bench. It has the cell's
ports and keeps every device of the cell that runs clean: both dpantenna groups and the secondary
protection's rppd as they are, and each clamp merged into one device whose drain area and
perimeter are the sums of its fingers'. The three dantenna diodes are replaced by the kit's n+ ESD
diode (diodevss_2kv), whose reverse characteristic is smooth, sized to 85.5 um2 at the pad (the DCN
diodes' 61 fF and the 10 fF that the merged NMOS clamp lacks) and 2 um2 at padres.

The pad bench (benches/pad.sp) runs the cell and the equivalent side by side on one source at the
pad, with padres open, and prints both capacitances (ac at 1 MHz) and leakages (operating point) at
0.3, 0.6 and 0.9 V. Run: `signoff sim signoff/tapir.toml pad --corner tt,ss_cold,ff_hot`,
2026-12-26, 06:46 UTC, both as netlists of kit devices (no layout).

| Corner | Pad | C cell | C equivalent | Leakage cell | Leakage equivalent |
|---|---|---|---|---|---|
| tt | 0.3 V | 263.94 fF | 264.74 fF (+0.30%) | 81.2 pA | -53.3 pA |
| tt | 0.6 V | 259.39 fF | 259.07 fF (-0.12%) | 134.9 pA | -37.1 pA |
| tt | 0.9 V | 256.81 fF | 255.69 fF (-0.44%) | 190.5 pA | -28.6 pA |
| ss_cold | 0.3 V | 267.24 fF | 267.49 fF (+0.09%) | 2.27 pA | -23.7 pA |
| ss_cold | 0.6 V | 263.55 fF | 262.85 fF (-0.26%) | 15.5 pA | -20.4 pA |
| ss_cold | 0.9 V | 261.67 fF | 260.28 fF (-0.53%) | 31.2 pA | -17.1 pA |
| ff_hot | 0.3 V | 261.30 fF | 262.52 fF (+0.46%) | -2644 pA | -3234 pA |
| ff_hot | 0.6 V | 255.71 fF | 255.54 fF (-0.07%) | -1752 pA | -2473 pA |
| ff_hot | 0.9 V | 252.40 fF | 251.26 fF (-0.45%) | -1070 pA | -1952 pA |

Leakage is counted positive into the pad. The capacitance matches within 0.53% and meets the 3%
rows. The leakage misses them at every corner. The cell's leakage holds about 45 pA a dantenna
at 27 C (9 pA at -20 C, 197 pA at 85 C), whatever the diode's size, because it is the same
breakdown-branch current that stalls the transient: ibv exp((V - bv) / (nbv Vt)) with nbv = 48.9.
A kit device can copy that current only as a dantenna with its cathode on the pin and its anode
below the pin by more than 3 n Vt at all times, and no node below vssa can be made of passive
devices, so the equivalent leaves it out. The rest of the leakage, the clamps' channel leakage
and the simulator's gmin across every diode element, is kept. We judge the miss harmless to the
ratio: the leakage is at most 1.3 nA against 2 uA of timing current, it adds to one ramp and takes
from the other, so its first-order share of the period cancels, and the copy puts the same
leakage on Cr. The three leakage rows stand as misses in signoff/pending.

Three attempts to meet the leakage rows are recorded in doc/attempts/pad_leakage_1.md to _3.md. An
off lv NMOS leaker matched tt only, the dantenna split into 60 parts of m=0.05 ran through a 13 pF
charge at 85 C but brought 171 pS of extra gmin and stalled the mismatch deck, and the dantenna at
the cell's count met all six pad rows but stalled the transient at 27 and 85 C. Since every diode
element carries ngspice's gmin of 1 pS, the leakage at ss_cold and 0.3 V allows no more n+ diode
elements on the pin than the cell's nine, which then carry the breakdown current in parts too large
to cross 3 n Vt, so the equivalent is unchanged.

## Cost

The mismatch deck at tt (`signoff sim signoff/tapir.toml mismatch --corner tt --samples 2`, both
runs at once, 2026-12-26, 04:48 UTC, extracted core) took 37.1 and 40.1 s with both pads against
35.4 and 38.1 s without them, +4.6% and +5.2%, within the 10% allowance. `--samples 1` is refused
by signoff, so two samples were run.

Over the tt runs of every whole-IP bench, each run with and without the pads at the same time
(2026-12-26, 05:28 to 06:18 UTC, extracted core):

| Bench at tt | CPU without the pads | CPU with them | Change |
|---|---|---|---|
| convert, 13 pF | 297.1 s | 316.6 s | +6.5% |
| startup, settled supply, logic supply settled and ramped | 288.4 s | 303.1 s | +5.1% |
| supply | 418.7 s | 447.8 s | +7.0% |
| current | 175.4 s | 182.4 s | +4.0% |
| offset, 12 pF | 146.4 s | 154.9 s | +5.8% |
| agreement, 12 pF (offset and edge-time decks) | 242.4 s | 256.2 s | +5.7% |
| mismatch, two seeds | 73.5 s | 77.2 s | +5.0% |
| all of these | 1642 s | 1738 s | +5.9% |

The jitter deck took 72.5 s without the pads and 79.9 s with them, in runs at different times.
Almost all of the extra time is device evaluation. On the mismatch deck (seed 1) the pads add 64
equations to its 643, 0.9% more Newton iterations and 1.4 s to its 32.8 s of matrix load. The
convert runs of the results table, with and without the pads at different times, differed by +4.2
to +12.8% on the same number of time points to 0.8%, which shows how much the machine's load moves
a single run's CPU.

## Results

The conversion at each corner with and without the pads, and the lead's effect, are in the README
(Results, Sense pad). With the pads the edge-time ratio moves by Cpad (1/Cs - 1/Cr) to within
0.01%, which is what the matched copy and the rppd in front of Cr are there to leave.

The model's agreement with the transistors at tt and 12 pF is 0.012% with the pads
(`signoff sim signoff/tapir.toml agreement --corner tt --at cs=12p`, 2026-12-26, 06:18 UTC), against
0.006% without them. The model knows the sensor's lead but not the rppd in both channels, which
shortens both periods alike and so leaves the ratio.

Behind the rppd the timing node is no longer tied to 13 pF at nanosecond scale, and the switch's
gates kick it back across the threshold for about a nanosecond just before the path turns off (7 mV
at tt). The trigger has flipped by then and its hysteresis holds, so the oscillator does not see
it, but the offset bench took the kick for the ramp's crossing and gave 0.5 ns of delay, and at
ss_cold the kick reached below VH - 5 mV and upset the jitter deck's count of crossings. The offset
bench now takes the first crossing after each ramp starts, and the jitter deck times the ramps on
Cr's own voltage and looks for each trip on the node after the ramp has passed that mark. Its
estimate with the pads is 0.0708, 0.1417 and 0.0557% at tt, ss_cold and ff_hot (2026-12-26, 06:57
to 07:03 UTC), against 0.0712, 0.1411 and 0.0561% in the CI run of a838115.

## Lead resistance

The sensor model takes its lead as a parameter (`lead`, 100 ohm by default), which the convert and
mismatch decks pass on. The sweep ran at tt with the pads:

```
signoff sim signoff/tapir.toml convert --corner tt --at cs=12p,14p --at lead=0,500,1000
signoff sim signoff/tapir.toml convert --corner tt --at cs=12p,14p --at lead=0
```

The first command (2026-12-26, 06:20 to 06:35 UTC) gave the 500 and 1000 ohm points. Its two 0 ohm
runs, the first two it started, wrote their raw files and then ended with ngspice's "corrupted size
vs. prev_size" (exit -6). The same happened to the first two runs of the same command's earlier
try, at 100 ohm. The second command (06:46 UTC) ran the 0 ohm points clean, and the 100 ohm points
come from the runs at each corner. The mismatch deck could not stand in, because it loads
statistical models and signoff runs it only with samples.

| Lead | 12 pF ratio / count error | 14 pF ratio / count error |
|---|---|---|
| 0 ohm | +0.199 / 0.197% | -0.178 / 0.237% |
| 100 ohm | +0.108 / 0.033% | -0.266 / 0.308% |
| 500 ohm | -0.258 / 0.296% | -0.638 / 0.660% |
| 1000 ohm | -0.718 / 0.707% | -1.105 / 1.153% |

The ratio error is the edge-time ratio's, with its sign. Each 100 ohm takes 0.092% off the ratio at
both loads, close to 2 I R / dV. At tt the ratio stays within 1% up to about 890 ohm and the count
up to about 850 ohm, both set by 14 pF. At ff_hot and 14 pF, which starts from -0.40%, the same
slope would reach 1% near 730 ohm (an estimate, not run). By the same slope the padres rppd on the
sense side alone would have cost about 0.54% at tt, which xrpad takes away.

A resistor in front of Cr could cancel a nominal lead, and we leave it out. The lead is the user's
wiring, which the IP does not know and which varies from board to board, and a sensor on a short
lead would then read off by the resistor's value. At 100 ohm it would also lift the worst figure,
ss_cold at 12 pF, from 0.61 to about 0.70% while easing ff_hot at 14 pF by as much, so a known lead
is better taken out by the host.
