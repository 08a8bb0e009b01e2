Precharge gate charge set the pump packet
=========================================

In the first version of the charge-packet pump the precharge switch XPN (W 0.5 / L 1)
had its gate swung from rail to rail by a kit gate. The step came out at two to four
times the target and moved by +/-30 % over the corners, and node x stood 0.3 to 0.7 V
above VDDA when the series switch closed.

Cause
  XPN holds about 5 fC of channel charge with its gate at VSSA, more than ten times
  the packet.
  On a fast rising gate a fair part of it, and the gate overlap charge, went into x,
  which only discharged back through XPN by its subthreshold current.

Fix
  The gate falls only to one diode drop below VDDA (XDIODE, 20 times XPN, fed by a
  few uA from XSINK), so XPN holds little channel charge while it precharges x. The
  gate rises through the threshold on a weak PMOS (XRISE, about 1 ns) so that the
  remaining charge leaves through the source, and XSNAP closes the last few hundred
  mV once XPN is off.

The series switch then closed while XPN still conducted. The detector that was meant
to see XPN off switched at a kit-gate threshold, long before the slow gate reached
VDDA, and the step grew to 6 to 12 fC. The series switch now waits for three
long-channel delay stages after the gate starts to rise, about 4 ns at tt and 7 ns at
ss, when the gate is within a few mV of VDDA.
