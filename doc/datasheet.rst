=====================================================
Bontra 8-bit current-steering feedback DAC, datasheet
=====================================================

1. Description
==============

Bontra is an 8-bit current-steering DAC on IHP SG13G2 for the receive
channel of a wearable transcranial Doppler ultrasound chip. Once per
fast-time sample it sinks or sources a replica of the skull and tissue
echo at the CMUT node, so the charge amplifier behind it sees mostly the
Doppler signal. Its codes come from the chip's slow-time delta modulator
at 20 MS/s. The current sunk at OUT is ``(code - 128) x 125 nA``, from
-16 uA at code 0 to +15.875 uA at code 255, into a node held between 1.2 V
and 2.1 V.

A cascoded PMOS source pushes 16 uA into the summing node IOUT, and
fifteen thermometer cells of 16 units and four binary cells of 8, 4, 2
and 1 units pull current out of it. Every unit is an sg13_hv NMOS source
of its own, two 2u/10u devices in series, with one cascode a cell. An
NMOS switch pair steers each cell to IOUT or to AVDD. The switch gates
swing from 0 V to VSWH, which the bias block sets one switch Vgs above the
cells' common source node from replicas, so the switches stay saturated
over corners. A transmission-gate latch on DVDD, a level shifter to AVDD
and an inverter on VSWH drive each pair. The inverters pull down slowly,
so the switch gates cross high and a pair is never off together. Every
bias comes from the reference current IREF, so the IP holds no feedback
amplifier and no self-biased circuit.

In test mode the output current flows through an on-chip rppd sense
resistor of about 15 kohm into OUT, and TP shows the voltage of IOUT to a
tester. A sequencer of standard cells then ramps the codes up and down and
ends with a checkerboard, each code held for a tester-set number of
clocks.

The figure below shows the signal path.

::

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

Each leaf block is one hand-written SPICE file under ``spice/``, the
sequencer is ``rtl/bontra_seq.sv``, and ``model/bontra_dac.sv`` is the
timed real-number model of the whole IP.

2. Ports
========

The IP is delivered as two blocks. ``bontra_top`` holds the logic and the
analog core, and ``bontra_seq`` is the sequencer as routed by the stock
OpenROAD flow. The two are joined at the ports TES and SEQ[7:0] of
``bontra_top``, and its other ports are the pins of the IP. The table
below gives the ports of ``bontra_top``.

.. list-table::
   :header-rows: 1
   :widths: 12 8 10 70

   * - Port
     - Dir
     - Domain
     - Function
   * - D[7:0]
     - in
     - DVDD
     - Code from the slow-time delta modulator, offset binary, sampled at
       the rising edge of CLK. When the synchronised TE rises, the
       sequencer takes its hold count from D, and each code is then held
       for D + 1 clocks.
   * - CLK
     - in
     - DVDD
     - Update clock, 20 MHz, 50 % duty.
   * - SEQ[7:0]
     - in
     - DVDD
     - Test-mode code from ``bontra_seq``, taken in place of D while TES
       is high.
   * - TE
     - in
     - DVDD
     - Test enable, asynchronous. High routes the output through the
       sense resistor, shows IOUT at TP and starts the sequencer.
   * - TES
     - out
     - DVDD
     - Synchronised TE. It rises on the second rising CLK edge after TE
       rises and falls at once with TE. Active-low reset of
       ``bontra_seq``.
   * - IREF
     - in
     - AVDD
     - Reference current, 8 uA sunk into the pin at about 0.75 V.
   * - OUT
     - analog
     - AVDD
     - Output current into a node held between 1.2 V and 2.1 V.
   * - TP
     - analog
     - AVDD
     - Test-mode voltage of IOUT, into a tester of 1 Mohm and 10 pF.
   * - AVDD
     - supply
     -
     - 3.0 V to 3.6 V.
   * - DVDD
     - supply
     -
     - 1.08 V to 1.32 V.
   * - VSS
     - ground
     -
     - One ground for both supplies, tied to the substrate.

The ports of ``bontra_seq`` are joined as in the table below. Its reset
must be TES and not TE. TES rises on the same edge at which the code mux
selects SEQ, so the sequencer leaves reset in step with CLK and the holds
of the tester procedure (section 6.2) count from TE as given there. From
TE itself the sequencer would leave reset asynchronously, two clocks
before the mux selects SEQ, and every hold would end two clocks early.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port of bontra_seq
     - Joined to
     - Function
   * - clk
     - CLK
     - Clock of the sequencer.
   * - tes
     - TES
     - Active-low reset. D is taken as the hold count at the first
       rising CLK edge after TES rises.
   * - d[7:0]
     - D[7:0]
     - Hold count. Each code is held for D + 1 clocks.
   * - seq[7:0]
     - SEQ[7:0]
     - Code of the sequence.
   * - VDD, VSS
     - DVDD, VSS
     - Supply of the standard cells.

