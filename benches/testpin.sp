* Bontra test pin: INL at OUT in normal mode and at TP in test mode
.include ../spice/bontra_analog.spice
.param vout=1.65
.include dc_fixture.inc
.include dc_walk.inc

.control
set wr_singlescale
set wr_vecnames
dc vindex 0 255 1
let code = v(code)
let isunk = -i(vsense)
wrdata testpin_normal.txt code isunk

let te_high = @vdvdd[dc]
alter vte dc = $&te_high
dc vindex 0 255 1
let code = v(code)
let vtp = v(tp)
wrdata testpin_test.txt code vtp
.endc
.end
