# tapir_core layout

The core is drawn by layout/tapir_core.tcl, a short Magic script that places the kit's device
generators (sg13_lv_pmos and sg13_lv_nmos) and draws the wires between them. `make layout` writes
build/layout/tapir_core.mag with its device cells, tapir_core.gds and a picture, tapir_core.png.
Both channels are drawn in full: the mirrors in the middle, and each channel's switch, Schmitt
trigger and split-path controller on its own side, as exact mirror images about the centre line.

## Floor plan

The outline is 120 x 100 um (prBoundary), with the centre line at x = 0, the reference channel on the
left and the sense channel on the right. The mirrors take the top of the middle, from x = -37.5 to
37.5 um and y = 45 to 100 um. Each channel's controller lies in the band below them, and its switch
and Schmitt trigger slot in the strip down its side. Places below are given for the reference
channel. The sense channel's are the same with x negated. The script draws both switches,
Schmitt triggers and controllers from one procedure, so each of their wires has its mirror image in
the other channel (the vdda drop at x = -2.5 aside).

| Block | x (um) | y (um) | Contents |
|---|---|---|---|
| mirrors | -37.5 to 37.5 | 45 to 100 | both channels, in the rows below |
| controller | -35.0 to -3.4 | 30.1 to 41.7 | 18 columns, each a PMOS over an NMOS on one gate net, with a routing channel between the rows |
| switch gate lines | -37.9 to -42.7 | 33 to 77 | rst, dis_n, dis_p, chg_n and chg_p on Metal2, 1.2 um apart |
| switch | -43.2 to -46.9 | 67.5 to 77.5 | XMNC, XMPC, XMPD, XMND and XMNR from top to bottom, turned so that their gates run across |
| Schmitt trigger slot | -47.0 to -59.5 | 50.0 to 85.2 | the trigger's two rows about the timing node, its rails and ties |

The mirrors are drawn in five rows.

| Row | y (um) | Devices | Arrangement |
|---|---|---|---|
| PMOS source | 88 | XMP1 of both channels, 10 fingers of W/L 8/4.4 | dummy, ref, sense, sense, ref, dummy in two-finger slots |
| PMOS cascodes | 84 | XMP2, 2 fingers of W/L 16/2, at x = -28.5 (ref) and 28.5 (sense) | one device a channel, mirror images |
| NMOS cascodes | 66 | XMN2, 2 fingers of W/L 8/2, at x = -28.5 and 28.5 | one device a channel, mirror images |
| NMOS sink, upper | 54 | XMN1, 2 fingers of W/L 2.1/16.8 a channel | ref, sense, with end dummies |
| NMOS sink, lower | 48 | XMN1, 2 fingers a channel | sense, ref, with end dummies |

The output devices are interleaved across the channels with the source diffusion outermost in each
slot, so every shared diffusion is a rail (vdda or vssa) and the end dummies have all four terminals
on the rail. The sink's end dummies are 2 um long rather than 16.8 um, which would make each row
104 um long. They still give the outer fingers a neighbour gate and a continued diffusion. Each
channel's sink has four 2.1 um fingers, as the schematic's XMN1 (w=8.4u ng=4) has.

The cascodes have no rail diffusion, so each channel's are drawn apart, with ps (or ns) on the outer
strips and src (or snk) on the centre strip. The ps and ns connections run on Metal2 tracks, one a
channel. Each track runs from its own cascode to just past the far strip of the other channel, so
the two tracks are mirror images apart from their height. The ns tracks reach the sink rows through
Metal3 drops, and the sense drops continue up to the reference track's height, so each net crosses the
other's track once and both have the same length of Metal3.

The bias lines enter at the top as a bundle of six Metal3 lines, 0.3 um wide on a 1 um pitch:
vdda, vbp, vbpc, vbnc, vbn and vssa from left to right. vbpc and vbnc branch to the cascode gates on
Metal2 lines that run across the whole mirror, so both channels' gates see the same branch.

