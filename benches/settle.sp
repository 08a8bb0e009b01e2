Crucal settle bench: sampled charge at the RST_TOP edge after large input steps
* Ten conversions at -FS, +FS, -FS, 0, +FS, 0, -FS, +FS/2, +FS, -FS/2 (FS = VDDA differential).
* Each conversion leaves every plate on one rail (all UP or all DN) until cycle 15,
* as the opposite code would, and the next input is applied in cycle 15.
* The error is the charge that the MSB plates hold against the top plates, as an
* input voltage, less the source voltage; the largest of nine samples is printed.

.include $ROOT/benches/harness.sp
.include $ROOT/analog/crucal_adc.spice
.include $ROOT/analog/crucal_wires.spice
Vripple vddd_rip 0 0

* CORE
XADC vinp vinn vcm vdda vssa vddd vssd smp rst_top cal_en pump cmp_clk
+ up up up up up up up up up up dn dn dn dn dn dn dn dn dn dn cmp_p cmp_n crucal_adc
XLP cmp_p vssd vssd vddd vddd cmp_p_load sky130_fd_sc_hd__inv_1
XLN cmp_n vssd vssd vddd vddd cmp_n_load sky130_fd_sc_hd__inv_1

* INPUTS
Vinp vinp_src 0 pwl(0 {vdd*(1+(-1))/2} 480n {vdd*(1+(-1))/2} 481n {vdd*(1+(1))/2} 980n {vdd*(1+(1))/2} 981n {vdd*(1+(-1))/2} 1480n {vdd*(1+(-1))/2} 1481n {vdd*(1+(0))/2} 1980n {vdd*(1+(0))/2} 1981n {vdd*(1+(1))/2} 2480n {vdd*(1+(1))/2} 2481n {vdd*(1+(0))/2} 2980n {vdd*(1+(0))/2} 2981n {vdd*(1+(-1))/2} 3480n {vdd*(1+(-1))/2} 3481n {vdd*(1+(0.5))/2} 3980n {vdd*(1+(0.5))/2} 3981n {vdd*(1+(1))/2} 4480n {vdd*(1+(1))/2} 4481n {vdd*(1+(-0.5))/2})
Vinn vinn_src 0 pwl(0 {vdd*(1-(-1))/2} 480n {vdd*(1-(-1))/2} 481n {vdd*(1-(1))/2} 980n {vdd*(1-(1))/2} 981n {vdd*(1-(-1))/2} 1480n {vdd*(1-(-1))/2} 1481n {vdd*(1-(0))/2} 1980n {vdd*(1-(0))/2} 1981n {vdd*(1-(1))/2} 2480n {vdd*(1-(1))/2} 2481n {vdd*(1-(0))/2} 2980n {vdd*(1-(0))/2} 2981n {vdd*(1-(-1))/2} 3480n {vdd*(1-(-1))/2} 3481n {vdd*(1-(0.5))/2} 3980n {vdd*(1-(0.5))/2} 3981n {vdd*(1-(1))/2} 4480n {vdd*(1-(1))/2} 4481n {vdd*(1-(-0.5))/2})

* CONTROL
* Logic levels with 200 ps edges through 50 ohm, on the 16-cycle frame of 500 ns.
Vsmp smp_src 0 pwl(0 0 0n 0 0.200n {vddd} 125n {vddd} 125.200n 0 500n 0 500.200n {vddd} 625n {vddd} 625.200n 0 1000n 0 1000.200n {vddd} 1125n {vddd} 1125.200n 0 1500n 0 1500.200n {vddd} 1625n {vddd} 1625.200n 0 2000n 0 2000.200n {vddd} 2125n {vddd} 2125.200n 0 2500n 0 2500.200n {vddd} 2625n {vddd} 2625.200n 0 3000n 0 3000.200n {vddd} 3125n {vddd} 3125.200n 0 3500n 0 3500.200n {vddd} 3625n {vddd} 3625.200n 0 4000n 0 4000.200n {vddd} 4125n {vddd} 4125.200n 0 4500n 0 4500.200n {vddd} 4625n {vddd} 4625.200n 0)
Rsmp smp_src smp 50
Vrst rst_src 0 pwl(0 {vddd} 109.375n {vddd} 109.575n 0 468.75n 0 468.950n {vddd} 609.375n {vddd} 609.575n 0 968.75n 0 968.950n {vddd} 1109.375n {vddd} 1109.575n 0 1468.75n 0 1468.950n {vddd} 1609.375n {vddd} 1609.575n 0 1968.75n 0 1968.950n {vddd} 2109.375n {vddd} 2109.575n 0 2468.75n 0 2468.950n {vddd} 2609.375n {vddd} 2609.575n 0 2968.75n 0 2968.950n {vddd} 3109.375n {vddd} 3109.575n 0 3468.75n 0 3468.950n {vddd} 3609.375n {vddd} 3609.575n 0 3968.75n 0 3968.950n {vddd} 4109.375n {vddd} 4109.575n 0 4468.75n 0 4468.950n {vddd} 4609.375n {vddd} 4609.575n 0)
Rrst rst_src rst_top 50
Vup up_src 0 pwl(0 0 656.25n 0 656.450n {vddd} 968.75n {vddd} 968.950n 0 1656.25n 0 1656.450n {vddd} 1968.75n {vddd} 1968.950n 0 2156.25n 0 2156.450n {vddd} 2468.75n {vddd} 2468.950n 0 2656.25n 0 2656.450n {vddd} 2968.75n {vddd} 2968.950n 0 3656.25n 0 3656.450n {vddd} 3968.75n {vddd} 3968.950n 0 4156.25n 0 4156.450n {vddd} 4468.75n {vddd} 4468.950n 0)
Rup up_src up 50
Vdn dn_src 0 pwl(0 0 156.25n 0 156.450n {vddd} 468.75n {vddd} 468.950n 0 1156.25n 0 1156.450n {vddd} 1468.75n {vddd} 1468.950n 0 3156.25n 0 3156.450n {vddd} 3468.75n {vddd} 3468.950n 0 4656.25n 0 4656.450n {vddd} 4968.75n {vddd} 4968.950n 0)
Rdn dn_src dn 50
Vcal cal_en 0 0
Vpump pump 0 0
Vcmp cmp_clk 0 0

.control
set num_threads=1
option klu
save vdda_src vinp_src vinn_src v(xadc.topp) v(xadc.topn) v(xadc.bp9) v(xadc.bp8) v(xadc.bp7) v(xadc.bp6) v(xadc.bp5)
+ v(xadc.bn9) v(xadc.bn8) v(xadc.bn7) v(xadc.bn6) v(xadc.bn5)
* Quiet stretches may take 10 ns steps; every edge sets its own breakpoints.
tran 1n 4.8u 0 10n
let held = (16*(v(xadc.bp9)-v(xadc.bn9)) + 8*(v(xadc.bp8)-v(xadc.bn8)) + 4*(v(xadc.bp7)-v(xadc.bn7))
+ + 2*(v(xadc.bp6)-v(xadc.bn6)) + (v(xadc.bp5)-v(xadc.bn5)))/31 - (v(xadc.topp)-v(xadc.topn))
let error = held - (v(vinp_src) - v(vinn_src))
let lsb = v(vdda_src)[0]/992
let worst = 0
let n = 1
while n < 10
  let t_sample = n*500e-9 + 109.375e-9
  meas tran e_sample find error at=$&t_sample
  let e_lsb = abs(e_sample)/lsb
  if e_lsb > worst
    let worst = e_lsb
  end
  let n = n + 1
end
echo "err_lsb = $&worst"
.endc
.end
