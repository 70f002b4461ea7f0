# Bontra

Bontra is an 8-bit current-steering feedback DAC on IHP SG13G2 for the receive channel of a wearable
transcranial Doppler ultrasound chip. Once per fast-time sample it sinks or sources a replica of the skull and
tissue echo at the CMUT node, so the charge amplifier behind it sees mostly the Doppler signal. The output is
`(code - 128) x 125 nA` sunk at OUT, from -16 uA at code 0 to +15.875 uA at code 255, into a node held
between 1.2 V and 2.1 V, at 20 MS/s.

A cascoded PMOS source pushes 16 uA into the summing node IOUT. Fifteen thermometer cells of 16 units and
four binary cells of 8, 4, 2 and 1 units pull current out of it. Every unit is a 125 nA sg13_hv NMOS source of
its own, under one cascode a cell, and each cell is steered by an NMOS switch pair to IOUT or to AVDD. The
switch gates swing from 0 V to VSWH, which the bias block sets one switch Vgs above the cells' common source
node from replicas, so the switches stay saturated over corners. A transmission-gate latch on DVDD, a level
shifter to AVDD and an inverter on VSWH drive each pair. The inverters pull down slowly, so the switch gates
cross high and a pair is never off together.

## 1 Block diagram

The figure below shows the signal path.

    D[7:0]  SEQ[7:0]  TE  CLK                     AVDD (also the dump node)
       |       |      |    |                          |
    +--v-------v------v----v---+   19 x  +--------+   |  +--------------+
    | bontra_logic (std cells) |-------->| driver |---+->| bontra_array |<-- VBN VCN
    | TE sync, TE mux, input   |  DVDD   | latch, |  VSWH| 15 T + 4 B   |
    | register, 4-to-15 decoder|  AVDD   | shift  |      | NMOS cells   |
    +--------------------------+         +--------+      +------+-------+
                                                                | IOUT
    IREF --> bontra_bias --VBN VCN VSWH VBP VCP      bontra_midscale --+  (+16 uA into IOUT)
                                                                |
                             TES --> bontra_testmux: TG IOUT-OUT, Rsense IOUT-OUT, TG IOUT-TP
                                                                |
                                                        OUT (5 pF || 500 ohm to 1.65 V)   TP (tester)

Each leaf block is one hand-written SPICE file under `spice/`. `bontra_analog` holds the drivers, array, bias,
mid-scale source and test mux, and `bontra_top` adds the logic.

## 2 Results

The table below gives every row of the specification and of the project at each corner. The first three
figure columns come from the schematic of the first cut: `.ci/run` on a clean clone of commit 7c58cfe
(2026-12-20). The last three come from the present design, with the units as series pairs and the drawn
array simulated from its extracted layout in every bench: the CI rehearsal of commit 73f0bde (`.ci/run` on a
clean clone, 2026-12-21), except where a cell names another run. DNL, INL, the end codes and the array's DNL
take the worst of ten fixed-seed mismatch samples at each output level; headroom takes the worst of AVDD 3.0
and 3.6 V, -40 and 105 C and OUT 1.2 and 2.1 V; the other rows are nominal. A blank cell is a row that the
run did not have.