The controller's columns follow the signal: output buffer, output gate, phase inverter,
the four delay inverters (L = 1.6 um), the NAND3 and its inverter, the NOR3's inverter and the NOR3,
and the run inverter for rst. Gate contacts face the channel between the rows, where the PMOS and
NMOS contacts of a column are joined on Metal1 and tapped onto one of nine Metal3 tracks
(y = 33.1 to 37.9 um, 0.6 um apart). Drains reach the tracks on Metal2, and the inner nodes of the
series stacks join neighbouring columns on Metal1. The input track (in_b) lies between phase, which
follows it, and run, which is quiet while the channel runs. The five switch gate lines leave the
outer end of the channel and run up beside the mirror, and the input line runs up to the slot.
The controller's input inverter (XMPIN, XMNIN) is not in the row: it sits in the slot beside the
Schmitt trigger (below), so that the trigger drives only its own few micrometres of wire and the
inverter drives the line to the controller. Its column's place in the row at x = -8.7 um is left
empty.

The switch devices are turned so that their gate contacts face the centre line and the gate lines.
Their source and sink strips are joined on Metal2 over the devices and taken to src (y = 80 um) and
snk (y = 66 um), and snk crosses the gate lines on Metal3. The timing-node strips run outwards on
Metal1 to a spine at x = -45.0 um, and from there on Metal3 at y = 73 um across the slot to the pin.
So the timing node meets the gate lines only inside the switch devices, where it has 0.34 fF to all
five together.

A substrate tie runs above, between and below the sink rows, under each NMOS cascode, under the
controller's NMOS row (y = 30.4 um, from x = -35 to 35 um), under the switch's reset device, under
the Schmitt trigger's NMOS row and along the bottom of each slot. The PMOS devices of the mirrors
share one n-well, tied along its top edge by an N+ strip that is also the vdda rail. The
controller's PMOS row has an n-well of its own with its tie. The switch's two PMOS and the trigger's
PMOS row share a third in each channel, tied beside the switch's spine and along the top of the
slot. vdda reaches the controllers' rail (y = 41 um) down the vdda line of the bias bundle, which is
extended on Metal3 to y = 41 um, so the bias lines vbnc and vbn run between vdda and vssa. The
switches and slots take vdda from the mirrors' n-well tie, carried outwards on Metal1 at y = 93.45
um. vssa comes down from the sink rows' ties on Metal2 at x = -37.3 um and goes on to the slot on
Metal2 at x = -44.2 um.

| Pin | Layer | Place (um) |
|---|---|---|
| vdda, vbp, vbpc, vbnc, vbn, vssa | Metal3 | top edge, x = -2.5 to 2.5 |
| cref, sense | Metal3 | left and right edges, y = 73 |
| run_ref, run_sense | Metal2 | bottom edge, x = -3.0 and 3.0 |
| osc_ref, osc_sense | Metal2 | bottom edge, x = -4.79 and 4.79 |

These are exactly the ports of spice/tapir_core.spice, each labelled on its metal in the top cell.

## Schmitt trigger

Each trigger fills the slot beside its switch (x = -47.0 to -59.5 um, y = 50.0 to 85.2 um on the
reference side). The PMOS devices form a row just above the timing node's Metal3 line at y = 73 um,
and the NMOS devices a row just below it, each row from the slot's inner edge outwards. The input
devices turn their gate contacts towards the node and the feedback devices turn theirs away. Every
device is a single finger, with its W and L taken from one line of a table at the head of the
trigger's part of the script, and the script places the rows from the sizes of the generated
cells. A resize is therefore a one-line edit for each device, and the script stops if a row no
longer fits its slot. The drawn sizes (below) are the trigger's new sizing for matching, which
netlist/tapir_schmitt.spice of this revision does not carry yet, so an LVS against that netlist
fails on these six devices.