3. Electrical characteristics
=============================

The table below gives every row of the specification and of the project
with its limit, the typical figure (tt) and the worst figure over the
three corners, and the source of each figure. The corners are tt (tt, AVDD
3.3 V, 27 C, DVDD 1.2 V), ss_cold (ss, 3.0 V, -40 C, 1.08 V, wcs passives)
and ff_hot (ff, 3.6 V, 105 C, 1.32 V, bcs passives). Every figure comes
from the CI rehearsal of commit 210780d (``.ci/run`` on a clean clone,
2026-12-22), whose figures equal those of commit 381aebc in every printed
digit. The benches simulate the array from its extracted layout and the
other blocks from their schematics. DNL, INL, the end codes and the array's DNL take
the worst of ten fixed-seed mismatch samples at OUT 1.2 V and 2.1 V. Span
and headroom take the worst of AVDD 3.0 and 3.6 V and -40 and 105 C at
each corner, headroom also of OUT 1.2 and 2.1 V. The model's transfer is
compared at OUT 1.2, 1.65 and 2.1 V, nominally at every corner and on two
fixed-seed mismatch samples at tt. The other rows are nominal at OUT
1.65 V.

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 18 16

   * - Row
     - Limit
     - Typical
     - Worst
     - Source
   * - **Specification**
     -
     -
     -
     -
   * - DNL, untrimmed, OUT 1.2 V and 2.1 V
     - 0.5 LSB max
     - 0.199
     - 0.219 (ss_cold)
     - extracted
   * - Endpoint INL, same conditions
     - 1.0 LSB max
     - 0.259
     - 0.282 (ss_cold)
     - extracted
   * - Settling to 0.5 LSB after the 127 to 128 step and back
     - 40 ns max
     - 5.93
     - 6.23 (ss_cold)
     - extracted
   * - Span error, AVDD 3.0 and 3.6 V, -40 and 105 C
     - +-1.5 %
     - -0.081
     - -0.088 (ss_cold)
     - extracted
   * - Output noise at 2.5 MHz, mid-code (static .noise)
     - 4 pA/rtHz max
     - 1.99
     - 2.12 (ff_hot)
     - extracted
   * - Test-pin INL less normal-mode INL
     - 0.2 LSB max
     - 0.0019
     - 0.0039 (ss_cold)
     - extracted
   * - Power at 3.3 V and 20 MS/s, cancel code sequence, IREF counted
       at its pin
     - 0.5 mW max
     - 0.201
     - tt only
     - extracted
   * - Clutter suppression, converged codes (cancel_typical, cancel)
     - 36 dB min
     - 48.36
     - 46.98 (ss_cold)
     - extracted
   * - Model against transistors, 256 codes at OUT 1.2, 1.65 and 2.1 V
       (model_agreement)
     - 0.25 LSB max
     - 0.0001
     - 0.0001
     - model and extracted
   * - Static echo after 4,096 pulses (stretch)
     - 36 dB min
     - 41.41
     - 41.41 (tt)
     - model
   * - Doppler echo change at 500 Hz after 4,096 pulses (stretch)
     - +-1 dB
     - 0.000
     - 0.000
     - model
   * - Sequencer bench, failed checks
     - 0 max
     - 0
     - no corner
     - RTL, Icarus
   * - Sequencer outputs unknown after reset
     - 0 max
     - 0
     - no corner
     - RTL, Icarus
   * - Sequencer setup slack, slow and fast Liberty, 5 % derate
     - 0 ns min
     - 0.50
     - no corner
     - routed netlist
   * - Sequencer hold slack, same
     - 0 ns min
     - 0.19
     - no corner
     - routed netlist
   * - Sequencer routing, antenna and DRC violations
     - 0 max
     - 0
     - no corner
     - routed layout
   * - **Project**
     -
     -
     -
     -
   * - End codes against -16 and +15.875 uA (end_codes)
     - 6 LSB max
     - 1.19
     - 1.33 (ss_cold)
     - extracted
   * - DNL of the drawn array with the bias block (array_dnl)
     - 0.5 LSB max
     - 0.248
     - 0.273 (ss_cold)
     - extracted
   * - AVDD to OUT at 2.5 MHz, mid-code (supply)
     - 10 uA/V max
     - 1.11
     - 1.14 (ss_cold)
     - extracted
   * - Least Vds - Vdsat, array and bias stacks (headroom)
     - 0.1 V min
     - 0.110
     - 0.105 (ff_hot)
     - extracted
   * - Least Vds - Vdsat, mid-scale source (headroom_midscale)
     - 0.15 V min
     - 0.214
     - 0.169 (ff_hot)
     - extracted
   * - Model end codes, OUT 1.65 V (model_end_codes)
     - 6 LSB max
     - 0.369
     - 0.432 (ss_cold)
     - model
   * - Model against transistors on two mismatch samples, each with its
       own parameters (model_agreement_mismatch)
     - 0.25 LSB max
     - 0.0001
     - tt only
     - model and extracted
   * - Doppler echo change at 470 Hz after 4,096 pulses
       (doppler_offgrid_model)
     - +-1 dB
     - -0.025
     - -0.030 (ss_cold)
     - model
   * - Test-mode codes at the switches against the tester procedure,
       bontra_top with bontra_seq on its ports (testmode_codes)
     - 0 reads max
     - 0
     - tt only
     - extracted, routed sequencer
   * - Power-up, OUT within 0.5 LSB, IREF flowing before AVDD rises
       (``make powerup``)
     - 10 us max
     - 3.87
     - 6.22 (ss_cold)
     - extracted
   * - Bias block alone, AVDD to OUT at 2.5 MHz (bias_supply,
       signoff/bias.toml)
     - 10 uA/V max
     - 1.11
     - 1.14 (ss_cold)
     - schematic leaf, extracted array
   * - Mid-scale source alone, AVDD to OUT at 2.5 MHz (midscale_supply,
       signoff/midscale.toml)
     - 10 uA/V max
     - 1.11
     - 1.14 (ss_cold)
     - schematic leaf, extracted array
   * - Driver in all 19 places, settling after the major carry
       (driver_settling, signoff/driver.toml)
     - 40 ns max
     - 6.02
     - 6.28 (ss_cold)
     - schematic leaf, extracted array
   * - Test mux, largest 50 ns mean at OUT while the output enable
       switches (testmux_enable, signoff/testmux.toml)
     - 16 uA max
     - not built
     -
     - pending until the output enable exists
   * - **Printed only**
     -
     -
     -
     -
   * - Clutter suppression, open-loop codes, from the DC transfer and
       the charge delay
     -
     - 34.35 dB
     - 32.63 dB (ss_cold)
     - extracted
   * - Continuous 2.6 MHz residual at the CMUT node
     -
     - 26.24 dB
     - 26.19 dB (ff_hot)
     - extracted
   * - Largest current sunk at OUT at power-up, and its largest 50 ns
       mean (section 5)
     -
     - 1136, 842 uA
     - 1285, 974 uA (ff_hot)
     - extracted
   * - Summed against full-sweep transfer
     -
     - 0.00003 LSB
     - 0.00004 LSB (ss_cold)
     - extracted

