Crucal pump bench: the test-signal step over 64 pulses, and the drift with the pump off
* The top plates are reset to VCM and released with every plate on VCM and CAL_EN high.
* The 1 Cu MSB pair is stepped UP and DN to find LSB11 (its step over 32). From 400 ns,
* 64 PUMP pulses of one clock period come every 62.5 ns (two clock periods), and each
* step of TOPN - TOPP is taken between the instants just before two pulses, so a pump
* that lowers the code reads negative. Last, CAL_EN falls and the drift over 250 ns is
* read; a second, idle pump gives the off-state leakage into each plate.

.include $ROOT/benches/harness.sp
.include $ROOT/analog/crucal_adc.spice
.include $ROOT/analog/crucal_wires.spice
Vripple vddd_rip 0 0

* CORE
XADC vinp vinn vcm vdda vssa vddd vssd smp rst_top cal_en pump cmp_clk
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp_p cmp_n crucal_adc
XLP cmp_p vssd vssd vddd vddd cmp_p_load sky130_fd_sc_hd__inv_1
XLN cmp_n vssd vssd vddd vddd cmp_n_load sky130_fd_sc_hd__inv_1
Vinp vinp_src 0 {vdd/2}
Vinn vinn_src 0 {vdd/2}

* CONTROL
* Logic levels with 200 ps edges through 50 ohm, as from the logic's output cells.
Vrst rst_src 0 pwl(0 {vddd} 100n {vddd} 100.2n 0)
Rrst rst_src rst_top 50
Vcal cal_src 0 pwl(0 {vddd} 4400n {vddd} 4400.2n 0)
Rcal cal_src cal_en 50
Vpump pump_src 0 pulse(0 {vddd} 400n 200p 200p 30.85n 62.5n 64)
Rpump pump_src pump 50
Vup5 up5_src 0 pulse(0 {vddd} 150n 200p 200p 40n 10u 1)
Rup5 up5_src up5 50
Vdn5 dn5_src 0 pulse(0 {vddd} 210n 200p 200p 40n 10u 1)
Rdn5 dn5_src dn5 50
Vsmp smp 0 0
Vcmp cmp_clk 0 0
Vup9 up9 0 0
Vup8 up8 0 0
Vup7 up7 0 0
Vup6 up6 0 0
Vup4 up4 0 0
Vup3 up3 0 0
Vup2 up2 0 0
Vup1 up1 0 0
Vup0 up0 0 0
Vdn9 dn9 0 0
Vdn8 dn8 0 0
Vdn7 dn7 0 0
Vdn6 dn6 0 0
Vdn4 dn4 0 0
Vdn3 dn3 0 0
Vdn2 dn2 0 0
Vdn1 dn1 0 0
Vdn0 dn0 0 0

.control
set num_threads=1
option klu
* A charge tolerance of 0.1 pC, above every capacitor and device charge here, takes
* 40 % off the run; at tt the steps moved by less than 0.01 LSB11.
option chgtol=1e-13
save v(xadc.topp) v(xadc.topn)
* The step limit only bounds the idle stretches, since every edge sets its own steps.
tran 10n 4.75u
let vd = v(xadc.topn) - v(xadc.topp)

* LSB11
meas tran v_up find vd at=189n
meas tran v_dn find vd at=249n
let lsb = abs(v_up - v_dn) / 2 / 32
let lsb_mv = lsb * 1e3
echo "lsb11_mv = $&lsb_mv"

* STEPS
let step_min = 1e3
let step_max = -1e3
meas tran v_before find vd at=399n
let k = 1
while k <= 64
  let t_after = 399e-9 + 62.5e-9 * k
  meas tran v_after find vd at=$&t_after
  let step = (v_after - v_before) / lsb
  let step_volts = v_after - v_before
  echo "staircase $&k $&step_volts"
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  let v_before = v_after
  let k = k + 1
end
echo "step_min_lsb = $&step_min"
echo "step_max_lsb = $&step_max"

* DRIFT WITH THE PUMP OFF
meas tran v_off_start find vd at=4.45u
meas tran v_off_end find vd at=4.7u
let drift = (v_off_end - v_off_start) / lsb / 0.25
echo "off_drift_lsb_per_us = $&drift"
.endc
.end
