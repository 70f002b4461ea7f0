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

The figure below shows the signal path. Each leaf block is one hand-written SPICE file under `spice/`,
`bontra_analog` holds the drivers, array, bias, mid-scale source and test mux, and `bontra_top` adds the logic.
The test-mode sequencer is `rtl/bontra_seq.sv`, closed through the stock OpenROAD flow, and
`model/bontra_dac.sv` is the timed real-number model of the whole IP. The routed sequencer is a block of its own
beside `bontra_top` and is joined at two of its ports. TES, the synchronised TE, is the sequencer's active-low
reset, and SEQ[7:0] takes the sequencer's codes (datasheet, section 2).

    D[7:0]            TE  CLK                     AVDD (also the dump node)
       |              |    |                          |
    +--v--------------v----v---+   19 x  +--------+   |  +--------------+
    | bontra_logic (std cells) |-------->| driver |---+->| bontra_array |<-- VBN VCN
    | TE sync, TE mux, input   |  DVDD   | latch, |  VSWH| 15 T + 4 B   |
    | register, 4-to-15 decoder|  AVDD   | shift  |      | NMOS cells   |
    +--------------------------+         +--------+      +------+-------+
          |  TES        ^ SEQ[7:0]                              | IOUT
  - - - - o - - - - - - o - - ports of bontra_top      IREF --> bontra_bias --VBN VCN VSWH VBP VCP
    +-----v-------------+------+                bontra_midscale --+  (+16 uA into IOUT)
    | bontra_seq (std cells)   |                                  |
    | ramps and checkerboard   |   TES --> bontra_testmux: TG IOUT-OUT, Rsense IOUT-OUT, TG IOUT-TP
    | CLK, D[7:0] as above     |                                  |
    +--------------------------+                          OUT (5 pF || 500 ohm to 1.65 V)   TP (tester)

## 2 Results

