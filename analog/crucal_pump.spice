.subckt crucal_pump TOPP TOPN PUMP CAL_EN VDDA VSSA

* PUMP DEVICE ON TOPN
XPN drainn gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one replica unit, L 1 keeps the channel fast enough for a ns pulse
XSN TOPN enb drainn VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; narrow for little overlap charge, L 0.5 for low off current

* DUMMY ON TOPP
XPP drainp VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; copy of XPN, gate tied off
XSP TOPP enb drainp VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; copy of XSN, switched with it

* REPLICA
* Forty copies of the pump unit charge the ramp node. The pulse ends when the ramp
* reaches the trip point of XTRIP, so the packet is about 1/40 of the ramp charge and
* scales with VDDA. About half of the ramp capacitance is the replica drains and their
* gate overlap, which track the pump device. Drains are shared in pairs.
XR1 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42 ; unit of 40, matched to XPN
XR2 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR3 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR4 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR5 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR6 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR7 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR8 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR9 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR10 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR11 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR12 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR13 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR14 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR15 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR16 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR17 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR18 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR19 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR20 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR21 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR22 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR23 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR24 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR25 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR26 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR27 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR28 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR29 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR30 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR31 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR32 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR33 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR34 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR35 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR36 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR37 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR38 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR39 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XR40 ramp gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.06 as=0.12 pd=0.71 ps=1.42
XCR ramp VSSA sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 ; about 5.4 fF, trimmed for a 0.35 LSB step at tt
XRST ramp reset VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, clears the ramp between pulses

* GATE BIAS
* The gate only falls to one diode drop below VDDA, so the pump runs at about 0.1 uA
* and the pulse lasts several ns. The sink draws current only while firing.
XBIAS gate gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide short diode, holds the gate near the threshold
XSINK gate fire VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, limits the diode current to a few uA
XPULL gate fire VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns the pump off within about 0.1 ns

* ONE-SHOT
* The pulse starts from go, one gate after reset falls, so the ramp is released
* before the pump turns on. PUMP falling ends a pulse that has not tripped.
XENB CAL_EN VSSA VSSA VDDA VDDA enb sky130_fd_sc_hd__inv_1
XARM PUMP CAL_EN VSSA VSSA VDDA VDDA reset sky130_fd_sc_hd__nand2_1
XGO reset VSSA VSSA VDDA VDDA go sky130_fd_sc_hd__inv_1
XTRIP ramp VSSA VSSA VDDA VDDA trip sky130_fd_sc_hd__inv_1 ; trip point near VDDA/2
XFIRE go trip VSSA VSSA VDDA VDDA fireb sky130_fd_sc_hd__nand2_1
XDRV fireb VSSA VSSA VDDA VDDA fire sky130_fd_sc_hd__inv_2

.ends crucal_pump
