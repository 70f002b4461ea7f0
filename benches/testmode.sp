* Bontra test mode: sequencer ramp at TP, hold count 31
.include corner.inc
.include cells.inc

.param vout=1.65

* As in the transient fixture: KLU for the operating point of the whole
* IP, reltol 1e-3 for the transient. Runs without pivrel 0.1 (as in the
* power-up deck) stopped on a time step too small at a rising clock edge,
* at 8.02 us, and with trtol 20 near 2 us. With the renumbered array and
* a 12.5 ns step cap the run stopped at IREF at 8.87 us, as the power-up
* deck did at ss_cold, so the step is capped at 2 ns as there.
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

* hold count 31 on D, 32 clocks a code
Bd0     d0s    0  V = v(dvdd)
Bd1     d1s    0  V = v(dvdd)
Bd2     d2s    0  V = v(dvdd)
Bd3     d3s    0  V = v(dvdd)
Bd4     d4s    0  V = v(dvdd)
Bd5     d5s    0  V = 0
Bd6     d6s    0  V = 0
Bd7     d7s    0  V = 0
Rd0     d0s    d0    100
Rd1     d1s    d1    100
Rd2     d2s    d2    100
Rd3     d3s    d3    100
Rd4     d4s    d4    100
Rd5     d5s    d5    100
Rd6     d6s    d6    100
Rd7     d7s    d7    100

* TE rises 15 ns after the first rising clock edge, which loads code 31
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

* ----------------------------------------------------------------------
* IP, wired as in bontra_top, with the sequencer on SEQ
* ----------------------------------------------------------------------
Xlogic d0 d1 d2 d3 d4 d5 d6 d7 seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 te clk
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 tes dvdd 0
+ bontra_logic

Xcore  t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3
+ clk tes iref out tp avdd dvdd 0 bontra_analog

Xseq   clk tes d0 d1 d2 d3 d4 d5 d6 d7 seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7
+ dvdd 0 bontra_seq

.control
set wr_singlescale
set wr_vecnames
save v(tp) v(out) v(xcore.iout) i(vpin) v(clk) v(te) v(tes)
save v(seq0) v(seq1) v(seq2) v(seq3) v(seq4) v(seq5) v(seq6) v(seq7)
* Code 5 reaches SEQ at 8.13 us and its level window ends 0.96 us later.
tran 2n 9100n 0 2n
let iout = v(xcore.iout)
let ipin = i(vpin)
wrdata testmode.txt tp out iout ipin clk te tes seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7
.endc
.end
