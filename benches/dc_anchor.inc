* ----------------------------------------------------------------------
* dc_anchor.inc: half-step anchors for driver and cell flips
* ----------------------------------------------------------------------
* A driver flip that Newton cannot follow within the sweep's iteration
* limit sends ngspice back to gmin stepping from the start, about 400
* iterations a point, and in test mode on to the transient fallback. On
* half steps IOUT is therefore held at the output level, the level
* shifter of every driver at the state that its input calls for, and X
* of every cell at its value from the first operating point, each
* through 1 ohm. The whole step frees them and is solved again from
* there, so no written point carries an anchor. The deck defines
* clamped(), which is 1 on half steps, and sets the X anchors from an
* operating point. The X nodes are named as in the extracted array. With
* the schematic array they are new nodes of their own, the X anchors
* stay off, and the sweep only runs slower.

* array output
Banchor_iout  xdut.iout  vl  I = (v(xdut.iout) - v(vl)) / 1 * clamped()

* level shifters
Bsh_t1   xdut.xdt1.sh   0  I = (v(xdut.xdt1.sh) - v(avdd) * (v(t1) > {dvdd} / 2 ? 1 : 0)) / 1 * clamped()
Bshb_t1  xdut.xdt1.shb  0  I = (v(xdut.xdt1.shb) - v(avdd) * (v(t1) > {dvdd} / 2 ? 0 : 1)) / 1 * clamped()
Bsh_t2   xdut.xdt2.sh   0  I = (v(xdut.xdt2.sh) - v(avdd) * (v(t2) > {dvdd} / 2 ? 1 : 0)) / 1 * clamped()
Bshb_t2  xdut.xdt2.shb  0  I = (v(xdut.xdt2.shb) - v(avdd) * (v(t2) > {dvdd} / 2 ? 0 : 1)) / 1 * clamped()
Bsh_t3   xdut.xdt3.sh   0  I = (v(xdut.xdt3.sh) - v(avdd) * (v(t3) > {dvdd} / 2 ? 1 : 0)) / 1 * clamped()
Bshb_t3  xdut.xdt3.shb  0  I = (v(xdut.xdt3.shb) - v(avdd) * (v(t3) > {dvdd} / 2 ? 0 : 1)) / 1 * clamped()
Bsh_t4   xdut.xdt4.sh   0  I = (v(xdut.xdt4.sh) - v(avdd) * (v(t4) > {dvdd} / 2 ? 1 : 0)) / 1 * clamped()
Bshb_t4  xdut.xdt4.shb  0  I = (v(xdut.xdt4.shb) - v(avdd) * (v(t4) > {dvdd} / 2 ? 0 : 1)) / 1 * clamped()
Bsh_t5   xdut.xdt5.sh   0  I = (v(xdut.xdt5.sh) - v(avdd) * (v(t5) > {dvdd} / 2 ? 1 : 0)) / 1 * clamped()
Bshb_t5  xdut.xdt5.shb  0  I = (v(xdut.xdt5.shb) - v(avdd) * (v(t5) > {dvdd} / 2 ? 0 : 1)) / 1 * clamped()
Bsh_t6   xdut.xdt6.sh   0  I = (v(xdut.xdt6.sh) - v(avdd) * (v(t6) > {dvdd} / 2 ? 1 : 0)) / 1 * clamped()
Bshb_t6  xdut.xdt6.shb  0  I = (v(xdut.xdt6.shb) - v(avdd) * (v(t6) > {dvdd} / 2 ? 0 : 1)) / 1 * clamped()
Bsh_t7   xdut.xdt7.sh   0  I = (v(xdut.xdt7.sh) - v(avdd) * (v(t7) > {dvdd} / 2 ? 1 : 0)) / 1 * clamped()
Bshb_t7  xdut.xdt7.shb  0  I = (v(xdut.xdt7.shb) - v(avdd) * (v(t7) > {dvdd} / 2 ? 0 : 1)) / 1 * clamped()
Bsh_t8   xdut.xdt8.sh   0  I = (v(xdut.xdt8.sh) - v(avdd) * (v(t8) > {dvdd} / 2 ? 1 : 0)) / 1 * clamped()
Bshb_t8  xdut.xdt8.shb  0  I = (v(xdut.xdt8.shb) - v(avdd) * (v(t8) > {dvdd} / 2 ? 0 : 1)) / 1 * clamped()
Bsh_t9   xdut.xdt9.sh   0  I = (v(xdut.xdt9.sh) - v(avdd) * (v(t9) > {dvdd} / 2 ? 1 : 0)) / 1 * clamped()
Bshb_t9  xdut.xdt9.shb  0  I = (v(xdut.xdt9.shb) - v(avdd) * (v(t9) > {dvdd} / 2 ? 0 : 1)) / 1 * clamped()
Bsh_t10  xdut.xdt10.sh   0  I = (v(xdut.xdt10.sh) - v(avdd) * (v(t10) > {dvdd} / 2 ? 1 : 0)) / 1 * clamped()
Bshb_t10 xdut.xdt10.shb  0  I = (v(xdut.xdt10.shb) - v(avdd) * (v(t10) > {dvdd} / 2 ? 0 : 1)) / 1 * clamped()
Bsh_t11  xdut.xdt11.sh   0  I = (v(xdut.xdt11.sh) - v(avdd) * (v(t11) > {dvdd} / 2 ? 1 : 0)) / 1 * clamped()
Bshb_t11 xdut.xdt11.shb  0  I = (v(xdut.xdt11.shb) - v(avdd) * (v(t11) > {dvdd} / 2 ? 0 : 1)) / 1 * clamped()
Bsh_t12  xdut.xdt12.sh   0  I = (v(xdut.xdt12.sh) - v(avdd) * (v(t12) > {dvdd} / 2 ? 1 : 0)) / 1 * clamped()
Bshb_t12 xdut.xdt12.shb  0  I = (v(xdut.xdt12.shb) - v(avdd) * (v(t12) > {dvdd} / 2 ? 0 : 1)) / 1 * clamped()
Bsh_t13  xdut.xdt13.sh   0  I = (v(xdut.xdt13.sh) - v(avdd) * (v(t13) > {dvdd} / 2 ? 1 : 0)) / 1 * clamped()
Bshb_t13 xdut.xdt13.shb  0  I = (v(xdut.xdt13.shb) - v(avdd) * (v(t13) > {dvdd} / 2 ? 0 : 1)) / 1 * clamped()
Bsh_t14  xdut.xdt14.sh   0  I = (v(xdut.xdt14.sh) - v(avdd) * (v(t14) > {dvdd} / 2 ? 1 : 0)) / 1 * clamped()
Bshb_t14 xdut.xdt14.shb  0  I = (v(xdut.xdt14.shb) - v(avdd) * (v(t14) > {dvdd} / 2 ? 0 : 1)) / 1 * clamped()
Bsh_t15  xdut.xdt15.sh   0  I = (v(xdut.xdt15.sh) - v(avdd) * (v(t15) > {dvdd} / 2 ? 1 : 0)) / 1 * clamped()
Bshb_t15 xdut.xdt15.shb  0  I = (v(xdut.xdt15.shb) - v(avdd) * (v(t15) > {dvdd} / 2 ? 0 : 1)) / 1 * clamped()
Bsh_b3   xdut.xdb3.sh   0  I = (v(xdut.xdb3.sh) - v(avdd) * (v(b3) > {dvdd} / 2 ? 1 : 0)) / 1 * clamped()
Bshb_b3  xdut.xdb3.shb  0  I = (v(xdut.xdb3.shb) - v(avdd) * (v(b3) > {dvdd} / 2 ? 0 : 1)) / 1 * clamped()
Bsh_b2   xdut.xdb2.sh   0  I = (v(xdut.xdb2.sh) - v(avdd) * (v(b2) > {dvdd} / 2 ? 1 : 0)) / 1 * clamped()
Bshb_b2  xdut.xdb2.shb  0  I = (v(xdut.xdb2.shb) - v(avdd) * (v(b2) > {dvdd} / 2 ? 0 : 1)) / 1 * clamped()
Bsh_b1   xdut.xdb1.sh   0  I = (v(xdut.xdb1.sh) - v(avdd) * (v(b1) > {dvdd} / 2 ? 1 : 0)) / 1 * clamped()
Bshb_b1  xdut.xdb1.shb  0  I = (v(xdut.xdb1.shb) - v(avdd) * (v(b1) > {dvdd} / 2 ? 0 : 1)) / 1 * clamped()
Bsh_b0   xdut.xdb0.sh   0  I = (v(xdut.xdb0.sh) - v(avdd) * (v(b0) > {dvdd} / 2 ? 1 : 0)) / 1 * clamped()
Bshb_b0  xdut.xdb0.shb  0  I = (v(xdut.xdb0.shb) - v(avdd) * (v(b0) > {dvdd} / 2 ? 0 : 1)) / 1 * clamped()

