* ----------------------------------------------------------------------
* model_step.inc: half-scale code step and back, current at the pin
* ----------------------------------------------------------------------
.include tran_fixture.inc

* code 64 until 155 ns, 192 until 355 ns, then 64
* Registered at the next rising edge, so the switches move at 200 ns
* and 400 ns.
Vd0  d0s  0  0
Vd1  d1s  0  0
Vd2  d2s  0  0
Vd3  d3s  0  0
Vd4  d4s  0  0
Vd5  d5s  0  0
Vd6  d6s  0  PWL(0 {dvdd} 155n {dvdd} 155.2n 0 355n 0 355.2n {dvdd})
Vd7  d7s  0  PWL(0 0 155n 0 155.2n {dvdd} 355n {dvdd} 355.2n 0)
Vte  tes  0  0

.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vpin)
tran 0.5n 560n
let clk = v(clk)
let isunk = -i(vpin)
wrdata model_step.txt isunk clk
.endc
