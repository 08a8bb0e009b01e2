Crucal input leak bench: top-plate shift of the DAC patterns with the input held off
* The dac bench's patterns are applied three times, with the input at mid-scale, at
* +0.9 and at -0.9 of full scale. The MSB plates do not sample it, so the input reaches
* the top plates only through the leak of the off input gates into the held plates.

.include $ROOT/benches/harness.sp
.include $ROOT/analog/crucal_adc.spice
.include $ROOT/analog/crucal_wires.spice
Vripple vddd_rip 0 0

* CORE
XADC vinp vinn vcm vdda vssa vddd vssd smp rst_top cal_en pump cmp_clk
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp_p cmp_n crucal_adc
XLP cmp_p vssd vssd vddd vddd cmp_p_load sky130_fd_sc_hd__inv_1
XLN cmp_n vssd vssd vddd vddd cmp_n_load sky130_fd_sc_hd__inv_1

* INPUTS
* Set by alter for each run, mid-scale first
Vinp vinp_src 0 {vdd/2}
Vinn vinn_src 0 {vdd/2}

* CONTROL
* Logic levels with 200 ps edges through 50 ohm, as from the logic's output cells.
* The MSB plates track the input until 60 ns and are then parked on VCM for the top-plate
* reset. Pattern k starts at 150 + 120 k ns and its mirror 60 ns later, each held 40 ns.
Vrst rst_src 0 pwl(0 {vddd} 100n {vddd} 100.2n 0)
Rrst rst_src rst_top 50
Vsmp smp_src 0 pwl(0 {vddd} 60n {vddd} 60.2n 0)
Rsmp smp_src smp 50
Vcal cal_en 0 0
Vpump pump 0 0
Vcmp cmp_clk 0 0
Vup9 up9_src 0 pwl(0 0 150n 0 150.2n {vddd} 190n {vddd} 190.2n 0)
Rup9 up9_src up9 50
Vup8 up8_src 0 pwl(0 0 210n 0 210.2n {vddd} 250n {vddd} 250.2n 0 270n 0 270.2n {vddd} 310n {vddd} 310.2n 0)
Rup8 up8_src up8 50
Vup7 up7_src 0 pwl(0 0 210n 0 210.2n {vddd} 250n {vddd} 250.2n 0 330n 0 330.2n {vddd} 370n {vddd} 370.2n 0 390n 0 390.2n {vddd} 430n {vddd} 430.2n 0)
Rup7 up7_src up7 50
Vup6 up6_src 0 pwl(0 0 210n 0 210.2n {vddd} 250n {vddd} 250.2n 0 330n 0 330.2n {vddd} 370n {vddd} 370.2n 0 450n 0 450.2n {vddd} 490n {vddd} 490.2n 0 510n 0 510.2n {vddd} 550n {vddd} 550.2n 0)
Rup6 up6_src up6 50
Vup5 up5_src 0 pwl(0 0 210n 0 210.2n {vddd} 250n {vddd} 250.2n 0 330n 0 330.2n {vddd} 370n {vddd} 370.2n 0 450n 0 450.2n {vddd} 490n {vddd} 490.2n 0 570n 0 570.2n {vddd} 610n {vddd} 610.2n 0 630n 0 630.2n {vddd} 670n {vddd} 670.2n 0)
Rup5 up5_src up5 50
Vup4 up4_src 0 pwl(0 0 750n 0 750.2n {vddd} 790n {vddd} 790.2n 0)
Rup4 up4_src up4 50
Vup3 up3_src 0 pwl(0 0 870n 0 870.2n {vddd} 910n {vddd} 910.2n 0)
Rup3 up3_src up3 50
Vup2 up2_src 0 pwl(0 0 990n 0 990.2n {vddd} 1030n {vddd} 1030.2n 0)
Rup2 up2_src up2 50
Vup1 up1_src 0 pwl(0 0 1110n 0 1110.2n {vddd} 1150n {vddd} 1150.2n 0)
Rup1 up1_src up1 50
Vup0 up0_src 0 pwl(0 0 1230n 0 1230.2n {vddd} 1270n {vddd} 1270.2n 0)
Rup0 up0_src up0 50
Vdn9 dn9_src 0 pwl(0 0 210n 0 210.2n {vddd} 250n {vddd} 250.2n 0)
Rdn9 dn9_src dn9 50
Vdn8 dn8_src 0 pwl(0 0 150n 0 150.2n {vddd} 190n {vddd} 190.2n 0 330n 0 330.2n {vddd} 370n {vddd} 370.2n 0)
Rdn8 dn8_src dn8 50
Vdn7 dn7_src 0 pwl(0 0 150n 0 150.2n {vddd} 190n {vddd} 190.2n 0 270n 0 270.2n {vddd} 310n {vddd} 310.2n 0 450n 0 450.2n {vddd} 490n {vddd} 490.2n 0)
Rdn7 dn7_src dn7 50
Vdn6 dn6_src 0 pwl(0 0 150n 0 150.2n {vddd} 190n {vddd} 190.2n 0 270n 0 270.2n {vddd} 310n {vddd} 310.2n 0 390n 0 390.2n {vddd} 430n {vddd} 430.2n 0 570n 0 570.2n {vddd} 610n {vddd} 610.2n 0)
Rdn6 dn6_src dn6 50
Vdn5 dn5_src 0 pwl(0 0 150n 0 150.2n {vddd} 190n {vddd} 190.2n 0 270n 0 270.2n {vddd} 310n {vddd} 310.2n 0 390n 0 390.2n {vddd} 430n {vddd} 430.2n 0 510n 0 510.2n {vddd} 550n {vddd} 550.2n 0 690n 0 690.2n {vddd} 730n {vddd} 730.2n 0)
Rdn5 dn5_src dn5 50
Vdn4 dn4_src 0 pwl(0 0 810n 0 810.2n {vddd} 850n {vddd} 850.2n 0)
Rdn4 dn4_src dn4 50
Vdn3 dn3_src 0 pwl(0 0 930n 0 930.2n {vddd} 970n {vddd} 970.2n 0)
Rdn3 dn3_src dn3 50
Vdn2 dn2_src 0 pwl(0 0 1050n 0 1050.2n {vddd} 1090n {vddd} 1090.2n 0)
Rdn2 dn2_src dn2 50
Vdn1 dn1_src 0 pwl(0 0 1170n 0 1170.2n {vddd} 1210n {vddd} 1210.2n 0)
Rdn1 dn1_src dn1 50
Vdn0 dn0_src 0 pwl(0 0 1290n 0 1290.2n {vddd} 1330n {vddd} 1330.2n 0)
Rdn0 dn0_src dn0 50

