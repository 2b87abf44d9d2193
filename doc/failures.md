# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## tapir_bias

**No start at tt and ss_cold.** vbpc was derived from vbn, so the cascodes stayed off, and the
start-up kick was cleared by vbnc turning on before the loop carried current. The discharge device of
the start node (MND) now takes its gate from the resistor node x, and the vbpc sink is a replica of
the follower MN2, so vbpc can't stay dead on its own.

**Weak kick, 4.5 us to start at ss_cold.** The start-node clamp was still on while en rose, so the
node reached only 0.4 V. The coupling capacitor is now driven by en through two inverters, so the
clamps let go before the kick arrives.

**Current spread of +16% and -30% at ss_cold and ff_hot.** The large unit NMOS of the mirrors set the
reference VGS, so I / dV fell to 4.1 uA/V at ff_hot. A small sense device (W/L 1/8.75) now sets the
current across the rppd resistor, and vbn has a branch of its own. This costs about 0.5 uA.

**Ip and In differed by 2.6% at ff_hot.** The unit NMOS ran at a VGS of only 0.17 V, too low for the
low-voltage cascode diode, so the reference cascode sat in triode. The unit NMOS is now W/L 0.5 and
the difference is 0.8%.

**83 nA of bias leakage in power-down at ff_hot.** Off NMOS devices leak 25 to 35 nA a square at
1.32 V and 85 C, and gate tunnelling adds about 5 nA/um2 at full VGS. A PMOS switch now opens the
diode link in power-down, one kick device replaces two, the en inverter uses a long stacked NMOS, the
clamp gates are small and x has no clamp. The bias leaks 9.7 nA there now.

**Dead state at ss_cold.** With the PMOS power-down switch in series with MN2, vbp sat at 0.39 V and
the switch stayed off. The switch moved into the diode link, which carries no DC current.

**Singular matrix at the rppd body.** The rppd body on the global sub! node was left floating inside
the subcircuit. The body is tied to vssa.

## Channel timing path

**Schmitt trigger delay of 100 to 200 ns on the first sizing.** At each trip the output branch of the
six-transistor Schmitt trigger carries only the current of the opposite stack, which sits near its
threshold, and the node ramps at only 0.15 mV/ns, so regeneration starts from nanoamperes. Small,
short feedback devices, short output-side inputs and long threshold-setting inputs brought t_d to
28 to 64 ns. That is still above the plan's 6 ns (ff_hot) and 12 ns (ss_cold). The ratio error rows
are met with it all the same, and the later resizing for matching (below) made the delay longer.

**Ratio sigma of 2.65% against the 1% limit.** The first Schmitt sizing had minimum-size feedback
devices (MN3 0.16 um2, MP3 0.24 um2) and small output-side inputs, and a Monte Carlo of the cell
alone gave 1.37% of the window a channel. MN3 alone set 4.7 mV of VH. The feedback devices were
enlarged with their W/L retuned to hold VH and VL, and input area was moved from MN1 and MP1 to
MN2 and MP2 (12.9 um2 of input gate in all, from 10). The cell then gives 0.37% a channel, and the
delay grew from 28 to 64 ns to 50 to 107 ns over the corners.

**Gap of 1.5 to 1.9 ns on the first cut.** The split-path delay inverters were lengthened from 1 um
to 1.6 um, which gives 3.4 to 4.3 ns at the three corners.

**Switch drop of 23 mV at fast-and-cold with 1 um / 0.6 um devices.** The transmission gate widths
were doubled. At ss_cold the gate still drops 40 mV (charge) and 106 mV (discharge) with the node at
mid-window, but only 7 to 10 mV at the window edges, where the mirror headroom is set.

**Negative Cp when two channels shared one stand-in bias in the channel bench.** One channel's edges
coupled into the other's high-impedance bias lines. Each channel in that bench has its own bias.

## Sequencer and its host

**vvp image refused by ngspice.** An image built by the Icarus 12 in /usr/bin can't be run by the
libvvp of Icarus 13 that ngspice loads. The rtl rule checks the iverilog version first.

