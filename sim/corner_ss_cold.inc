* ----------------------------------------------------------------------
* corner_ss_cold.inc: kit models and supplies of the ss_cold corner
* ----------------------------------------------------------------------
.lib cornerMOSlv.lib  mos_ss
.lib cornerMOShv.lib  mos_ss
.lib cornerRES.lib    res_wcs
.lib cornerCAP.lib    cap_wcs
.lib cornerDIO.lib    dio_ss
.include sg13g2_stdcell.spice
.temp  -40
.param vdd=3.0 dvdd=1.08
