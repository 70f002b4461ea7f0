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
node from replicas, so the switches stay saturated over corners. A clocked latch on DVDD, a level shifter to
AVDD and an inverter on VSWH drive each pair. The latch outputs cross low and the output inverter turns that
into a high crossing at the switch gates, so a pair is never off together.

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

The table below gives each row of the specification with its worst figure so far. Every figure comes from
the schematic (no layout is drawn yet) and names the run that made it.

RESULTS_TABLE

## 3 Getting started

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
| `make test` | Tcl tests, logic check, power-up check, whole sign-off |
| `make BENCH CORNER=tt` | one bench (linearity, span, noise, testpin, settling, power, cancel) at one corner |
| `make main` | the cancel bench at tt |
| `make pending` | prints `signoff/pending` |

## 4 Documents

`doc/design_review.rst` holds the review findings with their fixes and the runs that cover them, and
`doc/design_notes.rst` records the design failures met so far with their causes and fixes.
