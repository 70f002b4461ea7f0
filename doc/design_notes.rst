========================================
Bontra design failures and their fixes
========================================

Each section records one failure met while building the design, what
caused it and how it was fixed. Sections 1 to 13 come from the first cut,
whose figures are all from the schematic. Later sections say for each
figure whether the array was simulated from its schematic or from its
extracted layout. Where a section names no run, the figure comes from an
operating-point or short DC-sweep deck of the blocks concerned, run by hand
with plain ngspice while sizing and not kept in the project.

1. Mid-scale source in triode
=============================

With 2 uA slices of W/L 2u/10u, the mid-scale PMOS needed 0.62 V of Vdsat
and had 0.33 V at tt, so it left saturation. The slices are now 8u/10u
(Vdsat 0.30 V at tt), and VCP sits lower (its diode is 0.5u/8u), so the
source keeps about 0.3 V of margin at ss_cold, 3.0 V with IOUT at 2.1 V.

2. Stacked unit sources slowed every DC sweep
=============================================

A unit of two 1u/10u devices in series (gm/I near 5 /V, sigma about 1 %)
added 255 mid nodes that sit at 60 mV in triode. Newton needed three times
as many iterations a code step, and a 256-code sweep took about 10
minutes. The unit is now one 1u/10u device, the longest the kit models.
Its sigma is 2.1 % at tt and 2.3 % at ss_cold against the 2 % budget, so
the major-carry DNL sigma is about 0.12 LSB instead of 0.11.

3. Driver flips cost hundreds of Newton iterations in DC sweeps
===============================================================

Every code step of a DC sweep flips at least one latch and level shifter.
With the first driver (clocked-inverter latch, 30 devices) a flip took 35
Newton iterations for a driver alone and about 250 in the whole core with
mismatch, because VSWH moves in the intermediate iterations, and one
linearity run took 9.6 minutes. At 60 runs (three corners, two output
levels, ten samples) the sign-off alone would have passed the CI time
limit. Two changes fixed it. The DC benches walk the codes so that exactly
one driver flips a step (benches/dc_walk.inc); counting in order flips
about two. The latch is now a transmission-gate latch of 10 devices, which
flips in 13 iterations alone; a 33-code span of a mismatch run went from
8,776 iterations in 66 s to 4,858 in 19 s. The new driver switches in
0.69 ns at tt, 0.93 ns at ss_cold and 0.59 ns at ff_hot, with the switch
gates crossing at 93 %, 94 % and 91 % of VSWH (driver bench with 2u/0.5u
switch loads, schematic), and at 72 % at ss_cold with AVDD at 3.6 V.

4. Test mode DC sweep fell back to gmin stepping
================================================

Switching TE with alterparam and reset inside the deck left every point of
the test-mode sweep in gmin stepping. The bench now changes the TE source
with alter, using the DVDD source's value.

5. Transient operating point failed at reltol 1e-3
==================================================

With ngspice's default reltol, the operating point of the whole IP failed
at the IREF node (timestep too small at the initial point). The project
keeps reltol=1e-4 with the gear method for every run.

6. VSWH stack short of headroom at ss_cold
==========================================

The VSWH follower's gate sits three diodes up (X level, switch replica,
follower replica). At ss_cold and 3.0 V it reaches 2.83 V, which leaves
the 1 uA PMOS source 0.17 V against a Vdsat of 0.26 V. The replica and the
follower were widened to 10u/0.5u and 40u/0.5u to bring their Vgs down.
The source is still at the edge of saturation there, which lowers VSWH by
a few millivolts and is left as it is.

7. Test mux entry dumped the tester capacitance onto OUT
========================================================

With both transmission gates switched from one latch edge, the IOUT-TP gate
turned on before the IOUT-OUT gate was off, and TP's discharged 10 pF
pulled OUT down by 0.3 V. Each NMOS gate is now driven as the inverse of
its own PMOS gate, so every switch turns on from the slow latch edge and
off from the fast one (break before make). The dip is now about 45 mV.

8. Driver crossing fell at ss_cold with 3.6 V
=============================================

An earlier level shifter (PMOS length 0.6 um) let the switch gates cross
at 42 % of VSWH at ss_cold with AVDD at 3.6 V. A weaker level-shifter
PMOS (0.3u/0.8u) and a slower output pull-down (0.4u/0.6u) keep the
crossing at 72 % or more.

9. PWL times rounded into duplicates
====================================

The cancel code sources printed their times with four significant digits,
so 1105.2 ns became 1105 ns and two PWL points fell on one time. Times are
now written to 0.1 ns.

10. Bias lines came up over 3 us after the supplies
===================================================

In the first power-up run (make powerup at tt) the IREF pin rose to about
1.2 V while VCN was still low, because the bypass device beside the
reference cascode (1u/2u) could not carry 8 uA at a small Vgs. The
200 kohm VBN filter held that level for microseconds, the large VBN then
pulled VCP to ground and VSWH stayed near 0 V until 1.4 us. VBP, whose
filter capacitor went to AVDD, could only be discharged by the 2 uA
reference branch. Three changes fixed it: the bypass device is 8u/1u, the
bias filters use 60 kohm (corner near 650 kHz, still a factor of four at
2.5 MHz), and the VBP capacitor goes to ground and is charged by a 4 uA
reference. Every bias is now within 10 % of its operating point 3 us
after the supplies, and VBP approaches its last 30 mV with a time
constant of about 1 us, which the datasheet's start-up time must allow.

11. Operating point of the whole IP failed with the default solver
==================================================================

The settling bench's operating point failed at reltol 1e-4 with the
default sparse solver (gmin and source stepping both gave up at the IREF
node), where KLU converged. Every transient bench now runs with KLU and a
nodeset of 0.75 V on IREF, and at reltol 1e-3, which halves the run time
and is 0.1 LSB at full scale. The DC and noise benches keep the sparse
solver (KLU breaks .noise) and reltol 1e-4.

12. Test-mode DC sweep falls back to gmin stepping
==================================================

With TE high, most points of the test-pin bench's DC sweep needed gmin
stepping (199 of 256 test-mode points at tt with the transmission-gate
latch), so one run took 19 minutes at tt (``signoff sim ... testpin
--corner tt``, schematic, two runs sharing the machine). The rppd model,
the TP gate and the TE level shifter are not the cause. In 16-code
test-mode sweeps at tt (plain ngspice, schematic) the test mux replaced by
an ideal 15 kohm resistor and a 100 ohm TP switch still fell back at 8 of
16 points, a 1 ohm resistor in its place at 2, and IOUT driven through
1 ohm to the level that 15 kohm would give at each code at 3. With the
ideal 15 kohm resistor, an ideal bias block still left 5. The cause is
that IOUT sees only the sense resistor in test mode. While a driver flips, Newton's intermediate switch-gate
iterates change the cell currents by far more than a cell carries, and
15 kohm turns that into volts on IOUT. The node is a real one, so the
circuit is left as it is and the bench takes the flip in two steps: on a
half step of the sweep the new code is solved with TP clamped to vout
through 100 ohm, and on the next whole step the clamp carries no current
and the point is solved again. A 48-code test-mode sweep (plain ngspice,
tt) went from 36 fallbacks and 18,405 Newton iterations to one fallback
(the first point) and 2,449 iterations over its 95 half and whole steps,
and the whole deck from 169 s to 25 s. The written points agree with the
unclamped sweep within 0.14 uV (with the reltol of section 20). The same
half steps with OUT clamped through 1 ohm help the normal-mode walk as
well: over all 256 codes at tt its fallbacks went from 20 to one (the
first point), its Newton iterations from 23,108 to 11,210 and its time
from 214 s to 107 s (plain ngspice, schematic), with the currents within
0.2 pA of the unclamped sweep. In the test-pin bench at ss_cold, though,
seven released codes of the clamped walk stopped up to 0.006 LSB short
and the run took longer (``signoff sim ... testpin --corner ss_cold``,
commit 76df919), so the bench's normal-mode walk keeps whole steps.

13. Planted fault patch went stale
==================================

The reference-ratio fault was written as a patch before the bias filter and
the reference bypass device were changed, so its context no longer matched
and the faults check of the sign-off failed with a rejected hunk (CI
rehearsal of this landing). The patch was regenerated from the current
file, and tests/test_faults.tcl now checks that every patch is marked as a
deliberate test bug and applies to the tree.

14. AVDD ripple reached the mid-scale source
============================================

Fix 10 returned the VBP filter capacitor to ground, so at 2.5 MHz VBP
followed AVDD by only about 0.4 and the rest of any AVDD ripple landed on
the Vsg of the mid-scale slices. A 2.5 MHz AC deck with 1 V on AVDD gave
47.2 uA/V at OUT at tt with the present sizes (the supply bench's deck run
by hand with the old capacitor). The capacitor now goes to AVDD, and the
supply bench gives the figures of section 16.

The capacitor to AVDD holds VBP at AVDD while the supplies ramp, so the
mid-scale source and VSWH, whose level source hangs on VBP, start off. In
the first power-up run with it (make powerup at tt, 13.8 us with the
clock running) the current into OUT took 8.98 us after the supplies to
come within 0.5 LSB of its final value. Three things were slow:

- VBN was charged to 0.82 V before VCN was up, because the 8u/1u bypass
  beside the reference cascode needs a large Vgs at 8 uA. It then relaxed
  to 0.74 V with a time constant of about 1.8 us, since the gates of the
  255 units and the 64 reference units put some 20 pF beside the 4 pF MIM
  capacitor of the 60 kohm filter.
- VBP came down from AVDD with a time constant of about 0.9 us, and VSWH
  rose only after about 2 us.
- The array turning on kicked VBN and VCN through the cascode gates.

The bypass device is now 32u/1u, which keeps VBN within 40 mV of its
final value, and both filter resistors are 15 kohm, so the corners sit
near 240 kHz (VBN) and 300 kHz (VBP) with the gate capacitance (estimated
from the time constants above). This gave 5.02 us at tt and 6.12 us at
ss_cold (scratch runs of the power-up deck).
A start-up device then pulls VBP down while AVDD ramps: SU follows AVDD
through 150 fF and turns XSU1 on until VCN is up and XSU2 holds SU at VSS.
That gave 3.57 us at tt. The mid-scale source sources up to 54 uA into
OUT between 0.3 us and 0.6 us, before VBP has come back up.

The start-up path has no loop, because SU is driven only by AVDD and VCN,
and VCN comes from VBN through XD1, XD3 and XD4 without VBP. Its only DC
path is XSU2 to VSS, so SU sits at 0 V and XSU1 is off at every operating
point. Section 16 gives the operating-point check of both.

15. Cascodes out of saturation at AVDD 3.0 V and 105 C
======================================================

Operating-point decks of the whole core at codes 0 and 255 (the headroom
bench's deck, run by hand at ff, ss and tt with AVDD 3.0 V, -40 C and
105 C, OUT 1.2 V and 2.1 V) showed the figures in the table below at ff,
105 C, 3.0 V. The margin is Vds - Vdsat as PSP reports them. The
figures after the change come from the headroom bench's ff_hot run at
105 C, 3.0 V (`signoff sim ... headroom --corner ff_hot`).

.. list-table::
   :header-rows: 1

   * - Device
     - Case
     - Margin before
     - Margin after
   * - Reference cascode XR1
     - either code
     - -0.031 V
     - 0.132 V
   * - Mid-scale cascode
     - code 0, OUT 2.1 V
     - -0.034 V
     - 0.276 V
   * - Cascode of the 1-unit cell
     - code 255, OUT 1.2 V
     - 0.026 V
     - 0.277 V
   * - Cascode of the 8-unit cell
     - code 255, OUT 1.2 V
     - 0.051 V
     - 0.215 V
   * - Thermometer cascodes
     - code 255, OUT 1.2 V
     - 0.055 V
     - 0.218 V

Three causes were found. VCN came from a diode in strong inversion, whose
Vgs rose faster with temperature than the cascodes' Vgs, so the units had
0.29 V of margin at 105 C and their cascodes 0.055 V. The reference
cascode XR1 and the 64 reference units sit under one unit Vgs (0.63 V at
ff, 105 C) and have only about 0.25 V of margin between them, so VCN
must split that evenly at every corner. The binary cells used 0.5 um wide
or 2 um long switches, whose higher Vt put X lower than in the
thermometer cells.

