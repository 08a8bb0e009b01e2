Undamped bond-wire resonance slowed every transient
===================================================

With plain MOS decoupling on VDDA and none on VDDD, every bench ran with a median
time step near 20 ps, and a 64-pulse pump bench took 3.5 min at tt.

Cause
  The 1 nH bond wires rang against the small pin capacitance at 12 to 14 GHz with
  little damping. Each edge restarted the ringing, and the simulator had to follow it.
  On silicon the same ringing would couple into the comparator and the reference
  switches.

Fix
  VDDA and VDDD each get about 17 pF of MOS capacitance behind 5 ohm of poly
  (sky130_fd_pr__res_generic_po), close to sqrt(L/C), so the resonance dies out within
  a cycle. The pump bench at tt then took 1.5 min on a loaded machine.
