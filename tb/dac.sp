* ramp DAC loop gain, staircase and CMPEN kick

.include cells/ramp_dac.sp
.include cells/comparator.sp
.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vpix vddpix 0 {vddpix}

* reference current
* The bench sinks IREF as a flat voltage over an rppd resistor, as the bias block makes it, so the
* ramp end points see the sheet-resistance corner of the bias block. Each 10 fF is the bias
* block's half of the IREF route.
vflat flat 0 0.2
xrref flat sense 0 rppd w=1u l=389u
vsense sense 0 0
fref iref 0 vsense 1
frefloop irefloop 0 vsense 1
ciref iref 0 10f
cirefloop irefloop 0 10f

* code bits from a counter: 1 ns edges through a standard-cell output resistance
* Each bit is one period of a PWL, repeated from the middle of its low phase. A periodic pulse
* folds time at its rising edge, and ngspice then drops the breakpoint at the end of that edge
* at some periods, so the whole edge fell into one step (doc/notes/dac-bench-timestep.rst).
.param tstart=2u rdrive=3k
vc0 c0s 0 pwl(0 0 {0.5u-0.5n} 0 {0.5u+0.5n} {vdd} {1.5u-0.5n} {vdd} {1.5u+0.5n} 0 2u 0) r=0 td={tstart+0.5u}
vc1 c1s 0 pwl(0 0 {1u-0.5n} 0 {1u+0.5n} {vdd} {3u-0.5n} {vdd} {3u+0.5n} 0 4u 0) r=0 td={tstart+1u}
vc2 c2s 0 pwl(0 0 {2u-0.5n} 0 {2u+0.5n} {vdd} {6u-0.5n} {vdd} {6u+0.5n} 0 8u 0) r=0 td={tstart+2u}
vc3 c3s 0 pwl(0 0 {4u-0.5n} 0 {4u+0.5n} {vdd} {12u-0.5n} {vdd} {12u+0.5n} 0 16u 0) r=0 td={tstart+4u}
vc4 c4s 0 pwl(0 0 {8u-0.5n} 0 {8u+0.5n} {vdd} {24u-0.5n} {vdd} {24u+0.5n} 0 32u 0) r=0 td={tstart+8u}
vc5 c5s 0 pwl(0 0 {16u-0.5n} 0 {16u+0.5n} {vdd} {48u-0.5n} {vdd} {48u+0.5n} 0 64u 0) r=0 td={tstart+16u}
vc6 c6s 0 pwl(0 0 {32u-0.5n} 0 {32u+0.5n} {vdd} {96u-0.5n} {vdd} {96u+0.5n} 0 128u 0) r=0 td={tstart+32u}
rc0 c0s c0 {rdrive}
rc1 c1s c1 {rdrive}
rc2 c2s c2 {rdrive}
rc3 c3s c3 {rdrive}
rc4 c4s c4 {rdrive}
rc5 c5s c5 {rdrive}
rc6 c6s c6 {rdrive}

* device under test
xdut iref c0 c1 c2 c3 c4 c5 c6 ramp vlift vdd 0 ramp_dac

* ramp net: the wire of 128 drawn pixels in two sections
* The cluster's C-only extraction gives 11.8 fF a pixel on RAMP. Its track is first metal,
* 0.26 um wide across the 46.3 um pixel, 19.6 ohm a pixel at the kit's 0.11 ohm a square.
rwire1 ramp rmid 1.25k
cwire1 rmid 0 0.755p
rwire2 rmid rfar 1.25k
cwire2 rfar 0 0.755p

* comparator bias diodes, as in the cluster
xbias vbp vbp vddpix vddpix sg13_lv_pmos w=2u l=2u
ibias vbp 0 100n
xbiasloop vbploop vbploop vddpix vddpix sg13_lv_pmos w=2u l=2u
ibiasloop vbploop 0 100n

* 128 comparator inputs at the far end, enabled by CMPEN at the start of code 0
* Half of them sit at 0.3 V and fire at code 58; the other half are dark and never fire.
vcmpen cmpens 0 pwl(0 0 {tstart} 0 {tstart+1n} {vddpix})
rcmpen cmpens cmpen 1k
vpdlit pdlit 0 0.3
vpddark pddark 0 0.65
xcmplit rfar pdlit cmpen vddpix outlit vbp vddpix 0 comparator mult=64
xcmpdark rfar pddark cmpen vddpix outdark vbp vddpix 0 comparator mult=64

* loop-gain copy of the buffer and its reference
* The loop is broken in the feedback path by 1 GH to the output and 1 F to the test source.
vlevel level 0 0.3
xloopref irefloop pgateloop vdd 0 ramp_reference
xloop level fb lout pgateloop irefloop vdd 0 ramp_buffer
lbreak lout fb 1e9
cbreak fb test 1
vtest test 0 dc 0 ac 1

* its ramp net, with 128 comparators switched between disabled, enabled and fired
rloop1 lout lmid 1.25k
cloop1 lmid 0 0.755p
rloop2 lmid lfar 1.25k
cloop2 lfar 0 0.755p
vloopstate loopstate 0 0
bloopen loopens 0 v = v(vddpix)*v(loopstate)
rloopen loopens loopen 1k
vlooppd looppd 0 0.65
xloopcmp lfar looppd loopen vddpix loopout vbploop vddpix 0 comparator mult=128

