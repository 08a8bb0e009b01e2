LSB top nodes coupled 15.8 fF to each other in the first drawn array
===================================================================

The first extraction of crucal_carray (B = 3.26 um, every column of one side from top
to bottom, P and N columns alternating in the LSB rows as in the MSB rows, LTP and LTN
on two met5 buses under the array) gave 15.8 fF from LTP to LTN, 10.1 fF from LTP to
VSSA and 8.0 fF from LTP to the substrate. Because the LTP to LTN coupling counts twice
for a differential signal, the LSB top node carried about 50 fF of dead capacitance
against the 15 fF budget for C_PB, and Nmc would have needed a Ca near 1.25 Cu.

Cause
  Each LSB rail on met4 ran about 30 um beside a rail of the other side 4 um away
  (Magic's met4 sidewall term is 94 aF/um over the spacing plus 0.57 um), fifteen such
  pairs in all, and the two met5 buses ran 80 um side by side 1.6 um apart with every
  LTN rail crossing under the LTP bus. The rails also crossed the bottom row of ring
  dummies, which sit on VSSA.

Fix
  The LSB rows now hold the P units in the left half and the N units in the right half
  (the MSB rows stay interleaved), so only the two middle LSB rails face a rail of the
  other side. The LSB rails are 0.6 um wide and end on a met4 strap in the row gap above
  the bottom ring, one strap for each side, with no bus. The extraction then gave
  0.37 fF from LTP to LTN, 1.6 fF to VSSA and 4.9 fF to the substrate.
