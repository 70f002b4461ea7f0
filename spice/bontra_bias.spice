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
XRF1  iref  vbn  vss  rhigh  w=0.5u  l=5.5u
XCF1  vbn   vss  cap_cmim  w=52u  l=52u

* ----------------------------------------------------------------------
* Cascode gate VCN
* ----------------------------------------------------------------------
* A replica of the thermometer cascode sits on 2 uA through rppd, so
* the units see 0.37 V at tt at both -40 C and 105 C, while their Vdsat
* goes from 0.17 V to 0.21 V. A diode in strong inversion gave the units
* 0.1 V more at 105 C than at -40 C, which XR1 could not take.
XD1   dref  vbn   vss    vss   sg13_hv_nmos  w=1u   l=10u  m=16   ; 2 uA, no cascode needed
XD3   dref  dref  avdd   avdd  sg13_hv_pmos  w=2u   l=10u
XD4   vcn   dref  avdd   avdd  sg13_hv_pmos  w=2u   l=10u
XMN   vcn   vcn   vrn    vss   sg13_hv_nmos  w=4u    l=1u          ; thermometer cascode at its 2 uA
XRN   vrn   vss   vss    rppd  w=0.5u  l=354u                ; +-10 % over the corners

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
XRF2  pref  vbp  vss  rhigh  w=0.5u  l=5.5u
XCF2  vbp   avdd  cap_cmim  w=52u  l=52u

* start-up
* SU follows AVDD up through XCSU and pulls VBP down until VCN is up,
* which turns XSU2 on and holds SU at VSS. Nothing else drives SU and
* VCN does not depend on VBP, so there is no loop and no second
* operating point, and no current flows once SU is low.
XSU1  vbp   su    vss    vss   sg13_hv_nmos  w=1u    l=1u
XSU2  su    vcn   vss    vss   sg13_hv_nmos  w=1u    l=1u
XCSU  su    avdd  cap_cmim  w=10u  l=10u

* cascode gate VCP, 4 uA
* The same scheme as VCN gives the mid-scale slices 0.48 V at tt, so at
* AVDD 3.0 V and OUT 2.1 V slices and cascode each keep 0.17 V or more.
XB1   vcp   vcp   vpr    avdd  sg13_hv_pmos  w=16u   l=1u         ; mid-scale cascode at 4 uA
XRP   avdd  vpr   vss    rppd  w=0.5u  l=231u                ; 120 kohm
XB2   vcp   vbn   vss    vss   sg13_hv_nmos  w=1u    l=10u  m=32

* ----------------------------------------------------------------------
* Switch level VSWH
* ----------------------------------------------------------------------
* Three diodes stacked under a 1 uA source: a level device for X, a
* replica of the thermometer switch at half its current, and a replica
* of the follower at a quarter of its current. The follower then sets
* VSWH one switch Vgs above X, tracking the switch threshold.
XV1   ngate  vbp    avdd  avdd  sg13_hv_pmos  w=8u  l=10u          ; 1 uA, half a mid-scale slice
XV2   ngate  ngate  nsw   vss   sg13_hv_nmos  w=10u  l=0.5u         ; follower replica
XV3   nsw    nsw    nx    vss   sg13_hv_nmos  w=1u  l=0.5u         ; switch replica
XV4   nx     nx     vss   vss   sg13_hv_nmos  w=2u  l=5u           ; X level
XCV1  ngate  vss    cap_cmim  w=20u  l=20u

* follower, 4 uA
XF1   avdd  ngate  vswh  vss  sg13_hv_nmos  w=40u  l=0.5u
XF2   vswh  vbn    vss   vss  sg13_hv_nmos  w=1u  l=10u  m=32
XCV2  vswh  vss    cap_cmim  w=82u  l=82u                        ; 10 pF, carries the gate charge

.ends bontra_bias
