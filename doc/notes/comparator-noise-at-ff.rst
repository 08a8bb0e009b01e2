Comparator noise at ff
======================

The noise deck used to integrate at the point of a tt transient (tint 1.45 ns) at every
corner. Once it found the integration point at the corner it runs, the estimate read
326 uV at tt, 206 uV at ss and 578 uV at ff, and the model's SNDR at ff came to 57.0 dB
against 56 dB (model bench at ff on the schematic comparator, extracted array). With
the comparator's noise set to zero the same run read 58.0 dB, so the comparator cost a
whole dB there and left the row with a thin margin.

Cause
  At ff, 1.98 V and 85 C the preamplifier's tail current is higher and its outputs
  fall to the latch's wake-up in 0.76 ns, half the tt time, so the noise bandwidth
  1/(2 tint) is twice as wide.

Fix
  xmcap1 and xmcap2 went from W 2 to W 4 um (about 40 fF a side). The deck then read
  tint 2.46, 5.04 and 1.16 ns and 242, 156 and 407 uV at tt, ss and ff (signoff sim,
  comparator schematic). The decision time at ss grew from 4.22 to 6.53 ns with 1 mV
  at the inputs, inside the plan's 10 ns, and the flow's input delay on CMP_P and CMP_N
  follows it.
