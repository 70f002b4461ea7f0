* Bontra noise: output current noise at mid-code, 2.5 MHz
.include ../spice/bontra_analog.spice
.param vout=1.65
.include dc_fixture.inc

* ngspice's KLU has no noise analysis, so this deck returns to the
* sparse solver that dc_fixture.inc replaces.
.option sparse
.include dc_codes.inc

Vcode  code  0  0
.func code_now() {v(code)}

* 1 ohm transresistance on the load current
Hsense  nsense  0  Vsense  1
Rsense  nsense  0  1meg  noisy=0

.control
alter vcode dc = 128
noise v(nsense) vvout lin 1 2.5meg 2.5meg
let noise_pa = onoise_spectrum * 1e12
print noise_pa
.endc
.end
