Pump step spread over mismatch at ss
====================================

Over 30 mismatch samples at ss the pump step ran from 0.213 to 0.561 LSB11 (pump
bench, schematic). The mean of each sample spread with a sigma of about 18 % around
0.38 LSB11, so about 3 % of parts would fall outside the 0.2 to 0.6 LSB11 budget.

Cause
  The packet was the current of one W 0.42 / L 1 PMOS in weak inversion, timed by a
  replica of forty such units. The kit gives the 1.8 V PMOS a Vt mismatch of
  5.9 mV um, so that single device has a sigma of 9 mV, and in weak inversion its
  current moves by exp(dVt / n UT), up to 30 % per sigma at -40 C. The forty replica
  units average out, the pump device does not.

Fix
  The packet is now a charge and not a current. Node x, between the precharge switch
  XPN and the series switch XSN, is taken to VDDA while XSN is open and then shared
  onto TOPN, so the packet is about C(x) (VDDA - TOPN), 0.4 fC. Vt mismatch only moves
  the small charge that the two gates inject, linearly: the series switch
  (W 0.42 / L 0.5, sigma 13 mV) loses part of its 0.7 fC of channel charge to x at
  each opening, which gives a step sigma of 1 to 2 %. The precharge switch is held close
  to its threshold while on and released slowly (see pump-precharge-injection.rst),
  so its own mismatch hardly counts.

Ten fixed-seed samples on the schematic then gave these steps over the first 64
pulses (pump bench), and with conversions between the pulses (pumpconv bench, five
samples):

======== ======= ============= =============
Bench    Corner  Least (LSB11) Most (LSB11)
======== ======= ============= =============
pump     tt      0.356         0.395
pump     ss      0.309         0.323
pump     ff      0.340         0.402
pumpconv ff      0.369         0.395
======== ======= ============= =============

The 64 steps of one sample spread over about 0.045 LSB11 at ff and 0.01 LSB11 at ss.
The off-state leakage into either plate stays below 0.0014 nA at ff.
