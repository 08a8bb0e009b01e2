.subckt crucal_sample VINP VINN BP9 BP8 BP7 BP6 BP5 BN9 BN8 BN7 BN6 BN5 TOPP TOPN VCM SMP RST_TOP
+ VDDA VSSA VDDD VSSD

* DRIVERS
XSB SMP VSSD VSSD VDDD VDDD SMPB sky130_fd_sc_hd__inv_2
XSD SMPB VSSD VSSD VDDD VDDD SMPD sky130_fd_sc_hd__inv_2
XRB RST_TOP VSSD VSSD VDDD VDDD RSTB sky130_fd_sc_hd__inv_1
XRD RSTB VSSD VSSD VDDD VDDD RSTD sky130_fd_sc_hd__inv_1

* INPUT GATES
* Only the MSB plates sample, so neither LSB top node leaves the rails at full scale.
* Low-Vt devices keep the gate on at mid-rail at ss; widths follow the plate weights.
XIP9N VINP SMPD BP9 VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIP9P VINP SMPB BP9 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIP8N VINP SMPD BP8 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP8P VINP SMPB BP8 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIP7N VINP SMPD BP7 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP7P VINP SMPB BP7 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP6N VINP SMPD BP6 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XIP6P VINP SMPB BP6 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP5N VINP SMPD BP5 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP5P VINP SMPB BP5 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
XIN9N VINN SMPD BN9 VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN9P VINN SMPB BN9 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIN8N VINN SMPD BN8 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN8P VINN SMPB BN8 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN7N VINN SMPD BN7 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN7P VINN SMPB BN7 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN6N VINN SMPD BN6 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XIN6P VINN SMPB BN6 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN5N VINN SMPD BN5 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN5P VINN SMPB BN5 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58

* TOP-PLATE RESET
* Equal gates on both plates, so their charge lands as common mode. The input step
* kicks each plate by up to 0.7 V through the MSB caps, and the reset must bring it
* back to VCM within 0.1 mV before the RST_TOP edge; at ss, -40 C and mid-rail a 1 um
* gate left 1.3 mV, so these are 4 um.
XTPN TOPP RSTD VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTPP TOPP RSTB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNN TOPN RSTD VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNP TOPN RSTB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends crucal_sample