* cell common nodes, anchors set after the first operating point
Vanchor_xt1  anchor_xt1  0  0
Banchor_xt1  xdut.xarray.xt1_x  0  I = (v(xdut.xarray.xt1_x) - v(anchor_xt1)) / 1 * clamped() * (v(anchor_xt1) > 0.1 ? 1 : 0)
Vanchor_xt2  anchor_xt2  0  0
Banchor_xt2  xdut.xarray.xt2_x  0  I = (v(xdut.xarray.xt2_x) - v(anchor_xt2)) / 1 * clamped() * (v(anchor_xt2) > 0.1 ? 1 : 0)
Vanchor_xt3  anchor_xt3  0  0
Banchor_xt3  xdut.xarray.xt3_x  0  I = (v(xdut.xarray.xt3_x) - v(anchor_xt3)) / 1 * clamped() * (v(anchor_xt3) > 0.1 ? 1 : 0)
Vanchor_xt4  anchor_xt4  0  0
Banchor_xt4  xdut.xarray.xt4_x  0  I = (v(xdut.xarray.xt4_x) - v(anchor_xt4)) / 1 * clamped() * (v(anchor_xt4) > 0.1 ? 1 : 0)
Vanchor_xt5  anchor_xt5  0  0
Banchor_xt5  xdut.xarray.xt5_x  0  I = (v(xdut.xarray.xt5_x) - v(anchor_xt5)) / 1 * clamped() * (v(anchor_xt5) > 0.1 ? 1 : 0)
Vanchor_xt6  anchor_xt6  0  0
Banchor_xt6  xdut.xarray.xt6_x  0  I = (v(xdut.xarray.xt6_x) - v(anchor_xt6)) / 1 * clamped() * (v(anchor_xt6) > 0.1 ? 1 : 0)
Vanchor_xt7  anchor_xt7  0  0
Banchor_xt7  xdut.xarray.xt7_x  0  I = (v(xdut.xarray.xt7_x) - v(anchor_xt7)) / 1 * clamped() * (v(anchor_xt7) > 0.1 ? 1 : 0)
Vanchor_xt8  anchor_xt8  0  0
Banchor_xt8  xdut.xarray.xt8_x  0  I = (v(xdut.xarray.xt8_x) - v(anchor_xt8)) / 1 * clamped() * (v(anchor_xt8) > 0.1 ? 1 : 0)
Vanchor_xt9  anchor_xt9  0  0
Banchor_xt9  xdut.xarray.xt9_x  0  I = (v(xdut.xarray.xt9_x) - v(anchor_xt9)) / 1 * clamped() * (v(anchor_xt9) > 0.1 ? 1 : 0)
Vanchor_xt10 anchor_xt10 0  0
Banchor_xt10 xdut.xarray.xt10_x  0  I = (v(xdut.xarray.xt10_x) - v(anchor_xt10)) / 1 * clamped() * (v(anchor_xt10) > 0.1 ? 1 : 0)
Vanchor_xt11 anchor_xt11 0  0
Banchor_xt11 xdut.xarray.xt11_x  0  I = (v(xdut.xarray.xt11_x) - v(anchor_xt11)) / 1 * clamped() * (v(anchor_xt11) > 0.1 ? 1 : 0)
Vanchor_xt12 anchor_xt12 0  0
Banchor_xt12 xdut.xarray.xt12_x  0  I = (v(xdut.xarray.xt12_x) - v(anchor_xt12)) / 1 * clamped() * (v(anchor_xt12) > 0.1 ? 1 : 0)
Vanchor_xt13 anchor_xt13 0  0
Banchor_xt13 xdut.xarray.xt13_x  0  I = (v(xdut.xarray.xt13_x) - v(anchor_xt13)) / 1 * clamped() * (v(anchor_xt13) > 0.1 ? 1 : 0)
Vanchor_xt14 anchor_xt14 0  0
Banchor_xt14 xdut.xarray.xt14_x  0  I = (v(xdut.xarray.xt14_x) - v(anchor_xt14)) / 1 * clamped() * (v(anchor_xt14) > 0.1 ? 1 : 0)
Vanchor_xt15 anchor_xt15 0  0
Banchor_xt15 xdut.xarray.xt15_x  0  I = (v(xdut.xarray.xt15_x) - v(anchor_xt15)) / 1 * clamped() * (v(anchor_xt15) > 0.1 ? 1 : 0)
Vanchor_xb3  anchor_xb3  0  0
Banchor_xb3  xdut.xarray.xb3_x  0  I = (v(xdut.xarray.xb3_x) - v(anchor_xb3)) / 1 * clamped() * (v(anchor_xb3) > 0.1 ? 1 : 0)
Vanchor_xb2  anchor_xb2  0  0
Banchor_xb2  xdut.xarray.xb2_x  0  I = (v(xdut.xarray.xb2_x) - v(anchor_xb2)) / 1 * clamped() * (v(anchor_xb2) > 0.1 ? 1 : 0)
Vanchor_xb1  anchor_xb1  0  0
Banchor_xb1  xdut.xarray.xb1_x  0  I = (v(xdut.xarray.xb1_x) - v(anchor_xb1)) / 1 * clamped() * (v(anchor_xb1) > 0.1 ? 1 : 0)
Vanchor_xb0  anchor_xb0  0  0
Banchor_xb0  xdut.xarray.xb0_x  0  I = (v(xdut.xarray.xb0_x) - v(anchor_xb0)) / 1 * clamped() * (v(anchor_xb0) > 0.1 ? 1 : 0)
