Crucal ripple bench: mid-scale code with 100 mV of 4 MHz ripple on VDDD
* Input one LSB11 above mid-scale (half a 10-bit code), NMC_SUM preloaded.
* Four clean conversions, then 32 with a 4 MHz, 100 mV square wave with 1 ns edges in
* series with VDDD. Its phase moves by 7.8125 ns (a quarter cycle) at each conversion,
* so over the 32 both edges land 1 ns before the RST_TOP edge and before every CMP_CLK
* edge. The code is compared with that of the last clean conversion.

.include $ROOT/benches/harness.sp
.include $ROOT/benches/sar.sp
.include $ROOT/analog/crucal_adc.spice
.include $ROOT/analog/crucal_wires.spice

* CONVERTER
XADC vinp vinn vcm vdda vssa vddd vssd smp rst_top cal_en pump cmp_clk
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp_p cmp_n crucal_adc
Vrst rst_src 0 pwl(0 0 100n 0 100.2n {vddd})
Rrst rst_src rst_n 50
Vreq cal_req 0 0

* PRELOAD
* NMC_SUM takes 54, eight times the designed count of 6.7, while NMC_LOAD is high.
Vload load_src 0 pwl(0 0 150n 0 150.2n {vddd} 250n {vddd} 250.2n 0)
Rload load_src nmc_load 50
Vnmc7 nmc_in7 0 0
Vnmc6 nmc_in6 0 0
Vnmc5 nmc_in5 0 {vddd}
Vnmc4 nmc_in4 0 {vddd}
Vnmc3 nmc_in3 0 0
Vnmc2 nmc_in2 0 {vddd}
Vnmc1 nmc_in1 0 {vddd}
Vnmc0 nmc_in0 0 0

