Crucal DAC settling bench: every step of a conversion against its settled value
* A -98 % full-scale input is sampled as in a conversion, and code 0 is replayed: the
* bottom plates go to VCM and then every pair steps DN, the 16 Cu MSB pair first and
* the 1 Cu LSB pair last. Each step starts on a rising clock edge, as from the logic,
* and is followed by 100 ns with nothing switching. The top-plate difference at the
* instant where CMP_CLK would rise is compared with its value 100 ns later. CMP_CLK
* stays low, so the comparator's kickback stays out.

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
Vinp vinp_src 0 {vdd*(1-0.98)/2}
Vinn vinn_src 0 {vdd*(1+0.98)/2}

* CONTROL
* Logic levels with 200 ps edges through 50 ohm. Cycles 0 to 3 track, RST_TOP falls
* at 3.5 cycles, SMP at 4 cycles (125 ns). Step k of the DN pairs comes at
* 125 + 125 k ns, four clock cycles after the one before.
Vsmp smp_src 0 pwl(0 {vddd} 125n {vddd} 125.2n 0)
Rsmp smp_src smp 50
Vrst rst_src 0 pwl(0 {vddd} 109.375n {vddd} 109.575n 0)
Rrst rst_src rst_top 50
Vcal cal_en 0 0
Vpump pump 0 0
Vcmp cmp_clk 0 0
Vdn9 dn9_src 0 pwl(0 0 250n 0 250.2n {vddd})
Rdn9 dn9_src dn9 50
Vdn8 dn8_src 0 pwl(0 0 375n 0 375.2n {vddd})
Rdn8 dn8_src dn8 50
Vdn7 dn7_src 0 pwl(0 0 500n 0 500.2n {vddd})
Rdn7 dn7_src dn7 50
Vdn6 dn6_src 0 pwl(0 0 625n 0 625.2n {vddd})
Rdn6 dn6_src dn6 50
Vdn5 dn5_src 0 pwl(0 0 750n 0 750.2n {vddd})
Rdn5 dn5_src dn5 50
Vdn4 dn4_src 0 pwl(0 0 875n 0 875.2n {vddd})
Rdn4 dn4_src dn4 50
Vdn3 dn3_src 0 pwl(0 0 1000n 0 1000.2n {vddd})
Rdn3 dn3_src dn3 50
Vdn2 dn2_src 0 pwl(0 0 1125n 0 1125.2n {vddd})
Rdn2 dn2_src dn2 50
Vdn1 dn1_src 0 pwl(0 0 1250n 0 1250.2n {vddd})
Rdn1 dn1_src dn1 50
Vdn0 dn0_src 0 pwl(0 0 1375n 0 1375.2n {vddd})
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
Vup0 up0 0 0

.control
set num_threads=1
option klu
save v(xadc.topp) v(xadc.topn)
tran 1n 1.495u
let vd = v(xadc.topp) - v(xadc.topn)

* SETTLED LEVELS
* Step 0 puts the bottom plates on VCM, step 1 sets the 16 Cu MSB pair, and so on.
let steps = 11
let early = vector(steps)
let late = vector(steps)
let k = 0
while k < steps
  let t_early = 125e-9 * (k + 1) + 15.625e-9
  let t_late = t_early + 100e-9
  meas tran v_early find vd at=$&t_early
  meas tran v_late find vd at=$&t_late
  let early[k] = v_early
  let late[k] = v_late
  let k = k + 1
end

* LSB11
* The settled step of the 1 Cu MSB pair (step 5) over 32
let lsb = abs(late[5] - late[4]) / 32
let lsb_mv = lsb * 1e3
echo "lsb11_mv = $&lsb_mv"

* WORST STEP
let err = abs(early - late) / lsb
let worst = 0
let worst_step = 0
let k = 0
while k < steps
  if err[k] > worst
    let worst = err[k]
    let worst_step = k
  end
  let k = k + 1
end
print err
echo "err_lsb = $&worst"
echo "worst_step = $&worst_step"
rusage all
.endc
.end
