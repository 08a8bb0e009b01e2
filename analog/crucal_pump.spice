.subckt crucal_pump TOPP TOPN PUMP CAL_EN VDDA VSSA

* PUMP ON TOPN
* Node x is precharged to VDDA while the series switch is open, then shared onto TOPN.
* The packet is about C(x) (VDDA - TOPN) plus what the two gates inject, so Vt mismatch
* enters only through the small injected part. C(x) is about 0.4 fF: x must be drawn as
* one uncontacted diffusion shared by XPN and XSN, since each 0.1 fF of wire on it adds
* about 0.08 LSB11 to the step.
XPN x chg VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.07 as=0.15 pd=0.36 ps=1.58 ; drain and overlap set the packet, width trims it; L 1 for low leakage in calibration
XSN TOPN open x VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.06 pd=1.42 ps=0.29 ; series switch, x drain shared with XPN; its channel charge lost to x at each opening offsets the cap corner

* MATCHED OFF DEVICE ON TOPP
* Both devices are always off, and the switch follows CAL_EN, so both plates leak alike.
XPP xd VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.07 as=0.15 pd=0.36 ps=1.58 ; copy of XPN, gate tied off
XSP TOPP enb xd VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.06 pd=1.42 ps=0.29 ; copy of XSN

* SEQUENCE
* open rises as soon as PUMP and CAL_EN are high; chg falls four gates later. After
* PUMP falls, chg rises and open falls only after the third delay stage.
XENB CAL_EN VSSA VSSA VDDA VDDA enb sky130_fd_sc_hd__inv_1
XFIREB PUMP CAL_EN VSSA VSSA VDDA VDDA fireb sky130_fd_sc_hd__nand2_1
XFIRE fireb VSSA VSSA VDDA VDDA fire sky130_fd_sc_hd__inv_1
XOPEN CAL_EN fireb idle VSSA VSSA VDDA VDDA open sky130_fd_sc_hd__nand3_1
XO1 open VSSA VSSA VDDA VDDA open1 sky130_fd_sc_hd__inv_1
XO2 open1 VSSA VSSA VDDA VDDA open2 sky130_fd_sc_hd__inv_1
XO3 open2 VSSA VSSA VDDA VDDA open3 sky130_fd_sc_hd__inv_1
XO4 open3 VSSA VSSA VDDA VDDA opend sky130_fd_sc_hd__inv_1
XCHB fire opend VSSA VSSA VDDA VDDA chb sky130_fd_sc_hd__nand2_1
XCH chb VSSA VSSA VDDA VDDA ch sky130_fd_sc_hd__inv_1

* PRECHARGE GATE DRIVE
* The gate falls only to one diode drop below VDDA, so XPN holds little channel charge,
* and it rises slowly through the threshold so that this charge leaves through the
* source rather than into x. A full-rail fast edge put 0.8 fC into x, twice the packet.
XSINK chg ch VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; a few uA, only while charging
XDIODE chg chg VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 20 times XPN, holds the gate near one threshold below VDDA
XRISE chg ch VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, about 1 ns through the threshold
XSNAP chg snapb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; closes the last 0.3 V once XPN is off
XSNB ch ch2 VSSA VSSA VDDA VDDA snapb sky130_fd_sc_hd__or2_1

* DELAY STAGES
* Long-channel inverters, about 1 ns each at tt. The kit's delay gates fail the model's
* parameter check at ss and -40 C.
XT1P t1 ch VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT1N t1 ch VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT1 t1 VSSA VSSA VDDA VDDA ch1 sky130_fd_sc_hd__inv_1
XT2P t2 ch1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2N t2 ch1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2 t2 VSSA VSSA VDDA VDDA ch2 sky130_fd_sc_hd__inv_1
XT3P t3 ch2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT3N t3 ch2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT3 t3 VSSA VSSA VDDA VDDA ch3 sky130_fd_sc_hd__inv_1
XIDLE ch3 VSSA VSSA VDDA VDDA idle sky130_fd_sc_hd__inv_1

.ends crucal_pump
