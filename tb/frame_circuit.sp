* whole circuit for one frame from shorted diodes
.include cells/taplog.sp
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
* 100 ns edges, centred on the cycle boundaries
* Each edge ends in a breakpoint after which ngspice cuts the step to a tenth of the edge, so
* 2 ns edges cost a third more time points for the same codes.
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

* tester bus held at VSS outside test frames
RTB tbus 0 1k

* photodiodes, shorted at the start
XD00 pd_0_0 0 photodiode iph={iph00}
XD10 pd_1_0 0 photodiode iph={iph10}
XD01 pd_0_1 0 photodiode iph={iph01}
XD11 pd_1_1 0 photodiode iph={iph11}
.ic v(pd_0_0)=0 v(pd_1_0)=0 v(pd_0_1)=0 v(pd_1_1)=0

XTOP pd_0_0 pd_1_0 pd_0_1 pd_1_1 tbus ramp clk rst_n test_frame test_enable sc0 sc1 sc2 sc3 sc4 sc5 sc6
+ rr0 rr1 rc0 rc1 cmpen lstb lrow lcol lc0 lc1 lc2 lc3 lc4 lc5 lc6 vdd vddpix 0 taplog
XLOAD ramp cmpen rr0 rr1 rc0 rc1 vddload 0 array_load
