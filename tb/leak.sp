* diode node leakage
.include cells/cluster.sp
.include cells/bias.sp
.include cells/ramp_dac.sp
.include cells/aer_pullup.sp
.include tb/photodiode.sp

* supplies and bias
VDD vdd 0 {vdd}
VPIX vddpix 0 {vddpix}
* pixel bias from the bias block, IREF into the ramp reference diode
XBIAS iref ibpix vdd 0 bias
XREF iref pgate vdd 0 ramp_reference
VLF vlift 0 0.1

* tester bus held at VSS
RTB tbus 0 1k

* ramp parked at code 0 through the buffer impedance
VRMP rmps 0 0.05
RRMP rmps ramp 2k

* frame reset only, no comparison and no test switch
VPX pxrst 0 pwl(0 {vddpix} 2u {vddpix} 2.01u 0)
RTE testen 0 1k
RCE cmpen 0 1k
RA0 ackr0 0 1k
RA1 ackr1 0 1k
RA2 ackc0 0 1k
RA3 ackc1 0 1k

* photodiodes on the cluster
XD00 pd_0_0 0 photodiode iph=100p
XD10 pd_1_0 0 photodiode iph=100p
XD01 pd_0_1 0 photodiode iph=1n
XD11 pd_1_1 0 photodiode iph=1n

* ideal nodes, isolated copies of the same photodiodes
XI100P ideal_100p 0 photodiode iph=100p
XI1N ideal_1n 0 photodiode iph=1n

* hold each diode node at its ideal voltage until after the reset
* PXRST shorts the diodes, and 100 pA would take hundreds of microseconds to climb back.
* The hold lasts 6 us past the reset because the comparator tail creeps up on its trickle
* for that long and lifts an open node by up to 2 mV through the gate.
EH100P hold_100p 0 ideal_100p 0 1
EH1N hold_1n 0 ideal_1n 0 1
VHOLD hold 0 pwl(0 1 8u 1 8.01u 0)
SH00 hold_100p pd_0_0 hold 0 swhold
SH10 hold_100p pd_1_0 hold 0 swhold
SH01 hold_1n pd_0_1 hold 0 swhold
SH11 hold_1n pd_1_1 hold 0 swhold
.model swhold sw(vt=0.5 vh=0 ron=1k roff=1e14)

* thermal voltage at the run's temperature, for N = 1
BVT vthermal 0 v = 8.617333e-5*(temper+273.15)

XCL pd_0_0 pd_1_0 pd_0_1 pd_1_1 ramp ibpix tbus vlift testen pxrst cmpen
+ rr0 rr1 rc0 rc1 ackr0 ackr1 ackc0 ackc1 vddpix 0 cluster
XPU rr0 rr1 rc0 rc1 q0 q1 q2 q3 vdd 0 aer_pullup

.control
set num_threads=1
save v(pd_0_0) v(pd_1_0) v(pd_0_1) v(pd_1_1) v(ideal_100p) v(ideal_1n) v(vthermal)
echo "leak: reset to 2 us, hold to 8 us, open circuit to 58 us"
tran 20n 58u 0 20n
rusage time

* read the nodes at the end, with a sentinel to catch a failed measure
let p00 = -1
let p10 = -1
let p01 = -1
let p11 = -1
let v100p = -1
let v1n = -1
let vt = -1
meas tran p00 find v(pd_0_0) at=58u
meas tran p10 find v(pd_1_0) at=58u
meas tran p01 find v(pd_0_1) at=58u
meas tran p11 find v(pd_1_1) at=58u
meas tran v100p find v(ideal_100p) at=58u
meas tran v1n find v(ideal_1n) at=58u
meas tran vt find v(vthermal) at=58u
let failed = (p00 lt 0) + (p10 lt 0) + (p01 lt 0) + (p11 lt 0) + (v100p lt 0) + (v1n lt 0) + (vt lt 0)
if failed gt 0
  echo "error: $&failed of 7 measures failed, no figures"
  quit 1
end

* find the worst shift below the ideal node, positive when the cluster pulls PD down
let s00 = v100p - p00
let s10 = v100p - p10
let s01 = v1n - p01
let s11 = v1n - p11
let s100p = s00
if abs(s10) gt abs(s00)
  let s100p = s10
end
let s1n = s01
if abs(s11) gt abs(s01)
  let s1n = s11
end
let worst = s100p
if abs(s1n) gt abs(s100p)
  let worst = s1n
end

* print the shift as a magnitude because the node can leak either way
* The leakage keeps its sign. It is (Iph + Is) (1 - exp(-shift / Vt)), with Is taken from
* the ideal node because at 70 C it is 5% of 100 pA.
let pd_shift_lsb = abs(worst) / 4.33e-3
let leak_pa = 100 * exp(v100p / vt) / (exp(v100p / vt) - 1) * (1 - exp(-s100p / vt))
let leak_1n_pa = 1000 * exp(v1n / vt) / (exp(v1n / vt) - 1) * (1 - exp(-s1n / vt))
let voc_100p_mv = v100p * 1000
echo "voc_100p_mv = $&voc_100p_mv"
echo "pd_shift_lsb = $&pd_shift_lsb"
echo "leak_pa = $&leak_pa"
echo "leak_1n_pa = $&leak_1n_pa"
.endc
.end
