* rest of a 128-pixel row, column and ramp net
.subckt array_load RAMP CMPEN REQ_ROW_N0 REQ_ROW_N1 REQ_COL_N0 REQ_COL_N1 VDDLOAD VSS

* 124 more comparator inputs on the ramp, enabled with CMPEN, on a supply of their own
* so that the pixel supply current stays the cluster's. Their nodes at 0.65 V stand for pixels
* brighter than the ramp's top, which never fire; dark pixels sit lowest and fire first.
XCMP RAMP pdl CMPEN VDDLOAD outl vbl VDDLOAD VSS comparator mult=124
XDL vbl vbl VDDLOAD VDDLOAD sg13_lv_pmos w=2u l=2u
IBL vbl VSS 100n
VPDL pdl VSS 0.65

* 2.6 mm of ramp wire, estimated
CRW RAMP VSS 0.4p

* 126 more pull-down drains and 2.6 mm of wire on each request line
XMR0 REQ_ROW_N0 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=126
XMR1 REQ_ROW_N1 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=126
XMC0 REQ_COL_N0 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=126
XMC1 REQ_COL_N1 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=126
CR0 REQ_ROW_N0 VSS 0.4p
CR1 REQ_ROW_N1 VSS 0.4p
CC0 REQ_COL_N0 VSS 0.4p
CC1 REQ_COL_N1 VSS 0.4p
.ends array_load
