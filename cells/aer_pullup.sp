* AER request pull-ups and receivers
.subckt aer_pullup REQ_ROW_N0 REQ_ROW_N1 REQ_COL_N0 REQ_COL_N1 RROW0 RROW1 RCOL0 RCOL1 VDD VSS

* pull-ups
* 1.6u/4u at full gate drive gives 8.2 uA at slow and 11 uA at tt (tables, L 4u), so a
* 128-pixel line of 2.7 pF rises 0.54 V in about 180 ns at slow, while a lone pixel's
* column stack still holds it below 0.1 V
XMU0 REQ_ROW_N0 VSS VDD VDD sg13_lv_pmos w=1.6u l=4u
XMU1 REQ_ROW_N1 VSS VDD VDD sg13_lv_pmos w=1.6u l=4u
XMU2 REQ_COL_N0 VSS VDD VDD sg13_lv_pmos w=1.6u l=4u
XMU3 REQ_COL_N1 VSS VDD VDD sg13_lv_pmos w=1.6u l=4u

* receivers, active-high requests
XMI0P RROW0 REQ_ROW_N0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI0N RROW0 REQ_ROW_N0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMI1P RROW1 REQ_ROW_N1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI1N RROW1 REQ_ROW_N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMI2P RCOL0 REQ_COL_N0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI2N RCOL0 REQ_COL_N0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMI3P RCOL1 REQ_COL_N1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI3N RCOL1 REQ_COL_N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* estimated wire loads, until the block is drawn
* The request lines' own wire lies in the array, so only the local stub is here.
CW_ROW0 REQ_ROW_N0 VSS 5f
CW_ROW1 REQ_ROW_N1 VSS 5f
CW_COL0 REQ_COL_N0 VSS 5f
CW_COL1 REQ_COL_N1 VSS 5f
CW_RROW0 RROW0 VSS 3f
CW_RROW1 RROW1 VSS 3f
CW_RCOL0 RCOL0 VSS 3f
CW_RCOL1 RCOL1 VSS 3f
.ends aer_pullup
