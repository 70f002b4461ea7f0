* ----------------------------------------------------------------------
* bontra_driver.spice: latch, level shifter and switch-gate driver
* ----------------------------------------------------------------------
.subckt bontra_driver d clk on off avdd vswh dvdd vss

* ----------------------------------------------------------------------
* clock and data phases
* ----------------------------------------------------------------------
* The input pull-ups are enabled by clkd, one inverter after clkb, so the
* falling latch output always leads the rising one.
XM1   clkb   clk    vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u
XM2   clkb   clk    dvdd   dvdd   sg13_lv_pmos  w=1u    l=0.13u
XM3   clkd   clkb   vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u
XM4   clkd   clkb   dvdd   dvdd   sg13_lv_pmos  w=1u    l=0.13u
XM5   db     d      vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u
XM6   db     d      dvdd   dvdd   sg13_lv_pmos  w=1u    l=0.13u

* ----------------------------------------------------------------------
* latch on DVDD
* ----------------------------------------------------------------------
* input stages, enabled while clk is low
XM7   latb   clkb   n1     vss    sg13_lv_nmos  w=1u    l=0.13u   ; drives 3u level-shifter gate
XM8   n1     d      vss    vss    sg13_lv_nmos  w=1u    l=0.13u
XM9   latb   clkd   p1     dvdd   sg13_lv_pmos  w=1u    l=0.13u   ; weaker than the pull-down, low crossing
XM10  p1     d      dvdd   dvdd   sg13_lv_pmos  w=1u    l=0.13u
XM11  lat    clkb   n2     vss    sg13_lv_nmos  w=1u    l=0.13u
XM12  n2     db     vss    vss    sg13_lv_nmos  w=1u    l=0.13u
XM13  lat    clkd   p2     dvdd   sg13_lv_pmos  w=1u    l=0.13u
XM14  p2     db     dvdd   dvdd   sg13_lv_pmos  w=1u    l=0.13u

* feedback, enabled while clk is high
* The feedback is cut while clk is low, so the operating point with clk
* low has one solution. Keep d at 0 or DVDD in DC benches, because with d
* between the levels both latch outputs can sit low and the level shifter
* then keeps its previous state.
XM15  latb   clkd   n3     vss    sg13_lv_nmos  w=0.3u  l=0.13u   ; holds only, no ratio to win
XM16  n3     lat    vss    vss    sg13_lv_nmos  w=0.3u  l=0.13u
XM17  latb   clkb   p3     dvdd   sg13_lv_pmos  w=0.3u  l=0.13u
XM18  p3     lat    dvdd   dvdd   sg13_lv_pmos  w=0.3u  l=0.13u
XM19  lat    clkd   n4     vss    sg13_lv_nmos  w=0.3u  l=0.13u
XM20  n4     latb   vss    vss    sg13_lv_nmos  w=0.3u  l=0.13u
XM21  lat    clkb   p4     dvdd   sg13_lv_pmos  w=0.3u  l=0.13u
XM22  p4     latb   dvdd   dvdd   sg13_lv_pmos  w=0.3u  l=0.13u

* ----------------------------------------------------------------------
* level shifter to AVDD
* ----------------------------------------------------------------------
XM23  shb    lat    vss    vss    sg13_hv_nmos  w=3u    l=0.45u   ; Vgs only 1.08 V at ss_cold, Vt 0.73 V
XM24  sh     latb   vss    vss    sg13_hv_nmos  w=3u    l=0.45u
XM25  shb    sh     avdd   avdd   sg13_hv_pmos  w=0.3u  l=0.8u    ; weak, flips at ss_cold and 3.6 V
XM26  sh     shb    avdd   avdd   sg13_hv_pmos  w=0.3u  l=0.8u    ; slow rise keeps the gate crossing high

* ----------------------------------------------------------------------
* switch-gate inverters on VSWH
* ----------------------------------------------------------------------
XM27  on     shb    vss    vss    sg13_hv_nmos  w=0.4u  l=0.6u    ; slow fall, gates cross above 60 %
XM28  on     shb    vswh   vswh   sg13_hv_pmos  w=1.2u  l=0.4u    ; 2u x 0.5u switch gate within 0.3 ns
XM29  off    sh     vss    vss    sg13_hv_nmos  w=0.4u  l=0.6u
XM30  off    sh     vswh   vswh   sg13_hv_pmos  w=1.2u  l=0.4u

* wire loads
XC1   lat    vss    cparasitic  c=1f
XC2   latb   vss    cparasitic  c=1f
XC3   sh     vss    cparasitic  c=1f
XC4   shb    vss    cparasitic  c=1f

.ends bontra_driver