**Host too slow.** A transistor-level clock buffer in the host cost about 100 CPU seconds a
conversion. clk, rst_n and start now enter the logic through the bridge directly, and only en,
run_ref, run_sense and the oscillator inputs pass through kit cells.

**Sequencer held in reset.** With the bench clock's first edge at 0 s, the co-simulated sequencer
never left reset. The clock now starts 10 ns into the run.

**Start lost after reset.** The convert bench raised start 0.7 us after reset, inside the 32-cycle
off time that follows reset, so the start was ignored as designed. The bench now starts at 3 us.

**done raised after a reset.** The first draft raised done when the off time after a reset ended.
A separate flag now records that a conversion finished.

## Benches

**Timestep too small.** In every full sweep a few runs in a hundred (mismatch samples, convert,
start-up, supply, current) stopped with "timestep too small", always while a Schmitt trigger was
tripping. ngspice names the first node that fails to converge, which was the internal node of
whichever kit buffer comes first in the deck, so the name was no guide. Tighter tolerances, KLU,
itl4=100, trtol=1, gear of second order, wire loads on the buffers' outputs and behavioural
sources replaced by PWL sources each moved the failures to other runs without removing them. In
30-sample batches the failure rate was 2 to 6 in 30 with trapezoidal or second-order gear
integration, 1 in 30 with vntol=1e-5, and 0 in 30 with backward Euler (gear of first order) and
vntol=1e-4, which is what the configuration now uses. The slow, nanoampere-driven trip of the
six-transistor Schmitt trigger is the likely reason the solver struggles there.

**Bias settling never reached.** Each oscillator edge kicks the bias loop by about 1.5%, which
recovers within a microsecond, so a plain 1% test on the reference current never passed.
Decoupling of 2 pF and 20 pF on the bias lines did not remove the kick and slowed the start-up to
24 us. The start-up bench now averages the reference current over 0.5 us, judges its settling
outside 1 us after each edge, and prints the largest kick after settling as bias_kick_pct.

**Jitter bench on the wrong Schmitt branch.** With the self-biased reference powered, the operating
point needed gmin stepping and lost the nodesets on the Schmitt outputs. The jitter bench switches
the oscillator and the bias supplies off while the triggers are solved, and checks the branch before
printing. A one-point .noise makes no integrated plot, so the spectrum is read from the current plot.

**Planted fault not caught.** With the start-up capacitor on vdda the bias never starts, and the
start-up measurement stopped with an error for want of oscillator edges. signoff counts such a run as
no value rather than a failure, so the fault was not caught. A wake that never settles now reports
the length of its window as a bound on the start-up time, and a bias with under 50 mV across its
resistor reports the same, so the row fails on a figure.

## tapir_core layout

**Metal2 pads under the minimum area.** The first drawing of the mirrors failed the kit's DRC with
seven M2.d errors. Each Metal1 to Metal3 via stack had a Metal2 pad of 0.3 x 0.3 um (0.09 um2),
under the 0.144 um2 that Metal2 needs where nothing else joins it. A stack's Metal2 pad is now
0.3 x 0.5 um.

**M1.b inside the kit's 0.2 x 0.2 um NMOS.** The generator draws the gate contact of an NMOS 0.2 um
wide and 0.2 um long 0.17 um (corner to corner) from its drain metal, under the 0.18 um of M1.b, so
the controller's input inverter failed the kit's DRC. That device is now drawn without a gate contact,
and its gate runs out to a contact drawn by hand whose Metal1 is 0.29 um clear of the drain metal.

**Metal1 pads under the minimum area.** A via on a single-finger contact strip had a Metal1 pad of
0.26 x 0.29 um (0.075 um2), under the 0.09 um2 of M1.d, in 30 places. The pads are now lengthened
by 0.12 um away from the gate contact.

**Controller devices placed outside the outline.** Reading a cell's label with findlabel after loading
the top cell back left Magic's box in the wrong cell, and every later placement went astray with only
"The box is not in the same coordinate system as the window" in the log. The labels are now read
before the top cell is loaded, and `make layout` stops on that message.

