Comparator clock buffer closed a loop on its own pin
====================================================

A transient of crucal_comp at ss, made for the flow's input delay, drove CMP_CLK from a
kit clkbuf_2 and found that the pin never rose past 0.12 V. Driven by a clkbuf_16 the
same cell decided in 4.11 ns.

Cause
  The cell buffered its clock through two inv_2 gates, CLK to clkb to clk, and the
  preamplifier's tail and precharge hung on clk. ngspice folds case, so clk was the
  CLK pin itself: the second inverter drove the pin, and the two gates formed a latch
  that every driver had to overpower. The benches drive CMP_CLK from d_cosim's bridges
  or from sources through 50 ohm, which overpowered it, so no row showed it.

Fix
  The buffered clock is clkd. With a clkbuf_2 on CMP_CLK the cell then decided a 1 mV
  input in 4.22 ns at ss, 1.62 V and -40 C (scratch transient, comparator schematic on
  0.7 pF a side), and 4.59 ns with 0.1 mV, which set the flow's input delay for CMP_P
  and CMP_N.
  Every bench that holds the comparator ran again on the fixed cell in the clean-clone
  CI run named in the README.