VCN is now the Vgs of a replica of the thermometer cascode at its own
2 uA, stacked on 2 uA through rppd, so the units see about 0.37 V at tt
at both temperatures. Lengthening the diode alone (0.5u/2.5u, then
0.5u/3.5u) left the units 0.037 V at ff, -40 C or XR1 short at 105 C.
VCP is built the same way from a replica of the mid-scale cascode at
4 uA on 120 kohm of rppd, which gives the slices 0.48 V at tt. The slices
are 16u/10u (Vdsat 0.27 V at 105 C) and the mid-scale cascode 64u/1u.
Every binary switch is now the 1u/0.5u device of the 8-unit cell, and
the cascodes are 1 um wide at 0.5 uA per square. Keeping the switches at
the thermometer density with W = 1 um (1u/4u in the 1-unit cell) made it
worse, 0.013 V.

The rppd resistors spread by +-10 % over the corners. With the bcs
passives of ff_hot the units keep 0.12 V and XR1 0.13 V. A crossed deck
at ff, 105 C, 3.0 V with wcs passives (run by hand, OUT 2.1 V) leaves XR1
only 0.060 V, and tt at 105 C with wcs passives 0.109 V, so the headroom
row will fail there when the crossed corners are run. XR1 and the
reference units share about 0.25 V at ff, 105 C, less than the 0.2 V of
the two limits plus the 0.07 V that the resistor spread moves between
them, so a VCN whose drop does not follow the sheet resistance is needed
to close it.

The VSWH level source XV1 stays short at ss, -40 C, 3.0 V (-0.047 V,
0.94 uA instead of 1 uA), as in section 6. It is not one of the stacks
that the headroom row judges.

16. Checks of the reworked bias
===============================

The operating point of the whole core at code 128 was solved three ways
at tt, ss_cold and ff_hot: as it comes, from a nodeset with SU at AVDD and
VBP, VBN and VCN at 0 V, and with the start-up devices removed. The three
agree within 0.1 mV on VBP, VCN, VBN, VCP and VSWH, and the nodeset moves
OUT by 0.2 nA, within the solver's tolerance. Removing the start-up
devices moves OUT by 0.1 pA at tt and by 33 pA at ff_hot, the leakage of
XSU1. SU sits at 0 V in every case. These are decks run by hand, not kept in the
project.

The table below gives the rows that the changes can move, each from one
`signoff sim signoff/bontra.toml BENCH --corner C` run on the schematic,
and the power-up check (make powerup-C, schematic).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - span, worst of AVDD 3.0 and 3.6 V, -40 and 105 C
     - +-1.5 %
     - -0.071
     - -0.081
     - -0.061
   * - noise at 2.5 MHz, mid-code (pA/rtHz)
     - 4
     - 2.00
     - 1.84
     - 2.11
   * - supply, AVDD to OUT at 2.5 MHz (uA/V)
     - 10
     - 1.04
     - 1.09
     - 1.04
   * - headroom, least margin (V)
     - 0.1
     - 0.143
     - 0.142
     - 0.118
   * - headroom_midscale, least margin (V)
     - 0.15
     - 0.219
     - 0.176
     - 0.175
   * - settling after the 127 to 128 step (ns)
     - 40
     - 6.92
     -
     -
   * - OUT within 0.5 LSB after power-up (us)
     - 10
     - 3.57
     - 4.17
     - 3.22
   * - power at 20 MS/s (mW)
     - 0.5
     - 0.195
     -
     -

The VCP branch now carries 4 uA instead of 1 uA, which with the rest
raised the power at tt from 0.184 mW to 0.195 mW. At tt the noise was
1.81 pA/rtHz before the changes (the CI rehearsal at 7c58cfe), 1.92 with
the wider slices and the 60 kohm filters, and 2.00 with the 15 kohm
filters (signoff sim noise at tt). The settling figure was 4.9 ns in the
CI rehearsal; the cause of the rise to 6.92 ns has not been looked into
yet, but it stays far inside the limit.

17. Power-up transient stopped at IREF
======================================

With the gear method the power-up deck stopped at ff_hot at 11.375 us,
at a clock edge during the test-mode phases (timestep too small at IREF).
A 1 pF capacitor on IREF did not help. The trapezoidal method ran through
at all three corners, so the deck keeps ngspice's default method. A
maximum step of 20 ns stopped at ss_cold at 0.39 us, at the end of the
AVDD ramp, so the step stays at 10 ns.

18. Edge devices of the array failed DRC
========================================

The first build of the array (`make layout`, then `signoff run
signoff/array.toml --only lock,drc`) had clean units but 154 errors at the
cascodes and switches. The gate strips of the 0.5 um long switches were
under the Metal2 minimum area (M2.d, 0.144 um2, 78 errors), and the next
build showed that the source and drain pads that the generator draws for
W = 0.5 um are too (10 errors). The edge
devices are now drawn with a top gate contact only, their pads are widened
on Metal2, and each switch gate strip runs 0.5 um up under the via to its
pin. Without the bottom contact the generator puts the channel 0.18 um
above the cell's lower edge, and the script's offsets follow it. The pins
began at the centre of their via, short of the Metal3 end cap (M3.c1, 38
errors), and now start 0.2 um below it. A Metal1 wire from the cascode
drain ran 0.15 um beside the switch source pads (M1.b, 38 errors), so the
two pads are now joined by one plate as tall as they are.

19. Switch gate wires crossing IOUT slowed the major carry
==========================================================

With IOUT and AVDD both on Metal4 above the switch row, every switch gate
wire crossed IOUT on its way to its pin and ran beside the IOUT riser of
its own pair, about 0.29 fF from each gate line to IOUT in the extracted
netlist, whatever the cell's weight. At the major carry four binary on
lines fall and one thermometer line rises, so the wiring alone couples
about 1.4 fC into IOUT (three lines net, 0.29 fF, 1.6 V). The load current
overshot its final value by 2.6 LSB and decayed with the 2.5 ns of the
output load. The settling bench at tt (`signoff sim signoff/bontra.toml
settling --corner tt`) gave 5.65 ns on the extracted array against
1.10 ns on the schematic array. IOUT now runs under the switch row, the
gate wires never cross it, the largest gate line coupling to IOUT is
0.06 fF, and the same bench gives 1.18 ns (commit fce67fe).

20. Released test-mode points stopped short
===========================================

The first clamped test-pin run at tt gave an INL difference of 0.0217
LSB against 0.0019 from the unclamped sweep of the same circuit. At code
224 the unclamped sweep and an operating point at reltol 1e-7 agreed
within 2 nV, while the clamped point was 42 uV low. reltol 1e-4 allows
about 180 uV at 1.8 V, which is 0.1 LSB at TP (1.9 mV a code), and the
point released from the clamp stopped inside that band. The test-mode
sweep now runs at reltol 1e-6, which costs no extra iterations. With TP
alone clamped, two of the 256 codes at tt still differed from the
unclamped sweep by more than 1 uV, the worst by 9.7 uV (0.005 LSB) at
code 82 (``signoff sim ... testpin --corner tt --at vout=1.65,1.5,1.8``),
and the INL difference came out 0.0034 LSB. A clamp on TP in normal mode
moved the normal-mode currents by up to 0.005 LSB, because the released
TP creeps back through 1 Mohm, so TP is clamped in test mode only, and
OUT is clamped in the test-mode sweep too. With the bench as it stands
(``signoff sim signoff/bontra.toml testpin``, schematic) the INL
difference is 0.00185 LSB at tt and 0.00383 at ss_cold, against 0.00186
and 0.00383 from the unclamped sweeps, the summation error is 0.00018
and 0.00002 LSB, and a run takes 5.6 and 9.5 minutes against 19 and 16.

21. One-cell sweep needs gmin stepping at driver flips
======================================================

The linearity bench sweeps the cells one at a time, so every step flips
two drivers. With mismatch, 4 to 11 of its 20 points fell back to gmin
stepping, and one run took 36 to 117 s at tt (``signoff sim ...
linearity --corner tt``, ten samples at OUT 1.2 V and seven at 2.1 V,
two runs sharing the machine). Each half step of the sweep now turns the
next cell on with OUT clamped to vout through 1 ohm, and the whole step
solves the point again with the clamp carrying no current. For sample 3
at tt and OUT 1.2 V this cut the fallbacks from 11 to 5 and the run from
64 s to 41 s (plain ngspice on the same deck), and the currents agree
within 0.00003 LSB. The test-pin bench's cell sweep, clamped the same
way, agreed with the unclamped one within 0.000004 LSB at tt and ss_cold
(the bench of commit e616737 against that of fdcfdaf). Runs still exceed
the 0.5 minute budget at ss_cold, because the driver flips themselves
fall back. The table below gives the times of single runs with the clamp (``signoff sim signoff/bontra.toml
linearity``, schematic, one run at a time).

=========  =============================  ==========  ===========
Corner     Run                            Fallbacks   Time
=========  =============================  ==========  ===========
tt         nominal (``--samples 0``)      1           30 s
tt         samples 1 and 2, OUT 1.2 V     3, 6        34 s, 39 s
ss_cold    nominal (``--samples 0``)      4           56 s
ss_cold    samples 1 and 2, OUT 2.1 V     7, 11       60 s, 94 s
=========  =============================  ==========  ===========

22. Test pin at the tester's ends
=================================

The tester may hold OUT anywhere from 1.5 V to 1.8 V, while the testpin
row runs at 1.65 V. One test-pin run takes 4 to 10 minutes, too long for
a row at two more output levels, so ``make testpin-ends`` runs the bench
at 1.5 V and 1.8 V on every corner. The table below gives the INL
difference from ``signoff sim signoff/bontra.toml testpin --corner tt
--at vout=1.65,1.5,1.8`` and the same at ss_cold (schematic, bench of
commit fdcfdaf). A rerun at tt with the test-mode sweep that the bench
now uses (commit 76df919) gave 0.0008 and 0.0028 at the ends again. ff_hot
has not been run at the ends.

=========  ==========  ==========  ==========
Corner     OUT 1.5 V   OUT 1.65 V  OUT 1.8 V
=========  ==========  ==========  ==========
tt         0.0008      0.0034      0.0028
ss_cold    0.0038      0.0038      0.0178
=========  ==========  ==========  ==========

The 0.018 LSB at ss_cold and 1.8 V is a smooth bow that peaks near code
70, not an error at single codes. At that level the sense resistor lifts
IOUT to about 2.05 V at code 0 in test mode. The limit is 0.2 LSB.

On the present circuit, with the series units, the extracted array and
the half-step anchors of section 42, ``make testpin-ends`` ran all six
runs in 4.1 minutes on 8 cores (commit 139b04a). It gave 0.00076 and
0.00285 LSB at tt, 0.00381 and 0.01758 LSB at ss_cold and 0.00077 and
0.00059 LSB at ff_hot, at OUT 1.5 V and 1.8 V. A run still takes 2.4 to
4 minutes, above the 3 minutes that a project row may take, so the ends
stay a make target.

23. VSWH level source out of saturation
=======================================

The headroom row judged only the reference stacks of the bias. With every
stacked source of the bias added to meas/headroom.tcl (XD1, XD4, XB2,
XF2, XV1 and the new XL1), the headroom bench at ss_cold gave -0.047 V
at -40 C and AVDD 3.0 V, for XV1 (``signoff sim signoff/bontra.toml
headroom --corner ss_cold``, extracted array, bias of commit 2895898).
The three diodes under XV1 put ngate at 2.85 V there, and XV1, a copy
of a mid-scale slice on VBP, needs a Vdsat of about 0.3 V.

XV1 now has a mirror of its own, 40u/1u PMOS devices in weak inversion
fed by a 1 uA VBN sink (XL1), whose Vdsat is about 85 mV at -40 C. That
alone gave 0.050 V, so ngate was brought down as well. The follower and
its replica are four times wider at the same current density (160u/0.5u
and 40u/0.5u), which lowered ngate by 22 mV, and the X level device is
3u/5u instead of 2u/5u. That lowers X by 48 mV and ngate by 63 mV at ss,
-40 C, 3.0 V, since the switch replica above X then sees less body
effect. At ff, 105 C X drops by 59 mV, and the cell cascodes keep
0.152 V instead of 0.207 V. These sizes were chosen with an
operating-point deck of the bias and three cells over every crossing of
section 24, run by hand. XV1 now keeps 0.135 V at ss_cold, -40 C, 3.0 V
in the headroom bench. The extra branch adds 1 uA from AVDD.

