Drawn capacitor array, crucal_carray
====================================

layout/carray.py draws the array with gdstk and writes build/layout/crucal_carray.gds
(``make layout``). It imports UNIT and BRIDGE from analog/carray.py, so the schematic and
the drawing always carry the same Ca. ``make layout-png`` redraws doc/carray_layout.png
with KLayout's Python module.

.. image:: ../carray_layout.png

Floorplan
---------

Every unit is a 3 x 3 um capm on its own met3 bottom plate, with via3 from the capm to a
met4 rail. The 128 units sit on a 5.2 x 5.6 um grid of 16 columns and 8 rows inside a
ring of 52 dummy units whose plates are both on VSSA (LVS drops them).

- MSB rows (top four): P and N columns alternate. Every MSB bit of a side is made of
  pairs of units placed point-symmetrically about the centre of that side's columns, so
  bits 9 to 6 share one centroid, and bit 5 pairs with Ca.
- LSB rows (bottom four): the P units fill the left half and the N units the right half,
  again in point-symmetric pairs within each half.
- Ca (P and N) sits in the MSB row next to the middle of the array, with the LSB dummy
  directly below it and the LSB 1 Cu unit in the dummy's partner slot.

Every column carries one side. Its MSB units hang on a 0.6 um met4 rail that runs up over
the ring to the TOPP or TOPN bus on met5, widening to 1.2 um only at the via4. Its LSB
units hang on a 0.6 um met4 rail that runs down to a met4 strap in the row gap above the
bottom ring, one strap for each side. Both kinds of rail add the same parasitic to each
unit (about 0.7 fF to its own bottom plate), which keeps the MSB and LSB units alike.
Ca's capm takes the LSB rail from below, and its bottom plate is reached by via3 from
the MSB rail above.

The bottom plates reach their nets through via2 in a 0.55 um met3 strip at the left of
each plate. The met2 tracks run under the plates of their row, so the plates shield them
from the met4 rails, and leave the array to met1 trunks, P nets on the left and N nets on
the right. VSSA lines of met2 separate the tracks of different bits. Where Ca's bottom
plate (on TOPP or TOPN) lies over the tracks of its row, the tracks drop to met1 under a
met2 shield on VSSA. A VSSA line runs between the MSB and LSB rows and meets the ring and
the shields in a met1 trunk at each side.

Ports
-----

========================  ======  ==========================================
Port                      Layer   Note
========================  ======  ==========================================
TOPP, TOPN                met5    buses above the array
LTP, LTN                  met4    straps inside the ring, below the LSB rows
BP9 to BP0, BPD           met1    trunks left of the array
BN9 to BN0, BND           met1    trunks right of the array
VSSA                      met1    outer left trunk; ring, shields and lines
========================  ======  ==========================================

Checks and figures
------------------

signoff/carray.toml holds DRC (KLayout deck and Magic's full rules), LVS against
analog/crucal_carray.spice, the C-only extraction and one row, the mid-scale gap from the
weights of the array alone (benches/carray.sp, every plate driven through 500 ohm).

Ca is sized so that Nmc on the extracted array stays near 3.35 at tt. Nmc is read from
the weights as 32 - 31 w5 / (w4 + w3 + w2 + w1 + w0), with w5 the 1 Cu MSB weight. Magic
extracts capacitance only and has no corner, so the parasitics below hold at every
corner while the MIM model moves (2.00, 2.23 and 1.78 fF/um2 and 0.19, 0.35 and
0.03 fF/um at tt, ss and ff).

==================================================  ====================================
Figure (extracted, B = 3.29 um)                     Value
==================================================  ====================================
Area (bounding box)                                 101.2 x 59.9 um, 6063 um2
C_PB on LTP: substrate, VSSA, LTN, TOPN             4.2 + 2.4 + 0.38 + 0.16 = 7.2 fF
LTP to the dummy plate (on VCM)                     0.78 fF
LTP to its own LSB bottom plates                    0.74 fF a unit, 23.7 fF in all
TOPP: TOPN, VSSA, substrate                         14.0, 11.7 and 7.1 fF
TOPP to its own MSB bottom plates                   0.71 fF a unit, 21.9 fF in all
Nmc, array alone (carray bench, tt, ss, ff)         3.47, 3.44, 3.47; mid-scale gap 6
Nmc, dac bench, two samples at tt                   3.42, 3.37; gap 6, 3 codes a region
Nmc, dac bench, two samples at ff                   3.46, 3.38; gap 6, 3.13 and 3 a region
==================================================  ====================================

At ss the dac bench reads too many missing codes because of the LSB VCM gates in
crucal_dacsw (see dac-ss-lsb-vcm-gates.rst), not because of the array.
