* frame at photocurrents between the main frame's, after the main frame itself
.param iph00=100p iph10=10n iph01=1u iph11=10u
.include tb/frame_circuit.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lstb) v(lrow) v(lcol) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(lc5) v(lc6)

* run the main frame for its line
tran 100n 514u 0 1u
wrdata frame_main.dat v(lstb) v(lrow) v(lcol) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(lc5) v(lc6)

* run the currents between
alterparam iph00 = 316p
alterparam iph10 = 1n
alterparam iph01 = 31.6n
alterparam iph11 = 3.16u
reset
tran 100n 514u 0 1u
rusage time
wrdata frame_between.dat v(lstb) v(lrow) v(lcol) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(lc5) v(lc6)
.endc
.end