The noise row is a static .noise estimate at mid-code without
switching noise, since ngspice has no periodic noise analysis. The power
row counts AVDD, DVDD and 8 uA times the voltage of the IREF pin while
the codes of the cancel bench's clutter sequence are applied. Power
rises with code activity, and a full-scale code change every clock draws
more. The model rows come from the model with its parameters from block
simulations of the same corner (section 9), and the stretch rows gate
nothing.

The curves below come from single bench runs at tt of commit d9b5e9b,
whose circuits equal those above except for the numbering of the
thermometer cells in the drawn array (extracted array, ``signoff sim
signoff/bontra.toml BENCH --corner tt``, drawn by the scripts in doc/plots
from the run folders). The first shows the transfer of the ten mismatch
samples at OUT 1.2 V with DNL and INL, the worst sample bold (sample 7,
DNL 0.199 LSB and INL 0.273 LSB).

.. image:: plots/transfer.png

The next shows the current through the 500 ohm load after the falling CLK
edge that moves the switches, at the 127 to 128 step and back, with the
0.5 LSB band. The step up settles in 1.65 ns and the step down in
5.72 ns, measured then to the last time point outside the band, which
reads up to one time step early (design notes, section 53).

.. image:: plots/settling.png

The last shows the AVDD to OUT transconductance at mid-code, from the
supply bench's deck swept from 10 kHz to 100 MHz (1.11 uA/V at 2.5 MHz).

.. image:: plots/supply.png

4. Timing
=========

D is sampled at the rising edge of CLK. The decoder settles while CLK is
high, and the driver latches open at the falling edge, so the switches
move half a clock period after the register. The table below gives the
timing at the pins.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 28

   * - Parameter
     - Value
     - Unit
     - Source
   * - CLK frequency
     - 20
     - MHz
     - specification
   * - CLK duty cycle
     - 50
     - %
     - specification
   * - D setup to the rising CLK edge, slow Liberty (1.08 V, 125 C)
     - 0.37
     - ns
     - ``make input-timing``
   * - D hold after the rising CLK edge, fast Liberty (1.32 V, -40 C)
     - -0.11
     - ns
     - ``make input-timing``
   * - TE recovery and removal at the synchroniser, slow and fast
     - 0.24, -0.09
     - ns
     - ``make input-timing``
   * - Register to switches
     - 0.5
     - CLK period
     - falling edge after the register
   * - Falling CLK edge to half-way of the output step, tt, ss_cold, ff_hot
     - 0.74, 1.00, 0.81
     - ns
     - model bench, delay parameter
   * - Settling to 0.5 LSB after the switching edge, worst corner
     - 5.72
     - ns
     - row settling
   * - Latency from the rising edge that samples D to the switching edge
     - 25
     - ns
     - half a period at 20 MHz

