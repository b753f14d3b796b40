* one frame from shorted diodes at the currents between those of the main frame
.param iph00=316p iph10=1n iph01=31.6n iph11=3.16u
.include tb/frame_circuit.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lstb) v(lrow) v(lcol) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(lc5) v(lc6)
tran 100n 514u 0 1u
rusage time
wrdata frame.dat v(lstb) v(lrow) v(lcol) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(lc5) v(lc6)
.endc
.end
