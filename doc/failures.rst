Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that is now in the
circuit or bench. Figures are from the schematic, in the ``signoff sim`` runs named.

Current circuit
---------------

vcm pulled down at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~
The pair gate replica first drew its current from vcm itself. The two-diode divider carries
only about 0.3 nA at ss_cold, so vcm fell to 0.227 V against 0.270 V (``ota_ac`` at ss_cold).

Fix at the time: the replica sat on a copy of the divider. Both dividers have since gone, and
vcm is a current into poly that is sized for the replica's current (entry "Supply step and the
references").

OTA gain of 57.6 dB at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With L = 1 um composites under L = 0.5 um tops in the folding mirror, its sources and the second
stage, the OTA gave 65.2 dB at tt and 57.6 dB at ss_cold (``ota_ac``).

Fix: those composites are drawn at L = 2 um under L = 1 um tops with the same squares. The OTA
gives 73.2 dB at tt and 68.7 dB at ss_cold.

Folding currents at 0.69 of their share
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The longer folding and load composites copied a master still drawn at L = 1 um, so they carried
69, 103 and 137 nA in place of 100, 150 and 200 nA (``op`` at tt). The mismatch between the two
folding branches gave about 13 mV of systematic input offset.

Fix: the master uses the same lengths as its copies. The tail keeps its shorter lengths to save
area and takes 7 units for 10.

Stage 1 phase margin of 45 degrees
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With one MIM unit (0.25 pF) each for C1 and C2, stage 1 crossed at 23.6 kHz with 45 degrees of
margin (``stb1`` at tt). A second stage of twice the current left the margin unchanged, so its
output pole was not the cause.

Fix: C1 and C2 are two units each, which gave 16 kHz with 60 degrees at tt. With the later
1 pF feedback capacitor stage 1 crosses at 17 kHz with 76 degrees.

Pseudo-resistor bias of 4 nA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The bias outputs for the pseudo-resistors were single narrow pFETs at 1/50 of the master's
squares. They gave 4.1 nA at tt, and after a first resize 0.53 nA at ss_cold against 1.03 nA at
tt, because a single device does not follow the self-cascode master over the corners. The
averager's time constant fell to 0.69 ms at tt and rose past 4 ms at ss_cold (``avg_sq``).

Fix: each output is a self-cascode copy of the master at 1/125 of its squares, which allows for
the narrow-width gain. The outputs gave 0.77 to 0.94 nA over the corners (``op``). ib1 to ib4 were
later widened to 2 nA for the input well current, below.

Input well current at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With four W = 80 um units a side, drains on the outer strips and the tail 38 mV below the wells,
each input well drew 3.1 pA at ff_hot (``op``): 0.7 pA through the n-well diodes and the rest
through the pair's junctions.

A first fix (W = 40 um units with drains on the inner strips) left 0.97 pA, 4.3 times the budget
of 0.3 kT/q / R.

Fix: two units a side, a replica at 1.7 times the pair's current density, so the tail sits 8 mV
below the wells at ff_hot, and Cf of 1 pF with a 2 nA pseudo-resistor bias, so the element is
18 GOhm and still sets the high-pass near 9 Hz. The well draws 0.43 pA at ff_hot, 0.81 of the
budget (``op``).

Pseudo-resistor replica and amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Figures in this entry are from ``pr_iv`` and from direct ngspice runs of the element alone.

- A diode-connected replica cannot set the element's gate, because the source-gate voltage it
  needs runs from +0.17 V at ss_cold to -0.25 V at ff_hot. The replica's source is held on the
  shared node by a small nFET-input amplifier instead.
- Low-threshold nFET mirrors splitting ib leaked more than their share at zero gate voltage at
  ff_hot, the replica starved and the gate latched at vdd (symmetry 9.5). The mirrors are
  standard-threshold nFETs, and the replica is fed by a pFET mirror.
- The amplifier's lvt pFET loads (W = 2 um, L = 4 um) leaked 0.34 nA at ff_hot, more than their
  0.1 nA share. They are W = 0.5 um, L = 20 um.
- A diode-mirror load left no input range above about 0.3 V at ss_cold (symmetry 3.3). The load
  is a current source from the feed mirror.

Averager charge pumping
~~~~~~~~~~~~~~~~~~~~~~~
At each falling input edge the averager's shared source node discharges through both halves
into the output. With a 1 pF hold and a W = 40 um, L = 4 um pair the threshold settled 8.7 mV
above the mean of the square (``avg_sq`` at tt).

Fix: a W = 80 um, L = 2 um pair and a 3.9 pF hold, which give +1.2 mV at tt.

Slicer
~~~~~~
Figures in this entry are from ``slicer_dt`` and ``slicer_os``.