The input timing comes from OpenSTA on the D path of bontra_logic (TE mux
and input register) with the kit's Liberty and 0.2 ns edges, without
wire parasitics. A negative hold means D may change that long before the
edge. The logic's budget is 2 ns of setup and hold at D.

5. Power-up and mode changes
============================

IREF must flow when the supplies come up. The power-up check (``make
powerup``, run at tt, ss_cold and ff_hot by ``make test``) ramps AVDD from
0 to 400 ns and DVDD from 100 to 500 ns, with IREF already flowing into
the pin before AVDD rises, code 195 on D and OUT held at 1.65 V, on the
extracted array. A reference that starts with AVDD must first charge the
IREF and VBN nodes, and OUT then takes longer. The table below gives, at
each corner, the largest current at OUT from the start of
the ramps to the first rise of TE, its largest mean over one 50 ns clock
period, the same two for the current that OUT sources, and the time after
the later supply is final until the clock-period mean stays within 0.5
LSB of its final value. Current sunk by OUT is positive. The figures come
from ``make powerup-tt`` and ``make powerup-ff_hot`` at commit c8a2073 and
``make powerup-ss_cold`` at commit 0f1fa6c, whose deck and measurement are
the same.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Largest current at OUT, at 0 us
     - 1135.9 uA
     - 998.5 uA
     - 1284.6 uA
   * - Largest clock-period mean, from 0 us
     - 842.1 uA
     - 740.2 uA
     - 974.0 uA
   * - Largest sourced current
     - -47.2 uA at 0.31 us
     - -46.8 uA at 0.38 us
     - -42.4 uA at 0.25 us
   * - Largest sourced clock-period mean
     - -34.9 uA from 0.31 us
     - -25.7 uA from 0.35 us
     - -29.9 uA from 0.25 us
   * - Back within 0.5 LSB after the later supply is final
     - 3.87 us
     - 6.22 us
     - 1.87 us

The largest current flows at time zero, while AVDD is still at 0 V. The
load's 1.65 V then drives current through its 500 ohm into the IP's
junctions, and at tt the current falls below 30 uA by 0.13 us as AVDD
rises. The charge amplifier's reference should therefore rise with AVDD
or after it.

The runs of the table below are at tt (``make modes``, commit
85da8d5, extracted array), with code 195 and OUT held at 1.65 V. Each
gives the largest current at OUT after the event, whichever its sign,
and the time from the event until the clock-period mean of the OUT
current stays within 0.5 LSB of its final value.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Event
     - Largest current at OUT after the event
     - Back within 0.5 LSB after the event
   * - IREF applied 2 us after the supplies
     - IREF on
     - 74.9 uA
     - 7.93 us
   * - DVDD ramped before AVDD
     - later supply final
     - 31.8 uA
     - 3.98 us
   * - CLK stopped high for 2 us, then restarted
     - restart
     - 8.39 uA
     - never left
   * - CLK stopped low for 2 us, then restarted
     - restart
     - 8.39 uA
     - never left

With the clock stopped the period means of the OUT current stayed within
0.001 LSB of their final value, and the largest current is that of code
195 itself.

While IREF is absent, the start-up device of the bias block holds VBP at
VSS, so the mid-scale source has its full gate drive and only its cascode
keeps it off. When IREF comes late, VCP falls before VBP has recovered,
and OUT sources up to 75 uA for about 3 us. A clock stopped high or low
holds the code at the switches, since the latches hold while CLK is high
and the register while CLK is low, and the output does not move.

The figure below shows the bias lines and the current at OUT during the
power-up check at tt (``make powerup-tt``, commit d9b5e9b, extracted
array). TE toggles from 11 us on.

.. image:: plots/powerup.png

6. Test mode
============

6.1 Sequence
------------

While TE is high, the output current flows through the sense resistor
into OUT, TP shows the voltage of IOUT, and the sequencer drives the
codes. The sequence is given in the table below. Each step is held for
D + 1 clocks, with D taken when the synchronised TE rises.

.. list-table::
   :header-rows: 1
   :widths: 20 50 12

   * - Part
     - Codes
     - Steps
   * - Up ramp
     - 0, 1, ..., 255
     - 256
   * - Down ramp
     - 254, 253, ..., 0
     - 255
   * - Checkerboard
     - 0x55 (85) and 0xAA (170) alternately, starting with 0x55
     - 16
   * - After the checkerboard
     - the sequence starts again at code 0 of the up ramp while TE stays
       high
     -

