Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan.
Each finding below gives the failing case they showed, its severity, the fix we took and the run
that now covers it. A second reading of the plan and the specification added findings S1 to S3.
Each was checked against the circuit by the shortest simulation that shows it. Bench and row
names are those of the sign-off configuration. Figures in the first table come from the
schematic of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The standard-threshold pfet_01v8 carries about 22 fA per square at 0.4 V source-gate
       (tt, 27 C), so no pMOS mirror, input pair, slicer pair or latch pull-up biases at 0.6 V.
     - high
     - Every pMOS is pfet_01v8_lvt, the bulk-driven pair included, each pair unit in its own
       n-well. The datasheet will state the change from the published OTA.
     - ``op`` at every corner: each pMOS source-drain voltage (row ``pmos_headroom``, at least
       100 mV) and the drain currents of the master, tail, pair unit, folding sources, load,
       replica and pseudo-resistor bias; ``ota_ac`` at ss_cold.
   * - R2
     - With the pair gate fixed at vss, the lvt threshold at ss_cold lifts the tail to about
       0.50 V at 0.54 V supply, leaving 0.04 V across the tail source and 0.23 V of source-well
       forward bias.
     - high
     - The pair is sized at ss_cold with its gate at vss (four units of W/L 80 a side). Its gate
       comes from a diode-connected replica unit whose well and source sit on a copy of vcm and
       which runs at 1.4 times the pair's current density. At ss_cold its sink runs out of
       headroom and the gate rests near vss.
     - ``op`` rows ``pair_forward_bias`` (at most 100 mV), ``pair_forward_bias_hot`` (at most
       0 mV at ff_hot) and ``tail_headroom`` (at least 100 mV); ``ota_ac`` and ``stb1`` at
       ss_cold.
   * - R3
     - Junction current at the summing node can exceed the few pA that a 40 GOhm pseudo-resistor
       carries in its linear range, shifting the node by hundreds of mV and moving the high-pass
       corner to hundreds of Hz when hot.
     - high
     - Cf is 1 pF (Cin = 10 pF), so an 18 GOhm pseudo-resistor keeps the high-pass near 9 Hz
       and carries 2 pA before it leaves its linear range. Every input and pseudo-resistor well
       carries the kit's n-well diode, so its leakage counts. The pair is two units a side with
       its drains on inner strips, and its tail sits 8 mV below the wells at ff_hot. The net
       well current at ff_hot fell from 3.1 pA to 0.43 pA, 0.81 of the budget (``op`` at ff_hot).
     - ``op`` row ``well_current_budget`` (net well current over 0.3 kT/q / R at every corner);
       ``pr_iv`` row ``pr_drop``; ``chan_ac`` and ``chips`` at ff_hot.
   * - R4
     - A single fixed-gate pFET pseudo-resistor conducts 16 to 48 times more one way at a
       100 mV swing, so the averager settles tens of mV off mid-level and chips_tt fails.
     - high
     - The averager and both stage elements are balanced: two pFETs sharing a source and a well,
       with the gates driven by a small amplifier that holds a replica's source on the shared
       node, so the leg draws no current from it and the saturation current is set by a width
       ratio. The forward over reverse current at 100 mV is at most 1.36 (``pr_iv``).
     - ``pr_iv`` (rows ``pr_symmetry`` and ``pr_avg_symmetry``, at most 1.5 over +/-100 mV);
       ``avg_sq`` (rows ``avg_shift`` and ``avg_tau``); ``chips`` row ``chip_margin``.
   * - R5
     - A small PMOS StrongARM pair at ss_cold with its inputs at 0.27 V decides in about 0.5 ms
       against a 62.5 us half clock, and 16 um2 of lvt gives 3.9 mV of offset sigma.
     - high
     - lvt pFETs throughout the slicer and latch, input pair of 140 um2 a side with W/L 560.
       The kit gives about 0.9 nA per square at 0.27 V source-gate at ss, 0 C, far more than the
       review's estimate, so the decision takes 7.1 us at ss_cold (``slicer_dt``).
     - ``slicer_dt`` (row ``slicer_decision``, at most 20 us at every corner); ``slicer_os``;
       ``chips`` at ss_cold.
   * - R6
     - The planned current split gives about 27 uV of input noise against the 25 uV stretch
       row.
     - medium
     - Not fixed yet. The ``noise`` bench writes each device's share, and the folding mirror of
       stage 1 leads it.
     - ``noise``
   * - R7
     - A 2 mV slicer offset target leaves no margin for the 0.5 mV sensitivity stretch row.
     - medium
     - The slicer pair is sized for 1.7 mV sigma (``slicer_os``, 30 samples at tt, gives 1.72 mV).
     - ``slicer_os``; the sensitivity row once the model exists.
   * - S1
     - Mismatch between the averager's two pFETs skews its I-V and shifts the slicing threshold
       under a 0/100 mV square. The slicer alone was the only mismatch run.
     - medium
     - The averager's pFETs are 160 um2 each. A fixed-seed mismatch run of the averager under the
       square is budgeted, with three sigma of slicer offset, against the 15 mV margin. The
       figures are in the README table.
     - ``avg_sq`` with 30 samples (row ``avg_shift_mismatch``, 3 sigma at most 8 mV).
   * - S2
     - Manchester data at 1 kbit/s is 2 kchip/s, while the plan read 1 kchip/s. The 1 kHz gain
       frequency of the specification is the alternating-chip rate at 2 kchip/s, and a 4 ms
       preamble leaves an 8 ms averager far from mid-level.
     - high
     - Chips last 0.5 ms and get four slicer decisions. The averager time constant is 1.6 ms at
       tt and 3.5 ms at ss_cold (``avg_sq``). The model and the chip recovery logic must take four samples a chip.
     - ``chips`` (0.5 ms chips); ``avg_sq`` row ``avg_tau``. The model and logic are not built.
   * - S3
     - Leakage from each input well to the substrate was missing from every run, and when hot it
       can exceed what the pseudo-resistor carries.
     - high
     - The kit's n-well diode (sky130_fd_pr__model__parasitic__diode_pd2nw) with the estimated
       well area and perimeter sits on every input and pseudo-resistor well. Extracted runs must
       keep it.
     - ``op`` row ``well_current_budget`` at every corner; ``chan_ac`` at ff_hot.