The table below gives every row of the specification and of the project at each corner, from the CI rehearsal of
commit 210780d (`.ci/run` on a clean clone with an empty HOME, 2026-12-22), whose figures equal those of commit
381aebc in every printed digit. It ended with SIGNOFF PASS on
signoff/bontra.toml and signoff/array.toml, and SIGNOFF OPEN on the four leaf configurations, whose blocks are not
drawn yet. The benches simulate the drawn array from its extracted layout and the other blocks from their
schematics ("extracted" below). DNL, INL, the end codes and the array's DNL take the worst of ten fixed-seed
mismatch samples at OUT 1.2 V and 2.1 V; span and headroom take the worst of AVDD 3.0 and 3.6 V and -40 and 105 C,
headroom also of OUT 1.2 and 2.1 V; the other rows are nominal. The model rows come from the model with its
parameters from block simulations of the same corner. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives
the conditions, the curves, the timing, power-up and mode changes, the test mode with the tester procedure, the
layout and the model's use.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| DNL, untrimmed | 0.5 LSB | 0.199 | 0.219 | 0.176 | extracted |
| Endpoint INL, untrimmed | 1.0 LSB | 0.259 | 0.282 | 0.229 | extracted |
| Settling to 0.5 LSB after the 127 to 128 step and back | 40 ns | 5.93 | 6.23 | 6.05 | extracted |
| Span error | +-1.5 % | -0.081 | -0.088 | -0.074 | extracted |
| Output noise at 2.5 MHz, mid-code (static .noise, no switching noise) | 4 pA/rtHz | 1.99 | 1.83 | 2.12 | extracted |
| Test-pin INL less normal-mode INL | 0.2 LSB | 0.0019 | 0.0039 | 0.0002 | extracted |
| Power at 3.3 V, 20 MS/s, cancel code sequence, IREF counted at its pin | 0.5 mW | 0.201 | | | extracted |
| Clutter suppression, converged codes (cancel_typical, cancel) | 36 dB min | 48.36 | 46.98 | 48.11 | extracted |
| Model against transistors, 256 codes at OUT 1.2, 1.65 and 2.1 V (model_agreement) | 0.25 LSB | 0.0001 | 0.0001 | 0.0001 | model |
| Static echo after 4,096 pulses (stretch) | 36 dB min | 41.41 | 41.43 | 41.42 | model |
| Doppler echo change at 500 Hz after 4,096 pulses (stretch) | +-1 dB | 0.000 | 0.000 | 0.000 | model |
| Sequencer bench, failed checks | 0 | 0 | | | RTL, Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | | | RTL, Icarus |
| Sequencer setup slack, slow and fast Liberty, 5 % derate | 0 ns min | 0.50 | | | routed netlist |
| Sequencer hold slack, same | 0 ns min | 0.19 | | | routed netlist |
| Sequencer routing, antenna and DRC violations | 0 | 0 | | | routed layout |
| End codes against -16 and +15.875 uA (end_codes) | 6 LSB | 1.19 | 1.33 | 1.12 | extracted |
| DNL of the drawn array with the bias block (array_dnl) | 0.5 LSB | 0.248 | 0.273 | 0.218 | extracted |
| AVDD to OUT at 2.5 MHz, mid-code (supply) | 10 uA/V | 1.11 | 1.14 | 1.08 | extracted |
| Least Vds - Vdsat, array and bias stacks (headroom) | 0.1 V min | 0.110 | 0.114 | 0.105 | extracted |
| Least Vds - Vdsat, mid-scale source (headroom_midscale) | 0.15 V min | 0.214 | 0.181 | 0.169 | extracted |
| Model end codes, OUT 1.65 V (model_end_codes) | 6 LSB | 0.369 | 0.432 | 0.365 | model |
| Model against transistors on two mismatch samples with their own parameters (model_agreement_mismatch) | 0.25 LSB | 0.0001 | | | model |
| Doppler echo change at 470 Hz after 4,096 pulses (doppler_offgrid_model) | +-1 dB | -0.025 | -0.030 | -0.017 | model |
| Test-mode codes at the switches against the tester procedure, bontra_top with bontra_seq on its ports (testmode_codes) | 0 reads | 0 | | | extracted, routed sequencer |
| Bias block alone, AVDD to OUT at 2.5 MHz (bias_supply, signoff/bias.toml) | 10 uA/V | 1.11 | 1.14 | 1.08 | schematic leaf, extracted array |
| Mid-scale source alone, AVDD to OUT at 2.5 MHz (midscale_supply, signoff/midscale.toml) | 10 uA/V | 1.11 | 1.14 | 1.08 | schematic leaf, extracted array |
| Driver in all 19 places, settling after the major carry (driver_settling, signoff/driver.toml) | 40 ns | 6.02 | 6.28 | 6.05 | schematic leaf, extracted array |
| Test mux, largest 50 ns mean at OUT while the output enable switches (testmux_enable) | 16 uA | | | | pending: the output enable comes with standby |
| Power-up, OUT within 0.5 LSB, IREF flowing before AVDD rises (`make powerup`, make test) | 10 us | 3.87 | 6.22 | 1.87 | extracted |
| Power-up, largest current sunk at OUT, at 0 us (printed only) | | 1136 | 999 | 1285 | extracted, uA |
| Power-up, largest 50 ns mean of the current sunk at OUT (printed only) | | 842 | 740 | 974 | extracted, uA |
| Power-up, largest current sourced at OUT, near 0.31 us (printed only) | | 47.2 | 46.8 | 42.4 | extracted, uA |
| Clutter suppression, open-loop codes, from the DC transfer and the charge delay (printed only) | | 34.35 | 32.63 | 35.05 | extracted |
| Continuous 2.6 MHz residual at the CMUT node (printed only) | | 26.24 | 26.64 | 26.19 | extracted |

Power rises with code activity, and a full-scale code change every clock draws more than the cancel sequence
of the power row. The power-up time holds with IREF already flowing into the pin before AVDD rises. A reference
that starts with AVDD must first charge the IREF and VBN nodes, and OUT then takes longer.

The leaf rows run on the schematic of their block until it is drawn, so their layout items stand in
`signoff/pending`; the supply benches of the bias block, the mid-scale source and the whole IP simulate one
circuit and agree in every digit today. Settling is measured to the exit from the 0.5 LSB band interpolated
between the simulator's points, which reads 0.2 to 0.8 ns later than the last point outside the band that earlier
figures used (design notes, section 53). The power-up peak at 0 us is the junction current of the output gate
while AVDD is still at zero and the load holds OUT; the output enable of the standby work removes it.

