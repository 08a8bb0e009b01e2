Crucal kick bench: the comparator's kickback as the DAC's switches hand it back
* When CMP_CLK rises, the preamplifier's tail and outputs fall and pull both top plates
* down by a few millivolts through the input pair's gate capacitance. A pair on UP holds
* its P plate on VDDA through its PMOS and its N plate on VSSA through its NMOS, and DN
* the reverse, so the two plates answer that common kick differently for the first
* nanosecond: part of it reaches the comparator as a difference while it integrates,
* with a sign and size set by the pairs that are off VCM.
* Each pattern is set with RST_TOP high, so every top plate is released on VCM and the
* comparator fires on a zero residue. The pairs go UP one at a time from 9 down to 0,
* so pattern j adds pair 10 - j, then all go DN together; every plate on VCM opens and
* closes the list. The kick of a pattern is the top-plate difference averaged from the
* CMP_CLK edge to the latch's decision, less the difference 1 ns before the edge (at the
* edge itself the kick has begun in some patterns).
* benches/coremodel.py turns the steps between patterns into each pair's kick.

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

* INPUTS AT MID-SCALE
Vinp vinp_src 0 {vdd/2}
Vinn vinn_src 0 {vdd/2}

* CONTROL
* Logic levels with 200 ps edges through 50 ohm, as from the logic's output cells.
* Pattern j (0 to 12) starts at 100 + 93.75 j ns: RST_TOP is high for its first 62.5 ns,
* the pairs change 2 ns into it, and CMP_CLK is high from 78.125 ns for half a cycle.
Vrst rst_src 0 pulse({vddd} 0 162.5n 200p 200p 31.05n 93.75n)
Rrst rst_src rst_top 50
Vcmp cmp_src 0 pulse(0 {vddd} 178.125n 200p 200p 15.425n 93.75n 13)
Rcmp cmp_src cmp_clk 50
Xdecide decide decide_edge start=178.125n
Vsmp smp 0 0
Vcal cal_en 0 0
Vpump pump 0 0
* Pair k goes UP in pattern 10 - k and stays there to the end of pattern 10.
Vup9 up9_src 0 pwl(0 0 195.75n 0 195.95n {vddd} 1133.25n {vddd} 1133.45n 0)
Rup9 up9_src up9 50
Vup8 up8_src 0 pwl(0 0 289.5n 0 289.7n {vddd} 1133.25n {vddd} 1133.45n 0)
Rup8 up8_src up8 50
Vup7 up7_src 0 pwl(0 0 383.25n 0 383.45n {vddd} 1133.25n {vddd} 1133.45n 0)
Rup7 up7_src up7 50
Vup6 up6_src 0 pwl(0 0 477n 0 477.2n {vddd} 1133.25n {vddd} 1133.45n 0)
Rup6 up6_src up6 50
Vup5 up5_src 0 pwl(0 0 570.75n 0 570.95n {vddd} 1133.25n {vddd} 1133.45n 0)
Rup5 up5_src up5 50
Vup4 up4_src 0 pwl(0 0 664.5n 0 664.7n {vddd} 1133.25n {vddd} 1133.45n 0)
Rup4 up4_src up4 50
Vup3 up3_src 0 pwl(0 0 758.25n 0 758.45n {vddd} 1133.25n {vddd} 1133.45n 0)
Rup3 up3_src up3 50
Vup2 up2_src 0 pwl(0 0 852n 0 852.2n {vddd} 1133.25n {vddd} 1133.45n 0)
Rup2 up2_src up2 50
Vup1 up1_src 0 pwl(0 0 945.75n 0 945.95n {vddd} 1133.25n {vddd} 1133.45n 0)
Rup1 up1_src up1 50
Vup0 up0_src 0 pwl(0 0 1039.5n 0 1039.7n {vddd} 1133.25n {vddd} 1133.45n 0)
Rup0 up0_src up0 50
* Every pair goes DN in pattern 11; pattern 12 has every plate on VCM again.
Vdn dn_src 0 pwl(0 0 1133.25n 0 1133.45n {vddd} 1227n {vddd} 1227.2n 0)
Rdn9 dn_src dn9 50
Rdn8 dn_src dn8 50
Rdn7 dn_src dn7 50
Rdn6 dn_src dn6 50
Rdn5 dn_src dn5 50
Rdn4 dn_src dn4 50
Rdn3 dn_src dn3 50
Rdn2 dn_src dn2 50
Rdn1 dn_src dn1 50
Rdn0 dn_src dn0 50

* LATCH OUTPUTS APART
Bgap latch_gap 0 V=abs(v(xadc.xcomp.lat_p) - v(xadc.xcomp.lat_n))

.control
set num_threads=1
option klu
save v(xadc.topp) v(xadc.topn) v(cmp_clk) v(latch_gap) v(vddd_src)
tran 1n 1.32u
let vd = v(xadc.topp) - v(xadc.topn)
let half = v(vddd_src)[0] / 2
let j = 0
while j < 13
  let t_open = 100e-9 + 93.75e-9 * j + 78e-9
  meas tran t_edge when v(cmp_clk)=$&half rise=1 td=$&t_open
  meas tran t_decided when v(latch_gap)=$&half rise=1 td=$&t_edge
  let t_before = t_edge - 1e-9
  meas tran v_before find vd at=$&t_before
  meas tran v_mean avg vd from=$&t_edge to=$&t_decided
  let kick_mv = (v_mean - v_before) * 1e3
  let decide_ns = (t_decided - t_edge) * 1e9
  echo "kick_mv$&j = $&kick_mv"
  echo "decide_ns$&j = $&decide_ns"
  let j = j + 1
end
.endc
.end
