Sampled charge 0.9 LSB11 off at ss and 0.66 LSB11 off at ff
===========================================================

The settle bench met its 0.5 LSB11 limit at tt (0.007 LSB11) but read 0.91 LSB11 at ss
and 0.66 LSB11 at ff, always on the full-scale steps and with the sign of the input.

Cause
  At ff and 85 C the low-Vt PMOS of each VCM gate in crucal_dacsw leaked about
  0.6 uA with its gate at VDDD, from a plate sampling the VDDA rail towards VCM. That
  current crossed the 500 ohm source and the input gates, so the plates sat 1.1 mV
  below the input. At ss and -40 C the 1 um top-plate reset gates had not brought TOPP
  back to VCM after the full-scale kick (1.3 mV left at the RST_TOP edge).

Fix
  The VCM gates' PMOS is a standard-Vt device (the low-Vt NMOS still carries the gate
  at mid-rail at ss), and the top-plate reset gates are 4 um wide. The settle bench then
  read 0.007 LSB11 at ss and 0.067 LSB11 at ff.

Wider low-Vt reset gates leak more from the top plates during conversions at ff. The
pumpconv bench, which replays conversions between pump pulses at ff, guards the
calibration against it.
