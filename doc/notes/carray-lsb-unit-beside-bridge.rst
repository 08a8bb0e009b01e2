LSB 1 Cu weight 15 % high beside the bridge capacitor
=====================================================

On the extracted array alone (carray bench, tt) the weight of the LSB 1 Cu pair read
2.04 mV where half of the 2 Cu pair's weight was 1.77 mV. Every other LSB pair stood
within 0.3 % of its binary ratio.

Cause
  The LSB 1 Cu unit sat directly below Ca. Ca's bottom plate is on TOPP/TOPN, so the
  unit's met3 plate, 2 um from it, coupled 0.11 fF straight onto the top plate. A
  coupling there acts without the bridge's attenuation of about 1/29, and 0.11 fF is
  worth about 0.17 LSB11.

Fix
  The LSB dummy, whose plate stays on VCM, now sits below Ca, and the LSB 1 Cu unit
  takes the dummy's old slot at the far corner of the LSB half. The 1 Cu weight then
  read 1.80 mV against 1.80 mV from the 2 Cu pair.