**8 fF between neighbouring switch gate lines.** With the five gate lines 0.6 um apart, chg_n had
8.5 fF to chg_p and 7.9 fF to dis_p out of 17 fF, so each edge of one path kicked the other path's
gate. The lines are now 1.2 um apart (10 to 13 fF each, 4.0 fF between chg_n and dis_p), and the
controller's input track, which had 2.7 fF to chg_p, lies between phase and run.

**Notch in the derived buried layer.** The first drawing of the Schmitt triggers failed the kit's
DRC with four NBL.b errors. The trigger's n-well (from y = 73.85 um) overlapped the switch's n-well
(from y = 71.93 um) at a different height, and the nBuLay that the kit's deck derives from NWell
(shrunk by 1.495 um and grown by 0.495 um) had a notch under 1.5 um where the two met. The
trigger's n-well now reaches down to the bottom of the switch's.

## Offset bench and crossings

**Too slow a first offset deck.** The first draft ran both channels for a fixed 36 us and took 347
CPU seconds at tt. Nine tenths of the time points lie within 0.3 us of a turn, where the Schmitt
trigger trips slowly, so the cost follows the number of turns and not the length of the run. An
XSPICE edge counter now stops the run at each channel's fourth rising edge, which leaves two whole
turns of each kind, and a run takes about 180 CPU seconds.

**Cp apart by 130 fF between the two directions.** In the first draft both channels started with en,
while the bias was still settling, so the ramps slowed by about 0.5% over the first three periods.
The two loads turn at different moments, and Cp, which comes from the small difference of their
slopes, took up the drift. The bias now settles for 10 us before run rises, and each ramp is fitted
over the same stretch of time after its turn on both loads, so the kick that each edge gives the
bias scales both slopes alike. Cp still differs between the charge and discharge ramps (about 180
and 250 fF at tt), which is why it is printed for each direction.

**ngspice crash at ss_cold.** With the Schmitt trigger's DC sweeps ahead of the transient, ngspice
45 stopped at the start of the transient with "corrupted size vs. prev_size" or a segmentation
fault at ss_cold, though not at tt. It ran clean without either the XSPICE counter or the sweeps.
Sweeps after the transient failed to converge and crashed as well. A reset between the sweeps and
the transient cures it.

**Start-up measurement void at 303 kHz.** The startup post left out 0.5 us before and 1 us after
every oscillator edge when it took the settled bias current, which at 303 kHz (ss transistors, bcs
passives, 85 C, 1.08 V) leaves no quiet stretch between edges, and it stopped with "no quiet
stretch". The two windows now shrink in proportion where the measured half period is under 2.14 us,
to 70% of it. At the CI corners (half period about 2.6 us) they stay at 0.5 and 1 us, and the
ss_cold figures came out the same as before (11.05 us start-up, 3.05 us bias settling, ramped
supply). At the crossing the bias settles in 5.3 us, and 5.2 to 5.4 us with the share set anywhere
from 50 to 90%.

**Schmitt window out of its range at two crossings.** The window bench, run at the four crossings
after it was written (`make crossings CROSSING_BENCHES=window`, 2026-12-25, 22:47 UTC), gives
0.304 V at ff transistors, 85 C and 1.08 V and 0.455 V at ss transistors, -20 C and 1.32 V, against
0.33 to 0.45 V. The six-transistor trigger's thresholds sit near fixed fractions of the supply (VH
at 0.64 to 0.67 of vdda and VL at 0.31 to 0.36, alike at both supplies), so the window grows by
about 22% from 1.08 to 1.32 V. On top of that it follows Vth, by 21% from ff and hot to ss and
cold. At the CI corners the two cancel (0.369 to 0.383 V), because the slow corner has the low
supply, but the bar allows only 36% from end to end. Three attempts were made, each the window deck
at the three CI corners and the four crossings with the trigger's devices resized (2026-12-25,
records with every size and figure in doc/attempts):

1. MN3 and MP3, the feedback devices, at W of 1 to 6 um each, 36 sizes. The spread (largest over
   smallest window) falls as the feedback grows stronger, but stays 1.377 or more, and there the
   window sits at 0.41 to 0.57 V.
2. Each device pair at a quarter, half or twice its length with W/L kept. Short feedback devices
   bring the spread to 1.436, at a sixteenth of the area that the mismatch repair gave them.
