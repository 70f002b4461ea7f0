==============================
Bontra design review findings
==============================

1. Review table
===============

The plan was reviewed against the specification before any circuit
existed, and again in a second reading after the first cut. The table
below lists every finding with its failing case, its severity, the fix
and the test or run that covers it. Findings 1 to 5 are serious. Findings
14, 15 and 16 come from the review of the first cut on the schematic,
where they were numbered 9, 11 and 10.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Cancel bench with window-average codes applied at the window edge
       and charge taken through the 500 ohm: the clock-to-output delay and
       the load's 2.5 ns time constant leave 26 to 30 dB.
     - high
     - Net charge into the CMUT node is taken at the OUT pin, and the codes
       are those of a converged per-sample loop, solved from the DC
       transfer and the charge delay of the same corner (design notes,
       section 52). The open-loop figure is still printed.
     - rows cancel_typical and cancel (bench cancel)
   * - 2
     - All driver current drawn from the VSWH follower: VSWH fell 0.18 V at
       the 127 to 128 step and left a 5 LSB tail past 60 ns.
     - medium
     - Latches on DVDD and level shifters on AVDD; only the output
       inverters run from VSWH, which carries a 10 pF MIM capacitor.
     - row settling; the bench also prints vswh_droop_mv
   * - 3
     - IOUT-TP gate of W/L 10 bends the test-pin INL by 0.6 LSB at ss_cold,
       3.0 V, through the tester's 1.4 to 1.9 uA.
     - medium
     - NMOS W/L 50 and PMOS W/L 150 in the IOUT-TP gate, chosen by a size
       sweep at ss_cold, 3.0 V.
     - row testpin at every corner
   * - 4
     - TE used unsynchronised: a rise near CLK switches the D/SEQ mux and
       the sequencer's reset on different edges.
     - medium
     - Two-flop synchroniser in bontra_logic. The synchronised TE falls at
       once when TE falls and rises on the second rising CLK edge after TE
       rises.
     - power-up transient with TE at three phases (make test); row
       sequencer_bench (bench seq), with TE toggled at random phases of
       CLK
   * - 5
     - A thermometer cell as one instance with m = 16 shares one width
       draw, so the major-carry DNL sigma grows from 0.11 to 0.15 LSB.
     - medium
     - Every one of the 255 units is its own instance with m = 1, made of
       two 2u/10u devices in series.
     - rows dnl and inl, 10 mismatch samples at every corner
   * - 6
     - In test mode IOUT moves about OUT by the sense resistor's drop, so
       OUT must stay near 1.65 V, and TP's 10 pF starts discharged.
     - low
     - Tester procedure: OUT at 1.65 V +- 0.15 V, at least 32 clocks a
       code, the first 2 us after TE rises discarded. The sense resistor
       is 15 kohm, so IOUT stays above 1.2 V at ss_cold with OUT at 1.5 V.
     - datasheet tester procedure (pending)
   * - 7
     - DC benches see VSWH without any driver current.
     - low
     - Covered by fix 2; the settling bench reports VSWH in operation.
     - bench settling
   * - 8
     - 256 cold operating points per linearity run are too slow for CI.
     - low
     - One warm-started DC sweep a run, walking the codes so that one
       driver changes state per step.
     - the CI time of every landing
   * - 9
     - A low crossing at the NMOS switch gates would turn both switches of
       a pair off together and collapse X at every transition.
     - settled
     - The output stage is inverting and pulls down slowly, so the switch
       gates cross high (93 % of VSWH at tt). A rising bit crosses low at
       the latch; a falling one crosses near 0.9 V, when both level-shifter
       pull-downs conduct for a moment and both gates stay high.
     - bench settling, which prints gate_cross_v
   * - 10
     - No bench drives every code through the thermometer decoder or the
       SEQ path: all DC sweeps bypass bontra_logic, and cancel and power
       use codes 35 to 221 only, so a T15 tied low or two swapped SEQ bits
       pass every row.
     - medium
     - A transistor-level check of bontra_logic clocks all 256 codes
       through D and then through SEQ, each path while the other carries a
       different code, and compares all 19 outputs and the synchronised TE.
     - logic check (make test), with planted cases in its own tests
   * - 11
     - A mid-scale source of 14 uA instead of 16 uA passes span, DNL, INL
       and cancel, since each removes the offset.
     - medium
     - Codes 0 and 255 are held to -16 uA and +15.875 uA within 6 LSB at
       both output levels (the span limit's 3.8 LSB at code 255 plus 2 LSB
       for the mid-scale source).
     - row end_codes of the project's configuration
   * - 12
     - The plan's words on TE let the sequencer leave reset asynchronously.
     - medium
     - Stated as in fix 4, and built so in bontra_logic.
     - logic check and power-up transient; the sequencer is pending
   * - 13
     - The coding of the hold count in D is undefined, so a tester and a
       sequencer can differ by one clock a code.
     - medium
     - The hold is D + 1 clocks (D = 31 holds each code for 32 clocks).
     - pending until the sequencer and its bench exist
   * - 14
     - Review of the first cut, finding 9. AVDD ripple at 2.5 MHz reaches OUT at 45.9 uA/V at tt (54.2 at
       ss_cold, 38.0 at ff_hot), because the VBP filter capacitor goes to
       VSS; OUT then takes about 7 us to settle after power-up.
     - high
     - The VBP capacitor returns to AVDD. A start-up device pulls VBP
       down while AVDD ramps and lets go once VCN is up, and a 32u/1u
       reference bypass and 15 kohm bias filters shorten the tails
       (design notes, sections 14, 16, 41 and 43): 1.08 to 1.14 uA/V at
       mid-code, and OUT within 0.5 LSB 1.87 to 6.22 us after the
       supplies (CI rehearsal of commit 73f0bde, and ``make
       powerup-ss_cold`` on commit 139b04a, extracted array).
     - row supply at every corner; power-up check (make powerup) with the
       OUT current's settling time at tt, ss_cold and ff_hot
   * - 15
     - Review of the first cut, finding 11. At AVDD 3.0 V and 105 C the mid-scale cascode (code 0, OUT 2.1 V)
       and the reference cascode XR1 leave saturation, and the binary
       cells' cascodes keep 0.026 to 0.039 V at ff (code 255, OUT 1.2 V).
     - medium
     - VCN from a cascode replica on a long diode, VCP from a cascode
       replica on rppd, wider mid-scale slices and cascode, 1u/0.5u
       switches in every binary cell, and the VSWH level source on a
       mirror of its own (design notes, sections 15, 23 and 24). The
       headroom row also judges every stacked current source of the bias.
     - rows headroom and headroom_midscale at every corner, both
       supplies, both temperatures and both output levels
   * - 16
     - Review of the first cut, finding 10. Sixty 256-code DC sweeps, with
       driver flips falling back to gmin stepping, made the first cut's CI
       take 65.5 to 90 minutes on 8 cores and about 600 CPU minutes.
     - high
     - The linearity bench sweeps 20 steps (all cells off, then each cell
       alone) and sums the cell currents; the test-pin bench's full
       normal-mode sweep bounds the sum (sum_error_lsb). The test-mode
       sweep takes each code in a half step with OUT and TP clamped and a
       whole step without. Every DC sweep now also holds IOUT, the level
       shifters and the cells' X on its half steps, so driver flips no
       longer restart gmin stepping, and the CI rehearsal of commit
       73f0bde took 22.2 minutes and 122.5 CPU minutes on 8 cores
       (design notes, sections 12, 20, 21, 32 and 42).
     - the CI time and CPU time that `.ci/run` prints, and the table of CPU
       minutes by bench in the design notes

