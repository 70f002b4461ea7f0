==============================
Bontra design review findings
==============================

1. Review table
===============

The plan was reviewed against the specification before any circuit
existed, and again in a second reading after the first cut. The table
below lists every finding with its failing case, its severity, the fix
and the test or run that covers it. Findings 1 to 5 are serious. Findings
14 and 15 come from the review of the first cut on the schematic.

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
       are those of a converged per-sample loop (each code corrected by its
       own residual in a second transient of the same corner). The
       open-loop figure is still printed.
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
     - power-up transient with TE at three phases (make test); the
       sequencer bench is pending
   * - 5
     - A thermometer cell as one instance with m = 16 shares one width
       draw, so the major-carry DNL sigma grows from 0.11 to 0.15 LSB.
     - medium
     - Every one of the 255 units is its own instance with m = 1 and W of
       1 um.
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
     - AVDD ripple at 2.5 MHz reaches OUT at 45.9 uA/V at tt (54.2 at
       ss_cold, 38.0 at ff_hot), because the VBP filter capacitor goes to
       VSS; OUT then takes about 7 us to settle after power-up.
     - high
     - The VBP capacitor returns to AVDD. A start-up device pulls VBP
       down while AVDD ramps and lets go once VCN is up, and a 32u/1u
       reference bypass and 15 kohm bias filters shorten the tails
       (design notes, sections 14 and 16): 1.04 to 1.09 uA/V, and OUT
       within 0.5 LSB 3.2 to 4.2 us after the supplies.
     - row supply at every corner; power-up check (make powerup) with the
       OUT current's settling time at tt, ss_cold and ff_hot
   * - 15
     - At AVDD 3.0 V and 105 C the mid-scale cascode (code 0, OUT 2.1 V)
       and the reference cascode XR1 leave saturation, and the binary
       cells' cascodes keep 0.026 to 0.039 V at ff (code 255, OUT 1.2 V).
     - medium
     - VCN and VCP from cascode replicas stacked on rppd, wider mid-scale
       slices and cascode, 1u/0.5u switches in every binary cell (design
       notes, section 15): least margins 0.118 V and, in the mid-scale
       source, 0.175 V.
     - rows headroom and headroom_midscale at every corner, both
       supplies, both temperatures and both output levels
