Crucal carray bench: bit weights of the drawn array alone, plates driven through 500 ohm
* The same patterns as the dac bench, applied straight to the bottom plates: each MSB
* pair against the smaller MSB pairs set the other way, every pattern followed by its
* mirror 60 ns later, and half the difference taken. benches/daccodes.py turns the
* weights into the code map. The top plates and LSB top nodes are reset to VCM through
* transmission gates of the first cut's reset sizes (low-Vt PMOS, which crucal_sample
* and crucal_dacsw no longer use), and left floating from 100 ns on.

.include $ROOT/benches/harness.sp
Vripple vddd_rip 0 0

* INPUTS
* Not used here; held at mid-scale so that the harness's input resistors do not float.
Vinp vinp_src 0 {vdd/2}
Vinn vinn_src 0 {vdd/2}

* ARRAY
* The dummy plates sit on VCM for good.
XARRAY topp topn ltp ltn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vcm
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm vssa crucal_carray

* RESET TO VCM
Vrst rst_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
Rrst rst_src rst 50
Vrstb rstb_src 0 pwl(0 0 100n 0 100.2n {vdd})
Rrstb rstb_src rstb 50
XTPN topp rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTPP topp rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNN topn rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNP topn rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLPN ltp rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLPP ltp rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLNN ltn rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLNP ltn rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BOTTOM PLATES
* Pattern k starts at 150 + 120 k ns and its mirror 60 ns later, each held 40 ns, with
* 200 ps edges. UP puts the P plate on VDDA and the N plate on VSSA.
Vbp9 bp9_src 0 pwl(0 {vdd/2} 150n {vdd/2} 150.2n {vdd} 190n {vdd} 190.2n {vdd/2} 210n {vdd/2} 210.2n 0
+ 250n 0 250.2n {vdd/2})
Rbp9 bp9_src bp9 500
Vbp8 bp8_src 0 pwl(0 {vdd/2} 150n {vdd/2} 150.2n 0 190n 0 190.2n {vdd/2} 210n {vdd/2} 210.2n {vdd}
+ 250n {vdd} 250.2n {vdd/2} 270n {vdd/2} 270.2n {vdd} 310n {vdd} 310.2n {vdd/2}
+ 330n {vdd/2} 330.2n 0 370n 0 370.2n {vdd/2})
Rbp8 bp8_src bp8 500
Vbp7 bp7_src 0 pwl(0 {vdd/2} 150n {vdd/2} 150.2n 0 190n 0 190.2n {vdd/2} 210n {vdd/2} 210.2n {vdd}
+ 250n {vdd} 250.2n {vdd/2} 270n {vdd/2} 270.2n 0 310n 0 310.2n {vdd/2} 330n {vdd/2}
+ 330.2n {vdd} 370n {vdd} 370.2n {vdd/2} 390n {vdd/2} 390.2n {vdd} 430n {vdd}
+ 430.2n {vdd/2} 450n {vdd/2} 450.2n 0 490n 0 490.2n {vdd/2})
Rbp7 bp7_src bp7 500
Vbp6 bp6_src 0 pwl(0 {vdd/2} 150n {vdd/2} 150.2n 0 190n 0 190.2n {vdd/2} 210n {vdd/2} 210.2n {vdd}
+ 250n {vdd} 250.2n {vdd/2} 270n {vdd/2} 270.2n 0 310n 0 310.2n {vdd/2} 330n {vdd/2}
+ 330.2n {vdd} 370n {vdd} 370.2n {vdd/2} 390n {vdd/2} 390.2n 0 430n 0 430.2n {vdd/2}
+ 450n {vdd/2} 450.2n {vdd} 490n {vdd} 490.2n {vdd/2} 510n {vdd/2} 510.2n {vdd}
+ 550n {vdd} 550.2n {vdd/2} 570n {vdd/2} 570.2n 0 610n 0 610.2n {vdd/2})
Rbp6 bp6_src bp6 500
Vbp5 bp5_src 0 pwl(0 {vdd/2} 150n {vdd/2} 150.2n 0 190n 0 190.2n {vdd/2} 210n {vdd/2} 210.2n {vdd}
+ 250n {vdd} 250.2n {vdd/2} 270n {vdd/2} 270.2n 0 310n 0 310.2n {vdd/2} 330n {vdd/2}
+ 330.2n {vdd} 370n {vdd} 370.2n {vdd/2} 390n {vdd/2} 390.2n 0 430n 0 430.2n {vdd/2}
+ 450n {vdd/2} 450.2n {vdd} 490n {vdd} 490.2n {vdd/2} 510n {vdd/2} 510.2n 0 550n 0
+ 550.2n {vdd/2} 570n {vdd/2} 570.2n {vdd} 610n {vdd} 610.2n {vdd/2} 630n {vdd/2}
+ 630.2n {vdd} 670n {vdd} 670.2n {vdd/2} 690n {vdd/2} 690.2n 0 730n 0 730.2n {vdd/2})
Rbp5 bp5_src bp5 500
Vbp4 bp4_src 0 pwl(0 {vdd/2} 750n {vdd/2} 750.2n {vdd} 790n {vdd} 790.2n {vdd/2} 810n {vdd/2} 810.2n 0
+ 850n 0 850.2n {vdd/2})
Rbp4 bp4_src bp4 500
Vbp3 bp3_src 0 pwl(0 {vdd/2} 870n {vdd/2} 870.2n {vdd} 910n {vdd} 910.2n {vdd/2} 930n {vdd/2} 930.2n 0
+ 970n 0 970.2n {vdd/2})
Rbp3 bp3_src bp3 500
Vbp2 bp2_src 0 pwl(0 {vdd/2} 990n {vdd/2} 990.2n {vdd} 1030n {vdd} 1030.2n {vdd/2} 1050n {vdd/2}
+ 1050.2n 0 1090n 0 1090.2n {vdd/2})
Rbp2 bp2_src bp2 500
Vbp1 bp1_src 0 pwl(0 {vdd/2} 1110n {vdd/2} 1110.2n {vdd} 1150n {vdd} 1150.2n {vdd/2} 1170n {vdd/2}
+ 1170.2n 0 1210n 0 1210.2n {vdd/2})
Rbp1 bp1_src bp1 500
Vbp0 bp0_src 0 pwl(0 {vdd/2} 1230n {vdd/2} 1230.2n {vdd} 1270n {vdd} 1270.2n {vdd/2} 1290n {vdd/2}
+ 1290.2n 0 1330n 0 1330.2n {vdd/2})
Rbp0 bp0_src bp0 500
Vbn9 bn9_src 0 pwl(0 {vdd/2} 150n {vdd/2} 150.2n 0 190n 0 190.2n {vdd/2} 210n {vdd/2} 210.2n {vdd}
+ 250n {vdd} 250.2n {vdd/2})
Rbn9 bn9_src bn9 500
Vbn8 bn8_src 0 pwl(0 {vdd/2} 150n {vdd/2} 150.2n {vdd} 190n {vdd} 190.2n {vdd/2} 210n {vdd/2} 210.2n 0
+ 250n 0 250.2n {vdd/2} 270n {vdd/2} 270.2n 0 310n 0 310.2n {vdd/2} 330n {vdd/2}
+ 330.2n {vdd} 370n {vdd} 370.2n {vdd/2})
Rbn8 bn8_src bn8 500
Vbn7 bn7_src 0 pwl(0 {vdd/2} 150n {vdd/2} 150.2n {vdd} 190n {vdd} 190.2n {vdd/2} 210n {vdd/2} 210.2n 0
+ 250n 0 250.2n {vdd/2} 270n {vdd/2} 270.2n {vdd} 310n {vdd} 310.2n {vdd/2} 330n {vdd/2}
+ 330.2n 0 370n 0 370.2n {vdd/2} 390n {vdd/2} 390.2n 0 430n 0 430.2n {vdd/2}
+ 450n {vdd/2} 450.2n {vdd} 490n {vdd} 490.2n {vdd/2})
Rbn7 bn7_src bn7 500
Vbn6 bn6_src 0 pwl(0 {vdd/2} 150n {vdd/2} 150.2n {vdd} 190n {vdd} 190.2n {vdd/2} 210n {vdd/2} 210.2n 0
+ 250n 0 250.2n {vdd/2} 270n {vdd/2} 270.2n {vdd} 310n {vdd} 310.2n {vdd/2} 330n {vdd/2}
+ 330.2n 0 370n 0 370.2n {vdd/2} 390n {vdd/2} 390.2n {vdd} 430n {vdd} 430.2n {vdd/2}
+ 450n {vdd/2} 450.2n 0 490n 0 490.2n {vdd/2} 510n {vdd/2} 510.2n 0 550n 0
+ 550.2n {vdd/2} 570n {vdd/2} 570.2n {vdd} 610n {vdd} 610.2n {vdd/2})
Rbn6 bn6_src bn6 500
Vbn5 bn5_src 0 pwl(0 {vdd/2} 150n {vdd/2} 150.2n {vdd} 190n {vdd} 190.2n {vdd/2} 210n {vdd/2} 210.2n 0
+ 250n 0 250.2n {vdd/2} 270n {vdd/2} 270.2n {vdd} 310n {vdd} 310.2n {vdd/2} 330n {vdd/2}
+ 330.2n 0 370n 0 370.2n {vdd/2} 390n {vdd/2} 390.2n {vdd} 430n {vdd} 430.2n {vdd/2}
+ 450n {vdd/2} 450.2n 0 490n 0 490.2n {vdd/2} 510n {vdd/2} 510.2n {vdd} 550n {vdd}
+ 550.2n {vdd/2} 570n {vdd/2} 570.2n 0 610n 0 610.2n {vdd/2} 630n {vdd/2} 630.2n 0
+ 670n 0 670.2n {vdd/2} 690n {vdd/2} 690.2n {vdd} 730n {vdd} 730.2n {vdd/2})
Rbn5 bn5_src bn5 500
Vbn4 bn4_src 0 pwl(0 {vdd/2} 750n {vdd/2} 750.2n 0 790n 0 790.2n {vdd/2} 810n {vdd/2} 810.2n {vdd}
+ 850n {vdd} 850.2n {vdd/2})
Rbn4 bn4_src bn4 500
Vbn3 bn3_src 0 pwl(0 {vdd/2} 870n {vdd/2} 870.2n 0 910n 0 910.2n {vdd/2} 930n {vdd/2} 930.2n {vdd}
+ 970n {vdd} 970.2n {vdd/2})
Rbn3 bn3_src bn3 500
Vbn2 bn2_src 0 pwl(0 {vdd/2} 990n {vdd/2} 990.2n 0 1030n 0 1030.2n {vdd/2} 1050n {vdd/2} 1050.2n {vdd}
+ 1090n {vdd} 1090.2n {vdd/2})
Rbn2 bn2_src bn2 500
Vbn1 bn1_src 0 pwl(0 {vdd/2} 1110n {vdd/2} 1110.2n 0 1150n 0 1150.2n {vdd/2} 1170n {vdd/2}
+ 1170.2n {vdd} 1210n {vdd} 1210.2n {vdd/2})
Rbn1 bn1_src bn1 500
Vbn0 bn0_src 0 pwl(0 {vdd/2} 1230n {vdd/2} 1230.2n 0 1270n 0 1270.2n {vdd/2} 1290n {vdd/2}
+ 1290.2n {vdd} 1330n {vdd} 1330.2n {vdd/2})
Rbn0 bn0_src bn0 500

.control
set num_threads=1
option klu
save v(topp) v(topn)
tran 1n 1.4u
let vd = v(topp) - v(topn)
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
rusage all
.endc
.end
