* two frames from shorted diodes, at four photocurrents and then at the four between them
.param iph00=0 iph10=0 iph01=0 iph11=0
.include tb/frame_circuit.sp

* photocurrents, stepped in the middle of the second frame's reset (512.5 to 513.5 us)
* The controller runs frames back to back, so one transient carries both. A reset of the
* simulator between two runs would restart the co-simulated controller with no inputs.
IP00 0 pd_0_0 pwl(0 100p 513u 100p 513.01u 316p)
IP10 0 pd_1_0 pwl(0 10n 513u 10n 513.01u 1n)
IP01 0 pd_0_1 pwl(0 1u 513u 1u 513.01u 31.6n)
IP11 0 pd_1_1 pwl(0 10u 513u 10u 513.01u 3.16u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lstb) v(lrow) v(lcol) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(lc5) v(lc6) i(vpix) v(vddpix)
* The clock's breakpoints bound the step to half a cycle, so the 1 us cap only guards the reset.
tran 100n 1027u 0 1u
rusage time

* power of the first frame
meas tran ipix avg i(vpix) from=1u to=513u
meas tran vpix avg v(vddpix) from=1u to=513u
let pixel_power_nw = -ipix*vpix/4*1e9
echo "pixel_power_nw = $&pixel_power_nw"
wrdata frame.dat v(lstb) v(lrow) v(lcol) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(lc5) v(lc6)
.endc
.end
