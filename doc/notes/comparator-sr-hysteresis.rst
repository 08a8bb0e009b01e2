Comparator output latch biased the next decision
================================================

The first comparator drove a NOR SR latch straight from the StrongARM outputs. At ff a
+20 uV input right after a -0.9 V decision came out wrong.

Cause
  The SR latch loads its two inputs differently in each state, so the StrongARM saw a
  load imbalance that depended on the previous decision.

Fix
  Each StrongARM output now drives one kit inverter of equal load, and the inverters
  set a NAND SR latch. The remaining hysteresis is 14 to 24 uV (scratch offset bench at
  tt, not committed).
