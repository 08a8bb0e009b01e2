Driver ripple moved the mid-scale code at ss
============================================

The clean-clone CI run of this landing read a ripple_code of 2 LSB at ss and 1 LSB at
ff (0 at tt): with 100 mV of 4 MHz ripple on VDDD, the mid-scale code left its clean
value of 460. The first cut had held it at every corner. The row stood in
signoff/pending until it was fixed.

Cause
  The step control of the ripple deck, not the circuit (note "Ripple code moved with
  the step control and with an input-gate leak at ff"). The comparator's latch decided
  against its input when the step grew across its regeneration.

Tried
  - Our first suspect was SMPB: each ripple edge, 1 ns before a decision, couples
    through the wide PMOS overlap onto every MSB bottom plate, and a plate held at
    VDDA and one held at VSSA shed the kick at different speeds. With the four
    sampling drivers on VDDA and VSSA the ripple bench at ss read 3 LSB, with a clean
    code of 461 (signoff sim at ss, extracted array), so the change was taken back.
    Under the same step control that figure was scatter, so it says nothing about the
    drivers. SMPB's two inverters later moved to VDDA for another reason, the PMOS
    leak at ff (note "Ripple code moved with the step control and with an input-gate
    leak at ff"). SMPD stays on VDDD.

Fix
  The ripple, cal and convert decks run Gear steps with trtol 10 and SMPB's two
  inverters run on VDDA (note "Ripple code moved with the step control and with an
  input-gate leak at ff"). The ripple row read 0 LSB at tt, ss and ff in the
  clean-clone CI runs of commits 9b6ff2e, 0610907 and 721623f.
