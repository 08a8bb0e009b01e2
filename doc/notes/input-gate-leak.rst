Input-gate leak moved the held plates with the input at ff
==========================================================

While the converter converts, the DAC switches hold every MSB bottom plate on VDDA,
VSSA or VCM, and the input gates stand off between the plate and the input. The plan
allows the leak of those off gates to move the top plates by 0.25 LSB11 between
mid-scale and +/-0.9 of full scale at ff. No bench measured it, because the dac bench
takes half the difference of each pattern and its mirror, and a shift of both in the
same direction cancels there.

The inleak bench applies the dac bench's patterns three times, with the input at
mid-scale, at +0.9 and at -0.9 of full scale (VINP at 0.5, 0.95 and 0.05 VDDA, VINN
the mirror), and prints the largest shift of any pattern or mirror against mid-scale,
in LSB11 of the mid-scale run (w5/32). It also prints the DC current drawn from the
VINP source at +0.9 of full scale while tracking and while converting with every MSB
plate on a rail. The three runs take about 30 s of CPU together.

Cause
-----

At ff, 1.98 V and 85 C the first run of the bench read 2.13 LSB11. The 16 Cu pattern
read 54.92 mV at mid-scale and 58.58 mV at +0.9 of full scale, its mirror -54.97 and
-51.29 mV, and the smaller MSB patterns followed with 1.7, 0.7 and 0.2 mV. At -0.9 of
full scale the shift had the other sign. The LSB patterns, which park the MSB plates
on VCM, moved by less than 1 uV.

- SMPB sits at VDDA while converting, so the input PMOS of a plate held at VDDA runs
  at zero gate-source voltage. The low-Vt PMOS at L 0.35 leaks through drain-induced
  barrier lowering, and its leak falls as the input nears VDDA. A DC sweep of the
  32 um of the 16 Cu pair at ff gave 6.3, 3.6 and 0.8 uA with the drain at 0.05, 0.5
  and 0.95 VDDA.
- The 2 um rail PMOS of the 16 Cu slice (1.4 kohm at ff) turns that leak into a
  droop of the plate, so the droop follows the input. The smaller slices have the same
  ratio of input PMOS to rail PMOS, except the 2 and 1 Cu slices.
- The mirror case is the same PMOS on a plate held at VSSA with the input near VDDA.
  Its gate is then only 0.1 V above its source, with 1.9 V across it. In a trial with
  the rail PMOS alone widened, the 8 Cu plate on VSSA rose by 1 mV at +0.9 of full
  scale. The input NMOS on a plate at VSSA leaks much less (0.17 uA on the 16 Cu
  pair at the worst).

Fix
---

- The input PMOS runs at L 0.5 with 3.5 um a unit, against L 0.35 and 2 um a unit
  before. The longer channel cuts the leak per um by 14 at ff. A standard-Vt PMOS
  hardly conducts at 0.65 VDDA at ss, so the width was set to keep the on-resistance
  there (table below). The NMOS and the drivers are unchanged, and SMPB now carries
  about 0.9 pF of PMOS gate.
- The rail PMOS of the MSB slices is 0.5 um a unit at L 0.18 (8, 4, 2, 1 and 0.5 um),
  against 2, 1, 0.5, 0.42 and 0.42 um at L 0.15. At L 0.15 an off PMOS of that width
  leaks 44 nA an um at ff into a plate that tracks the input or sits on VSSA, and at
  L 0.18 only 0.15 nA. The LSB slices keep L 0.15.

DC sweeps of the low-Vt PMOS, 10 um wide (scratch decks on the kit's models, not
committed). The leak is at ff with gate and source at VDDA, and the conductance at ss
with the gate at 0 and the body at VDDA:

======= ================================ ===================================
L (um)  Leak at drain 0.05 / 0.5 / 0.95  Conductance at 0.55 / 0.65 / 0.8
        VDDA, ff (nA)                    VDDA, ss (uS)
======= ================================ ===================================
0.35    1962 / 1132 / 262                373 / 874 / 1582
0.5     145 / 91 / 32                    137 / 509 / 1087
0.7     35 / 24 / 11                     70 / 331 / 771
======= ================================ ===================================

On the 16 Cu pair at ss and 0.55 VDDA the PMOS now gives 0.77 mS against 1.19 mS
before, beside 0.46 mS of NMOS. That loss did not show in the THD at ss.

Results
-------

Every figure comes from ``signoff sim signoff/crucal.toml BENCH --corner CORNER`` on
the extracted crucal_carray with the other blocks as schematics, before and after the
fix in the same tree. The dac rows ran ten mismatch samples, the others none.

=============================== ======== ========= ========
Row, figure                     Corner   Before    After
=============================== ======== ========= ========
input_leak_shift (LSB11)        ff       2.13      0.132
input_leak_shift (LSB11)        ss       0.0030    0.0035
input_leak_shift (LSB11)        tt       0.027     0.0009
sampling_thd (dB)               ss       -68.59    -68.63
sampling_thd (dB)               tt       -78.36    -74.67
sampling_thd (dB)               ff       -80.33    -72.61
settling (LSB11)                ss       0.013     0.012
settling (LSB11)                ff       0.062     0.020
dac_settling (LSB11)            tt       0.091     0.088
dac_settling (LSB11)            ss       0.077     0.076
dac_settling (LSB11)            ff       0.056     0.053
pump_off_leakage (nA)           ff       0.0003    0.0003
missing_codes_mean, 10 samples  ff       3 to 3.13 3
missing_codes_min, 10 samples   ff       3         3
=============================== ======== ========= ========

After the fix the 16 Cu pattern reads 55.28 mV at mid-scale, 55.50 mV at +0.9 and
55.05 mV at -0.9 of full scale at ff. The shift is 0.13 LSB11 on the 16 Cu pattern,
0.07 on the 8 Cu pattern, and 0.03 or less on the others.

The THD at tt and ff fell by 4 and 8 dB and stays below -72 dB. We take it to come
from the larger channel charge of the input PMOS, which varies with the input and is
drawn through the 500 ohm source, but we have not confirmed this. The THD at ss,
where the row is tightest, did not move.

Input current drawn from the VINP source at +0.9 of full scale, from the inleak bench:

====== ================ ==================
Corner Tracking (nA)    Converting (nA)
====== ================ ==================
tt     0.10             -0.53
ss     0.13             0.03
ff     6.6              -118
====== ================ ==================

A negative current flows into the source. Before the fix the ff figures were 3.4 nA
while tracking and -49 nA while converting.

Tried
-----

- Only the rail PMOS, 16 times wider at L 0.15 (32, 16, 8, 4 and 2 um), with the input
  gates as they were: 0.32 LSB11 at ff and -68.43 dB THD at ss. The plates on VSSA then
  set the shift, and the wide off rail PMOS drew 2.1 uA from the input while it tracked
  at -0.9 of full scale.
- An earlier trial with standard-Vt input PMOS took the shift to 0.02 mV, but the THD
  at ss to -32.9 dB, because neither device of the gate then conducts near mid-rail
  at ss.
- L 0.7 cuts the leak per um by 56, but needs 2.6 times the width for the same
  conductance at 0.65 VDDA, about five times the gate area on SMPB. We did not try it
  in the converter.
