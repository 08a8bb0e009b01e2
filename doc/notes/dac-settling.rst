DAC steps not settled at the decision at ss
===========================================

A review of a -905 LSB11 conversion at ss found the top-plate difference still moving
5.7 mV and 2.9 mV in the last 3 ns before the second and third CMP_CLK edges, with
LSB11 at 1.53 mV. The new dacsettle bench replays code 0 after a -98 % full-scale
sample and compares the top-plate difference at each would-be CMP_CLK edge with its
value 100 ns later. On the first cut it read 3.39 LSB11 at ss, on the 16 Cu step, and
1.82 LSB11 on the 8 Cu step.

Cause
  VDDA was not the cause: the pin stayed within 0.4 mV of 1.62 V and recovered within
  2 ns. When a pair steps, the floating top plate kicks every plate still on VCM by up
  to 0.36 V, and those plates return through their VCM gates. At ss and -40 C only the
  low-Vt NMOS of a VCM gate conducts near mid-rail, and at 0.25 um a unit the 8 Cu
  N plate was still 7 mV above VCM at the decision. The stepping plate itself, still
  1.7 mV short of VDDA, was held back by the same slow return through the top plate.

Fix
  The VCM gates' low-Vt NMOS is 0.75 um a unit and at least 3 um. The LSB top node
  kicks its parked plates in the same way, so the LSB pairs get the same sizes. The
  PMOS stays as it was, because it hardly conducts at ss and it is the device that
  leaks at ff (see settle-corners.rst). In scratch runs at ss three times the NMOS
  width gave 0.075 LSB11, and three times both devices gave the same. With the fix
  the 8 Cu N plate was 0.03 mV off VCM at the decision of the 16 Cu step, and the
  16 Cu N plate, 1.8 mV short of VDDA 6 ns after its step, was within 0.02 mV of it.

The bench leaves 100 ns after every step, so a step does not inherit the tail of the
one before it. A scratch run at ss that replayed the same steps one cycle apart, as
the logic does, read every later step within 0.002 LSB11 of the settled values of the
bench, so no tail is left to inherit.

A second fault then showed at ff on the first step, see top-plate-leak.rst.
