* Bontra sequencer alone: first up-ramp codes at SEQ, D = 0 then D = 1
* ----------------------------------------------------------------------
* seq_codes.sp: routed sequencer on kit cells, 60 clocks at SEQ
* ----------------------------------------------------------------------
.include corner.inc
.include cells.inc

* ----------------------------------------------------------------------
* supply and clock
* ----------------------------------------------------------------------
Vdvdd   dvdd   0  {dvdd}
Vclk    clks   0  PULSE(0 {dvdd} 24.9n 0.2n 0.2n 24.8n 50n)
Rclk    clks   clk   100

* ----------------------------------------------------------------------
* D and TE
* ----------------------------------------------------------------------
* TE rises 15 ns after a rising edge with D = 0 and runs 30 clocks, is
* low for one clock while D changes to 1, and runs 30 clocks again.
Vd0raw  d0raw  0  PWL(0 0 1560n 0 1560.2n 1)
Bd0     d0s    0  V = v(dvdd) * v(d0raw)
Rd0     d0s    d0    100
Rd1     d1     0     100
Rd2     d2     0     100
Rd3     d3     0     100
Rd4     d4     0     100
Rd5     d5     0     100
Rd6     d6     0     100
Rd7     d7     0     100

Vteraw  teraw  0  PWL(0 0 40n 0 40.2n 1 1540n 1 1540.2n 0 1590n 0 1590.2n 1)
Bte     tesrc  0  V = v(dvdd) * v(teraw)
Rte     tesrc  tes   100

* ----------------------------------------------------------------------
* sequencer, with the input load of the code mux on SEQ
* ----------------------------------------------------------------------
Xseq    clk tes d0 d1 d2 d3 d4 d5 d6 d7 seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7
+       dvdd 0 bontra_seq

Cs0     seq0   0  5f
Cs1     seq1   0  5f
Cs2     seq2   0  5f
Cs3     seq3   0  5f
Cs4     seq4   0  5f
Cs5     seq5   0  5f
Cs6     seq6   0  5f
Cs7     seq7   0  5f

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(tes) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
save v(seq0) v(seq1) v(seq2) v(seq3) v(seq4) v(seq5) v(seq6) v(seq7)
tran 0.1n 3100n 0 0.5n
wrdata seq_codes.txt clk tes d0 d1 d2 d3 d4 d5 d6 d7 seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7
.endc
.end