.control
set num_threads=1
option klu
* Gear steps with trtol 30 and a charge tolerance of 1 pC take a third of the time
* points off and move every top-plate reading by less than 7 uV (0.004 LSB11) against
* the dac bench's step control.
option chgtol=1e-12 method=gear trtol=30
save v(xadc.topp) v(xadc.topn) vinp#branch

* THREE INPUT LEVELS
let vdd_now = @vdda_src[dc]
let levels = vector(3)
let levels[1] = 0.9
let levels[2] = -0.9
let run = 0
while run < 3
  let vinp_now = vdd_now*(1+levels[run])/2
  let vinn_now = vdd_now*(1-levels[run])/2
  alter vinp dc = vinp_now
  alter vinn dc = vinn_now
  tran 1n 1.4u
  let vd = v(xadc.topp) - v(xadc.topn)
  let top = vector(20)
  let k = 0
  while k < 10
    let t_pattern = 150e-9 + 120e-9 * k + 39e-9
    let t_mirror = t_pattern + 60e-9
    meas tran v_pattern find vd at=$&t_pattern
    meas tran v_mirror find vd at=$&t_mirror
    let top[2*k] = v_pattern
    let top[2*k+1] = v_mirror
    let k = k + 1
  end

* Tracking before the plates are parked, converting with every MSB plate on a rail
  meas tran i_track avg vinp#branch from=40n to=59n
  meas tran i_conv avg vinp#branch from=170n to=189n
  let run = run + 1
end

* SHIFT AGAINST MID-SCALE
* The 1 Cu MSB pattern and its mirror at mid-scale give w5, and LSB11 is w5/32.
let lsb = (tran1.top[8] - tran1.top[9]) / 2 / 32
let shift_up = vecmax(abs(tran2.top - tran1.top)) / lsb
let shift_down = vecmax(abs(tran3.top - tran1.top)) / lsb
let shift = shift_up
if shift_down > shift_up
  let shift = shift_down
end
let iin_track = -1e6 * tran2.i_track
let iin_conv = -1e6 * tran2.i_conv
echo "shift_up_lsb = $&shift_up"
echo "shift_down_lsb = $&shift_down"
echo "shift_lsb = $&shift"
echo "iin_track_ua = $&iin_track"
echo "iin_conv_ua = $&iin_conv"
rusage all
.endc
.end
