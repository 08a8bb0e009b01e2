* One cap pair: P plate and N plate with their rail and VCM switches.
* HOLD keeps the VCM gate open while the MSB plates track the input.
.subckt crucal_dacsw_slice BP BN UP DN HOLD VCM VDDA VSSA VDDD VSSD wr=1 lr=0.15 wn=0.5 wcn=3 wcp=1

* DRIVERS
XUPB UP VSSD VSSD VDDD VDDD UPB sky130_fd_sc_hd__inv_1
XUPD UPB VSSD VSSD VDDD VDDD UPD sky130_fd_sc_hd__inv_1
XDNB DN VSSD VSSD VDDD VDDD DNB sky130_fd_sc_hd__inv_1
XDND DNB VSSD VSSD VDDD VDDD DND sky130_fd_sc_hd__inv_1
XEN UP DN HOLD VSSD VSSD VDDD VDDD EN sky130_fd_sc_hd__nor3_1
XENB EN VSSD VSSD VDDD VDDD ENB sky130_fd_sc_hd__inv_1

* P PLATE
XPR BP UPB VDDA VDDA sky130_fd_pr__pfet_01v8 w={wr} l={lr} ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
XPG BP DND VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPCN BP EN VCM VSSA sky130_fd_pr__nfet_01v8_lvt w={wcn} l=0.15 ad={0.29*wcn} as={0.29*wcn} pd={2*wcn+0.58} ps={2*wcn+0.58}
XPCP BP ENB VCM VDDA sky130_fd_pr__pfet_01v8 w={wcp} l=0.15 ad={0.29*wcp} as={0.29*wcp} pd={2*wcp+0.58} ps={2*wcp+0.58}

* N PLATE
XNR BN DNB VDDA VDDA sky130_fd_pr__pfet_01v8 w={wr} l={lr} ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58}
XNG BN UPD VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNCN BN EN VCM VSSA sky130_fd_pr__nfet_01v8_lvt w={wcn} l=0.15 ad={0.29*wcn} as={0.29*wcn} pd={2*wcn+0.58} ps={2*wcn+0.58}
XNCP BN ENB VCM VDDA sky130_fd_pr__pfet_01v8 w={wcp} l=0.15 ad={0.29*wcp} as={0.29*wcp} pd={2*wcp+0.58} ps={2*wcp+0.58}
.ends crucal_dacsw_slice

.subckt crucal_dacsw BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ LTP LTN UP9 UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ SMP RST_TOP VCM VDDA VSSA VDDD VSSD

* MSB SLICES
* A 16 Cu plate is about 0.32 pF. Its rail PMOS is sized by the off input gate instead
* of by settling: while converting, the input PMOS leaks from a plate held at VDDA into
* the input, by an amount that follows the input, and the rail switch turns that into
* a droop of the plate. At ff and 85 C the first cut's 2 um at L 0.15 held the 16 Cu
* plate 6.3 mV low. The rail PMOS is now 0.5 um a unit at L 0.18. At L 0.15 an off
* PMOS leaks 44 nA an um at ff into a plate that tracks the input or sits on VSSA, and
* at L 0.18 only 0.15 nA an um.
* When one pair steps, the top plate kicks every plate still on VCM, and those plates
* come back through their VCM gates. At ss, 1.62 V and -40 C only the low-Vt NMOS of
* those gates conducts near mid-rail, so it is 0.75 um a unit and at least 3 um. With
* the first cut's 0.25 um a unit the top plates were still 5 mV off at the decision.
X9 BP9 BN9 UP9 DN9 SMP VCM VDDA VSSA VDDD VSSD crucal_dacsw_slice wr=8 lr=0.18 wn=1 wcn=12 wcp=4 ; rail PMOS for the input leak at ff
X8 BP8 BN8 UP8 DN8 SMP VCM VDDA VSSA VDDD VSSD crucal_dacsw_slice wr=4 lr=0.18 wn=0.5 wcn=6 wcp=2 ; rail PMOS for the input leak at ff
X7 BP7 BN7 UP7 DN7 SMP VCM VDDA VSSA VDDD VSSD crucal_dacsw_slice wr=2 lr=0.18 wn=0.42 wcn=3 wcp=1 ; rail PMOS for the input leak at ff
X6 BP6 BN6 UP6 DN6 SMP VCM VDDA VSSA VDDD VSSD crucal_dacsw_slice wr=1 lr=0.18 wn=0.42 wcn=3 wcp=1 ; rail PMOS for the input leak at ff
X5 BP5 BN5 UP5 DN5 SMP VCM VDDA VSSA VDDD VSSD crucal_dacsw_slice wr=0.5 lr=0.18 wn=0.42 wcn=3 wcp=1 ; rail PMOS for the input leak at ff

* LSB SLICES
* The LSB plates never track the input, so HOLD is tied low. The LSB top node kicks
* its parked plates as the top plate does, so the VCM gates follow the MSB sizes.
X4 BP4 BN4 UP4 DN4 VSSD VCM VDDA VSSA VDDD VSSD crucal_dacsw_slice wr=1 wn=0.5 wcn=12 wcp=1
X3 BP3 BN3 UP3 DN3 VSSD VCM VDDA VSSA VDDD VSSD crucal_dacsw_slice wr=0.5 wn=0.42 wcn=6 wcp=1
X2 BP2 BN2 UP2 DN2 VSSD VCM VDDA VSSA VDDD VSSD crucal_dacsw_slice wr=0.42 wn=0.42 wcn=3 wcp=1
X1 BP1 BN1 UP1 DN1 VSSD VCM VDDA VSSA VDDD VSSD crucal_dacsw_slice wr=0.42 wn=0.42 wcn=3 wcp=1
X0 BP0 BN0 UP0 DN0 VSSD VCM VDDA VSSA VDDD VSSD crucal_dacsw_slice wr=0.42 wn=0.42 wcn=3 wcp=1

* LSB TOP NODE RESET
XRB RST_TOP VSSD VSSD VDDD VDDD RSTB sky130_fd_sc_hd__inv_1
XRD RSTB VSSD VSSD VDDD VDDD RSTD sky130_fd_sc_hd__inv_1
* Minimum size, because every fF on these nodes adds to C_PB and moves Nmc. The PMOS is
* standard-Vt: at the end of a conversion an LSB top node can sit near VDDA, where a
* low-Vt PMOS with its gate at VDDD leaked at ff.
XLPN LTP RSTD VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLPP LTP RSTB VCM VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLNN LTN RSTD VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLNP LTN RSTB VCM VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DECOUPLING
* VCM comes through 500 ohm from the receiver; 3.6 pF holds it while the plates leave it.
XDCM1 VCM VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XDCM2 VCM VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Supply decoupling is damped: each MOS cap has about 5 ohm of poly in series, close to
* sqrt(L/C) of the 1 nH bond wire, so the pin resonance dies out within a cycle.
* VDDA: about 17 pF
XDCA VSSA DCA VSSA VSSA sky130_fd_pr__nfet_01v8 w=50 l=8 ad=14.5 as=14.5 pd=101 ps=101 m=5
XRDA VDDA DCA sky130_fd_pr__res_generic_po w=10 l=1
* VDDD: about 17 pF for the drivers' edges
XDCD VSSD DCD VSSD VSSD sky130_fd_pr__nfet_01v8 w=50 l=8 ad=14.5 as=14.5 pd=101 ps=101 m=5
XRDD VDDD DCD sky130_fd_pr__res_generic_po w=10 l=1
.ends crucal_dacsw
