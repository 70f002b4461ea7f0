* ----------------------------------------------------------------------
* dc_fixture.inc: supplies, code inputs and loads of the DC benches
* ----------------------------------------------------------------------
* The code is the voltage of node code, which the deck drives. Each
* latch input follows it through 100 ohm, with CLK held low so every
* latch is transparent.


* supplies and reference
Vavdd   avdd   0  {vdd}
Vdvdd   dvdd   0  {dvdd}
Iref    0      iref  8u
Rref    iref   0     100meg

* thermometer inputs
Bt1   t1s  0  V = {dvdd} * (v(code) > 15.5 ? 1 : 0)
Bt2   t2s  0  V = {dvdd} * (v(code) > 31.5 ? 1 : 0)
Bt3   t3s  0  V = {dvdd} * (v(code) > 47.5 ? 1 : 0)
Bt4   t4s  0  V = {dvdd} * (v(code) > 63.5 ? 1 : 0)
Bt5   t5s  0  V = {dvdd} * (v(code) > 79.5 ? 1 : 0)
Bt6   t6s  0  V = {dvdd} * (v(code) > 95.5 ? 1 : 0)
Bt7   t7s  0  V = {dvdd} * (v(code) > 111.5 ? 1 : 0)
Bt8   t8s  0  V = {dvdd} * (v(code) > 127.5 ? 1 : 0)
Bt9   t9s  0  V = {dvdd} * (v(code) > 143.5 ? 1 : 0)
Bt10  t10s  0  V = {dvdd} * (v(code) > 159.5 ? 1 : 0)
Bt11  t11s  0  V = {dvdd} * (v(code) > 175.5 ? 1 : 0)
Bt12  t12s  0  V = {dvdd} * (v(code) > 191.5 ? 1 : 0)
Bt13  t13s  0  V = {dvdd} * (v(code) > 207.5 ? 1 : 0)
Bt14  t14s  0  V = {dvdd} * (v(code) > 223.5 ? 1 : 0)
Bt15  t15s  0  V = {dvdd} * (v(code) > 239.5 ? 1 : 0)

* binary inputs
Bb0   b0s  0  V = {dvdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Bb1   b1s  0  V = {dvdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bb2   b2s  0  V = {dvdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bb3   b3s  0  V = {dvdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))

* source impedance
Rt1   t1s  t1  100
Rt2   t2s  t2  100
Rt3   t3s  t3  100
Rt4   t4s  t4  100
Rt5   t5s  t5  100
Rt6   t6s  t6  100
Rt7   t7s  t7  100
Rt8   t8s  t8  100
Rt9   t9s  t9  100
Rt10  t10s  t10  100
Rt11  t11s  t11  100
Rt12  t12s  t12  100
Rt13  t13s  t13  100
Rt14  t14s  t14  100
Rt15  t15s  t15  100
Rb0   b0s  b0  100
Rb1   b1s  b1  100
Rb2   b2s  b2  100
Rb3   b3s  b3  100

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
