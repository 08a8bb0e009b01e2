Crucal offset bench: comparator offset on the converter's own top plates
* The top plates are released at 100 ns with every plate on VCM. The 1 Cu LSB pair is
* stepped UP and DN to find one LSB-array unit, the step of the calibration's start word.
* From 300 ns the MSB plates track a slow differential input through the 500 ohm sources,
* so the floating top plates follow it, and CMP_CLK fires 40 times. The input is a cubic
* sweep, finest about zero. The offset is the top-plate difference midway between the
* first decision that reads 0 and the last that reads 1 (positive: the comparator reads 1
* with the plates level).

.include $ROOT/benches/harness.sp
.include $ROOT/analog/crucal_adc.spice
.include $ROOT/analog/crucal_wires.spice
.include $ROOT/benches/decide.sp
Vripple vddd_rip 0 0

* CORE
XADC vinp vinn vcm vdda vssa vddd vssd smp rst_top cal_en pump cmp_clk
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp_p cmp_n crucal_adc
XLP cmp_p vssd vssd vddd vddd cmp_p_load sky130_fd_sc_hd__inv_1
XLN cmp_n vssd vssd vddd vddd cmp_n_load sky130_fd_sc_hd__inv_1

* INPUT SWEEP
* 60 mV of differential input either side, about 52 mV at the top plates at tt.
.param sweep = 60m
.param t_mid = {420n + 19.5*31.25n}
.param t_half = {20*31.25n}
Binp vinp_src 0 V = {vdd/2} + 0.5*sweep*pwr(max(-1, min(1, (time - t_mid)/t_half)), 3)
Binn vinn_src 0 V = {vdd/2} - 0.5*sweep*pwr(max(-1, min(1, (time - t_mid)/t_half)), 3)

* CONTROL
* Logic levels with 200 ps edges through 50 ohm, as from the logic's output cells.
Vrst rst_src 0 pwl(0 {vddd} 100n {vddd} 100.2n 0)
Rrst rst_src rst_top 50
Vsmp smp_src 0 pwl(0 0 300n 0 300.2n {vddd})
Rsmp smp_src smp 50
Vcal cal_en 0 0
Vpump pump 0 0
Vcmp cmp_src 0 pulse(0 {vddd} 420n 200p 200p 15.425n 31.25n 40)
Rcmp cmp_src cmp_clk 50
Xdecide decide decide_edge start=420n
Vup0 up0_src 0 pwl(0 0 150n 0 150.2n {vddd} 190n {vddd} 190.2n 0)
Rup0 up0_src up0 50
Vdn0 dn0_src 0 pwl(0 0 210n 0 210.2n {vddd} 250n {vddd} 250.2n 0)
Rdn0 dn0_src dn0 50
Vup9 up9 0 0
Vup8 up8 0 0
Vup7 up7 0 0
Vup6 up6 0 0
Vup5 up5 0 0
Vup4 up4 0 0
Vup3 up3 0 0
Vup2 up2 0 0
Vup1 up1 0 0
Vdn9 dn9 0 0
Vdn8 dn8 0 0
Vdn7 dn7 0 0
Vdn6 dn6 0 0
Vdn5 dn5 0 0
Vdn4 dn4 0 0
Vdn3 dn3 0 0
Vdn2 dn2 0 0
Vdn1 dn1 0 0

.control
set num_threads=1
option klu
save v(xadc.topp) v(xadc.topn) v(cmp_n) v(vddd)
tran 1n 1.67u
let vd = v(xadc.topp) - v(xadc.topn)

* LSB-ARRAY UNIT
meas tran v_up find vd at=189n
meas tran v_dn find vd at=249n
let unit = (v_up - v_dn) / 2
let unit_mv = unit * 1e3
echo "unit_mv = $&unit_mv"

* TRIP POINT
* Each decision is read 12 ns after its CMP_CLK edge and set against the top-plate
* difference 0.2 ns before the edge. The distance between the first 0 and the last 1
* (their overlap, or the sweep step where they do not overlap) is printed too.
let level = v(vddd)[0] / 2
let first_zero = 1
let last_one = -1
let k = 0
while k < 40
  let t_edge = 420e-9 + 31.25e-9 * k - 0.2e-9
  let t_read = t_edge + 12.2e-9
  meas tran v_now find vd at=$&t_edge
  meas tran out_now find v(cmp_n) at=$&t_read
  if out_now gt level
    let last_one = v_now
  else
    if first_zero eq 1
      let first_zero = v_now
    end
  end
  let k = k + 1
end

* Both answers inside the sweep, or no figure
if (first_zero lt 1) and (last_one gt -1)
  let offset_mv = (first_zero + last_one) / 2 * 1e3
  let band_mv = abs(last_one - first_zero) * 1e3
  let offset_units = abs(offset_mv / unit_mv)
  echo "band_mv = $&band_mv"
  echo "offset_mv = $&offset_mv"
  echo "offset_units = $&offset_units"
end
.endc
.end
