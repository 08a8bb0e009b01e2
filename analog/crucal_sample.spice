.subckt crucal_sample VINP VINN BP9 BP8 BP7 BP6 BP5 BN9 BN8 BN7 BN6 BN5 TOPP TOPN VCM SMP RST_TOP
+ VDDA VSSA VDDD VSSD

* DRIVERS
* SMPD carries about 0.3 pF of NMOS gate and SMPB about 0.9 pF of PMOS gate, so each
* gets its own large inverter; the skew between them falls after the top plates open.
* SMPB switches on VDDA. While converting, the 16 Cu pair's low-Vt PMOS leaks up to
* 0.8 uA at ff and 85 C from a plate held at VDDA, because its gate sits at the plate's
* own level. On VDDD the driver ripple modulated that leak and moved the plate.
* The two output stages have the fingers of the kit's inv_8 and inv_16 (1 um high-Vt
* PMOS and 0.65 um NMOS each), drawn as one device a side with m: 44 fewer devices in
* every whole-converter run, and each finger now has its drain and source junctions.
XSA SMP VSSD VSSD VDDD VDDD SMPA sky130_fd_sc_hd__inv_2
XSDP SMPD SMPA VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XSDN SMPD SMPA VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=8
XSC SMPA VSSA VSSA VDDA VDDA SMPC sky130_fd_sc_hd__inv_2
XSBP SMPB SMPC VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XSBN SMPB SMPC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=16
XRB RST_TOP VSSD VSSD VDDD VDDD RSTB sky130_fd_sc_hd__inv_1
XRD RSTB VSSD VSSD VDDD VDDD RSTD sky130_fd_sc_hd__inv_1

* INPUT GATES
* Only the MSB plates sample, so neither LSB top node leaves the rails at full scale.
* Low-Vt devices keep the gate on at mid-rail at ss. The NMOS carries mid-rail, so it
* is 3 um a unit, in 4 um fingers: at ss, 1.62 V and -40 C the first cut's 0.25 um a
* unit reached 2.8 kohm at mid-rail and -54.5 dB THD.
* The PMOS is 3.5 um a unit at L 0.5. While converting, a plate held at VDDA leaves it
* at zero gate-source voltage, and at L 0.35 it leaked up to 6 uA on the 16 Cu pair at
* ff and 85 C through drain-induced barrier lowering. That leak follows the input, and
* it moved the top plates by 2.1 LSB11 between mid-scale and 0.9 of full scale. At
* L 0.5 the leak is 14 times lower per um, and 1.75 times the width keeps the
* on-resistance at ss and 0.65 VDDA. A standard-Vt PMOS hardly conducts there.
XIP9N VINP SMPD BP9 VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12
XIP9P VINP SMPB BP9 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=14 ; 3.5 um a unit, L 0.5 against the off leak at ff
XIP8N VINP SMPD BP8 VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6
XIP8P VINP SMPB BP8 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=7 ; 3.5 um a unit, L 0.5 against the off leak at ff
XIP7N VINP SMPD BP7 VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
XIP7P VINP SMPB BP7 VDDA sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=4 ; 3.5 um a unit, L 0.5 against the off leak at ff
XIP6N VINP SMPD BP6 VSSA sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
XIP6P VINP SMPB BP6 VDDA sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=2 ; 3.5 um a unit, L 0.5 against the off leak at ff
XIP5N VINP SMPD BP5 VSSA sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XIP5P VINP SMPB BP5 VDDA sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; 3.5 um a unit, L 0.5 against the off leak at ff
XIN9N VINN SMPD BN9 VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12
XIN9P VINN SMPB BN9 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=14 ; as XIP9P
XIN8N VINN SMPD BN8 VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6
XIN8P VINN SMPB BN8 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=7 ; as XIP8P
XIN7N VINN SMPD BN7 VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
XIN7P VINN SMPB BN7 VDDA sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=4 ; as XIP7P
XIN6N VINN SMPD BN6 VSSA sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
XIN6P VINN SMPB BN6 VDDA sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=2 ; as XIP6P
XIN5N VINN SMPD BN5 VSSA sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XIN5P VINN SMPB BN5 VDDA sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; as XIP5P

* TOP-PLATE RESET
* Equal gates on both plates, so their charge lands as common mode. The input step
* kicks each plate by up to 0.7 V through the MSB caps, and the reset must bring it
* back to VCM within 0.1 mV before the RST_TOP edge. At ss, -40 C and mid-rail only
* the low-Vt NMOS conducts, so it is 8 um; its on-resistance also carries the tracking
* current and showed in the track bench's THD. The PMOS is standard-Vt: after a
* full-scale sample a top plate sits within 0.1 V of VDDA, where a low-Vt PMOS with its
* gate at VDDD leaked 80 nA at ff and 85 C.
XTPN TOPP RSTD VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XTPP TOPP RSTB VCM VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNN TOPN RSTD VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XTNP TOPN RSTB VCM VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends crucal_sample
