Kit delay gate failed the model check at ss
===========================================

sky130_fd_sc_hd__dlygate4sd3_1, tried as the delay in the pump sequence, stopped the
transient at ss and -40 C with a fatal BSIM4 parameter check on its W 0.42 / L 0.5
high-Vt PMOS.

Cause
  The kit's model bin for that device size is not valid at the cold slow corner, and a
  fatal parameter check voids the run.

Fix
  The pump's delay stages are plain inverters of standard-Vt W 0.42 / L 2 PMOS and
  W 0.42 / L 4 NMOS, each followed by a kit inverter. Any kit cell with high-Vt
  devices of L 0.5 should be run at ss before it is used.
