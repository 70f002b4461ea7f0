* Bontra bias: AVDD to OUT transconductance at mid-code, 2.5 MHz
.include ../spice/bontra_analog.spice
.include ../spice/bontra_midscale.spice
.include ../spice/bontra_driver.spice
.include ../spice/bontra_testmux.spice

* The array is the extracted layout, as in every bench of the whole IP.
* make builds it before the sign-off.
.include ../build/extracted/bontra_array.spice

.param vout=1.65
.include dc_fixture.inc
.include dc_codes.inc

Vcode  code  0  0
.func code_now() {v(code)}

* 1 ohm transresistance on the load current
Hsense  nsense  0  Vsense  1
Rsense  nsense  0  1meg

* The fixture's AC input is on the output level; it moves to AVDD.
.control
alter vcode dc = 128
alter @vvout[acmag] = 0
alter @vavdd[acmag] = 1
ac lin 1 2.5meg 2.5meg
let gm_ua_per_v = mag(v(nsense)) * 1e6
print gm_ua_per_v
.endc
.end
