.subckt crucal_comp INP INN CLK OUTP OUTN VDDA VSSA

* CLOCK BUFFER
* clkb switches one gate ahead of clkd, so the latch tail is open before the preamplifier starts.
* ngspice folds case, so the buffered clock must not be called clk: that is the CLK pin.
xbuf1 CLK VSSA VSSA VDDA VDDA clkb sky130_fd_sc_hd__inv_2   ; drives the latch tail and six resets
xbuf2 clkb VSSA VSSA VDDA VDDA clkd sky130_fd_sc_hd__inv_2   ; drives the preamplifier tail and precharge

* PREAMPLIFIER
xmtail tail clkd VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; long, so the tail sets about 22 uA and the pair stays near weak inversion
xm1 pre_p INP tail VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; low Vt for 0.81 V common mode at -40 C, area for offset
xm2 pre_n INN tail VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matched to xm1
xmpre1 pre_p clkd VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; precharge settles within 1 ns
xmpre2 pre_n clkd VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matched to xmpre1
xmcap1 VSSA pre_p VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; about 20 fF, sets integration time and noise
xmcap2 VSSA pre_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matched to xmcap1

* STRONGARM LATCH
* The pmos inputs turn on only after the preamplifier outputs have fallen by one threshold,
* so the latch takes over the integrated difference without a delay line.
xmltail ltail clkb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as wide as one input, never limits regeneration
xm3 lx_p pre_p ltail VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; standard Vt delays the wake-up, which raises preamplifier gain
xm4 lx_n pre_n ltail VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matched to xm3
xm5 lat_p lat_n lx_p VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; half the input width, keeps the output nodes light
xm6 lat_n lat_p lx_n VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matched to xm5
xm7 lat_p lat_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   ; small, the pmos side sets the speed
xm8 lat_n lat_p VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   ; matched to xm7
xmrst1 lat_p clkb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; minimum, reset has 15 ns
xmrst2 lat_n clkb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; minimum, reset has 15 ns
xmrst3 lx_p clkb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; minimum, clears the stack node
xmrst4 lx_n clkb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; minimum, clears the stack node

* SR OUTPUT LATCH
* Inverters give both latch outputs the same load whatever the SR state. Loading them with the
* SR gates directly left a 20 uV hysteresis at ff.
xinvp lat_p VSSA VSSA VDDA VDDA set_b sky130_fd_sc_hd__inv_1   ; smallest kit inverter, light load on the latch
xinvn lat_n VSSA VSSA VDDA VDDA reset_b sky130_fd_sc_hd__inv_1   ; matched to xinvp
xsrp set_b OUTN VSSA VSSA VDDA VDDA OUTP sky130_fd_sc_hd__nand2_1   ; drives one logic input
xsrn reset_b OUTP VSSA VSSA VDDA VDDA OUTN sky130_fd_sc_hd__nand2_1   ; drives one logic input

.ends crucal_comp
