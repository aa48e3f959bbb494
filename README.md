# CADBAS

CADBAS is the baseband amplifier and data slicer of a 0.6 V wake-up receiver on SKY130. It takes
the envelope detector's OOK output, amplifies it by 40 dB in two AC-coupled capacitive-feedback
stages built on bulk-driven OTAs, sets a slicing threshold with a pseudo-resistor averager and
slices Manchester chips with a PMOS-input StrongARM comparator clocked at 8 kHz. Data arrive at
1 kbit/s, so a chip lasts 0.5 ms and gets four slicer decisions. The circuit runs from 0.54 to
0.66 V over 0 to 70 C and draws under 4 uA at every corner. Its common-mode level vcm is a copy
of iref into poly to vss, so the stages' + inputs follow a supply step only through the output
conductance of its source. The OTA is drawn in Magic, and both stages simulate its extraction. A
chip recovery block in SystemVerilog, for the 1.8 V digital domain behind a future level shifter,
recovers the chips at four samples a chip and flags the preamble, and a real-number
SystemVerilog model of the channel stands in for the transistors in the chip's simulations. The
datasheet is doc/datasheet.rst.

```
 detector ──100k──┬── in ─┤Cin1├─┬─[OTA1]─┬─┤Cin2├─┬─[OTA2]─┬── out ─────────┬──────► slicer inp
 (bench)          5p             └─┤Cf1├──┘        └─┤Cf2├──┘                 │
                                 └─PR1────┘        └─PR2────┘                 └─PRa─┬─ avg ─► slicer inn
   vcm ─PRr1─ ref1 (11p) ─► + of OTA1,  vcm ─PRr2─ ref2 (11p) ─► + of OTA2           Ca
 iref ─► bias ─► OTA biases, pair gate replica, PR leg currents, vcm and vcmr (iref into poly to vss)
                                                                     clk ─► slicer ─► SR latch ─► chip
 out ──► clip detector ──► rl = rst or out held at a rail for 1.5 to 3.5 ms, until 1 to 2.5 ms after it is back
 rst ──► PRr gates to vss;  rl ──► PR1, PR2 gates to a twin's level until shortly after rl; PRa gate to a twin's level
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.54 to 0.66 V |
| in | input | Detector output, through its own 100 kOhm and 5 pF |
| iref | input | 50 nA reference, sunk by the IP from vdd |
| clk | input | 8 kHz slicer clock at vdd level, low is evaluate |
| rst | input | Start-up reset at vdd level. It must be high from the supply ramp for 7.5 ms, and low in use. The first packet may start 2.5 ms after it falls. After a brown-out it must be high from the fall of the supply until 7.5 ms after its return. |
| chip | output | Sliced chip, held by the SR latch, changes after the falling clock edge |

The reset switches each stage reference onto vcm and pulls the gates of the other pseudo-resistors
down, so the elements conduct tens of pA to nA instead of a few pA and bring the summing nodes,
stage outputs and the threshold to their operating points. No start-up device sits on a summing
node, out or avg. A clip detector on out raises the same local reset of both stages and the
averager after a strong carrier has held out at a rail for 1.5 to 3.5 ms, so the channel is back
for the next packet 10 ms after the carrier. Packets up to 50 mV do not trip it, because their runs
of two chips hold out at a rail for 1 ms.

The chip recovery block `cadbas_chiprx` (rtl/cadbas_chiprx.sv) has these ports:

| Port | Direction | Description |
|---|---|---|
| clk | input | The slicer clock at 1.8 V, every register takes its rising edge |
| rst | input | Synchronous reset, active high |
| chip_in | input | The slicer's chip at 1.8 V |
| chip | output | Recovered chip, the majority of three samples |
| chip_strobe | output | High for one clock with each new chip |
| preamble | output | Set after the chips 10101010 with agreeing votes, cleared by rst |

## Results

The first table is spec/table.md of `signoff run signoff/cadbas.toml` in the CI run on a fresh
clone of commit 4e06c4c on 2026-12-27, at the three locked corners. Its verdict was SIGNOFF OPEN:
the one failed row, one of the five start-up mismatch samples at ss_cold, is on `signoff/pending`.
In that run the OTA in both stages, in `op` and in `ota_ac` is its extraction from the drawn
layout, with the input-well diodes sized from the drawn wells, and every other block is its
schematic with estimated junctions and wire loads. signoff words every row of this kind of
configuration "on the schematic", also where the extracted OTA was simulated. The model rows come
from the real-number model in Icarus with that corner's block simulations, the logic rows from
Icarus and the flow rows from the routed block. Both stretch rows are missed. That CI run took 13
minutes 46 seconds on eight cores and ended with exit 0. Its models configuration spent 604 s on
its rows and 163 s on its faults. CI runs of the same benches on fresh clones of the commits before
it that day took 15 minutes 14 seconds to 16 minutes 36 seconds, and one of commit b7baeef, before
the start-up change, 14 minutes 15 seconds against 12 minutes 34 seconds in an earlier session, so
the time depends on the machine a run gets as much as on the benches (Design failures, "Gear's rule
in place of step marks" and "CI time with the start-up rows"); on `signoff/pending` (`ci_time`).
Magic writes the extracted OTA's elements in an order that can differ between clones, and the order
changes the time steps of the whole-circuit runs (Design failures, "Stage 2 held at its low rail").

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA DC gain into 2 pF, extracted | at least 60 | 76.542 | dB | ss_cold | 76.542 | 81.269 | met on the schematic |
| Stage 1 loop-gain crossover, extracted | at least 10000 | 13448 | Hz | ss_cold | 13448 | 16106 | met on the schematic |
| Stage 1 phase margin, extracted | at least 50 | 80.603 | deg | ff_hot | 80.603 | 83.076 | met on the schematic |
| Stage 2 loop-gain crossover, extracted | at least 10000 | 13769 | Hz | ss_cold | 13769 | 16031 | met on the schematic |
| Stage 2 phase margin, extracted | at least 50 | 90.437 | deg | ff_hot | 90.437 | 92.29 | met on the schematic |
| Channel gain at 1 kHz | at least 38, at most 42 | 40.095 | dB | ff_hot | 40.069 | 40.095 | met on the schematic |
| Channel lower -3 dB point | at most 200 | 28.835 | Hz | ff_hot | 17.549 | 28.835 | met on the schematic |
| Channel upper -3 dB point | at least 4000 | 11124 | Hz | ss_cold | 11124 | 14169 | met on the schematic |
| Slicer offset sigma, no trim, schematic | at most 6 | 1.6089 | mV | tt, sigma of 30 samples | 1.6089 | 1.6089 | met on the schematic |
| Chip errors in 32 chips after the preamble at 1 mV, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Chip errors in 32 chips after the preamble at 1 mV, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Supply current at 0.6 V, 27 C | at most 4 | 2.0058 | uA | tt | 2.0058 | 2.0058 | met on the schematic |
| Model channel gain at 1 kHz against the transistors, magnitude of the difference | at most 1 | 0.00884 | dB | tt | 0.00884 | 0.00884 | met on the schematic |
| Chip recovery self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the chip recovery block | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow corner, 5% derate | at least 0 | 42500 | ns | tt | 42500 | 42500 | met |
| Worst hold slack, fast corner, 5% derate | at least 0 | 0.1714 | ns | tt | 0.1714 | 0.1714 | met |
| Input-referred noise, 200 Hz to 4 kHz, .noise estimate | at most 25 | 41.842 | uV | ff_hot | 35.599 | 41.842 | missed on the schematic (stretch) |
| Chip error rate at 0.5 mV, slicer offset at 3 sigma, on the model | at most 0.001 | 0.02291 |  | ff_hot | 0.00234 | 0.02291 | missed on the schematic (stretch) |
| Wrong decisions over the preamble and 32 chips at 1 mV, 10 ms after a 10 ms carrier of 50 mV, every decision but those at chip boundaries | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong decisions over the preamble and 32 chips at 1 mV, 10 ms after a 10 ms carrier of 50 mV switched in 1 us, every decision but those at chip boundaries | at most 0 | 0 |  | ss_cold carrier_edge=1e-06 | 0 | 0 | met on the schematic |
| Wrong decisions over the preamble and 32 chips at 1 mV, 10 ms after a 10 ms carrier of 100 mV, every decision but those at chip boundaries | at most 0 | 0 |  | ss_cold carrier=0.1 | 0 | 0 | met on the schematic |
| Wrong decisions over the preamble and 32 chips at 1 mV through a 30 mV supply step in 10 us at 12 ms, every decision but those at chip boundaries | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong decisions over the preamble and 32 chips at 10 mV, every decision but those at chip boundaries | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong decisions over the preamble and 32 chips at 50 mV, every decision but those at chip boundaries | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Chip errors over the preamble and 32 chips at 1 mV, from a cold supply, rst for 7.5 ms, preamble 10 ms after the supply | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Smallest judged margin at the slicer from a cold supply, preamble and 32 chips at 1 mV | at least 15 | 23.379 | mV | tt | 23.379 | 35.743 | met on the schematic |
| Chip errors over the preamble and 32 chips at 1 mV from a cold supply, every one of 5 fixed-seed mismatch samples | at most 0 | 1 |  | ss_cold sample 1 | 0 | 1 | missed on the schematic |
| Chip errors over the preamble and 32 chips at 1 mV from a cold supply, as startup_chips, slow and cold at 0.66 V | at most 0 | 0 |  | ss_cold vdd=0.66 | 0 | 0 | met on the schematic |
| Chip errors over the preamble and 32 chips at 1 mV from a cold supply, as startup_chips, typical transistors at 70 C and 0.6 and 0.66 V | at most 0 | 0 |  | tt temp=70 vdd=0.6 | 0 | 0 | met on the schematic |
| Chip errors over the preamble and 32 chips at 1 mV, 10 ms after a 1 ms brown-out of the supply, rst from the fall to 7.5 ms after the return | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| Chip errors in 32 chips at 1 mV, every one of 5 fixed-seed mismatch samples | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Smallest judged margin at the slicer, 1 mV input, every one of 5 fixed-seed mismatch samples | at least 15 | 33.506 | mV | tt sample 4 | 33.506 | 35.317 | met on the schematic |
| Slicer decision time with 1 mV overdrive at the channel's common mode | at most 20 | 3.9217 | us | ss_cold | 0.18383 | 3.9217 | met on the schematic |
| Stage 1 gain margin, least over the phase crossings of -180 degrees | at least 10 | 21.608 | dB | ff_hot | 21.608 | 22.259 | met on the schematic |
| Stage 2 gain margin, least over the phase crossings of -180 degrees | at least 10 | 15.297 | dB | tt | 15.297 | 15.545 | met on the schematic |
| Stage 1 phase margin with rst held high | at least 45 | 68.594 | deg | ff_hot reset=1 | 68.594 | 81.852 | met on the schematic |
| Stage 1 gain margin with rst held high | at least 10 | 21.898 | dB | tt reset=1 | 21.898 | 22.315 | met on the schematic |
| Stage 2 phase margin with rst held high | at least 45 | 82.968 | deg | ff_hot reset=1 | 82.968 | 91.784 | met on the schematic |
| Stage 2 gain margin with rst held high | at least 10 | 15.623 | dB | tt reset=1 | 15.623 | 16.764 | met on the schematic |
| Supply rejection at 1 kHz, referred to the input: gain from in to out over gain from vdd to out | at least 40 | 57.71 | dB | ss_cold | 57.71 | 68.664 | met on the schematic |
| Larger distance of the two stage references from vcm when rst falls, from a cold supply | at most 2 | 0.041174 | mV | ss_cold | 1.5064e-06 | 0.041174 | met on the schematic |
| Smallest source-drain voltage of the OTA's pMOS current sources, pair and the pseudo-resistor bias | at least 100 | 179.02 | mV | ff_hot | 179.02 | 202.03 | met on the schematic |
| Drain-source voltage of the nMOS copy under the pMOS master (vbp) | at least 100 | 117.95 | mV | ss_cold | 117.95 | 555.45 | met on the schematic |
| Source-drain voltage of the pair's tail | at least 100 | 198.68 | mV | ss_cold | 198.68 | 408.51 | met on the schematic |
| Pair source-well forward bias, larger of the two inputs | at most 100 | 81.229 | mV | ss_cold | -6.1881 | 81.229 | met on the schematic |
| Pair source-well forward bias at 70 C | at most 0 | -6.1881 | mV | ff_hot | -6.1881 | -6.1881 | met on the schematic |
| vcm, the channel's common mode from iref and poly to vss, within the window that the headroom rows and the slicer need | at least 200, at most 300 | 260.09 | mV | ss_cold | 252.11 | 260.09 | met on the schematic |
| Larger current of the vcm and vcmr sources in use, which replace the vdd/2 dividers | at most 50 | 40.914 | nA | ff_hot | 29.321 | 40.914 | met on the schematic |
| Net input well current over 0.3 kT/q / R of the feedback pseudo-resistor | at most 1 | 0.83497 |  | ff_hot | 0.00054794 | 0.83497 | met on the schematic |
| Stage pseudo-resistor, larger over smaller current at +/-100 mV | at most 1.5 | 1.3676 |  | ss_cold | 1.0817 | 1.3676 | met on the schematic |
| Averager pseudo-resistor, larger over smaller current at +/-100 mV | at most 1.5 | 1.1627 |  | ss_cold | 1.0237 | 1.1627 | met on the schematic |
| Stage pseudo-resistor incremental resistance at zero bias | at least 16, at most 200 | 20.658 | GOhm | tt | 20.658 | 20.93 | met on the schematic |
| Stage pseudo-resistor voltage at zero current, magnitude | at most 7 | 4.549 | mV | ff_hot | 0.0037155 | 4.549 | met on the schematic |
| Averager threshold shift under the 0/100 mV square | at least -5, at most 5 | 2.0851 | mV | ss_cold | 0.77869 | 2.0851 | met on the schematic |
| Averager small-signal time constant | at least 1, at most 4 | 1.1442 | ms | ff_hot | 1.1442 | 3.7854 | met on the schematic |
| Averager threshold shift under the 0/100 mV square, 3 sigma of 30 fixed-seed samples | at most 8 | 3.7004 | mV | tt, 3sigma of 30 samples | -1.2904 | 3.7004 | met on the schematic |
| Smallest judged margin \|out - avg\| at the slicer, 1 mV input | at least 15 | 32.276 | mV | ff_hot | 32.276 | 34.472 | met on the schematic |
| Change of out - avg from the evaluate edge to the decision, 1 mV input | at most 3 | 1.6599 | mV | ff_hot | 0.26926 | 1.6599 | met on the schematic |
| Supply current over the 32 chips after the preamble at 1 mV, every corner | at most 4 | 2.2414 | uA | ff_hot | 1.8044 | 2.2414 | met on the schematic |
| Local reset over the supply during rail-to-rail runs of 1 ms, as a 50 mV packet drives out | at most 0.1 | 0.00072706 |  | ff_hot | 1.3974e-07 | 0.00072706 | met on the schematic |
| Time from out clipping at vss to the local reset | at least 1.3, at most 4 | 1.5725 | ms | ff_hot | 1.5725 | 3.3925 | met on the schematic |
| Time from out clipping at vdd to the local reset | at least 1.3, at most 4 | 1.5623 | ms | ff_hot | 1.5623 | 3.2157 | met on the schematic |
| Time from out leaving vss to the end of the local reset | at least 0.8, at most 3 | 1.1811 | ms | ff_hot | 1.1811 | 2.4401 | met on the schematic |
| Time from out leaving vdd to the end of the local reset | at least 0.8, at most 3 | 1.1818 | ms | ff_hot | 1.1818 | 2.4549 | met on the schematic |
| Net junction current into each summing node and each reference over 0.3 kT/q / R of its pseudo-resistor, in place | at most 1 | 0.36226 |  | ff_hot | 0.0018349 | 0.36226 | met on the schematic |
| Model channel gain at 1 kHz, from the stage gains of the transistors at the corner | at least 38, at most 42 | 40.085 | dB | tt | 40.085 | 40.085 | met on the schematic |

The drawn OTA alone passed `signoff run signoff/cadbas_ota.toml` in the same CI run, with DRC, LVS
and its extraction (verdict SIGNOFF PASS):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA DC gain into 2 pF, extracted | at least 60 | 76.542 | dB | ss_cold | 76.542 | 81.269 | met |

## Use

| Command | What it does |
|---|---|
| `make` | Draws the OTA, then simulates the whole circuit at tt through `signoff sim` and prints chip errors, supply current, the smallest judged margin and the kick. |
| `make test` | Runs the tests of the project's own measurement code and ends with `N passed, N failed`. |
| `make layout` | Draws the OTA with Magic into build/gds, writes its extraction and the input-well diode cell into build/layout. |
| `make picture` | Writes doc/cadbas_ota_layout.png from the built GDS. |
| `make -j 2 crossings` | Runs `signoff sim` of `crossings/cadbas_crossings.toml` outside CI for each bench of `CROSSING_BENCHES` (by default `CROSSING_SHORT` and `CROSSING_LONG`) at each corner of `CROSSINGS`, every pair its own target in build/crossings/BENCH-CROSSING, then writes doc/crossings.rst from each run's spec/table.md. A run that leaves no table, or a row neither met nor missed, fails make. A finished run is made again only after a file in spice/, bench/ or crossings/, a .toml file in signoff/ or the layout script changes. |
| `make error-rate` | Writes doc/error_rate.txt, the model's chip error rate at eight input levels on the parameters of one model run (default that of `signoff run` at tt), about 10 minutes. |
| `make offsets` | Runs the slicer offset over 100 fixed-seed samples at tt and writes doc/slicer_offsets.txt. |
| `make flow` | Takes the chip recovery logic through the stock OpenROAD flow into build/flow, runs the kit's KLayout DRC on the final GDS, and prints the routing, antenna and DRC violations, the setup slack at ss and the hold slack at ff. |
| `make plots RUN=build/signoff/cadbas` | Draws the datasheet plots into doc/ from a finished run (default build/signoff/cadbas) and doc/error_rate.txt, and fails on any missing input. |

`signoff` is a required tool. It runs every bench at the locked corners, holds each figure to
the specification's limits and prints a verdict as its last line. Only a last line of
`SIGNOFF PASS` means signed off. `.ci/run` installs what it needs, draws the OTA, runs `make
test`, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`, the
list of everything that is not met or not built yet.

