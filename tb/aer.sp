* request line edges at the receivers, and a burst's release
.include cells/aer_pullup.sp
.include cells/cluster.sp
.include cells/bias.sp
.include cells/ramp_dac.sp
.include cells/comparator.sp
.include tb/photodiode.sp
.include tb/array_load.sp
.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vpix vddpix 0 {vddpix}

* one pixel's request, 1 ns edges through the pixel gate's output resistance
vreq reqs 0 pwl(0 0 1u 0 1.001u {vddpix} 3u {vddpix} 3.001u 0)
rreq reqs req 10k
creq req 0 1f

* row pull-down as in the pixel, and the column pull-down under ACK_ROW
xrow row0 req 0 0 sg13_lv_nmos w=0.3u l=0.13u
xcol_ack col0 vddpix col_stack 0 sg13_lv_nmos w=0.3u l=0.13u
xcol col_stack req 0 0 sg13_lv_nmos w=0.3u l=0.13u
ccol_stack col_stack 0 0.5f

* pull-ups and receivers, each receiver into a flip-flop input
xdut row0 row1 col0 col1 rrow0 rrow1 rcol0 rcol1 vdd 0 aer_pullup
crrow0 rrow0 0 2f
crrow1 rrow1 0 2f
crcol0 rcol0 0 2f
crcol1 rcol1 0 2f

* the other pixels of each line, dark and disabled, with their wire
vramp ramp 0 0.3
vcmpen cmpen 0 0
xload ramp cmpen row0 row1 col0 col1 vddpix 0 array_load

* the wire of the cluster's own two pixels on each line, which the array load leaves out,
* from the extraction (REQ_ROW_N0 24.1 fF, REQ_COL_N0 40.1 fF)
cown_row0 row0 0 24.1f
cown_col0 col0 0 40.1f

* a burst on the cluster, on lines of its own
* pixel bias from the bias block, IREF into the ramp reference diode
xbias iref ibpix vdd 0 bias
xref iref pgate vdd 0 ramp_reference
vlf vlift 0 0.1

* every node forced to 0.30 V, then the ramp steps 150 mV over it and all four pixels fire
vtb tbs 0 0.30
rtb tbs tbus 1k
vrmp brmps 0 pwl(0 0.15 4u 0.15 4.001u 0.45)
rrmp brmps bramp 2k
vpx pxrst 0 pwl(0 {vddpix} 2u {vddpix} 2.01u 0)
vte testen 0 pwl(0 0 1u 0 1.01u {vddpix})
vce bcmpen 0 pwl(0 0 3u 0 3.01u {vddpix})
xd00 pd_0_0 0 photodiode iph=100p
xd10 pd_1_0 0 photodiode iph=100p
xd01 pd_0_1 0 photodiode iph=100p
xd11 pd_1_1 0 photodiode iph=100p

* acknowledges as the controller gives them: row 0, then both columns for half a cycle
* Each is a 1 ns edge from a standard-cell output through its resistance.
var0 ackr0s 0 pwl(0 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0)
vac0 ackcs 0 pwl(0 0 7u 0 7.001u {vdd} 7.5u {vdd} 7.501u 0)
rar0 ackr0s ackr0 1k
rar1 ackr1 0 1k
rac0 ackcs ackc0 1k
rac1 ackcs ackc1 1k
cack0 ackr0 0 15f
cack1 ackc0 0 15f
cack2 ackc1 0 15f

xcl pd_0_0 pd_1_0 pd_0_1 pd_1_1 bramp ibpix tbus vlift testen pxrst bcmpen
+ brr0 brr1 brc0 brc1 ackr0 ackr1 ackc0 ackc1 vddpix 0 cluster
xbpu brr0 brr1 brc0 brc1 bq0 bq1 bq2 bq3 vdd 0 aer_pullup
xbload bramp bcmpen brr0 brr1 brc0 brc1 vddpix 0 array_load
cbq0 bq0 0 2f
cbq1 bq1 0 2f
cbq2 bq2 0 2f
cbq3 bq3 0 2f

.control
set num_threads=1
save v(vdd) v(vddpix) v(req) v(row0) v(col0) v(row1) v(rrow0) v(rcol0)
+ v(ackc0) v(brr0) v(brc0) v(brc1) v(bq0) v(bq2) v(bq3)
tran 2n 8.5u 0 2n
rusage time

