* request line edges at the receivers
.include cells/aer_pullup.sp
.include cells/comparator.sp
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

* the other 126 pixels of each line, dark and disabled
vramp ramp 0 0.3
vcmpen cmpen 0 0
xload ramp cmpen row0 row1 col0 col1 vddpix 0 array_load

.control
set num_threads=1
save v(vdd) v(vddpix) v(req) v(row0) v(col0) v(row1) v(rrow0) v(rcol0)
tran 2n 5u 0 2n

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
end
if t_col_low > t_req_rise
  let fall_ns = (t_col_low - t_req_rise)*1e9
  echo "request_fall_ns = $&fall_ns"
else
  echo "aer: the column receiver did not see the request"
end
if t_row_high > t_req_fall
  let rise_ns = (t_row_high - t_req_fall)*1e9
  echo "request_rise_ns = $&rise_ns"
else
  echo "aer: the row line did not return high"
end
if t_col_high > t_req_fall
  let rise_ns = (t_col_high - t_req_fall)*1e9
  echo "request_rise_ns = $&rise_ns"
else
  echo "aer: the column line did not return high"
end

* report the CPU time of this run
rusage totalcputime
.endc
.end
