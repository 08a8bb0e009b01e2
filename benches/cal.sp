Crucal calibration: the whole converter counting the codes at the mid-scale boundary
* The converter runs with its logic in Verilator; CAL_REQ arrives in the second
* conversion and the run stops once the first count is stored. benches/calrun.py runs
* this deck after benches/dac.sp on the same netlist and corner.

.include $ROOT/benches/converter.sp
Vripple vddd_rip 0 0

* INPUT AND CALIBRATION REQUEST
Vinp vinp_src 0 {vdd/2}
Vinn vinn_src 0 {vdd/2}
Vreq req_src 0 pwl(0 0 600n 0 600.2n {vddd})
Rreq req_src cal_req 50
Vload nmc_load 0 0
Vnmc7 nmc_in7 0 0
Vnmc6 nmc_in6 0 0
Vnmc5 nmc_in5 0 0
Vnmc4 nmc_in4 0 0
Vnmc3 nmc_in3 0 0
Vnmc2 nmc_in2 0 0
Vnmc1 nmc_in1 0 0
Vnmc0 nmc_in0 0 0

.control
set num_threads=1
option klu
save v(total0) v(total1) v(total2) v(total3) v(count0) v(count1) v(count2) v(count3)
+ v(span0) v(span1) v(span2) v(span3) v(span4) v(span5) v(span6) v(span7) v(cal_fail)
+ v(draw0) v(draw1) v(draw2) v(draw3) v(draw4) v(draw5) v(draw6) v(draw7) v(draw8) v(draw9) v(draw10)
+ v(cmp_n) v(rst_top) vddd_src
* Stop once the first count is stored; a count needs well under 60 conversions. The
* bridges ramp every changing bit together, so stop late on the ramp and read each bit
* against half scale.
stop when v(total0) > 0.9
tran 1n 30u

* RECOVERED COUNT
let last = length(time) - 1
let stored = 0
let count = 0
let span = 0
let b = 0
while b < 8
  if b < 4
    let stored = stored + (v(total$&b)[last] gt 0.5) * 2^b
    let count = count + (v(count$&b)[last] gt 0.5) * 2^b
  end
  let span = span + (v(span$&b)[last] gt 0.5) * 2^b
  let b = b + 1
end
let stop_us = time[last]*1e6
echo "counts_stored = $&stored"
echo "stop_us = $&stop_us"
echo "conversions = $&span"

* STAIRCASE
* DRAW holds during calibration, so each conversion's code is read from CMP_N just
* before the CLK rise that registers each of its eleven decisions. A conversion without
* a top-plate reset (RST_TOP low in cycle 2) is a staircase conversion.
let half = vddd_src[0] / 2
let previous = 0
let m = 0
while 593.75e-9 + 500e-9*m < time[last]
  let frame = 93.75e-9 + 500e-9*m
  let t_reset = frame + 62.5e-9
  meas tran held find v(rst_top) at=$&t_reset
  let code = 0
  let c = 4
  while c < 15
    let t_read = frame + 31.25e-9*c + 30.625e-9
    meas tran level find v(cmp_n) at=$&t_read
    let code = code + (level gt half) * 2^(14 - c)
    let c = c + 1
  end
  if held gt half
    echo "reset_conversion $&m code $&code"
  else
    let delta = code - previous
    echo "stair_conversion $&m code $&code delta $&delta"
  end
  let previous = code
  let m = m + 1
end

* A count is only taken from a crossing within 40 conversions of the last reset.
if stored > 0.5
  if span < 40.5
    echo "nmc_rec = $&count"
  end
end
.endc
.end
