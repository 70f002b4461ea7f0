* ----------------------------------------------------------------------
* bontra_bias.spice: wide-swing cascode bias from IREF, with VSWH
* ----------------------------------------------------------------------
.subckt bontra_bias iref vbn vcn vbp vcp vswh avdd vss

* ----------------------------------------------------------------------
* NMOS reference, 8 uA = 64 units
* ----------------------------------------------------------------------
* The pin is the gate of a 64-unit replica whose drain sits under a
* cascode on VCN, so reference and units see the same Vds. XR1 and XR2
* share one unit Vgs (0.62 V at ff, 105 C), which leaves them 0.22 V of
* margin together, so VCN splits it between them.
* Every sink on VBN is built as the unit is, two 2u/10u devices in series
* with the lower one (suffix S) in triode, so it keeps its ratio to the
* unit over corners.
XR1   iref   vcn   nref   vss  sg13_hv_nmos  w=16u  l=1u   m=1   ; 4 x the cell cascode
XR4   iref   iref  nref   vss  sg13_hv_nmos  w=32u  l=1u         ; carries IREF until VCN is up
XR2   nref   iref  r2mid  vss  sg13_hv_nmos  w=2u   l=10u  m=64  ; 64 units
XR2S  r2mid  iref  vss    vss  sg13_hv_nmos  w=2u   l=10u  m=64

* VBN filter
* The gates of the series units add about 54 pF to the 4 pF MIM capacitor,
* which puts the corner near 180 kHz with 15 kohm (AC deck of the bias and
* the schematic array at tt, run by hand). OUT still comes within 0.5 LSB
* 3.9 us after power-up at tt, so the resistor keeps its value and the
* filter takes the lower corner.
XRF1  iref  vbn  vss  rhigh  w=0.5u  l=5.5u                    ; 15 kohm
XCF1  vbn   vss  cap_cmim  w=52u  l=52u

* ----------------------------------------------------------------------
* Cascode gate VCN
* ----------------------------------------------------------------------
* A replica of the thermometer cascode stands on a long device whose
* gate is also on VCN, so the pair acts as one long diode. The lower
* device runs near triode and leaves the units 0.11 V to 0.13 V over
* Vdsat at every corner. On 184 kohm of rppd the +-10 % sheet spread
* moved 0.07 V between XR1 and the reference units, which share only
* 0.22 V at ff, 105 C.
XD1   dref   vbn   d1mid  vss   sg13_hv_nmos  w=2u  l=10u   m=16  ; 2 uA, no cascode needed
XD1S  d1mid  vbn   vss    vss   sg13_hv_nmos  w=2u  l=10u   m=16
XD3   dref   dref  avdd   avdd  sg13_hv_pmos  w=2u  l=10u          ; long mirror, 2 uA to VCN
XD4   vcn    dref  avdd   avdd  sg13_hv_pmos  w=2u  l=10u
XMN   vcn    vcn   vrn    vss   sg13_hv_nmos  w=4u  l=1u          ; thermometer cascode at its 2 uA
XRN   vrn    vcn   vss    vss   sg13_hv_nmos  w=1u  l=5.2u        ; 5u left XR2 0.099 V at ff, -40 C

* ----------------------------------------------------------------------
* PMOS reference, 4 uA = 1/4 of the mid-scale source
* ----------------------------------------------------------------------
XA1   pref   vcn   amid   vss   sg13_hv_nmos  w=8u   l=1u          ; twice the cell cascode
XA2   amid   vbn   a2mid  vss   sg13_hv_nmos  w=2u   l=10u  m=32  ; 4 uA, 32 units
XA2S  a2mid  vbn   vss    vss   sg13_hv_nmos  w=2u   l=10u  m=32
XP1   pref   vcp   pmid   avdd  sg13_hv_pmos  w=16u  l=1u          ; mid-scale cascode / 4
XP2   pmid   pref  avdd   avdd  sg13_hv_pmos  w=32u  l=10u         ; two mid-scale slices