24. Reference cascode and units across the resistor spread
==========================================================

VCN was the Vgs of a cascode replica on 184 kohm of rppd. XR1 and the 64
reference units share about 0.25 V at ff, 105 C, and the +-10 % sheet
spread moved 0.07 V between them, so XR1 kept 0.060 V at ff, 105 C,
3.0 V with wcs passives (section 15). The resistor is now a 1u/5u NMOS
whose gate is on VCN with that of the replica, so the pair acts as one
long diode and the lower device runs near triode. Its drop follows the
units' Vdsat with process, and the units' margin rises only about 20 mV
from -40 C to 105 C. With 4.5 um the units kept 0.094 V at ff, -40 C, and with
5.5 um XR1 kept 0.100 V at ff, 105 C.

An operating-point deck of the bias and one thermometer, the 8-unit and
the 1-unit cell (schematic, OUT 1.2 V, run by hand) was solved at every
crossing of tt, ss, ff, sf and fs transistors with typical, wcs and bcs
passives, -40, 27 and 105 C, and AVDD 3.0 and 3.6 V, 90 points. The
table below gives the least margin of each group over those points.

=============================  ===========  =========
Device                         Least        Before
=============================  ===========  =========
Reference cascode XR1          0.119 V      0.060 V
Reference units XR2            0.112 V
Units of the cells             0.116 V
Cell cascodes                  0.152 V
On switches                    0.205 V
Mid-scale reference XP1        0.136 V
VSWH level source XV1          0.135 V      -0.047 V
=============================  ===========  =========

The units now sit 0.11 V to 0.17 V above Vdsat instead of 0.12 V to
0.24 V. The table below gives the rows from single runs of ``signoff sim
signoff/bontra.toml BENCH --corner C`` on the extracted array at commit
f20acfb, and the power-up check (make powerup-tt, schematic). The supply
deck of that run gave 1.221 uA/V with the bias of 2895898 swapped in, so
the rise from the 1.04 uA/V of section 16 did not come with this bias.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - headroom, least margin (V)
     - 0.1
     - 0.116
     - 0.119
     - 0.112
   * - headroom_midscale, least margin (V)
     - 0.15
     - 0.220
     - 0.175
     - 0.175
   * - span, worst of AVDD 3.0 and 3.6 V, -40 and 105 C (%)
     - +-1.5
     - -0.070
     -
     -
   * - noise at 2.5 MHz, mid-code (pA/rtHz)
     - 4
     - 1.97
     -
     -
   * - supply, AVDD to OUT at 2.5 MHz (uA/V)
     - 10
     - 1.23
     -
     -
   * - settling after the 127 to 128 step (ns)
     - 40
     - 4.72
     -
     -
   * - OUT within 0.5 LSB after power-up (us)
     - 10
     - 3.62
     -
     -

The least headroom margin is now that of the reference units at -40 C in
every corner, and XR1 at ff_hot, 105 C (0.120 V).

25. Settling after the bias rework
==================================

The settling figure rose from 4.9 ns to 6.92 ns at tt when the bias
rework landed (section 16). The same bench was run on copies of the
settling deck of ``signoff sim signoff/bontra.toml settling --corner tt``
with blocks from older commits swapped in and more nodes saved, run by
hand with ngspice. The table below gives the settling time after the 128
to 127 step, the slower one, and the load current 2 ns after the clock
edge against its final value.

=======================  =====================  ========  =========
Array                    Bias and mid-scale     Settling  At 2 ns
=======================  =====================  ========  =========
schematic of 12c1506     e8e6855 (reworked)     4.92 ns   -160 nA
schematic of e8e6855     e8e6855 (reworked)     6.92 ns   -367 nA
same, three switches     e8e6855 (reworked)     4.92 ns   -161 nA
as in 12c1506
extracted, this commit   12c1506 (old)          4.56 ns   -150 nA
extracted, this commit   2895898 (reworked)     4.56 ns   -150 nA
extracted, this commit   this commit            4.72 ns   -148 nA
=======================  =====================  ========  =========

The bias is not the cause. With either array, the old and the reworked
bias gave the same load current within 2 nA, the same VSWH droop
(3.5 mV, back within 0.7 mV after 100 ns), a VCN kick of 1 to 2 mV that
has decayed to 0.3 mV after 20 ns, and no VBN kick above 0.01 mV. The X
nodes of the switched cells step by about 30 mV and stay there, since
the on switch then has IOUT on its drain instead of AVDD. The rise came
with the binary cells of the same landing (section 15), whose switches
in the 4-, 2- and 1-unit cells went from 0.5u/0.5u, 0.5u/1u and 0.5u/2u
to 1u/0.5u. With only those three switches put back, the schematic of
e8e6855 gave 4.92 ns again. After the major carry the load current then
starts more than twice as far from its final value and decays with the
same time constant, about 2.9 ns, close to the 2.5 ns of the output
load. From -367 nA at 2 ns that gives 7.1 ns to the 62.5 nA band, and
from -160 nA 4.7 ns, close to what the bench measured. The drawn array, whose IOUT
runs clear of the gate wires (section 19), settles in 4.56 ns with the
same switches. The new bias adds 0.16 ns there, at a slightly different
last exit from the band, and settles the 127 to 128 step in 1.65 ns
instead of 2.21 ns.

26. Transient benches at reltol 1e-4
====================================

The transient benches run at reltol 1e-3 with KLU (section 11). Both
transient rows were run once at tt with reltol 1e-4 on the first-cut
circuit (commit 12c1506, schematic, ``signoff sim signoff/bontra.toml
BENCH --corner tt`` on a copy whose transient fixture held reltol 1e-4),
against the same benches at 1e-3. The table below gives both.

=====================================  ============  ============
Figure                                 reltol 1e-3   reltol 1e-4
=====================================  ============  ============
settle_ns, step up and step down       3.90, 4.92    3.41, 4.13
vswh_droop_mv                          3.46          3.54
cancel open_loop_db                    31.9          31.77
cancel suppression_db                  46.7          46.68
=====================================  ============  ============

The settling times differ by 0.8 ns at most and the cancel figures by
0.15 dB, under the 1 ns and 1 dB that would call for the tighter
tolerance, so the transient benches keep 1e-3. The cancel run took 25.7
minutes at 1e-4 against about 11 at 1e-3. The 1e-3 cancel figures are
those of the first cut's CI rehearsal (commit 7c58cfe, whose circuit
files differ from 12c1506 in comments only).

27. Logic check stopped at sf, -40 C
====================================

At the crossing sf, -40 C, DVDD 1.08 V, AVDD 3.6 V the logic check
stopped at 16.38 us with a time step too small at the CLK node (gear,
default reltol). KLU and gear of order 2 stopped at the same point, and
reltol 1e-4 had not finished after 25 minutes. Trapezoidal integration
ran through with no mismatch. Trapezoidal integration had stopped at
ss_cold in the first cut, so neither method serves every corner. The
crossed-corner runs (``make crossed``) repeat a logic check that stops
once with the other method and say so in their line.

28. Input register took SEQ one edge early at ff, -40 C
=======================================================

At the crossing ff, -40 C, DVDD 1.32 V, AVDD 3.6 V the logic check found
19 mismatches, all at one sample: the input register took SEQ on the
same rising edge that raised the synchronised TE, one clock early. The
mux output follows that edge by 0.35 ns (clock to Q of the second
synchroniser flop, the buffer and the mux), which is the register's
hold margin on that path. A deck of the logic alone at the same corner
with steps of 0.01 ns or 6 ns, and the same logic check stopped at
12.9 us (which caps its steps at 6 ns), all kept the register on D at
that edge. The 50 ns step cap of the 25.7 us transient let the solver
step across the race. The logic check now caps its steps at 5 ns.

29. DNL of the drawn array alone above 0.5 LSB in one sample
============================================================

The array bench of the drawn array (signoff/array.toml, extracted array
with the bias block, 10 samples, OUT 1.2 V and 2.1 V) gave a worst DNL of
0.512 LSB at ss_cold, 0.470 at tt and 0.416 at ff_hot, all in sample 2,
against the 0.5 LSB limit (CI rehearsal of commit fa56dc9). In that
sample thermometer cell 11 carries 1.9 % less than the mean cell and the
four binary cells together 1.5 % more than 15/16 of it, so the step from
code 175 to 176 is 0.49 LSB short. The other 57 runs stayed below 0.45
LSB.

The spread of the cells comes from the unit source alone. Over the 150
thermometer cells of the ten samples, each taken against its own
sample's mean, a cell's sigma is 0.58 % at tt, 0.62 % at ss_cold and
0.51 % at ff_hot, which is a unit sigma of 2.3 %, 2.5 % and 2.05 %
against the 2 % budget (section 2 chose one 1u/10u device,
the longest the kit models). The DNL at a carry into a thermometer cell
then has a sigma of about 0.14 LSB at ss_cold, so 0.5 LSB lies 3.6 sigma
out, and one of 150 carries at a corner reaching it is no surprise. The
mean of each cell over the ten samples lies within 0.42 % of the mean,
as a random spread gives, so no gradient or layout effect shows.

The row stays open in signoff/pending. A unit of lower sigma needs more
gate area at the same gm/I, which the kit gives only as two devices in
series (section 2: about 1 % at gm/I near 5 /V). That costs a node a unit
in every DC sweep and a strap between the two devices in the layout.

This was the first attempt. Section 36 gives the second, which meets the
row.

30. Crossed corners
===================

Each block's shortest bench was run once at twelve crossings of process,
passives, supply and temperature that the specification's ranges allow,
outside CI, with ``make crossed`` (sim/crossed.tcl, which writes one line
for each block and crossing into build/crossed/CROSSING/BLOCK/line.txt).
The runs wrap the project's benches with the kit's corner libraries and
use the extracted array. The blocks and their benches are: bias, the
supply bench; array, the span bench; mid-scale source, the headroom bench
at OUT 1.2 V and 2.1 V (mid-scale margin and the least margin of the
other stacks); driver, the settling bench; logic, the logic check in its
two runs (section 35); test mux, the test-pin bench. The hold-margin
transient (benches/hold.sp, meas/hold.tcl) runs at the fastest crossing,
ff, -40 C, DVDD 1.32 V, AVDD 3.6 V. Every figure below is from such a run
with the series units of section 36 and the benches of commit 139b04a,
so the supply and headroom benches set their codes (section 41) and the
test-pin bench takes its half-step anchors (section 42). The logic
figures are from the runs on commit f07d49f, since neither the logic nor
its bench has changed since. The table below, made from
build/crossed/table.txt, gives the worst of each figure.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner
     - Supply (uA/V)
     - Span (%)
     - Headroom mid-scale / stacks (V)
     - Settling (ns) / gate crossing (V)
     - Logic mismatches
     - Test-pin INL difference (LSB)
   * - ss_hot_3v0
     - ss, wcs, 3.0 V, 105 C, 1.08 V
     - 1.11
     - -0.0842
     - 0.259 / 0.129
     - 3.28 / 1.57
     - 0
     - 0.00154
   * - ss_cold_3v6
     - ss, wcs, 3.6 V, -40 C, 1.08 V
     - 1.1
     - -0.088
     - 0.322 / 0.115
     - 6.81 / 1.16
     - 0
     - 0.00117
   * - ff_hot_3v0
     - ff, bcs, 3.0 V, 105 C, 1.32 V
     - 1.11
     - -0.0702
     - 0.17 / 0.106
     - 4.61 / 1.36
     - 0
     - 0.00077
   * - ff_cold_3v6
     - ff, bcs, 3.6 V, -40 C, 1.32 V
     - 1.1
     - -0.0733
     - 0.233 / 0.107
     - 5.83 / 1.43
     - 0
     - 0.00135
   * - sf_cold_3v6
     - sf, typ, 3.6 V, -40 C, 1.08 V
     - 1.08
     - -0.0843
     - 0.279 / 0.113
     - 5.77 / 1.19
     - 0 (trap)
     - 0.00094
   * - fs_cold_3v6
     - fs, typ, 3.6 V, -40 C, 1.08 V
     - 1.12
     - -0.0772
     - 0.277 / 0.109
     - 6.35 / 1.32
     - 0
     - 0.00082
   * - sf_hot_3v0
     - sf, typ, 3.0 V, 105 C, 1.32 V
     - 1.08
     - -0.0807
     - 0.216 / 0.126
     - 4.13 / 1.57
     - 0
     - 0.0004
   * - fs_hot_3v0
     - fs, typ, 3.0 V, 105 C, 1.32 V
     - 1.14
     - -0.0738
     - 0.213 / 0.12
     - 4.2 / 1.41
     - 0
     - 0.00242
   * - ss_rc_bcs
     - ss, bcs, 3.0 V, -40 C, 1.08 V
     - 1.14
     - -0.0879
     - 0.226 / 0.114
     - 5.3 / 1.66
     - 0 (trap)
     - 0.00402
   * - ff_rc_wcs
     - ff, wcs, 3.6 V, 105 C, 1.32 V
     - 1.08
     - -0.07
     - 0.267 / 0.105
     - 5.88 / 1.33
     - 0
     - 0.00022
   * - tt_rc_bcs
     - tt, bcs, 3.3 V, 27 C, 1.2 V
     - 1.11
     - -0.0809
     - 0.2 / 0.114
     - 6.06 / 1.55
     - 0
     - 0.00177
   * - tt_rc_wcs
     - tt, wcs, 3.3 V, 27 C, 1.2 V
     - 1.11
     - -0.0812
     - 0.295 / 0.114
     - 6.05 / 1.56
     - 0
     - 0.00206

