crucal_comp input-referred noise at the preamplifier integration point
* This is an estimate from .noise, because ngspice has no periodic noise analysis and devices are silent in transient.
* The clock is held high and both preamplifier outputs are pinned at their trigger voltage, so the pair carries
* its mid-integration current. The short-circuit output noise current, referred to the input through the pair's
* transconductance, is integrated from 1 MHz up to the integration window's noise bandwidth 1/(2 tint).
* Reset kT/C noise and latch noise are divided by the preamplifier gain (about 13) and are left out.

* INTEGRATION POINT
* tint and vtrig are found at the corner that runs, from a transient decision of a second comparator:
* tint runs from the first fall of the preamplifier outputs (50 mV) to the latch's wake-up (a
* latch node at a tenth of the supply), and vtrig is the mean preamplifier output then. The preamplifier integrates about twice
* as fast at ff as at ss, so a point taken from one corner misstates the noise bandwidth at another.
.param vcm = {vdd/2}

* SUPPLY AND CLOCK
vdda vdda 0 {vdd}
vclk clk 0 {vdd}

* INPUTS THROUGH TOP-PLATE IMPEDANCE
vinp srcp 0 dc {vcm} ac 1
vinn srcn 0 dc {vcm}
rsp srcp inp 500
rsn srcn inn 500
cdp inp 0 720f
cdn inn 0 720f

xdut inp inn clk outp outn vdda 0 crucal_comp
xlp outp 0 0 vdda vdda loadp sky130_fd_sc_hd__inv_1
xln outn 0 0 vdda vdda loadn sky130_fd_sc_hd__inv_1

* OUTPUT HOLD AND CURRENT SENSE
* The hold sources pin the outputs at vtrig, and hp/hn turn their currents into noiseless voltages (1 V per A).
vsensep xdut.pre_p holdp 0
vsensen xdut.pre_n holdn 0
vholdp holdp 0 {vdd - 0.78}
vholdn holdn 0 {vdd - 0.78}
hp np 0 vsensep 1
hn nn 0 vsensen 1

* TRANSIENT DECISION
* The same comparator on the same load decides a 1 mV input once, with a 200 ps clock edge at 10 ns.
vtclk tclk 0 pulse(0 {vdd} 10n 200p 200p 15n 31.25n)
vtinp tsrcp 0 {vcm + 0.5m}
vtinn tsrcn 0 {vcm - 0.5m}
rtsp tsrcp tinp 500
rtsn tsrcn tinn 500
ctdp tinp 0 720f
ctdn tinn 0 720f
xtr tinp tinn tclk toutp toutn vdda 0 crucal_comp
xtlp toutp 0 0 vdda vdda tloadp sky130_fd_sc_hd__inv_1
xtln toutn 0 0 vdda vdda tloadn sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set sqrnoise
save v(vdda) v(tclk) v(xtr.pre_p) v(xtr.pre_n) v(xtr.lat_p) v(xtr.lat_n)
tran 5p 16n 9n 5p
let latch = max(v(xtr.lat_p), v(xtr.lat_n))
let pre_mean = (v(xtr.pre_p) + v(xtr.pre_n)) / 2
let start_level = v(vdda)[0] - 0.05
meas tran t_start when pre_mean=$&start_level fall=1
let wake_level = 0.1 * v(vdda)[0]
meas tran t_wake when latch=$&wake_level rise=1
meas tran vtrig find pre_mean at=$&t_wake
let tint = t_wake - t_start
let tint_ns = tint * 1e9
echo "tint_ns = $&tint_ns"
echo "vtrig_v = $&vtrig"
set tint_value = "$&tint"
alter vholdp dc = $&vtrig
alter vholdn dc = $&vtrig
save all

op
let ip_ua = -i(vsensep) * 1e6
echo "pair current per side (uA): $&ip_ua"
let fnoise = 1 / (2 * $tint_value)
noise v(np, nn) vinp lin 400 1e6 $&fnoise
setplot noise2
let vn_uv = sqrt(inoise_total) * 1e6
echo "vn_uv = $&vn_uv"
.endc

.end
