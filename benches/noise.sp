crucal_comp input-referred noise at the preamplifier integration point
* This is an estimate from .noise, because ngspice has no periodic noise analysis and devices are silent in transient.
* The clock is held high and both preamplifier outputs are pinned at their trigger voltage, so the pair carries
* its mid-integration current. The short-circuit output noise current, referred to the input through the pair's
* transconductance, is integrated from 1 MHz up to the integration window's noise bandwidth 1/(2 tint).
* Reset kT/C noise and latch noise are divided by the preamplifier gain (about 13) and are left out.

* INTEGRATION POINT
* tint and vtrig come from transient runs at tt: first fall of the outputs to latch wake-up, and the output level then
.param tint = 1.45n
.param vtrig = {vdd - 0.78}
.param vcm = {vdd/2}

* SUPPLY AND CLOCK
vdda vdda 0 {vdd}
vclk clk 0 {vdd}
vtint ptint 0 {tint}   ; carries tint into the control block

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
vholdp holdp 0 {vtrig}
vholdn holdn 0 {vtrig}
hp np 0 vsensep 1
hn nn 0 vsensen 1

.control
set num_threads=1
set sqrnoise
op
let ip_ua = -i(vsensep) * 1e6
echo "pair current per side (uA): $&ip_ua"
let fnoise = 1 / (2 * v(ptint))
noise v(np, nn) vinp lin 400 1e6 $&fnoise
setplot noise2
let vn_uv = sqrt(inoise_total) * 1e6
echo "vn_uv = $&vn_uv"
.endc

.end
