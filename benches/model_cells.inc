* ----------------------------------------------------------------------
* model_cells.inc: each cell alone at two output levels, then TP
* ----------------------------------------------------------------------
.param vout=1.65
.include dc_fixture.inc
.include dc_cells.inc

* Clamps on half steps
* As in the linearity bench, every half step is solved with OUT, and in
* test mode TP, clamped to vl through 1 ohm and with the anchors of
* dc_anchor.inc. Only whole steps are written.
.func half_step(x) {abs(x - floor(x) - 0.5) < 0.25 ? 1 : 0}
.func clamped() {half_step(v(cell))}
Bclout  out  vl  I = (v(out) - v(vl)) / 1 * clamped()
Bcltp   tp   vl  I = (v(tp) - v(vl)) / 1 * clamped() * (v(te) > {dvdd} / 2 ? 1 : 0)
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
save cell tp vsense#branch

* normal mode, OUT at the two ends of its range
foreach level 1.2 2.1
  alter vvout dc = $level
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
  wrdata model_cells_{$level}.txt cell isunk
  setplot $sweep
end

* test mode at OUT 1.65 V
* TP's LSB is only 1.9 mV, so this sweep runs at reltol 1e-6, as the
* test-pin bench does.
alter vvout dc = 1.65
let te_high = @vdvdd[dc]
alter vte dc = $&te_high
option reltol=1e-6
dc vcell -0.5 19 0.5
set sweep = $curplot
let index_whole = vector(20)
let cell_whole = vector(20)
let vtp_whole = vector(20)
let step = 0
while step < 20
  let index_whole[step] = step
  let cell_whole[step] = v(cell)[2 * step + 1]
  let vtp_whole[step] = v(tp)[2 * step + 1]
  let step = step + 1
end
setplot new
let index = {$sweep}.index_whole
let cell = {$sweep}.cell_whole
let vtp = {$sweep}.vtp_whole
setscale index
wrdata model_cells_test.txt cell vtp
.endc
