# Sequencer flow

The conversion sequencer (`tapir_sequencer`) is taken from its RTL to a routed GDS by the stock OpenROAD-flow-scripts flow on the ihp-sg13g2 platform, with the sg13g2_stdcell library at 16 MHz (62.5 ns). `flow/run.py` runs the flow into `build/flow/`, times the routed design in OpenSTA and prints its figures as `name = number` lines. The sign-off bench `flow` in `signoff/tapir.toml` runs the same script, and `make flow` runs it by hand.

![Routed sequencer](sequencer_layout.png)

The picture is drawn from the flow's GDS by `make flow-picture` (with `layout/plot.py`).

## What the flow does

Yosys reads the SystemVerilog through its slang front end and maps it at the typical corner. OpenROAD then places the cells in a square die, builds the clock tree, repairs setup and hold at the slow and fast corners together, routes and fills the rows. The flow writes its own parasitics (OpenRCX, with the platform's single set of rules) into `6_final.spef`.

The judged slack comes from a separate OpenSTA session for each corner (`flow/timing.tcl`). Each session reads the routed netlist, the SPEF, one Liberty file and the SDC, propagates the clock and applies a 5% derate (0.95 early, 1.05 late) to cells and nets. The script prints the worse of the two corners as `setup_slack_ns` and `hold_slack_ns`, and each corner on its own line. `route_violations` is the last count the detailed router logged, and it must agree with the number of entries in its DRC report. A failed step, a missing report, a line that doesn't parse or a time-out (one hour for the flow, ten minutes for each timing session) makes the script exit with status 1.

| Corner | Liberty | Supply | Temperature |
|--------|---------|--------|-------------|
| slow | sg13g2_stdcell_slow_1p08V_125C | 1.08 V | 125 C |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 1.32 V | -40 C |

## Constraints

The clock `clk` has a 62.5 ns period, 0.2 ns of setup and 0.05 ns of hold uncertainty. The inputs `start` and `n` come from registers on the same clock, and the outputs go to such registers, so each port gets 30% of the period as its longest delay and none as its shortest. These budgets count from the mean clock arrival at our registers once the tree is built (`at_mean_arrival` from signoff's SDC helpers), so the tree's latency is not charged to the ports. Inputs are driven by `sg13g2_buf_4`, and every output carries 10 fF.

`osc_ref` and `osc_sense` are free-running and each is taken in by its own two-stage synchroniser, on both clock edges. `rst_n` clears the reset synchroniser at once and is released through it. We therefore declare false paths from these three ports. The four first-stage registers of the oscillator synchronisers are reported as unconstrained endpoints, which is expected. The internal reset (`reset_sync[1]`) stays timed by recovery and removal checks.

The longest path is the half-cycle one from the falling-edge synchroniser stages to the rising-edge registers, so the setup slack is about 30 ns rather than the full period.

## Settings that mattered

| Setting | Value | Reason |
|---------|-------|--------|
| `CORNERS` | slow fast | the stock flow repairs one corner otherwise |
| `HOLD_SLACK_MARGIN` | 0.1 ns | keeps hold met at the fast corner after routing |
| `CTS_CLUSTER_SIZE` | 8 | Liberty's fanout limit of 8 also binds the clock tree's leaves |
| `CTS_BUF_DISTANCE` | 100 um | the root of the tree needs it for the same limit |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | the SDC is read again once the tree exists, so that the port budgets follow the tree, and only then is timing repaired |
| `MAKE_TRACKS` | `flow/make_tracks.tcl` | the platform's tracks miss the cells' grid; 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| `FASTROUTE_TCL` | `flow/fastroute.tcl` | layer adjustment of 0.3, which shortens routing |
| `FILL_CELLS` | sg13g2_fill_1, sg13g2_fill_2 | decap cells break rule M1.b |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 60%, 0.75 | a tight die; the power ring needs the core margin of 17.5 um on each side |
| `USE_FILL` | 0 | no metal density fill, to save time |
| `OR_SEED` | 1 | fixed seed |

`TMPDIR` is set to `/tmp` for the flow, because Yosys's ABC can hang under a long temporary path. The flow's own `make lvs` is not run, as it fails with the installation on this machine.

## Results

From `/usr/bin/time -v make flow` on 2026-12-26 (03:20 to 03:23 UTC), with `NUM_CORES=2`, on the
sequencer that counts its reference periods in two windows around the sense window:

| Figure | Value |
|--------|-------|
| Worst setup slack (slow corner) | 30.072 ns |
| Setup slack, fast corner | 30.649 ns |
| Worst hold slack (fast corner) | 0.111 ns |
| Hold slack, slow corner | 0.334 ns |
| Detailed-routing violations | 0 |
| Cells, fill excluded | 1354 (174 registers) |
| Cell area | 21,092 um² |
| Core utilization | 66% |
| Die | 215.1 um × 215.1 um |
| CPU time (user + sys) | 258 s (242 + 16) |
| Wall time | 172 s |

Detailed routing takes about 176 s of that CPU time and global routing 26 s, so the bench adds
about 4 CPU minutes to CI. The sequencer that counted each channel in one window took 874 cells
(153 registers, 15,406 um²) on a 186.2 um die and 161 CPU seconds, with the same slack to within
0.06 ns. The second window adds a register for the sense total, the window index, the table's
period split and the adder that carries count_ref on from its first window.

## Caveats

Both corners are timed on the same typical parasitics, because the platform gives OpenRCX one set of rules, so only the derate stands in for slow and fast interconnect. At 16 MHz the wires are a small part of every path. The flow's DRC and LVS steps are not part of this bench.
