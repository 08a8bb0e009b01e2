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
  Not made on this branch, since crucal_dacsw belongs to another block. With the VCM
  gate of the 16 Cu LSB slice at wt=4 and of the 8 Cu slice at wt=2 (as in the MSB
  slices), the dac bench on the extracted array read 3.81 and 3.84 at ss (two samples,
  Nmc 3.40 and 3.35 from the weights, mid-scale gap 6, every reachable region 3 codes).
  An earlier run with B = 3.31 um gave the same mean at tt with and without the change.