- The decision-time bench stalled at the latch's metastable point at ff_hot. With a maximum
  step of 0.2 us, far longer than the latch's regeneration time constant of about 1 ns, the
  trapezoidal rule does not grow the unstable mode. Both slicer benches hold the step at 5 ns,
  and the whole-circuit benches put breakpoints after each falling clock edge (entry "Step
  marks and CI time").
- The slicer drew 0.23 uA at ff_hot, because the lvt tail switch at minimum length leaked
  about 0.39 uA into the reset devices during reset. The tail is W = 3 um, L = 1 um, and the
  latch and NOR pFETs are L = 1 um, which brings ff_hot down to 7 nA.
- The decision time came out negative at ff_hot, because the tail conducts before clk falls to
  vdd/2. The time is taken from clk at 90 % of vdd.
- A 100 um2 pair gave 2.0 mV of offset sigma over 30 samples. The pair is 140 um2 a side and
  gives 1.72 mV.

SR latch held at ss_cold under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
One of five fixed-seed mismatch samples of ``chips`` at ss_cold gave 16 chip errors with a 35 mV
judged margin: the comparator decided, but chip never fell. The NOR's pull-down driven by the
latch output was a minimum standard-threshold nFET, below its threshold at 0.54 V and 0 C, and
the draw left it too weak to discharge chip within the evaluate phase. A hand run of that sample
over 8 ms never flipped chip.

Fix: the two pull-downs driven by the latch outputs are W = 2 um, L = 0.5 um. The same sample
then flips chip at every decision (hand run, 8 ms).

Averager time constant of 4.2 ms at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The averager bench first fitted its time constant to the level 10 ms after a small step and took
that level as final. At ss_cold the averager is only about three time constants along by then,
so the fit read 3.36 ms. Fitted from two increments 1 ms apart, which needs no final level, the
same circuit gives 4.23 ms, over the 4 ms bound (``avg_sq``).

Fix: the bench takes the ratio of the two increments, and ib5 is 1.5 times wider. The averager
now gives 1.6 ms at tt, 3.5 ms at ss_cold and 1.3 ms at ff_hot.

Slicer kick on the threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At each evaluate edge the slicer pair's channel charge stepped avg by up to +14.8 mV at ff_hot
and held it on the 4 pF hold through the decision, while out was kicked by 20 to 30 mV and
recovered in a few us. Judged at the decision, the old slicer gave ``kick_mv`` = 5.19 mV and a
margin of 31.1 mV at ff_hot, where the edge reading had given 35.1 mV (``chips`` run directly in
ngspice with the new judge). Attempts, from a shortened whole-circuit deck (2.7 ms, 1 mV square):

- Clocked copies of the pair alone gave 4.2 mV at ff_hot. The copies act at the clock edge, while
  most of the pair's charge arrives with the drains after the decision.
- 2 MOhm of isolation alone gave 0.09 to 0.34 mV, but the charge still reached avg after the
  decision and held it 7.5 to 12.5 mV high through evaluate, and the gate difference moved by up
  to 13 mV.
- Isolation and copies without a local capacitor gave 3.0 mV, with gate steps up to 38 mV.

Fix: 2 MOhm of res_xhigh_po and 1 pF of MIM at each slicer input, and copies of the pair with
source and drain on clk. ``kick_mv`` is 0.30 mV at tt, 0.38 mV at ss_cold and 1.77 mV at ff_hot
(``chips``), and avg's step 30 us after an edge is within 1.1 mV at every corner.

Step marks and CI time
~~~~~~~~~~~~~~~~~~~~~~
The whole-circuit benches took most of the CI time, and most of that went on their time-step
marks. 95 mark sources put breakpoints 5 ns apart for 1 us after every falling clock edge and
50 ns apart from there to 10 us, and ngspice restarts with a tenth of the gap after each
breakpoint, so ``chips`` took about 326,000 time points for its 23.2 ms. The latch needs short
steps only around its decision. With those marks it decided 0.17 to 0.20 us after the clock began
to fall at ff_hot, 0.27 to 0.47 us at tt and 1.6 to 5.0 us at ss_cold, and the difference of its
outputs grew from 10 to 100 mV with a time constant of about 3 ns, 6 ns and 70 to 150 ns
(``chips`` and ``startup``). Tries, each through ``chips`` at the three corners:

- Marks for the first 0.5 us alone, 100 breakpoints a clock period: every figure within 0.1 mV
  with 98,000 time points, but the steps at the ss_cold decisions were 0.3 to 1.5 us, several
  time constants of the latch, and the latest tt decision came at 0.49 us, with the last mark.
- Marks 5 ns apart to 0.17 us and then 3 % of the time since the edge, 172 breakpoints: 160,000
  time points, but avg moved by up to 0.26 mV against the old marks at ff_hot and the margin by
  0.25 mV, because the slicer's charge reaches avg in the first few hundred ns after the
  decision. ``overload`` at ff_hot then failed. In a 2 us step of the reset phase at 14.58 ms,
  where avg begins its fall under the clip detector's reset in the passing runs, the solution
  jumped to clk at -38 V, and the judge found no decision. The latch nodes ring from step to step
  in the reset phase (up to 8 mV in ``chips`` at ff_hot with the old marks), so that bench stays
  sensitive to its step history.

Fix: marks 5 ns apart for the first 0.5 us and then 3 % of the time since the edge, to 10 us,
204 breakpoints a clock period against 380. Every figure in the table is from ``signoff sim``
on the schematic with the extracted OTA, before and after in each cell. Other simulations shared the
eight cores, so the wall times are rough and the time points are the measure.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Errors
     - Margin (mV)
     - Kick (mV)
     - Time points
     - Wall time (s)
   * - ``chips`` tt
     - 0 / 0
     - 34.011 / 34.010
     - 0.244 / 0.244
     - 325,884 / 183,472
     - 384 / 228
   * - ``chips`` ss_cold
     - 0 / 0
     - 35.506 / 35.520
     - 0.323 / 0.323
     - 325,162 / 182,782
     - 384 / 216
   * - ``chips`` ff_hot
     - 0 / 0
     - 35.537 / 35.538
     - 1.285 / 1.285
     - 325,919 / 183,465
     - 386 / 227
   * - ``startup`` ss_cold
     - 0 / 0
     - 12.479 / 12.475
     - 0.554 / 0.554
     - 423,458 / 237,962
     - 474 / 279
   * - ``startup`` ff_hot
     - 0 / 0
     - 33.072 / 33.070
     - 1.352 / 1.352
     - 424,564 / 238,516
     - 502 / 298
   * - ``overload`` ff_hot
     - 0 / 0
     - 25.426 / 25.427
     -
     - 609,418 / 341,451
     - 687 / 419

The old ``range`` held both circuits in one deck, so each took every step that the other needed
(326,470 time points and 1151 s at ff_hot). ``range_10mv`` and ``range_50mv`` hold one each and
took 183,811 and 183,852 time points (216 and 226 s) at ff_hot, with 0 wrong decisions of 120 and
the swing within 0.21 mV. Their decision margins were 126.06 and 213.08 mV against 126.76 and
214.72 mV in the old deck, and 126.04 and 213.10 mV with the old marks, so the difference comes
from the split. The 50 mV margin is set by avg's drift under the packet, and that drift depends
on the solver's tolerance. A hand run of ``range_50mv`` at ff_hot with the sign-off start-up file
and reltol=1e-4 gave 230.0 mV.

The models configuration still took 35 minutes on eight cores after this (``signoff run`` on commit
4a2b011, 242 CPU minutes), with the new supply step and mismatch benches. Two further cuts follow
from the same rule, that a decision the judge does not read needs no marks:

- The marks start at marks_from, which each deck sets to the first falling clock edge that its
  judge reads (7.25 ms in ``chips``, 10.25 ms in ``startup``, 23 ms in ``overload``, 3 ms in the
  range and supply step decks).
- ``chips``, ``startup`` and the model's kick deck judge only the decision nearest each chip's
  centre, so their marks repeat once a chip (marks_period 500 us) and fall on those edges alone.

A test holds every deck's marks_from and marks_period to its judge's options. The slicer offset
samples, which took 95 s each with the bias cell in the deck for vcm, hold their inputs on a
fixed copy of vcm's tt level instead. Their trials end at 20 us, judged at 18 us, in place of 70 us, with
the same sigma over the same 30 samples (1.6089 mV). ``.ci/run`` on a fresh clone of commit
b4f7bad then took 14 minutes 41 seconds on eight cores, 97 CPU minutes, of which the models
configuration's rows took 756 s and its faults 94 s. The same CI on commit 0de3cbd, with only
comments and documents changed, took 16 minutes 47 seconds and 111 CPU minutes, so the machine
itself varies by 10 to 15 % and CI sits at the 15 minutes aimed at rather than under it.

Gear's rule in place of step marks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the marks cut to the judged decisions, CI still took 14 minutes 41 seconds and 16 minutes
47 seconds on two fresh clones, against the 15 minutes aimed at, and the marks were still more than
half of the time points of each whole-circuit deck (``chips``: 47,228 time points at
ff_hot, against 20,415 with Gear's rule and no marks). Without marks the trapezoidal rule let
the latch resolve some decisions the wrong way (K1). With Gear's second-order rule, ngspice's own step control and no
marks, direct ngspice runs of ``chips`` at ff_hot and ss_cold decided every chip right with the margin
within 0.33 mV of the marked runs, so every whole-circuit deck, and the model's kick deck, now
integrate with it, and the marks and their generator are gone. A test holds each deck to the
option.

The table compares ``signoff sim`` of each deck with the marks and the trapezoidal rule (before)
and with Gear's rule and no marks (after), both on commit 84189aa's circuit; the kick column is
empty where the bench prints none. No wrong decision came or went except one, below. In
``chips``, ``startup``, ``overload`` and ``supply_step`` every margin and kick moved by less than
1 mV, the largest by 0.70 mV (``overload`` at ss_cold, ``startup`` sample 3). The margins of the
two ``range`` decks, 77 to 254 mV, moved by up to 2.1 mV at tt and ss_cold and by 10.0 and
17.8 mV at ff_hot: they are set by avg's drift under a long strong packet, which depends on the
solver's tolerance (entry "Step marks and CI time"). With Gear's rule at reltol 1e-4 in place
of ngspice's 1e-3 the two ff_hot margins were 86.58 and 196.10 mV, within 0.6 mV of Gear's run at
the default, so there it is the run with the marks that was off. ``startup`` sample 3 lost its
first low preamble chip: its margin of 2.1 mV with the marks is within what the slicer's own offset in that
sample and the integration rule move (entry "Start-up mismatch sample at ss_cold"), and
``startup_mismatch`` stands in ``signoff/pending`` with it. The two ``range`` decks and
``supply_step`` at tt and ss_cold with the marks did not finish within their 20 minutes on the
loaded machine here, so their netlists were run again directly in ngspice, outside signoff,
and judged with the bench's own post command.
The after column is from ``signoff sim`` before the operating-point option below; the CI run on
commit ccfb3e5, with it, gave the same wrong decisions and every margin and kick within 0.07 mV
of these but ``range_10mv`` at tt (135.78 mV, 0.61 mV more). With Gear's rule ``chips`` at
ff_hot took 3 minutes 50 seconds against 6 minutes 43 seconds with the marks, the two run side by
side on an otherwise idle machine. ``.ci/run`` on a fresh clone of commit ccfb3e5 took 25 minutes
45 seconds and 157 CPU minutes on eight cores, of which the models configuration's rows took
1195 s and its faults 260 s. The same CI on the same machine on commit 84189aa, with the marks,
took 2510 s for those rows and failed in them on a mismatch operating point as above. The CI
runs with the marks on commits b4f7bad and 0de3cbd had taken 14 minutes 41 seconds and 16
minutes 47 seconds, so this machine took about twice as long as those for the same work, and CI
stays over the 15 minutes aimed at here.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Errors
     - Margin (mV)
     - Kick (mV)
     - Time points
   * - ``chips`` tt
     - 0 / 0
     - 33.307 / 33.193
     - 0.353 / 0.334
     - 47,516 / 20,790
   * - ``chips`` ss_cold
     - 0 / 0
     - 34.844 / 34.693
     - 0.294 / 0.276
     - 46,132 / 19,175
   * - ``chips`` ff_hot
     - 0 / 0
     - 32.616 / 32.287
     - 1.721 / 1.653
     - 47,228 / 20,415
   * - ``startup`` tt
     - 0 / 0
     - 13.186 / 13.425
     - 0.423 / 0.398
     - 60,575 / 27,314
   * - ``startup`` ss_cold
     - 0 / 0
     - 26.639 / 26.724
     - 0.297 / 0.277
     - 58,790 / 24,972
   * - ``startup`` ff_hot
     - 0 / 0
     - 32.562 / 32.131
     - 1.675 / 1.599
     - 60,334 / 26,641
   * - ``startup`` ss_cold sample 1
     - 0 / 0
     - 17.285 / 17.602
     - 0.367 / 0.346
     - 58,636 / 24,819
   * - ``startup`` ss_cold sample 2
     - 0 / 0
     - 31.283 / 31.055
     - 0.144 / 0.134
     - 58,872 / 25,906
   * - ``startup`` ss_cold sample 3
     - 0 / 1
     - 2.077 / 1.380
     - 0.974 / 0.992
     - 58,454 / 24,644
   * - ``startup`` ss_cold sample 4
     - 0 / 0
     - 11.497 / 11.666
     - 0.317 / 0.293
     - 59,005 / 25,186
   * - ``startup`` ss_cold sample 5
     - 0 / 0
     - 6.421 / 6.537
     - 0.271 / 0.235
     - 58,890 / 24,806
   * - ``overload`` tt
     - 0 / 0
     - 25.336 / 25.545
     -
     - 178,173 / 38,423
   * - ``overload`` ss_cold
     - 0 / 0
     - 14.753 / 14.083
     -
     - 176,055 / 37,482
   * - ``overload`` ff_hot
     - 0 / 0
     - 27.091 / 27.540
     -
     - 179,024 / 37,936
   * - ``supply_step`` ff_hot
     - 0 / 0
     - 23.590 / 23.904
     -
     - 162,599 / 20,423
   * - ``supply_step`` tt
     - 0 / 0
     - 19.809 / 19.927
     -
     - 162,290 / 20,831
   * - ``supply_step`` ss_cold
     - 0 / 0
     - 14.812 / 14.878
     -
     - 161,600 / 19,459
   * - ``range_10mv`` tt
     - 0 / 0
     - 135.999 / 135.171
     -
     - 162,527 / 21,406
   * - ``range_10mv`` ss_cold
     - 0 / 0
     - 217.734 / 216.831
     -
     - 161,617 / 19,799
   * - ``range_10mv`` ff_hot
     - 0 / 0
     - 77.001 / 86.973
     -
     - 162,907 / 20,876
   * - ``range_50mv`` tt
     - 0 / 0
     - 253.464 / 254.400
     -
     - 162,654 / 21,459
   * - ``range_50mv`` ss_cold
     - 0 / 0
     - 244.224 / 242.163
     -
     - 161,625 / 19,814
   * - ``range_50mv`` ff_hot
     - 0 / 0
     - 177.777 / 195.562
     -
     - 162,856 / 21,279

The chips deck's five mismatch samples at tt, run only after the change, gave no chip error
(32.29 to 35.35 mV). In two of them the operating point first failed: ngspice's gmin stepping
failed there, as it did at each operating point of the whole circuit tried here, and on the way it
drove a poly resistor's body model out of range, which signoff rightly counts as a failed run.
Source stepping then found the operating point, so the whole-circuit decks now skip gmin stepping
(``gminsteps=0``); the two samples then ran clean. That failure came with the narrower reset
twins of commit 84189aa, not with Gear's rule: an operating point of the same netlist with the
trapezoidal rule failed the same way.

Copies of the start-up netlists run without signoff's start-up file
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first copies of the ``startup`` netlists, run directly in ngspice to try reset changes
quickly, lacked the start-up file that signoff puts beside each run (one thread,
ngbehavior=hsa). Their figures disagreed with ``signoff sim`` on the same netlist: a pull of
stage 1's element gate to vss looked harmless there, with 13.4 mV at tt and 24.8 mV in mismatch
sample 3, and lost a chip at tt and 20 in sample 3 through ``signoff sim``. Fix: every copy now
runs with that file beside it; the copies then gave 13.7 mV at tt and -7.0 mV with 3 errors in
sample 3 against 14.0 mV and -8.0 mV with 3 errors from ``signoff sim``, and only those runs are
recorded in the entry "Start-up mismatch sample at ss_cold".

Input-well capacitance counted twice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Magic extracts no well diode but does extract each input well's capacitance to the substrate
(8.65 fF a unit from the kit's 120 aF/um2), so the first extraction carried it beside the diode
cell. The layout script now writes the project's own extraction without those capacitors
(32.9 fF in all), and the diode cell sized from the drawn wells carries the capacitance once.

Junction areas lumped on one device
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first extraction with hierarchy off put each net's whole junction area on one device (ad =
99.76 on a pair device), and ``well_budget`` rose to 6.64 at ff_hot (``op``). The cell is now
flattened before extraction, and the figure is back to 0.82.

Dummy gate via against the contact strip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The via on each pair dummy's gate strap sat 0.10 um from the next contact strip, eight metal1
spacing errors in DRC. Each dummy's strips, gates and guard ring are joined on the bottom strap,
with one via on the guard ring.

Start-up from a cold supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the supply ramped from 0 V, stage 1's inputs sat near 0.08 V and the channel output at 0 V
for at least 40 ms, and 16 of 32 chips were wrong. The balanced elements carry a few pA, and each
stage must move about 0.3 pC through its element. Unless said otherwise, the figures below are
from whole-circuit runs made directly in ngspice with the netlists of ``signoff sim startup``
and its start-up file, 3 ms of reset, and no signal.

- The gate of every element pulled to vss by a reset input, with the + input's element and 1 pF
  low-pass as planned: after release the + input element's channel charge lifted stage 1's +
  input by 2 to 13 mV over 3 ms, stage 1 amplified it by 11 and stage 2 went to the rail (tt).
- The + inputs on vcm itself, no element there: at tt stage 1's feedback element gave s1 a
  release step of -15 mV that relaxed over its 18 ms time constant, so out moved +125 mV and
  drifted back at 10 mV/ms, faster than the averager follows. At ss_cold the element carried
  about 10 pA with its gate on vss, and stage 1 stayed at the rail.
- The element's well held on vcm through the release, so that the gate's charge went there:
  this cut the stage's DC feedback, and out went to the rail.
- A boost of the element bias currents in place of the gate pull-down kept the reset stable at
  ff_hot, where the pulled elements of a few MOhm make the stage a unity-gain follower, but at
  ss_cold the boosted loop could not pull the gates low enough and stage 1 did not settle.
- Wider and shorter elements for more reset current (W/L 4 and above, ``pr_iv`` at the three
  corners): forward over reverse current of 1.8 to 7.9 at ff_hot, or under 16 GOhm.
- Elements of W = 4 um, L = 2 um with a five times wider replica (W/L 2, a quarter of the old
  area): the release step of s1 fell to -4 mV at tt, but at ss_cold, even with 8 ms of reset,
  stage 1 needed 7.5 ms and stage 2 was still at the rail 14 ms after the supply.

Fix: the reset pulls every element's gate, the + inputs sit on vcm, the stage elements are W/L 2
with stage 1's W/L 8 (its 10 mV swing needs no symmetry), and the reset is held 9 ms. ``startup``
gives 0 chip errors at every corner with the preamble 10 ms after the supply (``signoff sim``,
schematic with the extracted OTA).

Extracted OTA eight times slower in transients
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Magic writes one device a finger, 259 devices for the OTA, and the chips bench took 77 s a ms
(about half an hour a corner) against 10 s with merged fingers (hand runs of the first 1 ms of
the chips deck at tt). Magic's own parallel merge gave a
device with one finger's junctions times M, which moved area from the inp well to the inn well
(17.4 um2 of source junction on each became 23.2 and 11.6) and raised ``stage_leak_budget`` at
ff_hot from 0.85 to 1.02 (``leak``). The layout script now merges the fingers itself and sums each net's
junction area and perimeter (23 devices).

Debug runs without the sign-off start-up file
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
ngspice run by hand on a deck that ``signoff sim`` wrote gave the stage element 10.2 GOhm where
``pr_iv`` gives 18.5 GOhm, because the start-up file that sets ``ngbehavior=hsa`` was left out.
Every hand run now carries that file, and the start-up figures above come from such runs only.

Model
-----

Kick taken against every decision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first model subtracted the kick from out - avg in the direction of each decision. A
decision whose margin lay below the kick then came out the other way, so an error was counted
for margins between 0 and the kick and none for margins between minus the kick and 0, and the
count could not agree with the mean of Q(margin/sigma). It was found by reading the model before
its first record.

Fix: the kick, known only by its size, is added to the offset on the offset's side, so it moves
the threshold once and every margin is read against it.

Model bench over its time
~~~~~~~~~~~~~~~~~~~~~~~~~
With its decks and records in sequence the model bench took 3 min 48 s at tt (``signoff sim``
on commit 5a29698), over the 3 minutes a corner it is given. slicer_os (54 s) and the kick record
(50 s) were the longest decks, and the 10^5-chip record (about 55 s) the longest record.

Fix: the two long decks run beside the short ones, and the long record beside the shorter
records, so the bench takes 2 min at tt on up to three threads with the same figures.

Logic
-----

Preamble flag raised by idle decisions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the carrier off, the slicer decides on the channel's noise (8.6 mV at the slicer against a
threshold within 0.3 mV of zero at tt, model), so the recovered chips are random and about one
window of eight in 256 reads 10101010. The first chip recovery logic (commit de9710d) raised
its preamble flag 24.4 ms into a 4 s idle record of the model at tt (tb/cadbas_chiprx_idle.sv in
Icarus), and in the logic bench the flag rose two chips early in 9 of 20 seeds with the centred
clock (seeds 1 to 20 of the interference cases, run by hand in Icarus).

A first fix asked for agreeing votes in all eight chips of the pattern. The first preamble chip
is voted before the first chip edge has aligned the samples, because the idle decisions before
it are random, so its votes often disagreed. With a 20 us decision time the flag never rose in
8 of 20 seeds with the centred clock and in 4 of 20 with the clock half a period off
(interference cases, seeds 1 to 20, run by hand in Icarus).

Fix: the flag also needs all three votes to agree in the last seven chips of the pattern,
which random decisions give about once in 4^7 windows. The idle case of the logic bench (4 s,
no flag allowed) now passes, and 20 seeds of each interference case with both decision times
and both clock placements give no failure (commit 54c7841, run by hand in Icarus). The flag can
still rise two chips early when the last idle decisions read 10, so the bench checks every
chip from the flag on.

Measurement code
----------------

Loop-gain phase anchored above crossover
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The loop-gain script anchored its phase unwrap at the first point within 45 degrees of zero.
With the feedback pseudo-resistor's high-pass, the phase at the bottom of the sweep lay beyond
-45 degrees, so the anchor fell at 1.8 MHz, far below unity gain, where the phase had passed
-360 degrees. The margin came out 360 degrees too large (420 degrees for ``stb1``).

Fix: the anchor is the first point where the loop gain exceeds 1 and the phase lies within 90
degrees of zero. A test with a dominant pole below the sweep and four poles far above crossover
covers it.

Noise integral read as a power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The noise bench took the square root of ngspice's integrated input noise and printed 6.3 mV
(``noise`` at tt).
ngspice integrates to V rms (a 1 MOhm resistor over 1 kHz gives 4.07 uV).

Fix: the integral is printed as it is, 40 uV at tt.

Chip pattern generator typed 1 for 01
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first chip pattern generator built each Manchester pair with ``expr``, which read ``01``
as the number 1, so the pattern came out 24 chips long.

Fix: the pairs are appended as strings. A test holds the judge's pattern in the configuration
to the generator's.

Scratch folder of a test removed a project folder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Run on its own from the project's root, a tcltest file makes the root its scratch folder, and
its cleanup removed ``crossings/``, whose name matched the test's scratch folder. The same
happened to ``model/`` and ``flow/`` when their tests were first run by hand, and both folders
were written again from the run folders and the session's record. Every test now uses a
scratch name that no project folder has. ``make test`` was never affected, because
``tests/run.tcl`` gives every file its own temporary folder.

Bench slips
~~~~~~~~~~~
- The operating-point bench defined its figures in the plot of its first ``op``, and the second
  ``op`` hid them. The first run's current is now read as ``op1.minus``.
- The pseudo-resistor bench first read both elements' current through one source and printed
  0.23 GOhm. Each element now has its own source.
- The pseudo-resistor bench first swept a copy of the averager's element with its sizes typed
  again and fed from a 2 nA stage output. It now sweeps the averager cell itself on ib5, the
  output it has in use.
- The headroom row first took the pMOS master's source-drain voltage, which for a diode is only
  its source-gate voltage (105 mV at ff_hot) and says nothing of saturation. The row now takes
  the pFET sources, pair and bias outputs, and a row of its own holds the nMOS copy under the
  master at 100 mV or more (118 mV at ss_cold, ``op``).
- The averager first took the pseudo-resistor from a file of its own, which the sign-off tool
  does not pass to a listed cell. cadbas_pr is a listed leaf cell.
- The reference-capacitor fault patch was cut against the stage cell before a reason was added
  beside its first capacitor, and then no longer applied, so the faults group of ``signoff run``
  failed (``.ci/run`` on fb22583). The patch is cut again from the cell as it stands, and every
  patch under tests/faults is tried with ``patch --dry-run`` before a commit that touches the
  files it patches.
- The references' distance from vcm at release fell to 0.049 mV, and ``signoff run`` on commit
  4a2b011 failed ``reference_at_release`` because a figure that far under its 2 mV bound looked
  to it like one printed in V. The bench names ``ref_distance_mv`` in ``as_printed``.
- The slicer offset bench first held its inputs on vcm by carrying the whole bias cell, which
  doubled each of its 30 samples to about 95 s (``signoff run`` on 4a2b011). It holds them on a
  fixed copy of vcm's tt level.

Earlier first cut
-----------------
These were met on an earlier first cut of the same plan, whose netlists were not kept.

OTA common-gate branch without a gate bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first OTA netlist took the common-gate branch's gate from a bias port that the bias block
never drove. The branch floated, and the whole first stage ran at a tenth of its current
(``ota_ac`` at tt: tail 26 nA instead of 0.4 uA).

Fix: the common-gate branch is a copy of the reference composite, and its gate is the reference
node itself (port ``vbn0`` of the OTA, net ``iref`` at the top).

OTA bench feedback resistor too large when hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The open-loop bench closed the OTA's DC loop through 1 TOhm. At ff_hot the input wells leak
about 0.5 pA, which dropped about 0.5 V across that resistor, and the OTA output sat at the rail
(``ota_ac`` at ff_hot: no unity-gain crossing found).

Fix: 1 GOhm with 1 F, a corner near 0.2 nHz, so the leakage moves the input by under 1 mV.

First-stage gain of 23 dB
~~~~~~~~~~~~~~~~~~~~~~~~~
With single L = 2 um pFET sources and an L = 0.5 um composite top, the first stage gave 22.7 dB
and the OTA 54.6 dB at tt (``ota_ac``). The pFET sources (20 MOhm) set the output resistance.

Fix: composite pFET sources (upper half in triode, lower half twice its W/L), composite nMOS in
the second stage, L = 1 um composite tops. The OTA now gives about 70 dB at tt and 66 dB at
ss_cold.

pFET master starving its sink at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The composite pFET master at 50 nA with a W/L of 8 in its upper half needed 0.48 V of
source-gate voltage at ss_cold, so vbp sat at 59 mV and the nMOS copy below it left
saturation.

Fix: the unit is W/L 16 for 25 nA and the master is two units, so vbp stays near 0.11 V at
ss_cold.

Pair forward bias at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
An input side of W/L 100 at 0.25 uA with its gate at vss put the tail 114 mV above the wells
at ss_cold, over the 100 mV bound.

Fix: W/L 160 a side at about 0.2 uA, with L = 0.5 um, which also cut each well's area to
85 um2. The forward bias at ss_cold is now about 60 mV (``op``).

Replica loop offset
~~~~~~~~~~~~~~~~~~~
With equal comparator devices the pair gate replica left its source 15 to 25 mV above vcm at
tt and ff_hot, so the pairs were forward biased when hot.

Fix: the comparator device on the replica side is four times wider, so the replica settles
about 35 mV below vcm and the pairs are reverse biased at ff_hot.

Reset that keeps the loops stable
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Gates pulled to vss in reset put the feedback elements at 0.1 MOhm at ff_hot, so stage 1 had
-326 degrees of phase margin with rst high (``stb1``, ``reset = 1``). Tries, each run through
``startup`` and the stability benches at the three corners:

- A copy of the replica feed, 120 times as strong, switched into the replica source by an nFET
  on rst: with its source on that node the switch had 0.24 V of drive at ss_cold and passed
  0.12 nA, so stage 1's element carried 14 pA in reset at ss_cold.
- The gate held one twin source-gate voltage below fb alone, through an nFET switch: at tt stage
  1 started with fb at 0.58 V, the switch had 0.17 V of drive and the element stayed off.
- A twin below vcm alone: stable (47 to 80 degrees), but at ss_cold stage 1 sat at the rail for
  3.5 ms while its reference rose, and stage 2 was still at the rail when rst fell.
- Part of the replica switched off in reset: the switch's drop in use moved the stage element
  to 14.3 GOhm and a symmetry of 1.71 at ss_cold.
- Stage 1's element at L = 0.5 um for more current at ss_cold: 32 to 39 degrees with rst high at
  ff_hot, because a diode twin cannot hold the gate above the source where the threshold is low.

Fix: the twin below fb with an nFET and a pFET switch, and in stage 1 a second twin below vcm
whose lower level wins. 58.7 degrees and 15 dB at least with rst high (``stb1``, ``stb2``).

Release steps from the references
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
When rst fell, the reference elements' gates rose from vss and put +1.7 mV on both references
within 1 ms (tt, +1.9 mV at ff_hot). Stage 1 amplifies its reference by 11 and stage 2 by 10
again, so out fell by up to 190 mV and the first preamble chips failed. A 1 pF decap on stage 1's
gate only spread the step over the packet: margins 12.5 mV at tt and 3 chip errors at ff_hot.

Fix, in part: the stages hold their own reset past rst, so the first part of the references'
step comes while the loops still follow them. At tt stage 1 lets go about 0.8 ms after rst, while
the step takes about 1 ms, and out still moves by -73 mV before the preamble.

Start-up at ss_cold
~~~~~~~~~~~~~~~~~~~
The references start at 0 V while inn starts 0.27 V above them with the detector's level, so
stage 1 sits at its lower rail until its element has moved that charge, and stage 2 then takes
stage 1's step. At ss_cold the W/L 2 element of stage 2 carries 50 to 70 pA with its gate on vss,
and a wider one leaves the symmetry bound at ff_hot. Runs of ``startup`` (40 chips):

- rst 7.5 ms, stage 2's twin sink 0.1 nA: 1 error, margin -7.0 mV with the earlier OTA, and 2
  errors, -16.7 mV with the OTA of the supply work (the circuit as built, ``signoff run``).
- rst 7 ms, a slower stage reset ramp: 0 errors and 25.8 mV at ss_cold, but at tt stage 2 stuck
  at its rail, because its 0.1 nA sink barely passed the element amplifier's load: 11 errors.
- rst 6.5, 7 and 7.5 ms with a 0.3 nA sink and an inverter on the ramp: 20 chip errors at
  ss_cold each time.

With the element of the entry "Element gate out of reach at 0.54 V when hot", stage 2's reset
to the lower twin level and the clip detector (entry Overload), ``signoff run`` on commit 5821300
gives no chip error at ss_cold and a margin of 12.5 mV. The margin row stays missed at ss_cold (see
``signoff/pending``).

vcm divider current when hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Both references charge from vcm in reset, 2 nA at ss_cold, where the W/L 5 divider carried
0.3 nA and sagged. The divider was made W/L 100 (2.9 nA at ss_cold), which drew 0.30 uA at tt and
11.5 uA at ff_hot, and its copy for the pair gate replica another 0.58 uA at ff_hot. The chips
bench drew 14.2 uA at ff_hot. A subthreshold divider's current grows about 2000 times from
ss_cold to ff_hot, so no single size meets both ends.

Fix: no vdd/2 divider is left. vcm and vcmr are copies of iref into poly (entry "Supply step and
the references"), 29 to 41 nA each over the corners (``op``, row ``vcm_current``). The chips
bench draws 2.01, 1.80 and 2.24 uA at tt, ss_cold and ff_hot (row ``supply_current_corners``,
``signoff sim`` of ``chips`` on the working tree before the commit of this entry).

Supply step and the references
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With each reference filtered from vcm = vdd/2 at 3 to 5 Hz, a 30 mV step of vdd in 10 us at
12 ms (``supply_step``, the chips pattern at 1 mV, clock on the same supply) moved out's 1 ms mean
by 131 mV within 10 ms and cost 3 of 120 judged decisions at tt (smallest margin -5.0 mV). Each
reference takes half the step as a ramp of its own time constant, and each stage passes that
ramp through its high-pass at up to its gain of 11. Stage 2 then amplifies stage 1's bump by 10
again, so the threshold error at the slicer goes as 100 times the step on vcm times the
averager's time constant over the reference's. For a few mV at ss_cold (averager 3.5 ms) stage
1's reference would need about 0.2 Hz.

We weighed the two ways out with runs:

- References a decade below their stages' high-pass corners, with the elements as they are:
  26 pF on stage 1's reference (2 Hz) and 70 pF on stage 2's (0.76 Hz), run from the operating
  point on a scratch copy. No wrong decision, but out's mean still moved by 50 mV at tt (margin
  18.5 mV) and 86 mV at ss_cold (7.8 mV). The element cannot grow instead of the capacitor: its
  zero-current offset (4.5 mV at ff_hot, from the junctions on its gate) grows with its
  resistance, and ``stage_leak_budget`` allows 8.9 mV across it there.
- A reference from vss and iref: the + inputs, the pair gate replica's well and source, and the
  twins' level then take no part of a step.

Fix: vcm is a copy of iref into 7.7 MOhm of xhigh_po to vss, and each stage's reference is
filtered from it at 4 Hz as before, for the noise of vcm's source alone. The copy's current falls
from ff_hot to ss_cold as the poly's resistance rises, so vcm sits at 252, 260 and 258 mV (tt,
ss_cold, ff_hot, ``op``). The averager's limiter keeps its vdd reference, because out's level now
sits below 0.307 V at ss_cold, where the limiter took too much of the square. ``supply_step``
gives no wrong decision at any corner, and the smallest margin over every judged decision is
18.3, 13.85 and 21.0 mV, the same within 0.3 mV as the chips run judged the same way without the
step (18.3, 13.85 and 21.3 mV). Out's mean moves by 6.2, 49.2 and 4.2 mV. ``psrr_1k`` rises to
67.7, 57.2 and 68.8 dB. These figures are from ``signoff sim`` runs of each bench at the three
corners on the working tree before the commit of this entry.

