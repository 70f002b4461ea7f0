* ----------------------------------------------------------------------
* bontra_top.spice: Bontra DAC, logic and analog core
* ----------------------------------------------------------------------
.subckt bontra_top
+ d0 d1 d2 d3 d4 d5 d6 d7 seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7
+ clk te tes iref out tp avdd dvdd vss

* TES is the synchronised TE, brought out as the active-low reset of
* bontra_seq, so that the sequencer leaves reset on the same edge at
* which the code mux selects SEQ.
Xlogic d0 d1 d2 d3 d4 d5 d6 d7 seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 te clk
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 tes dvdd vss
+ bontra_logic

Xcore  t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3
+ clk tes iref out tp avdd dvdd vss bontra_analog

.ends bontra_top