3. Short feedback devices (an eighth or a quarter of L) at 1 to 2.5 times W, with the input devices
   at one or two times their length, 12 sizes. The best spread is 1.370, with the window at 0.40
   to 0.55 V.

No sizing was found that keeps the window inside the bar over the supply range, so the circuit is
unchanged. A window that holds over the supply would need thresholds taken from the bias rather
than from vdda (a comparator pair, or the trigger on a regulated rail), which changes the
architecture. The case is kept as the row trigger_window_supply (ss_cold, tt and ff_hot at 1.08 and
1.32 V), printed as out of reach and listed in signoff/pending. It costs little at the crossings:
the ratio, count, duty and start-up rows are all met there, and the frequency at ff, 85 C and
1.08 V is 236 kHz (doc/crossings.md).

**Out-of-reach records given as sentences.** The first version of the row trigger_window_supply
wrote its three attempts as sentences in out_of_reach. signoff takes each entry as the path of a
record file, so the clean-clone CI run of ce01030 (2026-12-25, 22:54 to 23:22 UTC) printed "there is
no file" as an error on the row, which stayed open. The attempts are now files in doc/attempts,
and the row names them (run of a838115).

**The refit on 10 and 16 pF cost more than the deck it replaced.** The offset deck moved from one
channel on 12 pF and one on Cr to two sense channels on 10 and 16 pF, both behind the sensor's
lead. Still run to each channel's fourth rising edge, it took 125700 Newton iterations at tt
against 121900 (`rusage all`, 2026-12-26), because a turn at the 16 pF slope takes more time
points than one at 13 pF. The figures use the turns only up to the one at VL after the third rising
edge, since the turn at the fourth edge was never complete in the channel that ended the run. The
deck now counts falling edges and stops 0.1 us after that turn in both channels, and the 10 pF
channel starts 8.3 us after the 16 pF one, so both reach it together. At tt it then takes 117000
iterations and 160.6 CPU seconds, against 121900 and 170.2 for the old deck run beside it.

**Shorter DC sweeps fell back on source stepping.** Starting the trigger's sweeps at 0.2 V in
place of 0.1 V, to save points, made the first operating point fail dynamic and true gmin
stepping at tt and finish by source stepping, which doubled the sweeps' iterations (22200 against
10900). Sweeping by 1 mV in place of 0.5 mV placed VH 0.25 mV lower, and since the loop delay
counts from the crossing of VH, it moved the delay at 16 pF by 2.1 ns (the overshoot, delay times
slope, stayed put). The sweeps run from 0.1 to 1.1 V by 0.5 mV as before.

**The pad probe read nothing.** The first AC analysis of the pad probe printed "vector i(vpad) is
not available" and wrote an empty c_pad, because the deck's save list left out the probe's branch
current. It is now saved. The agreement bench stops on any ngspice error line, and the offset
figures refuse a missing c_pad.

**Loop-delay bars at ss_cold on the 16 pF slope.** offset_td_rise_limit and offset_td_fall_limit
take the longer delay of the offset deck's two loads. At ss_cold the 16 pF ramp (0.131 mV/ns) is
slower than Cr's (0.146 mV/ns), so the rows read 110.6 and 64.5 ns against bars of 107.2 and
63.8 ns (agreement bench, ss_cold, cs = 12p, 2026-12-26, 04:17 UTC). The trigger is unchanged. The
delay at Cr's slope by the model's law (slope to the power -1/3 through the two loads) is 104.9 and
62.1 ns, in line with the 105.1 and 62.0 ns measured on Cr before the refit. The bars are left as
they are, and the rows miss.

## Ratio sigma and the Schmitt delay

**Buffered feedback moved the window.** With the feedback gates of MN3 and MP3 driven through two
inverters from the trigger's output, so that they no longer load it, the cell bench gave VH 0.870 V
and VL 0.359 V at tt (511 mV of window against 390 mV), and a scratch deck gave VH 1.156 V at
ff_hot. The six-transistor trigger flips where the loop gain through MN3 reaches one, while its
output has barely moved. Behind a buffer it flips only once the output reaches the buffer's
threshold, which the input stack must pull it to against the opposite stack, so the thresholds
follow that stack's strength across the corners. Variants with a small direct feedback pair beside
the buffered one, or with separate high and low threshold detectors for the two feedback gates,
shifted the window too and were slower still at ss_cold (205 ns and 268 ns at VH). The
six-transistor loop was kept.