Note that the kit's xhigh_po model has no temperature coefficient in ngspice (26.0 mV across the
same resistor at 0, 27 and 70 C in a direct run), and its body makes no noise (a direct .noise
run of one segment gave 1/66 of an ideal resistor's noise, which is its two heads). From the model card's -2.5e-3/K vcm would be
about 6 % higher at 0 C and 11 % lower at 70 C than the runs show. The corner runs do not cover
that.

Stage 2's loop with rst high through vcm
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With vcm made from iref, ``stb2`` with ``reset = 1`` gave a gain margin of -18 to -40 dB, the
phase rising by 360 degrees between 30 Hz and 3 kHz while the magnitude fell. A transient of the
same deck with a 1 mV kick settled, so the closed loop was stable and the loop gain had right-half
plane poles from a loop that does not pass stage 2's output. Runs of ``stb2`` at tt with rst
high, each a change to a copy of the run's netlist:

- The twins that set the elements' gates in reset drew their current from vcm, which in reset
  the references follow through their elements: moving the twins to vcmr, a second copy of vcm,
  cured ss_cold and ff_hot but not tt. With the twins left on vcm both stages fall to 46 degrees
  with rst high at ff_hot against 71 and 84 degrees.
- 100 pF on vcm cured it; 10, 20 and 40 pF did not. Stage 1's reference kept out of reset cured
  it. The replica on an ideal copy of vcm, vcmr held by an ideal source, stage 1's reference on a
  copy of its own, a vcm source of a tenth of the impedance and an ideal copy of vgp for OTA2 did
  not.
- vcm's sources on a master of their own cured it: 91 degrees and 15.6 dB at tt.

Cause: vcm moves by about 7 mV for each mV on its sources' gate. On vbp, the gate of the OTAs'
large pFET sources, stage 2's output reached vcm, the references follow vcm while rst is high,
and stage 1 amplified it back into stage 2. Fix: vcm and vcmr have their own master (vbq, a
quarter of the main one) and the twins sit on vcmr. With rst high the stages give at least 70.6
and 84.4 degrees and 22.0 and 15.4 dB. Fault ``vcm_source_on_shared_master`` puts the sources
back on vbp and fails ``stage2_gm_reset``.

Pair gate replica at the lower common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At vcm near 0.23 V the pair's drain-source voltage fell from 0.25 to 0.16 V at ff_hot, it lost
drain-induced lowering of its threshold, and its tail sat only 1.0 mV below its wells (``op``,
row ``pair_forward_bias_hot`` at most 0 mV). The replica at 1.25 times the density gave
-11.7 mV, but the reverse-biased source junctions then took the input wells to 0.99 of
``well_current_budget``. The replica is W/L 0.66, which gives -6.2 mV and 0.84 with vcm at its
final level.

vcm's own supply rejection at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss_cold out's 1 ms mean moves by 49 mV in the 11 ms after the step, against 6 and 4 mV at tt
and ff_hot, with no cost in margin. With vcm held on an ideal source out's gain from vdd at
10 Hz is -27.6 dB against +4 dB, so nearly all of it is vcm, which follows vdd by 0.12 V/V at DC
there: vbq follows vdd, and the short nFET copy of iref under it changes its current. Tries on
the psrr deck at ss_cold:

- The copy at L = 8 and 4 um: 0.044 V/V, but it no longer tracks the reference diode, and vcm
  fell to 141 mV at ff_hot against 252 mV at ss_cold.
- Only the copy's upper device long, or the pFET lengths doubled: 0.10 to 0.11 V/V.

The copy keeps the reference's lengths. The move stays as found and is printed by
``supply_step`` (``out_move_mv``).

Start-up with vcm from iref
~~~~~~~~~~~~~~~~~~~~~~~~~~~
With vcm from iref ``startup`` gave no chip error at any corner and none in five fixed-seed
mismatch samples at ss_cold (row ``startup_mismatch``), but the smallest margin fell to 2.4 mV at
tt (21.9 mV before), 5.7 mV at ss_cold and 35.4 mV at ff_hot. At tt vcm (0.252 V) now sits below
where the detector's 0.3 V level puts inn at power-up, so stage 1 first moves that charge with s1
at its low rail, and its late rise from 1 to 4 ms drives stage 2 to its low rail. The twins then
hold stage 2's element gate at the higher of their two levels, vcmr's, so out comes back at
17 mV/ms and the clip detector holds rl until 11 ms, past the start of the preamble. At ss_cold
the first low preamble chip sets the margin, because avg starts 8 mV below out after the
references' release step.

Tries, each first run on a copy of the startup deck without step marks (12 ms, margins estimated
from out - avg at the first four chips), the promising ones then through ``startup`` or
``overload`` in full:

- The vcmr twin reaching g through a diode, so that the lower level wins: out back at vcm before
  rst falls at every corner and rl ending with rst, first low chip 6 mV at tt, 14 mV at ss_cold
  and 40 mV at ff_hot. But ``overload`` then gave 2 and 5 wrong decisions at tt and ss_cold. With
  the diode in stage 1 alone the first chip after the carrier was still -17 mV at tt, because
  stage 1's element then follows the carrier through the clip reset. With it in stage 2 alone
  ``overload`` improved to 27, 29 and 27 mV at the first chips (estimate), since out leaves the
  high rail at once and the clip reset ends before the packet, but start-up at tt did not.
- vcm at 0.27 and 0.30 V, with and without the diode: stage 2 held at the high rail at tt with the
  diode, and the clip detector still holding rl past 9 ms without it.
- The twins' sinks at a third: ss_cold held at a rail.
- The reference gates held 0.1 V below vcm in reset in place of vss, the stages' reset ramp
  doubled, or the reference element a third as wide: references not charged at tt and ss_cold,
  stage 2 held high at tt, or a larger release step (+8 mV on ref at ff_hot).
- vcmr set 8 mV lower, to vcm's own level: tt worse in both benches.
- A capacitor from rst to each reference, taking back part of the charge that the reference
  element's gate puts on it as it rises at release: 40 fF brought the first low chip at ss_cold
  from 6 to 21 mV (estimate) and gave 25.2 mV in ``startup`` there, with no effect on
  ``overload``, where rst stays low. Without the diode tt then lost one chip in ``startup``
  (-10.3 mV) and one decision in ``overload`` (-4.6 mV): after the carrier out sat at its high
  limit of 0.5 V, 0.25 V above vcm, and the clip reset held until the packet started.

Fix: the 40 fF capacitor on each reference, and the diode between g and the vcmr twin in both
stages, which stage 1 shorts outside rst (byp, from the clip detector's rstb), so that it acts in
stage 1 only from a cold supply. ``startup`` gives no chip error at any corner, with smallest
margins of 11.4, 24.1 and 33.9 mV (tt, ss_cold, ff_hot), and ``overload`` no wrong decision,
with 24.2, 14.7 and 25.3 mV. ``startup_margin`` is now met at ss_cold, where it was missed
through three earlier attempts, and missed at tt, where it was met before (21.9 mV), because
out still drifts up after the references' release at tt while avg starts at its level. It
stands in ``signoff/pending`` with these figures. These runs are ``signoff sim`` of each bench
at the three corners on commit 4a2b011. With the faster averager of commit 5bd5e3e, which the
averager's time constant at ss_cold needed (entry "Averager time constant with vcm at 0.26 V"),
the CI run on b4f7bad gave 14.0, 24.6 and 32.4 mV, still without a chip error.

Start-up mismatch sample at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The CI run on commit b4f7bad lost 3 chips in sample 3 of the five fixed-seed mismatch samples of
``startup`` at ss_cold (margin -8.0 mV), the other four none. In that sample stage 1's OTA holds
inn 22 mV below its reference. At power-up the detector's level puts inn near 0.29 V, above the
reference, so s1 sits at vss, and inn comes down only through the element, whose upper end is
then near 0.25 V, so that it carries about 0.1 nA even with its gate at vss. inn reached its
balance only after the reference had settled (5 ms), and s1 then climbed through the element into
Cf until 9 ms. Stage 2 held out at the high rail until 5.5 ms and brought it back at about
25 mV/ms through its reset twins. out was still 0.36 V, 120 mV above vcm, when the preamble
started, above what the averager's follower passes at ss_cold, and the clip detector still held
rl.

Tries, each on copies of the ``startup`` netlists without step marks (30.2 ms, margin read from
out - avg just before each judged clock edge, which gave 13.7 mV at tt and -7.0 mV with 3 errors
in sample 3, against 14.0 mV and -8.0 mV with 3 errors from ``signoff sim``), at tt, ss_cold and
ff_hot and in sample 3:

- A standard-threshold nFET pulling stage 1's element gate to vss while rst is high, where the
  diode had left it 20 mV above: s1 settled by 4 ms, but stage 2 then took s1's rise while its
  reference was still low, went to the low rail, and stayed there, where its element has no
  drive. ``signoff sim``: sample 3 lost 20 chips, and tt one (-21.6 mV).
- The same pull in both stages: sample 3 lost 20 chips, with out at vss through the packet.
- Stage 1's element and replica at half their length, twice the current in reset at the same
  resistance: tt lost 6 chips and sample 3 two.
- Stage 2's twin sinks three times stronger, with and without the pull in stage 1: sample 3 lost
  one chip, and tt fell to 1.1 and 0.9 mV.
- Stage 2's twins at a quarter of an element unit's width, so that at the sink's current the
  element's source-gate voltage is larger and it carries about four times as much in reset:
  13.0 mV at tt, 27.0 mV at ss_cold, 32.7 mV at ff_hot, and no error in any of the five samples
  (3.0 mV in sample 3, 6.7 to 31.4 mV in the others). At a tenth of the width, or a quarter at
  twice the length, sample 3 gained (35.7 and 15.9 mV), but tt lost a chip or fell to 3.4 mV.
- Later, with Gear's rule (entry "Gear's rule in place of step marks"), stage 1's twins at a
  quarter of its unit's width too, so that stage 1 in its reset follows the references' step at
  release rather than amplify it: 30.1 mV at tt, 19.0 mV at ss_cold, 32.3 mV at ff_hot, but sample
  3 lost a chip (-3.3 mV). With stage 2's twins then at a tenth of the width, a quarter at 2.5 or 3
  times the length, or 0.7 um wide, tt landed anywhere from 3 lost chips to 29.2 mV and sample 3
  from -0.9 to 27.2 mV, with no setting good at both; the best pair was 28.2 mV at tt with 1.0 mV
  in sample 3. ``overload``, whose clip reset uses the same twins, was not run on any of these.

Fix: stage 2's twins at a quarter of the width (W = 1 um, L = 2 um). ``signoff sim`` of
``startup`` on commit 84189aa: no chip error at any corner or in any of the five samples
(smallest sample margin 2.1 mV), margins 13.2, 26.6 and 32.6 mV at tt, ss_cold and ff_hot, so
``startup_margin`` stays missed at tt, where it was 14.0 mV; ``overload`` gave no wrong decision
(25.3, 14.8 and 27.1 mV), and the rows of op, leak, stb1, stb2, psrr, clip, chan_ac and pr_iv
were all met, with noise missed as before. These runs used the trapezoidal rule with step marks.
With Gear's rule (entry "Gear's rule in place of step marks") sample 3 passes its first low
preamble chip by 1.3 to 1.4 mV of out - avg and the slicer's own offset in that sample then
decides it wrongly, so ``startup_mismatch`` stands in ``signoff/pending`` (CI run on commit
ccfb3e5: one chip in sample 3, 6.5 to 31.1 mV in the others).

Stage 2 held at its low rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With out at vss in stage 2's reset, the element's gate sat a diode drop above vss, not on it.
The element amplifier of cadbas_pr sources 0.2 nA into g through its load whenever the reset
holds g below its working level, and stage 2's twin sinks took only 0.1 nA each. The vga sink
could not pull g down against the load, and the rest of the load's current ran through the
diode into vgb, which then sat near vss. At ss_cold g sat at about 0.11 V whatever fb did, so
with out at vss the element had about 0.15 V of source-gate voltage on its inn side and carried
5 to 9 pA, and out climbed at 5 to 9 mV/ms. The clip detector holds rl while out lies 0.12 V or
more below vcm, so stage 2 stayed in that reset. The benches had not shown it, because at the
three corners out happened to come back from the high side in ``startup`` and the carrier of
``overload`` switched in 20 us. Runs of the circuit of commit 8fbcf00 at ss_cold (``signoff sim``
of development copies of the decks that also write the internal nodes):

- ``startup`` at 0.66 V: 15 of 40 chips wrong, out at vss from 3 ms to the end.
- ``overload`` with the carrier switched in 1 us, and with a 100 mV carrier: 60 of 120 judged
  decisions wrong each time.
- ``brownout`` (a 1 ms drop of the supply after a start-up): 20 of 40 chips wrong. At tt and
  ff_hot none.

Tries, each run through those four cases and ``startup`` at the three corners, the promising ones
also through ``startup`` with five fixed-seed mismatch samples at ss_cold, all ``signoff sim`` of
the development copies on copies of the working tree (smallest judged margins at tt, ss_cold and
ff_hot in brackets):

- Stage 2's sinks at 0.3 nA, so that they beat the load: every case without a chip error but one
  of 3 wrong decisions after the 100 mV carrier, and ``startup`` at 0.7, -0.7 and 34.1 mV. With its
  element now held strongly near the operating point, stage 2 followed s1's release step in its
  reset and left out moving up while avg lagged when the preamble started.
- The load cut off in reset by a switch on a new hold pin of cadbas_pr, sinks as they were: the
  carrier cases passed (11.4 and 11.6 mV) but ``brownout`` and ``startup`` at ss_cold lost a chip
  each, tt 1.5 mV.
- Either of these with the clip detector's timers held clear while rst is high: ss_cold lost one
  and two chips.
- The load cut, stage 1's sinks set so that its twins carry what they did against the load, and
  stage 2's quarter or full twins at 26 pA or 0.1 nA: tt fell to -0.8 to 4.7 mV in every setting,
  and in one the 100 mV carrier cost 45 decisions. There the clip reset had ended during the
  carrier, its end threw stage 1 to its rail, and stage 2's fading reset took in s1's step, so
  out stayed inside the clip window with s1 at vss.
- The averager held in reset by stage 2's own reset ramp in place of rl, the 40 fF release
  compensation removed, and stage 1's ramp 2.5 times faster: the first setting with no chip error
  in any case (5.5, 8.6 and 13.0 mV, 18.5 mV at 0.66 V), but three of the five mismatch samples
  lost a chip.
- Stage 2's twins as full element units with sinks of only 7 pA, so that near the operating point
  they drop only about 0.1 V at tt and 0.2 V at ss_cold and hold the element weakly, while fb at
  the low rail still takes g to vss:
  32.4, 37.6 and 31.6 mV, and every new case passed. Sinks 12 um long in place of 16 um lost a
  chip at ss_cold. A 0.1 nA vgb sink lost a chip at tt; 26 pA kept every case.

Fix: the load of cadbas_pr goes through a switch that its hold pin opens, which the stages drive
from their reset ramp. Stage 1's sinks are 0.1 nA on vga and 0.3 nA on vgb, so its twins carry
what they did. Stage 2's twins are full element units on sinks of 7 pA (vga) and 26 pA (vgb).
In the CI run on a fresh clone of commit 8db9e20 (which adds the wire load below) ``startup``
gives 33.0, 37.8 and 31.8 mV with no chip error, so ``startup_margin`` is met at tt for the first
time, ``startup_high_supply`` 13.7 mV, ``brownout_chips`` 37.0 mV, and ``overload`` at ss_cold
15.7 mV, with the carrier switched in 1 us 16.8 mV and with 100 mV 22.0 mV, with no wrong decision.
Hand runs of the start-up deck at ss_cold and 0.66 V with the supply and iref ramped in 0.1 and
0.5 ms gave no chip error (13.9 and 26.8 mV, ``signoff sim`` of a development copy of the deck
with a ramp parameter, working tree of that commit).

The first CI run of that circuit, on a fresh clone of commit 15d2cc3, failed
``overload_fast_carrier``: at 16.64 ms the run jumped within 0.1 us to a false solution with avg
at 15 V and a slicer node at 1.9 MV, and the judge then found the latch not reset. The same deck
and netlist run here gave 16.7 mV, because Magic wrote the extracted OTA's capacitors in another
order in the CI clone, which changes the time steps. With the CI clone's netlist the jump came
back every time, and went away with 0.3 fF or more on lh, the node between the new load switch
and the load, which floats in reset, and with trtol=1 or reltol=1e-4 on the whole deck (40 to 50 %
more time points). The same 2 fF elsewhere in the cell left it. The cell now has 1 fF of wire load
on lh.

What was still open after this fix (the first two are taken up in "Start-up at 70 C"):

- Under mismatch at ss_cold samples 1 and 4 lose 2 and 1 of their first low preamble chips
  (-13.1 and -0.5 mV in the CI run), the other three none (3.3 to 29.0 mV). Before the fix only
  sample 3 lost one. In sample 1 vcm sits 14 mV low, which weakens stage 2's element further.
  s1's rise at 4 ms throws stage 2 to its low rail, and out is still 150 mV low when rst falls
  and 55 mV low when the preamble starts, with avg 26 mV below it. In sample 4 out dips 57 mV
  after the release and is 17 mV above avg when the preamble starts. These node figures are from
  the development copy of the deck on the same commit. On ``signoff/pending``.
- At ss, 70 C, 0.54 V (crossing ``ss_hot``) start-up loses 9 chips, against 7 with the circuit
  before the fix (``signoff sim`` of the crossing configuration on both). vcm rises by 33 mV when
  rst falls there, stage 2 goes to its high rail, and at 70 C its twins leak more than their 7
  and 26 pA sinks, so the reset gate cannot pull g below 0.45 V. The low rail of this entry is
  not the cause. On ``signoff/pending``.
- With the channel settled before the preamble, the first low preamble chip's margin is what
  the averager rises during the first high chip. In ``chips``, which starts from an operating
  point, it is 15.9 mV at ss_cold and 21.2 mV at tt, so ``startup_margin`` at ss_cold is met only
  when out is steady and avg no lower than out when the preamble starts.

Brown-out from an operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first brown-out deck started from an operating point with the supply up. At ss_cold source
stepping found one with vcm at 9 mV, the references at 2 mV and rl high, and the run then showed
a start-up, not a brown-out. The deck now ramps the supply from 0 V, holds rst for 7.5 ms as the
``startup`` deck does, and drops the supply at 15 ms.

Start-up at 70 C
~~~~~~~~~~~~~~~~
With typical transistors at 70 C the start-up deck's judge found 7 of its 40 chips wrong at
0.6 V and 8 at 0.66 V on the circuit of commit b7baeef, and at ss, 70 C the crossing
configuration gave 9 at 0.54 V and 14 at 0.66 V on the same circuit (commit 8db9e20). The locked
corners passed, and no row ran typical transistors hot. Two causes, seen in development copies of
the ``startup`` deck that also write the internal nodes (``signoff sim`` at tt with the
temperature set to 70 C, working tree of commit b7baeef):

- Stage 2 stayed at its high rail through the reset. With fb at the high rail the twin from fb
  carries no more than its 7 and 26 pA sinks take, so it held vga, and the element's gate with
  it, only 53 mV below fb. The element then carried about as little, and inn came back at
  about 13 mV/ms.
- vcm sat 25 mV low while rst was high (0.246 against 0.271 V) and stepped up when it fell. The
  reference elements had their gates, and so their wells, pulled to vss, so their junctions
  from vcm and ref were forward biased by about 0.25 V, which at 70 C draws nA from vcm's
  poly. Stage 1 took the references' step at its gain of 11, and stage 2 went from rail to
  rail, long enough for the clip detector to reset the channel again into the packet.

Attempts, each run through the ``startup`` copy at tt, 70 C (0.6 and 0.66 V) and at the three
corners (chips lost, or smallest margin where none was lost):

1. A detector in each stage, at 1/14 of the W/L of stage 2's vgb twin, that sinks from the
   element's gate a current that grows e-fold for each n kT/q that fb lies above vcmr: stage 2 left
   the high rail by 3 ms, but with vcm's step at release 70 C still lost 5 and 6 chips, and tt and
   ss_cold fell to 11.2 and 0.8 mV. A run with the reference gates held 0.12 V above vss in reset
   by an ideal source, as a probe only, cut vcm's droop to 2.3 mV, which showed the junctions as
   its cause.
2. With that detector, the reference gates pulled in reset to a twin level below vcmr in place of
   vss (a W/L 0.17 twin on 0.3 nA, 0.14 V below vcmr at 70 C in a run of the twin alone), with
   their load cut in reset. With the detector at 1/14 of the vgb twin's W/L tt lost a chip; at a
   fifth 70 C lost no chip (18.9 and 15.4 mV), but tt gave 9.6 mV and ss_cold 10.2 mV against
   ``startup_margin``'s 15 mV, because the gates' rise at release still moved the references, by
   0.9 mV down and then 1.5 mV up at tt.
3. A switch from vcm to each reference under rst, the reference element left biased and the
   40 fF capacitor that took back part of its gate's charge removed. At W/L 4 the switch left
   the references 5.2 mV from vcm at ss_cold, at W = 4 um, L = 0.15 um (a higher threshold at
   minimum length) 15.9 mV, and a pFET switch of W/L 16 from rst's inverse 0.41 mV, with 8.9 mV
   of margin at ss_cold. An nFET of W = 8 um, L = 0.5 um settles them within 0.05 mV.

The same circuit without the detector lost 4 and 5 chips at 70 C, so both parts stay.

Fix: the switch of attempt 3 (W = 8 um, L = 0.5 um, low threshold) and the detector of attempt
1, at a fifth of the W/L of stage 2's vgb twin, turned off by byp. vcm now moves by 0.01 mV at
release and the references by 0.1 to 0.3 mV. The development copies gave no chip error at tt
(23.4 mV), ss_cold (35.7 mV), ff_hot (27.8 mV), tt at 70 C (29.0 and 27.6 mV), ss_cold at 0.66 V
(8.2 mV) and at ss, 70 C (26.2 mV at 0.54 V, 27.5 mV at 0.66 V), and ``overload`` none wrong at
the three corners, with the carrier switched in 1 us and with 100 mV, and at ss, 70 C with 50 and
100 mV. The CI run on a fresh clone of commit 19ecd10 gave the same figures for every row that
holds these cases. Row ``startup_hot`` holds the case at tt, 70 C. Under mismatch at ss_cold one
of the five samples lost 5 chips, where two had lost 2 and 1 before; the new devices change every sample's draw. In
that sample s1's rise at 2 to 3 ms throws stage 2 to its low rail, its OTA's offset needs inn 12 mV
below ref, and its element brings inn there only at 10 ms, so the clip detector holds the reset
into the packet. With the well diode of commit 4e06c4c the draws changed again: sample 1 lost its
first low preamble chip (-4.4 mV) by the same mechanism, with 4 mV of offset, and the other four
none.

The detector was sized at a fifth of the W/L of stage 2's vgb twin for about 5 pA near the
operating point. A development copy of the start-up deck with a probe on its mirror (circuit of
commit 4e06c4c, rst high, 7.45 ms) gave 1.3 pA at ss_cold, 13 pA at tt, 49 pA at tt and 70 C and
225 pA at ff_hot, its leakage there, and 1.9 to 6.6 nA with out at the high rail. The start-up
rows held with it at every corner, and at ff_hot the twin's own leakage already keeps g within
4 mV of fb, so the size stays; the stage's comment gives the measured currents. The same review
found the well that the detector pair adds to xgra's left out of the netlist; commit 4e06c4c
counts it.

CI time with the start-up rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the two runs of ``startup_hot`` the CI run on a fresh clone of commit 19ecd10 took 959 s,
against the budget of 900 s. The same day a fresh clone of commit b7baeef, before the change,
took 855 s (754 s in an earlier session), so the machine was slower that day, and the two runs
add about 230 core-seconds. signoff starts its runs in row order, and in the run on 418ff5f
(996 s) the three slicer decision runs, 83 s each, started last, after the chip mismatch
samples. With the overload, start-up, mismatch and slicer row groups first, the run on 75ad85a
kept eight runs going until the end of the rows, which took 738 s against 763 s, and took 968 s
in all. Its faults took 171 s, nearly all of it the model bench under ``cf_three_units``, which
like ``slicer_dt`` runs the slicer decision deck with its 5 ns step (96 s of the 170 s). That
step is held near the latch's regeneration time constant for the trapezoidal rule and was not
changed here. Runs on fresh clones of f0893a3 and 4e06c4c, with the same benches, took 914,
938 and 826 s, and two of e259db5 and 89fa35f, which changed documents alone, 896 and 810 s, so
the time now lies about the budget and moves with the machine from run to run.
The overrun stands in ``signoff/pending``.

Crossings with vcm from iref
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``make crossings`` on commit b4f7bad ran every bench at the four crossings (Crossing runs). At
the locked corners the copy of iref carries less current where the poly is high (ss, res high)
and more where it is low (ff, res low), so vcm stays at 252 to 260 mV. At the passives crossings
the two no longer cancel: vcm sits at 193.6 mV at ss_passives_low and 346.0 mV at
ff_passives_high. At ss_passives_low the pair's gate is at vss and its wells too low, so its
forward bias reaches 133 mV, both pseudo-resistors lose their symmetry (5.70 and 2.94), the
averager's amplifier runs out of headroom (shift 11.2 mV, no time constant), the references sit
33.6 mV from vcm at release, start-up loses 19 chips and overload 60 decisions. At
ff_passives_high start-up loses 5 chips. At ss_hot start-up loses 20 chips and overload one
decision, which was not analysed. chips, the range and supply step decks and every short bench
pass at all four crossings, and ff_low_supply, where the averager element once missed its
symmetry, now passes every row.

A level that holds against both the poly and the transistors would take vcm from a MOS voltage
and a ratio of two poly resistors. It is not built. The misses stand in ``signoff/pending``.

``make crossings`` on commit 19ecd10, after the start-up change of "Start-up at 70 C", met every
row at ss_hot and ff_low_supply, and at ff_passives_high every row but vcm's level (start-up there
0 chip errors, 27.1 mV). At ss_passives_low start-up lost 16 chips and overload 27 decisions, and
the ``chips`` run gave no figure: on the way to the operating point ngspice's source stepping
drove a poly resistor's body model out of range, which voids the run. That run's table, with its
rows not measured, was joined into Crossing runs by hand, since ``make crossings`` stops at it.

Averager time constant with vcm at 0.26 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``signoff run`` on commit 4a2b011 gave ``avg_tau`` 4.25 ms at ss_cold against at most 4 ms, where
an earlier run with vcm at 0.271 V there had given 3.44 ms. ``avg_sq`` holds the averager 50 mV
below vcm, and at 0.21 V the nFET input pair of the element's gate amplifier leaves its tail
little headroom at ss_cold, so the element follows more slowly. 15 % more bias current gave
3.99 ms. Fix: ib3 28 % stronger, which gives 1.44, 3.79 and 1.14 ms (tt, ss_cold, ff_hot,
``avg_sq`` through ``signoff sim`` on the working tree before commit 5bd5e3e).

Stage 1's OTA within 4 uA
~~~~~~~~~~~~~~~~~~~~~~~~~~
The chips bench draws 2.24 uA at ff_hot, of which stage 1's OTA is about 1.0 uA (``op``,
``idd_ota_na``). Under the 4 uA of ``supply_current_corners`` that OTA may grow to about 2.76
times its current. The noise at ff_hot was 78 % white and 20 % flicker (review estimate), so
that leaves an estimate of about 30 uV at ff_hot against 42.1 uV now (.noise estimate), still
over the 25 uV of the stretch row unless the folding sinks' share falls too.

