* Bontra power: cancel code sequence at 20 MS/s
.include ../spice/bontra_analog.spice
.include ../spice/bontra_top.spice
.include tran_fixture.inc
.include cancel_codes.inc

Vte  tesrc  0  0

.control
save v(avdd) v(dvdd) v(iref) i(vavdd) i(vdvdd)
* 20 windows after 0.5 us of start, 2.6 periods of the clutter
tran 2n 1500n
meas tran avdd_current avg i(vavdd) from=500n to=1500n
meas tran dvdd_current avg i(vdvdd) from=500n to=1500n
meas tran avdd_volts avg v(avdd) from=500n to=1500n
meas tran dvdd_volts avg v(dvdd) from=500n to=1500n
meas tran iref_volts avg v(iref) from=500n to=1500n
let power_mw = 1e3 * (-avdd_current * avdd_volts - dvdd_current * dvdd_volts + 8e-6 * iref_volts)
print power_mw
.endc
.end
