* ----------------------------------------------------------------------
* bontra_testmux.spice: output and test-pin mux with sense resistor
* ----------------------------------------------------------------------
.subckt bontra_testmux iout out tp te avdd dvdd vss

* te complement on DVDD
XM1  te_b        te          vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u
XM2  te_b        te          dvdd  dvdd  sg13_lv_pmos  w=1u    l=0.13u

* level shifter to AVDD
XM3  lat_b       te          vss   vss   sg13_hv_nmos  w=4u    l=0.45u  ng=2   ; 1.08 V gate at ss_cold, -40 C still overpowers XM5
XM4  lat         te_b        vss   vss   sg13_hv_nmos  w=4u    l=0.45u  ng=2
XM5  lat_b       lat         avdd  avdd  sg13_hv_pmos  w=0.5u  l=1u             ; weak cross pair, slow rise gives the non-overlap
XM6  lat         lat_b       avdd  avdd  sg13_hv_pmos  w=0.5u  l=1u

* PMOS gate drivers
XM7  out_gate_p  lat_b       vss   vss   sg13_hv_nmos  w=1u    l=0.45u
XM8  out_gate_p  lat_b       avdd  avdd  sg13_hv_pmos  w=2u    l=0.4u
XM9  tp_gate_p   lat         vss   vss   sg13_hv_nmos  w=1u    l=0.45u
XM10 tp_gate_p   lat         avdd  avdd  sg13_hv_pmos  w=2u    l=0.4u

* NMOS gate drivers
* Each NMOS gate is the inverse of its own PMOS gate, so every switch turns on
* from the slow latch edge and off from the fast one. The IOUT-OUT gate is then
* off before the IOUT-TP gate turns on, which keeps the discharged 10 pF of the
* tester off OUT when te rises.
XM11 out_gate_n  out_gate_p  vss   vss   sg13_hv_nmos  w=1u    l=0.45u
XM12 out_gate_n  out_gate_p  avdd  avdd  sg13_hv_pmos  w=2u    l=0.4u
XM13 tp_gate_n   tp_gate_p   vss   vss   sg13_hv_nmos  w=1u    l=0.45u
XM14 tp_gate_n   tp_gate_p   avdd  avdd  sg13_hv_pmos  w=2u    l=0.4u

* output gate IOUT-OUT, on in normal mode
XM15 iout        out_gate_n  out   vss   sg13_hv_nmos  w=10u   l=0.45u  ng=2   ; NMOS carries the low end, gate peaks at 510 ohm at ss_cold
XM16 iout        out_gate_p  out   avdd  sg13_hv_pmos  w=20u   l=0.4u   ng=4   ; PMOS carries the high end

* sense resistor
XR1  iout        out         vss   rppd  w=2u  l=114u  b=0                     ; 15 kohm keeps IOUT above 1.2 V at code 255, OUT 1.5 V, rppd wcs

* test gate IOUT-TP, on in test mode
XM17 iout        tp_gate_n   tp    vss   sg13_hv_nmos  w=22u   l=0.45u  ng=4   ; W/L 50, its falling conductance is offset by XM18
XM18 iout        tp_gate_p   tp    avdd  sg13_hv_pmos  w=60u   l=0.4u   ng=8   ; W/L 150, least TP bow at ss_cold for this gate area

* wire loads
XC1  iout        vss         cparasitic  c=20f
XC2  tp          vss         cparasitic  c=30f
XC3  out_gate_p  vss         cparasitic  c=5f
XC4  out_gate_n  vss         cparasitic  c=5f
XC5  tp_gate_p   vss         cparasitic  c=5f
XC6  tp_gate_n   vss         cparasitic  c=5f

.ends bontra_testmux