2. Lesser points of the review of the first cut
================================================

The review of the first cut also raised the points in the table below,
each settled as stated.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Point
     - Settlement
   * - The transient benches run at reltol 1e-3, and the cancel and
       settling figures were not shown at 1e-4.
     - Both benches were run once at tt with reltol 1e-4. They differ from
       1e-3 by at most 0.8 ns and 0.15 dB, so the transient benches keep
       1e-3 (design notes, section 26).
   * - The README's noise figure does not say what it is.
     - The README states that the noise row is a static .noise estimate
       without switching noise.
   * - The test-pin row runs only at OUT 1.65 V, while the tester
       procedure allows 1.5 to 1.8 V.
     - A run takes 4 to 10 minutes, so `make testpin-ends` runs the bench
       at 1.5 V and 1.8 V on every corner, and its figures are recorded
       in the design notes, section 22.
   * - The span row is held against the nominal 31.875 uA rather than the
       typical span.
     - The row is locked as written. The typical span at tt lies 0.07 %
       below nominal, so the two differ by 5 % of the limit.
   * - The cancel rows judge window charge, while the continuous current
       at the CMUT node keeps a 2.6 MHz component about 26.5 dB below the
       clutter.
     - The cancel bench prints the clutter's tone against the tone left
       in the net current (cancel.tone_db), and the datasheet, section 8,
       states both figures and what they mean for the charge amplifier.
   * - The hold margin at the rising edge of CLK, between the input
       register and decoder and the driver latches closing, was not run.
     - benches/hold.sp runs it at the fastest crossing (ff, -40 C, DVDD
       1.32 V, AVDD 3.6 V) from `make crossed`: no latch passes the next
       code before CLK falls (design notes, section 30).

3. Review of the drawn array
============================

