* ----------------------------------------------------------------------
* corner_ff_hot.inc: kit models and supplies of the ff_hot corner
* ----------------------------------------------------------------------
.lib cornerMOSlv.lib  mos_ff
.lib cornerMOShv.lib  mos_ff
.lib cornerRES.lib    res_bcs
.lib cornerCAP.lib    cap_bcs
.lib cornerDIO.lib    dio_ff
.include sg13g2_stdcell.spice
.temp  105
.param vdd=3.6 dvdd=1.32
