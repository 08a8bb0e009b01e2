Pump step followed the MIM corner
=================================

With a W 0.42 / L 0.15 series switch the charge-packet pump gave 0.30 LSB11 at ss and
0.45 LSB11 at ff (pump bench, 8 pulses, schematic, no mismatch), while the packet in
fC over VDDA hardly changed between the two corners.

Cause
  LSB11 at the top plate is set by the MIM units alone, but the step is a packet of
  MOS junction and overlap charge over the MIM capacitance of TOPN. The MIM corners
  (cap high at ss, cap low at ff) move that ratio by about 40 % from ss to ff.

Fix
  The series switch is W 0.42 / L 0.5. Each time it opens, part of its channel charge
  goes to x and is lost when x is precharged. That charge grows with the overdrive of
  the switch (TOPN against VDDA and Vt), so it takes most from the packet at ff and
  least at ss, which cancels most of the MIM corner. XPN was then widened to 0.5 um
  to bring tt back near 0.35 LSB11.
