* Bontra settling: mid-scale major carry, 127 to 128 and back
.include ../spice/bontra_analog.spice
.include ../spice/bontra_top.spice
.include tran_fixture.inc

* code 127 until 305 ns, 128 until 705 ns, then 127
* Registered at the next rising edge, so the switches move at 350 ns
* and 750 ns.
Vd0  d0s  0  PWL(0 {dvdd} 305n {dvdd} 305.2n 0 705n 0 705.2n {dvdd})
Vd1  d1s  0  PWL(0 {dvdd} 305n {dvdd} 305.2n 0 705n 0 705.2n {dvdd})
Vd2  d2s  0  PWL(0 {dvdd} 305n {dvdd} 305.2n 0 705n 0 705.2n {dvdd})
Vd3  d3s  0  PWL(0 {dvdd} 305n {dvdd} 305.2n 0 705n 0 705.2n {dvdd})
Vd4  d4s  0  PWL(0 {dvdd} 305n {dvdd} 305.2n 0 705n 0 705.2n {dvdd})
Vd5  d5s  0  PWL(0 {dvdd} 305n {dvdd} 305.2n 0 705n 0 705.2n {dvdd})
Vd6  d6s  0  PWL(0 {dvdd} 305n {dvdd} 305.2n 0 705n 0 705.2n {dvdd})
Vd7  d7s  0  PWL(0 0 305n 0 305.2n {dvdd} 705n {dvdd} 705.2n 0)
Vte  tesrc  0  0

.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vres) v(xdut.xcore.vswh) v(xdut.xcore.t8on) v(xdut.xcore.t8off)
+ v(xdut.xcore.b3on) v(xdut.xcore.b3off) v(xdut.xcore.b0on) v(xdut.xcore.b0off)
tran 1n 1150n
let iload = -i(vres)
let clk = v(clk)
let vswh = v(xdut.xcore.vswh)
let t8on = v(xdut.xcore.t8on)
let t8off = v(xdut.xcore.t8off)
let b3on = v(xdut.xcore.b3on)
let b3off = v(xdut.xcore.b3off)
let b0on = v(xdut.xcore.b0on)
let b0off = v(xdut.xcore.b0off)
wrdata settling.txt iload vswh clk t8on t8off b3on b3off b0on b0off
.endc
.end