| Row | Limit | tt, schematic | ss_cold, schematic | ff_hot, schematic | tt, extracted | ss_cold, extracted | ff_hot, extracted |
|---|---|---|---|---|---|---|---|
| DNL, 10 samples, OUT 1.2 V and 2.1 V | 0.5 LSB | 0.312 | 0.341 | 0.276 | 0.199 | 0.219 | 0.176 |
| Endpoint INL, same | 1.0 LSB | 0.420 | 0.457 | 0.372 | 0.273 | 0.298 | 0.241 |
| End codes against -16 and +15.875 uA (project row end_codes) | 6 LSB | 2.24 | 2.54 | 1.96 | 1.19 | 1.33 | 1.12 |
| DNL of the drawn array alone with the bias block (array_dnl) | 0.5 LSB |  |  |  | 0.248 | 0.273 | 0.218 |
| Settling after the 127 to 128 step and back, worse of the two | 40 ns | 4.9 | 4.4 | 4.9 | 5.7 | 5.5 | 5.6 |
| Span error, AVDD 3.0 and 3.6 V, -40 and 105 C | +-1.5 % | -0.073 | -0.081 | -0.066 | -0.081 | -0.088 | -0.074 |
| Test-pin INL against normal-mode INL | 0.2 LSB | 0.0019 | 0.0038 | 0.0001 | 0.0019 | 0.0039 | 0.0002 |
| Summed against full-sweep transfer (printed only) |  |  |  |  | 0.00003 | 0.00004 | 0.00003 |
| Output noise at 2.5 MHz, mid-code (static .noise) | 4 pA/rtHz | 1.81 | 1.66 | 1.94 | 1.99 | 1.83 | 2.12 |
| Power at 20 MS/s, 3.3 V | 0.5 mW | 0.184 |  |  | 0.198 |  |  |
| Clutter suppression, open-loop codes (printed only) |  | 31.9 | 30.3 | 32.7 | 34.3 | 32.6 | 35.0 |
| AVDD to OUT at 2.5 MHz, mid-code (project row supply) | 10 uA/V |  |  |  | 1.11 | 1.14 | 1.08 |
| Least Vds - Vdsat, array and bias stacks (project row headroom) | 0.1 V min |  |  |  | 0.110 | 0.114 | 0.105 |
| Least Vds - Vdsat, mid-scale source (project row headroom_midscale) | 0.15 V min |  |  |  | 0.214 | 0.181 | 0.169 |
| VSWH droop at the major carry (printed only) |  | 3.5 mV | 2.7 mV | 4.3 mV | 3.5 mV | 2.9 mV | 4.3 mV |
| Switch-gate crossing level (printed only) |  | 1.66 V | 1.77 V | 1.42 V | 1.55 V | 1.66 V | 1.34 V |
| Power-up, OUT within 0.5 LSB of its final value (make powerup) | 10 us |  |  |  | 3.87 us | 6.22 us (a) | 1.87 us |

(a) From the CI rehearsal of commit e20ebc6, the first whose make test checks power-up at ss_cold, with the
time step capped at 2 ns there (design notes, section 43). Its other figures equal those of 73f0bde.

The converged-code clutter suppression was 47.95, 46.82 and 47.72 dB at tt, ss_cold and ff_hot in the
rehearsal (limit 36 dB). The noise row is a static .noise estimate at mid-code without switching noise,
since ngspice has no periodic noise analysis. The supply and headroom rows of earlier tables were taken at
code 0 only, because their benches never set the code (design notes, section 41).

The CI rehearsal of commit e20ebc6 took 21.2 minutes of wall time and 126.8 minutes of CPU time on 8 cores,
within the budget of 30 minutes and 180 CPU minutes. In the rehearsal of 73f0bde (22.2 and 122.5 minutes)
the longest run, a cancel transient, took 14.4 minutes (design notes, section 32). No CI run on 2 cores has
been made.

The figures below come from runs of commit d9b5e9b at tt, with the drawn array simulated from its extracted
layout and the other blocks from their schematics. Each is drawn by a Tcl script under doc/plots from the run
folder that the command leaves (`tclsh doc/plots/plot_transfer.tcl FOLDER`, where the run was made with
`--out FOLDER`), and its title names the corner and the command.

| Figure | Script | Run |
|---|---|---|
| Transfer, DNL and INL | plot_transfer.tcl | `signoff sim signoff/bontra.toml linearity --corner tt --samples 10 --at vout=1.2` |
| Settling at the major carry | plot_settling.tcl | `signoff sim signoff/bontra.toml settling --corner tt` |
| AVDD to OUT against frequency | plot_supply.tcl | `signoff sim signoff/bontra.toml supply --corner tt`, its deck swept again |
| Charge per window of the cancel bench | plot_cancel.tcl | `signoff sim signoff/bontra.toml cancel --corner tt` |
| Power-up of the whole IP | plot_powerup.tcl | `make powerup-tt` |

