* ----------------------------------------------------------------------
* bontra_array.spice: 15 thermometer and 4 binary NMOS current cells
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Unit source, 125 nA
* ----------------------------------------------------------------------
* Two 2u/10u devices in series keep the W/L of one 1u/10u device, the
* longest the kit models, with four times its gate area. At 125 nA the
* pair runs at gm/I near 9.8 /V and a unit's sigma falls from 2.1 % to
* 1.2 % at tt (1.3 % at ss_cold) against the 2 % budget. The lower device
* sits in triode about 47 mV up, and the upper one's Vds - Vdsat is the
* unit's margin. Each unit is its own instance, because the kit draws
* width mismatch once per instance.
.subckt bontra_unit drain vbn vss
XM1  drain  vbn  mid  vss  sg13_hv_nmos  w=2u  l=10u
XM2  mid    vbn  vss  vss  sg13_hv_nmos  w=2u  l=10u
.ends bontra_unit

* ----------------------------------------------------------------------
* Thermometer cell, 16 units, 2 uA
* ----------------------------------------------------------------------
* Cascode and switches run at 0.5 uA per square, the same density in
* every cell, so X sits at one level across the array.
.subckt bontra_cell16 iout dump on off vbn vcn vss
XS1   iout  on   x     vss  sg13_hv_nmos  w=2u  l=0.5u   ; weak inversion, small gate charge
XS2   dump  off  x     vss  sg13_hv_nmos  w=2u  l=0.5u
XC    x     vcn  src   vss  sg13_hv_nmos  w=4u  l=1u     ; Vdsat near 0.14 V
XU1   src  vbn  vss  bontra_unit
XU2   src  vbn  vss  bontra_unit
XU3   src  vbn  vss  bontra_unit
XU4   src  vbn  vss  bontra_unit
XU5   src  vbn  vss  bontra_unit
XU6   src  vbn  vss  bontra_unit
XU7   src  vbn  vss  bontra_unit
XU8   src  vbn  vss  bontra_unit
XU9   src  vbn  vss  bontra_unit
XU10  src  vbn  vss  bontra_unit
XU11  src  vbn  vss  bontra_unit
XU12  src  vbn  vss  bontra_unit
XU13  src  vbn  vss  bontra_unit
XU14  src  vbn  vss  bontra_unit
XU15  src  vbn  vss  bontra_unit
XU16  src  vbn  vss  bontra_unit
.ends bontra_cell16

* ----------------------------------------------------------------------
* Binary cells, 8, 4, 2 and 1 units
* ----------------------------------------------------------------------
* Every switch is the 1u/0.5u device of the 8-unit cell. A longer switch
* at the thermometer density has a higher Vt and pulls X down, which
* took the cascode margin at ff, 105 C below 0.03 V, so the lower density
* lifts X instead. The cascodes keep 0.5 uA per square with W at 1u.
.subckt bontra_cell8 iout dump on off vbn vcn vss
XS1   iout  on   x     vss  sg13_hv_nmos  w=1u  l=0.5u
XS2   dump  off  x     vss  sg13_hv_nmos  w=1u  l=0.5u
XC    x     vcn  src   vss  sg13_hv_nmos  w=2u  l=1u     ; 1 uA at 0.5 uA per square
XU1   src  vbn  vss  bontra_unit
XU2   src  vbn  vss  bontra_unit
XU3   src  vbn  vss  bontra_unit
XU4   src  vbn  vss  bontra_unit
XU5   src  vbn  vss  bontra_unit
XU6   src  vbn  vss  bontra_unit
XU7   src  vbn  vss  bontra_unit
XU8   src  vbn  vss  bontra_unit
.ends bontra_cell8

.subckt bontra_cell4 iout dump on off vbn vcn vss
XS1   iout  on   x     vss  sg13_hv_nmos  w=1u  l=0.5u
XS2   dump  off  x     vss  sg13_hv_nmos  w=1u  l=0.5u
XC    x     vcn  src   vss  sg13_hv_nmos  w=1u  l=1u     ; 0.5 uA at 0.5 uA per square
XU1   src  vbn  vss  bontra_unit
XU2   src  vbn  vss  bontra_unit
XU3   src  vbn  vss  bontra_unit
XU4   src  vbn  vss  bontra_unit
.ends bontra_cell4

.subckt bontra_cell2 iout dump on off vbn vcn vss
XS1   iout  on   x     vss  sg13_hv_nmos  w=1u  l=0.5u
XS2   dump  off  x     vss  sg13_hv_nmos  w=1u  l=0.5u
XC    x     vcn  src   vss  sg13_hv_nmos  w=1u  l=2u     ; 0.25 uA at 0.5 uA per square
XU1   src  vbn  vss  bontra_unit
XU2   src  vbn  vss  bontra_unit
.ends bontra_cell2

.subckt bontra_cell1 iout dump on off vbn vcn vss
XS1   iout  on   x     vss  sg13_hv_nmos  w=1u  l=0.5u
XS2   dump  off  x     vss  sg13_hv_nmos  w=1u  l=0.5u
XC    x     vcn  src   vss  sg13_hv_nmos  w=1u  l=4u     ; 0.125 uA at 0.5 uA per square
XU1   src  vbn  vss  bontra_unit
.ends bontra_cell1

* ----------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------
.subckt bontra_array iout avdd vbn vcn
+ t1on t1off t2on t2off t3on t3off t4on t4off t5on t5off
+ t6on t6off t7on t7off t8on t8off t9on t9off t10on t10off
+ t11on t11off t12on t12off t13on t13off t14on t14off t15on t15off
+ b3on b3off b2on b2off b1on b1off b0on b0off vss

* thermometer cells
XT1   iout  avdd  t1on   t1off   vbn  vcn  vss  bontra_cell16
XT2   iout  avdd  t2on   t2off   vbn  vcn  vss  bontra_cell16
XT3   iout  avdd  t3on   t3off   vbn  vcn  vss  bontra_cell16
XT4   iout  avdd  t4on   t4off   vbn  vcn  vss  bontra_cell16
XT5   iout  avdd  t5on   t5off   vbn  vcn  vss  bontra_cell16
XT6   iout  avdd  t6on   t6off   vbn  vcn  vss  bontra_cell16
XT7   iout  avdd  t7on   t7off   vbn  vcn  vss  bontra_cell16
XT8   iout  avdd  t8on   t8off   vbn  vcn  vss  bontra_cell16
XT9   iout  avdd  t9on   t9off   vbn  vcn  vss  bontra_cell16
XT10  iout  avdd  t10on  t10off  vbn  vcn  vss  bontra_cell16
XT11  iout  avdd  t11on  t11off  vbn  vcn  vss  bontra_cell16
XT12  iout  avdd  t12on  t12off  vbn  vcn  vss  bontra_cell16
XT13  iout  avdd  t13on  t13off  vbn  vcn  vss  bontra_cell16
XT14  iout  avdd  t14on  t14off  vbn  vcn  vss  bontra_cell16
XT15  iout  avdd  t15on  t15off  vbn  vcn  vss  bontra_cell16

* binary cells
XB3   iout  avdd  b3on   b3off   vbn  vcn  vss  bontra_cell8
XB2   iout  avdd  b2on   b2off   vbn  vcn  vss  bontra_cell4
XB1   iout  avdd  b1on   b1off   vbn  vcn  vss  bontra_cell2
XB0   iout  avdd  b0on   b0off   vbn  vcn  vss  bontra_cell1

* wire loads

.ends bontra_array
