* ----------------------------------------------------------------------
* dc_codes.inc: latch inputs from the code at node code
* ----------------------------------------------------------------------
* The deck drives node code. Each source pushes DVDD / 100 ohm into its
* input's 100 ohm (dc_fixture.inc) when the code sets that cell.

* thermometer inputs
Bct1   0  t1   I = {dvdd} / 100 * (v(code) > 15.5 ? 1 : 0)
Bct2   0  t2   I = {dvdd} / 100 * (v(code) > 31.5 ? 1 : 0)
Bct3   0  t3   I = {dvdd} / 100 * (v(code) > 47.5 ? 1 : 0)
Bct4   0  t4   I = {dvdd} / 100 * (v(code) > 63.5 ? 1 : 0)
Bct5   0  t5   I = {dvdd} / 100 * (v(code) > 79.5 ? 1 : 0)
Bct6   0  t6   I = {dvdd} / 100 * (v(code) > 95.5 ? 1 : 0)
Bct7   0  t7   I = {dvdd} / 100 * (v(code) > 111.5 ? 1 : 0)
Bct8   0  t8   I = {dvdd} / 100 * (v(code) > 127.5 ? 1 : 0)
Bct9   0  t9   I = {dvdd} / 100 * (v(code) > 143.5 ? 1 : 0)
Bct10  0  t10  I = {dvdd} / 100 * (v(code) > 159.5 ? 1 : 0)
Bct11  0  t11  I = {dvdd} / 100 * (v(code) > 175.5 ? 1 : 0)
Bct12  0  t12  I = {dvdd} / 100 * (v(code) > 191.5 ? 1 : 0)
Bct13  0  t13  I = {dvdd} / 100 * (v(code) > 207.5 ? 1 : 0)
Bct14  0  t14  I = {dvdd} / 100 * (v(code) > 223.5 ? 1 : 0)
Bct15  0  t15  I = {dvdd} / 100 * (v(code) > 239.5 ? 1 : 0)

* binary inputs
Bcb0   0  b0   I = {dvdd} / 100 * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Bcb1   0  b1   I = {dvdd} / 100 * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bcb2   0  b2   I = {dvdd} / 100 * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bcb3   0  b3   I = {dvdd} / 100 * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
