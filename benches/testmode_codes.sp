* Bontra test mode: codes at the switches from the rise of TE, hold count 1
.include ../spice/bontra_analog.spice
.include ../spice/bontra_top.spice
.include ../build/flow/bontra_seq.spice
.include testmode_fixture.inc

* ----------------------------------------------------------------------
* hold count 1 on D, two clocks a code
* ----------------------------------------------------------------------
Bd0     d0s    0  V = v(dvdd)
Bd1     d1s    0  V = 0
Bd2     d2s    0  V = 0
Bd3     d3s    0  V = 0
Bd4     d4s    0  V = 0
Bd5     d5s    0  V = 0
Bd6     d6s    0  V = 0
Bd7     d7s    0  V = 0

* ----------------------------------------------------------------------
* run
* ----------------------------------------------------------------------
* Code 5 of the up ramp is loaded at the 13th rising edge after TE rises
* (675 ns) and read at the falling edges of 700 and 750 ns.
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(te) v(tes) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
save v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8)
save v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
save v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3)
tran 1n 760n 0 2n
let t1 = v(xdut.t1)
let t2 = v(xdut.t2)
let t3 = v(xdut.t3)
let t4 = v(xdut.t4)
let t5 = v(xdut.t5)
let t6 = v(xdut.t6)
let t7 = v(xdut.t7)
let t8 = v(xdut.t8)
let t9 = v(xdut.t9)
let t10 = v(xdut.t10)
let t11 = v(xdut.t11)
let t12 = v(xdut.t12)
let t13 = v(xdut.t13)
let t14 = v(xdut.t14)
let t15 = v(xdut.t15)
let b0 = v(xdut.b0)
let b1 = v(xdut.b1)
let b2 = v(xdut.b2)
let b3 = v(xdut.b3)
wrdata testmode_codes.txt clk te tes d0 d1 d2 d3 d4 d5 d6 d7 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3
.endc
.end
