* ----------------------------------------------------------------------
* dc_codes.inc: latch inputs from the code
* ----------------------------------------------------------------------
* The deck defines code_now(), the code being solved. Each source pushes
* DVDD / 100 ohm into its input's 100 ohm (dc_fixture.inc) when the code
* sets that cell.

* thermometer inputs
Bct1   0  t1   I = {dvdd} / 100 * (code_now() > 15.5 ? 1 : 0)
Bct2   0  t2   I = {dvdd} / 100 * (code_now() > 31.5 ? 1 : 0)
Bct3   0  t3   I = {dvdd} / 100 * (code_now() > 47.5 ? 1 : 0)
Bct4   0  t4   I = {dvdd} / 100 * (code_now() > 63.5 ? 1 : 0)
Bct5   0  t5   I = {dvdd} / 100 * (code_now() > 79.5 ? 1 : 0)
Bct6   0  t6   I = {dvdd} / 100 * (code_now() > 95.5 ? 1 : 0)
Bct7   0  t7   I = {dvdd} / 100 * (code_now() > 111.5 ? 1 : 0)
Bct8   0  t8   I = {dvdd} / 100 * (code_now() > 127.5 ? 1 : 0)
Bct9   0  t9   I = {dvdd} / 100 * (code_now() > 143.5 ? 1 : 0)
Bct10  0  t10  I = {dvdd} / 100 * (code_now() > 159.5 ? 1 : 0)
Bct11  0  t11  I = {dvdd} / 100 * (code_now() > 175.5 ? 1 : 0)
Bct12  0  t12  I = {dvdd} / 100 * (code_now() > 191.5 ? 1 : 0)
Bct13  0  t13  I = {dvdd} / 100 * (code_now() > 207.5 ? 1 : 0)
Bct14  0  t14  I = {dvdd} / 100 * (code_now() > 223.5 ? 1 : 0)
Bct15  0  t15  I = {dvdd} / 100 * (code_now() > 239.5 ? 1 : 0)

* binary inputs
Bcb0   0  b0   I = {dvdd} / 100 * (floor((code_now() + 0.5) / 1) - 2 * floor((code_now() + 0.5) / 2))
Bcb1   0  b1   I = {dvdd} / 100 * (floor((code_now() + 0.5) / 2) - 2 * floor((code_now() + 0.5) / 4))
Bcb2   0  b2   I = {dvdd} / 100 * (floor((code_now() + 0.5) / 4) - 2 * floor((code_now() + 0.5) / 8))
Bcb3   0  b3   I = {dvdd} / 100 * (floor((code_now() + 0.5) / 8) - 2 * floor((code_now() + 0.5) / 16))
