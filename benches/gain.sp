Crucal gain bench: input gain of the sampled input against the DAC's own steps
* Four conversions' worth of sampling, each of a DC differential input of 28 or 16 MSB
* units (VDDA/31 each) either side of zero, through the 500 ohm sources and the input
* gates. RST_TOP falls at 109.375 ns into each 500 ns frame and SMP at 125 ns, which
* puts every plate on VCM as cycle 4 does; the top-plate difference is read just before
* cycle 4's CMP_CLK edge. From 156.25 ns the MSB pairs that cancel the input are set
* UP or DN and the difference is read again 39 ns later, as the dac bench reads its
* weights. benches/coremodel.py takes the gain from these readings and the dac bench's
* weights, with the pairs set UP and DN printed as masks (bit 0 for pair 5). A
* lone unit capacitor charged through 500 ohm gives the unit's capacitance.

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

* INPUTS
* +28, +16, -16 and -28 MSB units; each arrives 20 ns before its frame.
.param x0={28/31*vdd} x1={16/31*vdd} x2={-16/31*vdd} x3={-28/31*vdd}
Vinp vinp_src 0 pwl(0 {vdd/2 + x0/2} 480n {vdd/2 + x0/2} 481n {vdd/2 + x1/2} 980n {vdd/2 + x1/2}
+ 981n {vdd/2 + x2/2} 1480n {vdd/2 + x2/2} 1481n {vdd/2 + x3/2})
Vinn vinn_src 0 pwl(0 {vdd/2 - x0/2} 480n {vdd/2 - x0/2} 481n {vdd/2 - x1/2} 980n {vdd/2 - x1/2}
+ 981n {vdd/2 - x2/2} 1480n {vdd/2 - x2/2} 1481n {vdd/2 - x3/2})

* CONTROL
* Logic levels with 200 ps edges through 50 ohm, on the 16-cycle frame of 500 ns.
Vsmp smp_src 0 pwl(0 0 0.2n {vddd} 125n {vddd} 125.2n 0 500n 0 500.2n {vddd} 625n {vddd} 625.2n 0
+ 1000n 0 1000.2n {vddd} 1125n {vddd} 1125.2n 0 1500n 0 1500.2n {vddd} 1625n {vddd} 1625.2n 0)
Rsmp smp_src smp 50
Vrst rst_src 0 pwl(0 {vddd} 109.375n {vddd} 109.575n 0 468.75n 0 468.95n {vddd}
+ 609.375n {vddd} 609.575n 0 968.75n 0 968.95n {vddd} 1109.375n {vddd} 1109.575n 0
+ 1468.75n 0 1468.95n {vddd} 1609.375n {vddd} 1609.575n 0)
Rrst rst_src rst_top 50
Vcal cal_en 0 0
Vpump pump 0 0
Vcmp cmp_clk 0 0
Vup9 up9_src 0 pwl(0 0 156.25n 0 156.45n {vddd} 460n {vddd} 460.2n 0 656.25n 0 656.45n {vddd} 960n {vddd} 960.2n 0)
Rup9 up9_src up9 50
Vup8 up8_src 0 pwl(0 0 156.25n 0 156.45n {vddd} 460n {vddd} 460.2n 0)
Rup8 up8_src up8 50
Vup7 up7_src 0 pwl(0 0 156.25n 0 156.45n {vddd} 460n {vddd} 460.2n 0)
Rup7 up7_src up7 50
Vdn9 dn9_src 0 pwl(0 0 1156.25n 0 1156.45n {vddd} 1460n {vddd} 1460.2n 0 1656.25n 0 1656.45n {vddd} 1960n {vddd} 1960.2n 0)
Rdn9 dn9_src dn9 50
Vdn8 dn8_src 0 pwl(0 0 1656.25n 0 1656.45n {vddd} 1960n {vddd} 1960.2n 0)
Rdn8 dn8_src dn8 50
Vdn7 dn7_src 0 pwl(0 0 1656.25n 0 1656.45n {vddd} 1960n {vddd} 1960.2n 0)
Rdn7 dn7_src dn7 50
Vup6 up6 0 0
Vup5 up5 0 0
Vup4 up4 0 0
Vup3 up3 0 0
Vup2 up2 0 0
Vup1 up1 0 0
Vup0 up0 0 0
Vdn6 dn6 0 0
Vdn5 dn5 0 0
Vdn4 dn4 0 0
Vdn3 dn3 0 0
Vdn2 dn2 0 0
Vdn1 dn1 0 0
Vdn0 dn0 0 0

* UNIT CAPACITOR
Vunit unit_src 0 pwl(0 0 20n 0 20.2n {vdd})
Runit unit_src unit 500
XUNIT unit 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0

.control
set num_threads=1
option klu
* STEP CONTROL
* The decision decks' options come from decide.sp. No window is placed, since only
* settled analog levels are read here.
save v(xadc.topp) v(xadc.topn) v(vinp_src) v(vinn_src) v(unit) i(vunit)
+ v(up9) v(up8) v(up7) v(up6) v(up5) v(dn9) v(dn8) v(dn7) v(dn6) v(dn5) v(vddd)
tran 1n 2u
let vd = v(xadc.topp) - v(xadc.topn)
let level = v(vddd)[0] / 2

* UNIT CAPACITANCE
* The charge delivered over 60 ns, long after the 10 ps charging time
meas tran unit_charge integ i(vunit) from=10n to=70n
meas tran unit_v find v(unit) at=70n
let unit_ff = -unit_charge / unit_v * 1e15
echo "gain_unit_ff = $&unit_ff"

* READINGS
let k = 0
while k < 4
  let t_vcm = 500e-9 * k + 140.425e-9
  let t_pattern = 500e-9 * k + 195.25e-9
  meas tran v_in find v(vinp_src) at=$&t_vcm
  meas tran v_ref find v(vinn_src) at=$&t_vcm
  let input = v_in - v_ref
  meas tran v_vcm find vd at=$&t_vcm
  meas tran v_pattern find vd at=$&t_pattern
  echo "gain_input$&k = $&input"
  echo "gain_vcm$&k = $&v_vcm"
  echo "gain_pattern$&k = $&v_pattern"
  let up_mask = 0
  let dn_mask = 0
  let pair = 5
  while pair < 10
    meas tran up_now find v(up$&pair) at=$&t_pattern
    meas tran dn_now find v(dn$&pair) at=$&t_pattern
    let up_mask = up_mask + (up_now gt level) * 2^(pair - 5)
    let dn_mask = dn_mask + (dn_now gt level) * 2^(pair - 5)
    let pair = pair + 1
  end
  echo "gain_up$&k = $&up_mask"
  echo "gain_dn$&k = $&dn_mask"
  let k = k + 1
end
rusage all
.endc
.end
