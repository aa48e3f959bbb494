CADBAS datasheet
================

CADBAS is the baseband amplifier and data slicer of a 0.6 V wake-up receiver on SKY130. It
takes the envelope detector's on-off keyed output, amplifies it by 40 dB in two AC-coupled
capacitive-feedback stages built on bulk-driven OTAs, sets a slicing threshold with a
pseudo-resistor averager and slices Manchester chips with a PMOS-input StrongARM comparator
clocked at 8 kHz. Data arrive at 1 kbit/s, so a chip lasts 0.5 ms and gets four slicer
decisions. A chip recovery block in the 1.8 V digital domain aligns on the chip edges, votes
over three of the four decisions of each chip and flags the preamble. A real-number
SystemVerilog model of the channel stands in for the transistors in the chip's simulations.

::

 detector --100k--+-- in --|Cin1|--+--[OTA1]--+--|Cin2|--+--[OTA2]--+-- out -------+----> slicer inp
 (bench)          5p               +--|Cf1|---+          +--|Cf2|---+              |
                                   +--PR1-----+          +--PR2-----+              +--PRa--+-- avg --> slicer inn
    vcm -PRr1- ref1 (11p) --> + of OTA1,  vcm -PRr2- ref2 (11p) --> + of OTA2             Ca
 iref --> bias --> OTA biases, pair gate replica, PR leg currents, vcm and vcmr (iref into poly to vss)
                                                                          clk --> slicer --> SR latch --> chip
 out --> clip detector --> rl = rst or out held at a rail for 1.5 to 3.5 ms, until 1 to 2.5 ms after it is back
 rst --> PRr gates to vss;  rl --> PR1, PR2 gates to a twin's level until shortly after rl; PRa gate to a twin's level
                                   chip --> level shifter (future) --> cadbas_chiprx --> chip, chip_strobe, preamble

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 0.54 to 0.66 V
   * - in
     - input
     - Detector output, through the detector's own 100 kOhm and 5 pF
   * - iref
     - input
     - 50 nA reference current, sunk by the IP from vdd
   * - clk
     - input
     - 8 kHz slicer clock at vdd level. Low is evaluate.
   * - rst
     - input
     - Start-up reset at vdd level, high from the supply ramp for 7.5 ms, low in use; the first packet may start 2.5 ms after it falls. After a brown-out, high from the fall of the supply until 7.5 ms after its return
   * - chip
     - output
     - Sliced chip, held by the SR latch. It changes after the falling clock edge, within the
       slicer's decision time.

The chip recovery block ``cadbas_chiprx`` sits in the 1.8 V digital domain behind a level
shifter, which is not part of this release.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - The slicer clock, shifted to 1.8 V. Every register takes its rising edge.
   * - rst
     - input
     - Synchronous reset, active high
   * - chip_in
     - input
     - The slicer's chip, shifted to 1.8 V
   * - chip
     - output
     - Recovered chip, the vote of three samples
   * - chip_strobe
     - output
     - High for one clock with each new chip
   * - preamble
     - output
     - Set once the chips 10101010 have been recovered with agreeing votes, cleared by rst

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Note
   * - Supply
     - 0.54 to 0.66 V
     - 0.6 V typical
   * - Temperature
     - 0 to 70 C
     -
   * - Reference current
     - 50 nA
     - into iref from the chip's reference
   * - Clock
     - 8 kHz, 50 % duty
     - at vdd level, through 10 kOhm in the benches
   * - Input
     - on-off keyed envelope, 1 kbit/s Manchester
     - 0.5 ms chips, 1 is the chips 10
   * - Source
     - 100 kOhm and 5 pF
     - the detector's output impedance

The three corners are tt (0.6 V, 27 C), ss_cold (slow process, 0.54 V, 0 C) and ff_hot (fast
process, 0.66 V, 70 C), with the passives at their matching corners.

Start-up
--------

The operating points of the summing nodes, the two references and the threshold are set through
pseudo-resistors that carry a few pA once balanced, so from a cold supply they would need about a
second. While rst is high:

- A switch holds each 11 pF reference on vcm. It is a low-threshold nFET of W/L 16, so that it
  settles the reference within 0.1 mV at ss_cold with 0.28 V of gate drive. The reference element
  keeps its bias through the reset, so nothing moves its gate when rst falls, and opening the
  switch puts only its overlap charge on the reference, 0.1 to 0.3 mV down at the three corners.
- The load of each feedback element's gate amplifier is cut off, and the gate is held one
  source-gate voltage of a twin device below the stage output. The twins are copies of one
  element unit, on sinks from ib of 0.1 nA in stage 1 and 7 pA in stage 2, so that near the
  operating point stage 2's twins drop only about 0.1 V at tt and 0.2 V at ss_cold and hold its
  element weakly. With the output at the low rail the twin carries nothing, the gate goes to vss
  and the element conducts all it can from the summing node. A second twin below vcmr, on 0.3 nA
  in stage 1 and 26 pA in stage 2, pulls the gate lower through a diode where that level is the
  lower one.