* VBP filter
* The capacitor goes to AVDD, so the slices' Vsg holds still when AVDD
* moves. It also holds VBP at AVDD while the supplies ramp.
XRF2  pref  vbp  vss  rhigh  w=0.5u  l=5.5u                    ; 15 kohm
XCF2  vbp   avdd  cap_cmim  w=52u  l=52u

* start-up
* SU follows AVDD up through XCSU and pulls VBP down until VCN is up,
* which turns XSU2 on and holds SU at VSS. Nothing else drives SU and
* VCN does not depend on VBP, so there is no loop and no second
* operating point, and no current flows once SU is low.
XSU1  vbp   su    vss    vss   sg13_hv_nmos  w=1u    l=1u          ; sinks tens of uA from the VBP filter
XSU2  su    vcn   vss    vss   sg13_hv_nmos  w=1u    l=1u          ; outpulls XCSU once VCN is up
XCSU  su    avdd  cap_cmim  w=10u  l=10u                      ; 150 fF

* cascode gate VCP, 4 uA
* The same scheme as VCN gives the mid-scale slices 0.48 V at tt, so at
* AVDD 3.0 V and OUT 2.1 V slices and cascode each keep 0.17 V or more.
XB1   vcp    vcp   vpr    avdd  sg13_hv_pmos  w=16u   l=1u         ; mid-scale cascode at 4 uA
XRP   avdd   vpr   vss    rppd  w=0.5u  l=231u                 ; 120 kohm
XB2   vcp    vbn   b2mid  vss   sg13_hv_nmos  w=2u    l=10u  m=32  ; 4 uA, 32 units
XB2S  b2mid  vbn   vss    vss   sg13_hv_nmos  w=2u    l=10u  m=32

* ----------------------------------------------------------------------
* Switch level VSWH
* ----------------------------------------------------------------------
* Three diodes stacked under a 1 uA source: a level device for X, a
* replica of the thermometer switch at half its current, and a replica
* of the follower at a quarter of its current. The follower then sets
* VSWH one switch Vgs above X, tracking the switch threshold.
* The stack puts ngate at 2.84 V at ss, -40 C, so the source gets its own
* mirror in weak inversion (Vdsat near 85 mV) instead of hanging on VBP.
XL1   lref   vbn    l1mid  vss   sg13_hv_nmos  w=2u   l=10u  m=8   ; 1 uA
XL1S  l1mid  vbn    vss    vss   sg13_hv_nmos  w=2u   l=10u  m=8
XL2   lref   lref   avdd   avdd  sg13_hv_pmos  w=40u  l=1u         ; matches XV1
XV1   ngate  lref   avdd   avdd  sg13_hv_pmos  w=40u  l=1u         ; 1 uA, weak inversion
XV2   ngate  ngate  nsw    vss   sg13_hv_nmos  w=40u  l=0.5u       ; follower replica
XV3   nsw    nsw    nx     vss   sg13_hv_nmos  w=1u   l=0.5u       ; switch replica
XV4   nx     nx     vss    vss   sg13_hv_nmos  w=3u   l=5u         ; X level, cascodes keep 0.15 V at ff, 105 C
XCV1  ngate  vss    cap_cmim  w=20u  l=20u

* follower, 4 uA
XF1   avdd   ngate  vswh   vss  sg13_hv_nmos  w=160u  l=0.5u        ; low density for a low ngate
XF2   vswh   vbn    f2mid  vss  sg13_hv_nmos  w=2u    l=10u  m=32  ; 4 uA, 32 units
XF2S  f2mid  vbn    vss    vss  sg13_hv_nmos  w=2u    l=10u  m=32
XCV2  vswh   vss    cap_cmim  w=82u  l=82u                         ; 10 pF, carries the gate charge

.ends bontra_bias
