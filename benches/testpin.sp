* Bontra test pin: INL at OUT in normal mode and at TP in test mode
.include ../spice/bontra_analog.spice
.param vout=1.65
.include dc_fixture.inc
.include dc_codes.inc
.include dc_walk.inc
.include dc_cells.inc

* TP clamp for the test-mode sweep
* In test mode IOUT sees only the 15 kohm sense resistor, and a driver
* flip then threw Newton's IOUT iterate by volts, so most points fell
* back to gmin stepping. The sweep takes half steps: on each half step
* the new code is solved with TP clamped to vout through 100 ohm, and on
* the next whole step the clamp carries no current and the code is
* solved again from there. Only whole steps are written.
.func half_step(x) {abs(x - floor(x) - 0.5) < 0.25 ? 1 : 0}
Bclamp  tp  vl  I = (v(tp) - v(vl)) / 100 * half_step(v(index))

.control
set wr_singlescale
set wr_vecnames
save index code cell tp vsense#branch

* normal mode, every code
dc vindex 0 255 1
let code = v(code)
let isunk = -i(vsense)
wrdata testpin_normal.txt code isunk

* normal mode, each cell alone
dc vcell 0 19 1
let cell = v(cell)
let isunk = -i(vsense)
wrdata testpin_cells.txt cell isunk

* test mode, every code in half steps
* TP's LSB is only 1.9 mV, and reltol 1e-4 let a released point stop up
* to 42 uV (0.02 LSB) short, so this sweep runs at reltol 1e-6.
let te_high = @vdvdd[dc]
alter vte dc = $&te_high
option reltol=1e-6
dc vindex 0 255 0.5
set sweep = $curplot
let index_whole = vector(256)
let code_whole = vector(256)
let vtp_whole = vector(256)
let step = 0
while step < 256
  let index_whole[step] = v(index)[2 * step]
  let code_whole[step] = v(code)[2 * step]
  let vtp_whole[step] = v(tp)[2 * step]
  let step = step + 1
end
setplot new
let index = {$sweep}.index_whole
let code = {$sweep}.code_whole
let vtp = {$sweep}.vtp_whole
setscale index
wrdata testpin_test.txt code vtp
.endc
.end
