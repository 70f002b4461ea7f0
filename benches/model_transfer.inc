* ----------------------------------------------------------------------
* model_transfer.inc: every code in normal mode at OUT 1.65 V
* ----------------------------------------------------------------------
.param vout=1.65
.include dc_fixture.inc
.include dc_walk.inc
.include dc_codes.inc

* Clamps on half steps, as in the test-pin bench
.func half_step(x) {abs(x - floor(x) - 0.5) < 0.25 ? 1 : 0}
.func clamped() {half_step(v(index))}
Bclout  out  vl  I = (v(out) - v(vl)) / 1 * clamped()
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
save index code vsense#branch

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
wrdata model_transfer.txt code isunk
.endc
