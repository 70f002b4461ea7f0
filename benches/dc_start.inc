* ----------------------------------------------------------------------
* dc_start.inc: nodesets of the all-off state for the first DC point
* ----------------------------------------------------------------------
* Without them the first operating point of the linearity sweep failed
* dynamic and true gmin stepping and fell through to the transient
* fallback, which took 18 of its 21 s at tt. The bias lines are the tt
* values, the PMOS lines referred to AVDD, and every driver holds its
* cell off. They only start Newton, so the solution is the same.

* bias lines
.nodeset v(iref)=0.731 v(xdut.vbn)=0.731 v(xdut.vcn)=1.101 v(xdut.vswh)=1.609
.nodeset v(xdut.vbp)={vdd - 0.957} v(xdut.vcp)={vdd - 1.428}
.nodeset v(out)={vout} v(load)={vout} v(xdut.iout)={vout}

* drivers and switch gates, every cell off
.nodeset v(xdut.xdt1.lat)=0  v(xdut.xdt1.latb)={dvdd}  v(xdut.xdt1.mid)=0  v(xdut.xdt1.clkb)={dvdd}  v(xdut.xdt1.sh)=0  v(xdut.xdt1.shb)={vdd}  v(xdut.t1on)=0  v(xdut.t1off)=1.609
.nodeset v(xdut.xdt2.lat)=0  v(xdut.xdt2.latb)={dvdd}  v(xdut.xdt2.mid)=0  v(xdut.xdt2.clkb)={dvdd}  v(xdut.xdt2.sh)=0  v(xdut.xdt2.shb)={vdd}  v(xdut.t2on)=0  v(xdut.t2off)=1.609
.nodeset v(xdut.xdt3.lat)=0  v(xdut.xdt3.latb)={dvdd}  v(xdut.xdt3.mid)=0  v(xdut.xdt3.clkb)={dvdd}  v(xdut.xdt3.sh)=0  v(xdut.xdt3.shb)={vdd}  v(xdut.t3on)=0  v(xdut.t3off)=1.609
.nodeset v(xdut.xdt4.lat)=0  v(xdut.xdt4.latb)={dvdd}  v(xdut.xdt4.mid)=0  v(xdut.xdt4.clkb)={dvdd}  v(xdut.xdt4.sh)=0  v(xdut.xdt4.shb)={vdd}  v(xdut.t4on)=0  v(xdut.t4off)=1.609
.nodeset v(xdut.xdt5.lat)=0  v(xdut.xdt5.latb)={dvdd}  v(xdut.xdt5.mid)=0  v(xdut.xdt5.clkb)={dvdd}  v(xdut.xdt5.sh)=0  v(xdut.xdt5.shb)={vdd}  v(xdut.t5on)=0  v(xdut.t5off)=1.609
.nodeset v(xdut.xdt6.lat)=0  v(xdut.xdt6.latb)={dvdd}  v(xdut.xdt6.mid)=0  v(xdut.xdt6.clkb)={dvdd}  v(xdut.xdt6.sh)=0  v(xdut.xdt6.shb)={vdd}  v(xdut.t6on)=0  v(xdut.t6off)=1.609
.nodeset v(xdut.xdt7.lat)=0  v(xdut.xdt7.latb)={dvdd}  v(xdut.xdt7.mid)=0  v(xdut.xdt7.clkb)={dvdd}  v(xdut.xdt7.sh)=0  v(xdut.xdt7.shb)={vdd}  v(xdut.t7on)=0  v(xdut.t7off)=1.609
.nodeset v(xdut.xdt8.lat)=0  v(xdut.xdt8.latb)={dvdd}  v(xdut.xdt8.mid)=0  v(xdut.xdt8.clkb)={dvdd}  v(xdut.xdt8.sh)=0  v(xdut.xdt8.shb)={vdd}  v(xdut.t8on)=0  v(xdut.t8off)=1.609
.nodeset v(xdut.xdt9.lat)=0  v(xdut.xdt9.latb)={dvdd}  v(xdut.xdt9.mid)=0  v(xdut.xdt9.clkb)={dvdd}  v(xdut.xdt9.sh)=0  v(xdut.xdt9.shb)={vdd}  v(xdut.t9on)=0  v(xdut.t9off)=1.609
.nodeset v(xdut.xdt10.lat)=0  v(xdut.xdt10.latb)={dvdd}  v(xdut.xdt10.mid)=0  v(xdut.xdt10.clkb)={dvdd}  v(xdut.xdt10.sh)=0  v(xdut.xdt10.shb)={vdd}  v(xdut.t10on)=0  v(xdut.t10off)=1.609
.nodeset v(xdut.xdt11.lat)=0  v(xdut.xdt11.latb)={dvdd}  v(xdut.xdt11.mid)=0  v(xdut.xdt11.clkb)={dvdd}  v(xdut.xdt11.sh)=0  v(xdut.xdt11.shb)={vdd}  v(xdut.t11on)=0  v(xdut.t11off)=1.609
.nodeset v(xdut.xdt12.lat)=0  v(xdut.xdt12.latb)={dvdd}  v(xdut.xdt12.mid)=0  v(xdut.xdt12.clkb)={dvdd}  v(xdut.xdt12.sh)=0  v(xdut.xdt12.shb)={vdd}  v(xdut.t12on)=0  v(xdut.t12off)=1.609
.nodeset v(xdut.xdt13.lat)=0  v(xdut.xdt13.latb)={dvdd}  v(xdut.xdt13.mid)=0  v(xdut.xdt13.clkb)={dvdd}  v(xdut.xdt13.sh)=0  v(xdut.xdt13.shb)={vdd}  v(xdut.t13on)=0  v(xdut.t13off)=1.609
.nodeset v(xdut.xdt14.lat)=0  v(xdut.xdt14.latb)={dvdd}  v(xdut.xdt14.mid)=0  v(xdut.xdt14.clkb)={dvdd}  v(xdut.xdt14.sh)=0  v(xdut.xdt14.shb)={vdd}  v(xdut.t14on)=0  v(xdut.t14off)=1.609
.nodeset v(xdut.xdt15.lat)=0  v(xdut.xdt15.latb)={dvdd}  v(xdut.xdt15.mid)=0  v(xdut.xdt15.clkb)={dvdd}  v(xdut.xdt15.sh)=0  v(xdut.xdt15.shb)={vdd}  v(xdut.t15on)=0  v(xdut.t15off)=1.609
.nodeset v(xdut.xdb3.lat)=0  v(xdut.xdb3.latb)={dvdd}  v(xdut.xdb3.mid)=0  v(xdut.xdb3.clkb)={dvdd}  v(xdut.xdb3.sh)=0  v(xdut.xdb3.shb)={vdd}  v(xdut.b3on)=0  v(xdut.b3off)=1.609
.nodeset v(xdut.xdb2.lat)=0  v(xdut.xdb2.latb)={dvdd}  v(xdut.xdb2.mid)=0  v(xdut.xdb2.clkb)={dvdd}  v(xdut.xdb2.sh)=0  v(xdut.xdb2.shb)={vdd}  v(xdut.b2on)=0  v(xdut.b2off)=1.609
.nodeset v(xdut.xdb1.lat)=0  v(xdut.xdb1.latb)={dvdd}  v(xdut.xdb1.mid)=0  v(xdut.xdb1.clkb)={dvdd}  v(xdut.xdb1.sh)=0  v(xdut.xdb1.shb)={vdd}  v(xdut.b1on)=0  v(xdut.b1off)=1.609
.nodeset v(xdut.xdb0.lat)=0  v(xdut.xdb0.latb)={dvdd}  v(xdut.xdb0.mid)=0  v(xdut.xdb0.clkb)={dvdd}  v(xdut.xdb0.sh)=0  v(xdut.xdb0.shb)={vdd}  v(xdut.b0on)=0  v(xdut.b0off)=1.609
