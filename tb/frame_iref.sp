* frame from shorted diodes with the ramp reference current scaled by iref_scale
.param iph00=100p iph10=10n iph01=1u iph11=10u iref_scale=0.99
.include cells/bias.sp
.include cells/ramp_dac.sp
.include cells/cluster.sp
.include cells/aer_pullup.sp
.include cells/readout_ctrl.sp
.include tb/photodiode.sp
.include tb/array_load.sp
.include tb/cosim_model.sp

* supplies
VDD vdds 0 {vdd}
RDD vdds vdd 1
VPIX vddpixs 0 {vddpix}
RPIX vddpixs vddpix 1
VLOAD vddload 0 {vddpix}

* clock and reset
VCLK clk 0 pulse(0 {vdd} 0.45u 100n 100n 0.4u 1u)
VRST rst 0 pwl(0 0 0.2u 0 0.202u {vdd})
RRST rst rst_n 1k
RTF test_frame 0 1k
RTE test_enable 0 1k
RSC0 sc0 0 1k
RSC1 sc1 0 1k
RSC2 sc2 0 1k
RSC3 sc3 0 1k
RSC4 sc4 0 1k
RSC5 sc5 0 1k
RSC6 sc6 0 1k
RTB tbus 0 1k

* photodiodes, shorted at the start
XD00 pd_0_0 0 photodiode iph={iph00}
XD10 pd_1_0 0 photodiode iph={iph10}
XD01 pd_0_1 0 photodiode iph={iph01}
XD11 pd_1_1 0 photodiode iph={iph11}
.ic v(pd_0_0)=0 v(pd_1_0)=0 v(pd_0_1)=0 v(pd_1_1)=0

* blocks of the top level, with IREF through an ammeter
* The bias sinks IREF through VIREF, and FTRIM feeds the missing share from VDD, so the
* ramp reference diode carries iref_scale times IREF.
XBIAS iref IBPIX vdd 0 bias
VIREF iref_dac iref 0
FTRIM vdd iref_dac VIREF {1-iref_scale}
XDAC iref_dac c0 c1 c2 c3 c4 c5 c6 ramp vlift vdd 0 ramp_dac
XCL pd_0_0 pd_1_0 pd_0_1 pd_1_1 ramp IBPIX tbus vlift testen pxrst cmpen
+ rr0 rr1 rc0 rc1 ack_row0 ack_row1 ack_col0 ack_col1 vddpix 0 cluster
XPU rr0 rr1 rc0 rc1 rrow0 rrow1 rcol0 rcol1 vdd 0 aer_pullup
XCTL clk rst_n test_frame test_enable sc0 sc1 sc2 sc3 sc4 sc5 sc6 rrow0 rrow1 rcol0 rcol1
+ c0 c1 c2 c3 c4 c5 c6 pxrst cmpen testen ack_row0 ack_row1 ack_col0 ack_col1
+ lstb lrow lcol lc0 lc1 lc2 lc3 lc4 lc5 lc6 vdd 0 readout_ctrl
XLOAD ramp cmpen rr0 rr1 rc0 rc1 vddload 0 array_load

* estimated wire loads between the blocks, as in the top level
CWIREF iref 0 15f
CWIBPIX IBPIX 0 15f
CWVLIFT vlift 0 15f
CWC0 c0 0 10f
CWC1 c1 0 10f
CWC2 c2 0 10f
CWC3 c3 0 10f
CWC4 c4 0 10f
CWC5 c5 0 10f
CWC6 c6 0 10f
CWPXRST pxrst 0 15f
CWCMPEN cmpen 0 15f
CWTESTEN testen 0 15f
CWAR0 ack_row0 0 15f
CWAR1 ack_row1 0 15f
CWAC0 ack_col0 0 15f
CWAC1 ack_col1 0 15f
CWRR0 rrow0 0 10f
CWRR1 rrow1 0 10f
CWRC0 rcol0 0 10f
CWRC1 rcol1 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lstb) v(lrow) v(lcol) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(lc5) v(lc6) i(viref)
tran 100n 514u 0 1u
rusage time
meas tran iref_ua avg i(viref) from=1u to=513u
let iref_ua = iref_ua * 1e6
echo "iref_ua = $&iref_ua"
wrdata frame.dat v(lstb) v(lrow) v(lcol) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(lc5) v(lc6)
.endc
.end
