* comparator offset on the test bus
.include cells/cluster.sp
.include cells/bias.sp
.include cells/ramp_dac.sp
.include tb/photodiode.sp
.include tb/array_load.sp

* Give every node a 1 Tohm path to ground. In the reset state at slow, 0 C, 32 stack nodes of the
* pixels' logic have well under 1e-12 S of their own, so the operating point is ill conditioned there.
* After ngspice's first Newton solve from 0 V went to NaN (the kit's OSDI models have no voltage
* limiting), gmin stepping failed at its last step, where its node shunts come off, for about 1 draw
* in 40, and source stepping and the transient op after it (doc/notes/offset-operating-point.rst).
* 1 pA/V is at most 1% of the dark diode current.
.option rshunt=1e12

* supplies and bias
VDD vdd 0 {vdd}
VPIX vddpix 0 {vddpix}
VLOAD vddload 0 {vddpix}
* pixel bias from the bias block, IREF into the ramp reference diode
XBIAS iref ibpix vdd 0 bias
XREF iref pgate vdd 0 ramp_reference
VLF vlift 0 0.1

* tester bus at 0.40 V through the tester's source impedance
VTB tbs 0 0.40
RTB tbs tbus 1k

* slow ramp, 0.5 mV a microsecond, through the buffer's output impedance
VRMP rmps 0 pwl(0 0.388 10u 0.388 58u 0.412)
RRMP rmps ramp 2k

* frame reset, then compare
VPX pxrst 0 pwl(0 {vddpix} 2u {vddpix} 2.01u 0)
* test switches closed 1 us into the reset, as the controller does, so that the operating point
* does not have to solve the tester bus against the diode short
VTE testen 0 pwl(0 0 1u 0 1.01u {vddpix})
VCE cmpen 0 pwl(0 0 5u 0 5.01u {vddpix})
RA0 ackr0 0 1k
RA1 ackr1 0 1k
RA2 ackc0 0 1k
RA3 ackc1 0 1k

* dark photodiodes
XD00 pd_0_0 0 photodiode iph=100p
XD10 pd_1_0 0 photodiode iph=100p
XD01 pd_0_1 0 photodiode iph=100p
XD11 pd_1_1 0 photodiode iph=100p

XCL pd_0_0 pd_1_0 pd_0_1 pd_1_1 ramp ibpix tbus vlift testen pxrst cmpen
+ rr0 rr1 rc0 rc1 ackr0 ackr1 ackc0 ackc1 vddpix 0 cluster
XPU rr0 rr1 rc0 rc1 q0 q1 q2 q3 vdd 0 aer_pullup
XLOAD ramp cmpen rr0 rr1 rc0 rc1 vddload 0 array_load

.control
set num_threads=1
save v(ramp) v(pd_0_0) v(xcl.xp00.fq)
* stop at pixel (0,0)'s fire, the one that this sample measures
stop when time > 3u when v(xcl.xp00.fq) > 0.5
tran 20n 60u 0 20n
rusage time
* read the ramp at the fire itself, because a printed time can land past the last point
meas tran t00 when v(xcl.xp00.fq)=0.5 rise=1
meas tran r00 find v(ramp) when v(xcl.xp00.fq)=0.5 rise=1
* node 2 us ahead of the fire, before the comparator's own kick
let tb00 = t00 - 2e-6
meas tran p00 find v(pd_0_0) at=$&tb00
let offset_mv = (r00 - p00) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
