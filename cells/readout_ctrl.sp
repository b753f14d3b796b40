* Readout controller in d_cosim

.subckt readout_ctrl CLK RST_N TEST_FRAME TEST_ENABLE SC0 SC1 SC2 SC3 SC4 SC5 SC6
+ RROW0 RROW1 RCOL0 RCOL1 C0 C1 C2 C3 C4 C5 C6 PXRST CMPEN TESTEN
+ ACK_ROW0 ACK_ROW1 ACK_COL0 ACK_COL1 LSTB LROW LCOL LC0 LC1 LC2 LC3 LC4 LC5 LC6 VDD VSS

* Bridges are referred to ground, so VSS must be the bench's ground. d_cosim maps
* the first node of each list to the highest bit of the wrapper's vector.
* The bench defines the d_cosim model readout_ctrl_logic, because signoff links
* the compiled wrapper into a run folder only from a deck's own .model line.

* Sample the inputs at half supply
ainput [RCOL1 RCOL0 RROW1 RROW0 SC6 SC5 SC4 SC3 SC2 SC1 SC0 TEST_ENABLE TEST_FRAME RST_N CLK]
+ [din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0] input_bridge
.model input_bridge adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)

* Controller
acontroller [din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0]
+ [dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] readout_ctrl_logic

* Convert the outputs
aoutput [dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ [ack_col1_drive ack_col0_drive ack_row1_drive ack_row0_drive testen_drive cmpen_drive pxrst_drive c6_drive c5_drive c4_drive c3_drive c2_drive c1_drive c0_drive] output_bridge
aobserve [dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14]
+ [LC6 LC5 LC4 LC3 LC2 LC1 LC0 LCOL LROW LSTB] output_bridge
.model output_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* Drive the analog blocks from kit buffers
xbuffer_c0 C0 c0_drive VDD VSS sg13g2_buf_2
xbuffer_c1 C1 c1_drive VDD VSS sg13g2_buf_2
xbuffer_c2 C2 c2_drive VDD VSS sg13g2_buf_2
xbuffer_c3 C3 c3_drive VDD VSS sg13g2_buf_2
xbuffer_c4 C4 c4_drive VDD VSS sg13g2_buf_2
xbuffer_c5 C5 c5_drive VDD VSS sg13g2_buf_2
xbuffer_c6 C6 c6_drive VDD VSS sg13g2_buf_2
xbuffer_pxrst PXRST pxrst_drive VDD VSS sg13g2_buf_2
xbuffer_cmpen CMPEN cmpen_drive VDD VSS sg13g2_buf_2
xbuffer_testen TESTEN testen_drive VDD VSS sg13g2_buf_2
xbuffer_ack_row0 ACK_ROW0 ack_row0_drive VDD VSS sg13g2_buf_2
xbuffer_ack_row1 ACK_ROW1 ack_row1_drive VDD VSS sg13g2_buf_2
xbuffer_ack_col0 ACK_COL0 ack_col0_drive VDD VSS sg13g2_buf_2
xbuffer_ack_col1 ACK_COL1 ack_col1_drive VDD VSS sg13g2_buf_2

.ends readout_ctrl
