* Bontra span: codes 0 and 255 at a fixed reference
.include ../spice/bontra_analog.spice
.param vout=1.65
.include dc_fixture.inc
.include dc_codes.inc

Vcode  code  0  0
.func code_now() {v(code)}

.control
dc vcode 0 255 255
let isunk = -i(vsense)
let span = isunk[1] - isunk[0]
let span_error_pct = 100 * (span / 31.875e-6 - 1)
print span_error_pct
.endc
.end