One pass is 527 steps, 527 x (D + 1) clocks, which is 843.2 us at
D = 31 and 20 MHz. TE is synchronised by two flip-flops. The synchronised
TE rises on the second rising CLK edge after TE rises, and the sequencer
takes D at the third, at which the input register loads code 0. Code 0
reaches the switches at the falling edge that follows, 2.5 to 3.5 clock
periods after TE rises (125 to 175 ns at 20 MHz). When TE falls, the
synchronised TE and SEQ fall at once, the register takes D again at the
next rising edge, and the next rise of TE starts the sequence afresh.

Row testmode_codes holds this timing on ``bontra_top`` as it ships, with
the routed sequencer joined only at its ports (bench ``testmode_codes``,
tt, extracted array). D is 1, so each code is held for two clocks, and TE
rises at 40 ns. The code at the switch inputs is read at every falling
CLK edge to 750 ns, and each read must equal the code that step 4 of the
tester procedure (section 6.2) gives for the rising edges counted from
TE. In the CI rehearsal of commit 210780d the 15 reads were 1, 1, 1, 0,
0, 1, 1, 2, 2, 3, 3, 4, 4, 5 and 5, with no fault.

A test-mode transient of ``bontra_top`` on transistors shows the first
codes of the up ramp reaching TP with their hold (``make testmode``, tt,
extracted array). The sequencer is simulated as the kit cells of its
routed netlist from the stock flow, joined only at the ports of
``bontra_top``. D is 31, TE rises at 40 ns, OUT is held at 1.65 V, and
the time step is capped at 2 ns (design notes, section 49). The table
below gives the codes that TP shows after the 2 us that the tester
discards (``make testmode`` at commit 772ca87, 26.4 minutes on one core).

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 18 16

   * - Code
     - From (us)
     - To (us)
     - TP (mV)
     - Step (mV)
     - Hold (clocks)
   * - 1
     - 1.914
     - 3.509
     - 1864.02
     -
     - 31.90
   * - 2
     - 3.509
     - 5.112
     - 1862.14
     - -1.883
     - 32.05
   * - 3
     - 5.112
     - 6.706
     - 1860.26
     - -1.880
     - 31.89
   * - 4
     - 6.706
     - 8.312
     - 1858.38
     - -1.880
     - 32.11

The expected step is -125 nA times the sense resistance of the same run,
-1.846 mV at 14.76 kohm, and the measured steps lie within 2.1 % of it.
Code 0 is not in the table, because TP's 10 pF had not settled from its
discharged start by the end of the discarded 2 us. Each code is held for
32 clocks, D + 1, within the quarter clock to which the crossings at TP
are read.

6.2 Tester procedure
--------------------

The tester measures the transfer at TP as follows.

1. Apply AVDD, DVDD and IREF together, run CLK at 20 MHz, and hold OUT at
   1.65 V +- 0.15 V. Load TP with no more than 1 Mohm and 10 pF.
2. Set D to the hold count. Each code must be held for at least 32 clocks,
   so D is at least 31.
3. Raise TE. The first 2 us after TE rises are discarded, because TP's
   10 pF starts discharged and IOUT then settles through the sense
   resistor with a time constant of about 0.2 us.
4. Read TP once in the last quarter of each code's hold. Code k of the up
   ramp is held from 3 + k (D + 1) to 3 + (k + 1)(D + 1) rising CLK edges
   after TE rises, with its switches moving half a clock later, when
   ``bontra_seq`` is reset by TES (section 2). Codes whose hold ends
   within the first 2 us are read on the down ramp.
5. Correct the 256 voltages by the line through codes 0 and 255. The TP
   step of one code is (V(0) - V(255)) / 255, and the INL of code k is
   (V(0) - V(k)) / step - k. DNL follows from successive codes.
6. Check the checkerboard codes 0x55 and 0xAA against the corrected line.

The test-pin INL after this correction lies within 0.2 LSB of the
normal-mode INL at every code and corner (row testpin). TP falls as the
code rises. The expected TP levels are given in the table below from the
model's test-pin parameters of each corner (model bench, CI rehearsal of
commit 71cd19d).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 18 16

   * - Corner
     - Sense resistance
     - TP offset
     - TP at code 0, OUT 1.5 / 1.65 / 1.8 V
     - TP at code 255, same
     - TP step of one code
   * - tt
     - 15.03 kohm
     - -25.0 mV
     - 1.716 / 1.866 / 2.016 V
     - 1.237 / 1.387 / 1.537 V
     - 1.878 mV
   * - ss_cold
     - 16.31 kohm
     - -27.2 mV
     - 1.734 / 1.884 / 2.034 V
     - 1.215 / 1.365 / 1.515 V
     - 2.037 mV
   * - ff_hot
     - 13.80 kohm
     - -22.9 mV
     - 1.698 / 1.848 / 1.998 V
     - 1.259 / 1.409 / 1.559 V
     - 1.724 mV

