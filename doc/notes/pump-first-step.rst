First pump step read -0.54 LSB11 in one ss sample
=================================================

After the VCM gates' PMOS became a standard-Vt device, one of ten mismatch samples at
ss read a first step of -0.54 LSB11. Every later step of that sample was normal.

Cause
  The 1 Cu pair that the bench steps to find LSB11 returned to VCM 49 ns before the
  first pulse, through a 0.42 um low-Vt NMOS alone (the standard-Vt PMOS is nearly
  off at mid-rail at ss and -40 C). Its plate had not settled, so the reading before
  the first pulse was off. The same slow return would slow cycle 15 of every
  conversion at ss.

Fix
  Every VCM gate's NMOS is now at least 1 um wide, and the pulses start 150 ns after
  the LSB11 measurement. Ten samples at ss then read 0.24 to 0.54 LSB11.
