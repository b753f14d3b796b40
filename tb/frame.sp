* one frame from shorted diodes at 100 pA, 10 nA, 1 uA and 10 uA
.param iph00=100p iph10=10n iph01=1u iph11=10u
.include tb/frame_circuit.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lstb) v(lrow) v(lcol) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(lc5) v(lc6) i(vpix) v(vddpix)
* The clock's breakpoints bound the step to half a cycle, so the 1 us cap only guards the reset.
tran 100n 514u 0 1u
rusage time

* power over the frame
meas tran ipix avg i(vpix) from=1u to=513u
meas tran vpix avg v(vddpix) from=1u to=513u
let pixel_power_nw = -ipix*vpix/4*1e9
echo "pixel_power_nw = $&pixel_power_nw"
wrdata frame.dat v(lstb) v(lrow) v(lcol) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(lc5) v(lc6)
.endc
.end
