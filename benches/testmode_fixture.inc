* ----------------------------------------------------------------------
* testmode_fixture.inc: bontra_top with bontra_seq on its ports
* ----------------------------------------------------------------------
* The deck adds its D sources (nodes d0s to d7s). CLK rises at 25 ns
* past every 50 ns, and TE rises at 40 ns.

.param vout=1.65

* As in the transient fixture: KLU for the operating point of the whole
* IP, reltol 1e-3 for the transient. Without pivrel 0.1 the run stopped
* on a time step too small at a rising clock edge (design notes, section
* 49).
.option klu reltol=1e-3 pivrel=0.1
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
Vteraw  teraw  0  PWL(0 0 40n 0 40.2n 1)
Bte     tesrc  0  V = v(dvdd) * v(teraw)
Rte     tesrc  te    100

* CMUT and charge amplifier: 5 pF || 500 ohm to vout
Vpin    out    load  0
Rload   load   vl    500
Cload   load   vl    5p
Vvout   vl     0     {vout}

* tester on TP
Rtp     tp     0     1meg
Ctp     tp     0     10p

* IP as it ships, the sequencer joined only at the ports of bontra_top
Xdut d0 d1 d2 d3 d4 d5 d6 d7 seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7
+ clk te tes iref out tp avdd dvdd 0 bontra_top
Xseq clk tes d0 d1 d2 d3 d4 d5 d6 d7 seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7
+ dvdd 0 bontra_seq