| Device | Drain, gate, source | W / L (um) | Row, from the inner edge | x (um), reference |
|---|---|---|---|---|
| XMP2 | out, in, pstack | 6.85 / 0.59 | PMOS, first | -47.6 to -48.9 |
| XMP1 | pstack, in, vdda | 2.8 / 1.44 | PMOS, second | -49.5 to -51.6 |
| XMP3 | vssa, out, pstack | 2.96 / 1.03 | PMOS, third | -52.2 to -53.9 |
| XMN3 | vdda, out, nstack | 3.1 / 2.73 | NMOS, first | -47.6 to -51.0 |
| XMN2 | out, in, nstack | 3.95 / 1.63 | NMOS, second | -51.6 to -53.9 |
| XMN1 | nstack, in, vssa | 1.3 / 2.83 | NMOS, third | -54.5 to -58.0 |

The PMOS diffusions start at y = 74.45 um and the NMOS diffusions end at y = 71.5 um. The input
gates of each row are joined by a Metal1 bar along the row's node side, and the two bars meet on a
short Metal1 line at x = -51.95 um that is tapped up to the node's Metal3 line. The node's wire
inside the trigger is about 11 um of Metal1 and one via stack. The node's Metal3 line crosses the
whole slot in any case, on its way from the switch to the pin.

| Net | Where it runs |
|---|---|
| timing node (in) | Metal1 bars at the input gates, tapped up to the Metal3 line at y = 73 um |
| out (phase) | a Metal2 line at x = -47.5 um from the input inverter's gate tap (y = 60 um) up the slot's inner edge to both drains and both feedback gates |
| pstack | XMP2 to XMP1 on Metal1, on to XMP3 on Metal2 |
| nstack | XMN3 to XMN2 on Metal1, on to XMN1 on Metal2 |
| vdda | XMP1 straight up to the slot's rail at y = 85.2 um, XMN3 from the switch's vdda line at x = -46.3 um, which runs on down to the input inverter's well tie (y = 63.8 um) |
| vssa | XMN1 straight down to the slot's rail at y = 50.0 um, XMP3 down a Metal2 line at x = -59.2 um |

The controller's input inverter stands in the slot's lower part, its gate at x = -49.6 um: the
NMOS (W/L 0.2/0.2, gate contacted by hand above it) with its diffusion top at y = 58.4 um and its
source down to the slot's vssa rail, the PMOS (0.3/0.2) from y = 61.6 um in an n-well of its own
with a tie at y = 63.8 um, fed over Metal3 from the vdda line at x = -46.3 um. The gate is tapped on
Metal1 at y = 60 um onto the trigger's output line, and both drains drop on Metal2 to y = 51.2 um
and run across to x = -47.5 um, where the input line goes down to the controller's in_b track.

A substrate tie runs under the NMOS row (y = 66.45 um with these sizes), so every NMOS of the
trigger is within 5 um of a tie. The slot's n-well covers the PMOS row and reaches down to
y = 71.93 um, the bottom of the switch's n-well, which it joins.

## Checks

These results are from the whole core, run on 2026-12-25.

| Check | Command | Result |
|---|---|---|
| kit DRC | `python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/layout/tapir_core.gds --topcell=tapir_core --run_dir=DIR --mp=1 --no_density --density_thr=1` | 0 errors |
| kit DRC through signoff | `signoff run CONFIG --only drc,lvs -j 1`, scratch configuration | pass, no violation |
| LVS | the same run | 102 devices and 12 ports match |
| tie distance and wide metal | `make layout-rules` | 0 violations of every rule |
| channel matching | `signoff extract CONFIG tapir_core`, then `make layout-match` | largest difference 0.177 fF (ps) |

run_drc.py hands --density_thr, which defaults to the number of cores, to the main deck as its
thread count, so --density_thr=1 keeps that deck on one thread.

The scratch configuration was of kind analog, with this GDS as the layout. Its schematic was a copy
of spice/tapir_core.spice and spice/tapir_channel.spice without the estimated wire loads (the cw_
capacitors), over netlist/tapir_mirror.spice, tapir_switch.spice and tapir_splitpath.spice of this
revision and a tapir_schmitt netlist at the sizing drawn here. It is not in the repository.

