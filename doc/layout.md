# tapir_core layout

The core is drawn by layout/tapir_core.tcl, a short Magic script that places the kit's device
generators (sg13_lv_pmos and sg13_lv_nmos) and draws the wires between them. `make layout` writes
build/layout/tapir_core.mag with its device cells, tapir_core.gds and a picture, tapir_core.png.
Both channels are drawn apart from their Schmitt triggers: the mirrors in the middle, and each
channel's switch and split-path controller on its own side, as exact mirror images about the centre
line. A slot beside each switch is kept free for the Schmitt trigger, which is drawn later.

## Floor plan

The outline is 120 x 100 um (prBoundary), with the centre line at x = 0, the reference channel on the
left and the sense channel on the right. The mirrors take the top of the middle, from x = -37.5 to
37.5 um and y = 45 to 100 um. Each channel's controller lies in the band below them, and its switch
and Schmitt trigger slot in the strip down its side. Places below are given for the reference
channel. The sense channel's are the same with x negated. The script draws both switches,
controllers and slots from one procedure, so each of their wires has its mirror image in the other
channel (the vdda drop at x = -2.5 aside).

| Block | x (um) | y (um) | Contents |
|---|---|---|---|
| mirrors | -37.5 to 37.5 | 45 to 100 | both channels, in the rows below |
| controller | -35.0 to -3.4 | 30.1 to 41.7 | 18 columns, each a PMOS over an NMOS on one gate net, with a routing channel between the rows |
| switch gate lines | -37.9 to -42.7 | 33 to 77 | rst, dis_n, dis_p, chg_n and chg_p on Metal2, 1.2 um apart |
| switch | -43.2 to -46.9 | 67.5 to 77.5 | XMNC, XMPC, XMPD, XMND and XMNR from top to bottom, turned so that their gates run across |
| Schmitt trigger slot | -47.0 to -59.5 | 50.0 to 85.2 | free, with its rails and the timing node across it |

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
channel's sink has four 2.1 um fingers, while the schematic's XMN1 is w=8.4u ng=2. LVS adds the
widths and ignores ng, so the two agree, but the schematic's junction estimate is for two fingers.

The cascodes have no rail diffusion, so each channel's are drawn apart, with ps (or ns) on the outer
strips and src (or snk) on the centre strip. The ps and ns connections run on Metal2 tracks, one a
channel. Each track runs from its own cascode to just past the far strip of the other channel, so
the two tracks are mirror images apart from their height. The ns tracks reach the sink rows through
Metal3 drops, and the sense drops continue up to the reference track's height, so each net crosses the
other's track once and both have the same length of Metal3.

The bias lines enter at the top as a bundle of six Metal3 lines, 0.3 um wide on a 1 um pitch:
vdda, vbp, vbpc, vbnc, vbn and vssa from left to right. vbpc and vbnc branch to the cascode gates on
Metal2 lines that run across the whole mirror, so both channels' gates see the same branch.

The controller's columns follow the signal: output buffer, output gate, input and phase inverters,
the four delay inverters (L = 1.6 um), the NAND3 and its inverter, the NOR3's inverter and the NOR3,
and the run inverter for rst. Gate contacts face the channel between the rows, where the PMOS and
NMOS contacts of a column are joined on Metal1 and tapped onto one of nine Metal3 tracks
(y = 33.1 to 37.9 um, 0.6 um apart). Drains reach the tracks on Metal2, and the inner nodes of the
series stacks join neighbouring columns on Metal1. The input track lies between phase, which follows
it, and run, which is quiet while the channel runs. The five switch gate lines leave the outer end of
the channel and run up beside the mirror, and the input line runs up to the slot.

The switch devices are turned so that their gate contacts face the centre line and the gate lines.
Their source and sink strips are joined on Metal2 over the devices and taken to src (y = 80 um) and
snk (y = 66 um), and snk crosses the gate lines on Metal3. The timing-node strips run outwards on
Metal1 to a spine at x = -45.0 um, and from there on Metal3 at y = 73 um across the slot to the pin.
So the timing node meets the gate lines only inside the switch devices, where it has 0.34 fF to all
five together.

A substrate tie runs above, between and below the sink rows, under each NMOS cascode, under the
controller's NMOS row (y = 30.4 um, from x = -35 to 35 um), under the switch's reset device and along
the bottom of each slot. The PMOS devices of the mirrors share one n-well, tied along its top edge by
an N+ strip that is also the vdda rail. The controller's PMOS row, the switch's two PMOS and the top of
each slot each have an n-well of their own with its tie. vdda reaches the controllers' rail
(y = 41 um) down the vdda line of the bias bundle, which is extended on Metal3 to y = 41 um, so the
bias lines vbnc and vbn run between vdda and vssa. The switches and slots take vdda from the
mirrors' n-well tie, carried outwards on Metal1 at y = 93.45 um. vssa comes down from the sink rows'
ties on Metal2 at x = -37.3 um and goes on to the slot on Metal2 at x = -44.2 um.