.save v(vdd) v(ramp) v(rfar) v(vlift) v(xdut.tap0) v(xdut.tap127) v(lout) v(fb)

.control
set num_threads=1

* Pair each load state with the ramp levels where it occurs: disabled at code 0, enabled anywhere,
* fired above a pixel's level.
echo "dac: loop gain"
setplot const
compose loop_enable values 0 1 1 1
compose loop_level values 0.05 0.33 0.6 0.6
compose loop_pd values 0.65 0.65 0.65 0.3
set pm_min = 1000
set ugf_min = 1e12
set runs = 0
set case = 0
while $case < 4
  let enable = const.loop_enable[$case]
  let level = const.loop_level[$case]
  let pd = const.loop_pd[$case]
  alter vloopstate dc = $&enable
  alter vlevel dc = $&level
  alter vlooppd dc = $&pd
  ac dec 20 100k 100meg
  let loop = -v(lout)/v(fb)
  let loopdb = db(loop)
  let phase = 180 + cph(loop)*180/pi
  let ugf = -1
  let pm = -1
  meas ac ugf when loopdb=0
  meas ac pm find phase when loopdb=0
  echo "dac: comparators enabled $&enable, pixel level $&pd V, ramp level $&level V: ugf $&ugf Hz, pm $&pm deg"
  if ugf > 0
    let runs = $runs + 1
    set runs = "$&runs"
    if pm < $pm_min
      set pm_min = "$&pm"
    end
    if ugf < $ugf_min
      set ugf_min = "$&ugf"
    end
  end
  let next = $case + 1
  set case = "$&next"
end
if $runs = 4
  echo "phase_margin_deg = $pm_min"
  echo "ugf_hz = $ugf_min"
else
  echo "dac: only $runs of 4 loop-gain runs crossed unity gain"
end

* Return the loop-gain copy to a quiet state, because the fired state left from the loop gain
* stalled the slow transient. Keep the deck's reltol of 1e-4 here. At 5e-3 the run stopped as the
* 64 lit comparators fired (see doc/notes/dac-bench-timestep.rst).
echo "dac: staircase"
alter vloopstate dc = 0
alter vlevel dc = 0.3
alter vlooppd dc = 0.65
tran 50n 130u 0 200n
let end_time = time[length(time) - 1]
if end_time < 129.9e-6
  echo "dac: staircase stopped at $&end_time s"
  quit 1
end
let top_nominal = v(xdut.tap127)[0]
set top_nominal = "$&top_nominal"
let vdd_nominal = v(vdd)[0]
set vdd_nominal = "$&vdd_nominal"
let vlift_v = v(vlift)[0]
echo "vlift_v = $&vlift_v"

let ramp_before = -1
let kick_high = -1
let kick_low = -1
meas tran ramp_before find v(rfar) at=1.99u
meas tran kick_high max v(rfar) from=2u to=3u
meas tran kick_low min v(rfar) from=2u to=3u
if kick_high > 0
  let kick_mv = 1000*(kick_high - ramp_before)
  if ramp_before - kick_low > kick_high - ramp_before
    let kick_mv = 1000*(ramp_before - kick_low)
  end
  echo "cmpen_kick_mv = $&kick_mv"
end

* Sample the ramp at the end of every code cycle.
linearize v(ramp) v(rfar) v(xdut.tap0) v(xdut.tap127)
wrdata dac_staircase.dat v(rfar)
let lsb = 4.33e-3
let code_end = vector(128)
let string_line = vector(128)
let k = 0
while k < 128
  let idx = floor((3e-6 + k*1e-6 - 50e-9)/50e-9)
  let code_end[k] = v(rfar)[idx]
  let string_line[k] = v(xdut.tap0)[idx] + k*(v(xdut.tap127)[idx] - v(xdut.tap0)[idx])/127
  let k = k + 1
end

* Judge settling against the straight line through the ramp's own end points, so that string
* drift and the tree's gate leakage count; the buffer's tracking of its own tap is printed beside.
let end_line = code_end[0] + vector(128)*(code_end[127] - code_end[0])/127
let settle = abs(code_end - end_line)/lsb
let tracking = abs(code_end - string_line)/lsb
let settle_lsb = maximum(settle)
let tracking_lsb = maximum(tracking)
echo "settle_lsb = $&settle_lsb"
let worst_code = 0
let k = 1
while k < 128
  if settle[k] > settle[worst_code]
    let worst_code = k
  end
  let k = k + 1
end
echo "dac: worst code $&worst_code"
echo "tracking_lsb = $&tracking_lsb"

let i0 = floor(3e-6/50e-9) - 1
let i127 = floor(130e-6/50e-9) - 1
let bottom_v = v(ramp)[i0]
let top_v = v(ramp)[i127]
echo "bottom_v = $&bottom_v"
echo "top_v = $&top_v"

* Step the supply by 10% towards the middle of its range (up from 1.08 V and 1.2 V, down from
* 1.32 V) and compare the string top with the staircase's first point, both at code 0.
echo "dac: supply step"
let vdd_step = 1.1*$vdd_nominal
if $vdd_nominal > 1.25
  let vdd_step = $vdd_nominal/1.1
end
alter vdd dc = $&vdd_step
op
let supply_step_lsb = abs(v(xdut.tap127) - $top_nominal)/4.33e-3
echo "supply_step_lsb = $&supply_step_lsb"

* report the CPU time of this run
rusage totalcputime
.endc
.end
