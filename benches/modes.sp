* Bontra power-up orders and mode changes at tt
.include corner.inc
.include cells.inc
.include mode.inc

* As in the power-up bench
.option klu reltol=1e-3 pivrel=0.1
.csparam max_step={max_step}
.csparam stop_time={stop_time}

* Each supply and IREF ramp from zero between two times of mode.inc,
* so a source that is on from the start has both times below zero.
.func ramp(on, full) {min(1, max(0, (time - on) / (full - on)))}

* supplies and reference
Bavdd   avdd   0  V = {vdd} * ramp({avdd_on}, {avdd_full})
Bdvdd   dvdd   0  V = {dvdd} * ramp({dvdd_on}, {dvdd_full})
Biref   0      iref  I = 8u * ramp({iref_on}, {iref_on} + 10n)
Rref    iref   0     100meg

* clock, stopped at clk_level from clk_stop to clk_start
Vclkraw clkraw 0  PULSE(0 1 24.9n 0.2n 0.2n 24.8n 50n)
Vclken  clken  0  PWL(0 1 {clk_stop} 1 {clk_stop + 0.2n} 0 {clk_start} 0 {clk_start + 0.2n} 1)
Bclk    clks   0  V = v(dvdd) * (v(clkraw) * v(clken) + {clk_level} * (1 - v(clken)))
Rclk    clks   clk   100

* code 195, test mode off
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
Rte     0      te    100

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
save i(vsense) v(clk) v(iref) v(xdut.xcore.vbn) v(xdut.xcore.vcn) v(xdut.xcore.vbp) v(xdut.xcore.vcp) v(xdut.xcore.vswh)
tran 1n $&stop_time 0 $&max_step
let iout = -i(vsense)
let clk = v(clk)
let iref = v(iref)
let vbn = v(xdut.xcore.vbn)
let vcn = v(xdut.xcore.vcn)
let vbp = v(xdut.xcore.vbp)
let vcp = v(xdut.xcore.vcp)
let vswh = v(xdut.xcore.vswh)
wrdata modes.txt iout clk iref vbn vcn vbp vcp vswh
.endc
.end