OTA supply rejection
~~~~~~~~~~~~~~~~~~~~
With an ideal reference the OTAs gave 35.3, 28.4 and 38.7 dB at 1 kHz (tt, ss_cold, ff_hot,
``psrr_ota``). Holding vgp still gave 38.6, 28.6 and 43.3 dB, and vbp tied to vdd 40.6, 37.7 and
43.1 dB. The folding source on o1 was three units against two on o1x, so their supply currents
did not cancel through the mirror. Equal sources with a twin sink on o1x gave 45.0, 47.4 and
44.2 dB, but the sink held the mirror off for 150 us at power-up and start-up at ss_cold lost 12
chips. A vgp filter that was too light left vgp 75 mV high at 9 ms at ss_cold. With xn4 at
2.5 um, chan_ac at tt found a false operating point (out at -0.73 V). Fix: equal 100 nA sources,
the compensation branch removed with C2 alone at 1 pF, xm6b 256 um, and vgp through a 0.5 GOhm
element into 2 pF. 61.4, 56.6 and 57.5 dB with the ideal reference (extracted OTA).

Overload
~~~~~~~~
After a 50 mV carrier of 10 ms, s1 sat 110 mV high at tt, because stage 1's element carried its
bounded 11 pA off the summing node for the whole carrier (106 fC on 1 pF), and stage 2 held out at
0 V until 28 ms, so the packet 10 ms after the carrier lost its preamble (17, 21 and 60 wrong
decisions of 120 at tt, ss_cold and ff_hot). A bound on the elements' large-signal current cannot
cure this alone, because the charge moved during the carrier comes back at the same bounded rate.
The cure is a local reset of both stages and the averager, raised by a clip detector on out.
Runs of ``overload`` through ``signoff sim`` on a development copy of the deck that also writes the
internal nodes:

- Both stages and the averager held in reset for 1 ms, 1.5 ms after each edge of the carrier, by
  an ideal source (tt): 21 wrong decisions. Stage 1 was still slewing when the reset ended, and
  stage 2 was left at a rail.
- The clip detector, with the reset ending as out came back within 0.12 to 0.17 V of vcm: 0
  wrong decisions at ff_hot (margin 24.0 mV), 29 at tt. Stage 1 was still settling when stage 2
  was released, and its tail drove stage 2 to the other rail.
- A hold of 1.2 to 2.4 ms after out is back: 0 at ff_hot (30.5 mV), 33 at tt, and at ss_cold the
  slicer did not decide at the first preamble edge, with out and avg both at vdd. In reset, stage
  2's element carried about 25 pA with out at a rail, because its gate sat only one twin
  source-gate voltage (65 mV at tt) below out.
- Stage 2's gate also pulled to the twin level below vcm, as stage 1's, taking the lower: 20 wrong
  decisions at tt, and no decision again at ss_cold, where both elements carry tens of pA in reset.
- The same with the element of the next entry, whose reset current is five times larger at
  ss_cold: 0 wrong decisions at tt (margin 14.1 mV) and at ss_cold (18.4 mV, out back within 10 mV
  7.6 ms after the carrier).