* idle level of the lines, against the receivers' threshold
let row_idle = -1
let col_idle = -1
meas tran row_idle find v(row0) at=0.9u
meas tran col_idle find v(col0) at=0.9u
let idle_v = row_idle
if col_idle < row_idle
  let idle_v = col_idle
end
echo "request_idle_v = $&idle_v"

* low level under one pixel's pull-down, the column's stack being the weaker
let row_low = -1
let col_low = -1
meas tran row_low find v(row0) at=2.9u
meas tran col_low find v(col0) at=2.9u
let low_v = row_low
if col_low > row_low
  let low_v = col_low
end
echo "request_low_v = $&low_v"

* from the pixel's gate at half supply to the receiver output at half supply
let half_pix = v(vddpix)[0]/2
let half = v(vdd)[0]/2
let t_req_rise = -1
let t_req_fall = -1
let t_row_low = -1
let t_row_high = -1
let t_col_low = -1
let t_col_high = -1
meas tran t_req_rise when v(req)=$&half_pix rise=1
meas tran t_req_fall when v(req)=$&half_pix fall=1
meas tran t_row_low when v(rrow0)=$&half rise=1
meas tran t_row_high when v(rrow0)=$&half fall=1
meas tran t_col_low when v(rcol0)=$&half rise=1
meas tran t_col_high when v(rcol0)=$&half fall=1
if t_row_low > t_req_rise
  let fall_ns = (t_row_low - t_req_rise)*1e9
  echo "request_fall_ns = $&fall_ns"
else
  echo "aer: the row receiver did not see the request"
  quit 1
end
if t_col_low > t_req_rise
  let fall_ns = (t_col_low - t_req_rise)*1e9
  echo "request_fall_ns = $&fall_ns"
else
  echo "aer: the column receiver did not see the request"
  quit 1
end
if t_row_high > t_req_fall
  let rise_ns = (t_row_high - t_req_fall)*1e9
  echo "request_rise_ns = $&rise_ns"
else
  echo "aer: the row line did not return high"
  quit 1
end
if t_col_high > t_req_fall
  let rise_ns = (t_col_high - t_req_fall)*1e9
  echo "request_rise_ns = $&rise_ns"
else
  echo "aer: the column line did not return high"
  quit 1
end

* burst: each line of row 0 must be low at ACK_COL and read high through its receiver after it
let t_ack = -1
meas tran t_ack when v(ackc0)=$&half rise=1
if t_ack < 0
  echo "aer: ACK_COL did not rise"
  quit 1
end
let t_ack_sample = t_ack - 10n
let t_burst_row = -1
let t_burst_col0 = -1
let t_burst_col1 = -1
let burst_row_q = -1
let burst_col0_q = -1
let burst_col1_q = -1
meas tran burst_row_q find v(bq0) at=$&t_ack_sample
meas tran burst_col0_q find v(bq2) at=$&t_ack_sample
meas tran burst_col1_q find v(bq3) at=$&t_ack_sample
meas tran t_burst_row when v(bq0)=$&half fall=1 td=$&t_ack
meas tran t_burst_col0 when v(bq2)=$&half fall=1 td=$&t_ack
meas tran t_burst_col1 when v(bq3)=$&half fall=1 td=$&t_ack
if burst_row_q < half
  echo "aer: row 0 was not requesting at ACK_COL"
  quit 1
else
  if t_burst_row > t_ack
    let release_ns = (t_burst_row - t_ack)*1e9
    echo "request_release_ns = $&release_ns"
  else
    echo "aer: row 0 was not released after ACK_COL"
    quit 1
  end
end
if burst_col0_q < half
  echo "aer: column 0 was not requesting at ACK_COL"
  quit 1
else
  if t_burst_col0 > t_ack
    let release_ns = (t_burst_col0 - t_ack)*1e9
    echo "request_release_ns = $&release_ns"
  else
    echo "aer: column 0 was not released after ACK_COL"
    quit 1
  end
end
if burst_col1_q < half
  echo "aer: column 1 was not requesting at ACK_COL"
  quit 1
else
  if t_burst_col1 > t_ack
    let release_ns = (t_burst_col1 - t_ack)*1e9
    echo "request_release_ns = $&release_ns"
  else
    echo "aer: column 1 was not released after ACK_COL"
    quit 1
  end
end

* report the CPU time of this run
rusage totalcputime
.endc
.end
