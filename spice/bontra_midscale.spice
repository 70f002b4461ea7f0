* ----------------------------------------------------------------------
* bontra_midscale.spice: cascoded PMOS mid-scale source, 16 uA
* ----------------------------------------------------------------------
.subckt bontra_midscale iout vbp vcp avdd vss

* source, eight 2 uA slices
* L=10u keeps gm/I low for noise. W=16u brings Vdsat to 0.27 V at
* 105 C, for the headroom at AVDD 3.0 V.
XS1  src  vbp  avdd  avdd  sg13_hv_pmos  w=16u  l=10u
XS2  src  vbp  avdd  avdd  sg13_hv_pmos  w=16u  l=10u
XS3  src  vbp  avdd  avdd  sg13_hv_pmos  w=16u  l=10u
XS4  src  vbp  avdd  avdd  sg13_hv_pmos  w=16u  l=10u
XS5  src  vbp  avdd  avdd  sg13_hv_pmos  w=16u  l=10u
XS6  src  vbp  avdd  avdd  sg13_hv_pmos  w=16u  l=10u
XS7  src  vbp  avdd  avdd  sg13_hv_pmos  w=16u  l=10u
XS8  src  vbp  avdd  avdd  sg13_hv_pmos  w=16u  l=10u

* cascode
XC   iout  vcp  src  avdd  sg13_hv_pmos  w=64u  l=1u     ; Vdsat 0.17 V at 105 C

* wire loads
XW1  src   vss  cparasitic  c=10f
XW2  iout  vss  cparasitic  c=10f

.ends bontra_midscale