Review of the first cut
-----------------------

The first cut met every transistor row on the schematic at the three corners. Its netlists and
waveforms were then read, and runs beyond the rows showed the three faults F1 to F3. A reading of
the plan for start-up, layout, model and logic added N1 to N5, each checked against the circuit
or the logic in the same way.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Supply ramped from 0 V in 10 us at tt, preamble and 32 chips 20 ms later: stage 1's inputs
       sit near 0.08 V, stage 1's output at vdd and the channel output at 0 V for at least 40 ms,
       and 16 of the 32 chips are wrong. The balanced elements carry a few pA, so the 11 pF
       summing node needs about a second.
     - high
     - A reset input ``rst`` pulls the gate of every pseudo-resistor to vss through a
       standard-threshold nFET, so the elements conduct 50 pA (stage 2, ss_cold) to nA instead of
       a few pA. The + inputs sit on vcm, with no element of their own. Stage 1's element is W/L 8
       and settles first. The reset must be held for 9 ms. ``startup`` gives 0 chip errors at
       every corner with the preamble 10 ms after the supply (CI run of 126a345).
     - ``startup`` row ``startup_chips`` at every corner, with the summing node's settling time
       and the step at out on release printed; the crossings.
   * - F2
     - Chips bench, every corner: each evaluate edge steps avg by up to +11.8 mV at ff_hot and holds
       it through the decision, while out is kicked by 20 to 30 mV. The margin read at the edge
       overstated the margin at the decision by up to 12 mV.
     - high
     - 2 MOhm of res_xhigh_po and 1 pF of MIM at each slicer input make the kick common mode at
       the decision, and clocked copies of the pair take back the pair's channel charge. The judge
       reads the margin at the decision instant, found from the latch nodes. ``kick_mv`` is 0.32 to
       1.76 mV over the corners (CI run of 126a345).
     - ``chips`` rows ``chip_kick`` (at most 3 mV) and ``chip_margin`` (at least 15 mV at the
       decision), every corner; ``tests/chips_judge.test``.
   * - F3
     - stb2 at every corner: the loop gain lies 3 to 8 dB below unity from 20 to 200 kHz while the
       phase falls to -170 degrees, and the margin was read at the one crossing inside that
       plateau.
     - medium
     - The loop-gain script prints the gain margin at every odd multiple of -180 degrees and the
       smallest phase margin over all unity crossings. stb2 gives 18.3 to 19.5 dB of gain margin and
       one crossing at every corner (CI run of 126a345, extracted OTA).
     - ``stb1`` and ``stb2`` rows ``stage1_gm`` and ``stage2_gm`` (at least 10 dB), on the
       extraction, every corner; ``tests/tian.test``.
   * - N1
     - A start-up switch on a summing node, + input, out or avg cannot be on at ss_cold with
       0.27 V of drive and off at ff_hot within the pA that the elements carry.
     - high
     - No start-up device sits on those nodes. The reset acts on each element's gate only. The
       + inputs sit on vcm, so no element and no small capacitor is left there.
     - ``leak`` row ``stage_leak_budget`` (the net current into each summing node in place, with
       the start-up devices off, at every corner); ``startup`` prints ``release_step_mv``.
   * - N2
     - A kick figure on avg alone passes a larger hold while out's kick stays, and added
       capacitance on out loads stage 2.
     - high
     - The kick figure is the change of out - avg between the edge and the decision, and the cure
       is at the slicer's inputs, with no capacitance on out or avg.
     - ``chips`` row ``chip_kick``.
   * - N3
     - Drawing the OTA would blind the operating-point bench: the well diodes leave the cell, and
       the extraction renumbers devices and names only labelled nets.
     - high
     - The well diodes are a cell of their own, written by the layout script from the drawn wells
       (58.9 um2 and 34.0 um a unit from ``make layout``, against the 55 um2 and 32 um estimate) and held to the
       committed copy by a rebuilt check. op, ota_ac and both stages place it. The inner nets are
       labelled in the layout's top cell, and op reads the OTA's current from its own supply.
       Magic gives each input well 16.4 fF to the substrate, which the project's extraction
       leaves to the diode cell.
     - ``op`` rows at every corner on the extraction; ``rebuilt`` of ``cadbas_ota.toml``.
   * - N4
     - The model bench cannot reach its inputs or its records within CI. Benches share no results,
       so the 3-sigma slicer offset must be typed in or measured again from 30 samples (about 10
       minutes a corner), and a 10^5-chip record at a 1 us step is 5 x 10^7 steps, with five such
       records a corner and the model fault running them again.
     - medium
     - The model steps eight times a clock period (15.6 us) with every pole discretised exactly
       for a held input, and its noise is a seeded normal source sized from the .noise density.
       The bench measures the stage gains and corners, the averager, the slicer's systematic
       offset, kick and decision time at each corner, and types in the 3-sigma offset with its
       run named. The 1e-3 level comes from the mean of Q(margin/sigma) over noiseless records,
       beside the count of a seeded 10^5-chip record at 0.5 mV. The bench takes about 2 minutes
       a corner on up to three threads (``signoff sim`` of the model bench at tt, commit 5a29698).
     - ``model`` rows ``model_agreement``, ``model_gain`` and the stretch row ``sensitivity`` at
       every corner; ``tests/model.test``.
   * - N5
     - Sampling chip on the falling clock edge races the slicer. chip changes within 0.19 us of
       the edge at ff_hot and several us after it at ss_cold, so a register on that edge takes the
       new decision at one corner and the old one at another, and Icarus hides the race when the
       model changes chip at the edge.
     - medium
     - The chip recovery logic samples chip on the rising edge, 62.5 us after the decision, which
       leaves at least 42 us once the 20 us decision limit has passed. The model delays chip by
       its corner's decision time. The flow constrains chip from the falling edge (20 us latest,
       0 earliest).
     - ``logic`` row ``logic_bench`` with decision times of 0.2 and 20 us; ``flow`` rows
       ``flow_setup_slack`` and ``flow_hold_slack``.

