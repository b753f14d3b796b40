* diode node kick and drag
.include cells/cluster.sp
.include cells/bias.sp
.include cells/ramp_dac.sp
.include cells/aer_pullup.sp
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

* tester bus held at VSS
RTB tbus 0 1k

* step the ramp one code a microsecond from CMPEN, with 10 ns edges, through the buffer impedance
BRMP rmps 0 v = 0.05 + 4.33m * max(0, min(127, floor((time - 8u) * 1e6) - 1
+ + min(1, ((time - 8u) * 1e6 - floor((time - 8u) * 1e6)) * 100)))
RRMP rmps ramp 2k

* frame reset, then compare from 8 us
VPX pxrst 0 pwl(0 {vddpix} 1u {vddpix} 1.01u 0)
RTE testen 0 1k
VCE cmpen 0 pwl(0 0 8u 0 8.01u {vddpix})
RA0 ackr0 0 1k
RA1 ackr1 0 1k
RA2 ackc0 0 1k
RA3 ackc1 0 1k

* photodiodes at 100 pA
XD00 pd_0_0 0 photodiode iph=100p
XD10 pd_1_0 0 photodiode iph=100p
XD01 pd_0_1 0 photodiode iph=100p

* ideal node, an isolated copy of the same photodiode
XI100P ideal_100p 0 photodiode iph=100p
EF forced 0 ideal_100p 0 1

* force pixel (1,1) to the ideal node through 1 kOhm, so it fires with the comparator's offset
* and without kick or drag
RF forced pd_1_1 1k

* hold the diode nodes at the ideal voltage through the reset and release them 0.5 us before CMPEN
* The hold covers the comparator tail's creep on its trickle after the reset, which lasts
* about 6 us at slow and would otherwise lift the open node by up to 2 mV.
VHOLD hold 0 pwl(0 1 7.5u 1 7.51u 0)
SH00 forced pd_0_0 hold 0 swhold
SH10 forced pd_1_0 hold 0 swhold
SH01 forced pd_0_1 hold 0 swhold
.model swhold sw(vt=0.5 vh=0 ron=1k roff=1e14)

XCL pd_0_0 pd_1_0 pd_0_1 pd_1_1 ramp ibpix tbus vlift testen pxrst cmpen
+ rr0 rr1 rc0 rc1 ackr0 ackr1 ackc0 ackc1 vddpix 0 cluster
XPU rr0 rr1 rc0 rc1 q0 q1 q2 q3 vdd 0 aer_pullup
XLOAD ramp cmpen rr0 rr1 rc0 rc1 vddload 0 array_load

.control
set num_threads=1
save v(pd_0_0) v(ideal_100p) v(vddpix) v(xcl.xp00.fq) v(xcl.xp11.fq)

* stop once pixels (0,0) and (1,1) have both fired, by code 100 at the latest
echo "kick: CMPEN at 8 us, ramp to the fire of pixels (0,0) and (1,1)"
stop when v(xcl.xp00.fq) > 0.9 when v(xcl.xp11.fq) > 0.9
tran 20n 108u 0 20n
rusage time

* measure fire times at half supply, with a sentinel to catch a failed measure
let vpix = -1
let voc = -1
let t00 = -1
let t11 = -1
let pre = -1
let high = -1
let low = -1
meas tran vpix find v(vddpix) at=7u
let half = vpix / 2
meas tran t00 when v(xcl.xp00.fq)=$&half rise=1
meas tran t11 when v(xcl.xp11.fq)=$&half rise=1
meas tran voc find v(ideal_100p) at=7u
meas tran pre find v(pd_0_0) at=7.99u
meas tran high max v(pd_0_0) from=8u to=10u
meas tran low min v(pd_0_0) from=8u to=10u
let failed = (vpix lt 0) + (voc lt 0) + (t00 lt 0) + (t11 lt 0) + (pre lt 0) + (high lt 0) + (low lt 0)
if failed gt 0
  echo "error: $&failed of 7 measures failed, no figures"
  quit 1
end

* convert to codes, the ideal code being the first whose ramp exceeds the ideal node
let code00 = floor((t00 - 8e-6) * 1e6)
let code11 = floor((t11 - 8e-6) * 1e6)
let ideal_code = 0
if voc ge 0.05
  let ideal_code = floor((voc - 0.05) / 4.33e-3) + 1
end
let code_shift_lsb = code00 - ideal_code
let forced_shift_lsb = code11 - ideal_code
* the forced pixel carries the same comparator offset, so the difference is the kick and drag alone
let kick_shift_lsb = code00 - code11

* take the kick as the larger excursion either way in the first 2 us after CMPEN
let pd_kick_mv = (high - pre) * 1000
if abs(low - pre) gt abs(high - pre)
  let pd_kick_mv = (low - pre) * 1000
end

* take the drag just ahead of the ramp's step into the firing code
let drag_time = 8e-6 + code00 * 1e-6 - 10e-9
let before = -1
meas tran before find v(pd_0_0) at=$&drag_time
if before lt 0
  echo "error: node before the fire not measured, no figures"
  quit 1
end
let pd_drag_mv = (before - voc) * 1000

echo "ideal_code = $&ideal_code"
echo "code_shift_lsb = $&code_shift_lsb"
echo "forced_shift_lsb = $&forced_shift_lsb"
echo "kick_shift_lsb = $&kick_shift_lsb"
echo "pd_kick_mv = $&pd_kick_mv"
echo "pd_drag_mv = $&pd_drag_mv"
.endc
.end
