* Bontra driver: mid-scale major carry, 127 to 128 and back
.include ../spice/bontra_analog.spice
.include ../spice/bontra_top.spice
.include ../spice/bontra_logic.spice
.include ../spice/bontra_bias.spice
.include ../spice/bontra_midscale.spice
.include ../spice/bontra_testmux.spice

* The array is the extracted layout, as in every bench of the whole IP.
* make builds it before the sign-off.
.include ../build/extracted/bontra_array.spice

.include tran_fixture.inc

* code 127 until 205 ns, 128 until 355 ns, then 127
* Registered at the next rising edge, so the switches move at 250 ns
* and 400 ns. The operating point may hold another code (code 0 at
* ss_cold), which the edge at 50 ns replaces, so the first step waits
* until VSWH has recovered within 0.2 mV. After 150 ns the load current
* is within 0.002 LSB of its value after 400 ns.
Vd0  d0s  0  PWL(0 {dvdd} 205n {dvdd} 205.2n 0 355n 0 355.2n {dvdd})
Vd1  d1s  0  PWL(0 {dvdd} 205n {dvdd} 205.2n 0 355n 0 355.2n {dvdd})
Vd2  d2s  0  PWL(0 {dvdd} 205n {dvdd} 205.2n 0 355n 0 355.2n {dvdd})
Vd3  d3s  0  PWL(0 {dvdd} 205n {dvdd} 205.2n 0 355n 0 355.2n {dvdd})
Vd4  d4s  0  PWL(0 {dvdd} 205n {dvdd} 205.2n 0 355n 0 355.2n {dvdd})
Vd5  d5s  0  PWL(0 {dvdd} 205n {dvdd} 205.2n 0 355n 0 355.2n {dvdd})
Vd6  d6s  0  PWL(0 {dvdd} 205n {dvdd} 205.2n 0 355n 0 355.2n {dvdd})
Vd7  d7s  0  PWL(0 0 205n 0 205.2n {dvdd} 355n {dvdd} 355.2n 0)
Vte  tesrc  0  0

.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vres) v(xdut.xcore.vswh) v(xdut.xcore.t8on) v(xdut.xcore.t8off)
+ v(xdut.xcore.b3on) v(xdut.xcore.b3off) v(xdut.xcore.b0on) v(xdut.xcore.b0off)
tran 1n 550n
let iload = -i(vres)
let clk = v(clk)
let vswh = v(xdut.xcore.vswh)
let t8on = v(xdut.xcore.t8on)
let t8off = v(xdut.xcore.t8off)
let b3on = v(xdut.xcore.b3on)
let b3off = v(xdut.xcore.b3off)
let b0on = v(xdut.xcore.b0on)
let b0off = v(xdut.xcore.b0off)
wrdata driver.txt iload vswh clk t8on t8off b3on b3off b0on b0off
.endc
.end