The hold-margin transient at ff_cold_3v6 gave the first latch input
change 0.20 ns after the rising CLK edge, and no latch output moved while
CLK was high. Every row was met at every crossing, the test mux included,
and the least headroom margin of the stacks, 0.105 V at ff_rc_wcs, is
the thinnest. The logic check at sf_cold_3v6 and ss_rc_bcs ran its first
run with trapezoidal integration after gear stopped (section 27).

The corner libraries at the crossings pair sf and fs transistors with the
typical diode models, since the kit has no sf or fs diode corner.

31. Power-up transient stopped at IREF
======================================

With the array simulated from its extracted layout and the bias of
section 24, the power-up check at ss_cold stopped with a time step too
small at the IREF node at 0.32 us (CI rehearsal of commit 4b1dca6). Two
changes were each run once at ss_cold and ff_hot (plain ngspice on the
power-up deck): gear integration stopped at ss_cold at 0.32 us again,
and IREF ramped up with AVDD over 400 ns got ss_cold to 11.7 us, where it
stopped in the same way while TE toggled, and passed at ff_hot (OUT
within 0.5 LSB 5.12 us after the supplies). With the ramp the tt run then
stopped at 12.2 us (CI rehearsal of commit 8f3ace0), although with 8 uA
from time zero it had passed at tt (3.67 us, CI rehearsal of commit
4b1dca6), so the deck keeps the constant reference. With it, make
powerup-tt and make powerup-ff_hot gave OUT within 0.5 LSB 3.67 us and
3.17 us after the supplies, with no fault (extracted array, the present
design). Before it stopped,
the ss_cold run with the ramp had OUT within 0.5 LSB 6.42 us after the
supplies, and its VCN had settled at 1.149 V, below the window of the
bias rework, which now follows the present bias. The ss_cold run stays
open in signoff/pending, and make test checks power-up at the other
corners. Section 34 gives the cause, and with its fix make test checks
power-up at all three corners again.

32. CI time by bench
====================

