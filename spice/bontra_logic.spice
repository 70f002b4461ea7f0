* ----------------------------------------------------------------------
* bontra_logic.spice: TE sync, code mux, register and decoder
* ----------------------------------------------------------------------
.subckt bontra_logic d0 d1 d2 d3 d4 d5 d6 d7 seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7
+ te clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 tes dvdd vss

* ----------------------------------------------------------------------
* TE synchroniser
* ----------------------------------------------------------------------
* A low TE clears both flops at once, and tes rises on the second rising
* CLK edge after TE rises.
XTIESYNC  sync_d                         dvdd  vss  sg13g2_tiehi
XSYNC1    sync1  clk  sync_d  te         dvdd  vss  sg13g2_dfrbpq_1
XSYNC2    sync2  clk  sync1   te         dvdd  vss  sg13g2_dfrbpq_1
XTESBUF   tes    sync2                   dvdd  vss  sg13g2_buf_2     ; 8 mux selects and the tes port

* ----------------------------------------------------------------------
* code mux, D when tes is low
* ----------------------------------------------------------------------
XMUX0  code0  d0  seq0  tes  dvdd  vss  sg13g2_mux2_1
XMUX1  code1  d1  seq1  tes  dvdd  vss  sg13g2_mux2_1
XMUX2  code2  d2  seq2  tes  dvdd  vss  sg13g2_mux2_1
XMUX3  code3  d3  seq3  tes  dvdd  vss  sg13g2_mux2_1
XMUX4  code4  d4  seq4  tes  dvdd  vss  sg13g2_mux2_1
XMUX5  code5  d5  seq5  tes  dvdd  vss  sg13g2_mux2_1
XMUX6  code6  d6  seq6  tes  dvdd  vss  sg13g2_mux2_1
XMUX7  code7  d7  seq7  tes  dvdd  vss  sg13g2_mux2_1

* ----------------------------------------------------------------------
* input register
* ----------------------------------------------------------------------
* The library has no plain D flop, so RESET_B is tied high and the
* register never resets.
XTIEREG  reg_rb                          dvdd  vss  sg13g2_tiehi
XREG0    q0  clk  code0  reg_rb          dvdd  vss  sg13g2_dfrbpq_1
XREG1    q1  clk  code1  reg_rb          dvdd  vss  sg13g2_dfrbpq_1
XREG2    q2  clk  code2  reg_rb          dvdd  vss  sg13g2_dfrbpq_1
XREG3    q3  clk  code3  reg_rb          dvdd  vss  sg13g2_dfrbpq_1
XREG4    q4  clk  code4  reg_rb          dvdd  vss  sg13g2_dfrbpq_1   ; fanout 6
XREG5    q5  clk  code5  reg_rb          dvdd  vss  sg13g2_dfrbpq_1   ; fanout 10
XREG6    q6  clk  code6  reg_rb          dvdd  vss  sg13g2_dfrbpq_2   ; fanout 14
XREG7    q7  clk  code7  reg_rb          dvdd  vss  sg13g2_dfrbpq_2   ; fanout 15

* ----------------------------------------------------------------------
* thermometer decoder, t(k) = 1 when q[7:4] >= k
* ----------------------------------------------------------------------
* first level
XCAND    c_and     q5  q4              dvdd  vss  sg13g2_and2_1    ; q5 & q4
XCOR     c_or      q5  q4              dvdd  vss  sg13g2_or2_1     ; q5 | q4
XBCOR    bc_or     q6  q5              dvdd  vss  sg13g2_or2_1     ; q6 | q5
XBCDOR   bcd_or    q6  q5  q4          dvdd  vss  sg13g2_or3_1     ; q6 | q5 | q4
XBCDAO   bcd_ao    q5  q4  q6          dvdd  vss  sg13g2_a21o_1    ; q6 | q5 & q4

* lower half, q7 forces every output high
XT1   t1   q7  q6  q5  q4              dvdd  vss  sg13g2_or4_1
XT2   t2   q7  q6  q5                  dvdd  vss  sg13g2_or3_1
XT3   t3   q7  q6  c_and               dvdd  vss  sg13g2_or3_1
XT4   t4   q7  q6                      dvdd  vss  sg13g2_or2_1
XT5   t5   q6  c_or   q7               dvdd  vss  sg13g2_a21o_1
XT6   t6   q6  q5     q7               dvdd  vss  sg13g2_a21o_1
XT7   t7   q6  c_and  q7               dvdd  vss  sg13g2_a21o_1
XT8   t8   q7                          dvdd  vss  sg13g2_buf_1

* upper half, each output gated by q7
XT9   t9   q7  bcd_or                  dvdd  vss  sg13g2_and2_1
XT10  t10  q7  bc_or                   dvdd  vss  sg13g2_and2_1
XT11  t11  q7  bcd_ao                  dvdd  vss  sg13g2_and2_1
XT12  t12  q7  q6                      dvdd  vss  sg13g2_and2_1
XT13  t13  q7  q6  c_or                dvdd  vss  sg13g2_and3_1
XT14  t14  q7  q6  q5                  dvdd  vss  sg13g2_and3_1
XT15  t15  q7  q6  q5  q4              dvdd  vss  sg13g2_and4_1

* ----------------------------------------------------------------------
* binary bits, delay match
* ----------------------------------------------------------------------
XBDLY0  b0_dly  q0      dvdd  vss  sg13g2_buf_1
XBDLY1  b1_dly  q1      dvdd  vss  sg13g2_buf_1
XBDLY2  b2_dly  q2      dvdd  vss  sg13g2_buf_1
XBDLY3  b3_dly  q3      dvdd  vss  sg13g2_buf_1
XB0     b0      b0_dly  dvdd  vss  sg13g2_buf_1
XB1     b1      b1_dly  dvdd  vss  sg13g2_buf_1
XB2     b2      b2_dly  dvdd  vss  sg13g2_buf_1
XB3     b3      b3_dly  dvdd  vss  sg13g2_buf_1

* ----------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------
XCWCLK   clk   vss  cparasitic  c=12f      ; 10 clock pins
XCWTES   tes   vss  cparasitic  c=10f      ; mux selects and the route out
XCWQ4    q4    vss  cparasitic  c=3f
XCWQ5    q5    vss  cparasitic  c=4f
XCWQ6    q6    vss  cparasitic  c=5f
XCWQ7    q7    vss  cparasitic  c=5f
XCWT1    t1    vss  cparasitic  c=5f       ; routes to the driver row
XCWT2    t2    vss  cparasitic  c=5f
XCWT3    t3    vss  cparasitic  c=5f
XCWT4    t4    vss  cparasitic  c=5f
XCWT5    t5    vss  cparasitic  c=5f
XCWT6    t6    vss  cparasitic  c=5f
XCWT7    t7    vss  cparasitic  c=5f
XCWT8    t8    vss  cparasitic  c=5f
XCWT9    t9    vss  cparasitic  c=5f
XCWT10   t10   vss  cparasitic  c=5f
XCWT11   t11   vss  cparasitic  c=5f
XCWT12   t12   vss  cparasitic  c=5f
XCWT13   t13   vss  cparasitic  c=5f
XCWT14   t14   vss  cparasitic  c=5f
XCWT15   t15   vss  cparasitic  c=5f
XCWB0    b0    vss  cparasitic  c=5f
XCWB1    b1    vss  cparasitic  c=5f
XCWB2    b2    vss  cparasitic  c=5f
XCWB3    b3    vss  cparasitic  c=5f

.ends bontra_logic
