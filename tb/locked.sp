* supply current of locked pixels
.include cells/cluster.sp
.include cells/bias.sp
.include cells/ramp_dac.sp
.include tb/photodiode.sp
.include tb/array_load.sp

* supplies and bias
VDD vdd 0 {vdd}
VPIX vddpix 0 {vddpix}
VLOAD vddload 0 {vddpix}
* pixel bias from the bias block through an ammeter, IREF into the ramp reference diode
XBIAS iref ibpix_bias vdd 0 bias
VIBM ibpix ibpix_bias 0
XREF iref pgate vdd 0 ramp_reference
VLF vlift 0 0.1
RTB tbus 0 1k

* ramp above every node fires all four pixels, then both acknowledges lock them
VRMP rmps 0 pwl(0 0.05 6u 0.05 6.1u 0.6)
RRMP rmps ramp 2k
VPX pxrst 0 pwl(0 {vddpix} 2u {vddpix} 2.01u 0)
RTE testen 0 1k
VCE cmpen 0 pwl(0 0 5u 0 5.01u {vddpix} 12u {vddpix} 12.01u 0)
VAR ackr 0 pwl(0 0 8u 0 8.01u {vdd} 10u {vdd} 10.01u 0)
VAC ackc 0 pwl(0 0 8.5u 0 8.51u {vdd} 9.5u {vdd} 9.51u 0)

* dark photodiodes
XD00 pd_0_0 0 photodiode iph=100p
XD10 pd_1_0 0 photodiode iph=100p
XD01 pd_0_1 0 photodiode iph=100p
XD11 pd_1_1 0 photodiode iph=100p

XCL pd_0_0 pd_1_0 pd_0_1 pd_1_1 ramp ibpix tbus vlift testen pxrst cmpen
+ rr0 rr1 rc0 rc1 ackr ackr ackc ackc vddpix 0 cluster
XPU rr0 rr1 rc0 rc1 q0 q1 q2 q3 vdd 0 aer_pullup
XLOAD ramp cmpen rr0 rr1 rc0 rc1 vddload 0 array_load

.control
set num_threads=1
save i(vpix) i(vibm) v(xcl.xp00.lq) v(xcl.xp10.lq) v(xcl.xp01.lq) v(xcl.xp11.lq)
tran 10n 40u 0 20n
rusage time
* every pixel must be locked before the current counts
meas tran lock00 find v(xcl.xp00.lq) at=30u
meas tran lock10 find v(xcl.xp10.lq) at=30u
meas tran lock01 find v(xcl.xp01.lq) at=30u
meas tran lock11 find v(xcl.xp11.lq) at=30u
let locked = (lock00 gt 0.5) + (lock10 gt 0.5) + (lock01 gt 0.5) + (lock11 gt 0.5)
meas tran ipix avg i(vpix) from=20u to=40u
* the cluster's bias diode carries IBPIX, shared, and is taken out
meas tran ibias avg i(vibm) from=20u to=40u
let pixel_current_pa = (-ipix - ibias) / 4 * 1e12
let ibpix_na = ibias * 1e9
echo "ibpix_na = $&ibpix_na"
echo "locked_pixels = $&locked"
echo "pixel_current_pa = $&pixel_current_pa"
.endc
.end
