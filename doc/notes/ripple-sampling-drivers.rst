Driver ripple moved the mid-scale code at ss
============================================

The clean-clone CI run of this landing read a ripple_code of 2 LSB at ss and 1 LSB at
ff (0 at tt): with 100 mV of 4 MHz ripple on VDDD, the mid-scale code left its clean
value of 460. The first cut had held it at every corner. The row stands in
signoff/pending until this is fixed.

Cause
  Not found yet. The changes that came with this landing are the input gates (PMOS
  four times wider, with SMPB on VDDD while converting), the wider VCM gates, the new
  pump, the extracted array and the ripple deck's looser time-step tolerances (xtrtol=7,
  chgtol=1e-13). The deck prints only the worst deviation, so the conversions and
  ripple phases that fail are not known.

Tried
  - Our first suspect was SMPB: each ripple edge, 1 ns before a decision, couples
    through the wide PMOS overlap onto every MSB bottom plate, and a plate held at
    VDDA and one held at VSSA shed the kick at different speeds. With the four
    sampling drivers on VDDA and VSSA the ripple bench at ss read 3 LSB, with a clean
    code of 461 (signoff sim at ss, extracted array), so the change was
    taken back.

Next
  - Print each conversion's DRAW in the ripple deck, to find the failing phases.
  - Run the ss deck with trtol 1 and the default chgtol, to separate numerics from the
    circuit (about three times the run time).
