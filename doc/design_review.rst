Design review
=============

The plan was reviewed before any design work. Concrete cases were worked through it (headroom,
range, start-up and stability at the worst corner, the sequencer's mode changes, the CPU time of the
longest run), and only faults that a failing case could show were kept. The plan carries every fix
below. A second reading of the plan added cases S1 to S4, which were checked against the circuit and
logic as built. Cases R8 to R12 came from reading the first circuit's netlists, waveforms and
sign-off run against the plan for the corners, the layout and the model. Cases R13 to R18 came from
running the landed IP as the chip carries it: the kit's analog pad cell on the sense pin, a long
sensor lead, a supply that moves between the count windows, and the model at loads it was not
fitted at. R16 and R17 (the drawn core's asymmetries and a swap mode) are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 33 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_hot a conversion ends with the sense node at VH. en clamps the sink off, so the node holds
       inside the Schmitt window and the Schmitt trigger draws about 1 uA in power-down.
     - high
     - Each timing node has a reset NMOS to vssa driven by run low, independent of the bias. Its
       junction is counted in Cp.
     - powerdown_current (current bench, powered down by the sequencer with the node near VH)
   * - R2
     - At ff_hot, 14 pF and n = 8, counting one clock edge gives about 366 and 436 counts, so
       quantisation alone costs 0.5% and the count error reaches 1.35%.
     - high
     - f at most 240 kHz at ff_hot, both clock edges counted, analog total budgeted at 0.64% with
       Cp at most 0.2 pF.
     - function (convert at every corner); model_agreement (model against the extracted transistors)
   * - R3
     - The loop delay t_d counts twice in the period (the overshoot is undone on the next ramp), so
       the offset was underestimated by almost half.
     - medium
     - T = 2 (C + Cp) dV / I + 4 t_d + 2 t_gap, with t_d at most 6 ns at ff_hot and 12 ns at ss_cold.
     - ratio_error at every corner; model_agreement, whose model counts each delay twice
   * - R4
     - A beta multiplier on rhigh gives 1.2 uA at ss_cold, so the first good period comes after 20 us.
     - high
     - The reference uses rppd, and the plan bounds f and I / dV per corner.
     - startup and bias_startup at every corner, supply settled and ramped
   * - R5
     - en falls and pulls the start-up node below vssa. A wake 125 ns later finds the coupling
       capacitor charged the wrong way and the bias stays off.
     - medium
     - The power-down clamps empty the coupling capacitor while en is low, and the sequencer keeps
       en low for at least 32 cycles.
     - startup (second wake 2 us after a power-down); the sequencer's back-to-back case in its
       Icarus test
   * - R6
     - An open sensor leaves only Cp on the sense node. The sense count is about 22 and done rises
       with a plausible result.
     - medium
     - The sequencer raises error on a period under 16 cycles as well as after 4096 cycles with no edge.
     - sequencer_bench (open sensor, only Cp, and shorted sensor, over the model)
   * - R7
     - One 13 pF cap_cmim of 93 x 93 um breaks the kit's largest-MIM rule (MIM.g), and CI would not
       see it because Cr is outside the drawn core.
     - medium
     - Cr is two cap_cmim of 65.8 x 65.8 um in parallel.
     - tests/test_mim_area.py, until a layout that holds Cr passes the kit's DRC
   * - R8
     - The ratio error rests on two large offsets that cancel: a loop delay of 50 to 107 ns and a
       step of 11 to 15 mV at each turn from the mirror output that reconnects. A resize that
       lengthens the delay adds about 0.08% of ratio error for every 10%.
     - high
     - The offset bench measures the delay at the slopes of 12 pF and of Cr, and the step and its
       charge at each turn, at every corner. The Schmitt resize held the delay at ss_cold below the
       first circuit's on the schematic. On the drawn core the trigger's 18 fF output wire put it
       above, and the controller's input inverter moved into the trigger's slot brought it back
       under both bars (doc/failures.md).
     - offset_td_rise_limit and offset_td_fall_limit (ss_cold, the first circuit's 107.2 and 63.8 ns
       as bars); the offset rows, which the agreement bench prints and the model takes as its
       parameters; ratio_error at ss_cold and 12 pF; model_agreement
   * - R9
     - ratio_sigma was 0.836% on 30 seeds, and a fresh draw of 30 seeds on the extracted core could
       exceed 1%.
     - high
     - The sigma was split with mm_ok=0 on one block at a time and a cell Monte Carlo of the trigger.
       The trigger's delay varies by under 2 ns between seeds, so its share is the static window,
       and the window's four main devices got twice their area.
     - doc/mismatch.md (split, cell Monte Carlo, 100 seeds: 0.624%, upper bound 0.708% on the
       schematic, 0.636% and 0.721% on the final extracted core); ratio_sigma
   * - R10
     - The simulation budget did not close once the core runs extracted.
     - medium
     - One mismatch sample is cut to one settled period of each channel and runs at trtol=2, the
       supply bench likewise, and the start-up and core decks take a 20 ns step limit. The
       agreement bench has its own deck without the sequencer, two periods a channel, and runs the
       offset deck in place of the offset bench. The current bench counts two periods a channel.
       The model's planted fault is caught by the trigger window bench, a few seconds a corner.
       The CPU time of each bench is taken from every CI run.
     - the CPU table in the README
   * - R11
     - Interleaving every mirror row across the channels breaks LVS and loads the reference nets.
     - medium
     - Only the output devices are interleaved, in two-finger slots with the source outermost. The
       cascodes are drawn a channel at a time as mirror images.
     - lvs in signoff/core.toml; make layout-match (node, src, snk, ps, ns within 2 fF);
       channel_match in signoff/core.toml
   * - R12
     - At the crossings of passives against transistors the frequency spans 129 to 303 kHz, and the
       start-up measurement found no quiet stretch at the fast end.
     - medium
     - The start-up windows follow the measured period. Every block's bench was run at the four
       crossings. The Schmitt trigger's window, whose thresholds follow the supply, leaves its range
       at two of them, and no resize tried brings it back (doc/failures.md).
     - make crossings and doc/crossings.md (every other row met at every crossing, extracted core);
       trigger_window_supply, out of reach and listed in signoff/pending
   * - R13
     - The sense pin reaches the sensor through the kit's analog pad cell, 0.26 to 0.30 pF that the
       reference never sees: +2.1 to +2.4% of ratio error on the sense channel alone.
     - high
     - An identical unbonded pad cell on Cr's net (refpad), and the rppd of the cell's secondary
       protection copied in front of Cr, so both capacitors sit behind one rppd and beside one pad
       cell. The long benches carry an equivalent of kit devices, because the cell's dantenna
       diodes stall a transient. What is left is Cpad (1/Cs - 1/Cr), up to +0.35% at ss_cold and
       12 pF.
     - ratio_error, function and every whole-IP row with both pads in the deck; pad_capacitance
       rows (equivalent against the cell); pad_leakage rows, unmet and listed in signoff/pending
   * - R14
     - The period follows vdda at 0.073% a millivolt, and the reference and sense windows were
       counted one after the other, so a supply drift during a conversion landed on the ratio.
     - high
     - The sequencer counts half the reference periods, the sense periods, then the other half,
       so a linear drift cancels to first order. n = 1 keeps one reference window.
     - drift_ratio (10 mV of drift over the counted windows, at most 0.05%), with the count
       ratio and a 5 mV step printed beside it; function at every corner; sequencer_bench
   * - R15
     - The model was fitted at the loads it was compared at, so model_agreement could not fail.
     - medium
     - The offset deck fits the model on 10 and 16 pF, at least 1.5 pF from 12 and 14 pF and from
       Cr at every corner, and the model is compared at 12 and 14 pF. The linearity figure is
       taken from the transistors' convert runs.
     - model_agreement at 12 and 14 pF; offset_td_rise_limit and offset_td_fall_limit, now read on
       the edge-time deck at the slopes of 12 pF and Cr, as their bars were set
   * - R18
     - Adding the chip's figures to every whole-IP deck as first planned would have taken CI to
       about 330 CPU minutes against 210.
     - high
     - The pad equivalent costs about 6% on the whole-IP decks, the drift bench runs two copies a
       run at n = 4 with a fixed enable sequence, the refit reuses the offset deck, and the
       start-up fault is caught on the bias bench in seconds.
     - the CPU table in the README, from the CI run
   * - S1
     - No figure measured the gap between the two paths. An overlap of 2 ns at each edge shifts both
       periods alike and passes every binding row.
     - high
     - The convert bench measures the smallest gap over all four switch gates of both channels on
       both edges, and the split-path bench does the same on one controller.
     - convert_gap, splitpath_gap_min, splitpath_gap_max (rows of the project's own, every corner)
   * - S2
     - A start a few cycles after done could be ignored while busy is still high, so done would
       hold and the host would read the old counts as new ones.
     - medium
     - busy stays high, and done and error stay low, until the 32-cycle off time has ended, so every
       start after done or error is accepted.
     - sequencer_bench (a start in the cycle after done)
   * - S3
     - A one-cycle reset mid-conversion returns to idle, and a start right after it raises en
       within 0.25 us, before the coupling capacitor is empty.
     - medium
     - Reset enters the off-time state with its counter at zero, so en stays low for 32 cycles after
       reset is released.
     - sequencer_bench (a one-cycle reset followed by start); sequencer_unknowns
   * - S4
     - The ramped start-up case did not say when en rises. With en rising after the ramp it repeats
       the settled case, and with en rising at the start of the ramp the kick arrives while vdda is
       near 0 V.
     - medium
     - en rises at the start of the 1 us vdda ramp, once with the logic supply settled and once with
       it ramping too. The start-up kick lasts until the bias itself carries current.
     - startup at ramp = 1u (logic supply settled), startup_logic_ramp and bias_startup_logic_ramp
       (both ramping)

Considered and not taken: a source follower ahead of each Schmitt trigger, which would make its
offset common to VH and VL, has no headroom at 1.08 V.