Review of the start-up change
-----------------------------

The start-up fix departs from the plan: a reset input pulls every element's gate to vss, the +
inputs sit on vcm with no element or low-pass, and stage 1's element is W/L 8. A reviewer who had
no part in it read the specification, the plan, the earlier findings and the changed netlists,
worked the cases by hand and ran two simulations (stb1 and stb2 with rst held high at ff_hot, and
``noise`` at ss_cold). The start-up runs named below are ``signoff sim startup`` at each corner.
None of these findings is fixed yet, and each stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix proposed
     - Covered by
   * - C1
     - ff_hot with rst high: each pulled element is a few hundred kOhm, the feedback factor rises
       toward 1, and both stages lose their margins (stage 2 crosses at 51 kHz with -9 degrees
       and -4.3 dB of gain margin). The start-up run shows a 40 kHz limit cycle of out and avg
       between 222 and 406 mV until release, and a -70 mV step at release.
     - high
     - Raise each element's current by a fixed ratio of 100 to 300 through its bias in reset,
       in place of grounding the gate, so that R Cf stays at 40 us or more at ff_hot. Add stb1
       and stb2 runs with rst high at every corner.
     - Not covered. ``startup`` passes at ff_hot, but from one release time only.
   * - C2
     - ss_cold: stage 1 settles first, its 0.27 V rise lifts stage 2's summing node through Cin2,
       and stage 2's element (50 pA in reset) has not brought out to its level when reset ends
       (out 93 mV at 8.9 ms, avg 134 mV at 10 ms against 274 and 290 mV in steady state). The
       chips are still sliced with no error and a 39.8 mV margin.
     - medium
     - The scaled-current reset of C1 with at least 0.5 nA in stage 2 at ss_cold. The start-up
       bench should print out and avg against their steady levels at release.
     - ``startup`` (chip errors only); ``settle_ms`` watches stage 1 alone.
   * - C3
     - The + inputs take vcm's noise unfiltered. At ss_cold the divider carries 0.3 nA, its pole
       near 4 kHz lies in band, and the two vcm diodes give 38.9 uV of the 55.0 uV
       input-referred noise (7.7 uV of 42.0 uV at tt).
     - medium
     - A + input low-pass from an element matched to the feedback element with Cin + Cf (11 pF)
       to vss, whose release kick cancels the summing node's to first order.
     - ``noise`` (stretch row, printed at every corner).
   * - C4
     - vcm is vdd/2 in band, so supply ripple reaches the + inputs at half its size: 1 mV of
       ripple gives about 50 mV at out against the 50 mV half swing.
     - medium
     - As C3. No bench applies supply ripple yet.
     - Not covered.
   * - C5
     - The release step passes through stage 2's gain: out moves +25.6 mV at tt and +25.4 mV at
       ss_cold within 0.5 ms of release, and the smallest start-up margins are 25.7, 39.8 and
       19.0 mV (tt, ss_cold, ff_hot) against 34.6 to 35.7 mV in the chips runs.
     - medium
     - As C3, and a start-up margin row of at least 15 mV.
     - ``startup`` prints ``release_step_mv`` and ``margin_mv``.