- With the output at the high rail the twin alone would hold the gate only as far below it as its
  sinks allow, about 55 mV at tt and 70 C in stage 2 (circuit of commit b7baeef). A detector from
  the output, with its gate on the lower twin level, carries a current that grows e-fold for each n
  kT/q that the output lies above vcmr, and a mirror sinks that current from the gate. At the high
  rail it took 1.9 to 6.6 nA and took the gate well below the output (0.15 V at tt and 70 C, with
  out at 0.53 V), so that the element conducts from the output. Near the operating point stage 2's
  takes 1.3 pA at ss_cold, 13 pA at tt, 49 pA at tt and 70 C and 225 pA at ff_hot, its own leakage
  there, where the twin's leakage keeps the gate only 4 mV below the output anyway.
- In the clip detector's reset stage 1 shorts the diode and turns its detector off, so that its
  element does not follow a carrier. Near the operating point both loops keep their margins with
  rst high (rows ``stage1_pm_reset`` to ``stage2_gm_reset``, at least 45 degrees and 10 dB).
- The averager element's gate is held below in by a twin at a tenth of its size.

The stage figures in this list are from development copies of the ``startup`` deck that also write
the internal nodes, on the circuit of commit 19ecd10, and the detector's currents from one with a
probe on its mirror, on the circuit of commit 4e06c4c, with rst high (at 7.45 ms near the operating
point). The stages hold their own reset for a while after rst falls, on a ramp of 5.5 pF (stage 1
lets go about 0.8 ms after rst at tt). The reference switches open with rst itself, while both
loops still follow their + inputs.

The sequence is:

1. Ramp vdd and start iref. rst must be high from the start of the ramp.
2. Hold rst high for 7.5 ms, then pull it low. Both references are then within 2 mV of vcm
   (row ``reference_at_release``).
3. The first packet may start 2.5 ms after rst falls, 10 ms after the supply, which is what the
   bench ``startup`` runs. It judges the eight preamble chips and the 32 chips after them
   (rows ``startup_chips`` and ``startup_margin``, ``startup_high_supply`` at ss_cold with the
   supply at 0.66 V, and ``startup_hot`` with typical transistors at 70 C, 0.6 and 0.66 V).
4. After a brown-out, raise rst as the supply falls and hold it for 7.5 ms after the supply is
   back. The first packet may then start 10 ms after the supply is back (bench ``brownout``, a
   1 ms drop to 0 V, row ``brownout_chips`` at ss_cold).
5. Hold rst of ``cadbas_chiprx`` high over at least one rising clock edge once its supply is
   up. Every register is reset on that edge, and the reset test (four edges, bench ``logic``)
   finds no unknown output after it.

In the run named under Results the references were within 0.05 mV of vcm at release at every
corner. Over the 40 chips no chip was wrong at any corner, and the smallest margin was 23.4 mV at
tt, 35.7 mV at ss_cold and 27.8 mV at ff_hot, 8.2 mV at ss_cold with the supply at 0.66 V, and
29.0 and 27.6 mV with typical transistors at 70 C, 0.6 and 0.66 V. Out moves by +8.0, +13.2 and
+10.1 mV between the fall of rst and the preamble (tt, ss_cold, ff_hot, ``release_step_mv``).
After a 1 ms brown-out at ss_cold no chip was wrong (34.8 mV). At the slow corner at 70 C no chip
was wrong either, at 0.54 V (26.2 mV) or 0.66 V (27.5 mV) (``signoff sim`` of the crossing
configuration on commit 19ecd10, outside CI).

Start-up fails under mismatch at ss_cold, on ``signoff/pending``: one of five fixed-seed samples
loses its first low preamble chip (-4.4 mV), the other four none (5.4 to 36.3 mV). In that sample
s1's rise at 2 to 3 ms throws stage 2 to its low rail, its OTA's offset needs the summing node 4 mV
below the reference, and the element brings it there only about 7.6 ms after the supply, so out is
still rising and the clip detector still holds the reset when the preamble starts (development copy
of the ``startup`` deck that writes the internal nodes, circuit of commit 4e06c4c).

Reference and supply rejection
------------------------------

Each stage amplifies its + input by 1 + Cin/Cf = 11, and stage 2 takes stage 1's output too, so
the + inputs must not follow vdd. vcm is a copy of iref into 7.7 MOhm of xhigh_po poly to vss.
The copy's current falls from ff_hot to ss_cold as the poly's resistance rises, so vcm sits at
about 0.25 V at every corner. Each stage's + input sits on its own reference, a balanced element
from vcm into 11 pF, which filters the noise of vcm's source above about 4 Hz. The pair gate
replica sits on vcm too, so the pairs' tails follow the level of their wells. A second copy,
vcmr, sets the stages' reset twins, because on vcm they would move the references while rst is
high. Both copies have a pFET master of their own, away from the OTAs' current sources.

