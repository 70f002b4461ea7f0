* ----------------------------------------------------------------------
* dc_cells.inc: latch inputs from the cell index at node cell
* ----------------------------------------------------------------------
.include cell_order.inc

Bkt1   0  t1   I = {dvdd} / 100 * alone(1)
Bkt2   0  t2   I = {dvdd} / 100 * alone(2)
Bkt3   0  t3   I = {dvdd} / 100 * alone(3)
Bkt4   0  t4   I = {dvdd} / 100 * alone(4)
Bkt5   0  t5   I = {dvdd} / 100 * alone(5)
Bkt6   0  t6   I = {dvdd} / 100 * alone(6)
Bkt7   0  t7   I = {dvdd} / 100 * alone(7)
Bkt8   0  t8   I = {dvdd} / 100 * alone(8)
Bkt9   0  t9   I = {dvdd} / 100 * alone(9)
Bkt10  0  t10  I = {dvdd} / 100 * alone(10)
Bkt11  0  t11  I = {dvdd} / 100 * alone(11)
Bkt12  0  t12  I = {dvdd} / 100 * alone(12)
Bkt13  0  t13  I = {dvdd} / 100 * alone(13)
Bkt14  0  t14  I = {dvdd} / 100 * alone(14)
Bkt15  0  t15  I = {dvdd} / 100 * alone(15)
Bkb3   0  b3   I = {dvdd} / 100 * alone(16)
Bkb2   0  b2   I = {dvdd} / 100 * alone(17)
Bkb1   0  b1   I = {dvdd} / 100 * alone(18)
Bkb0   0  b0   I = {dvdd} / 100 * alone(19)
