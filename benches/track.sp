Crucal track bench: distortion of the held input while the MSB plates track a sine
* SMP and RST_TOP stay high, every DAC switch stays off, and a sine of 31/64 of the
* sample rate at 98 % of full scale drives both inputs through their 500 ohm sources.
* The held input is taken as in the settle bench and written out over the last two
* whole periods; benches/thd.py gives its THD.

.include $ROOT/benches/harness.sp
.include $ROOT/analog/crucal_adc.spice
.include $ROOT/analog/crucal_wires.spice
Vripple vddd_rip 0 0

.param fin=968.75k
.param amplitude={0.98*vdd/2}

* CORE
XADC vinp vinn vcm vdda vssa vddd vssd smp rst_top cal_en pump cmp_clk
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp_p cmp_n crucal_adc
XLP cmp_p vssd vssd vddd vddd cmp_p_load sky130_fd_sc_hd__inv_1
XLN cmp_n vssd vssd vddd vddd cmp_n_load sky130_fd_sc_hd__inv_1

* INPUTS
Vinp vinp_src 0 sin({vdd/2} {amplitude} {fin})
Vinn vinn_src 0 sin({vdd/2} {-amplitude} {fin})

* CONTROL
Vsmp smp_src 0 {vddd}
Rsmp smp_src smp 50
Vrst rst_src 0 {vddd}
Rrst rst_src rst_top 50
Vcal cal_en 0 0
Vpump pump 0 0
Vcmp cmp_clk 0 0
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
Vdn9 dn9 0 0
Vdn8 dn8 0 0
Vdn7 dn7 0 0
Vdn6 dn6 0 0
Vdn5 dn5 0 0
Vdn4 dn4 0 0
Vdn3 dn3 0 0
Vdn2 dn2 0 0
Vdn1 dn1 0 0
Vdn0 dn0 0 0

.control
set num_threads=1
option klu
save v(xadc.topp) v(xadc.topn) v(xadc.bp9) v(xadc.bp8) v(xadc.bp7) v(xadc.bp6) v(xadc.bp5)
+ v(xadc.bn9) v(xadc.bn8) v(xadc.bn7) v(xadc.bn6) v(xadc.bn5)

* The first 100 ns let the plates and supplies settle. The time step is capped at 1 ns
* so that interpolating the record adds far less than the harmonics.
let sine = @vinp[sin]
let fin = sine[2]
let periods = 2
let t_stop = 100e-9 + periods/fin
tran 1n $&t_stop 90n 1n
let held = (16*(v(xadc.bp9)-v(xadc.bn9)) + 8*(v(xadc.bp8)-v(xadc.bn8)) + 4*(v(xadc.bp7)-v(xadc.bn7))
+ + 2*(v(xadc.bp6)-v(xadc.bn6)) + (v(xadc.bp5)-v(xadc.bn5)))/31 - (v(xadc.topp)-v(xadc.topn))
wrdata held.txt held
echo "fin_hz = $&fin"
echo "periods = $&periods"
rusage all
.endc
.end
