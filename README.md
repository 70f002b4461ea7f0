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

The table below gives each row of the specification with its worst figure so far. Every figure comes from
the schematic (no layout is drawn yet) and names the run that made it.

Every figure below comes from the schematic (no layout is drawn yet) and from one run: `.ci/run` on a clean
clone of this design (commit 7c58cfe, 2026-12-20, 65.5 minutes on 8 cores), which runs the whole
`signoff run`. DNL, INL and the end codes take the worst of ten fixed-seed mismatch samples at each output
level; the other rows are nominal.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DNL, 10 samples, OUT 1.2 V and 2.1 V | 0.5 LSB | 0.312 | 0.341 | 0.276 |
| Endpoint INL, same | 1.0 LSB | 0.420 | 0.457 | 0.372 |
| End codes against -16 and +15.875 uA (project row) | 6 LSB | 2.24 | 2.54 | 1.96 |
| Settling after the 127 to 128 step | 40 ns | 4.9 | 4.4 | 4.9 |
| Span error, AVDD 3.0 and 3.6 V, -40 and 105 C | +-1.5 % | -0.073 | -0.081 | -0.066 |
| Output noise at 2.5 MHz, mid-code | 4 pA/rtHz | 1.81 | 1.66 | 1.94 |
| Test-pin INL against normal-mode INL | 0.2 LSB | 0.0019 | 0.0038 | 0.0001 |
| Power at 20 MS/s | 0.5 mW | 0.184 | | |
| Clutter suppression, converged codes | 36 dB | 46.7 | 47.1 | 46.8 |
| Clutter suppression, open-loop codes (printed only) | | 31.9 | 30.3 | 32.7 |
| VSWH droop at the major carry (printed only) | | 3.5 mV | 2.7 mV | 4.3 mV |
| Switch-gate crossing level (printed only) | | 1.66 V | 1.77 V | 1.42 V |

The figures below show the power-up of the whole IP (`make powerup`, schematic, tt) and the charge into the
CMUT node in each 50 ns window of the cancel bench (`signoff sim ... cancel --corner tt`, schematic).

![Power-up](doc/plots/powerup.png)

![Cancel windows](doc/plots/cancel.png)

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
| `make testpin-ends` | the test-pin bench with OUT at 1.5 V and 1.8 V, at every corner |
| `make pending` | prints `signoff/pending` |

## 4 Documents

`doc/design_review.rst` holds the review findings with their fixes and the runs that cover them, and
`doc/design_notes.rst` records the design failures met so far with their causes and fixes.
