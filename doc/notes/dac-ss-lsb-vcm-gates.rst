Missing codes at ss jump to 5.9 on the extracted DAC
===================================================

With the extracted array (B = 3.29 um) in the dac bench, the mean count of missing codes
read 3.81 to 3.94 at tt and ff but 5.75 to 5.875 at ss (two samples each), over the
locked limit of 5, with 5 codes absent in every reachable region and a mid-scale gap of
10. The LSB weights at ss also spread between samples by up to 9 % (the 2 Cu pair),
where the array alone, driven through 500 ohm, gave Nmc of 3.47, 3.44 and 3.47 at tt,
ss and ff.

Cause
  At ss and -40 C the VCM gates of the LSB slices in crucal_dacsw (1 um low-Vt NMOS, the
  standard-Vt PMOS nearly off at mid-rail) cannot hold a parked LSB plate at VCM. When
  the 16 Cu LSB pair switches, LTP moves by 0.4 V and kicks every parked LSB plate
  through its own capacitors: BP3 was still 47 mV above VCM 39 ns later, and BP4 was
  0.2 V off VCM 19 ns after being sent back to it. The schematic shows the same slow
  return; the extraction adds about 30 fF of track and shield capacitance to the 16 Cu
  plates and leaves the measured weights depending on each sample's gate threshold.
  Within a conversion the same kick lands half a cycle before a decision.

Fix
  The VCM gates of the LSB slices now follow the MSB ones: the low-Vt NMOS is 0.75 um
  a unit and at least 3 um, so 12 um on the 16 Cu pair and 6 um on the 8 Cu pair (the
  same change fixed the DAC settling at ss, see dac-settling.rst). A nominal dac run at
  ss on the extracted array then read a mean of 3 over the reachable regions, 3 codes
  in every region and a mid-scale gap of 6. A trial with the first cut's slice widened
  to wt=4 and wt=2 had given the same count at ss (3.81 and 3.84 before the mean was
  limited to reachable regions, two samples).