The OTA's own paths from vdd are cancelled: the two folding sources are equal, the pair gates
sit on the replica's level through a 130 Hz low-pass, and the compensation branch that took its
current from vdd is gone. The bench ``psrr`` applies AC to vdd and to in in turn and prints the
rejection referred to the input. The bench ``supply_step`` runs the chips bench's packet at 1 mV
and steps vdd by 30 mV in 10 us at 12 ms, in the middle of the data (down from 0.6 and 0.66 V,
up from 0.54 V), with the clock on the same supply. It judges every decision but those at chip
edges and prints the largest move of out's 1 ms mean after the step. The table is from the run
named under Results.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - vcm, mV (``op``, row ``vcm_level``, 200 to 300)
     - 252
     - 260
     - 258
   * - Rejection at 1 kHz referred to the input, dB (row ``psrr_1k``, at least 40)
     - 68.0
     - 57.7
     - 68.7
   * - Wrong decisions through the 30 mV step (row ``supply_step_decisions``)
     - 0
     - 0
     - 0
   * - Smallest margin over every judged decision with the step, mV
     - 20.0
     - 15.4
     - 24.0
   * - Largest move of out's 1 ms mean after the step, mV
     - 6.1
     - 49.0
     - 4.8

In runs made while designing, the smallest margin through the step equalled that of the same
packet without the step within 0.3 mV at every corner (Design failures, "Supply step and the
references"), so the margin is set by the packet's first chips, not by the step.
At ss_cold out's mean still moves by about 50 mV, because vcm follows vdd by 0.12 V/V there at
DC through the output conductance of its source.

vcm stays flat at the three corners because there the copy's current and the poly move in
opposite directions. At the crossings of the passives against the transistors they do not, and
vcm moves to 194 mV (ss process, res low) and 346 mV (ff process, res high), where several rows
miss (Crossing runs, Open items).

The kit's xhigh_po model has no temperature coefficient in ngspice. From the model card's
-2.5e-3/K, vcm in silicon would sit about 6 % higher at 0 C and 11 % lower at 70 C than these
runs show, which the corner runs do not cover.

Supply current
--------------

No vdd/2 divider is left, so the current no longer grows with the divider's exponential when hot.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Current
     - tt
     - ss_cold
     - ff_hot
   * - In use, the packet at 1 mV, uA (``chips``, rows ``supply_current`` and ``supply_current_corners``, at most 4)
     - 2.01
     - 1.80
     - 2.24
   * - With rst high, 2 to 7.4 ms after the supply, uA (``startup``)
     - 2.01
     - 1.78
     - 2.23
   * - Larger of the vcm and vcmr sources, nA (``op``, row ``vcm_current``, at most 50)
     - 33.9
     - 29.3
     - 40.9

Input range and overload recovery
---------------------------------

A strong carrier drives out to a rail, and while it lasts stage 1's element carries its bounded
current off the summing node, so after the carrier s1 sits about 0.1 V off and out stays at the
other rail for 15 ms. The clip detector ``cadbas_ovl`` shortens this. It compares out with vcm
through a pair of devices of 60 to 1 in size on each side, so it reacts once out lies 0.12 to
0.17 V beyond vcm at every corner. A timer for each rail charges from a fixed source while out
stays there, and once it trips the detector raises rl, the local reset of both stages and the
averager, and holds it for a while after out is back inside the window. rst also raises rl, and
only rst resets the references.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Clip detector
     - Value
     - Bench
   * - Out at a rail before rl rises
     - 1.5 to 3.4 ms
     - ``clip``
   * - rl after out is back inside the window
     - 1.2 to 2.4 ms
     - ``clip``
   * - rl during rail-to-rail runs of 1 ms
     - below 0.1 % of vdd
     - ``clip``
   * - Supply current
     - 0.2 nA (ss_cold) to 63 nA (ff_hot)
     - ``clip``

The runs of two chips of a strong packet hold out at a rail for 1 ms, which the timers do not
reach, so a packet never resets the channel. A carrier resets it twice, once after it starts and
once after it ends. The chip recovery logic votes over every decision of a chip, so the benches
``range_10mv``, ``range_50mv`` and ``overload`` judge every slicer decision except the first
decision after each chip boundary. ``range_10mv`` and ``range_50mv`` run the preamble and the 32
chips at 10 mV and at 50 mV. ``overload`` applies a 50 mV carrier for 10 ms, switched in 20 us,
and starts the 1 mV preamble 10 ms after it ends. Its parameters ``carrier`` and
``carrier_edge`` set the carrier's size and edge time. It prints the time that out needs to come
back within 10 mV of its level before the carrier (``recovery_ms``, 10 when it is not back by
the preamble).

In the run named under Results every judged decision was right at 10 mV and at 50 mV at every
corner (``range_10mv`` and ``range_50mv``), with margins of at least 83 mV at 10 mV and 193 mV at
50 mV. After the carrier, 0 of the 120 judged decisions were wrong at every corner, with margins
of 25.5, 20.9 and 27.5 mV (tt, ss_cold, ff_hot). At ss_cold the same held with the carrier
switched in 1 us (20.8 mV, row ``overload_fast_carrier``) and with a 100 mV carrier (20.5 mV, row
``overload_strong_carrier``). Out came back within 10 mV of its level 7.4 ms after the carrier
at ff_hot. In the other cases it was not yet
within 10 mV when the packet started (``recovery_ms`` 10), and the averager followed its last
drift. A packet may therefore start 10 ms after a carrier ends.

Results
-------

The table is spec/table.md of ``signoff run signoff/cadbas.toml`` in the CI run on a fresh clone of
commit 4e06c4c on 2026-12-27, at the three corners. Its verdict was SIGNOFF OPEN, because the one
failed row, one sample of ``startup_mismatch`` at ss_cold, is on ``signoff/pending``.
"extracted" marks a bench that simulates the OTA as extracted from its drawn layout in both
stages, with every other block as its schematic with estimated junctions and wire loads.
"schematic" marks a bench with no OTA in it, "model" the real-number model in Icarus with
parameters from that corner's block simulations, "RTL" the logic in Icarus and "routed" the
logic after the OpenROAD flow.
Every figure in the sections below comes from the same run unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 6 12 8

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - From
   * - OTA DC gain into 2 pF, extracted
     - at least 60
     - 76.542
     - dB
     - ss_cold
     - extracted
   * - Stage 1 loop-gain crossover, extracted
     - at least 10000
     - 13448
     - Hz
     - ss_cold
     - extracted
   * - Stage 1 phase margin, extracted
     - at least 50
     - 80.603
     - deg
     - ff_hot
     - extracted
   * - Stage 2 loop-gain crossover, extracted
     - at least 10000
     - 13769
     - Hz
     - ss_cold
     - extracted
   * - Stage 2 phase margin, extracted
     - at least 50
     - 90.437
     - deg
     - ff_hot
     - extracted
   * - Channel gain at 1 kHz
     - at least 38, at most 42
     - 40.095
     - dB
     - ff_hot
     - extracted
   * - Channel lower -3 dB point
     - at most 200
     - 28.835
     - Hz
     - ff_hot
     - extracted
   * - Channel upper -3 dB point
     - at least 4000
     - 11124
     - Hz
     - ss_cold
     - extracted
   * - Slicer offset sigma, no trim, schematic
     - at most 6
     - 1.6089
     - mV
     - tt, sigma of 30 samples
     - schematic
   * - Chip errors in 32 chips after the preamble at 1 mV, typical
     - at most 0
     - 0
     -
     - tt
     - extracted
   * - Chip errors in 32 chips after the preamble at 1 mV, every corner
     - at most 0
     - 0
     -
     - tt
     - extracted
   * - Supply current at 0.6 V, 27 C
     - at most 4
     - 2.0058
     - uA
     - tt
     - extracted
   * - Model channel gain at 1 kHz against the transistors, magnitude of the difference
     - at most 1
     - 0.00884
     - dB
     - tt
     - model
   * - Chip recovery self-checking bench failures
     - at most 0
     - 0
     -
     - tt
     - RTL
   * - Outputs unknown after reset
     - at most 0
     - 0
     -
     - tt
     - RTL
   * - Routing and DRC violations of the chip recovery block
     - at most 0
     - 0
     -
     - tt
     - routed
   * - Worst setup slack, slow corner, 5% derate
     - at least 0
     - 42500
     - ns
     - tt
     - routed
   * - Worst hold slack, fast corner, 5% derate
     - at least 0
     - 0.1714
     - ns
     - tt
     - routed
   * - Input-referred noise, 200 Hz to 4 kHz, .noise estimate
     - at most 25
     - 41.842
     - uV
     - ff_hot
     - extracted
   * - Chip error rate at 0.5 mV, slicer offset at 3 sigma, on the model
     - at most 0.001
     - 0.02291
     -
     - ff_hot
     - model
   * - Wrong decisions over the preamble and 32 chips at 1 mV, 10 ms after a 10 ms carrier of 50 mV, every decision but those at chip boundaries
     - at most 0
     - 0
     -
     - tt
     - extracted
   * - Wrong decisions over the preamble and 32 chips at 1 mV, 10 ms after a 10 ms carrier of 50 mV switched in 1 us, every decision but those at chip boundaries
     - at most 0
     - 0
     -
     - ss_cold carrier_edge=1e-06
     - extracted
   * - Wrong decisions over the preamble and 32 chips at 1 mV, 10 ms after a 10 ms carrier of 100 mV, every decision but those at chip boundaries
     - at most 0
     - 0
     -
     - ss_cold carrier=0.1
     - extracted
   * - Wrong decisions over the preamble and 32 chips at 1 mV through a 30 mV supply step in 10 us at 12 ms, every decision but those at chip boundaries
     - at most 0
     - 0
     -
     - tt
     - extracted
   * - Wrong decisions over the preamble and 32 chips at 10 mV, every decision but those at chip boundaries
     - at most 0
     - 0
     -
     - tt
     - extracted
   * - Wrong decisions over the preamble and 32 chips at 50 mV, every decision but those at chip boundaries
     - at most 0
     - 0
     -
     - tt
     - extracted
   * - Chip errors over the preamble and 32 chips at 1 mV, from a cold supply, rst for 7.5 ms, preamble 10 ms after the supply
     - at most 0
     - 0
     -
     - tt
     - extracted
   * - Smallest judged margin at the slicer from a cold supply, preamble and 32 chips at 1 mV
     - at least 15
     - 23.379
     - mV
     - tt
     - extracted
   * - Chip errors over the preamble and 32 chips at 1 mV from a cold supply, every one of 5 fixed-seed mismatch samples
     - at most 0
     - 1
     -
     - ss_cold sample 1
     - extracted
   * - Chip errors over the preamble and 32 chips at 1 mV from a cold supply, as startup_chips, slow and cold at 0.66 V
     - at most 0
     - 0
     -
     - ss_cold vdd=0.66
     - extracted
   * - Chip errors over the preamble and 32 chips at 1 mV from a cold supply, as startup_chips, typical transistors at 70 C and 0.6 and 0.66 V
     - at most 0
     - 0
     -
     - tt temp=70 vdd=0.6
     - extracted
   * - Chip errors over the preamble and 32 chips at 1 mV, 10 ms after a 1 ms brown-out of the supply, rst from the fall to 7.5 ms after the return
     - at most 0
     - 0
     -
     - ss_cold
     - extracted
   * - Chip errors in 32 chips at 1 mV, every one of 5 fixed-seed mismatch samples
     - at most 0
     - 0
     -
     - tt sample 1
     - extracted
   * - Smallest judged margin at the slicer, 1 mV input, every one of 5 fixed-seed mismatch samples
     - at least 15
     - 33.506
     - mV
     - tt sample 4
     - extracted
   * - Slicer decision time with 1 mV overdrive at the channel's common mode
     - at most 20
     - 3.9217
     - us
     - ss_cold
     - schematic
   * - Stage 1 gain margin, least over the phase crossings of -180 degrees
     - at least 10
     - 21.608
     - dB
     - ff_hot
     - extracted
   * - Stage 2 gain margin, least over the phase crossings of -180 degrees
     - at least 10
     - 15.297
     - dB
     - tt
     - extracted
   * - Stage 1 phase margin with rst held high
     - at least 45
     - 68.594
     - deg
     - ff_hot reset=1
     - extracted
   * - Stage 1 gain margin with rst held high
     - at least 10
     - 21.898
     - dB
     - tt reset=1
     - extracted
   * - Stage 2 phase margin with rst held high
     - at least 45
     - 82.968
     - deg
     - ff_hot reset=1
     - extracted
   * - Stage 2 gain margin with rst held high
     - at least 10
     - 15.623
     - dB
     - tt reset=1
     - extracted
   * - Supply rejection at 1 kHz, referred to the input: gain from in to out over gain from vdd to out
     - at least 40
     - 57.71
     - dB
     - ss_cold
     - extracted
   * - Larger distance of the two stage references from vcm when rst falls, from a cold supply
     - at most 2
     - 0.041174
     - mV
     - ss_cold
     - extracted
   * - Smallest source-drain voltage of the OTA's pMOS current sources, pair and the pseudo-resistor bias
     - at least 100
     - 179.02
     - mV
     - ff_hot
     - extracted
   * - Drain-source voltage of the nMOS copy under the pMOS master (vbp)
     - at least 100
     - 117.95
     - mV
     - ss_cold
     - extracted
   * - Source-drain voltage of the pair's tail
     - at least 100
     - 198.68
     - mV
     - ss_cold
     - extracted
   * - Pair source-well forward bias, larger of the two inputs
     - at most 100
     - 81.229
     - mV
     - ss_cold
     - extracted
   * - Pair source-well forward bias at 70 C
     - at most 0
     - -6.1881
     - mV
     - ff_hot
     - extracted
   * - vcm, the channel's common mode from iref and poly to vss, within the window that the headroom rows and the slicer need
     - at least 200, at most 300
     - 260.09
     - mV
     - ss_cold
     - extracted
   * - Larger current of the vcm and vcmr sources in use, which replace the vdd/2 dividers
     - at most 50
     - 40.914
     - nA
     - ff_hot
     - extracted
   * - Net input well current over 0.3 kT/q / R of the feedback pseudo-resistor
     - at most 1
     - 0.83497
     -
     - ff_hot
     - extracted
   * - Stage pseudo-resistor, larger over smaller current at +/-100 mV
     - at most 1.5
     - 1.3676
     -
     - ss_cold
     - schematic
   * - Averager pseudo-resistor, larger over smaller current at +/-100 mV
     - at most 1.5
     - 1.1627
     -
     - ss_cold
     - schematic
   * - Stage pseudo-resistor incremental resistance at zero bias
     - at least 16, at most 200
     - 20.658
     - GOhm
     - tt
     - schematic
   * - Stage pseudo-resistor voltage at zero current, magnitude
     - at most 7
     - 4.549
     - mV
     - ff_hot
     - schematic
   * - Averager threshold shift under the 0/100 mV square
     - at least -5, at most 5
     - 2.0851
     - mV
     - ss_cold
     - schematic
   * - Averager small-signal time constant
     - at least 1, at most 4
     - 1.1442
     - ms
     - ff_hot
     - schematic
   * - Averager threshold shift under the 0/100 mV square, 3 sigma of 30 fixed-seed samples
     - at most 8
     - 3.7004
     - mV
     - tt, 3sigma of 30 samples
     - schematic
   * - Smallest judged margin \|out - avg\| at the slicer, 1 mV input
     - at least 15
     - 32.276
     - mV
     - ff_hot
     - extracted
   * - Change of out - avg from the evaluate edge to the decision, 1 mV input
     - at most 3
     - 1.6599
     - mV
     - ff_hot
     - extracted
   * - Supply current over the 32 chips after the preamble at 1 mV, every corner
     - at most 4
     - 2.2414
     - uA
     - ff_hot
     - extracted
   * - Local reset over the supply during rail-to-rail runs of 1 ms, as a 50 mV packet drives out
     - at most 0.1
     - 0.00072706
     -
     - ff_hot
     - schematic
   * - Time from out clipping at vss to the local reset
     - at least 1.3, at most 4
     - 1.5725
     - ms
     - ff_hot
     - schematic
   * - Time from out clipping at vdd to the local reset
     - at least 1.3, at most 4
     - 1.5623
     - ms
     - ff_hot
     - schematic
   * - Time from out leaving vss to the end of the local reset
     - at least 0.8, at most 3
     - 1.1811
     - ms
     - ff_hot
     - schematic
   * - Time from out leaving vdd to the end of the local reset
     - at least 0.8, at most 3
     - 1.1818
     - ms
     - ff_hot
     - schematic
   * - Net junction current into each summing node and each reference over 0.3 kT/q / R of its pseudo-resistor, in place
     - at most 1
     - 0.36226
     -
     - ff_hot
     - extracted
   * - Model channel gain at 1 kHz, from the stage gains of the transistors at the corner
     - at least 38, at most 42
     - 40.085
     - dB
     - tt
     - model

Every plot below is drawn by ``make plots`` from the run folders of the run named under Results
(build/signoff/cadbas in the captions), and names its bench and corner in its own caption line.

Channel gain and bandwidth
--------------------------

Each stage is a 40-unit MIM input capacitor over a 4-unit feedback capacitor, 20 dB, with a
pseudo-resistor across the feedback capacitor for the high-pass corner. The channel gives 40.07
to 40.09 dB at 1 kHz, with its lower -3 dB point at 18 to 29 Hz and its upper one at 11.1 to 14.2
kHz over the three corners. Both stages are stable by Tian's method on the extracted OTA, with at
least 80 degrees of phase margin and 15 dB of gain margin, and with rst held high at least 68
degrees and 15 dB.

.. figure:: plot_channel_gain.png

   Channel gain from the detector source to out at the three corners (``chan_ac``, extracted OTA).

.. figure:: plot_loop_gain.png

   Loop gain of both stages by Tian's method at tt, crossover and phase margin marked (``stb1``,
   ``stb2``, extracted OTA).

