* 2x2 pixel cluster
.subckt cluster PD_0_0 PD_1_0 PD_0_1 PD_1_1 RAMP IBPIX TBUS VLIFT TESTEN PXRST CMPEN
+ REQ_ROW_N0 REQ_ROW_N1 REQ_COL_N0 REQ_COL_N1 ACK_ROW0 ACK_ROW1 ACK_COL0 ACK_COL1 VDDPIX VSS

* comparator bias diode on VDDPIX
* 100 nA from IBPIX at 25 nA/um, L 2u (gm/ID 27 tt, 29 slow); each tail copies it 2:1
XMD IBPIX IBPIX VDDPIX VDDPIX sg13_lv_pmos w=2u l=2u

* pixels, (column, row)
XP00 PD_0_0 RAMP IBPIX TBUS VLIFT TESTEN PXRST CMPEN REQ_ROW_N0 REQ_COL_N0 ACK_ROW0 ACK_COL0 VDDPIX VSS pixel
XP10 PD_1_0 RAMP IBPIX TBUS VLIFT TESTEN PXRST CMPEN REQ_ROW_N0 REQ_COL_N1 ACK_ROW0 ACK_COL1 VDDPIX VSS pixel
XP01 PD_0_1 RAMP IBPIX TBUS VLIFT TESTEN PXRST CMPEN REQ_ROW_N1 REQ_COL_N0 ACK_ROW1 ACK_COL0 VDDPIX VSS pixel
XP11 PD_1_1 RAMP IBPIX TBUS VLIFT TESTEN PXRST CMPEN REQ_ROW_N1 REQ_COL_N1 ACK_ROW1 ACK_COL1 VDDPIX VSS pixel
.ends cluster
