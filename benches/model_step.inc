* ----------------------------------------------------------------------
* model_step.inc: half-scale code step and back, current at the pin
* ----------------------------------------------------------------------
.include tran_fixture.inc

* code 64 until 55 ns, 192 until 205 ns, then 64
* Registered at the next rising edge, so the switches move at 100 ns
* and 250 ns. The settling fit reads two clock periods before each edge
* and three after it, so the first edge comes two periods after the
* operating point and the record ends three after the second.
Vd0  d0s  0  0
Vd1  d1s  0  0
Vd2  d2s  0  0
Vd3  d3s  0  0
Vd4  d4s  0  0
Vd5  d5s  0  0
Vd6  d6s  0  {dvdd}
Vd7  d7s  0  PWL(0 0 55n 0 55.2n {dvdd} 205n {dvdd} 205.2n 0)
Vte  tesrc  0  0

.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vpin)
tran 0.5n 405n
let clk = v(clk)
let isunk = -i(vpin)
wrdata model_step.txt isunk clk
.endc
