Crucal pump-in-conversion bench: staircase steps with conversions between the pulses
* CAL_EN is high and the top plates are reset once. Every 500 ns frame holds one PUMP
* pulse in cycle 1 and then replays the UP/DN sequence of code 1015, just below the
* mid-scale boundary, on the logic's cycle timing. Each step of TOPN - TOPP is read late
* in cycle 0, with every plate back on VCM, so the charge that the top plates lose while
* they sit away from VCM during the conversions counts against the pump.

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
* Logic levels with 200 ps edges through 50 ohm. The first 500 ns reset the top plates
* and measure LSB11 with the 1 Cu MSB pair; frames start at 500 ns.
Vrst rst_src 0 pwl(0 {vddd} 100n {vddd} 100.2n 0)
Rrst rst_src rst_top 50
Vcal cal_en 0 {vddd}
Vsmp smp 0 0
Vcmp cmp_clk 0 0
Vpump pump_src 0 pulse(0 {vddd} 531.25n 200p 200p 30.85n 500n 16)
Rpump pump_src pump 50
Vup9 up9_src 0 0
Rup9 up9_src up9 50
Vdn9 dn9_src 0 pulse(0 {vddd} 656.25n 200p 200p 312.10n 500n 16)
Rdn9 dn9_src dn9 50
Vup8 up8_src 0 pulse(0 {vddd} 687.5n 200p 200p 280.85n 500n 16)
Rup8 up8_src up8 50
Vdn8 dn8_src 0 0
Rdn8 dn8_src dn8 50
Vup7 up7_src 0 pulse(0 {vddd} 718.75n 200p 200p 249.60n 500n 16)
Rup7 up7_src up7 50
Vdn7 dn7_src 0 0
Rdn7 dn7_src dn7 50
Vup6 up6_src 0 pulse(0 {vddd} 750.0n 200p 200p 218.35n 500n 16)
Rup6 up6_src up6 50
Vdn6 dn6_src 0 0
Rdn6 dn6_src dn6 50
Vup5a up5_src up5_mid pwl(0 0 150n 0 150.2n {vddd} 190.0n {vddd} 190.2n 0)
Vup5b up5_mid 0 pulse(0 {vddd} 781.25n 200p 200p 187.10n 500n 16)
Rup5 up5_src up5 50
Vdn5 dn5_src 0 pwl(0 0 210n 0 210.2n {vddd} 250.0n {vddd} 250.2n 0)
Rdn5 dn5_src dn5 50
Vup4 up4_src 0 pulse(0 {vddd} 812.5n 200p 200p 155.85n 500n 16)
Rup4 up4_src up4 50
Vdn4 dn4_src 0 0
Rdn4 dn4_src dn4 50
Vup3 up3_src 0 pulse(0 {vddd} 843.75n 200p 200p 124.60n 500n 16)
Rup3 up3_src up3 50
Vdn3 dn3_src 0 0
Rdn3 dn3_src dn3 50
Vup2 up2_src 0 0
Rup2 up2_src up2 50
Vdn2 dn2_src 0 pulse(0 {vddd} 875.0n 200p 200p 93.35n 500n 16)
Rdn2 dn2_src dn2 50
Vup1 up1_src 0 pulse(0 {vddd} 906.25n 200p 200p 62.10n 500n 16)
Rup1 up1_src up1 50
Vdn1 dn1_src 0 0
Rdn1 dn1_src dn1 50
Vup0 up0_src 0 pulse(0 {vddd} 937.5n 200p 200p 30.85n 500n 16)
Rup0 up0_src up0 50
Vdn0 dn0_src 0 0
Rdn0 dn0_src dn0 50

.control
set num_threads=1
option klu
* A charge tolerance of 0.1 pC, above every capacitor and device charge here. In the
* pump deck at tt it took 40 % off a run and moved the steps by less than 0.01 LSB11.
option chgtol=1e-13
save v(xadc.topp) v(xadc.topn)
* The step limit only bounds the idle stretches, since every edge sets its own steps.
tran 10n 8.55u
let vd = v(xadc.topn) - v(xadc.topp)

* LSB11
meas tran v_up find vd at=189n
meas tran v_dn find vd at=249n
let lsb = abs(v_up - v_dn) / 2 / 32

* STEPS
* Read 2 ns before each pulse, in cycle 0 of its frame
let step_min = 1e3
let step_max = -1e3
meas tran v_before find vd at=529.25n
let k = 1
while k <= 16
  let t_after = 529.25e-9 + 500e-9 * k
  meas tran v_after find vd at=$&t_after
  let step = (v_after - v_before) / lsb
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
.endc
.end
