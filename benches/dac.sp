Crucal DAC bench: bit weights of the bridge DAC and its missing codes
* Each MSB pair is measured against the smaller MSB pairs set the other way, so the
* top plates move by about one 1 Cu step, as they do near a decision. Every pattern
* is applied and then mirrored, and half the difference is taken, so offsets cancel.
* The code map is made from the weights by benches/daccodes.py.

.include $ROOT/benches/harness.sp
.include $ROOT/analog/crucal_adc.spice
.include $ROOT/analog/crucal_wires.spice
Vripple vddd_rip 0 0

* CORE
XADC vinp vinn vcm vdda vssa vddd vssd smp rst_top cal_en pump cmp_clk
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp_p cmp_n crucal_adc
XLP cmp_p vssd vssd vddd vddd cmp_p_load sky130_fd_sc_hd__inv_1
XLN cmp_n vssd vssd vddd vddd cmp_n_load sky130_fd_sc_hd__inv_1

* INPUTS AT MID-SCALE
Vinp vinp_src 0 {vdd/2}
Vinn vinn_src 0 {vdd/2}

* CONTROL
* Logic levels with 200 ps edges through 50 ohm, as from the logic's output cells.
* Pattern k starts at 150 + 120 k ns and its mirror 60 ns later, each held 40 ns.
Vrst rst_src 0 pwl(0 {vddd} 100n {vddd} 100.2n 0)
Rrst rst_src rst_top 50
Vsmp smp 0 0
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
* A charge tolerance of 0.1 pC, above every capacitor and device charge here, takes
* 30 % of the time points off and moves every weight by less than 3 uV.
option chgtol=1e-13
save v(xadc.topp) v(xadc.topn)
tran 1n 1.4u
let vd = v(xadc.topp) - v(xadc.topn)
let m = vector(10)
let k = 0
while k < 10
  let t_pattern = 150e-9 + 120e-9 * k + 39e-9
  let t_mirror = t_pattern + 60e-9
  meas tran v_pattern find vd at=$&t_pattern
  meas tran v_mirror find vd at=$&t_mirror
  let m[k] = (v_pattern - v_mirror) / 2
  let k = k + 1
end

* MSB pattern k gave w(9-k) minus the smaller MSB weights
let w5 = m[4]
let w6 = m[3] + w5
let w7 = m[2] + w6 + w5
let w8 = m[1] + w7 + w6 + w5
let w9 = m[0] + w8 + w7 + w6 + w5
echo "dac_w9 = $&w9"
echo "dac_w8 = $&w8"
echo "dac_w7 = $&w7"
echo "dac_w6 = $&w6"
echo "dac_w5 = $&w5"
let w4 = m[5]
echo "dac_w4 = $&w4"
let w3 = m[6]
echo "dac_w3 = $&w3"
let w2 = m[7]
echo "dac_w2 = $&w2"
let w1 = m[8]
echo "dac_w1 = $&w1"
let w0 = m[9]
echo "dac_w0 = $&w0"
.endc
.end