The table below gives the run-minutes of each bench in the CI rehearsal
of commit 73f0bde on 8 cores (the sum over its runs of the time from a
run's deck to its last output file, from the run folders). Each run is
one single-threaded ngspice process and the machine ran eight to twelve
of them at once, so a run-minute is more than a CPU minute. The
whole rehearsal took 22.2 minutes of wall time and 122.5 minutes of CPU
time, as `.ci/run` printed.

=============================  =====  ============  ============
Bench                          Runs   Run-minutes   Longest run
=============================  =====  ============  ============
linearity (20-step sweep)      60     35.6          2.3
array (drawn array alone)      60     21.2          0.7
testpin                        3      14.7          5.8
cancel (two transients)        3      41.1          14.4
power                          1      7.5           7.5
settling                       3      6.2           2.2
headroom                       24     6.3           0.4
span                           12     2.1           0.2
noise, supply                  6      0.8           0.2
logic check (make test)        2      17.2          8.7
=============================  =====  ============  ============

The power-up runs at tt and ff_hot ran beside them in make test. The
CPU time is within the budget of 180 minutes, and the wall time within
30 minutes. The cancel runs are the longest, 14.4 minutes at most
against the 15-minute ceiling of a run, and the linearity and test-pin
runs fell from 68 run-minutes and from 23 to over 60 minutes a run in
the rehearsal of commit cd2744a once the DC sweeps stopped restarting at
driver flips (section 42).

33. Test-pin sweep stopped at IREF
==================================

In the CI rehearsal of commit 8f3ace0 the test-pin bench at tt stopped
on its test-mode sweep at the half step to code 24: dynamic and true gmin
stepping, source stepping and the transient operating point all failed,
with a time step too small at the IREF node. The run gives no figure, so
the testpin row, met in every earlier run, fails the sign-off there. The
same bench stopped the same way at the crossing tt_rc_bcs (section 30),
at the half step to code 3. At ss_cold and ff_hot it ran through (0.0038
and 0.0006 LSB), with 78 and 91 gmin fallbacks against one in section 12.
Both the extracted array and the bias of sections 23 and 24 entered after
the last run of this bench that converged everywhere, and which of them
makes the IREF node hard to solve at a clamped half step has not been run
apart. Section 34 gives the cause, which was neither of them, and the
fix.

34. Cascoded diodes and the solver's pivot threshold
====================================================

The stops of sections 31 and 33 were run down on short decks cut from the
test-pin bench at tt (extracted array, plain ngspice, one thread each).
A test-mode sweep from index 20 to 26 stopped at the half step 21.5 with
a time step too small at IREF after 3.5 minutes, as the CI run had at
23.5. The diagnosis below replaced blocks with ideal parts in those
decks only.

- The failing step failed at reltol 1e-4 and 1e-6 and passed at 1e-3.
- With every driver replaced by an ideal gate drive, a code step still
  failed in test mode and passed in normal mode. It passed without the
  mid-scale source, and with the mid-scale slices' gate on a fixed source
  at VBP's own value.
- Ideal resistors in place of both bias filters and the rppd of the VCP
  replica changed nothing, and neither did removing XR4.

VBP is filtered from PREF, the cascoded PMOS diode of the reference, and
IREF is the same structure on the NMOS side. Each node's own conductance
is only a cascode's gds, while the diode's gm reaches it through the loop.
Its pivot is small beside its neighbours', and at the default relative
pivot threshold (1e-3) the factors lost enough precision that IOUT, which
sees 15 kohm in test mode, could not settle within reltol 1e-4. With
``pivrel=0.1`` the reduced deck converged at once, and the sweep from 20
to 26 ran through, with a transient operating point only at three driver
flips. The power-up check at ss_cold, which had stopped at 0.32 us, ran
to its end with KLU and ``pivrel=0.1`` in 4.4 minutes (sparse solver 9.8
minutes) and put OUT within 0.5 LSB 4.37 us after the supplies, with no
fault (``make powerup-ss_cold``, extracted array).

The ngspice options of signoff/bontra.toml, of the crossed-corner runs
and of the power-up deck now hold ``pivrel=0.1``. Two linearity runs at tt
(samples 1 and 2, OUT 1.2 V, ``signoff sim ... linearity``) gave the same
figures with and without it (DNL 0.24338, INL 0.50298, end codes 1.3958
LSB), in about the same time.

When a step falls back to the transient operating point, ngspice ramps
the sources to just under their values, so a half step is solved with
the previous code. Only whole steps are written, and there the code is
unchanged by the ramp.


35. Logic check in two runs
===========================

The logic check of section 28 took 21.1 minutes in the CI rehearsal of
commit 8f3ace0, past the 15 minutes allowed for one run. It now runs as
two transients of benches/logic_codes.sp, selected by a one-line
logic_run.inc that the Makefile writes. Run 1 is the former stimulus cut
at 13.0 us, with codes 0 to 255 through D, the rise of TE and four codes
through SEQ. Run 2 raises TE at 77 ns, takes all 256 codes through SEQ,
drops TE 25 ns before a CLK edge and ends at 13.2 us after four codes
through D. Both keep the 5 ns step cap. meas/logic_codes.tcl checks each
record in full and asks, over the two, for 256 codes on each path, a rise
and a clear of tes and a change of path each way. With ``make -j2
logic-check`` at tt (schematic, beside other jobs on the shared machine)
run 1 took 4.6 and run 2 4.75 minutes of wall time, and the check gave
524 cycles, 256 codes through D, 256 through SEQ and no mismatch.

36. Unit source as two devices in series
========================================

The unit source is now two sg13_hv_nmos devices of 2u/10u in series, the
lower one in triode about 47 mV up. The pair keeps the W/L of the former
1u/10u device with four times its gate area, so VBN stays where it was.
In a deck of 300 copies of each unit with the kit's mismatch libraries,
run by hand, the unit's sigma fell from 2.13 % to 1.20 % at tt, from
2.31 % to 1.31 % at ss, -40 C and from 1.90 % to 1.06 % at ff, 105 C. The
pair needs about 14 mV more drain voltage than one device. Every sink on VBN in
the bias is built the same way, so it keeps its ratio to the unit, and
XRN became 5.2 um long to split the smaller margin at ff, 105 C between
XR1 and the reference units. The layout draws the two devices of a unit
stacked, with a Metal1 strap between their mid pads, which takes the
array from 14,400 to 27,359 um2. The headroom bench leaves out the lower
device of each unit, which runs in triode by design. The unit gates add
about 54 pF on VBN, which moves the corner of the 15 kohm filter from
about 575 to 182 kHz (AC deck run by hand), and XRF1 keeps its value.

``signoff run signoff/array.toml`` then passed, with array_dnl at 0.248,
0.273 and 0.218 LSB at tt, ss_cold and ff_hot (extracted array, ten
samples at both output levels), against 0.470, 0.512 and 0.416 with the
single device. At tt the linearity bench gave a DNL of at most 0.199 LSB
and an INL of at most 0.273 LSB over its 20 runs (``signoff sim ...
linearity --corner tt``).

The 510 mid nodes cost the DC benches. With the sparse solver the
operating points at -40 C took about ten times as long, and two
linearity runs at ss_cold passed their 10 minutes. With KLU (section 34
and dc_fixture.inc) two linearity runs at ss_cold took 58 and 64 s and
had no transient operating point. The array bench uses KLU as well.

37. Transient operating points spoiled whole steps
==================================================

With the series units the test-pin bench at tt gave an INL difference of
0.137 LSB and a summation bound of 0.135 LSB, against 0.007 LSB before
(``signoff sim ... testpin --corner tt``, extracted array). The errors
sat at seven isolated codes (69, 86, 118, 122, 136, 138 and 146), and
the normal-mode walk, which took whole steps without clamps, had fallen
through to the transient operating point seven times. That fallback
ramps the sources from zero over a short time, and a point that it
returns need not have settled to the DC solution. The normal-mode walk
now takes clamped half steps as the test-mode sweep does, so a driver
flips only on a half step, which is never written, and every sweep of
the bench runs at reltol 1e-6.

38. Power-up at ss_cold stopped again with the series units
===========================================================

With the series units the power-up check at ss_cold stopped again at
0.32 us with a time step too small at IREF, in the CI rehearsal of
commit f07d49f, so the pivot threshold of section 34 had carried the
single-unit design through it without removing the cause. Plain runs of
the same deck at ss_cold stopped at the same time with pivrel 1 and with
gear integration (at 0.39 us). The stop falls where the start-up node SU
collapses as VCN comes up, and SU has no DC path of its own. The run at
tt passed in the same rehearsal (OUT within 0.5 LSB 3.87 us after the
supplies). The ss_cold run is open again in signoff/pending, and make
test checks power-up at tt and ff_hot.

39. First points from the transient fallback
============================================

In the CI rehearsal of commit 628c6cc three of the twenty linearity runs
at tt gave a DNL of 0.947 and 0.687 LSB or no figure. In each, the first
operating point of the sweep (all cells off) had failed Newton, gmin and
source stepping and came from the transient fallback of section 37,
which left it 0.20 to 0.26 LSB off the same sample at the other output
level. Every cell current is taken against that point. The linearity and
test-pin sweeps now start with a clamped half step, so that the first
written point is solved by Newton from there. The ten linearity runs at
tt and OUT 1.2 V then gave a DNL of at most 0.199 LSB, an INL of at most
0.273 LSB and end codes within 1.19 LSB, and sample 9 gave 0.142 LSB
against 0.947, although its first operating point still took the
fallback (``signoff sim ... linearity --corner tt --samples 10 --at
vout=1.2``, commit 628c6cc with the change, extracted array).

40. Node shunt in the DC benches
================================

In the same rehearsal the headroom operating point at ss_cold, AVDD
3.6 V, -40 C and OUT 1.2 V failed Newton, gmin and source stepping, and
its transient fallback stopped with a time step too small at IREF, so the
run gave no figure. In plain runs of that deck KLU alone stopped the same
way, while KLU or the sparse solver with 1e13 ohm from every node to
ground (``.option rshunt=1e13``, 0.1 pA at 1 V) converged in 10 to 12 s
without any fallback. dc_fixture.inc now sets both, and the headroom bench
at ss_cold then gave all eight figures (least margin 0.1141 V, mid-scale
0.1809 V, ``signoff sim signoff/bontra.toml headroom --corner ss_cold``).
With the shunt the ten linearity runs at tt and OUT 1.2 V gave a DNL of
at most 0.199 LSB, an INL of at most 0.273 LSB and end codes within
1.193 LSB (``signoff sim ... linearity --corner tt --samples 10 --at
vout=1.2``). Sample 8 fell back to the transient operating point twice
inside its sweep and gave a DNL of 0.139 LSB against 0.127 without the
shunt, so a fallback inside a sweep can still move a figure by about
0.01 LSB.

The same rehearsal showed that ngspice's KLU has no noise analysis: the
noise bench stopped with "operation not supported" at every corner. The
noise deck now selects the sparse solver again after dc_fixture.inc, and
gave 1.99, 1.83 and 2.12 pA/rtHz at tt, ss_cold and ff_hot (``signoff sim
signoff/bontra.toml noise``, extracted array).

41. Headroom and supply benches at code 0
=========================================

The headroom and supply decks drove node code but never included
dc_codes.inc, so no latch input followed it. Their code 255 and mid-code
points were code 0, and in the CI rehearsal of commit cd2744a the two
headroom tables of every run folder were identical. Both decks now
include dc_codes.inc, and the tables differ. The least margins did not
move, because the binding devices do not depend on the code: 0.1102 V
at tt (-40 C, 3.0 V, OUT 1.2 V), 0.1141 V at ss_cold and 0.1053 V at
ff_hot, with the mid-scale source at 0.214, 0.1809 and 0.169 V
(``signoff sim signoff/bontra.toml headroom --corner X``, commit
73f0bde, extracted array). The AVDD to OUT transconductance at mid-code
is 1.109, 1.142 and 1.077 uA/V at tt, ss_cold and ff_hot, against 1.27,
1.31 and 1.24 uA/V at code 0 before (``signoff sim ... supply``, same
commit).

42. Half-step anchors in the DC sweeps
======================================

The CI run of commit cd2744a failed because the test-pin run at ss_cold
had not finished after its 60-minute time-out. In that rehearsal the
test-pin runs took 23 to over 60 minutes and the 60 linearity runs 68
run-minutes. A linearity run at ff_hot took 7471 Newton iterations for
its 40 points: every driver flip failed Newton and the sweep restarted
dynamic gmin stepping from the start, about 400 iterations at 5 ms each.
An iteration limit of 100 changed nothing and one of 300 doubled the
iterations. Most flips still restarted with ideal drivers, the schematic
array, single-device units, ideal filter resistors or an ideal VSWH, so
no one block was the cause. In test mode
the same restarts went on to source stepping and the transient fallback.

The DC sweeps now hold more than OUT on their half steps, each through
1 ohm: IOUT at the output level, the level shifter of every driver at
the state that its input calls for, X of every cell at its value from
an operating point taken first, and in test mode TP (which had 100 ohm).
The whole step frees them, so no written point carries a clamp. The
latch inputs of the code walk also take the code straight from the index
(``code_now()``), one Newton step sooner than through node code. These
changes gave the following figures.

- The ff_hot linearity run (sample 1, OUT 1.2 V, the deck of the CI
  rehearsal of commit e20ebc6) took 1964 iterations with two restarts
  inside the sweep, against 7471 with twenty, and every cell current
  agreed with the old sweep within 3e-7 LSB.
- 64 test-mode points at ss_cold took 2392 iterations with no restart,
  where the old deck fell back to the transient operating point twice.
- A test-pin run took 3.8, 4.0 and 2.4 minutes at tt, ss_cold and
  ff_hot, and gave an INL delta of 0.00192, 0.00392 and 0.00021 LSB and
  a sum error of 3e-5 to 4e-5 LSB (``signoff sim signoff/bontra.toml
  testpin --corner X``, commit 73f0bde, extracted array).

The rehearsal of cd2744a gave an INL delta of 0.01469 LSB at tt. Its
test-mode table differs from the new one only at two codes, by up to
0.014 TP LSB at code 242, where its sweep had fallen back, and its
normal-mode table agrees within 5.4e-7 LSB. The twenty linearity runs at
tt gave a DNL of at most 0.1994 LSB, an INL of at most 0.2727 LSB and
end codes within 1.193 LSB, as in section 40 (``signoff sim ...
linearity --corner tt --samples 10``). At ss_cold and OUT 1.2 V nine of
ten samples matched the rehearsal within 1e-5 LSB. Sample 4 gave a DNL
of 0.1916 LSB against 0.2530: in the rehearsal its sweep had fallen back
to the transient operating point, and cells 15 to 18 came out 0.02 LSB
apart from the new run, which had no restart.

43. Power-up at ss_cold with a time-step cap
============================================

Plain runs of the power-up deck at ss_cold (commit 73f0bde, extracted
array) still stopped on a time step too small: with the sparse solver at
0.3186 us (IREF), with 1e13 ohm from every node to ground at 0.3186 us
(CLK), with the edges of a marker source every 1 ns up to 1 us at
0.3185 us (IREF), and with a 4 ns cap on the time step at 0.393 us
(IREF). A 2 ns cap on the whole run carried it through. OUT came within
0.5 LSB of its final 8.333 uA 6.22 us after the supplies, within the
10 us of the plan, with no fault (``make powerup-ss_cold``, 9.1 minutes
beside six other runs). The make target now writes the cap into the run
folder, 2 ns at ss_cold and the transient's default of 10 ns at tt and
ff_hot, and make test checks power-up at all three corners again. The
operating point at time zero still warns of a singular matrix at the
start-up node SU, which has no DC path while the supplies are at zero,
so the cap carries the run past the event of section 38 without
removing its cause. It is the third attempt recorded for that run, after
sections 31 and 38.

44. Thermometer cells switched outer first
==========================================

The thermometer cells were numbered by column pair. Cells 1 to 4 had the
outer pair (columns 1 and 4 and their images), 5 to 8 the middle pair
(columns 2 and 5), 9 to 12 the inner pair (columns 3 and 6) and 13 to 15
the centre columns 7 and 8, so their units lay at a mean x^2 of 5255,
3757, 2503 and 169 um2 from the centre line. The decoder turns the cells
on in number order.

Each cell has its centroid at the centre, so a linear gradient cancels
within every cell. A gradient that is even about the centre, such as
x^2, y^2 or r^2, does not cancel. It moves each cell's current by the
cell's mean square distance, and with the outer cells switched first
those errors added in one direction up to mid-scale. A Vt offset rising
with x^2 to 1 mV at the outer columns gave an INL of 0.257 LSB at code
128 on the extracted array.

The table of the layout script was relabelled. Each thermometer cell
keeps a set of places of the old table under a new number, the binary
cells stay where they were, and the tracks and buses follow the labels,
since the script draws them from the table. New cell k has the places
of old cell k in the order 6, 11, 3, 14, 5, 12, 4, 13, 8, 9, 1, 15, 2,
10, 7. Cells 1 to 12 now take the middle, inner, outer and centre pairs
in turn, and cells 13 to 15 the outer, inner and middle pairs.

The order was chosen with meas/placement.tcl, which reads the table out
of layout/bontra_array.tcl, puts each unit on the drawn grid and sums the
cells' currents under a given Vt gradient. A search over orders looked
for the least INL under x^2 and y^2 gradients of 1 mV at the outer column
and the outer row, and an r^2 gradient of 1 mV at 100 um. Codes 1 to 15
turn on only the binary cells in the centre, and their share of the INL
is the same for every order, 0.052 LSB under x^2 and y^2 and 0.049 LSB
under r^2. The chosen order stays within 0.003 LSB of that share. An order
that alternates the outer and inner pairs by columns alone (9, 6, 10, 5,
11, 7, 12, 8, 1, 13, 2, 14, 3, 15, 4) gave 0.079 LSB under x^2 but 0.117
LSB under y^2 in the procedures, more than the old numbering. The DNL under a gradient does
not depend on the order, because every carry steps one thermometer cell
against the same binary cells.

The procedures take a unit's current change as gm/I times its Vt offset,
with the gm/I of 9.72 /V that a 1 mV offset on every unit gate gave on
the extracted array at tt (full scale 31.849 uA against 31.540 uA). The
figure of about 5 /V in section 2 belongs to the earlier unit of two
1u/10u devices. The extracted figures come from the array bench's deck of
a run of ``signoff run signoff/array.toml`` at tt and OUT 1.2 V, with the
kit's typical models in place of the mismatch libraries, and with the two
gates of each unit held at VBN less its place's offset by a source of
their own. These runs were made by hand with ngspice on the extracted
arrays of commits 1c0c8b9 and 2cf5554, and meas/array.tcl gave the
figures in the table below.

=============================  ===========  ====================  ====================
Gradient, 1 mV at              Run          Old DNL / INL (LSB)   New DNL / INL (LSB)
=============================  ===========  ====================  ====================
none                           extracted    0.0046 / 0.0043       0.0046 / 0.0043
x^2, outer column (87.75 um)   procedures   0.099 / 0.255         0.099 / 0.055
x^2, outer column (87.75 um)   extracted    0.104 / 0.257         0.104 / 0.057
y^2, outer row (41.70 um)      procedures   0.084 / 0.099         0.084 / 0.054
y^2, outer row (41.70 um)      extracted    0.088 / 0.100         0.088 / 0.056
r^2, 100 um                    procedures   0.089 / 0.196         0.089 / 0.049
r^2, 100 um                    extracted    0.094 / 0.199         0.094 / 0.054
=============================  ===========  ====================  ====================

``signoff run signoff/array.toml -j 2`` passed at commits 1c0c8b9 and
2cf5554, with no DRC violation and 567 devices and 43 ports matched by
LVS. The planted layout fault no longer applied to the new table and was
written again as the same slip, one unit of cell 1 entered as a 2, which
LVS catches. The table below gives the worst array_dnl of each corner
(extracted array, ten samples at OUT 1.2 V and 2.1 V).

=========  ==============  ==============
Corner     Commit 1c0c8b9  Commit 2cf5554
=========  ==============  ==============
tt         0.2481          0.2479
ss_cold    0.2728          0.2726
ff_hot     0.2177          0.2176
=========  ==============  ==============

The runs took 6 min 51 s and 5 min 44 s on a shared machine, and the
wiring capacitance of all nets went from 3,175 to 3,137 fF. The DNL moved
by less than 0.0003 LSB, as expected when each sample keeps its unit
errors and only the order of the carries changes. The INL of the same
samples, which the row does not judge, rose from 0.204, 0.223 and 0.179
LSB to 0.237, 0.260 and 0.207 LSB at tt, ss_cold and ff_hot, since the
same random errors now add up in another order.

tests/test_placement.tcl checks the committed table. Every thermometer
cell has 16 units, four in each quadrant, its centroid at the centre and
an image of itself about both axes, and b3, b2 and b1 are point-symmetric.
The INL under the three gradients above is bounded at 0.08 LSB, which the
old table (tests/cases/placement_outer_first.txt) misses, and the DNL at
0.11 LSB, which both tables meet. Trading the units of cells 11 and 8 in
columns 1 and 7 of the top core row leaves four units of each cell in
every quadrant, and LVS still matched that layout (``signoff run
signoff/array.toml --only lvs``), but it moves both centroids by 4.4 um,
and the test rejects it (tests/cases/placement_swapped.txt).

45. Model settling as one exponential
=====================================

The model bench first fitted its delay and time constant so that one
exponential matched both the half-way time and the charge delay of the
transistors' step from code 64 to 192 and back (``signoff sim
signoff/bontra.toml model --corner tt``, extracted array). At tt the
half-way time was 0.86 ns and the charge delay 1.33 ns, and the fit gave
a delay of -0.41 ns, which the bench refused. The current at OUT is no
single exponential: the switches cross within a nanosecond, a spike of
the switch charge goes the other way for half a nanosecond, and a tail of
about 3 % decays with some 3 ns. The model's delay is now the half-way
time and its time constant the charge delay beyond it (0.73 and 0.51 ns
at tt), so every step moves the transistors' charge into the window that
follows, which is what the charge amplifier samples. The model's own
half-way time is then late by 0.35 ns, and its settling to 0.5 LSB is
faster than the transistors' tail, so the model is not used for the
settling row.

