* Bontra array: each cell alone, array and bias block only
.include ../spice/bontra_bias.spice
.param vout=1.65
.include cell_order.inc

* KLU solver, as in dc_fixture.inc
.option klu

* ----------------------------------------------------------------------
* Supplies, reference and output
* ----------------------------------------------------------------------
Vavdd   avdd   0     {vdd}
Iref    0      iref  8u
Rref    iref   0     100meg

Vvout   vl     0     {vout}
Vsense  vl     iout  0

Xbias   iref vbn vcn vbp vcp vswh avdd 0 bontra_bias

Xarray  iout avdd vbn vcn
+ t1on t1off t2on t2off t3on t3off t4on t4off t5on t5off
+ t6on t6off t7on t7off t8on t8off t9on t9off t10on t10off
+ t11on t11off t12on t12off t13on t13off t14on t14off t15on t15off
+ b3on b3off b2on b2off b1on b1off b0on b0off 0 bontra_array

* ----------------------------------------------------------------------
* Switch gates
* ----------------------------------------------------------------------
* Each gate is a current source into 100 ohm, VSWH / 100 ohm on the side
* that the cell index selects and none on the other.

Bt1on   0  t1on   I = v(vswh) / 100 * alone(1)
Bt1off  0  t1off  I = v(vswh) / 100 * (1 - alone(1))
Bt2on   0  t2on   I = v(vswh) / 100 * alone(2)
Bt2off  0  t2off  I = v(vswh) / 100 * (1 - alone(2))
Bt3on   0  t3on   I = v(vswh) / 100 * alone(3)
Bt3off  0  t3off  I = v(vswh) / 100 * (1 - alone(3))
Bt4on   0  t4on   I = v(vswh) / 100 * alone(4)
Bt4off  0  t4off  I = v(vswh) / 100 * (1 - alone(4))
Bt5on   0  t5on   I = v(vswh) / 100 * alone(5)
Bt5off  0  t5off  I = v(vswh) / 100 * (1 - alone(5))
Bt6on   0  t6on   I = v(vswh) / 100 * alone(6)
Bt6off  0  t6off  I = v(vswh) / 100 * (1 - alone(6))
Bt7on   0  t7on   I = v(vswh) / 100 * alone(7)
Bt7off  0  t7off  I = v(vswh) / 100 * (1 - alone(7))
Bt8on   0  t8on   I = v(vswh) / 100 * alone(8)
Bt8off  0  t8off  I = v(vswh) / 100 * (1 - alone(8))
Bt9on   0  t9on   I = v(vswh) / 100 * alone(9)
Bt9off  0  t9off  I = v(vswh) / 100 * (1 - alone(9))
Bt10on  0  t10on  I = v(vswh) / 100 * alone(10)
Bt10off 0  t10off I = v(vswh) / 100 * (1 - alone(10))
Bt11on  0  t11on  I = v(vswh) / 100 * alone(11)
Bt11off 0  t11off I = v(vswh) / 100 * (1 - alone(11))
Bt12on  0  t12on  I = v(vswh) / 100 * alone(12)
Bt12off 0  t12off I = v(vswh) / 100 * (1 - alone(12))
Bt13on  0  t13on  I = v(vswh) / 100 * alone(13)
Bt13off 0  t13off I = v(vswh) / 100 * (1 - alone(13))
Bt14on  0  t14on  I = v(vswh) / 100 * alone(14)
Bt14off 0  t14off I = v(vswh) / 100 * (1 - alone(14))
Bt15on  0  t15on  I = v(vswh) / 100 * alone(15)
Bt15off 0  t15off I = v(vswh) / 100 * (1 - alone(15))
Bb3on   0  b3on   I = v(vswh) / 100 * alone(16)
Bb3off  0  b3off  I = v(vswh) / 100 * (1 - alone(16))
Bb2on   0  b2on   I = v(vswh) / 100 * alone(17)
Bb2off  0  b2off  I = v(vswh) / 100 * (1 - alone(17))
Bb1on   0  b1on   I = v(vswh) / 100 * alone(18)
Bb1off  0  b1off  I = v(vswh) / 100 * (1 - alone(18))
Bb0on   0  b0on   I = v(vswh) / 100 * alone(19)
Bb0off  0  b0off  I = v(vswh) / 100 * (1 - alone(19))

Rt1on   t1on   0  100
Rt1off  t1off  0  100
Rt2on   t2on   0  100
Rt2off  t2off  0  100
Rt3on   t3on   0  100
Rt3off  t3off  0  100
Rt4on   t4on   0  100
Rt4off  t4off  0  100
Rt5on   t5on   0  100
Rt5off  t5off  0  100
Rt6on   t6on   0  100
Rt6off  t6off  0  100
Rt7on   t7on   0  100
Rt7off  t7off  0  100
Rt8on   t8on   0  100
Rt8off  t8off  0  100
Rt9on   t9on   0  100
Rt9off  t9off  0  100
Rt10on  t10on  0  100
Rt10off t10off 0  100
Rt11on  t11on  0  100
Rt11off t11off 0  100
Rt12on  t12on  0  100
Rt12off t12off 0  100
Rt13on  t13on  0  100
Rt13off t13off 0  100
Rt14on  t14on  0  100
Rt14off t14off 0  100
Rt15on  t15on  0  100
Rt15off t15off 0  100
Rb3on   b3on   0  100
Rb3off  b3off  0  100
Rb2on   b2on   0  100
Rb2off  b2off  0  100
Rb1on   b1on   0  100
Rb1off  b1off  0  100
Rb0on   b0on   0  100
Rb0off  b0off  0  100

.control
set wr_singlescale
set wr_vecnames
save cell vsense#branch
dc vcell 0 19 1
let cell = v(cell)
let isunk = i(vsense)
wrdata array.txt cell isunk
.endc
.end
