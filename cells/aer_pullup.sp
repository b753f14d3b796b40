* AER request pull-ups and receivers
.subckt aer_pullup REQ_ROW_N0 REQ_ROW_N1 REQ_COL_N0 REQ_COL_N1 RROW0 RROW1 RCOL0 RCOL1 VDD VSS

* pull-ups
* 0.4u/4u at full gate drive gives 2.0 uA at slow and 2.8 uA at tt (tables, L 4u),
* so 0.8 pF of line rises 0.6 V in about 250 ns at slow
XMU0 REQ_ROW_N0 VSS VDD VDD sg13_lv_pmos w=0.4u l=4u
XMU1 REQ_ROW_N1 VSS VDD VDD sg13_lv_pmos w=0.4u l=4u
XMU2 REQ_COL_N0 VSS VDD VDD sg13_lv_pmos w=0.4u l=4u
XMU3 REQ_COL_N1 VSS VDD VDD sg13_lv_pmos w=0.4u l=4u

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
* The request lines' own 2.6 mm lies in the array, so only the local stub is here.
CW_ROW0 REQ_ROW_N0 VSS 5f
CW_ROW1 REQ_ROW_N1 VSS 5f
CW_COL0 REQ_COL_N0 VSS 5f
CW_COL1 REQ_COL_N1 VSS 5f
CW_RROW0 RROW0 VSS 3f
CW_RROW1 RROW1 VSS 3f
CW_RCOL0 RCOL0 VSS 3f
CW_RCOL1 RCOL1 VSS 3f
.ends aer_pullup