46. Icarus and string parameters
================================

Icarus Verilog 13 stops with "Unable to bind variable" when a parameter
declared as ``parameter string`` is passed down to an instance, in a
three-line case as in the model's testbenches. The model and its
testbenches declare the parameter file's name as an untyped parameter,
which Icarus takes as a string literal and which ``iverilog -P`` sets;
the sequencer bench passes it through the macro ``BONTRA_PARAMS``.

47. OUT sources 75 uA when IREF comes late
==========================================

With IREF applied 2 us after the supplies (``make mode-iref_late``, tt,
extracted array), OUT stays near zero until VBN is up, then sources up to
75 uA from 5 to 8 us and is back within 0.5 LSB of its final value 7.9 us
after IREF. The bias lines of the same run, recorded by a second run of
the deck, show the cause. While IREF is absent VCN stays below 0.2 V, so
the start-up node SU, which AVDD's ramp coupled up, keeps XSU1 on, and
XSU1 holds VBP at VSS. The mid-scale slices then have their full Vsg, and
only the cascode, whose gate VCP sits at 2.9 V, keeps them off. Once VBN
is up, VCP falls from 2.9 V to 2.2 V between 4.5 and 7 us, while VBP,
released only when VCN turns SU off, charges through its 15 kohm filter
from VSS and passes 0.8 V at 6.5 us. For those microseconds the slices
source several times their 16 uA. With IREF present from the start (``make
powerup``) VBP and VCP come up together, and OUT settles within 3.9 us at
tt. The datasheet therefore asks for IREF with the supplies. Nothing in
the specification limits the current at OUT while the IP starts, so the
circuit was left as it is.

48. Flow under make's jobserver
===============================

In the first CI rehearsal with the flow bench (clean clone of commit
3fb023c), the flow stopped at once with "No rule to make target
2_1_floorplan.sdc", while ``signoff sim signoff/bontra.toml flow`` run
by hand had passed. make test starts the sign-off under ``make -j4``, and
the flow's own make inherited the jobserver through MAKEFLAGS and ran
rules in parallel that its Makefile orders only in sequence. flow/run.tcl
now clears MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEFILES before it calls the
flow, and the same script under ``make -j4`` finished in 2.1 minutes with
a setup slack of 0.50 ns, a hold slack of 0.19 ns and no violation.

49. Test-mode transient stopped on short time steps
===================================================

The test-mode transient of the whole IP with the routed sequencer (``make
testmode``, tt, extracted array, D = 31, run to 9.1 us) stopped on a time
step too small four times. At a rising clock edge it stopped at 8.02 us
with trtol 7 and without pivrel 0.1, and near 2 us twice with trtol 20.
With pivrel 0.1, trtol at its default and a 12.5 ns step cap it ran
through on the array numbered as before section 44 (31.9 minutes on a
shared machine, commit 249e11d, the record that datasheet section 6.1
gives). On the renumbered array, at commit 71cd19d, the same deck stopped
at IREF at 8.87 us, after three of the four codes that the measurement
needs, as the power-up deck did at ss_cold in section 43. The deck now
caps the step at 2 ns, as the power-up deck does there.

50. CI time with the model, the sequencer and the flow
======================================================

The table below gives the run-minutes of each bench in the CI rehearsal
of commit 71cd19d on 8 cores, counted as in section 32. A test-mode
transient ran beside it on the same machine. The whole rehearsal took
35.1 minutes of wall time and 172.6 minutes of CPU time, as `.ci/run`
printed, against the plan's aim of 30 minutes and its budget of 180 CPU
minutes.

=============================  =====  ============  ============
Bench                          Runs   Run-minutes   Longest run
=============================  =====  ============  ============
linearity (20-step sweep)      60     51.0          2.9
array (drawn array alone)      60     30.5          1.0
testpin                        3      14.2          5.9
cancel (two transients)        3      44.5          16.1
model                          3      22.2          8.1
model fault (mid-scale)        3      16.4          5.9
power                          1      9.3           9.3
settling                       3      7.5           2.7
headroom                       24     5.9           1.0
span and its fault             24     5.2           0.3
flow                           1      3.0           3.0
seq and its fault              2      0.7           0.4
noise, supply                  6      0.9           0.2
=============================  =====  ============  ============

With nine to twelve processes on eight cores every run took longer than
in the rehearsal of 73f0bde, and one cancel run took 16.1 minutes, over
the plan's ceiling of 15 minutes for a run, though within the bench's
40-minute time-out. The faults ran after the rows and took 633 s of wall
time, as signoff printed, most of it the mid-scale fault's three model
runs. No CI run on 2 cores has been made; by the CPU time it would take
about 90 minutes there.

51. Where a whole-IP transient spends its time
==============================================

A clean-clone CI run of commit d54a2db took 213.5 CPU minutes, and its
cancel runs 15.8 to 18.9 minutes each, so the cost of one transient of
the whole IP was measured before any bench was cut. Scratch copies of
the power bench's deck as signoff wrote it (commit d54a2db, tt,
extracted array) were run for 1 us of the cancel code sequence, with
one thread and ngspice's ``rusage all``, while four to six other runs
shared the machine. The table below gives the figures of each copy.

==========================================  =====  =====  ==========  ======  ==========  ============
Copy                                        Total  OP     Transient   Points  Iterations  ms/iteration
==========================================  =====  =====  ==========  ======  ==========  ============
as signoff wrote it                         111.5  41.0   70.5        1989    8432        8.4
logic replaced by ideal decoder lines       33.8   1.6    32.2        1783    5424        5.9
schematic array in place of the extracted   72.1   4.5    67.6        2075    8712        7.8
extracted array less its 138 dummies        105.7  40.8   64.9        1989    8432        7.7
code 128 first, four steps in 650 ns        35.4   4.4    31.0        935     3368        9.2
==========================================  =====  =====  ==========  ======  ==========  ============

Times are in seconds. Three causes follow from it.

- The operating point at the first clutter code (165) failed dynamic
  and true gmin stepping and source stepping with the extracted array,
  and fell through to the transient fallback, which took 41 s a run. At
  mid-scale, or with the schematic array, dynamic gmin stepping finds it
  in about 4 s. Nodesets on the register's slave latches did not help.
- The standard-cell logic costs more than half of the transient (70.5
  against 32.2 s), since each point takes 4.2 Newton iterations with it
  and 3.0 without, and every iteration evaluates about 600 more
  devices. The logic stays in every whole-IP bench, because the rows
  judge the whole IP.
- A transient costs about 37 s per simulated microsecond of clocking and
  1.7 s per code change (from the first and last rows). The dummies and
  the extracted capacitances cost under 10 %.

With four other runs on the machine the whole power run took 3.75
minutes, where the CI run had taken 9.3 to 11.7. The review's figure of
about 4 CPU minutes per simulated microsecond was taken on a machine
that ran 11 to 17 processes on 8 cores. The CPU time of one run did not grow with the
load in a test of six copies of the last deck at once (39.7 s each
against 38.2 s alone), but the wall time did (60 to 67 s), so the wall
time of the CI run follows the number of processes.

52. Cancel row in one transient
===============================

The cancel bench ran two transients of 2.5 us a corner: open-loop codes,
then each code corrected by its own measured residual. It now finds the
codes of a converged per-sample loop from this corner's DC transfer and
its measured charge delay, and runs one transient of them.

- The DC transfer is the sum of the cell currents from the linearity
  bench's own 20-point sweep at OUT 1.65 V (10 s at tt).
- The charge delay is fitted by least squares to the window charges of
  a 0.7 us transient of the first fourteen open-loop windows, from
  window 4 on. A step from I(a) to I(b) leaves T I(b) - t_d (I(b) -
  I(a)) in the window after its edge, with separate delays for rising
  and falling steps. Window 0 holds the code that the operating point
  left in the register, which is 128 at tt but 0 at ss_cold, and VSWH
  takes about 60 ns to recover from the first step after it.
- From window 10 on, each window takes the code whose predicted
  residual, given the code before it, is smallest. That is the state in
  which a per-sample loop that corrects each code by its own residual
  stops moving.

A first version measured the delay on 96 LSB steps from and to
mid-scale with no clutter, and read 1.310 and 1.174 ns. The converged
run then gave 46.99 dB, 1.05 dB below the two-pass figure. Fitted on the
converged run's own windows, the delays were 1.21 and 1.05 ns. Without
the clutter the load moves OUT by up to 6 mV at each step, and the
charge that the output's own capacitance takes then reads as about
0.1 ns more delay, so the delay run now carries the clutter as the
converged run does.

The open-loop figure (open_loop_db) is now the suppression that the
open-loop codes reach on the DC transfer and the fitted delay, a
calculation from the two simulations of the corner, not a transient of
its own. The table below compares the two benches (``signoff sim
signoff/bontra.toml cancel --corner tt,ss_cold,ff_hot``, extracted
array). The one-transient figures come from the working tree of this
change. The two-pass figures are from the same command at commit d54a2db
at tt on the same machine, and from the CI rehearsal of commit 71cd19d
at ss_cold and ff_hot, on the same circuit.

=========================  ========  ========  ========  ========  ========  ========
Figure (dB)                tt        tt        ss_cold   ss_cold   ff_hot    ff_hot
                           two-pass  one run   two-pass  one run   two-pass  one run
=========================  ========  ========  ========  ========  ========  ========
suppression_db             48.04     48.36     46.81     46.98     47.79     48.11
open_loop_db               34.21     34.35     32.62     32.63     35.01     35.05
tone_db                    26.37     26.24     26.71     26.64     26.14     26.19
predicted_db                         48.18               47.43               47.90
=========================  ========  ========  ========  ========  ========  ========

The fitted delays are 1.199 and 1.055 ns at tt, 1.459 and 1.330 ns at
ss_cold and 1.115 and 0.930 ns at ff_hot (rising, falling). The bench
took about 260 s of CPU time at tt against 460 s for the two passes. Fitted
from window 1 on, the delays at ss_cold and ff_hot had read 2.47 and
1.90 ns rising, and open_loop_db 29.6 and 31.9 dB, because the register
had started at code 0 there.

The predicted suppression of the converged codes (predicted_db) is
within 0.5 dB of the transistors' figure at every corner, so the
transfer and the delay describe the window charge of the whole IP. Window 0 of the cancel
and power code sequences now holds mid-scale, where the operating point
converges (section 51); the first measured window is the eleventh.

The power bench averages 20 windows (1 us) after its 0.5 us start, in
place of 40. At tt it gives 0.2007 mW against 0.1975 mW over 40 windows (the first
window then at code 165),
and takes 122 s in place of 225 s.
53. Leaf configurations on the schematic
========================================

