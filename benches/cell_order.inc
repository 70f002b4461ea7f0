* ----------------------------------------------------------------------
* cell_order.inc: cell index of the one-cell-at-a-time sweeps
* ----------------------------------------------------------------------
* Index 0 leaves every cell off. Indices 1 to 15 turn on t1 to t15 alone,
* and 16 to 19 turn on b3, b2, b1 and b0 alone. meas/linearity.tcl reads
* the same order. A half index already selects the next cell, so a sweep
* in half steps can solve each new cell twice.

Vcell  cell  0  0
.func alone(index) {abs(v(cell) + 0.25 - index) < 0.5 ? 1 : 0}
