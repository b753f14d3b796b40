* frame from shorted diodes at four photocurrents
.include cells/taplog.sp
.include cells/readout_ctrl.sp
.include tb/photodiode.sp
.include tb/array_load.sp
.include tb/cosim_model.sp

* codes are whole numbers, so the frame runs at reltol 1e-3, which halves its CPU
.option reltol=1e-3

* supplies
VDD vdds 0 {vdd}
RDD vdds vdd 1
VPIX vddpixs 0 {vddpix}
RPIX vddpixs vddpix 1
VLOAD vddload 0 {vddpix}

* clock and reset
VCLK clk 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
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

* photodiodes, one decade apart and more
XD00 pd_0_0 0 photodiode iph=100p
XD10 pd_1_0 0 photodiode iph=10n
XD01 pd_0_1 0 photodiode iph=1u
XD11 pd_1_1 0 photodiode iph=10u
.ic v(pd_0_0)=0 v(pd_1_0)=0 v(pd_0_1)=0 v(pd_1_1)=0

XTOP pd_0_0 pd_1_0 pd_0_1 pd_1_1 tbus ramp clk rst_n test_frame test_enable sc0 sc1 sc2 sc3 sc4 sc5 sc6
+ rr0 rr1 rc0 rc1 cmpen lstb lrow lcol lc0 lc1 lc2 lc3 lc4 lc5 lc6 vdd vddpix 0 taplog
XLOAD ramp cmpen rr0 rr1 rc0 rc1 vddload 0 array_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lstb) v(lrow) v(lcol) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(lc5) v(lc6) i(vpix) v(vddpix) v(cmpen) v(ramp)
tran 20n 514u 0 20n
meas tran ipix avg i(vpix) from=1u to=513u
meas tran vpix avg v(vddpix) from=1u to=513u
let pixel_power_nw = -ipix*vpix/4*1e9
echo "pixel_power_nw = $&pixel_power_nw"
wrdata frame.dat v(lstb) v(lrow) v(lcol) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(lc5) v(lc6)
.endc
.end