The bias block, the mid-scale source, the driver and the test mux each
have a configuration of kind analog with the one locked row of that
block, signoff/bias.toml, signoff/midscale.toml, signoff/driver.toml and
signoff/testmux.toml (``make signoff-leaves``). None of the four is drawn
yet, so each row fails as having no layout and stands in the pending
list, while its schematic item runs the bench on the schematic and must
pass. Signoff supplies only the configuration's own block, so every bench
is a deck of the whole IP that includes the parents, the other leaves'
schematics and the extracted array (build/extracted/bontra_array.spice,
which make builds before the sign-off). The extracted array was chosen
because every bench of the whole IP simulates it, so a leaf row on the
schematic reproduces the whole IP's row, and once a leaf is drawn its
row moves by its own drawing alone.

The bias and mid-scale benches are the supply bench on these includes
(code 128, 1 V AC on AVDD, 2.5 MHz). The driver bench is the settling
bench with shorter holds, with the driver's schematic in all 19 places of
bontra_analog, measured by meas/settling.tcl unchanged. The
test mux row needs the output enable, which comes with standby, so its
configuration has no bench yet.

The table below gives the figures of ``make signoff-leaves`` at commit
af54ade, with every leaf on its schematic and the array extracted,
beside the whole IP's rows from ``signoff sim signoff/bontra.toml supply``
and ``settling`` at each corner on the same circuit (commit d54a2db).

=================================  ============  ============  ============
Figure                             tt            ss_cold       ff_hot
=================================  ============  ============  ============
bias.gm_ua_per_v (uA/V)            1.1101        1.1429        1.0783
midscale.gm_ua_per_v (uA/V)        1.1101        1.1429        1.0783
supply.gm_ua_per_v (uA/V)          1.1101        1.1429        1.0783
driver.settle_ns, up and down      1.58, 5.47    2.67, 5.44    0.81, 5.55
settling.settle_ns, up and down    1.65, 5.72    2.66, 5.51    0.81, 5.55
driver.vswh_droop_mv               3.50          2.93          4.27
settling.vswh_droop_mv             3.48          2.93          4.28
driver.gate_cross_v                1.539         1.675         1.344
settling.gate_cross_v              1.548         1.660         1.344
=================================  ============  ============  ============

The three supply benches simulate one circuit at one code and frequency,
so they agree in every printed digit. They will part once the bias block
or the mid-scale source is drawn and its extracted netlist replaces its
schematic.

The driver bench differs from the settling bench in its timing only, and
its settling times differ from the whole IP's by up to 0.25 ns because of
the measurement. meas/settling.tcl takes the last time point outside the
band, and in the tail the simulator steps by the 1 ns of ``tran 1n``, so
the figure falls on a grid whose phase differs between the two runs.
Interpolated between the last point outside the band and the next, the
step down settles in 5.93 ns (whole IP) and 6.02 ns (driver bench) at tt,
6.23 and 6.28 ns at ss_cold, and 6.05 ns in both at ff_hot. Both benches
thus read 0.2 to 0.8 ns early against the interpolated exit, which is
small beside the 40 ns limit. The script now interpolates the exit
between those two points, for the whole IP's row and the driver's alike,
so the settling times in the table above read up to one time step
short of the present script's. The gate crossing
level moves by up to 15 mV for the same reason, since each pair crosses
on edges of about 0.3 ns that the simulator samples a few times.

The table below gives the CPU time of each run, from ``/usr/bin/time``
on ``signoff sim CONFIG BENCH --corner C`` and, for the driver, on
ngspice alone with the deck that the sign-off wrote.

=====================================  ======  ========  ========
Run (CPU seconds)                      tt      ss_cold   ff_hot
=====================================  ======  ========  ========
bias, signoff sim                      15.0    13.5      14.4
midscale, signoff sim                  14.4    14.9      14.7
driver, signoff sim                    49.1    50.0      51.6
driver, ngspice alone                  32.9    34.1      33.8
settling of the whole IP, signoff sim  59.9    64.0      63.9
=====================================  ======  ========  ========

``make signoff-leaves`` took 158.5 CPU seconds and 80 seconds of wall
time on 8 cores (bias 21.8 s, mid-scale 22.1 s, driver 113.8 s, test mux
0.8 s). Run by hand, ngspice needs 4.3 s at tt for the bias deck as for
the whole IP's supply deck, so the rest of the 15 s of a leaf's AC run,
against 8 s for the whole IP's, is the sign-off's own work on a deck
that holds the extracted array. The driver deck simulates 550 ns, of
which the operating point and the first 2 ns take 9.3 s. At these quiet
codes a transient of the whole IP costs about 40 CPU seconds a
microsecond (the 1150 ns settling deck took 54.4 s in ngspice at tt),
about what section 51 finds for the cancel sequence less its code
changes.

The first driver deck stepped at 100 ns and returned at 300 ns. At tt it
gave 1.58 and 5.47 ns, but at ss_cold the step up read 3.39 ns against
2.66 ns for the whole IP. At ss_cold the operating point holds the
register at code 0, and the first switching edge at 50 ns moves the
output to code 127. VSWH then recovers with about 60 ns, and at 100 ns
it was still 2.5 mV low and the load current 0.05 LSB away from its held
value. The deck now steps at 250 ns, when VSWH is within 0.2 mV, and
returns at 400 ns. In the whole IP's runs at tt and ss_cold the load
current 150 ns after a step is within 0.002 LSB of its value after
400 ns, so the shorter holds do not move the value that the measurement
settles to, and the step up at ss_cold reads 2.67 ns.
54. Routed sequencer netlist from OpenROAD
==========================================

The test-mode transient simulates the routed sequencer as kit cells.
Until now flow/netlist.tcl converted the flow's gate-level Verilog
(6_final.v) into that SPICE subcircuit. OpenROAD writes the same netlist
from the routed database with ``write_cdl`` and the kit's CDL of its
standard cells, so the two were compared before the converter was
removed. flow/cdl.tcl runs ``write_cdl`` on 6_final.odb under openroad.
ngspice reads the CDL as written, escaped names such as ``limit\[2\]``
and ``count\[0\]$_DFF_PN0_`` included. Only the port order had to
change. ``write_cdl`` lists the ports by name (clk, d, seq, tes), while
ngspice joins a subcircuit's ports by position, so the script rewrites
the ``.SUBCKT`` line in the order of the RTL (clk, tes, d[0] to d[7],
seq[0] to seq[7], VDD, VSS), which every deck's bontra_seq instance
follows, and stops if the set of ports differs.

Both netlists of the flow run of commit d54a2db (``make flow``, setup
slack 0.50 ns, hold slack 0.19 ns, no violation) hold the same 242 cells
under the same instance names, and their 254 nets map one to one, as a
comparison of the two files by a script not kept in the project showed.
benches/seq_codes.sp simulates the sequencer alone at tt with the kit's
standard cells. TE rises with D = 0 for 30 clocks, falls for one clock
while D changes to 1, and rises again for 30 clocks. ``make
seq-codes-hand seq-codes-cdl`` at commit 3fdb915 ran the deck on each
netlist, and ``tclsh meas/seq_codes.tcl
build/run/seq_codes_cdl/seq_codes.txt
build/run/seq_codes_hand/seq_codes.txt`` compared the codes read at SEQ
at the 61 falling clock edges. These were codes 0 to 29 with D = 0, code
0 once with TE low, and codes 0 to 14, two clocks each, with D = 1. The
two records agree at every read, and both follow the up ramp of the
RTL. The 86 crossings of the SEQ bits through half of DVDD agree within
0.02 ps. Each run took 7.4 CPU minutes (445 s) with both running at once
on a shared machine.

The Makefile's rule for build/flow/bontra_seq.spice now runs
flow/cdl.tcl, and the converter and its tests are gone. ``make
seq-codes`` runs the same deck on this netlist and checks its codes
against the up ramp. The test-mode record of datasheet section 6.1 was
made on the converted netlist, which is the same circuit.

55. Array bench with wire resistance
====================================

The IR drop of the drawn array had only been estimated by hand, at up to
0.6 mV on VSS and about 0.04 LSB of INL (design review, section 3). The
array bench was therefore run once on the array extracted with wire
resistance. A copy of signoff/array.toml under build/ with ``parasitics =
"rc"`` on bontra_array ran as ``signoff run build/array_rc.toml --only
pex,spec -j 1`` at commit 3fdb915. Magic then extracts 5,139 resistors
beside the 3,137 fF of wiring. The capacitance-only configuration ran the
same way (``signoff run signoff/array.toml --only pex,spec -j 1``) at
commit c8a2073, whose array, bench and measurement are those of 3fdb915.
Both runs drew the same ten fixed-seed samples at each corner, at OUT
1.2 V and 2.1 V, and both passed array_dnl. The table below gives the
worst of the 20 runs of each corner. meas/array.tcl prints the INL, which
no row judges.

=========  ==============  ==============  ==============  ==============
Corner     DNL, C (LSB)    DNL, RC (LSB)   INL, C (LSB)    INL, RC (LSB)
=========  ==============  ==============  ==============  ==============
tt         0.24794         0.24797         0.23650         0.23648
ss_cold    0.27255         0.27258         0.26033         0.26035
ff_hot     0.21757         0.21758         0.20667         0.20666
=========  ==============  ==============  ==============  ==============

Sample by sample the DNL moved by at most 0.00006 LSB and the INL by at
most 0.0001 LSB. An operating point of the resistive netlist, run by hand
from the bench's deck at tt with typical models and every cell steered
off, shows why. The array's 32 uA raise its VSS wiring by 3 to 12 uV, fifty
times less than the hand estimate, and 12 uV moves a unit's current by
about 0.012 % at its gm/I of 9.72 /V. The bench's one-cell sweep sees the
whole drop, because every unit conducts at every code and only its
switch pair changes.

The resistive run took 40.6 CPU minutes (2,434 s) for its 60 DC sweeps
against 5.6 minutes (338 s) without resistance, 7.2 times as much, on a
shared machine with one other simulation of the project beside it for
most of its time. Every sweep of both runs warned of a singular matrix
at an internal node of a MOS device and fell back to dynamic gmin
stepping, 117 times over the resistive runs against 90 without, so most
of the extra time goes into the larger matrix of the resistors' nodes.
The array bench took 30.5 run-minutes in the CI rehearsal of commit
71cd19d (section 50), so with resistance it would take about 215, more
than the whole CI budget of 180 CPU minutes. signoff/array.toml keeps
the capacitance-only extraction.
56. Model step from code 64 to 128
==================================

The model bench's step deck was written and described as a step from
code 64 to 192 and back, but its D6 source fell as D7 rose, so the step
went from 64 to 128 (the record at tt sank -8.03 uA before the step and
-0.03 uA after it). D6 now stays high. The record also ran to 560 ns with
the switching edges at 200 and 400 ns, while the settling fit reads only
two clock periods before each edge and three after it. The edges are now
at 100 and 250 ns and the record ends at 405 ns, which cut the step run
at tt from 43 s to 35 s. The table below gives the delay and tau of the
two decks (CI rehearsal of commit 71cd19d, then ``signoff sim
signoff/bontra.toml model --corner X`` on commit 90eaff7, extracted
array). With eight thermometer cells switching in place of four, the
charge delay beyond the half-way time is shorter at the corners.

=========  ===================  ===================
Corner     64 to 128, 560 ns    64 to 192, 405 ns
=========  ===================  ===================
tt         0.740 ns, 0.499 ns   0.737 ns, 0.502 ns
ss_cold    1.02 ns, 0.49 ns     0.995 ns, 0.355 ns
ff_hot     0.83 ns, 0.32 ns     0.814 ns, 0.198 ns
=========  ===================  ===================

57. Model transfer at three output levels
=========================================

