Crucal convert bench: sixteen DC inputs through the whole converter, and its power
* One conversion for each input of tests/cases/convert_dc.sp, with NMC_SUM preloaded.
* Conversion m starts at 93.75 + 500 m ns; its input arrives 20 ns earlier and its
* codes are read in the next cycle 0, where VALID is high.

.include $ROOT/benches/converter.sp
.include $ROOT/benches/preload.sp
.include $ROOT/tests/cases/convert_dc.sp
Vripple vddd_rip 0 0

* INPUTS
Vinp vinp_src 0 pwl(0 {vdd/2 + x0*vdd/992/2} 573.75n {vdd/2 + x0*vdd/992/2} 574.75n {vdd/2 + x1*vdd/992/2} 1073.75n {vdd/2 + x1*vdd/992/2} 1074.75n {vdd/2 + x2*vdd/992/2} 1573.75n {vdd/2 + x2*vdd/992/2}
+ 1574.75n {vdd/2 + x3*vdd/992/2} 2073.75n {vdd/2 + x3*vdd/992/2} 2074.75n {vdd/2 + x4*vdd/992/2} 2573.75n {vdd/2 + x4*vdd/992/2} 2574.75n {vdd/2 + x5*vdd/992/2} 3073.75n {vdd/2 + x5*vdd/992/2}
+ 3074.75n {vdd/2 + x6*vdd/992/2} 3573.75n {vdd/2 + x6*vdd/992/2} 3574.75n {vdd/2 + x7*vdd/992/2} 4073.75n {vdd/2 + x7*vdd/992/2} 4074.75n {vdd/2 + x8*vdd/992/2} 4573.75n {vdd/2 + x8*vdd/992/2}
+ 4574.75n {vdd/2 + x9*vdd/992/2} 5073.75n {vdd/2 + x9*vdd/992/2} 5074.75n {vdd/2 + x10*vdd/992/2} 5573.75n {vdd/2 + x10*vdd/992/2} 5574.75n {vdd/2 + x11*vdd/992/2} 6073.75n {vdd/2 + x11*vdd/992/2}
+ 6074.75n {vdd/2 + x12*vdd/992/2} 6573.75n {vdd/2 + x12*vdd/992/2} 6574.75n {vdd/2 + x13*vdd/992/2} 7073.75n {vdd/2 + x13*vdd/992/2} 7074.75n {vdd/2 + x14*vdd/992/2} 7573.75n {vdd/2 + x14*vdd/992/2}
+ 7574.75n {vdd/2 + x15*vdd/992/2})
Vinn vinn_src 0 pwl(0 {vdd/2 - x0*vdd/992/2} 573.75n {vdd/2 - x0*vdd/992/2} 574.75n {vdd/2 - x1*vdd/992/2} 1073.75n {vdd/2 - x1*vdd/992/2} 1074.75n {vdd/2 - x2*vdd/992/2} 1573.75n {vdd/2 - x2*vdd/992/2}
+ 1574.75n {vdd/2 - x3*vdd/992/2} 2073.75n {vdd/2 - x3*vdd/992/2} 2074.75n {vdd/2 - x4*vdd/992/2} 2573.75n {vdd/2 - x4*vdd/992/2} 2574.75n {vdd/2 - x5*vdd/992/2} 3073.75n {vdd/2 - x5*vdd/992/2}
+ 3074.75n {vdd/2 - x6*vdd/992/2} 3573.75n {vdd/2 - x6*vdd/992/2} 3574.75n {vdd/2 - x7*vdd/992/2} 4073.75n {vdd/2 - x7*vdd/992/2} 4074.75n {vdd/2 - x8*vdd/992/2} 4573.75n {vdd/2 - x8*vdd/992/2}
+ 4574.75n {vdd/2 - x9*vdd/992/2} 5073.75n {vdd/2 - x9*vdd/992/2} 5074.75n {vdd/2 - x10*vdd/992/2} 5573.75n {vdd/2 - x10*vdd/992/2} 5574.75n {vdd/2 - x11*vdd/992/2} 6073.75n {vdd/2 - x11*vdd/992/2}
+ 6074.75n {vdd/2 - x12*vdd/992/2} 6573.75n {vdd/2 - x12*vdd/992/2} 6574.75n {vdd/2 - x13*vdd/992/2} 7073.75n {vdd/2 - x13*vdd/992/2} 7074.75n {vdd/2 - x14*vdd/992/2} 7573.75n {vdd/2 - x14*vdd/992/2}
+ 7574.75n {vdd/2 - x15*vdd/992/2})

.control
set num_threads=1
option klu
save v(draw0) v(draw1) v(draw2) v(draw3) v(draw4) v(draw5) v(draw6) v(draw7) v(draw8) v(draw9) v(draw10) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) vdda_src vcm_src vddd_src i(vdda_src) i(vcm_src) i(vddd_src)
+ v(xadc.topp) v(xadc.topn)
tran 1n 8.15u
let vd = v(xadc.topp) - v(xadc.topn)

* CODES
let lowest = 2048
let highest = -1
let m = 0
while m < 16
  let t_read = 593.75e-9 + 500e-9*m + 15e-9
  let draw = 0
  let dout = 0
  let b = 0
  while b < 11
    meas tran level find v(draw$&b) at=$&t_read
    let draw = draw + (level gt 0.5) * 2^b
    if b < 10
      meas tran level find v(dout$&b) at=$&t_read
      let dout = dout + (level gt 0.5) * 2^b
    end
    let b = b + 1
  end
  echo "code_raw$&m = $&draw"
  echo "code_out$&m = $&dout"

  * Nearest threshold: the smallest top-plate difference at a CLK fall of cycles 4 to 14
  let frame = 93.75e-9 + 500e-9*m
  let nearest = 1
  let c = 4
  while c < 15
    let t_fall = frame + 31.25e-9*c + 15.625e-9
    meas tran v_fall find vd at=$&t_fall
    if abs(v_fall) < nearest
      let nearest = abs(v_fall)
    end
    let c = c + 1
  end
  let nearest_mv = nearest * 1e3
  echo "nearest_mv$&m = $&nearest_mv"
  if draw < lowest
    let lowest = draw
  end
  if draw > highest
    let highest = draw
  end
  let m = m + 1
end

* POWER
* VDDA and VCM over fifteen whole conversions, VDDD (drivers and clock buffer) beside them
meas tran i_vdda avg i(vdda_src) from=593.75n to=8093.75n
meas tran i_vcm avg i(vcm_src) from=593.75n to=8093.75n
meas tran i_vddd avg i(vddd_src) from=593.75n to=8093.75n
let power = -(v(vdda_src)[0]*i_vdda + v(vcm_src)[0]*i_vcm)*1e6
let analog_power = -v(vdda_src)[0]*i_vdda*1e6
let vcm_power = -v(vcm_src)[0]*i_vcm*1e6
let driver_power = -v(vddd_src)[0]*i_vddd*1e6
* Inputs from -905 to +910 LSB11 must spread the codes; if they do not, the logic did
* not run and the power means nothing, so no figure is printed.
let spread = highest - lowest
if spread > 1000
  echo "power_uw = $&power"
  echo "vdda_uw = $&analog_power"
  echo "vcm_uw = $&vcm_power"
  echo "vddd_uw = $&driver_power"
end
.endc
.end
