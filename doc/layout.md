# tapir_core layout

The core is drawn by layout/tapir_core.tcl, a short Magic script that places the kit's device
generators (sg13_lv_pmos and sg13_lv_nmos) and draws the wires between them. `make layout` writes
build/layout/tapir_core.mag with its device cells, tapir_core.gds and a picture, tapir_core.png.
So far the mirrors of both channels are drawn. The switches, Schmitt triggers and split-path
controllers go in the space left on the two sides, as mirror images about the centre line.

## Floor plan

The outline is 120 x 100 um (prBoundary), with the centre line at x = 0, the reference channel on the
left and the sense channel on the right. The mirrors take the top of the middle, from x = -37.5 to
37.5 um and y = 45 to 100 um. That leaves a strip 22.5 um wide down each side and a band 75 x 45 um
below the mirrors.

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

A substrate tie runs above, between and below the sink rows and under each NMOS cascode. The PMOS
devices share one n-well, tied along its top edge by an N+ strip that is also the vdda rail.

| Pin | Layer | Place (um) |
|---|---|---|
| vdda, vbp, vbpc, vbnc, vbn, vssa | Metal3 | top edge, x = -2.5 to 2.5 |
| cref, sense | Metal3 | left and right edges, y = 73 |
| ref_src, sense_src | Metal2 | x = -36.85 and 36.85, y = 80 |
| ref_snk, sense_snk | Metal2 | x = -36.85 and 36.85, y = 66 |

The mirror outputs are ports only until the switches are drawn. The timing-node pins are stubs that
the switches will reach.

## Checks

These results are from the layout of the mirrors alone, run on 2026-12-25.

| Check | Command | Result |
|---|---|---|
| kit DRC | `run_drc.py --path=build/layout/tapir_core.gds --topcell=tapir_core --mp=1 --no_density` (kit's KLayout deck) | 0 errors |
| kit DRC through signoff | `signoff run CONFIG --only drc -j 1`, scratch configuration | pass, no violation |
| LVS | `signoff run CONFIG --only lvs -j 1`, scratch configuration | 8 devices and 12 ports match |
| tie distance and wide metal | `make layout-rules` | 0 violations of every rule |
| channel matching | `python3 -m layout.matching build/extracted/tapir_core.spice --pair ...` | largest difference 0.19 fF |

The scratch configuration was of kind analog, with this GDS as the layout and, as the schematic, a
netlist of two tapir_mirror instances whose outputs and the two timing-node pins are ports. It is
not in the repository. `signoff extract` on it wrote the flat netlist that the matching script
read. The capacitances below are the sums of the extracted wiring capacitors on each net, to every
other net and to vssa.

| Net | Reference (fF) | Sense (fF) | Sense minus reference (fF) |
|---|---|---|---|
| src | 2.452 | 2.448 | -0.004 |
| snk | 1.653 | 1.654 | +0.001 |
| ps | 9.611 | 9.417 | -0.194 |
| ns | 9.253 | 9.365 | +0.112 |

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
build/extracted/tapir_core.spice once the core has its own sign-off configuration.

## Still to draw

- The switches, Schmitt triggers and split-path controllers, a channel on each side, with the timing
  node kept short and away from the controllers' gate lines.
- The core's configuration of kind analog (signoff/core.toml) and its layout key in
  signoff/tapir.toml, after which the estimated wire loads leave tapir_channel.
- The substrate ties around the logic, and the matching check on the whole core.