**The delay spread was not the missing share.** In the cell Monte Carlo at ss_cold the delay varies
by only 1.9 ns (rise) and 0.7 ns (fall) over 30 seeds, about 0.1% on the ratio. The trip happens
at a fixed loop-gain condition, so a device's offset moves the threshold rather than the current at
the trip. The repair went to the window's matching instead (Mismatch of the ratio, The repair).

**Trip current tripled, active current 20 uA.** The first resize doubled the area of MN2, MP2, MN3
and MP3 and raised W/L of MN1, MN3, MP1 and MP3 threefold at constant area. It met every constraint
that was run (t_d at ss_cold 98.1 ns rise and 56.8 ns fall against 104.8 and 63.2 ns, window sigma
0.82 mV, ratio_error 0.20% at ss_cold and 12 pF, 0.02% at ff_hot and 14 pF, start-up 11.2 us), but
the current bench gave 20.2 uA at tt against 10.8 uA, because MN1 and MP1 conduct through the
feedback devices for most of each ramp. The sizing in use takes W/L up twofold on that branch and
threefold on MN2 and MP2, which carry no static current, and the channel draws 10.5 uA instead of
15.4 uA.

**A DC sweep of a PWL source lost its branch.** In a scratch deck the falling sweep of a source
written as `dc 0 pwl(...)` returned VL = 0.17 V at ss_cold against 0.334 V with a plain DC source.
The trigger bench sweeps a plain source (v_force) and holds the node through r_force, which is
raised to 1 Tohm before the transient.

## Core extracted

**Sink fingers narrower than the bias's diode.** The first extracted run of the core (convert at tt
and 12 pF, 2026-12-25) missed the duty rows at 53.1%, and the offset bench gave In 10.6% below Ip
(1.797 against 1.987 uA). The layout draws the mirror's sink as four 2.1 um fingers a channel, while
its diode XMNC in tapir_bias was two 4.2 um fingers, and the kit's model shifts the threshold of the
narrower finger. XMNC is now four 2.1 um fingers too, and In is back at 2.012 uA (offset bench, tt,
extracted core).

**Loop delay of the drawn core above the first circuit's.** The first CI run on the extracted core
(2026-12-25) gave a delay at ss_cold of 118.5 ns at VH and 67.0 ns at VL (offset bench, Cr slope),
against the first circuit's 107.1 and 63.8 ns, which were taken on the schematic with 2 fF
estimated loads on the controller's lines. The drawn trigger output carried 18.1 fF of wire: its
own connections in the slot, a Metal2 line down to the controller and a 39 um Metal3 track
between two neighbours to the input inverter's column. Timing each stage of that run (offset bench,
ss_cold, extracted) put 115.5 of the 118.5 ns before the trigger's output crossed mid-rail and
3 ns in the controller, and 18 fF added to the trigger's output on the schematic gave 123.6 ns,
while the 1.5 to 3 fF drawn on pstack, nstack and their couplings moved it by under 1 ns. Near its
trip at ss_cold the trigger's output moves on a fraction of a microampere, so its wire, not the
controller's, set the delay.
Attempt 1 (kept): the controller's input inverter moved from the controller's row into the lower
part of the trigger's slot, beside the trigger's output, with its own n-well and tie; the inverter
drives the long line. The trigger's output now carries 7.4 fF and the inverter's output 13.4 fF
(extracted). The offset bench at ss_cold on the extracted core gives 104.9 ns at VH and 62.0 ns at
VL (run of 2026-12-25, 16:55 UTC), under both bars. No netlist changed: the inverter is the same
two devices of tapir_splitpath, drawn elsewhere, and DRC and LVS of the core pass.

