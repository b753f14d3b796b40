* decision delay on the test bus
.include cells/cluster.sp
.include cells/bias.sp
.include cells/ramp_dac.sp
.include tb/photodiode.sp
.include tb/array_load.sp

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

* ramp step from 0.3 mV below to 4 mV above the forced node, 1 ns edge, buffer impedance
* The first pass parks the ramp 50 mV low to find the node, the second steps about it.
.param ramp_below=0.35 ramp_above=0.35
VRMP rmps 0 pwl(0 {ramp_below} 30u {ramp_below} 30.001u {ramp_above})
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
save v(ramp) v(pd_0_0) v(rr0) v(rr1) v(rmps)

* find the forced node with the ramp parked below it
tran 5n 30u 0 20n
let pd_found = -1
meas tran pd_found find v(pd_0_0) at=29.9u
if pd_found lt 0
  echo "delay: the forced node was not measured"
  quit 1
end
let below = pd_found - 0.3e-3
let above = pd_found + 4e-3
echo "delay: forced node at $&pd_found V, ramp steps from $&below to $&above V"
set node_level = "$&pd_found"

* step the ramp about it
alterparam ramp_below = $&below
alterparam ramp_above = $&above
reset
tran 5n 32u 0 20n
rusage time
let pd_step = -1
let t_step = -1
let t_idle = -1
meas tran pd_step find v(pd_0_0) at=29.9u
meas tran t_step when v(rmps)=$node_level rise=1
meas tran t_idle find v(rr0) at=29.9u
let pd_step_mv = pd_step * 1000
let pd_moved_mv = (pd_step - $node_level) * 1000
echo "pd_step_mv = $&pd_step_mv"
echo "pd_moved_mv = $&pd_moved_mv"
if abs(pd_moved_mv) gt 0.1
  echo "delay: the node moved more than 0.1 mV between the passes, so the overdrive is not 4 mV"
  quit 1
end

* a request already low before the step is no decision, so no figure is printed
if t_idle lt 0.5
  echo "delay: the row request fell before the ramp step, the ramp was already above the node"
  quit 1
end
if t_step lt 0
  echo "delay: the ramp step was not found"
  quit 1
end

* from the ramp crossing the forced node to the row request at half supply
let vdd_level = -1
meas tran vdd_level find v(vdd) at=29.9u
let half = vdd_level / 2
meas tran t_req when v(rr0)=$&half fall=1
let decision_ns = (t_req - t_step) * 1e9
echo "decision_ns = $&decision_ns"
.endc
.end
