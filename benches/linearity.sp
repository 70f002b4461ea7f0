* Bontra linearity: 256 codes as one warm-started DC sweep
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
wrdata linearity.txt code isunk
.endc
.end