The CI rehearsal of commit 210780d took 20.7 minutes of wall time and 102.1 minutes of CPU time on 8 cores, with
no run over 4.9 minutes, and 62.9 minutes of wall time and 111.0 minutes of CPU time pinned to 2 cores
(`taskset -c 0,1 bash .ci/run`), with the same verdicts and figures. The plan's budget is
20 minutes and 120 CPU minutes on 8 cores, no run over 15 minutes, and 75 minutes on 2 cores. The wall time on
8 cores is over by 0.7 minutes, because the sign-off's planted faults run after its rows with only two to four
runs at once, and the transistor checks beside it take 18 minutes on their one core (design notes, sections 59
and 60).

## 3 Getting started

Two commands set up a fresh machine and run the work. The first installs what the project uses and runs the
main job, the cancel bench at the typical corner, which builds the array's layout and then takes about five
minutes on one core. It prints each of its runs as it ends, with its corner and time: the cells' DC sweep, the
delay transient, the converged transient and the figures. The second runs the tests: the Tcl measurement tests,
the whole sign-off with its six configurations, and the transistor-level logic and power-up checks.

    bash .ci/install && make main
    make test

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, Magic,
KLayout, Icarus Verilog 13, Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, and the IHP SG13G2
kit under `PDK_ROOT`; `.ci/install` checks each of them. The plot scripts under doc/plots also need gnuplot. `signoff run signoff/bontra.toml` ends with one verdict line, and only
SIGNOFF PASS is signed off. Rows still open are listed with their reasons in `signoff/pending`.

| Target | What it runs |
|---|---|
| `make test` | Tcl tests, the array's layout and extraction beside the sequencer's flow, then the sign-offs beside the transistor checks, with no more processes than cores |
| `make signoffs` | the six configurations one after another: bontra, array and the four leaves |
| `make checks` | the logic check and the power-up check at three corners |
| `make signoff-leaves` | the sign-offs of the bias block, mid-scale source, driver and test mux (`make signoff-bias` for one) |
| `make -j2 logic-check` | the logic check at tt, its D-path and SEQ-path transients at once, then both records |
| `make powerup` | power-up check at tt, ss_cold and ff_hot (`make powerup-tt` for one corner) |
| `make BENCH CORNER=tt` | one bench (linearity, span, noise, supply, headroom, testpin, settling, power, cancel, testmode_codes) at one corner |
| `make main` | the cancel bench at tt |
| `make layout` | the array's GDS from its Magic script |
| `make signoff-array` | the array's own sign-off (signoff/array.toml) |
| `make testpin-ends` | the test-pin bench with OUT at 1.5 V and 1.8 V, at every corner |
| `make crossed` | each block's shortest bench at twelve crossed corners, outside CI |
| `make input-timing` | setup and hold of D and recovery of TE at the pins, from OpenSTA on the kit's Liberty |
| `make pending` | prints `signoff/pending` |
| `make model-params` | the model bench at tt, and its parameter file copied to model/bontra_dac_tt.params |
| `make modes` | power-up orders and clock stops at tt (`make mode-iref_late` for one) |
| `make flow` | the stock OpenROAD flow of the sequencer in build/flow, with its slack and violations |
| `make testmode` | test-mode transient of bontra_top at tt with the extracted array and the routed sequencer on its ports, then its codes at TP |
| `make seq-codes` | the routed sequencer alone at tt, 60 clocks, its codes at SEQ against the up ramp |

## 4 Documents

`doc/datasheet.rst` is the datasheet. `doc/design_review.rst` holds the review findings with their fixes and the
runs that cover them, and `doc/design_notes.rst` records the design failures met so far with their causes and
fixes. Its section 30 gives the table of the crossed-corner runs (`make crossed`), sections 32 and 50 the
run-minutes of earlier CI runs by bench, section 51 where a transient of the whole IP spends its time, section 52
the cancel bench in one transient, section 59 the CI time on 8 and on 2 cores, and section 60 the sequencer's
reset brought out of `bontra_top` with the CI time since. The
layout of the drawn array, its figures and its picture are in the datasheet, section 7.
