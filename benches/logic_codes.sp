bontra_logic code check, all 256 codes through D and through SEQ
* ----------------------------------------------------------------------
* logic_codes.sp: every code through both paths of bontra_logic
* ----------------------------------------------------------------------
.include corner.inc
.include bontra_logic.spice

* ----------------------------------------------------------------------
* supply and clock
* ----------------------------------------------------------------------
VDVDD  dvdd  0  {dvdd}

* Rising CLK edges sit 2 ns after each multiple of 50 ns, so that the
* 50 ns linearize grid samples every output just before an edge.
VCLK  clk_src  0  PULSE(0 {dvdd} 2n 0.2n 0.2n 24.8n 50n)
RCLK  clk_src  clk  100

* ----------------------------------------------------------------------
* D counts up, SEQ counts down
* ----------------------------------------------------------------------
* Bit i toggles every 2^i cycles at the falling CLK edge, so the sample
* at 50 ns x n sees D = n mod 256 and SEQ = 255 - D in every cycle.
VD0  d0_src  0  PULSE(0 {dvdd}   27n 0.2n 0.2n   49.8n   100n)
VD1  d1_src  0  PULSE(0 {dvdd}   77n 0.2n 0.2n   99.8n   200n)
VD2  d2_src  0  PULSE(0 {dvdd}  177n 0.2n 0.2n  199.8n   400n)
VD3  d3_src  0  PULSE(0 {dvdd}  377n 0.2n 0.2n  399.8n   800n)
VD4  d4_src  0  PULSE(0 {dvdd}  777n 0.2n 0.2n  799.8n  1600n)
VD5  d5_src  0  PULSE(0 {dvdd} 1577n 0.2n 0.2n 1599.8n  3200n)
VD6  d6_src  0  PULSE(0 {dvdd} 3177n 0.2n 0.2n 3199.8n  6400n)
VD7  d7_src  0  PULSE(0 {dvdd} 6377n 0.2n 0.2n 6399.8n 12800n)

VS0  seq0_src  0  PULSE({dvdd} 0   27n 0.2n 0.2n   49.8n   100n)
VS1  seq1_src  0  PULSE({dvdd} 0   77n 0.2n 0.2n   99.8n   200n)
VS2  seq2_src  0  PULSE({dvdd} 0  177n 0.2n 0.2n  199.8n   400n)
VS3  seq3_src  0  PULSE({dvdd} 0  377n 0.2n 0.2n  399.8n   800n)
VS4  seq4_src  0  PULSE({dvdd} 0  777n 0.2n 0.2n  799.8n  1600n)
VS5  seq5_src  0  PULSE({dvdd} 0 1577n 0.2n 0.2n 1599.8n  3200n)
VS6  seq6_src  0  PULSE({dvdd} 0 3177n 0.2n 0.2n 3199.8n  6400n)
VS7  seq7_src  0  PULSE({dvdd} 0 6377n 0.2n 0.2n 6399.8n 12800n)

RD0  d0_src  d0  100
RD1  d1_src  d1  100
RD2  d2_src  d2  100
RD3  d3_src  d3  100
RD4  d4_src  d4  100
RD5  d5_src  d5  100
RD6  d6_src  d6  100
RD7  d7_src  d7  100

RS0  seq0_src  seq0  100
RS1  seq1_src  seq1  100
RS2  seq2_src  seq2  100
RS3  seq3_src  seq3  100
RS4  seq4_src  seq4  100
RS5  seq5_src  seq5  100
RS6  seq6_src  seq6  100
RS7  seq7_src  seq7  100

* ----------------------------------------------------------------------
* runs and test enable
* ----------------------------------------------------------------------
* Sample n is taken at 50 ns x n. logic_run.inc selects one of two runs
* of about 13 us, since one run of 25.7 us took 21 minutes in CI.
* Run 1 is that stimulus cut at sample 260. TE rises before sample 254,
* the register takes D up to the edge after sample 255, which raises tes,
* and SEQ from the edge after sample 256.
* Run 2 raises TE before sample 2, so the register takes SEQ from the
* edge after sample 4 to the edge after sample 259. TE falls before
* sample 260 to check that tes clears at once, and four codes through D
* follow.
.include logic_run.inc

.param te_rise = {logic_run == 1 ? 12677n : 77n}
.param te_fall = {logic_run == 1 ? 25577n : 12977n}
.param stop    = {logic_run == 1 ? 13.0u  : 13.2u}

VTE  te_src  0  PULSE(0 {dvdd} {te_rise} 0.2n 0.2n {te_fall - te_rise - 0.2n} 100u)
RTE  te_src  te  100

* ----------------------------------------------------------------------
* logic and its loads
* ----------------------------------------------------------------------
XLOGIC  d0 d1 d2 d3 d4 d5 d6 d7 seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7
+       te clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 tes
+       dvdd 0 bontra_logic

* one latch input per output
XLT1   t1_n   t1   dvdd  0  sg13g2_inv_1
XLT2   t2_n   t2   dvdd  0  sg13g2_inv_1
XLT3   t3_n   t3   dvdd  0  sg13g2_inv_1
XLT4   t4_n   t4   dvdd  0  sg13g2_inv_1
XLT5   t5_n   t5   dvdd  0  sg13g2_inv_1
XLT6   t6_n   t6   dvdd  0  sg13g2_inv_1
XLT7   t7_n   t7   dvdd  0  sg13g2_inv_1
XLT8   t8_n   t8   dvdd  0  sg13g2_inv_1
XLT9   t9_n   t9   dvdd  0  sg13g2_inv_1
XLT10  t10_n  t10  dvdd  0  sg13g2_inv_1
XLT11  t11_n  t11  dvdd  0  sg13g2_inv_1
XLT12  t12_n  t12  dvdd  0  sg13g2_inv_1
XLT13  t13_n  t13  dvdd  0  sg13g2_inv_1
XLT14  t14_n  t14  dvdd  0  sg13g2_inv_1
XLT15  t15_n  t15  dvdd  0  sg13g2_inv_1
XLB0   b0_n   b0   dvdd  0  sg13g2_inv_1
XLB1   b1_n   b1   dvdd  0  sg13g2_inv_1
XLB2   b2_n   b2   dvdd  0  sg13g2_inv_1
XLB3   b3_n   b3   dvdd  0  sg13g2_inv_1
XLTES  tes_n  tes  dvdd  0  sg13g2_inv_1

* ----------------------------------------------------------------------
* run and sample
* ----------------------------------------------------------------------
* Gear at the default reltol: trapezoidal integration stopped on a time
* step too small at ss_cold, and reltol 1e-4 ran about twice as long.
* Steps are held to 5 ns, because with 50 ns steps the input register at
* ff, -40 C took SEQ on the same edge that raised tes (0.35 ns of hold).
.option method=gear

* The control section cannot read a .param, so .csparam copies the stop
* time into a vector.
.csparam stop = {stop}
.control
save dvdd te tes d0 d1 d2 d3 d4 d5 d6 d7 seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3
tran 50n $&stop 0 5n
linearize
set wr_singlescale
set wr_vecnames
wrdata logic_codes.txt dvdd te tes d0 d1 d2 d3 d4 d5 d6 d7 seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3
.endc

.end
