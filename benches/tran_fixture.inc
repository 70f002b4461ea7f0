* ----------------------------------------------------------------------
* tran_fixture.inc: supplies, clock and loads of the transient benches
* ----------------------------------------------------------------------
* CLK falls at every multiple of 50 ns (20 MHz) and rises 25 ns later.
* The bench adds its D sources (nodes d0s to d7s) and its TE source
* (node tesrc). SEQ is tied low, since no sequencer drives it.

.param vout=1.65

* KLU finds the operating point of the whole IP where the default solver
* stops at the IREF node. A transient is held to reltol 1e-3 (0.1 LSB at
* full scale), which halves its run time; the DC benches keep 1e-4.
.option klu reltol=1e-3
.nodeset v(iref)=0.75

* supplies and reference
Vavdd   avdd   0  {vdd}
Vdvdd   dvdd   0  {dvdd}
Iref    0      iref  8u
Rref    iref   0     100meg

* clock, 0.2 ns edges through 100 ohm
Vclk    clks   0  PULSE(0 {dvdd} 24.9n 0.2n 0.2n 24.8n 50n)
Rclk    clks   clk   100

* code and test enable, through 100 ohm
Rd0     d0s    d0    100
Rd1     d1s    d1    100
Rd2     d2s    d2    100
Rd3     d3s    d3    100
Rd4     d4s    d4    100
Rd5     d5s    d5    100
Rd6     d6s    d6    100
Rd7     d7s    d7    100
Rte     tesrc  te    100

* CMUT and charge amplifier: 5 pF || 500 ohm to vout
Vpin    out    cmut  0
Vres    cmut   rl    0
Rload   rl     vl    500
Cload   cmut   vl    5p
Vvout   vl     0     {vout}

* tester on TP
Rtp     tp     0     1meg
Ctp     tp     0     10p

Xdut d0 d1 d2 d3 d4 d5 d6 d7 0 0 0 0 0 0 0 0
+ clk te tes iref out tp avdd dvdd 0 bontra_top