TP therefore stays between 1.2 V and 2.1 V over the tester's range of
OUT at every corner. The offset is the drop of the IOUT-TP gate and the
sense resistor under the tester's 1 Mohm.

7. Layout
=========

The drawn block is the unit array, 214.3 um x 127.7 um (27,359 um2), built
from ``layout/bontra_array.tcl`` by ``make layout``. Every thermometer
cell has four units in each quadrant, mirrored about both axes, and the
cells are numbered so that successive cells take the column pairs in
turn. The binary cells sit point-symmetric in the centre, and a ring of
dummies surrounds the core. The table below gives the pin places of the
array, measured from its lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 16 24

   * - Pin
     - Layer
     - x (um)
     - y (um)
     - Edge
   * - t1on, t1off to t7on, t7off
     - Metal3
     - 4.7 to 72.5, pitch 11
     - 125.7
     - top
   * - b3on, b3off to b0on, b0off
     - Metal3
     - 81.7 to 116.5, pitch 11
     - 125.2
     - top
   * - t8on, t8off to t15on, t15off
     - Metal3
     - 125.7 to 204.5, pitch 11
     - 125.7
     - top
   * - avdd
     - Metal4
     - 107.1
     - 126.2
     - top bus
   * - iout
     - Metal4
     - 107.1
     - 120.9
     - bus under the switch row
   * - vcn
     - Metal2
     - 107.1
     - 120.0
     - cascode gate rail
   * - vbn
     - Metal2
     - 107.1
     - 0.2
     - bottom
   * - vss
     - Metal1
     - 107.1
     - 1.3
     - bottom

The table below gives the figures of the drawn array. DRC and LVS come
from ``signoff run signoff/array.toml`` in the CI rehearsal of commit
71cd19d, and the device counts and capacitances from the extracted
netlist of the same layout (``make build/extracted/bontra_array.spice``).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Size
     - 214.3 um x 127.7 um, 27,359 um2
   * - DRC errors, KLayout deck of the kit
     - 0
   * - LVS against spice/bontra_array.spice
     - match
   * - Unit sources, each a pair of 2u/10u devices in series
     - 255
   * - Dummies, every terminal on VSS
     - 69
   * - Cascodes and switches
     - 57
   * - Wiring capacitance, all nets
     - 3,137 fF
   * - Wiring capacitance on VBN
     - 1,961 fF
   * - Wiring capacitance on IOUT
     - 26 fF
   * - Wiring capacitance from a switch gate line to IOUT
     - 0.06 fF at most

The benches simulate the array extracted with its wiring capacitance
alone. The array bench was also run once on the array extracted with wire
resistance (``parasitics = "rc"``, 5,139 resistors beside the same 3,137
fF), and the table below gives the worst DNL (row array_dnl) and the worst
INL of both extractions at each corner, over ten fixed-seed samples at OUT
1.2 V and 2.1 V. The INL is printed by the bench and judged by no row. The
figures come from ``signoff run signoff/array.toml --only pex,spec -j 1``
at commit c8a2073 and from the same run of a copy with wire resistance at
commit 3fdb915, whose array, bench and measurement are the same (design
notes, section 55).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - DNL, C (LSB)
     - DNL, RC (LSB)
     - INL, C (LSB)
     - INL, RC (LSB)
   * - tt
     - 0.24794
     - 0.24797
     - 0.23650
     - 0.23648
   * - ss_cold
     - 0.27255
     - 0.27258
     - 0.26033
     - 0.26035
   * - ff_hot
     - 0.21757
     - 0.21758
     - 0.20667
     - 0.20666

Sample by sample the wire resistance moves the DNL by at most 0.00006 LSB
and the INL by at most 0.0001 LSB. The array's current raises its VSS
wiring by 12 uV at most, against 0.6 mV estimated by hand from the drawn
widths (design review, section 3).

The figure below shows the array, with the core at the bottom, the
source buses above it, and the cascodes, switches and Metal4 buses at the
top (``tclsh doc/plots/plot_layout.tcl build/layout/bontra_array.gds`` at
commit 71cd19d).

.. image:: plots/array_layout.png

8. Clutter cancellation and the charge amplifier
================================================

The cancel bench injects a 12 uA peak 2.6 MHz clutter current into the
CMUT node and drives the whole IP on transistors at 20 MS/s. It judges
the net charge into the CMUT node in each 50 ns window between switching
edges, which is what a charge amplifier sampled at those edges sees.

The codes are those that a converged per-sample loop would hold. The
bench finds them from the corner's own simulations: the DC transfer from
the cells alone, and the charge delay of a code step, fitted on a 0.7 us
transient of the first open-loop windows. It then runs one transient of
2.5 us with those codes and judges its last 40 windows.

