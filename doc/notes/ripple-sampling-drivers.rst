Driver ripple moved the mid-scale code at ss
============================================

The clean-clone CI run of this landing read a ripple_code of 2 LSB at ss and 1 LSB at
ff (0 at tt): with 100 mV of 4 MHz ripple on VDDD, the mid-scale code left its clean
value of 460. The first cut had held it at every corner. The row stands in
signoff/pending until this is fixed.

Cause
  The step control of the ripple deck, not the circuit (note "Ripple code at ss came
  from the step control, not the circuit"). The comparator's latch decided against its
  input when the step grew across its regeneration.

Tried
  - Our first suspect was SMPB: each ripple edge, 1 ns before a decision, couples
    through the wide PMOS overlap onto every MSB bottom plate, and a plate held at
    VDDA and one held at VSSA shed the kick at different speeds. With the four
    sampling drivers on VDDA and VSSA the ripple bench at ss read 3 LSB, with a clean
    code of 461 (signoff sim at ss, extracted array), so the change was taken back.
    Under the same step control that figure was scatter, so it says nothing about the
    drivers, which stay on VDDD.
