met2 spacing errors at the shields under Ca
===========================================

The first DRC run of crucal_carray reported 20 m2.3ab errors in the KLayout deck and
104 met2.3a and met2.3b errors in Magic's full rules, all where the bottom-plate
tracks of MSB row 3 end beside the met2 shields under the two Ca.

Cause
  The tracks stopped 0.14 um from the shields, the usual met2 spacing. A shield is
  about 4 um wide, and met2 wider than 3 um needs 0.28 um to unrelated met2.

Fix
  The tracks now drop to met1 through vias placed 0.3 um from each shield. Both decks
  then found no violation.
