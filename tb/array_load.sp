* rest of a 128-pixel row, column and ramp net
.subckt array_load RAMP CMPEN REQ_ROW_N0 REQ_ROW_N1 REQ_COL_N0 REQ_COL_N1 VDDLOAD VSS

* 124 more comparator inputs on the ramp, enabled with CMPEN, on a supply of their own
* so that the pixel supply current stays the cluster's. Their nodes at 0.65 V stand for pixels
* brighter than the ramp's top, which never fire; dark pixels sit lowest and fire first.
XCMP RAMP pdl CMPEN VDDLOAD outl vbl VDDLOAD VSS comparator mult=124
XDL vbl vbl VDDLOAD VDDLOAD sg13_lv_pmos w=2u l=2u
IBL vbl VSS 100n
VPDL pdl VSS 0.65

* wire of 124 more drawn pixels on the ramp
* The C-only extraction of the cluster puts 47.2 fF on RAMP over its four pixels, 11.8 fF a pixel.
CRW RAMP VSS 1.46p

* 126 more pull-down drains and the wire of 126 more drawn pixels on each request line
* The extraction gives 12.0 fF a pixel on a row line and 17.6 to 20.0 fF on a column line
* (REQ_COL_N1, REQ_COL_N0); both columns take the larger.
XMR0 REQ_ROW_N0 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=126
XMR1 REQ_ROW_N1 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=126
XMC0 REQ_COL_N0 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=126
XMC1 REQ_COL_N1 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=126
CR0 REQ_ROW_N0 VSS 1.52p
CR1 REQ_ROW_N1 VSS 1.52p
CC0 REQ_COL_N0 VSS 2.53p
CC1 REQ_COL_N1 VSS 2.53p
.ends array_load
