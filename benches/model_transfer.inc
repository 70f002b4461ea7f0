* ----------------------------------------------------------------------
* model_transfer.inc: every code in normal mode at three output levels
* ----------------------------------------------------------------------
.param vout=1.65
.include dc_fixture.inc
.include dc_walk.inc
.include dc_codes.inc

* Quarter steps
* The index runs in quarter steps, four to a code: a half step with the
* clamps on, then whole steps at OUT 1.65 V, 1.2 V and 2.1 V. Every
* driver flip is solved at 1.65 V, since flips at 2.1 V restarted gmin
* stepping at one code in twenty.
.func slot(x) {floor((x - whole(x)) / 0.25 + 2.5)}
.func half_step(x) {slot(x) < 0.5 ? 1 : 0}
.func clamped() {half_step(v(index))}
.func level_offset(x) {slot(x) > 2.5 ? 0.45 : (slot(x) > 1.5 ? -0.45 : 0)}

* Output level
* The current pushed into the load shifts OUT as a shift of vl would,
* since the fixture's load is 500 ohm to vl. The clamps act only at
* 1.65 V, where they hold OUT and IOUT to vl itself.
Bclout  out  vl    I = (v(out) - v(vl)) / 1 * clamped()
Bshift  vl   load  I = level_offset(v(index)) / 500
Blevel  level  0   V = v(vl) + level_offset(v(index))
.include dc_anchor.inc

.control
set wr_singlescale
set wr_vecnames

* X anchors from the operating point at code 0 and OUT 1.65 V
* At 1.2 V the operating point of one mismatch sample at tt failed
* through gmin and source stepping and the transient fallback. The sweep
* starts on the same point, since at ss_cold its first half step, with
* every anchor taken up at once, failed the same way.
alter vindex dc = -0.25
op
foreach cell xt1 xt2 xt3 xt4 xt5 xt6 xt7 xt8 xt9 xt10 xt11 xt12 xt13 xt14 xt15 xb3 xb2 xb1 xb0
  let anchor_value = v(xdut.xarray.{$cell}_x)
  alter vanchor_{$cell} dc = $&anchor_value
end
save index code level vsense#branch

dc vindex -0.25 255.25 0.25
set sweep = $curplot
let index_whole = vector(768)
let level_whole = vector(768)
let code_whole = vector(768)
let isunk_whole = vector(768)
let step = 0
while step < 768
  let point = 4 * floor(step / 3) + step - 3 * floor(step / 3)
  let index_whole[step] = step
  let level_whole[step] = v(level)[point]
  let code_whole[step] = v(code)[point]
  let isunk_whole[step] = -i(vsense)[point]
  let step = step + 1
end
setplot new
let index = {$sweep}.index_whole
let level = {$sweep}.level_whole
let code = {$sweep}.code_whole
let isunk = {$sweep}.isunk_whole
setscale index
wrdata model_transfer.txt level code isunk
.endc