**Inner gates not found on the extracted core.** The first convert run with the core extracted
(tt, 12 pF, 2026-12-25) gave no figures: its post found no trace of v(xdut.xcore.x_ref.chg_p). The
extracted core is flat, so the gate is the net x_ref_chg_p inside xcore, and ngspice dropped the
save of a node that did not exist without a word. The convert and offset decks now save each gate
by both names, and the raw-file reader takes the flat name where the hierarchical one is missing.

**CI over its CPU budget on the extracted core.** The first CI runs on the extracted core
(2026-12-25) took 221 CPU minutes of ngspice against 180. Two causes, each timed at one corner
on 2026-12-25: the supply deck ran 80 us at a 5 ns step limit for two copies of the IP (778 s a
run), and every Schmitt trip costs about 1300 time points at trtol=1 (a mismatch sample 64 s at tt
on the extracted core). Fixes: the supply deck times one settled period of each channel, as the
mismatch deck does, in 32 us at a 20 ns step limit (about 250 s a run); the start-up and core decks
take a 20 ns step limit, since the ramps are straight lines that backward Euler integrates exactly;
and the mismatch deck runs at trtol=2 (43 s a sample, ratio within 0.005% of trtol=1 on two seeds).
Tried and not kept: trtol=7 everywhere took a mismatch sample to 26 s, but one start-up run
(ss_cold, logic supply ramping) stopped with "timestep too small" and the loop delay at ss_cold on
the first drawing moved from 118.5 to 114.3 ns. A 16 MHz clock made by XSPICE's d_osc instead of a
voltage source, whose four corners a cycle cut the analog step, took a conversion at tt and 13 pF
from 364 to 300 s, but ngspice then corrupted its heap after the run stopped on done ("corrupted
size vs. prev_size" while writing the raw file) in 7 of 15 conversions, so the host keeps its
voltage-source clock.

**Offset bench crashed at one crossing.** The re-run of `make crossings` on the final core
(2026-12-25) lost the offset bench at ss, -20 C and 1.32 V: ngspice 45 stopped with a segmentation
fault in or right after the DC sweeps for VH and VL, twice in a row, after its operating point had
fallen back on gmin and source stepping. The deck then held an XSPICE counter of oscillator edges
for its stop condition, and the reset between the sweeps and the transient, put in for an earlier
heap corruption of the same kind, did not help. The counter is now analog (each output's edge
current through 1 fF, rectified into a 1 pF capacitor), so the deck has no XSPICE node, and the
same crossing and tt and ff_hot run to the end (2026-12-25, 17:40 UTC). A first analog counter
that took ddt() of the output in a B-source counted 1 to 2.3 swings an edge and stopped the run
after one turn.

**CI failed on the landing machine with no failing row in sight.** The CI run of commit 837df27 on
the landing machine ended `SIGNOFF FAIL tapir` with `failed: spec` after 1350 s, while a clean
clone of the same commit here (2026-12-25, 20:07 to 20:45 UTC, 8 cores) ended `SIGNOFF OPEN` with
only the open items failing, and the figures that the landing run printed (the offset rows) equal
this run's to six digits. Only the end of that log was kept, so the failing row is not known. The
likeliest cause is a run that ngspice did not finish, and the benches that still hold XSPICE nodes
are the two with the sequencer in d_cosim (convert and current). `make check` now writes each
configuration's sign-off log to build/ and prints the verdicts and every failed item last, so the
end of a CI log names the row that failed.

**A planted fault stopped applying.** Redrawing the leaf schematics as circuit diagrams (2026-12-25)
kept every netlist equal but moved every line of xschem/tapir_bias.sch, so the patch of the planted
fault startup_cap_vdda, written against the old grid, no longer applied and the clean-clone run's
faults check stopped on it. The patch now cuts the wire from the buffered enable short of C1 and
puts a vdda label on C1's top plate, which gives the same netlist as the old slip
(`XC1 vdda s cap_cmim`).

**The drift bench cost far more than planned.** The drift deck was first written with three copies
of the IP in one run (steady, drifting and stepped supply), each counted over 4 + 8 + 4 periods at
tt. It did not finish within signoff's 30 minutes (2026-12-26, trtol=1), while the same deck with
two copies took 862 CPU seconds. A Schmitt trip costs about 1200 time points, every time point
solves every copy, and once the supplies differ the copies trip at different moments, so a run's
CPU grows about as the square of its copies. The bench now runs two copies twice (drift, then
step, chosen by the parameter stepped) at trtol=2 as the mismatch deck does, 567 and 527 CPU
seconds. That is still well above the few minutes that the plan allowed.

## Sense pad

**The kit's analog pad cell stalled every transient.** With a copy of sg13g2_IOPadAnalog on both
capacitor nets, the mismatch deck at tt did not reach 19 us in 900 s (29 s without it). The kit's
dantenna diode is the cause: in ngspice 45 its darea model falls into the breakdown branch over the
whole reverse range, from 3 n Vt (about 80 mV) on, so its current and diffusion charge step there,
and a timing node charging from 0 V crosses that point slowly. The solver options that let it
through (trtol=7, second-order gear, trapezoidal) are the ones the benches had given up on. The long
benches carry an equivalent that keeps every other device of the cell and puts the kit's n+ ESD
diode, whose reverse characteristic is smooth, in place of the dantenna (doc/pad.md).

**Merged NMOS clamp short of 10 fF.** The NMOS clamp's 20 fingers merged into one device with ng=20,
with the fingers' summed drain area and perimeter, gave 48.4 fF at 0.6 V and tt against the cell's
58.5 fF. With ng=1 it gave 58.5 fF but 30 to 35% less leakage, because the channel of a 4.4 um finger
leaks more per micron than one 88 um wide. The merged device keeps ng=20, and the n+ diode that
stands in for the dantenna is sized for the missing 10 fF as well (85.5 um2). The PMOS clamp merged
with ng=40 matches its fingers in both.

**The equivalent's leakage misses its rows.** The cell's leakage at tt is 81 to 190 pA into the pad
at 0.3 to 0.9 V, and about 135 to 221 pA of that is the dantenna's breakdown-branch current (about
45 pA a diode at 27 C, whatever its size), the same current that stalls the transient. No smooth
kit device follows it, so the equivalent leaks -53 to -29 pA there and misses the 3% rows at every
corner. Three further attempts (doc/attempts, pad_leakage_1 to _3) tried an off MOS leaker, the
dantenna split into small parts, and the cell's own dantennas with a small correction for the merged
clamps. Only the last meets the leakage rows (within 1.81%), and it stalls the mismatch deck as the
cell does, so the rows are printed as out of reach and listed in signoff/pending. The capacitance
rows are met within 0.53%.

