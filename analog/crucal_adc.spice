.subckt crucal_adc VINP VINN VCM VDDA VSSA VDDD VSSD SMP RST_TOP CAL_EN PUMP CMP_CLK
+ UP9 UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 CMP_P CMP_N

XSAMPLE VINP VINN BP9 BP8 BP7 BP6 BP5 BN9 BN8 BN7 BN6 BN5 TOPP TOPN VCM SMP RST_TOP
+ VDDA VSSA VDDD VSSD crucal_sample

* The dummy units sit on VCM for good.
XARRAY TOPP TOPN LTP LTN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 VCM
+ BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VCM VSSA crucal_carray

XDACSW BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ LTP LTN UP9 UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ SMP RST_TOP VCM VDDA VSSA VDDD VSSD crucal_dacsw

XCOMP TOPP TOPN CMP_CLK CMP_P CMP_N VDDA VSSA crucal_comp

XPUMP TOPP TOPN PUMP CAL_EN VDDA VSSA crucal_pump

XWIRES TOPP TOPN LTP LTN BP9 BP8 BP7 BP6 BP5 BN9 BN8 BN7 BN6 BN5 VSSA crucal_wires
.ends crucal_adc
