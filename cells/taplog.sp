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
* estimated wire loads between the blocks, 100 to 200 um each
CWIREF IREF VSS 15f
CWIBPIX IBPIX VSS 15f
CWVLIFT VLIFT VSS 15f
CWC0 C0 VSS 10f
CWC1 C1 VSS 10f
CWC2 C2 VSS 10f
CWC3 C3 VSS 10f
CWC4 C4 VSS 10f
CWC5 C5 VSS 10f
CWC6 C6 VSS 10f
CWPXRST PXRST VSS 15f
CWCMPEN CMPEN VSS 15f
CWTESTEN TESTEN VSS 15f
CWAR0 ACK_ROW0 VSS 15f
CWAR1 ACK_ROW1 VSS 15f
CWAC0 ACK_COL0 VSS 15f
CWAC1 ACK_COL1 VSS 15f
CWRR0 RROW0 VSS 10f
CWRR1 RROW1 VSS 10f
CWRC0 RCOL0 VSS 10f
CWRC1 RCOL1 VSS 10f
.ends taplog
