* Bontra power-up: supplies ramp with IREF present, TE at three phases
.include corner.inc
.include cells.inc
.include step.inc

* IREF and PREF are cascoded diodes, whose own conductance is only a
* cascode's gds. At the default pivot threshold the solver lost their
* precision and the run stopped on a time step too small at IREF.
.option klu reltol=1e-3 pivrel=0.1

* The make target sets the largest time step. At ss_cold the default of
* 10 ns let the run stop on a time step too small at IREF near 0.32 us,
* and 2 ns carried it through.
.csparam max_step={max_step}

* supplies ramp from zero, AVDD first
Vavdd   avdd   0  PWL(0 0 400n {vdd})
Vdvdd   dvdd   0  PWL(0 0 100n 0 500n {dvdd})
Iref    0      iref  8u
Rref    iref   0     100meg

* clock and code follow DVDD, code 195
* The clock stops low from 1 us to 10.9 us, once the input register
* holds the code, so the run takes long steps while the biases settle.
* With the clock going throughout and 2 ns steps, the same bias waveforms
* took 14 minutes at tt.
Vclkraw clkraw 0  PULSE(0 1 24.9n 0.2n 0.2n 24.8n 50n)
Vclken  clken  0  PWL(0 1 1000n 1 1000.2n 0 10900n 0 10900.2n 1)
Bclk    clks   0  V = v(dvdd) * v(clkraw) * v(clken)
Rclk    clks   clk   100
Bd0     d0s    0  V = v(dvdd)
Bd1     d1s    0  V = v(dvdd)
Bd2     d2s    0  V = 0
Bd3     d3s    0  V = 0
Bd4     d4s    0  V = 0
Bd5     d5s    0  V = 0
Bd6     d6s    0  V = v(dvdd)
Bd7     d7s    0  V = v(dvdd)
Rd0     d0s    d0    100
Rd1     d1s    d1    100
Rd2     d2s    d2    100
Rd3     d3s    d3    100
Rd4     d4s    d4    100
Rd5     d5s    d5    100
Rd6     d6s    d6    100
Rd7     d7s    d7    100

* TE: 10 ns after a rising clock edge, 0.2 ns before one (its edge ends
* 0.1 ns before), and while the clock is low
* OUT must settle within 10 us of the supplies, so TE starts switching
* at 11 us, after the settling window.
Vteraw  teraw  0  PWL(0 0 11035n 0 11035.2n 1 11335n 1 11335.2n 0
+                     11624.8n 0 11625n 1 11925n 1 11925.2n 0
+                     12140n 0 12140.2n 1 12440n 1 12440.2n 0)
Bte     tesrc  0  V = v(dvdd) * v(teraw)
Rte     tesrc  te    100

* CMUT and charge amplifier, tester
Vsense  out    load  0
Rload   load   vl    500
Cload   load   vl    5p
Vvout   vl     0     1.65
Rtp     tp     0     1meg
Ctp     tp     0     10p

Xdut d0 d1 d2 d3 d4 d5 d6 d7 0 0 0 0 0 0 0 0
+ clk te tes iref out tp avdd dvdd 0 bontra_top

.control
set wr_singlescale
set wr_vecnames
save i(vsense) v(clk) v(te) v(iref) v(tes) v(xdut.xcore.vbn) v(xdut.xcore.vcn) v(xdut.xcore.vbp) v(xdut.xcore.vcp)
save v(xdut.xcore.vswh) v(xdut.xcore.t1on) v(xdut.xcore.t1off) v(xdut.xcore.t2on) v(xdut.xcore.t2off) v(xdut.xcore.t3on) v(xdut.xcore.t3off) v(xdut.xcore.t4on)
save v(xdut.xcore.t4off) v(xdut.xcore.t5on) v(xdut.xcore.t5off) v(xdut.xcore.t6on) v(xdut.xcore.t6off) v(xdut.xcore.t7on) v(xdut.xcore.t7off) v(xdut.xcore.t8on)
save v(xdut.xcore.t8off) v(xdut.xcore.t9on) v(xdut.xcore.t9off) v(xdut.xcore.t10on) v(xdut.xcore.t10off) v(xdut.xcore.t11on) v(xdut.xcore.t11off) v(xdut.xcore.t12on)
save v(xdut.xcore.t12off) v(xdut.xcore.t13on) v(xdut.xcore.t13off) v(xdut.xcore.t14on) v(xdut.xcore.t14off) v(xdut.xcore.t15on) v(xdut.xcore.t15off) v(xdut.xcore.b3on)
save v(xdut.xcore.b3off) v(xdut.xcore.b2on) v(xdut.xcore.b2off) v(xdut.xcore.b1on) v(xdut.xcore.b1off) v(xdut.xcore.b0on) v(xdut.xcore.b0off)
tran 10n 12550n 0 $&max_step
let iout = -i(vsense)
let clk = v(clk)
let tes = v(tes)
let iref = v(iref)
let vbn = v(xdut.xcore.vbn)
let vcn = v(xdut.xcore.vcn)
let vbp = v(xdut.xcore.vbp)
let vcp = v(xdut.xcore.vcp)
let vswh = v(xdut.xcore.vswh)
let t1on = v(xdut.xcore.t1on)
let t1off = v(xdut.xcore.t1off)
let t2on = v(xdut.xcore.t2on)
let t2off = v(xdut.xcore.t2off)
let t3on = v(xdut.xcore.t3on)
let t3off = v(xdut.xcore.t3off)
let t4on = v(xdut.xcore.t4on)
let t4off = v(xdut.xcore.t4off)
let t5on = v(xdut.xcore.t5on)
let t5off = v(xdut.xcore.t5off)
let t6on = v(xdut.xcore.t6on)
let t6off = v(xdut.xcore.t6off)
let t7on = v(xdut.xcore.t7on)
let t7off = v(xdut.xcore.t7off)
let t8on = v(xdut.xcore.t8on)
let t8off = v(xdut.xcore.t8off)
let t9on = v(xdut.xcore.t9on)
let t9off = v(xdut.xcore.t9off)
let t10on = v(xdut.xcore.t10on)
let t10off = v(xdut.xcore.t10off)
let t11on = v(xdut.xcore.t11on)
let t11off = v(xdut.xcore.t11off)
let t12on = v(xdut.xcore.t12on)
let t12off = v(xdut.xcore.t12off)
let t13on = v(xdut.xcore.t13on)
let t13off = v(xdut.xcore.t13off)
let t14on = v(xdut.xcore.t14on)
let t14off = v(xdut.xcore.t14off)
let t15on = v(xdut.xcore.t15on)
let t15off = v(xdut.xcore.t15off)
let b3on = v(xdut.xcore.b3on)
let b3off = v(xdut.xcore.b3off)
let b2on = v(xdut.xcore.b2on)
let b2off = v(xdut.xcore.b2off)
let b1on = v(xdut.xcore.b1on)
let b1off = v(xdut.xcore.b1off)
let b0on = v(xdut.xcore.b0on)
let b0off = v(xdut.xcore.b0off)
wrdata powerup.txt iout clk tes iref vbn vcn vbp vcp vswh t1on t1off t2on t2off t3on t3off t4on t4off t5on t5off t6on t6off t7on t7off t8on t8off t9on t9off t10on t10off t11on t11off t12on t12off t13on t13off t14on t14off t15on t15off b3on b3off b2on b2off b1on b1off b0on b0off
.endc
.end