Noise
-----

ngspice has no periodic noise analysis, so the noise is a .noise estimate of the channel with the
slicer held in reset, and the slicer's own clocked noise is left out. Integrated from 200 Hz to
4 kHz, the input-referred noise is 38.6 uV at tt, 35.6 uV at ss_cold and 41.8 uV at ff_hot
(``signoff run`` above), against the specification's stretch row of 25 uV. The references filter
vcm's source, so nearly all of it is stage 1's OTA. The body of the kit's xhigh_po model makes no noise in
ngspice (a direct .noise run of one segment gave 1/66 of an ideal resistor's noise, which is its
two heads), so vcm's poly adds next to none here. Its thermal noise (about 0.4 uV/rtHz) reaches the + inputs
only through the 4 Hz filters.

.. figure:: plot_noise.png

   Input-referred noise density at tt and ss_cold, .noise estimate (``noise``, extracted OTA).

Slicer
------

The slicer decides on the falling clock edge. With 1 mV of overdrive at the channel's common mode
it decides within 0.18 us at ff_hot, 0.36 us at tt and 3.92 us at ss_cold (``slicer_dt``,
schematic). Its input offset with no trim has a sigma of 1.61 mV over 30 fixed-seed samples at
tt with the inputs on vcm's tt level (``slicer_os``, schematic). In the whole circuit at 1 mV the
smallest margin at the decision is 32.3 mV and out - avg moves by at most 1.66 mV between the
edge and the decision (``chips``).

