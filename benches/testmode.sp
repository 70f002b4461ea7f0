* Bontra test mode: sequencer ramp at TP, hold count 31
.include corner.inc
.include cells.inc
.include testmode_fixture.inc

* ----------------------------------------------------------------------
* hold count 31 on D, 32 clocks a code
* ----------------------------------------------------------------------
Bd0     d0s    0  V = v(dvdd)
Bd1     d1s    0  V = v(dvdd)
Bd2     d2s    0  V = v(dvdd)
Bd3     d3s    0  V = v(dvdd)
Bd4     d4s    0  V = v(dvdd)
Bd5     d5s    0  V = 0
Bd6     d6s    0  V = 0
Bd7     d7s    0  V = 0

* ----------------------------------------------------------------------
* run
* ----------------------------------------------------------------------
* With a 12.5 ns step cap the run stopped at IREF at 8.87 us, as the
* power-up deck did at ss_cold, so the step is capped at 2 ns as there.
.control
set wr_singlescale
set wr_vecnames
save v(tp) v(out) v(xdut.xcore.iout) i(vpin) v(clk) v(te) v(tes)
save v(seq0) v(seq1) v(seq2) v(seq3) v(seq4) v(seq5) v(seq6) v(seq7)
* Code 5 reaches SEQ at 8.13 us and its level window ends 0.96 us later.
tran 2n 9100n 0 2n
let iout = v(xdut.xcore.iout)
let ipin = i(vpin)
wrdata testmode.txt tp out iout ipin clk te tes seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7
.endc
.end
