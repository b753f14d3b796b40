* frame from shorted diodes with four equal bright pixels
.param iph00=10u iph10=10u iph01=10u iph11=10u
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
