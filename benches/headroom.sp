* Bontra headroom: operating points of every device at codes 0 and 255
.include ../spice/bontra_analog.spice
.param vout=1.65
.include dc_fixture.inc
.include dc_codes.inc

Vcode  code  0  0
.func code_now() {v(code)}

* PSP reports vds and vdss of both polarities as positive magnitudes;
* meas/headroom.tcl picks the devices and forms Vds - Vdsat.
.control
op
show all : ids vds vdss vsb > headroom_code0.txt
alter vcode dc = 255
op
show all : ids vds vdss vsb > headroom_code255.txt
.endc
.end
