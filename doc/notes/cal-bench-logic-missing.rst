Calibration ran for 30 us without its logic
===========================================

The first cal bench run found no count in 60 conversions. Every logic output stayed at
0 V, and the top plates floated at 1.2 V.

Cause
  The cal bench composes its decks itself, and the d_cosim library path in
  benches/sar.sp still read $ROOT, which ngspice does not fill in. d_cosim printed that
  it could not load the library, and ngspice went on with the logic absent.

Fix
  benches/calrun.py writes every project include in place with $ROOT filled in, and it
  fails a run whose log shows a library that did not load, as well as any error line.
  A test covers both.

A second fault showed once the logic ran: the count was read at the instant the stop
condition fired, halfway up the bridges' 100 ps ramps, and gave 3.09. The run now stops
late on the ramp and reads every bit against half scale.