The table below gives the figures that the bench prints at each corner
(CI rehearsal of commit 381aebc, extracted array).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Suppression of the window charge, converged codes (rows
       cancel_typical and cancel, at least 36 dB)
     - 48.36 dB
     - 46.98 dB
     - 48.11 dB
   * - Suppression of the window charge, open-loop codes, calculated
       from the DC transfer and the charge delay (cancel.open_loop_db)
     - 34.35 dB
     - 32.63 dB
     - 35.05 dB
   * - Continuous residual, clutter tone over the tone left at the CMUT
       node (cancel.tone_db)
     - 26.24 dB
     - 26.64 dB
     - 26.19 dB
   * - Charge delay of a code step, rising and falling
     - 1.20, 1.06 ns
     - 1.46, 1.33 ns
     - 1.12, 0.93 ns

Each figure means the following for the charge amplifier.

- The suppression with converged codes is what the amplifier, sampled at
  the switching edges, sees once the slow-time loop has settled: the
  clutter's charge per sample falls by that much. From the eleventh
  window on, each code is the one whose window charge, given the code
  before it and the charge delay, leaves the smallest residual, which is
  where a loop that corrects each code by its own residual stops.
- The open-loop suppression uses the window average of the clutter,
  rounded to a code, without that correction. It is limited by the
  switching delay and the span error, and it is what the first pulses see
  before the loop has converged. The bench calculates it from the same
  transfer and delay. Two transients of each code set at commit d54a2db
  gave 34.21, 32.62 and 35.01 dB, and the converged codes of that bench,
  each corrected by its own measured residual, 48.04, 46.81 and 47.79 dB
  (design notes, section 52).
- The continuous residual is the clutter's 2.6 MHz tone against the tone
  left in the net current at the CMUT node. The zero-order hold leaves it
  near 26 dB at every corner, about 0.57 uA peak, because the clutter
  moves within each 50 ns window while the code stands still. Its charge
  swings by up to 61 fC (about ten LSB windows) within a window and
  returns at the window's edges, so the amplifier's integrator must take
  that swing without clipping, and an amplifier that is not sampled at
  the switching edges sees the 26 dB figure instead of the window figure.
  Across the load of 5 pF and 500 ohm the tone is about 0.29 mV peak
  (0.57 uA into 500 ohm).

The figure below shows the charge into the CMUT node in each window of a
cancel run at tt (``signoff sim signoff/bontra.toml cancel --corner tt``,
commit 381aebc, extracted array), with the converged residual drawn
ten times larger.

.. image:: plots/cancel.png

9. Model
========

``model/bontra_dac.sv`` is a timed real-number model of the whole IP in
SystemVerilog, for Icarus Verilog 13 (``iverilog -g2012``) with a
timescale of 1 ns / 1 ps. Its ports are those of ``bontra_top`` in
section 2 (``d``, ``seq``, ``clk``, ``te`` and ``tes``), with OUT as two
reals (``v_out`` in, ``i_out`` out, the current sunk at OUT), TP as a
real and the charge sunk at OUT since time zero as ``q_out``. It also
gives the code at the switches (``code``).

The model follows the circuit's equations. The TE synchroniser, the
code mux and the input register act at the rising edge of CLK, and the
switches take the registered code at the falling edge, after the delay of
the parameter file. The current sunk at OUT is the sum of the cells that
the code turns on less the mid-scale source, each with its current at the
reference level and its conductance against the voltage at IOUT:

``i = sum over cells on (I_k + g_k (v - v_ref)) - (I_mid + g_mid (v - v_ref))``

In normal mode v is the voltage at OUT. In test mode IOUT differs from OUT
by the drop on the sense resistor, ``v = v_out - i R``, which the model
iterates, and TP is ``v_out - i R + offset``. After each switching event
the current moves to its new value along one exponential,
``i(t) = i_final + (i_start - i_final) exp(-(t - t_start) / tau)``, and
``q_out`` integrates it in closed form.

The model bench (bench ``model``) makes the parameters at each corner
from three block simulations of that corner on transistors: a DC sweep of
each cell alone at OUT 1.2 V and 2.1 V (currents and conductances at
1.65 V), the same sweep in test mode (sense resistance and TP offset by a
least-squares fit), and a transient step from code 64 to 192 and back
(delay and tau). The delay is the half-way time of the step and tau the
charge delay beyond it, so that each step carries the transistors' charge
into the window that follows. The bench writes the parameter file, runs
the model over all 256 codes at OUT 1.2 V, 1.65 V and 2.1 V, and compares
each transfer with a transistor sweep of the same corner that solves
every code at the three levels. The conductance terms act only away from
v_ref, and the nominal thermometer cells are all equal, so the comparison
is also made on two fixed-seed mismatch samples at tt (row
model_agreement_mismatch). Each sample's model takes the cells, mid-scale
source and test-pin fit measured on that sample, and the delay and tau of
the tt parameter file, since the transfer is read settled, 49 ns after
each switching edge.

