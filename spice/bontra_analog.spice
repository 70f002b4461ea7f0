* ----------------------------------------------------------------------
* bontra_analog.spice: drivers, array, bias, mid-scale source, test mux
* ----------------------------------------------------------------------
.subckt bontra_analog
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3
+ clk te iref out tp avdd dvdd vss

* bias and mid-scale source
Xbias  iref  vbn  vcn  vbp  vcp  vswh  avdd  vss  bontra_bias
Xmid   iout  vbp  vcp  avdd  vss  bontra_midscale

* drivers
Xdt1   t1   clk  t1on  t1off  avdd  vswh  dvdd  vss  bontra_driver
Xdt2   t2   clk  t2on  t2off  avdd  vswh  dvdd  vss  bontra_driver
Xdt3   t3   clk  t3on  t3off  avdd  vswh  dvdd  vss  bontra_driver
Xdt4   t4   clk  t4on  t4off  avdd  vswh  dvdd  vss  bontra_driver
Xdt5   t5   clk  t5on  t5off  avdd  vswh  dvdd  vss  bontra_driver
Xdt6   t6   clk  t6on  t6off  avdd  vswh  dvdd  vss  bontra_driver
Xdt7   t7   clk  t7on  t7off  avdd  vswh  dvdd  vss  bontra_driver
Xdt8   t8   clk  t8on  t8off  avdd  vswh  dvdd  vss  bontra_driver
Xdt9   t9   clk  t9on  t9off  avdd  vswh  dvdd  vss  bontra_driver
Xdt10  t10  clk  t10on  t10off  avdd  vswh  dvdd  vss  bontra_driver
Xdt11  t11  clk  t11on  t11off  avdd  vswh  dvdd  vss  bontra_driver
Xdt12  t12  clk  t12on  t12off  avdd  vswh  dvdd  vss  bontra_driver
Xdt13  t13  clk  t13on  t13off  avdd  vswh  dvdd  vss  bontra_driver
Xdt14  t14  clk  t14on  t14off  avdd  vswh  dvdd  vss  bontra_driver
Xdt15  t15  clk  t15on  t15off  avdd  vswh  dvdd  vss  bontra_driver
Xdb3   b3   clk  b3on  b3off  avdd  vswh  dvdd  vss  bontra_driver
Xdb2   b2   clk  b2on  b2off  avdd  vswh  dvdd  vss  bontra_driver
Xdb1   b1   clk  b1on  b1off  avdd  vswh  dvdd  vss  bontra_driver
Xdb0   b0   clk  b0on  b0off  avdd  vswh  dvdd  vss  bontra_driver

* current cells
Xarray iout avdd vbn vcn
+ t1on t1off t2on t2off t3on t3off t4on t4off t5on t5off
+ t6on t6off t7on t7off t8on t8off t9on t9off t10on t10off
+ t11on t11off t12on t12off t13on t13off t14on t14off t15on t15off
+ b3on b3off b2on b2off b1on b1off b0on b0off vss bontra_array

* output and test pin
Xmux   iout  out  tp  te  avdd  dvdd  vss  bontra_testmux

* wire loads
XW1    clk   vss  cparasitic  c=40f     ; clock spine to 19 latches
XW2    vswh  vss  cparasitic  c=50f

.ends bontra_analog