The reviewer found no fault in the reset nFET's off leakage at ff_hot (tens of pA against the
0.1 nA amplifier load, inside ``chan_f_low`` and ``stage_leak_budget``), in stage 1's W/L 8 element
(high-pass near 20 Hz, about 1.6 uV of input noise), in vcm's DC loading at ss_cold, or in the
coupling between the stages through vcm (1 to 2 mV at out, inside ``chip_kick``). Slow supply
ramps, other reset timings, reset stability at tt and ss_cold by AC, the crossings, supply
rejection by simulation and mismatch during start-up were not checked.

Review of the built specification
---------------------------------

A second review read the built circuit, its waveforms and runs beyond its rows. Figures in the
failing cases are from the circuit before the fixes, as the review ran it. The runs named under
"Covered by" are benches and rows of ``signoff/cadbas.toml`` at the three locked corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - AC on vdd with the input still: out at 1 kHz is +32.0 to +33.9 dB against the 40 dB signal
       gain, 6 to 8 dB of rejection referred to the input. With an ideal vss-referred reference
       the OTAs alone give 28.5 to 38.7 dB.
     - high
     - The + inputs move to filtered references (W1). In the OTA the folding sources are equal,
       the compensation branch that took its current from vdd is removed (C2 alone, 1 pF), the
       second stage's cascode is wider, and the pair gates sit on the replica's level through a
       130 Hz low-pass.
     - ``psrr``, row ``psrr_1k`` (at least 40 dB at 1 kHz), which since H2 sees the OTAs behind
       references from vss; fault ``reference_cap_on_vdd``.
   * - W1
     - Both + inputs sit on vcm = vdd/2, unfiltered, so out moves by 99 times vcm and the
       divider gives half the input noise power at ss_cold.
     - high
     - Each stage's + input sits on its own reference, a balanced element from vcm (W/L 35, 3.0
       to 4.6 GOhm) into 11 pF to vss. While rst is high a switch holds it on vcm (K7). Nothing
       else touches the reference. Since H2 vcm comes from iref and poly.
     - ``startup`` prints each reference's distance from vcm at release (row
       ``reference_at_release``, at most 2 mV); ``leak`` holds each reference's junction current
       in its budget (row ``stage_leak_budget``).
   * - G2
     - With rst high the gates on vss put the feedback elements at MOhm: a 40 kHz limit cycle of
       +/-80 mV at ff_hot for the whole reset.
     - high
     - In reset each feedback element's gate is held one source-gate voltage of a twin device
       below its output (stage 2) or the lower of its output and vcm (stage 1), so it stays near
       100 MOhm at its level and conducts far more at a rail.
     - ``stb1`` and ``stb2`` with ``reset = 1``, rows ``stage1_pm_reset``, ``stage1_gm_reset``,
       ``stage2_pm_reset`` and ``stage2_gm_reset``.
   * - G3
     - The packet after a release loses its preamble: out steps by +25.6 mV at tt and -80.6 mV
       at ff_hot, and the first preamble chip reads about 0 mV at tt.
     - high
     - The stages hold their own reset past rst (stage 1 about 0.8 ms at tt), so part of the
       references' release step comes while the loops follow their + inputs. The averager's
       reset holds its gate below in by a twin, so its gate does not rise from vss at release. rst is high for 7.5 ms and
       the first packet starts 2.5 ms after it falls.
     - ``startup`` judges the preamble and the 32 chips, rows ``startup_chips`` and
       ``startup_margin`` (at least 15 mV). Missed at ss_cold, in ``signoff/pending``.
   * - G4
     - A 20 mV carrier holds out at 0 V for 5 ms after it ends, and a 30 mV packet at ff_hot
       loses 15 of 32 chips to the vote.
     - high
     - Benches that judge every decision but the chip-edge one. A clip detector on out
       (cadbas_ovl) resets both stages and the averager once out has stayed at a rail for
       1.5 to 3.5 ms, longer than the 1 ms runs of a strong packet, and holds the reset for 1
       to 2.5 ms after out is back. The averager takes out through a follower that keeps
       its element's input below 0.47 V when hot, so its current stays bounded.
     - ``range_10mv`` and ``range_50mv`` (rows of the same names), ``overload`` (row
       ``overload_decisions``, ``recovery_ms`` printed) and ``clip`` (rows ``clip_runs_flag``,
       ``clip_trip_low`` to ``clip_hold_high``), fault ``clip_timer_cap_small``. Met at the
       three corners.
   * - G5
     - The crossing runner parsed the configuration and signoff's printed lines.
     - low
     - ``make crossings`` runs ``signoff sim`` for each bench and crossing and builds
       doc/crossings.rst from each run's spec/table.md.
     - ``tests/crossings.test`` (known tables, a missing and a garbled table); doc/crossings.rst.

