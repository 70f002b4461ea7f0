* Bontra test pin: INL at OUT in normal mode and at TP in test mode
.include ../spice/bontra_analog.spice
.param vout=1.65
.include dc_fixture.inc
.include dc_walk.inc
.include dc_codes.inc
.include dc_cells.inc

* Clamps on half steps
* Every sweep takes half steps. On a half step the next cell or code is
* solved with OUT clamped to vout through 1 ohm, in test mode TP as well,
* and with the anchors of dc_anchor.inc. On the whole step the clamps
* carry no current and the point is solved again. Only whole steps are
* written. In test mode IOUT sees only the 15 kohm sense resistor, and
* without the clamps a driver flip threw Newton's IOUT iterate by volts,
* so most points fell back to gmin stepping.
.func half_step(x) {abs(x - floor(x) - 0.5) < 0.25 ? 1 : 0}
.func clamped() {half_step(v(index)) + half_step(v(cell))}
Bclout  out  vl  I = (v(out) - v(vl)) / 1 * clamped()
Bcltp   tp   vl  I = (v(tp) - v(vl)) / 1 * clamped() * (v(te) > {dvdd} / 2 ? 1 : 0)
.include dc_anchor.inc

.control
set wr_singlescale
set wr_vecnames

* X anchors from the operating point at code 0
op
foreach cell xt1 xt2 xt3 xt4 xt5 xt6 xt7 xt8 xt9 xt10 xt11 xt12 xt13 xt14 xt15 xb3 xb2 xb1 xb0
  let anchor_value = v(xdut.xarray.{$cell}_x)
  alter vanchor_{$cell} dc = $&anchor_value
end
save index code cell tp vsense#branch

* Each sweep starts with a clamped half step at code 0 or with all cells
* off, so that its first written point is solved by Newton from there.
* Where a first operating point fell through to the transient fallback
* in the linearity bench, that point was up to 0.26 LSB off.

* normal mode, every code
* The walk takes clamped half steps as the test-mode sweep does, since
* with the series units its driver flips fell through to a transient
* operating point 7 to 20 times a sweep, and such points were up to
* 0.14 LSB off. It stays at reltol 1e-4, where its first operating point
* converges without that fallback at ss_cold.
dc vindex -0.5 255 0.5
set sweep = $curplot
let index_whole = vector(256)
let code_whole = vector(256)
let isunk_whole = vector(256)
let step = 0
while step < 256
  let index_whole[step] = step
  let code_whole[step] = v(code)[2 * step + 1]
  let isunk_whole[step] = -i(vsense)[2 * step + 1]
  let step = step + 1
end
setplot new
let index = {$sweep}.index_whole
let code = {$sweep}.code_whole
let isunk = {$sweep}.isunk_whole
setscale index
wrdata testpin_normal.txt code isunk

* normal mode, each cell alone
dc vcell -0.5 19 0.5
set sweep = $curplot
let index_whole = vector(20)
let cell_whole = vector(20)
let isunk_whole = vector(20)
let step = 0
while step < 20
  let index_whole[step] = step
  let cell_whole[step] = v(cell)[2 * step + 1]
  let isunk_whole[step] = -i(vsense)[2 * step + 1]
  let step = step + 1
end
setplot new
let index = {$sweep}.index_whole
let cell = {$sweep}.cell_whole
let isunk = {$sweep}.isunk_whole
setscale index
wrdata testpin_cells.txt cell isunk

* test mode, every code
* TP's LSB is only 1.9 mV, and reltol 1e-4 let a released point stop up
* to 42 uV (0.02 LSB) short, so this sweep runs at reltol 1e-6.
setplot $sweep
let te_high = @vdvdd[dc]
alter vte dc = $&te_high
option reltol=1e-6
dc vindex -0.5 255 0.5
set sweep = $curplot
let index_whole = vector(256)
let code_whole = vector(256)
let vtp_whole = vector(256)
let step = 0
while step < 256
  let index_whole[step] = step
  let code_whole[step] = v(code)[2 * step + 1]
  let vtp_whole[step] = v(tp)[2 * step + 1]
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