The bench then runs the slow-time loop of the specification on the
model: 4,096 pulses at 8 kHz, a range gate of 256 samples, and per sample
a code that steps one LSB every 32 pulses towards a zero window charge.
It runs the loop three times: with the static echo alone, with the echo
40 dB below it shifted by 500 Hz, and with the same echo shifted by
470 Hz. A parameter file lines up names and values in SI units. The tt
file, model/bontra_dac_tt.params, which the sequencer bench uses, is
written by ``make model-params``. It reads as below, from that target on
commit 7c63c4f, and the tt run of commit 90eaff7 wrote the same file.

::

    v_ref             1.65
    midscale          1.602033788e-05 -9.467444e-11
    cell t1           1.998342769e-06 1.013222e-11
    ...
    cell b0           1.249516010e-07 2.244444e-13
    delay             7.372734e-10
    tau               5.023520e-10
    sense_resistance  1.503446e+04
    tp_offset         -2.498487e-02

A testbench instantiates ``bontra_dac #(.PARAMS("bontra_dac_tt.params"))``
and compiles with ``iverilog -g2012``. Icarus 13 does not pass a
``string``-typed parameter down, so the parameter is untyped, and a top
module's parameter can be set with ``iverilog -P``.

The table below gives the model's figures at each corner, from single
runs of the model bench on commit 90eaff7 (``signoff sim
signoff/bontra.toml model --corner X``, extracted array, the mismatch
samples at tt alone). The static suppression is the clutter's RMS window
charge over the residual's in the last 256 pulses. The Doppler change
compares the component of the residual at the shift over the last 1,024
pulses with that of the echo alone.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Transfer against the transistors at OUT 1.2, 1.65 and 2.1 V,
       worst code (model_agreement, at most 0.25 LSB)
     - 0.0001 LSB
     - 0.0001 LSB
     - 0.0001 LSB
   * - Same on two mismatch samples with their own parameters
       (model_agreement_mismatch, at most 0.25 LSB)
     - 0.0001 LSB
     - not run
     - not run
   * - Codes 0 and 255 against -16 and +15.875 uA (model_end_codes, at
       most 6 LSB)
     - 0.369 LSB
     - 0.432 LSB
     - 0.365 LSB
   * - Static echo after 4,096 pulses (stretch, at least 36 dB)
     - 41.41 dB
     - 41.43 dB
     - 41.42 dB
   * - Doppler echo change at 500 Hz (stretch, within 1 dB)
     - 0.000 dB
     - 0.000 dB
     - 0.000 dB
   * - Doppler echo change at 470 Hz (doppler_offgrid_model, within 1 dB)
     - -0.025 dB
     - -0.030 dB
     - -0.017 dB
   * - Mid-scale current, delay, tau
     - 16.020 uA, 0.74 ns, 0.50 ns
     - 16.026 uA, 1.00 ns, 0.36 ns
     - 16.023 uA, 0.81 ns, 0.20 ns

The agreement is that close because the transistor sweep itself adds up
the cells within 0.00004 LSB (the test-pin bench's sum error), and the
model's conductances carry the cells from 1.2 V and 2.1 V to any level
between. The conductance terms are small against an LSB, and without
them the model misses by 0.001 LSB at 1.2 V and 2.1 V. On the two
mismatch samples the thermometer cells spread over 0.19 and 0.09 LSB
(sigma 0.05 and 0.03 LSB), so a model that takes them in the wrong order
misses by 0.07 to 0.26 LSB. The mid-scale fault of tests/faults (a ninth
slice) raises the model's mid-scale current to 18.02 to 18.03 uA and its
end-code error to 16.38 to 16.45 LSB over the three corners, so the row
model_end_codes fails (the sign-off's fault check in the CI rehearsal of
commit 71cd19d, and 18.022 uA and 16.384 LSB at tt on commit 90eaff7).

The 500 Hz Doppler change is exactly zero whatever the DAC does. The
modulator decides once every 32 pulses, which at 8 kHz hold exactly two
periods of 500 Hz, so the echo sums to zero in every decision, the codes
carry none of it, and the residual's 500 Hz component is the echo's own.
The specification's row is kept as written. A shift of 470 Hz lies off
the 250 Hz grid of the decisions, so the codes do respond to it, and its
row holds the same limits. A loop that steps every 4 pulses in place of
32 moves that figure to +2.21 dB. The static suppression of about
41 dB is set by the modulator, which toggles each code by one LSB around
its converged value, so the residual is about 0.55 LSB rms of window
charge against 64 LSB rms of clutter. The
model has no noise, no glitch energy beyond the charge of its single
exponential, no power-up and no RC of the tester's load at TP, so the
transistor benches remain the reference for settling, noise, power-up and
the test pin.