Review of the margins
---------------------

A third review read the circuit that met every locked row, ran it beyond its rows and then read
the changed plan (K1 to K5) with runs on a scratch copy. K6 and K7 came later from runs beyond the
rows. Figures in the failing cases are from the circuit before the fixes, as the review ran it.
Each run named under "Covered by" is a bench of ``signoff/cadbas.toml`` at the three locked
corners unless it says otherwise, K6's rows run at ss_cold and K7's at tt, 70 C.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The chips bench draws 14.2 uA at ff_hot (2.23 uA at tt), 11.5 uA of it in the vcm
       divider of W/L 100 and 0.58 uA in the replica's own vdd/2 copy.
     - high
     - No vdd/2 divider is left. vcm, and vcmr for the stages' reset twins, are copies of iref
       into poly to vss, 29 to 41 nA each.
     - ``chips``, row ``supply_current_corners`` (at most 4 uA at every corner); ``op``, rows
       ``vcm_current`` (at most 50 nA) and ``vcm_level``; ``startup`` prints the current with rst
       high (``idd_reset_ua``).
   * - H2
     - A 30 mV step of vdd in 10 us mid-packet costs 1 to 9 chips of 32 at every corner: each
       reference follows vdd/2 through a 3 to 5 Hz corner, within a factor of two of its stage's
       high-pass, and out's mean moves by about 125 mV.
     - high
     - The + inputs, the replica and the twins take their level from vcm, now made from iref and
       poly to vss. The references stay filtered at 4 Hz for vcm's noise. The decade-below
       option was run and rejected (Design failures, "Supply step and the references").
     - ``supply_step``, row ``supply_step_decisions`` (no wrong decision, every decision but
       the first after each chip boundary), ``out_move_mv`` printed; ``psrr``, row ``psrr_1k``;
       ``startup``, row ``reference_at_release``.
   * - H3
     - Step marks after every clock edge make the models configuration take 1949 s, CI 36
       minutes.
     - medium
     - The marks were first cut to what the latch needs at its decision, and each deck holds
       one whole circuit (``range_10mv`` and ``range_50mv``). They then gave way to Gear's
       rule, with which the latch needs no marks.
     - Chip errors, margin and kick before and after at the three corners (Design failures,
       "Step marks and CI time" and "Gear's rule in place of step marks"); the time of
       ``.ci/run`` in the README.
   * - H4
     - startup_margin is 12.5 mV at ss_cold against 15 mV.
     - medium
     - The references and their start-up changed with H2. A capacitor from rst to each reference
       takes back part of the release charge, and the reset gate reaches the lower twin level
       through a diode (always in stage 2, only under rst in stage 1). Met at ss_cold (26.7 mV),
       missed at tt (13.4 mV) in the CI run on ccfb3e5, on the pending list.
     - ``startup``, rows ``startup_chips`` and ``startup_margin``; ``overload``, row
       ``overload_decisions``.
   * - H5
     - The crossing runner is a 310-line job queue, and the long benches were never run at the
       crossings for the current circuit.
     - low
     - ``make crossings`` runs each bench at each crossing as a make target and
       ``bench/crossings_join.tcl`` joins signoff's own tables.
     - ``tests/crossings.test``; Crossing runs, with chips, startup, the range decks, overload and
       supply_step at the four crossings. Misses at ss_hot and at the passives crossings, where
       vcm leaves its window, are on the pending list.
   * - H6
     - At tt out is still 81 mV from its level when the packet starts 10 ms after a carrier, and
       the decisions hold with a 19 mV margin.
     - low
     - None required. The datasheet states it and the clip detector's hold is the place to look
       if a later change makes it a miss.
     - ``overload`` prints ``recovery_ms``; row ``overload_decisions``.
   * - H7
     - Start-up at ss_cold under mismatch: four fixed-seed samples lose 2, 3, 7 and 1 chips,
       with out still at vss when rst falls in the worst.
     - high
     - Designed again with the references of H2 and the start-up of H4, and stage 2's reset
       twins narrowed so that out comes back from the high side sooner. Four samples lose no
       chip; in sample 3 the first low preamble chip has 1.3 mV of margin, and the slicer's
       own offset in that sample decides it wrongly in the CI run on ccfb3e5 (Design failures,
       "Start-up mismatch sample at ss_cold"); on the pending list.
     - ``startup`` with 5 fixed-seed samples at ss_cold, row ``startup_mismatch``.
   * - K1
     - Without any step marks the latch decides wrongly on 12 of 32 chips at ff_hot with every
       judged margin right.
     - high
     - Marks after each falling edge, compared at every corner, and later Gear's rule in
       their place, compared the same way; a test holds every whole-circuit deck to it.
     - ``chips`` at the three corners (``chips``, ``chip_margin``, ``chip_kick``).
   * - K2
     - A reference from vss and iref breaks ``pair_forward_bias_hot`` above 0.32 V and
       ``avg_shift`` below 0.307 V as the circuit stood.
     - high
     - The replica's well and source moved onto vcm with the references. vcm sits at 252 to
       260 mV, so the averager's limiter keeps its vdd reference.
     - ``op``, rows ``pair_forward_bias``, ``pair_forward_bias_hot`` and
       ``well_current_budget``; ``avg_sq``, row ``avg_shift``.
   * - K3
     - With a weak divider the clip reset's twins pull vcm 58 mV low, and the packet after a
       carrier loses 3 of 120 decisions at ss_cold.
     - high
     - The twins take their level from vcmr, a copy of vcm that no reference uses.
     - ``overload``, row ``overload_decisions``; ``stb1`` and ``stb2`` with ``reset = 1``.
   * - K4
     - 4 uA at every corner and the noise stretch row pull against each other.
     - medium
     - The supply current holds. What it leaves for stage 1's OTA at ff_hot is recorded
       (about 2.8 times its current, an estimate of 30 uV).
     - ``chips``, row ``supply_current_corners``; ``noise`` (stretch).
   * - K5
     - The decade-below option's bound in the plan (145 GOhm) broke ``stage_leak_budget``.
     - medium
     - That option was not taken. The reference elements keep 3.0 to 4.6 GOhm.
     - ``leak``, row ``stage_leak_budget``.
   * - K6
     - The element amplifier's load holds stage 2's element gate 0.1 V above vss, so out stays at
       vss through the packet at ss_cold (runs of commit 8fbcf00, Design failures).
     - high
     - The load is cut in reset, stage 2's sinks are 7 and 26 pA.
     - Rows ``startup_high_supply``, ``overload_fast_carrier``, ``overload_strong_carrier``,
       ``brownout_chips``.
   * - K7
     - tt, 70 C: stage 2 holds its high rail in reset, vcm steps 25 mV at release; 7 and 8 of 40
       judged chips wrong (b7baeef).
     - high
     - High-rail detector on the element gate, its well counted (4e06c4c); a switch charges each
       reference, replacing H4's capacitor.
     - Row ``startup_hot``.