Fix: the clip detector (cadbas_ovl), the hold, stage 2 pulled to the lower twin level and the
element of the next entry.

Element gate out of reach at 0.54 V when hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ff, 70 C and 0.54 V (crossing ff_low_supply), stage 2's element unit leaks 0.83 nA with its gate
on its source, so the gate must sit 0.23 V above the shared source s, which at +100 mV is 0.58 V,
above the supply. The gate reached 0.526 V, the amplifier's load fell into triode and the replica
source lagged s by 52 mV, which gave pr_symmetry 2.99 and 14.9 GOhm (``pr_iv`` at the crossing).
Tries, each run through ``pr_iv`` at the three corners and the crossing:

- Every well of the cell on g instead of s and x: 1.69 and 18.6 GOhm at ff_low_supply.
- Two units in series a side and the replica at twice the density, with the feed widened to one
  W = 1 um device: the wider device's threshold differs from its narrow twin's (0.241 against
  0.212 V), so x sat 43 mV above s, 2.27 at ff_low_supply and 80 GOhm at ff_hot.

Fix: wells on g, two units in series a side, and the doubled replica feed built of repeated
copies of the original devices. pr_iv gives 1.25, 1.10 and 18.9 GOhm at ff_low_supply and meets
its rows at the three corners and the other crossings. With the gate on vss the elements now
carry five times more in reset at ss_cold (stage 2 1.25 nA against 0.22 nA at 50 mV).