| Pair | Reference (fF) | Sense (fF) | Sense minus reference (fF) |
|---|---|---|---|
| timing node (cref, sense) | 8.520 | 8.520 | 0.000 |
| src | 4.126 | 4.122 | -0.004 |
| snk | 3.905 | 3.906 | +0.001 |
| ps | 9.656 | 9.479 | -0.177 |
| ns | 9.305 | 9.418 | +0.113 |

`signoff extract` on the scratch configuration wrote the flat netlist that the matching script read.
Each figure is the sum of the extracted wiring capacitors on the net, to every other net and to
vssa. Only the mirror's own nets differ, because the two channels take different places in the
common-centroid rows. Every net of the two channels is listed here for the record (extracted, the
same run):

| Net | Reference (fF) | Sense (fF) | Sense minus reference (fF) |
|---|---|---|---|
| timing node (cref, sense) | 8.520 | 8.520 | 0.000 |
| x_mirror/ps | 9.656 | 9.479 | -0.177 |
| src | 4.126 | 4.122 | -0.004 |
| snk | 3.905 | 3.906 | +0.001 |
| x_mirror/ns | 9.305 | 9.418 | +0.113 |
| x_schmitt/pstack | 1.706 | 1.706 | 0.000 |
| x_schmitt/nstack | 1.400 | 1.400 | 0.000 |
| phase | 18.107 | 18.107 | 0.000 |
| chg_p | 12.469 | 12.469 | 0.000 |
| chg_n | 11.090 | 11.090 | 0.000 |
| dis_p | 10.317 | 10.317 | 0.000 |
| dis_n | 10.401 | 10.401 | 0.000 |
| rst | 9.198 | 9.198 | 0.000 |
| x_splitpath/in_b | 3.802 | 3.802 | 0.000 |
| x_splitpath/phase | 9.745 | 9.745 | 0.000 |
| x_splitpath/delay1 | 2.580 | 2.580 | 0.000 |
| x_splitpath/delay2 | 2.586 | 2.586 | 0.000 |
| x_splitpath/delay3 | 2.585 | 2.585 | 0.000 |
| x_splitpath/phase_delayed | 5.473 | 5.473 | 0.000 |
| x_splitpath/out_b | 2.919 | 2.919 | 0.000 |
| x_splitpath/charge_stack1 | 0.231 | 0.231 | 0.000 |
| x_splitpath/charge_stack2 | 0.228 | 0.228 | 0.000 |
| x_splitpath/discharge_stack1 | 0.392 | 0.392 | 0.000 |
| x_splitpath/discharge_stack2 | 0.393 | 0.393 | 0.000 |
| x_splitpath/output_stack | 0.233 | 0.233 | 0.000 |
| out (osc_ref, osc_sense) | 3.775 | 3.775 | 0.000 |

Of the timing node's 8.52 fF, 2.82 fF is to vssa, 2.72 fF to vdda (the node's line and the PMOS gate
bar run over the slot's n-well), 0.73 fF to phase, 0.60 fF to snk, 0.51 fF to src, 0.47 fF to
pstack, 0.34 fF to nstack and 0.34 fF to the five switch gate lines together. The estimated wire
loads that tapir_channel still carries compare with the extraction as follows:

| Net | Extracted (fF) | Estimate in tapir_channel (fF) |
|---|---|---|
| timing node | 8.52 | 10 |
| src, snk | 4.13, 3.91 | 2 each |
| phase | 18.11 | 2 |
| chg_p, chg_n | 12.47, 11.09 | 2 each |
| dis_p, dis_n | 10.32, 10.40 | 2 each |
| rst | 9.20 | 2 |
| out | 3.78 | 5 |

The gate lines are four to six times their estimates and phase nine times. 70 to 90% of each gate
line (rst aside) is coupling to the neighbouring lines and tracks. The only neighbours from
different paths are chg_n and dis_p (4.0 fF). phase grew from 11.0 fF to 18.1 fF with the trigger,
most of it on the Metal2 line up the slot's inner edge. Its largest parts are 5.3 fF to vssa,
3.7 fF to run, which is quiet while the channel runs, and 2.8 fF to the controller's own phase,
which follows it. Neither the split-path bench nor the trigger's delay has been run with these
loads.

