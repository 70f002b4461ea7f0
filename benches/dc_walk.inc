* ----------------------------------------------------------------------
* dc_walk.inc: all 256 codes, one driver changing state per step
* ----------------------------------------------------------------------
* Each step of a DC sweep that flips a driver costs tens of Newton
* iterations, so the sweep index walks the codes in an order that flips
* exactly one: the MSB nibble counts up, and the LSB nibble follows a
* Gray sequence that runs forward and backward in turn.

.func whole(x) {floor(x + 0.5)}
.func bit(x, weight) {floor((x + 0.5) / weight) - 2 * floor((x + 0.5) / (2 * weight))}
.func nibble_high(x) {floor((whole(x) + 0.5) / 16)}
.func nibble_low(x) {whole(x) - 16 * nibble_high(x)}
.func walk(x) {bit(nibble_high(x), 1) > 0.5 ? 15 - nibble_low(x) : nibble_low(x)}
.func gray(y) {abs(bit(y, 1) - bit(y, 2)) + 2 * abs(bit(y, 2) - bit(y, 4)) + 4 * abs(bit(y, 4) - bit(y, 8)) + 8 * bit(y, 8)}

* The latch inputs take the code straight from the index, since through
* node code they would lag Newton's iterate by one more step.
.func code_now() {16 * nibble_high(v(index)) + gray(walk(v(index)))}
Vindex  index  0  0
Bcode   code   0  V = code_now()