The model's transfer is now compared at OUT 1.2 V and 2.1 V as well as
1.65 V. Three sweeps of the old deck at tt, one a level, took 54, 59 and
81 CPU s, and at 2.1 V thirteen driver flips restarted gmin stepping
(14939 iterations against 10022 at 1.65 V). A nested sweep with OUT as
the inner source restarted cold at every code, 105 times in 288 s. The
deck now runs one sweep in quarter steps: each code is solved on a half
step with the clamps at 1.65 V, then on whole steps at 1.65 V, 1.2 V and
2.1 V, with OUT moved by a current into the load (0.45 V over the
fixture's 500 ohm). Every flip is then solved at 1.65 V. The sweep took
68 CPU s at tt and agreed with the three single sweeps within 3e-6 LSB.

Two runs of this deck failed before the sweep. With the operating point
at index 0, which the quarter steps put at 1.2 V, the operating point of
mismatch sample 1 at tt failed through gmin stepping, source stepping and
the transient fallback, and its X anchors were lost. At 1.65 V the same
sample converged in 381 iterations, so the operating point is now taken
there. At ss_cold the first point of the sweep, the half step of code 0
on which every anchor takes hold at once, failed the same way, although
the old deck had passed it and the deck without the level sources passed
it as well. The sweep now starts on the whole step of code 0 at 1.65 V,
which is the operating point itself, and ran through at ss_cold with two
gmin restarts.

58. Model bench with three levels, mismatch samples and 470 Hz
==============================================================

The model bench now compares the transfer at three output levels,
repeats the comparison on two fixed-seed mismatch samples at tt with
each sample's own cells, and runs the loop with the Doppler shift at
470 Hz as well as 500 Hz. The table below gives its figures from
``signoff sim signoff/bontra.toml model --corner X`` on commit 90eaff7
(extracted array, the other blocks from their schematics, ``--samples 0``
at ss_cold and ff_hot, where the mismatch row does not run).

====================================  ===============  ===============  ===============
Figure                                tt               ss_cold          ff_hot
====================================  ===============  ===============  ===============
transfer at OUT 1.2 V, LSB            0.00003          0.00003          0.00003
transfer at OUT 1.65 V, LSB           0.00005          0.00006          0.00011
transfer at OUT 2.1 V, LSB            0.00004          0.00005          0.00006
transfer_error_lsb                    0.0001           0.0001           0.0001
mismatch_transfer_error_lsb           0.0000, 0.0001   not run          not run
end_error_lsb                         0.369            0.432            0.365
static_suppression_db                 41.41            41.43            41.42
doppler_change_db (500 Hz)            0.000            0.000            0.000
doppler_offgrid_db (470 Hz)           -0.025           -0.030           -0.017
mid-scale current, uA                 16.0203          16.0258          16.0234
delay, tau, ns                        0.737, 0.502     0.995, 0.355     0.814, 0.198
====================================  ===============  ===============  ===============

signoff draws mismatch only for the runs of a row with ``samples``, and
takes two samples at least. A command bench then finds SIGNOFF_SEED set
and the mismatch sections and seed in $SIGNOFF_HEADER; in a nominal run
SIGNOFF_SEED is empty. A nominal run of the bench can therefore never
hold a mismatch sample, so the locked row model_agreement stays nominal,
now over the three levels, and the project row model_agreement_mismatch
judges the samples on a figure of its own, with the same 0.25 LSB. Its
runs measure the cells and the transfer and take delay and tau from
model/bontra_dac_tt.params, since the transfer is read settled.

Each figure was checked for a failure that it must see, in a scratch
copy outside the project. A wrong model was run through the bench's own
transfer testbench against the transistor records of the runs above and
judged with meas/model.tcl, and a wrong loop through the loop testbench
on the tt parameters. The table below gives the worst code over the
three levels.

===============================  ==========  ==========  ==========
Model                            nominal tt  sample 1    sample 2
===============================  ==========  ==========  ==========
as committed                     0.00005     0.00005     0.00005
t1 and t15 swapped               0.00005     0.07095     0.07392
thermometer order reversed       0.00005     0.26230     0.07392
conductance terms removed        0.00095     0.00093     0.00095
===============================  ==========  ==========  ==========

The reversed order fails model_agreement_mismatch. The conductance terms
are worth only 0.001 LSB at 1.2 V and 2.1 V, so their loss moves the
figure twentyfold but cannot fail it. At 470 Hz the tt figure of
-0.0246 dB became -0.0285 dB with t8 5 % high, -0.0294 dB with a
decision every 16 pulses, -0.0344 dB with steps of 2 LSB and +2.21 dB
with a decision every 4 pulses, while 500 Hz stayed at 0.0000 dB for all
but the last (+3.01 dB). Under the planted mid-scale fault at tt
(tests/faults/midscale_extra_slice.patch on commit 90eaff7) the mid-scale
current was 18.022 uA, end_error_lsb 16.384, transfer_error_lsb 0.0001,
the static suppression 41.41 dB and the 470 Hz change -0.036 dB.

The model's loop had taken 34.5 CPU s a run, two fifths of it in
summing the cells at every switching event. The model now sums every
code once after reading its parameters, and the loop testbench takes the
window charges of the clutter and the echo in the first pulse, so a loop
takes 17 to 19 s and gave the same powers to every printed digit. The
sequencer bench passed on the new model (failures 0, unknown outputs 0).
The table below gives the CPU time of each run, as ``/usr/bin/time``
printed for the whole ``signoff sim`` command.

=================================================  ========  ========
Run                                                Commit    CPU s
=================================================  ========  ========
model, tt, before                                  d54a2db   190
model, tt (``make model-params``)                  7c63c4f   201
model, tt, side by side with the run below         d54a2db   231
model, tt, side by side with the run above         9a53e31   221
model, tt, nominal and two samples                 90eaff7   489
model, ss_cold                                     90eaff7   215
model, ff_hot                                      90eaff7   162
model, tt, mid-scale fault                         90eaff7   208
=================================================  ========  ========

A nominal run spends 19 to 27 s in the cell sweeps, 49 to 86 s in the
transfer sweep, 32 to 43 s in the step and 54 to 60 s in the three loops,
and a sample run 34 to 39 s in the cell sweeps and 69 to 106 s in the
transfer. Over the three corners the bench takes 14.4 CPU minutes, 4.8 a
corner, of which 8.2 at tt with its two samples, and the fault's three
runs about 10 more. The old bench took 3.2 minutes at tt, so about 19 for
its six runs. Run side by side at tt, the old bench and the new one
without its samples took 231 and 221 CPU s.

59. CI time within the budget
=============================

The sign-off now runs its six configurations one after another, each on
all but one core, while the transistor checks (the logic check and the
power-up check at three corners) run one after another on the last
core. On fewer than four cores the checks follow the sign-offs. So CI
never runs more processes than there are cores. The table below gives
the run-minutes of each bench in the CI rehearsal of commit 381aebc on 8
cores (clean clone, an empty HOME, nothing else on the machine), counted
as in section 32 from the run folders.

=====================================  =====  ============  ============
Bench                                  Runs   Run-minutes   Longest run
=====================================  =====  ============  ============
linearity (20-step sweep)              60     14.1          0.4
array (drawn array alone)              60     6.6           0.2
testpin                                3      7.1           2.9
cancel (cells, delay, one transient)   3      16.8          6.1
model (nominal and two samples at tt)  5      16.2          4.0
model fault (mid-scale)                3      10.8          3.9
power                                  1      2.4           2.4
settling                               3      3.8           1.4
headroom                               24     3.3           0.5
span and its fault                     24     2.8           0.1
flow                                   1      1.6           1.6
seq and its fault                      2      0.4           0.2
noise, supply                          6      0.6           0.1
leaves (bias, mid-scale, driver)       9      2.6           0.8
logic check (make test)                2      7.2           3.8
power-up check (make test)             3      13.9          5.9
=====================================  =====  ============  ============

The rehearsal took 22.7 minutes of wall time and 112.8 minutes of CPU
time, as `.ci/run` printed, against 38.8 minutes and 213.5 CPU minutes
for commit d54a2db. Against the rehearsal of commit 71cd19d in section
50, the cancel bench fell from 44.5 run-minutes to 16.8 (section 52),
linearity from 51.0 to 14.1 (the nodesets of benches/dc_start.inc) and
power from 9.3 to 2.4. A run took about a quarter longer than alone on
the machine (cancel at tt 5.6 against 4.4 minutes).

The CPU time and the longest run are within the budget, but the wall
time is 2.7 minutes over the 20 minutes. The timeline of the run folders
shows why. For the first 8 minutes after the layout every core was busy.
The model's mismatch samples then ran, and from 11.6 minutes the planted
faults, which signoff runs after the rows: the mid-scale fault reruns
the model bench at three corners, two at a time, until 18.5 minutes.
Only two to four cores were busy in that tail, and the array and the
leaf configurations could start only after it. On the last core the
checks ran for 21.2 minutes (logic 7.2, power-up 13.9). The plain
remedies are to let the array, the leaves and the checks fill the idle
cores of the fault phase, which needs a schedule across the sign-off's
own runs, or to move the checks into the sign-off as benches of their
own, so that signoff packs them with the rows.

An earlier rehearsal of commit 3448cfe, before the model bench gained
its samples and while other simulations shared the machine, took 21.6
minutes and 93.9 CPU minutes.

The same commit, 381aebc, pinned to two cores (``taskset -c 0,1 bash
.ci/run``, clean clone, an empty HOME, signoff then sees two cores) took
62.9 minutes of wall time and 111.2 minutes of CPU time, within the 75
minutes of the budget, with the same verdicts and the same figures as
on 8 cores. There the sign-offs ran first on both cores and the checks
after them, two at a time.

60. Sequencer reset inside bontra_top
=====================================

The synchronised TE (net tes of bontra_logic) selects SEQ in the code mux
and is the active-low reset of bontra_seq, but bontra_top kept it as an
internal net. The test mode of the datasheet could therefore not be
assembled from the top as it shipped. The test-mode deck had passed
because it rebuilt the IP from the two instance lines of bontra_top, with
tes as a net of the deck. A sequencer reset from the TE pin instead would
leave reset asynchronously and two clocks before the mux selects SEQ, so
every hold would end two clocks before step 4 of the tester procedure.

Row testmode_codes now runs bontra_top as it ships with the routed
sequencer joined only at its ports (benches/testmode_codes.sp, tt, D = 1,
760 ns). meas/testmode_codes.tcl reads the code at the switch inputs at
every falling clock edge and holds it to the code that step 4 gives for
the rising edges counted from TE. On the old top the deck stopped on the
sequencer's instance, with ngspice reporting too many parameters for
bontra_top (``signoff sim signoff/bontra.toml testmode_codes --corner
tt``, commit 656e989).

Placing the routed sequencer inside bontra_top would have made SEQ
internal, but every transient of the top (settling, power, cancel, the
model step, power-up and mode changes) would then carry its 242 cells.
The sequencer alone took 7.4 CPU minutes for 3 us (section 54), against
about 37 s a microsecond for the whole IP (section 51). So TES is a port
of bontra_top after TE, and bontra_seq is joined to it outside the top
(datasheet, section 2). The transient benches now name the node of their
TE source tesrc, and their node tes is the new port.

On the circuit of commit 772ca87 the same command read codes 1, 1, 1, 0,
0, 1, 1, 2, 2, 3, 3, 4, 4, 5, 5 at the 15 falling edges from 50 to 750
ns, with no fault, in 3.7 minutes on one core. TES rose 0.33 ns after the
second rising edge after TE, and b0 fell 0.33 ns after the third, which
loads code 0.

``make testmode`` at commit 772ca87, with benches/testmode.sp now on
bontra_top and the sequencer on its ports, showed the same four codes at
TP as the earlier deck that rebuilt the IP (datasheet, section 6.1). The
printed levels agree to 0.01 mV, the steps within 0.002 mV and the holds
exactly (31.90, 32.05, 31.89 and 32.11 clocks). The run took 26.4 minutes
on one core.

``make test`` now builds the sequencer's netlist through the stock flow
beside the array's layout before the sign-offs, since the bench includes
build/flow/bontra_seq.spice. In the CI rehearsals of commit 210780d
(clean clone, an empty HOME, nothing else on the machine) the bench took
2.8 minutes at tt and the two builds 1.2 minutes on 8 cores. CI took 20.7
minutes of wall time and 102.1 CPU minutes on 8 cores, with no run over
4.9 minutes, and 62.9 minutes and 111.0 CPU minutes pinned to 2 cores,
with the same verdicts as commit 381aebc and the same figures in every
printed digit. On 8 cores the checks lane ended after 18.2 minutes and
the sign-offs after 20.7, 0.7 minutes over the 20 of the budget for the
reason of section 59.