.. figure:: plot_chips.png

   Whole circuit at ff_hot, the corner of the smallest judged margin (32.3 mV): out, avg, clk
   and chip around the first judged chips (``chips``, extracted OTA).

.. figure:: plot_slicer_offset.png

   Slicer input offset of 30 fixed-seed mismatch samples at tt (``slicer_os``, schematic).

Over 100 fixed-seed samples at tt (``make offsets`` on the circuit of commit 54c7841, recorded in
doc/slicer_offsets.txt) the sigma was 1.63 mV and the mean 0.016 mV, with the inputs at vdd/2
(0.3 V) as the channel then sat. That record was not made again with the inputs on vcm.

Channel model
-------------

``model/cadbas_channel.sv`` is the channel for the chip's simulations. It follows the detector
output ``vin_v`` through two stages, each one high-pass and one low-pass pole with its midband
gain, an averager whose up and down rates give the measured time constant and threshold shift, and
a slicer that compares out - avg with its offset on the falling clock edge. The kick, known only
by its size, is added to the offset on the offset's side. chip changes by the corner's decision
time after the edge. The model steps eight times a clock period, and every pole is discretised
exactly for an input held over the step. Its input noise is a seeded normal source whose density
is the .noise estimate spread evenly over 200 Hz to 4 kHz, so the model's error rates are
estimates too.

