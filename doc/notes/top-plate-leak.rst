Top plates leaked after a full-scale sample at ff
=================================================

Once the VCM gates were widened, the dacsettle bench still read 6.5 LSB11 at ff, on
the step that puts the bottom plates on VCM after a -98 % full-scale sample. The top
plates had settled within 10 ns, and TOPP then fell 12 mV in 100 ns.

Cause
  After a full-scale sample the top plates sit within 0.1 V of the rails (TOPP at
  1.89 V with VDDA at 1.98 V). The low-Vt PMOS of each top-plate reset gate then has
  its gate at VDDD only 0.09 V above its source and leaked about 80 nA at ff and 85 C.
  The low-Vt PMOS of the LSB top-node reset leaked in the same way, and LTN fell 8 mV
  in 100 ns at the end of the conversion. In a real conversion the top plates sit
  there only until the first decision, but 30 ns of this leak is still about 2 LSB11.

Fix
  Both reset PMOS devices are standard-Vt. They hardly conduct at mid-rail at ss, so
  the top-plate reset NMOS went from 4 um to 8 um, and the LSB top-node reset stays
  at minimum size for C_PB. The dacsettle bench then read 0.110 LSB11 at ff, from the
  leakage that is left, and the settle bench 0.0079 LSB11 at ss.
