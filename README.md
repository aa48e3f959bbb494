# CADBAS

CADBAS is the baseband amplifier and data slicer of a 0.6 V wake-up receiver on SKY130. It takes
the envelope detector's OOK output, amplifies it by 40 dB in two AC-coupled capacitive-feedback
stages built on bulk-driven OTAs, sets a slicing threshold with a pseudo-resistor averager and
slices Manchester chips with a PMOS-input StrongARM comparator clocked at 8 kHz. Data arrive at
1 kbit/s, so a chip lasts 0.5 ms and gets four slicer decisions. The circuit runs from 0.54 to
0.66 V over 0 to 70 C and draws under 4 uA. The OTA is drawn in Magic, and both stages simulate
its extraction. A chip recovery block in SystemVerilog, for the 1.8 V digital domain behind a
future level shifter, recovers the chips at four samples a chip and flags the preamble, and a
real-number SystemVerilog model of the channel stands in for the transistors in the chip's
simulations. The datasheet is doc/datasheet.rst.

```
 detector ──100k──┬── in ─┤Cin1├─┬─[OTA1]─┬─┤Cin2├─┬─[OTA2]─┬── out ─────────┬──────► slicer inp
 (bench)          5p             └─┤Cf1├──┘        └─┤Cf2├──┘                 │
                                 └─PR1────┘        └─PR2────┘                 └─PRa─┬─ avg ─► slicer inn
   vcm ─PRr1─ ref1 (11p) ─► + of OTA1,  vcm ─PRr2─ ref2 (11p) ─► + of OTA2           Ca
 iref ─► bias ─► OTA biases, pair gate replica, PR leg currents, vcm          clk ─► slicer ─► SR latch ─► chip
 rst ──► PRr gates to vss; PR1, PR2 gates to a twin's level until 2 ms after rst; PRa gate to a twin's level
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.54 to 0.66 V |
| in | input | Detector output, through its own 100 kOhm and 5 pF |
| iref | input | 50 nA reference, sunk by the IP from vdd |
| clk | input | 8 kHz slicer clock at vdd level, low is evaluate |
| rst | input | Start-up reset at vdd level. It must be high from the supply ramp for 7.5 ms, and low in use. The first packet may start 2.5 ms after it falls. |
| chip | output | Sliced chip, held by the SR latch, changes after the falling clock edge |

The reset pulls the gate of every pseudo-resistor to vss, so the elements conduct tens of pA to
nA instead of a few pA and bring the summing nodes, stage outputs and the threshold to their
operating points. No start-up device sits on a summing node, out or avg.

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

The first table is spec/table.md of `signoff run signoff/cadbas.toml` as `.ci/run` ran it on a
fresh clone of commit 54c7841 on 2026-12-25, at the three locked corners (verdict SIGNOFF PASS).
In those runs the OTA in both stages, in `op` and in `ota_ac` is its extraction from the drawn
layout, with the input-well diodes sized from the drawn wells, and every other block is its
schematic with estimated junctions and wire loads. signoff words every row of this kind of
configuration "on the schematic", also where the extracted OTA was simulated. The model rows
come from the real-number model in Icarus with that corner's block simulations, the logic rows
from Icarus and the flow rows from the routed block. Both stretch rows are missed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA DC gain into 2 pF, extracted | at least 60 | 68.747 | dB | ss_cold | 68.747 | 74.443 | met on the schematic |
| Stage 1 loop-gain crossover, extracted | at least 10000 | 16677 | Hz | ss_cold | 16677 | 20759 | met on the schematic |
| Stage 1 phase margin, extracted | at least 50 | 70.083 | deg | ss_cold | 70.083 | 77.807 | met on the schematic |
| Stage 2 loop-gain crossover, extracted | at least 10000 | 17546 | Hz | tt | 17546 | 20525 | met on the schematic |
| Stage 2 phase margin, extracted | at least 50 | 100.65 | deg | ss_cold | 100.65 | 108.48 | met on the schematic |
| Channel gain at 1 kHz | at least 38, at most 42 | 39.921 | dB | ss_cold | 39.921 | 40.013 | met on the schematic |
| Channel lower -3 dB point | at most 200 | 32.834 | Hz | ff_hot | 16 | 32.834 | met on the schematic |
| Channel upper -3 dB point | at least 4000 | 9793.4 | Hz | ss_cold | 9793.4 | 11958 | met on the schematic |
| Slicer offset sigma, no trim, schematic | at most 6 | 1.5149 | mV | tt, sigma of 30 samples | 1.5149 | 1.5149 | met on the schematic |
| Chip errors in 32 chips after the preamble at 1 mV, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Chip errors in 32 chips after the preamble at 1 mV, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Supply current at 0.6 V, 27 C | at most 4 | 2.0413 | uA | tt | 2.0413 | 2.0413 | met on the schematic |
| Model channel gain at 1 kHz against the transistors, magnitude of the difference | at most 1 | 0.00929 | dB | tt | 0.00929 | 0.00929 | met on the schematic |
| Chip recovery self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the chip recovery block | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow corner, 5% derate | at least 0 | 42500 | ns | tt | 42500 | 42500 | met |
| Worst hold slack, fast corner, 5% derate | at least 0 | 0.1714 | ns | tt | 0.1714 | 0.1714 | met |
| Input-referred noise, 200 Hz to 4 kHz, .noise estimate | at most 25 | 55.007 | uV | ss_cold | 41.975 | 55.007 | missed on the schematic (stretch) |
| Chip error rate at 0.5 mV, slicer offset at 3 sigma, on the model | at most 0.001 | 0.03014 |  | ss_cold | 0.00993 | 0.03014 | missed on the schematic (stretch) |
| Stage 1 gain margin, least over the phase crossings of -180 degrees | at least 10 | 22.368 | dB | ff_hot | 22.368 | 25.865 | met on the schematic |
| Stage 2 gain margin, least over the phase crossings of -180 degrees | at least 10 | 18.261 | dB | ff_hot | 18.261 | 19.48 | met on the schematic |
| Smallest source-drain voltage of the OTA's pMOS current sources, pair and the pseudo-resistor bias | at least 100 | 177.44 | mV | ss_cold | 177.44 | 244.81 | met on the schematic |
| Drain-source voltage of the nMOS copy under the pMOS master (vbp) | at least 100 | 117.95 | mV | ss_cold | 117.95 | 555.45 | met on the schematic |
| Source-drain voltage of the pair's tail | at least 100 | 198.41 | mV | ss_cold | 198.41 | 342.65 | met on the schematic |
| Pair source-well forward bias, larger of the two inputs | at most 100 | 71.59 | mV | ss_cold | -7.7954 | 71.59 | met on the schematic |
| Pair source-well forward bias at 70 C | at most 0 | -7.7954 | mV | ff_hot | -7.7954 | -7.7954 | met on the schematic |
| vcm against vdd/2 | at least -15, at most 15 | -3.2033e-05 | mV | ss_cold | -3.2033e-05 | -8.4744e-07 | met on the schematic |
| Net input well current over 0.3 kT/q / R of the feedback pseudo-resistor | at most 1 | 0.89362 |  | ff_hot | 0.00079152 | 0.89362 | met on the schematic |
| Stage pseudo-resistor, larger over smaller current at +/-100 mV | at most 1.5 | 1.4831 |  | ff_hot | 1.0154 | 1.4831 | met on the schematic |
| Averager pseudo-resistor, larger over smaller current at +/-100 mV | at most 1.5 | 1.22 |  | ss_cold | 1.0076 | 1.22 | met on the schematic |
| Stage pseudo-resistor incremental resistance at zero bias | at least 16, at most 200 | 18.525 | GOhm | ff_hot | 18.525 | 22.986 | met on the schematic |
| Stage pseudo-resistor voltage at zero current, magnitude | at most 7 | 0.55054 | mV | ff_hot | 0.0031487 | 0.55054 | met on the schematic |
| Averager threshold shift under the 0/100 mV square | at least -5, at most 5 | 3.4125 | mV | ss_cold | 0.88451 | 3.4125 | met on the schematic |
| Averager small-signal time constant | at least 1, at most 4 | 1.3078 | ms | ff_hot | 1.3078 | 3.4814 | met on the schematic |
| Averager threshold shift under the 0/100 mV square, 3 sigma of 30 fixed-seed samples | at most 8 | 3.8971 | mV | tt, 3sigma of 30 samples | -1.3723 | 3.8971 | met on the schematic |
| Smallest judged margin \|out - avg\| at the slicer, 1 mV input | at least 15 | 34.369 | mV | tt | 34.369 | 34.496 | met on the schematic |
| Change of out - avg from the evaluate edge to the decision, 1 mV input | at most 3 | 1.7572 | mV | ff_hot | 0.32318 | 1.7572 | met on the schematic |
| Slicer decision time with 1 mV overdrive at the channel's common mode | at most 20 | 4.2226 | us | ss_cold | 0.17647 | 4.2226 | met on the schematic |
| Chip errors from a cold supply, reset for 9 ms, preamble 10 ms after the supply, 32 chips at 1 mV | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Net junction current into each summing node over 0.3 kT/q / R of its pseudo-resistor, in place | at most 1 | 0.84637 |  | ff_hot | 0.00013618 | 0.84637 | met on the schematic |
| Chip errors in 32 chips at 1 mV, every one of 5 fixed-seed mismatch samples | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Smallest judged margin at the slicer, 1 mV input, every one of 5 fixed-seed mismatch samples | at least 15 | 33.639 | mV | tt sample 5 | 33.639 | 35.877 | met on the schematic |
| Model channel gain at 1 kHz, from the stage gains of the transistors at the corner | at least 38, at most 42 | 39.969 | dB | tt | 39.969 | 39.969 | met on the schematic |

The drawn OTA alone passes `signoff run signoff/cadbas_ota.toml` in the same CI run, with DRC,
LVS and its extraction (verdict SIGNOFF PASS, 19,325 um2):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA DC gain into 2 pF, extracted | at least 60 | 68.747 | dB | ss_cold | 68.747 | 74.443 | met |

## Use

| Command | What it does |
|---|---|
| `make` | Draws the OTA, then simulates the whole circuit at tt through `signoff sim` and prints chip errors, supply current, the smallest judged margin and the kick. |
| `make test` | Runs the tests of the project's own measurement code and ends with `N passed, N failed`. |
| `make layout` | Draws the OTA with Magic into build/gds, writes its extraction and the input-well diode cell into build/layout. |
| `make picture` | Writes doc/cadbas_ota_layout.png from the built GDS. |
| `make crossings` | Runs `signoff sim` of `crossings/cadbas_crossings.toml` for each bench and each of the four crossings outside CI, two at a time, and writes doc/crossings.rst from each run's spec/table.md. |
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
| `spice/` | One block a file: bias, OTA, the OTA's input-well diodes (written by the layout script), pseudo-resistor, gain stage, averager, slicer and the top. |
| `layout/` | The Magic Tcl script that draws and extracts the OTA, and the picture script. |
| `bench/` | ngspice testbenches, the Tcl post scripts that measure loop gain and judge chips, the crossing runner, and the generators of the chip sources and of the time-step marks that the chips benches include. |
| `signoff/` | `cadbas.toml` (kind models), `cadbas_ota.toml` (kind analog, the drawn OTA), the locked `cadbas.limits.toml` and `pending`. |
| `model/` | The real-number channel model, its Icarus records, the model bench and the decks it adds to the block benches. |
| `rtl/` | The chip recovery logic. |
| `tb/` | The logic's testbenches around the model, its reset test and the logic bench. |
| `flow/` | The OpenROAD flow's configuration and constraints for the chip recovery logic, and the script that runs the flow and reads its reports. |
| `crossings/` | The configuration that adds the four crossing corners to `cadbas.toml`. |
| `tests/` | tcltest tests of the measurement code, with their inputs in `tests/cases/` and the deliberate-bug patches of the planted faults in `tests/faults/`. |
| `doc/` | The design review table, the design failures, the crossing runs, the layout picture and the script of the datasheet plots. |