The transfer is the sum of the 20 cell currents of each mismatch sample, as in meas/linearity.tcl. All ten
samples are drawn thin and the worst one bold: sample 7 has both the worst DNL (0.199 LSB) and the worst INL
(0.273 LSB) of the ten.

![Transfer, DNL and INL](doc/plots/transfer.png)

The settling figure shows the current through the 500 ohm load after the falling CLK edge that moves the
switches, with the 0.5 LSB band around the mean of the last 40 ns before the next step. The step up settles in
1.65 ns and the step down in 5.72 ns.

![Settling](doc/plots/settling.png)

The supply bench simulates 2.5 MHz alone. plot_supply.tcl copies the run's deck, widens its `ac` line to
20 points a decade from 10 kHz to 100 MHz and runs ngspice on the copy in a folder beside the run, with the
run's own start-up file (one thread). At 2.5 MHz the sweep gives 1.11 uA/V, as the run does.

![AVDD to OUT](doc/plots/supply.png)

The cancel run gave 34.33 dB with the open-loop codes and 47.95 dB with the converged codes. The residual of
the converged codes is drawn ten times larger.

![Cancel windows](doc/plots/cancel.png)

The power-up run (`make powerup-tt`) ramps AVDD in 400 ns and DVDD from 100 to 500 ns with IREF present and
code 195 on D; the clock stops from 1 us to 10.9 us while the biases settle. OUT came within 0.5 LSB of its
final value 3.87 us after the supplies. From 11 us TE is raised three times, at different phases of the clock.

![Power-up](doc/plots/powerup.png)

### Input timing

The setup and hold times of D[7:0] and the recovery and removal times of TE below are taken against the rising
edge of CLK at the pins. `make input-timing` (sim/input_timing.tcl) writes a Verilog netlist of the input path
from the cells that spice/bontra_logic.spice names: each D bit through its sg13g2_mux2_1 into its register,
TE into the reset pins of the two synchroniser flops, CLK straight to the flops, and the gates that load
the register outputs. OpenSTA then times it with the kit's Liberty, with 0.2 ns edges on D, TE and CLK,
the wire loads of bontra_logic.spice and the TE mux set to D. Setup and recovery come from the slow library
(1.08 V, 125 C), hold and removal from the fast one (1.32 V, -40 C). A negative time means the input may
change that long before the edge.

| Pin | Register | Setup (ns) | Hold (ns) |
|---|---|---|---|
| D[5:0] | sg13g2_dfrbpq_1 | 0.365 | -0.107 |
| D[7:6] | sg13g2_dfrbpq_2 | 0.366 | -0.107 |

| Pin | Flop | Recovery (ns) | Removal (ns) |
|---|---|---|---|
| TE | sg13g2_dfrbpq_1, synchroniser | 0.238 | -0.089 |

Both D figures are well within the 2 ns of the logic's budget. A TE rise that misses the recovery time can
leave the first synchroniser flop undecided at that edge; the second flop samples it a period later, so the
synchronised TE rises at most one clock late.

## 3 Layout

The drawn block is the unit array `bontra_array`. One Magic script, `layout/bontra_array.tcl`, places the
kit's sg13_hv_nmos generator cells and draws its own straight wiring, and `make layout` writes
build/layout/bontra_array.gds. Each of the 255 units is its own pair of 2u/10u devices in series, stacked with
a Metal1 strap between their mid pads, in a core of 16 x 16 places, with a ring of dummies around it whose
terminals all sit on VSS. Every thermometer cell has four units in each
quadrant, mirrored about both axes, and the binary cells are placed point-symmetric in the centre 4 x 4, where
the remaining place holds one more dummy. The decoder turns the thermometer cells on in number order, and the
numbers take the column pairs in turn, so that a gradient even about the centre does not add up to mid-scale
(design notes, section 44). tests/test_placement.tcl checks the table's centroids and its INL under such
gradients. Substrate ties run between each pair of facing unit sources and
around the block, and the farthest N+ region lies 11.1 um from a tie. The drains of a cell join on a Metal3
track over each of its columns and on a Metal2 bus above the core, which leads to the cell's cascode and
switch pair at the top edge. IOUT runs on Metal4 under the switch row and AVDD above it, and every port is
labelled there or on the VBN, VCN and VSS rails.