The bench ``model`` simulates the blocks at each corner, writes the parameters, runs the model in
Icarus and compares its 1 kHz gain with the transistors'. The 3-sigma slicer offset (4.54 mV) is
typed in from the ``slicer_os`` run at tt of the CI run on commit 126a345 and stands for every
corner. The parameters and figures below are those of the CI run on commit 54c7841, before the
references and the OTA's supply paths were changed. They were not rebuilt for this circuit:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter or figure
     - tt
     - ss_cold
     - ff_hot
   * - Stage 1 midband gain (dB)
     - 20.01
     - 19.96
     - 20.03
   * - Stage 1 high-pass, low-pass corner (Hz)
     - 19.9, 13455
     - 14.0, 16613
     - 30.3, 16010
   * - Stage 2 midband gain (dB)
     - 20.00
     - 19.99
     - 20.01
   * - Stage 2 high-pass, low-pass corner (Hz)
     - 7.7, 23305
     - 6.1, 20077
     - 9.9, 25680
   * - Input noise density, .noise estimate (nV/rtHz)
     - 681
     - 892
     - 717
   * - Averager time constant (ms), shift (mV)
     - 1.60, 1.19
     - 3.48, 3.41
     - 1.31, 0.88
   * - Slicer systematic offset (mV), kick (mV)
     - -0.015, 0.23
     - 0.015, 0.39
     - -0.073, 1.35
   * - Slicer decision time (us)
     - 0.37
     - 4.22
     - 0.18
   * - Model 1 kHz gain (dB), transistors (dB)
     - 39.969, 39.978
     - 39.915, 39.921
     - 39.998, 40.013
   * - Noise at the slicer, out - avg (mV rms)
     - 8.56
     - 11.63
     - 9.70
   * - Chip error rate at 0.5 mV, 10^5 seeded chips, worse sign of the 3-sigma offset
     - 0.0099
     - 0.030
     - 0.024
   * - The same, mean of Q(margin/sigma) over 5000 noiseless chips
     - 0.014
     - 0.035
     - 0.032
   * - Chip error rate at 1 mV, mean of Q(margin/sigma) over 2000 noiseless chips
     - 4.3e-5
     - 2.9e-4
     - 7.4e-4
   * - Input level for a chip error rate of 1e-3 by the same estimate (mV)
     - 0.75
     - 0.89
     - 0.97

