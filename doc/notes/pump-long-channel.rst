Long-channel pump gave no net charge
====================================

The first pump was eight W 0.42 / L 8 PMOS in series with the gate swung rail to rail.
Over a pulse of a few ns it delivered almost no net charge to TOPN.

Cause
  The stack holds about 200 fC of channel charge against a 0.43 fC packet and responds
  over hundreds of ns, so a short pulse moved charge in and back out.

Fix
  A short W 0.42 / L 1 unit behind a W 0.42 / L 0.5 series switch, whose gate is pulled
  only one threshold below VDDA by a diode fed while the pulse runs. The current stays
  near 0.1 uA and the one-shot ends the pulse after 7 to 8 ns. The series switch, off in
  normal mode, keeps the plan's leakage bound. This departs from the plan's
  long-channel device and is listed in the datasheet's departures.

A driven dummy on TOPP was also dropped: with its switch off, its inner node charged to
VDDA every pulse and leaked into TOPP unlike TOPN. The dummy's pump gate is tied off and
its switch follows CAL_EN, so both plates leak alike.
