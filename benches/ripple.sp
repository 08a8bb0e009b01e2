Crucal ripple bench: mid-scale code with 100 mV of 4 MHz ripple on VDDD
* Input one LSB11 above mid-scale (half a 10-bit code), NMC_SUM preloaded.
* Two clean conversions, then 32 with a 4 MHz, 100 mV square wave with 1 ns edges in
* series with VDDD. Its phase moves by 7.8125 ns (a quarter cycle) at each conversion,
* so over the 32 both edges land 1 ns before the RST_TOP edge and before every CMP_CLK
* edge. The code is compared with that of the last clean conversion. NMC_SUM is loaded
* during conversion 0, so conversion 1 is the first that is wholly clean.

.include $ROOT/benches/converter.sp
.include $ROOT/benches/preload.sp

* RIPPLE
.include $ROOT/benches/ripple_source.sp

* INPUT
Vinp vinp_src 0 {vdd/2 + vdd/992/2}
Vinn vinn_src 0 {vdd/2 - vdd/992/2}

.control
set num_threads=1
option klu
* The step control and the decision windows come from benches/decide.sp. The 5 ns step
* limit only bounds the quiet ends of the half cycles.
save v(draw0) v(draw1) v(draw2) v(draw3) v(draw4) v(draw5) v(draw6) v(draw7) v(draw8) v(draw9) v(draw10) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
tran 5n 17.2u

* REFERENCE
let t_read = 593.75e-9 + 500e-9*1 + 15e-9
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
let reference = dout
echo "code_clean = $&dout"

* RIPPLED CONVERSIONS
let worst = 0
let m = 2
while m < 34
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
  let deviation = abs(dout - reference)
  if deviation > worst
    let worst = deviation
  end
  let m = m + 1
end
* A clean code far from mid-scale means that the logic did not run; print no figure.
if reference > 255
  if reference < 768
    echo "code_dev_lsb = $&worst"
  end
end
.endc
.end
