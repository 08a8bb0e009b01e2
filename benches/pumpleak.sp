Crucal pump off-state leakage into each top plate
* The pump idles with CAL_EN and PUMP low and both plate pins held at VCM through
* 0 V sources, so that its leakage into each plate is read as a current.

.include $ROOT/benches/harness.sp
Vripple vddd_rip 0 0

* PUMP, OFF
XPOFF leak_p leak_n vssd vssd vdda vssa crucal_pump
Vleak_p leak_p vcm_held 0
Vleak_n leak_n vcm_held 0
Vcm_held vcm_held 0 {vdd/2}

.control
set num_threads=1
save i(vleak_p) i(vleak_n)
tran 1n 2u
meas tran i_leak_n avg i(vleak_n) from=1.5u to=2u
meas tran i_leak_p avg i(vleak_p) from=1.5u to=2u
let leak_na = max(abs(i_leak_n), abs(i_leak_p)) * 1e9
echo "off_leak_na = $&leak_na"
.endc
.end