**Loop delay of 0.5 ns on Cr in the offset bench.** With Cr behind the pad resistor, the switch's
gates kick the timing node back across VH for about a nanosecond just before the charge path turns
off, and the bench took the last crossing before the turn, so td_rise on Cr read 0.53 ns and the
model missed the agreement row by 1.7% at tt. The ramp's own crossing is now the first after the
previous turn (a planted kick in the offset tests checks it), and the agreement is 0.012%.

**Jitter deck: held Schmitt trigger on the wrong branch.** With 3.3 V of io supply on the pad copy
while the IP's own supply was switched off for the triggers' operating points, those points needed
gmin stepping and the trigger held below VH landed on the wrong branch. The io supply now goes off
with the oscillator's and back on for the transient. At ss_cold the node's kick before each turn
(see above) then crossed VH - 5 mV as well and the deck counted a ramp too many, so it now times the
ramps on Cr's own voltage and looks for each trip on the node after them.

**ngspice crashed at the end of four conversions.** Four convert runs with the pads (tt, 12 and 14
pF, at 0 and 100 ohm of lead) wrote their raw files and then stopped with "corrupted size vs.
prev_size" (exit -6), so signoff counted them as failed. Each was one of the first two runs of a
six-run `signoff sim` command. The same deck ran clean in 13 other runs with the pads (and 7
without), the 0 ohm pair among them when run as a command of its own. Each failed log shows the
stop on done, then "Too many iterations without convergence" as the cut-short transient returned,
then the crash while the raw file was written, as with the XSPICE clock above. The convert deck now
runs to a fixed end (160 us, after done at every corner; about 141 us at ff_hot and 14 pF) with no
stop condition. The IP is powered down after done, so the extra time costs a few seconds.
