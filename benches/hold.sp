* Bontra hold margin: register and decoder against the latches closing
.include ../spice/bontra_analog.spice
.include ../spice/bontra_top.spice
.include tran_fixture.inc

* codes 0 255 127 128 0 255 0 128 127, one a clock
* D moves 5 ns after each falling CLK edge and is registered at the next
* rising edge, so every latch input changes just after a rising edge,
* while the latches close.
Vd0  d0s  0  PWL(0 0 55n 0 55.2n {dvdd} 155n {dvdd} 155.2n 0 255n 0 255.2n {dvdd} 305n {dvdd} 305.2n 0 405n 0 405.2n {dvdd})
Vd1  d1s  0  PWL(0 0 55n 0 55.2n {dvdd} 155n {dvdd} 155.2n 0 255n 0 255.2n {dvdd} 305n {dvdd} 305.2n 0 405n 0 405.2n {dvdd})
Vd2  d2s  0  PWL(0 0 55n 0 55.2n {dvdd} 155n {dvdd} 155.2n 0 255n 0 255.2n {dvdd} 305n {dvdd} 305.2n 0 405n 0 405.2n {dvdd})
Vd3  d3s  0  PWL(0 0 55n 0 55.2n {dvdd} 155n {dvdd} 155.2n 0 255n 0 255.2n {dvdd} 305n {dvdd} 305.2n 0 405n 0 405.2n {dvdd})
Vd4  d4s  0  PWL(0 0 55n 0 55.2n {dvdd} 155n {dvdd} 155.2n 0 255n 0 255.2n {dvdd} 305n {dvdd} 305.2n 0 405n 0 405.2n {dvdd})
Vd5  d5s  0  PWL(0 0 55n 0 55.2n {dvdd} 155n {dvdd} 155.2n 0 255n 0 255.2n {dvdd} 305n {dvdd} 305.2n 0 405n 0 405.2n {dvdd})
Vd6  d6s  0  PWL(0 0 55n 0 55.2n {dvdd} 155n {dvdd} 155.2n 0 255n 0 255.2n {dvdd} 305n {dvdd} 305.2n 0 405n 0 405.2n {dvdd})
Vd7  d7s  0  PWL(0 0 55n 0 55.2n {dvdd} 105n {dvdd} 105.2n 0 155n 0 155.2n {dvdd} 205n {dvdd} 205.2n 0 255n 0 255.2n {dvdd} 305n {dvdd} 305.2n 0 355n 0 355.2n {dvdd} 405n {dvdd} 405.2n 0)
Vte  tesrc  0  0

.control
set wr_singlescale
set wr_vecnames
save v(clk)
+ v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8)
+ v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
+ v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3)
+ v(xdut.xcore.xdt1.lat) v(xdut.xcore.xdt2.lat) v(xdut.xcore.xdt3.lat) v(xdut.xcore.xdt4.lat)
+ v(xdut.xcore.xdt5.lat) v(xdut.xcore.xdt6.lat) v(xdut.xcore.xdt7.lat) v(xdut.xcore.xdt8.lat)
+ v(xdut.xcore.xdt9.lat) v(xdut.xcore.xdt10.lat) v(xdut.xcore.xdt11.lat) v(xdut.xcore.xdt12.lat)
+ v(xdut.xcore.xdt13.lat) v(xdut.xcore.xdt14.lat) v(xdut.xcore.xdt15.lat)
+ v(xdut.xcore.xdb0.lat) v(xdut.xcore.xdb1.lat) v(xdut.xcore.xdb2.lat) v(xdut.xcore.xdb3.lat)
tran 1n 450n
let clk = v(clk)
let in_t1 = v(xdut.t1)
let in_t2 = v(xdut.t2)
let in_t3 = v(xdut.t3)
let in_t4 = v(xdut.t4)
let in_t5 = v(xdut.t5)
let in_t6 = v(xdut.t6)
let in_t7 = v(xdut.t7)
let in_t8 = v(xdut.t8)
let in_t9 = v(xdut.t9)
let in_t10 = v(xdut.t10)
let in_t11 = v(xdut.t11)
let in_t12 = v(xdut.t12)
let in_t13 = v(xdut.t13)
let in_t14 = v(xdut.t14)
let in_t15 = v(xdut.t15)
let in_b0 = v(xdut.b0)
let in_b1 = v(xdut.b1)
let in_b2 = v(xdut.b2)
let in_b3 = v(xdut.b3)
let out_t1 = v(xdut.xcore.xdt1.lat)
let out_t2 = v(xdut.xcore.xdt2.lat)
let out_t3 = v(xdut.xcore.xdt3.lat)
let out_t4 = v(xdut.xcore.xdt4.lat)
let out_t5 = v(xdut.xcore.xdt5.lat)
let out_t6 = v(xdut.xcore.xdt6.lat)
let out_t7 = v(xdut.xcore.xdt7.lat)
let out_t8 = v(xdut.xcore.xdt8.lat)
let out_t9 = v(xdut.xcore.xdt9.lat)
let out_t10 = v(xdut.xcore.xdt10.lat)
let out_t11 = v(xdut.xcore.xdt11.lat)
let out_t12 = v(xdut.xcore.xdt12.lat)
let out_t13 = v(xdut.xcore.xdt13.lat)
let out_t14 = v(xdut.xcore.xdt14.lat)
let out_t15 = v(xdut.xcore.xdt15.lat)
let out_b0 = v(xdut.xcore.xdb0.lat)
let out_b1 = v(xdut.xcore.xdb1.lat)
let out_b2 = v(xdut.xcore.xdb2.lat)
let out_b3 = v(xdut.xcore.xdb3.lat)
wrdata hold.txt clk in_t1 in_t2 in_t3 in_t4 in_t5 in_t6 in_t7 in_t8 in_t9 in_t10 in_t11 in_t12 in_t13 in_t14 in_t15 in_b0 in_b1 in_b2 in_b3
+ out_t1 out_t2 out_t3 out_t4 out_t5 out_t6 out_t7 out_t8 out_t9 out_t10 out_t11 out_t12 out_t13 out_t14 out_t15 out_b0 out_b1 out_b2 out_b3
.endc
.end