Tools used: ngspice, Magic, Tcl 8.6 with tcltest, make and signoff, with the SKY130 PDK under
`$PDK_ROOT`. The model and logic benches use Icarus Verilog. `make flow` and the flow bench
need OpenROAD-flow-scripts under `$FLOW_HOME`, with its Yosys, OpenROAD, OpenSTA and KLayout.
`make picture` uses the klayout Python module of `$PYTHON_EXE`, because KLayout has no Tcl
interface. `make plots` and its test use gnuplot (Debian package gnuplot-nox).

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One block a file: bias, OTA, the OTA's input-well diodes (written by the layout script), the stage pseudo-resistor, the averager's pseudo-resistor, gain stage, averager, clip detector, slicer and the top. |
| `layout/` | The Magic Tcl script that draws and extracts the OTA, and the picture script. |
| `bench/` | ngspice testbenches, the Tcl post scripts that measure loop gain and judge chips, the script that joins the tables of the crossing runs, and the generator of the chip sources that the whole-circuit benches include. |
| `signoff/` | `cadbas.toml` (kind models), `cadbas_ota.toml` (kind analog, the drawn OTA), the locked `cadbas.limits.toml` and `pending`. |
| `model/` | The real-number channel model, its Icarus records, the model bench and the decks it adds to the block benches. |
| `rtl/` | The chip recovery logic. |
| `tb/` | The logic's testbenches around the model, its reset test and the logic bench. |
| `flow/` | The OpenROAD flow's configuration and constraints for the chip recovery logic, and the script that runs the flow and reads its reports. |
| `crossings/` | The configuration that adds the four crossing corners to `cadbas.toml`. |
| `tests/` | tcltest tests of the measurement code, with their inputs in `tests/cases/` and the deliberate-bug patches of the planted faults in `tests/faults/`. |
| `doc/` | The design review table, the design failures, the crossing runs, the layout picture and the script of the datasheet plots. |
