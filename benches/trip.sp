Crucal trip bench: comparator trip point under the decks' step control against a 9.9 ps step
* crucal_comp on floating top plates of the converter's size, its outputs into the
* logic's input bridges, and CMP_CLK at the logic's timing, in cycles 4 to 14 of each
* 500 ns frame. The bottom plates step through 22 differential levels, one a
* decision, finest about zero. The deck runs twice: under the step control that every
* deciding deck includes, then with a 9.9 ps largest step as the reference.

.include $ROOT/benches/decide.sp
Xdecide decide decide_frame

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm 0 {vdd/2}

* LEVELS
* One LSB11 is VDDA/992 of differential input, as in the convert deck. Each level is
* set 1 ns after the CLK rise of its cycle, as the DAC's drivers step. The bottom plates
* start level, so that the floating top plates start level too.
.param lsb = {vdd/992}
Vbp bottom_p 0 pwl(0 {vdd/2} 219.75n {vdd/2} 220.75n {vdd/2 - 3*lsb/2} 251n {vdd/2 - 3*lsb/2} 252n {vdd/2 - 1*lsb/2}
+ 282.25n {vdd/2 - 1*lsb/2} 283.25n {vdd/2 - 0.5*lsb/2} 313.5n {vdd/2 - 0.5*lsb/2}
+ 314.5n {vdd/2 - 0.3*lsb/2} 344.75n {vdd/2 - 0.3*lsb/2} 345.75n {vdd/2 - 0.2*lsb/2}
+ 376n {vdd/2 - 0.2*lsb/2} 377n {vdd/2 - 0.15*lsb/2} 407.25n {vdd/2 - 0.15*lsb/2}
+ 408.25n {vdd/2 - 0.1*lsb/2} 438.5n {vdd/2 - 0.1*lsb/2} 439.5n {vdd/2 - 0.07*lsb/2}
+ 469.75n {vdd/2 - 0.07*lsb/2} 470.75n {vdd/2 - 0.05*lsb/2} 501n {vdd/2 - 0.05*lsb/2}
+ 502n {vdd/2 - 0.03*lsb/2} 532.25n {vdd/2 - 0.03*lsb/2} 533.25n {vdd/2 - 0.01*lsb/2}
+ 719.75n {vdd/2 - 0.01*lsb/2} 720.75n {vdd/2 + 0.01*lsb/2} 751n {vdd/2 + 0.01*lsb/2}
+ 752n {vdd/2 + 0.03*lsb/2} 782.25n {vdd/2 + 0.03*lsb/2} 783.25n {vdd/2 + 0.05*lsb/2}
+ 813.5n {vdd/2 + 0.05*lsb/2} 814.5n {vdd/2 + 0.07*lsb/2} 844.75n {vdd/2 + 0.07*lsb/2}
+ 845.75n {vdd/2 + 0.1*lsb/2} 876n {vdd/2 + 0.1*lsb/2} 877n {vdd/2 + 0.15*lsb/2}
+ 907.25n {vdd/2 + 0.15*lsb/2} 908.25n {vdd/2 + 0.2*lsb/2} 938.5n {vdd/2 + 0.2*lsb/2}
+ 939.5n {vdd/2 + 0.3*lsb/2} 969.75n {vdd/2 + 0.3*lsb/2} 970.75n {vdd/2 + 0.5*lsb/2}
+ 1001n {vdd/2 + 0.5*lsb/2} 1002n {vdd/2 + 1*lsb/2} 1032.25n {vdd/2 + 1*lsb/2}
+ 1033.25n {vdd/2 + 3*lsb/2})
Vbn bottom_n 0 pwl(0 {vdd/2} 219.75n {vdd/2} 220.75n {vdd/2 + 3*lsb/2} 251n {vdd/2 + 3*lsb/2} 252n {vdd/2 + 1*lsb/2}
+ 282.25n {vdd/2 + 1*lsb/2} 283.25n {vdd/2 + 0.5*lsb/2} 313.5n {vdd/2 + 0.5*lsb/2}
+ 314.5n {vdd/2 + 0.3*lsb/2} 344.75n {vdd/2 + 0.3*lsb/2} 345.75n {vdd/2 + 0.2*lsb/2}
+ 376n {vdd/2 + 0.2*lsb/2} 377n {vdd/2 + 0.15*lsb/2} 407.25n {vdd/2 + 0.15*lsb/2}
+ 408.25n {vdd/2 + 0.1*lsb/2} 438.5n {vdd/2 + 0.1*lsb/2} 439.5n {vdd/2 + 0.07*lsb/2}
+ 469.75n {vdd/2 + 0.07*lsb/2} 470.75n {vdd/2 + 0.05*lsb/2} 501n {vdd/2 + 0.05*lsb/2}
+ 502n {vdd/2 + 0.03*lsb/2} 532.25n {vdd/2 + 0.03*lsb/2} 533.25n {vdd/2 + 0.01*lsb/2}
+ 719.75n {vdd/2 + 0.01*lsb/2} 720.75n {vdd/2 - 0.01*lsb/2} 751n {vdd/2 - 0.01*lsb/2}
+ 752n {vdd/2 - 0.03*lsb/2} 782.25n {vdd/2 - 0.03*lsb/2} 783.25n {vdd/2 - 0.05*lsb/2}
+ 813.5n {vdd/2 - 0.05*lsb/2} 814.5n {vdd/2 - 0.07*lsb/2} 844.75n {vdd/2 - 0.07*lsb/2}
+ 845.75n {vdd/2 - 0.1*lsb/2} 876n {vdd/2 - 0.1*lsb/2} 877n {vdd/2 - 0.15*lsb/2}
+ 907.25n {vdd/2 - 0.15*lsb/2} 908.25n {vdd/2 - 0.2*lsb/2} 938.5n {vdd/2 - 0.2*lsb/2}
+ 939.5n {vdd/2 - 0.3*lsb/2} 969.75n {vdd/2 - 0.3*lsb/2} 970.75n {vdd/2 - 0.5*lsb/2}
+ 1001n {vdd/2 - 0.5*lsb/2} 1002n {vdd/2 - 1*lsb/2} 1032.25n {vdd/2 - 1*lsb/2}
+ 1033.25n {vdd/2 - 3*lsb/2})

