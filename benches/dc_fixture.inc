* ----------------------------------------------------------------------
* dc_fixture.inc: supplies, latch inputs and loads of the DC benches
* ----------------------------------------------------------------------
* Every latch input is driven in Norton form, a current source into
* 100 ohm to ground. dc_codes.inc and dc_cells.inc add their currents
* there, so a deck may hold both and sweep either while the other
* rests at zero.

* KLU solver
* The sparse solver lost precision at the cascoded diodes (IREF, PREF).
* In test mode it fell through gmin and source stepping to a transient
* operating point at many driver flips, and with the series units the
* operating points at -40 C took ten times as long. KLU took none of
* those fallbacks and agreed within 10 nV at TP. With the series units
* an operating point at ss_cold, 3.6 V, -40 C still stopped at IREF, and
* 1e13 ohm from every node to ground (0.1 pA at 1 V) let it converge
* without any fallback.
.option klu rshunt=1e13

* supplies and reference
Vavdd   avdd   0  {vdd}
Vdvdd   dvdd   0  {dvdd}
Iref    0      iref  8u
Rref    iref   0     100meg

* source impedance of the latch inputs
Rt1   t1   0  100
Rt2   t2   0  100
Rt3   t3   0  100
Rt4   t4   0  100
Rt5   t5   0  100
Rt6   t6   0  100
Rt7   t7   0  100
Rt8   t8   0  100
Rt9   t9   0  100
Rt10  t10  0  100
Rt11  t11  0  100
Rt12  t12  0  100
Rt13  t13  0  100
Rt14  t14  0  100
Rt15  t15  0  100
Rb3   b3   0  100
Rb2   b2   0  100
Rb1   b1   0  100
Rb0   b0   0  100

* clock held low, test enable
Vclk    clks   0    0
Rclk    clks   clk  100
Vte     tes    0    0
Rte     tes    te   100

* CMUT and charge amplifier: 5 pF || 500 ohm to vout
Vsense  out    load  0
Rload   load   vl    500  noisy=0     ; the noise row excludes the load
Cload   load   vl    5p
Vvout   vl     0     {vout}  ac 1   ; noise input source

* tester on TP
Rtp     tp     0     1meg
Ctp     tp     0     10p

Xdut t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3
+ clk te iref out tp avdd dvdd 0 bontra_analog