The stretch row of 1e-3 at 0.5 mV is missed at every corner. The 3-sigma offset and the kick
take 4.8 mV of the 25 mV half swing at 0.5 mV at tt, and the noise at the slicer is 8.6 to 11.6
mV, because the input noise is 1.7 to 2.2 times the stretch row's 25 uV. Over the levels of the
record below, the Q estimate lies up to twice above the count between 0.5 and 0.8 mV and meets
it at 1 mV (4.0e-5 counted, 3.9e-5 estimated).

.. figure:: plot_error_rate.png

   Chip error rate of the model against input level at tt, counted over 10^5 seeded chips and
   estimated by the mean of Q(margin/sigma), worse sign of the 3-sigma offset (``make
   error-rate`` on the tt parameters of the run named under Results, recorded in
   doc/error_rate.txt).

Chip recovery logic
-------------------

``rtl/cadbas_chiprx.sv`` takes chip_in on the rising clock edge, 62.5 us after the slicer's
decision. The slicer's chip has settled within its 20 us limit by then, so at least 42 us are
left. Four samples fall in each 0.5 ms chip. A chip edge is a change between two pairs of equal
samples. A single wrong decision costs no chip, but one just before a chip edge moves the
alignment by one sample, and a second wrong decision two chips later can then flip a chip. The
vote takes the majority of the first three samples after the edge. chip_strobe marks each new
chip. The preamble flag needs the chips 10101010 with all three votes agreeing in the last seven
of them. With the carrier off the slicer decides on noise, and without that condition about one
window in 256 would raise the flag. It can still rise two chips early when the last idle
decisions read 10.