| Pin | Layer | Place (um) |
|---|---|---|
| vdda, vbp, vbpc, vbnc, vbn, vssa | Metal3 | top edge, x = -2.5 to 2.5 |
| cref, sense | Metal3 | left and right edges, y = 73 |
| run_ref, run_sense | Metal2 | bottom edge, x = -3.0 and 3.0 |
| osc_ref, osc_sense | Metal2 | bottom edge, x = -4.79 and 4.79 |
| phase_ref, phase_sense | Metal2 | x = -47.5 and 47.5, y = 51.0, in the Schmitt trigger slots |

phase_ref and phase_sense are the controllers' inputs. They are ports only until the Schmitt
triggers are drawn, so that the core can be compared without them.

## Schmitt trigger slot

Each slot is 12.5 x 35.2 um (x = -47.0 to -59.5 um, y = 50.0 to 85.2 um on the reference side),
sized for six devices with gates of up to 3 x 4 um and two small inverters. What it holds now:

| Net | Where it lands |
|---|---|
| input (timing node) | Metal3 line at y = 73 um across the whole slot, from the switch's spine to the pin |
| output (phase) | end of the Metal2 line at x = -47.5 um, y = 51.2 um (the phase_ref port) |
| vssa | Metal1 rail over a substrate tie along y = 50.0 um |
| vdda | Metal1 rail over an N+ tie along y = 85.2 um, in an n-well from y = 84.4 to 86.0 um |

The trigger's NMOS devices must lie within 20 um of a substrate tie (the slot's bottom tie, or the
switch's tie at y = 67.8 um), which `make layout-rules` checks. Its input gates should tap the
timing node from the slot's side, so the node stays clear of the gate lines.

## Checks

These results are from the layout without the Schmitt triggers, run on 2026-12-25.

| Check | Command | Result |
|---|---|---|
| kit DRC | `run_drc.py --path=build/layout/tapir_core.gds --topcell=tapir_core --run_dir=DIR --mp=1 --no_density` (kit's KLayout deck) | 0 errors |
| kit DRC through signoff | `signoff run CONFIG --only drc,lvs -j 1`, scratch configuration | pass, no violation |
| LVS | the same run | 90 devices and 14 ports match |
| tie distance and wide metal | `make layout-rules` | 0 violations of every rule |
| channel matching | `signoff extract CONFIG tapir_core`, then `make layout-match` | largest difference 0.177 fF (ps) |

The scratch configuration was of kind analog, with this GDS as the layout and, as the schematic, a
netlist of tapir_core whose channels hold the mirror, switch and split-path controller but no
Schmitt trigger, with each channel's phase as a port (phase_ref, phase_sense). It is not in the
repository. `signoff extract` on it wrote the flat netlist that the matching script read. The
capacitances below are the sums of the extracted wiring capacitors on each net, to every other net
and to vssa. The timing nodes have no trigger input yet.

| Net | Reference (fF) | Sense (fF) | Sense minus reference (fF) |
|---|---|---|---|
| timing node | 3.393 | 3.393 | 0.000 |
| src | 4.124 | 4.120 | -0.004 |
| snk | 3.919 | 3.920 | +0.001 |
| ps | 9.656 | 9.479 | -0.177 |
| ns | 9.305 | 9.418 | +0.113 |

The same extraction gives these wire loads, the same in both channels, against the estimates that
tapir_channel still carries:

| Net | Extracted (fF) | Estimate in tapir_channel (fF) |
|---|---|---|
| timing node, without the trigger | 3.39 | 10 |
| src, snk | 4.12, 3.92 | 2 each |
| phase | 11.01 | 2 |
| chg_p, chg_n | 12.52, 11.09 | 2 each |
| dis_p, dis_n | 10.32, 10.40 | 2 each |
| rst | 9.20 | 2 |
| out | 3.78 | 5 |

The gate lines and phase are five to six times their estimates, and 70 to 90% of each (rst aside) is
coupling to the neighbouring lines and tracks. The only neighbours from different paths are chg_n
and dis_p (4.0 fF). phase couples most to run, which is quiet while the channel runs, and to the
controller's own phase, which follows it. The split-path bench has not been run with these loads.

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

## Still to draw

- The Schmitt triggers, in their slots, after which the phase ports go.
- The core's configuration of kind analog (signoff/core.toml) and its layout key in
  signoff/tapir.toml, after which the estimated wire loads leave tapir_channel.