Averager following a 50 mV packet when hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ff_hot the averager's replica needs the element's gate about 0.19 V above its shared source
(0.014 V below it at tt). With in above about 0.45 V the gate amplifier would have to drive the
gate above vdd, so it stopped at the rail and the element carried up to 5.9 nA with out at mid.
On a 50 mV packet avg slewed about 1.3 V/ms and 9 decisions were wrong (``range`` at ff_hot).
Tries, each run through ``range`` at ff_hot and ``avg_sq`` and ``pr_iv`` at the three corners:

- An nFET follower of W = 300 um between out and the element, its gate held 0.15 V below vdd at
  ff_hot: range met, but the follower's junctions drew about 65 pA from in, and
  pr_avg_symmetry rose to 2.57 at ff_hot.
- The same at W = 100 um (8 pA) with the reset twin still on in: every averager row and range met
  at the three corners, but from a cold supply at ss_cold the reset twin put the element's gate
  only 20 mV below the limited node, avg stayed near 0.06 V through the reset, and ``startup``
  gave 7 chip errors.

Fix: the W = 100 um follower with the reset twin on the follower's output. range_50mv gives 0
wrong decisions at the three corners (margins 90, 60 and 199 mV at tt, ss_cold and ff_hot), and
the shift at ss_cold falls from 3.7 to 1.3 mV, because the follower takes about 4 mV off the top
of the square there.