The table below gives the figures of the drawn array. Size, DRC, LVS and the device counts come from `signoff
run signoff/array.toml` at commit d86daae, and the capacitances from the extracted netlist of the same layout
that `make build/extracted/bontra_array.spice` wrote at commit 3659d47.

| Figure | Value |
|---|---|
| Size | 214.3 x 127.7 um, 27,359 um2 |
| DRC errors, KLayout deck | 0 |
| LVS | match |
| Unit sources, separate pairs of devices in the extracted netlist | 255 |
| Dummies, every terminal on VSS | 69 |
| Cascodes and switches | 57 |
| Wiring capacitance, all nets | 3,175 fF |
| Wiring capacitance on VBN | 1,961 fF |
| Wiring capacitance on IOUT | 26 fF |
| Wiring capacitance from a switch gate line to IOUT | 0.06 fF at most |
| Wiring capacitance on a thermometer cell's source node | 127 to 152 fF |

Every bench of the whole IP simulates the extracted array through its `[[cell]]` entry in signoff/bontra.toml.
At tt (commit fce67fe) the span bench gave a worst span error of -0.0731 % on the extracted array, as on the
schematic array (`signoff sim signoff/bontra.toml span --corner tt`, with and without `--schematic`). The
settling bench gave 1.18 ns on the extracted array and 1.10 ns on the schematic array, whose wire loads are
gone (`signoff sim signoff/bontra.toml settling --corner tt`).

The figure below shows the array as built at commit 3659d47 (`tclsh doc/plots/plot_layout.tcl
build/layout/bontra_array.gds`), with the core at the bottom, the source buses above it, and the cascodes,
switches and Metal4 buses at the top.

![Array layout](doc/plots/array_layout.png)

## 4 Getting started

Two commands set up a fresh machine and run the work. The first installs what the project uses and runs the
main job, the cancel bench at the typical corner. The second runs the tests: the Tcl measurement tests, the
transistor-level logic and power-up checks, and the whole sign-off.

    bash .ci/install && make main
    make test

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice and the
IHP SG13G2 kit under `PDK_ROOT`. `signoff run signoff/bontra.toml` ends with one verdict line, and only
SIGNOFF PASS is signed off. Rows still open are listed with their reasons in `signoff/pending`.

| Target | What it runs |
|---|---|
| `make test` | Tcl tests, the array's layout, both sign-offs, logic check, power-up check at three corners |
| `make -j2 logic-check` | the logic check at tt, its D-path and SEQ-path transients at once, then both records |
| `make powerup` | power-up check at tt, ss_cold and ff_hot (`make powerup-tt` for one corner) |
| `make BENCH CORNER=tt` | one bench (linearity, span, noise, supply, headroom, testpin, settling, power, cancel) at one corner |
| `make main` | the cancel bench at tt |
| `make layout` | the array's GDS from its Magic script |
| `make signoff-array` | the array's own sign-off (signoff/array.toml) |
| `make testpin-ends` | the test-pin bench with OUT at 1.5 V and 1.8 V, at every corner |
| `make crossed` | each block's shortest bench at twelve crossed corners, outside CI |
| `make input-timing` | setup and hold of D and recovery of TE at the pins, from OpenSTA on the kit's Liberty |
| `make pending` | prints `signoff/pending` |
| `make flow` | the stock OpenROAD flow of the sequencer in build/flow, with its slack and violations |
| `make testmode` | test-mode transient of the whole IP at tt with the extracted array and the routed sequencer, then its codes at TP |

## 5 Documents

`doc/design_review.rst` holds the review findings with their fixes and the runs that cover them, and
`doc/design_notes.rst` records the design failures met so far with their causes and fixes. Its section 30
gives the table of the crossed-corner runs (`make crossed`), and section 32 the CPU time of the CI run by
bench.
