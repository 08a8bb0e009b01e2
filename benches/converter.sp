* Whole converter with its logic, shared by the cal, convert and ripple benches. The
* including deck adds the inputs, CAL_REQ, NMC_LOAD and NMC_IN, and Vripple.

.include $ROOT/benches/harness.sp
.include $ROOT/benches/sar.sp
.include $ROOT/analog/crucal_adc.spice
.include $ROOT/analog/crucal_wires.spice
.include $ROOT/benches/decide.sp

* CONVERTER
XADC vinp vinn vcm vdda vssa vddd vssd smp rst_top cal_en pump cmp_clk
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp_p cmp_n crucal_adc

* DECISION WINDOWS
Xdecide decide decide_frame

* RESET
Vrst rst_src 0 pwl(0 0 100n 0 100.2n {vddd})
Rrst rst_src rst_n 50
