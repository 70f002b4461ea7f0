* ----------------------------------------------------------------------
* bontra_bias.spice: wide-swing cascode bias from IREF, with VSWH
* ----------------------------------------------------------------------
.subckt bontra_bias iref vbn vcn vbp vcp vswh avdd vss

* ----------------------------------------------------------------------
* NMOS reference, 8 uA = 64 units
* ----------------------------------------------------------------------
* The pin is the gate of a 64-unit replica whose drain sits under a
* cascode on VCN, so reference and units see the same Vds. XR1 and XR2
* share one unit Vgs (0.63 V at ff, 105 C), which leaves them 0.25 V of
* margin together, so VCN splits it between them.
XR1   iref  vcn   nref   vss  sg13_hv_nmos  w=16u  l=1u   m=1   ; 4 x the cell cascode
XR4   iref  iref  nref   vss  sg13_hv_nmos  w=32u  l=1u         ; carries IREF until VCN is up
XR2   nref  iref  vss    vss  sg13_hv_nmos  w=1u   l=10u  m=64  ; 64 units

* VBN filter
* The unit gates add about 20 pF to the MIM capacitor (from the settling
* time constant in make powerup), so 15 kohm still puts the corner near
* 240 kHz. With 60 kohm OUT took 9 us to settle after power-up.
XRF1  iref  vbn  vss  rhigh  w=0.5u  l=5.5u                    ; 15 kohm
XCF1  vbn   vss  cap_cmim  w=52u  l=52u

* ----------------------------------------------------------------------
* Cascode gate VCN
* ----------------------------------------------------------------------
* A replica of the thermometer cascode stands on a long device whose
* gate is also on VCN, so the pair acts as one long diode. The lower
* device runs near triode and leaves the units 0.11 V to 0.17 V over
* Vdsat at every corner. On 184 kohm of rppd the +-10 % sheet spread
* moved 0.07 V between XR1 and the reference units, which share only
* 0.25 V at ff, 105 C.
XD1   dref  vbn   vss    vss   sg13_hv_nmos  w=1u   l=10u  m=16   ; 2 uA, no cascode needed
XD3   dref  dref  avdd   avdd  sg13_hv_pmos  w=2u   l=10u
XD4   vcn   dref  avdd   avdd  sg13_hv_pmos  w=2u   l=10u
XMN   vcn   vcn   vrn    vss   sg13_hv_nmos  w=4u   l=1u          ; thermometer cascode at its 2 uA
XRN   vrn   vcn   vss    vss   sg13_hv_nmos  w=1u   l=5u          ; 4.5u and 5.5u left XR1 or the units short

* ----------------------------------------------------------------------
* PMOS reference, 4 uA = 1/4 of the mid-scale source
* ----------------------------------------------------------------------
XA1   pref  vcn   amid   vss  sg13_hv_nmos  w=8u   l=1u          ; twice the cell cascode
XA2   amid  vbn   vss    vss  sg13_hv_nmos  w=1u   l=10u  m=32
XP1   pref  vcp   pmid   avdd  sg13_hv_pmos  w=16u  l=1u          ; mid-scale cascode / 4
XP2   pmid  pref  avdd   avdd  sg13_hv_pmos  w=32u  l=10u         ; two mid-scale slices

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
XB1   vcp   vcp   vpr    avdd  sg13_hv_pmos  w=16u   l=1u         ; mid-scale cascode at 4 uA
XRP   avdd  vpr   vss    rppd  w=0.5u  l=231u                ; 120 kohm
XB2   vcp   vbn   vss    vss   sg13_hv_nmos  w=1u    l=10u  m=32  ; 4 uA, 32 units

* ----------------------------------------------------------------------
* Switch level VSWH
* ----------------------------------------------------------------------
* Three diodes stacked under a 1 uA source: a level device for X, a
* replica of the thermometer switch at half its current, and a replica
* of the follower at a quarter of its current. The follower then sets
* VSWH one switch Vgs above X, tracking the switch threshold.
* The stack puts ngate at 2.84 V at ss, -40 C, so the source gets its own
* mirror in weak inversion (Vdsat near 85 mV) instead of hanging on VBP.
XL1   lref   vbn    vss   vss   sg13_hv_nmos  w=1u   l=10u  m=8   ; 1 uA
XL2   lref   lref   avdd  avdd  sg13_hv_pmos  w=40u  l=1u          ; matches XV1
XV1   ngate  lref   avdd  avdd  sg13_hv_pmos  w=40u  l=1u          ; 1 uA, weak inversion
XV2   ngate  ngate  nsw   vss   sg13_hv_nmos  w=40u  l=0.5u        ; follower replica
XV3   nsw    nsw    nx    vss   sg13_hv_nmos  w=1u   l=0.5u        ; switch replica
XV4   nx     nx     vss   vss   sg13_hv_nmos  w=3u   l=5u          ; X level, cascodes keep 0.15 V at ff, 105 C
XCV1  ngate  vss    cap_cmim  w=20u  l=20u

* follower, 4 uA
XF1   avdd  ngate  vswh  vss  sg13_hv_nmos  w=160u  l=0.5u        ; low density for a low ngate
XF2   vswh  vbn    vss   vss  sg13_hv_nmos  w=1u  l=10u  m=32
XCV2  vswh  vss    cap_cmim  w=82u  l=82u                        ; 10 pF, carries the gate charge

.ends bontra_bias