* RIPPLE
Vripple vddd_rip 0 pwl(0 0 2108.3750n 0 2109.3750n 0.1 2233.3750n 0.1 2234.3750n 0 2358.3750n 0 2359.3750n 0.1 2483.3750n 0.1
+ 2484.3750n 0 2616.1875n 0 2617.1875n 0.1 2741.1875n 0.1 2742.1875n 0 2866.1875n 0 2867.1875n 0.1 2991.1875n 0.1
+ 2992.1875n 0 3124.0000n 0 3125.0000n 0.1 3249.0000n 0.1 3250.0000n 0 3374.0000n 0 3375.0000n 0.1 3499.0000n 0.1
+ 3500.0000n 0 3631.8125n 0 3632.8125n 0.1 3756.8125n 0.1 3757.8125n 0 3881.8125n 0 3882.8125n 0.1 4006.8125n 0.1
+ 4007.8125n 0 4139.6250n 0 4140.6250n 0.1 4264.6250n 0.1 4265.6250n 0 4389.6250n 0 4390.6250n 0.1 4514.6250n 0.1
+ 4515.6250n 0 4647.4375n 0 4648.4375n 0.1 4772.4375n 0.1 4773.4375n 0 4897.4375n 0 4898.4375n 0.1 5022.4375n 0.1
+ 5023.4375n 0 5155.2500n 0 5156.2500n 0.1 5280.2500n 0.1 5281.2500n 0 5405.2500n 0 5406.2500n 0.1 5530.2500n 0.1
+ 5531.2500n 0 5663.0625n 0 5664.0625n 0.1 5788.0625n 0.1 5789.0625n 0 5913.0625n 0 5914.0625n 0.1 6038.0625n 0.1
+ 6039.0625n 0 6170.8750n 0 6171.8750n 0.1 6295.8750n 0.1 6296.8750n 0 6420.8750n 0 6421.8750n 0.1 6545.8750n 0.1
+ 6546.8750n 0 6678.6875n 0 6679.6875n 0.1 6803.6875n 0.1 6804.6875n 0 6928.6875n 0 6929.6875n 0.1 7053.6875n 0.1
+ 7054.6875n 0 7186.5000n 0 7187.5000n 0.1 7311.5000n 0.1 7312.5000n 0 7436.5000n 0 7437.5000n 0.1 7561.5000n 0.1
+ 7562.5000n 0 7694.3125n 0 7695.3125n 0.1 7819.3125n 0.1 7820.3125n 0 7944.3125n 0 7945.3125n 0.1 8069.3125n 0.1
+ 8070.3125n 0 8202.1250n 0 8203.1250n 0.1 8327.1250n 0.1 8328.1250n 0 8452.1250n 0 8453.1250n 0.1 8577.1250n 0.1
+ 8578.1250n 0 8709.9375n 0 8710.9375n 0.1 8834.9375n 0.1 8835.9375n 0 8959.9375n 0 8960.9375n 0.1 9084.9375n 0.1
+ 9085.9375n 0 9217.7500n 0 9218.7500n 0.1 9342.7500n 0.1 9343.7500n 0 9467.7500n 0 9468.7500n 0.1 9600.5625n 0.1
+ 9601.5625n 0 9725.5625n 0 9726.5625n 0.1 9850.5625n 0.1 9851.5625n 0 9975.5625n 0 9976.5625n 0.1 10108.3750n 0.1
+ 10109.3750n 0 10233.3750n 0 10234.3750n 0.1 10358.3750n 0.1 10359.3750n 0 10483.3750n 0 10484.3750n 0.1 10616.1875n 0.1
+ 10617.1875n 0 10741.1875n 0 10742.1875n 0.1 10866.1875n 0.1 10867.1875n 0 10991.1875n 0 10992.1875n 0.1 11124.0000n 0.1
+ 11125.0000n 0 11249.0000n 0 11250.0000n 0.1 11374.0000n 0.1 11375.0000n 0 11499.0000n 0 11500.0000n 0.1 11631.8125n 0.1
+ 11632.8125n 0 11756.8125n 0 11757.8125n 0.1 11881.8125n 0.1 11882.8125n 0 12006.8125n 0 12007.8125n 0.1 12139.6250n 0.1
+ 12140.6250n 0 12264.6250n 0 12265.6250n 0.1 12389.6250n 0.1 12390.6250n 0 12514.6250n 0 12515.6250n 0.1 12647.4375n 0.1
+ 12648.4375n 0 12772.4375n 0 12773.4375n 0.1 12897.4375n 0.1 12898.4375n 0 13022.4375n 0 13023.4375n 0.1 13155.2500n 0.1
+ 13156.2500n 0 13280.2500n 0 13281.2500n 0.1 13405.2500n 0.1 13406.2500n 0 13530.2500n 0 13531.2500n 0.1 13663.0625n 0.1
+ 13664.0625n 0 13788.0625n 0 13789.0625n 0.1 13913.0625n 0.1 13914.0625n 0 14038.0625n 0 14039.0625n 0.1 14170.8750n 0.1
+ 14171.8750n 0 14295.8750n 0 14296.8750n 0.1 14420.8750n 0.1 14421.8750n 0 14545.8750n 0 14546.8750n 0.1 14678.6875n 0.1
+ 14679.6875n 0 14803.6875n 0 14804.6875n 0.1 14928.6875n 0.1 14929.6875n 0 15053.6875n 0 15054.6875n 0.1 15186.5000n 0.1
+ 15187.5000n 0 15311.5000n 0 15312.5000n 0.1 15436.5000n 0.1 15437.5000n 0 15561.5000n 0 15562.5000n 0.1 15694.3125n 0.1
+ 15695.3125n 0 15819.3125n 0 15820.3125n 0.1 15944.3125n 0.1 15945.3125n 0 16069.3125n 0 16070.3125n 0.1 16202.1250n 0.1
+ 16203.1250n 0 16327.1250n 0 16328.1250n 0.1 16452.1250n 0.1 16453.1250n 0 16577.1250n 0 16578.1250n 0.1 16709.9375n 0.1
+ 16710.9375n 0 16834.9375n 0 16835.9375n 0.1 16959.9375n 0.1 16960.9375n 0 17084.9375n 0 17085.9375n 0.1 17217.7500n 0.1
+ 17218.7500n 0 17342.7500n 0 17343.7500n 0.1 17467.7500n 0.1 17468.7500n 0 17600.5625n 0 17601.5625n 0.1 17725.5625n 0.1
+ 17726.5625n 0 17850.5625n 0 17851.5625n 0.1 17975.5625n 0.1 17976.5625n 0)

* INPUT
Vinp vinp_src 0 {vdd/2 + vdd/992/2}
Vinn vinn_src 0 {vdd/2 - vdd/992/2}

.control
set num_threads=1
option klu
save v(draw0) v(draw1) v(draw2) v(draw3) v(draw4) v(draw5) v(draw6) v(draw7) v(draw8) v(draw9) v(draw10) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
tran 1n 18.2u

* REFERENCE
let t_read = 593.75e-9 + 500e-9*3 + 15e-9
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
let m = 4
while m < 36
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
