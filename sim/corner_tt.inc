* ----------------------------------------------------------------------
* corner_tt.inc: kit models and supplies of the tt corner
* ----------------------------------------------------------------------
.lib cornerMOSlv.lib  mos_tt
.lib cornerMOShv.lib  mos_tt
.lib cornerRES.lib    res_typ
.lib cornerCAP.lib    cap_typ
.lib cornerDIO.lib    dio_tt
.include sg13g2_stdcell.spice
.temp  27
.param vdd=3.3 dvdd=1.2