* TOP PLATES
* 720 fF of array a side from the bottom plates, 14 fF between the plates and 43 fF to
* ground, as extracted. 1 Gohm to VCM sets the operating point and nothing else.
Cap bottom_p topp 720f
Can bottom_n topn 720f
Cx topp topn 14f
Cgp topp 0 43f
Cgn topn 0 43f
Rhp topp vcm 1G
Rhn topn vcm 1G

* COMPARATOR
Xcomp topp topn cmp_clk cmp_p cmp_n vdda 0 crucal_comp

* CMP_CLK
* High from 0.3 ns after each CLK fall to 0.3 ns after the next CLK rise, in cycles 4 to
* 14 of each frame, with the 100 ps edges of the logic's output bridge.
Vcmp cmp_clk 0 pwl(0 0 140.925n 0 141.025n {vddd} 156.55n {vddd} 156.65n 0 172.175n 0 172.275n {vddd}
+ 187.8n {vddd} 187.9n 0 203.425n 0 203.525n {vddd} 219.05n {vddd} 219.15n 0 234.675n 0
+ 234.775n {vddd} 250.3n {vddd} 250.4n 0 265.925n 0 266.025n {vddd} 281.55n {vddd} 281.65n 0
+ 297.175n 0 297.275n {vddd} 312.8n {vddd} 312.9n 0 328.425n 0 328.525n {vddd} 344.05n {vddd}
+ 344.15n 0 359.675n 0 359.775n {vddd} 375.3n {vddd} 375.4n 0 390.925n 0 391.025n {vddd}
+ 406.55n {vddd} 406.65n 0 422.175n 0 422.275n {vddd} 437.8n {vddd} 437.9n 0 453.425n 0
+ 453.525n {vddd} 469.05n {vddd} 469.15n 0 500n 0) td=93.75n r=0

* LATCH OUTPUTS APART
Bgap latch_gap 0 V=abs(v(xcomp.lat_p) - v(xcomp.lat_n))

* LOGIC INPUTS
.model to_logic adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=100p fall_delay=100p)
Ain [cmp_p cmp_n] [cmp_p_d cmp_n_d] to_logic

.control
set num_threads=1
save v(cmp_p) v(latch_gap) v(vdda)
let levels = vector(22)
let levels[0] = -3
let levels[1] = -1
let levels[2] = -0.5
let levels[3] = -0.3
let levels[4] = -0.2
let levels[5] = -0.15
let levels[6] = -0.1
let levels[7] = -0.07
let levels[8] = -0.05
let levels[9] = -0.03
let levels[10] = -0.01
let levels[11] = 0.01
let levels[12] = 0.03
let levels[13] = 0.05
let levels[14] = 0.07
let levels[15] = 0.1
let levels[16] = 0.15
let levels[17] = 0.2
let levels[18] = 0.3
let levels[19] = 0.5
let levels[20] = 1
let levels[21] = 3
let deck = vector(22)
let reference = vector(22)
let slowest = 0

* DECK'S OWN STEP CONTROL, THEN 10 PS
* The reference takes 9.9 ps: on a 10 ps grid ngspice lands 5 ps short of the CMP_CLK
* corners and stops with a timestep too small. It also goes back to ngspice's own trtol
* and relative tolerance, so the row judges the included tolerances as well as the step.
let run = 0
while run < 2
  if run = 0
    tran 1n 1093.75n
  else
    option trtol=7 xtrtol=7 reltol=1e-3
    tran 1n 1093.75n 0 9.9p
  end
  let half = v(vdda)[0] / 2
  let k = 0
  while k < 22
    let m = floor(k / 11)
    let t_edge = 93.75e-9 + 500e-9*m + 31.25e-9*(4 + k - 11*m) + 15.625e-9
    let t_read = t_edge + 15e-9
    meas tran out_now find v(cmp_p) at=$&t_read
    if run = 0
      let deck[k] = out_now gt half
    else
      let reference[k] = out_now gt half
      * Decision time: the latch outputs half a supply apart
      meas tran t_decided when v(latch_gap)=$&half rise=1 td=$&t_edge
      let took = t_decided - t_edge
      if took gt slowest
        let slowest = took
      end
    end
    let k = k + 1
  end
  let run = run + 1
end

* TRIP POINTS
* The reference must read one answer below its trip point and the other above it, or
* no figure is printed. A level where the two runs differ counts by its distance from
* the reference's trip point.
let high = reference[21]
let first = -1
let steps = 0
let k = 1
while k < 22
  if reference[k] ne reference[k - 1]
    let steps = steps + 1
    let first = k
  end
  let k = k + 1
end
if (steps = 1) and (reference[0] ne high)
  let trip = (levels[first - 1] + levels[first]) / 2
  let shift = 0
  let differ = 0
  let k = 0
  while k < 22
    if deck[k] ne reference[k]
      let differ = differ + 1
      let distance = abs(levels[k] - trip)
      if distance gt shift
        let shift = distance
      end
    end
    let k = k + 1
  end
  let decide_ns = slowest * 1e9
  echo "trip_ref_lsb = $&trip"
  echo "levels_differing = $&differ"
  echo "decide_ns = $&decide_ns"
  if slowest lt 15e-9
    echo "trip_shift_lsb = $&shift"
  end
end
.endc
.end
