* ----------------------------------------------------------------------
* bontra_driver.spice: latch, level shifter and switch-gate driver
* ----------------------------------------------------------------------
.subckt bontra_driver d clk on off avdd vswh dvdd vss

* ----------------------------------------------------------------------
* latch on DVDD
* ----------------------------------------------------------------------
* Transmission-gate latch: the input gate is open and the feedback gate
* shut while clk is low, so the operating point with clk low has one
* solution. Each DC code step then costs Newton about 13 iterations
* against 35 for a clocked-inverter latch.
XM1   clkb   clk    vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u
XM2   clkb   clk    dvdd   dvdd   sg13_lv_pmos  w=1u    l=0.13u
XM3   d      clkb   mid    vss    sg13_lv_nmos  w=0.5u  l=0.13u   ; input gate
XM4   d      clk    mid    dvdd   sg13_lv_pmos  w=0.5u  l=0.13u
XM5   lat    clk    mid    vss    sg13_lv_nmos  w=0.3u  l=0.13u   ; feedback gate, holds only
XM6   lat    clkb   mid    dvdd   sg13_lv_pmos  w=0.3u  l=0.13u

* complementary outputs
* Weak pull-ups make a rising bit cross low at the latch. A falling bit
* crosses near 0.9 V; both level-shifter pull-downs then conduct for a
* moment, both switch gates stay high, and the pair is never off together.
XM7   latb   mid    vss    vss    sg13_lv_nmos  w=1u    l=0.13u   ; drives 3u level-shifter gate
XM8   latb   mid    dvdd   dvdd   sg13_lv_pmos  w=0.5u  l=0.13u
XM9   lat    latb   vss    vss    sg13_lv_nmos  w=1u    l=0.13u
XM10  lat    latb   dvdd   dvdd   sg13_lv_pmos  w=0.5u  l=0.13u

* ----------------------------------------------------------------------
* level shifter to AVDD
* ----------------------------------------------------------------------
XM11  shb    lat    vss    vss    sg13_hv_nmos  w=3u    l=0.45u   ; Vgs only 1.08 V at ss_cold, Vt 0.73 V
XM12  sh     latb   vss    vss    sg13_hv_nmos  w=3u    l=0.45u
XM13  shb    sh     avdd   avdd   sg13_hv_pmos  w=0.3u  l=0.8u    ; weak, flips at ss_cold and 3.6 V
XM14  sh     shb    avdd   avdd   sg13_hv_pmos  w=0.3u  l=0.8u    ; slow rise keeps the gate crossing high

* ----------------------------------------------------------------------
* switch-gate inverters on VSWH
* ----------------------------------------------------------------------
XM15  on     shb    vss    vss    sg13_hv_nmos  w=0.4u  l=0.6u    ; slow fall, gates cross above 60 %
XM16  on     shb    vswh   vswh   sg13_hv_pmos  w=1.2u  l=0.4u    ; 2u x 0.5u switch gate within 0.3 ns
XM17  off    sh     vss    vss    sg13_hv_nmos  w=0.4u  l=0.6u
XM18  off    sh     vswh   vswh   sg13_hv_pmos  w=1.2u  l=0.4u

* wire loads
XC1   lat    vss    cparasitic  c=1f
XC2   latb   vss    cparasitic  c=1f
XC3   sh     vss    cparasitic  c=1f
XC4   shb    vss    cparasitic  c=1f

.ends bontra_driver