The tables above are the first drawing's. With the controller's input inverter moved into the slot
(extraction by `make layout-match`, 2026-12-25, 16:50 UTC), phase carries 7.372 fF (2.74 fF to
vssa, 2.45 fF to vdda, 0.73 fF each to nstack and the timing node, 0.56 fF to pstack), and the
inverter's output x_splitpath/in_b, now the long line, 13.392 fF. x_splitpath/phase is 9.638 fF,
x_splitpath/out_b 2.629 fF, chg_p 12.473 fF, the timing node 8.528 fF and snk 3.916 / 3.917 fF;
every other net is as listed, and the two channels still match to 0.177 fF (ps).

## Planted fault

tests/faults/source_finger_crossed.patch moves one via of the PMOS source row onto the other
channel's track. Strip 8, the shared drain of the reference channel's right-hand pair of XMP1
fingers, then feeds the sense channel's ps track, so the reference source keeps two of its four
fingers and the sense source has six. Applied with `patch -p1` in a copy of the repository, the
layout still builds with `make layout`, the kit's DRC (through signoff) and `make layout-rules`
pass, and LVS fails (`signoff run CONFIG --only lvs` on the scratch configuration, 2026-12-25):

```
fail tapir_core: x_ref/x_mirror/XMP1 is sg13_lv_pmos W=32 L=4.4 in the schematic and W=16 L=4.4
in the layout; x_sense/x_mirror/XMP1 is sg13_lv_pmos W=32 L=4.4 in the schematic and W=48 L=4.4
in the layout
```

The same copy without the patch passes DRC, LVS and the layout rules.

## Rule and matching scripts

layout/rules.py reads a GDS and measures two sets of the kit's rules, taking the layer numbers from
the kit's KLayout layer file. It prints one line a violation and a count for each rule, and exits 1
on a violation and 2 when the kit, the GDS or its top cell cannot be read.

| Rule | Layers | Limit |
|---|---|---|
| LU.b | N+ active outside n-well, P+ active in p-well (the substrate tie) | every point of the N+ area within 20 um of a tie |
| M1.e | Metal1 beside a line wider than 0.3 um, parallel run over 1 um | 0.22 um |
| M1.f, M2.f to M5.f | beside a line wider than 10 um, run over 10 um | 0.6 um |
| M2.e to M5.e | Metal2 to Metal5 beside a line wider than 0.39 um, run over 1 um | 0.24 um |
| TM2.bR | TopMetal2 beside a line wider than 5 um, run over 50 um | 5 um |

The N+ area and the tie follow the kit's deck (pSD and nSD.block set the type, PWell.block, NWell
and the DigiSub edge take away from the p-well). The kit's deck flags an N+ area only when no part
of it comes near a tie. This script takes the Euclidean distance from every point, so a long device
with a tie at one end fails here.

layout/matching.py sums every capacitor on each net of the flat extracted netlist and compares the
pairs cref and sense, then src, snk, ps and ns of x_ref and x_sense. It exits 1 on a pair more than
2 fF apart and 2 on a missing file, net or capacitor. `make layout-match` runs it on
build/extracted/tapir_core.spice, the netlist that `signoff extract` writes. Other pairs can be
given with `--pair LABEL:REF:SENSE` (the wire loads above were read that way).

## In sign-off

The trigger's sizing drawn here is the one in xschem/tapir_schmitt.sch. signoff/core.toml holds the
core with this GDS as its layout and spice/tapir_core.spice as its schematic, which has no estimated
wire loads any more. signoff/tapir.toml has the same layout key, so every bench there simulates the
extracted core (capacitance only). The planted fault above is an entry of signoff/core.toml that
LVS must catch. `make layout-picture` copies the picture to doc/tapir_core_layout.png.