The testbench runs the logic around the model with decision times of 0.2 and 20 us, with the
clock's falling edges on the chip centres and half a period off them, on a pattern with runs of
two, and with one decision inverted in every third data chip. It also holds the carrier off for
4 s, in which no flag may rise. It gave 0 failures, and the reset test 0 unknown outputs.

Through the stock OpenROAD flow on sky130hd (slow corner ss, 100 C, 1.60 V and fast corner ff,
-40 C, 1.95 V, 5 % derate), the block is 115 cells with taps, 993 um2 of cells in a 60 um by
60 um die, routed with no violation. chip_in is constrained from the falling edge, at most 20 us
after it, and it can change right after it. The worst setup slack is 42,500 ns at ss, which is
the chip_in window, and the worst hold slack 0.17 ns at ff (``flow``). In that run the
violations were the router's own DRC and antenna counts. The flow bench now also runs the kit's
KLayout DRC deck on the final GDS through the flow's ``drc`` step, which found no error
(``signoff sim`` of the flow bench at tt, with the change that added the step). LVS of the
routed block is not run, because the flow's ``make lvs`` fails as installed.

Changes from the published OTA
------------------------------

The OTA follows the bulk-driven two-stage design with hybrid cascode compensation of "A 0.5V,
900uW CMOS OTA Using Bulk Driven and Hybrid Compensation Technique" (section 2), published for
0.18 um at 0.5 V. We changed it as follows.

- The supply is 0.6 V (0.54 to 0.66 V) in place of 0.5 V, because SKY130's thresholds are higher
  than those of the published process. Even at 0.6 V the standard-threshold pFET carries only
  about 22 fA a square at 0.4 V source-gate voltage at tt (design review, R1).
- Every pFET is the low-threshold pfet_01v8_lvt, the bulk-driven pair included, for the same
  reason.
- Each input device sits in its own n-well, which is its input node, with the two inputs' wells
  spaced apart. The well's capacitance to the substrate is counted at the stage as a diode cell
  sized from the drawn wells.
- The pair's gate comes from a replica so that the source-well forward bias stays within 100 mV
  at every corner and vanishes when hot (-6.2 mV at ff_hot), because junction current there
  would otherwise swamp the pseudo-resistors. That gate reaches the pairs through a 130 Hz
  low-pass, because a bulk-driven pair's gates are a second input and carried the replica's
  supply ripple.
- The hybrid compensation's common-gate branch is left out. It took its current from vdd, and
  with it the supply reached out. C2 alone, 1 pF from out to the folding cascode's source,
  compensates, the two folding sources are equal so their supply currents cancel through the
  mirror, and the second stage's cascode is twice as wide.

The drawn OTA gives 76.4 to 81.6 dB of DC gain into 2 pF on its extraction
(``signoff run signoff/cadbas_ota.toml`` and ``ota_ac`` in the same CI run).

.. figure:: cadbas_ota_layout.png

   The drawn OTA (``make picture``).

Open items
----------

``signoff/pending`` lists what is not met. In short: one start-up mismatch sample at ss_cold, the
CI time, which lies about its budget of 15 minutes, the drift of avg on long strong packets, the
passives crossings, where vcm leaves its window because it rests on poly, vcm's temperature
coefficient, which no run covers, the level shifter and address correlator, and both stretch rows.
