* Bontra linearity: each cell alone as one warm-started DC sweep
.include ../spice/bontra_analog.spice
.param vout=1.65
.include dc_fixture.inc
.include dc_cells.inc
.include dc_start.inc

* Clamps on half steps
* Each half step turns the next cell on with OUT clamped to vout through
* 1 ohm and with the anchors of dc_anchor.inc, which keep Newton's
* iterate near its answer while two drivers flip. On the whole step the
* clamps carry no current and the point is solved again. Only whole steps
* are written.
.func half_step(x) {abs(x - floor(x) - 0.5) < 0.25 ? 1 : 0}
.func clamped() {half_step(v(cell))}
Bclamp  out  vl  I = (v(out) - v(vl)) / 1 * clamped()
.include dc_anchor.inc

.control
set wr_singlescale
set wr_vecnames

* X anchors from the operating point with every cell off
op
foreach cell xt1 xt2 xt3 xt4 xt5 xt6 xt7 xt8 xt9 xt10 xt11 xt12 xt13 xt14 xt15 xb3 xb2 xb1 xb0
  let anchor_value = v(xdut.xarray.{$cell}_x)
  alter vanchor_{$cell} dc = $&anchor_value
end
save cell vsense#branch

* The sweep starts with a clamped half step, all cells off, so that the
* first written point is solved by Newton from there. Where the first
* operating point fell through to the transient fallback, that point was
* up to 0.26 LSB off.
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
wrdata linearity.txt cell isunk
.endc
.end