The drawn array and its extracted figures were reviewed against the
specification and the plan once the array was signed off, at commit
19244db. The review reported the two findings in the table below, each
with its failing case, and found the rest sound: every thermometer cell
has four units in each quadrant and its centroid at the centre, the
extracted netlist holds 255 series pairs of 2u/10u units with the kit's
junction areas, every bench simulates the extracted array with mismatch
drawn for each device, and the estimated IR drop on VSS (at most 0.04 LSB
of INL) and on IOUT (under 1 mV) and the coupling of the switch gates into
IOUT (0.06 fF) are small.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Cells 1 to 4 sat in the outer columns and 13 to 15 in the centre,
       and the decoder turns them on in that order, so the errors of an
       even gradient added up to mid-scale. With 1 mV of Vt rising with
       x squared to the edge of the core, the extracted array at tt
       without mismatch gave 0.257 LSB of INL (0.199 LSB with r squared).
     - low
     - The thermometer cells are renumbered so that successive cells take
       the column pairs in turn. The same gradient gives 0.057 LSB of INL
       (0.054 LSB with r squared); DNL, which no order changes, stays at
       0.104 LSB (design notes, section 44).
     - tests/test_placement.tcl bounds the INL of the table under x, y
       and r squared gradients at 0.08 LSB, which the earlier table
       misses; row array_dnl
   * - 18
     - Nothing checked the common-centroid placement. A unit of cell 1
       swapped with one of cell 13 in the top core row still matched in
       LVS, and no row sees it without a gradient.
     - low
     - The placement test reads the table out of the layout script and
       checks every cell's quadrant counts, centroid and symmetry.
     - tests/test_placement.tcl, with a table of two swapped units that
       must fail


4. Review of the signed-off IP
==============================

The IP as signed off at commit d54a2db was reviewed by one reviewer who
had no part in it, with the layout script, the extracted array, the
model, the sequencer with its flow reports, the benches and the
datasheet, and a clean-clone CI run made beside it. No finding is a
fault that a chip would carry. The table below lists the findings,
numbered 12 to 15 in the review and 19 to 22 here, and the later
findings from 23 on, with the run or row that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The clean-clone CI run took 38.8 minutes and 213.5 CPU minutes on
       8 cores, the cancel runs 15.8 to 18.9 minutes each, and 106.9
       minutes on 2 cores, beside a 120-minute ceiling.
     - high for the project
     - A whole-IP transient was measured first (design notes, section
       51). The cancel row runs one transient with codes solved from the
       DC transfer and the fitted charge delay, within 0.35 dB of the
       two-pass figures (section 52); the power bench averages 20
       windows; the linearity sweep's first operating point starts from
       nodesets in place of the transient fallback; CI runs no more
       processes than there are cores.
     - the CI time that `.ci/run` prints, on 8 cores and pinned to 2
       (design notes, section 59)
   * - 20
     - OUT carries far more than full scale at power-up: 0.56 mA at
       0.05 us, then about 47 uA sourced, and 75 uA for about 3 us when
       IREF comes 2 us late.
     - medium
     - Measured here; the output enable of the standby work removes it.
     - the power-up check prints the largest current at OUT and its
       largest 50 ns mean at every corner, and the datasheet's power-up
       table gives them
   * - 21
     - The loop decides once every 32 pulses, which at 8 kHz hold exactly
       two periods of 500 Hz, so the echo sums to zero in every decision
       and the 500 Hz component of the residual equals the echo's
       whatever the DAC does. The Doppler stretch row reads 0.000 dB at
       every corner and cannot fail.
     - medium
     - The model bench also runs the loop with the echo shifted by
       470 Hz, off the 250 Hz grid. A wrong cell (t8 5 % high) moves
       that figure from -0.0246 to -0.0285 dB, a 2 LSB step to
       -0.0344 dB and a decision every 4 pulses to +2.21 dB, while
       500 Hz stays at 0.0000 dB for the first two (design notes,
       section 53).
     - row doppler_offgrid_model at every corner, within +-1 dB; the
       specification's 500 Hz row stays as written
   * - 22
     - The transfer bench held OUT at 1.65 V, the model's v_ref, so the
       conductance terms never acted, and the nominal thermometer cells
       are equal, so a misordered cell index passed. The 0.0001 LSB of
       model_agreement was the transistors' own summation error.
     - low
     - The model's transfer is compared at OUT 1.2 V, 1.65 V and 2.1 V
       in one transistor sweep, and on two fixed-seed mismatch samples
       at tt, each with the parameters of its own cells. Without its
       conductance terms the model misses by 0.00095 LSB at 1.2 V; with
       t1 and t15 swapped by 0.071 and 0.074 LSB on the two samples, and
       with the thermometer order reversed by 0.262 LSB (design notes,
       section 53).
     - row model_agreement at every corner (three levels, nominal) and
       row model_agreement_mismatch (two samples at tt)
   * - 23
     - The power figure and the power-up time stated no conditions, yet
       hold only for the cancel sequence and for IREF flowing before AVDD
       rises.
     - low
     - Both conditions are stated beside the figures.
     - datasheet sections 3 and 5, README
   * - 24
     - bontra_top kept the synchronised TE inside, so bontra_seq could not
       be joined at its ports.
     - low
     - TES is a port of bontra_top (design notes, section 60).
     - row testmode_codes at tt
