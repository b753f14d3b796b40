* decision delay on the test bus
.include cells/cluster.sp
.include tb/photodiode.sp
.include tb/array_load.sp

* supplies and bias
VDD vdd 0 {vdd}
VPIX vddpix 0 {vddpix}
VLOAD vddload 0 {vddpix}
IBP ibpix 0 100n
VLF vlift 0 0.1

* tester bus at 0.40 V through the tester's source impedance
VTB tbs 0 0.40
RTB tbs tbus 1k

* ramp step from 0.3 mV below to 4 mV above the forced node, 1 ns edge, buffer impedance
VRMP rmps 0 pwl(0 0.3997 30u 0.3997 30.001u 0.404)
RRMP rmps ramp 2k

* frame reset, then test switches, then compare
VPX pxrst 0 pwl(0 {vddpix} 2u {vddpix} 2.01u 0)
VTE testen 0 {vddpix}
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
save v(ramp) v(pd_0_0) v(rr0) v(rr1) v(rmps)
tran 5n 32u 0 20n
* from the ramp crossing the forced node to the row request at half supply
meas tran pd_step find v(pd_0_0) at=29.9u
meas tran t_step when v(rmps)=0.4 rise=1
meas tran t_req when v(rr0)=0.54 fall=1
meas tran t_idle find v(rr0) at=29.9u
let pd_step_mv = pd_step * 1000
echo "pd_step_mv = $&pd_step_mv"
* a request already low before the step is no decision, so no figure is printed
if t_idle lt 0.5
  echo "delay: the row request fell before the ramp step, the ramp was already above the node"
  quit 1
end
let decision_ns = (t_req - t_step) * 1e9
echo "decision_ns = $&decision_ns"
.endc
.end
