* taplog-pixel-cluster top level
.subckt taplog PD_0_0 PD_1_0 PD_0_1 PD_1_1 TBUS RAMP CLK RST_N TEST_FRAME TEST_ENABLE
+ SC0 SC1 SC2 SC3 SC4 SC5 SC6 REQ_ROW_N0 REQ_ROW_N1 REQ_COL_N0 REQ_COL_N1 CMPEN
+ LSTB LROW LCOL LC0 LC1 LC2 LC3 LC4 LC5 LC6 VDD VDDPIX VSS

* bias and ramp
XBIAS IREF IBPIX VDD VSS bias
XDAC IREF C0 C1 C2 C3 C4 C5 C6 RAMP VLIFT VDD VSS ramp_dac

* pixels
XCL PD_0_0 PD_1_0 PD_0_1 PD_1_1 RAMP IBPIX TBUS VLIFT TESTEN PXRST CMPEN
+ REQ_ROW_N0 REQ_ROW_N1 REQ_COL_N0 REQ_COL_N1 ACK_ROW0 ACK_ROW1 ACK_COL0 ACK_COL1 VDDPIX VSS cluster

* request periphery
XPU REQ_ROW_N0 REQ_ROW_N1 REQ_COL_N0 REQ_COL_N1 RROW0 RROW1 RCOL0 RCOL1 VDD VSS aer_pullup

* readout controller
XCTL CLK RST_N TEST_FRAME TEST_ENABLE SC0 SC1 SC2 SC3 SC4 SC5 SC6 RROW0 RROW1 RCOL0 RCOL1
+ C0 C1 C2 C3 C4 C5 C6 PXRST CMPEN TESTEN ACK_ROW0 ACK_ROW1 ACK_COL0 ACK_COL1
+ LSTB LROW LCOL LC0 LC1 LC2 LC3 LC4 LC5 LC6 VDD VSS readout_ctrl
.ends taplog
