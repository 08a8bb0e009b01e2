Crossed corners
===============

The locked corners pair slow transistors with low supply, cold and high res/cap, and
fast transistors with high supply, hot and low res/cap. That pairing can hide a
mechanism that cancels along it, such as the pump's packet shrinking at ff while the
MIM capacitance falls, and it can miss one that peaks elsewhere, such as the input
gates' resistance at mid-rail in a skewed process. We therefore ran the shortest
bench of each block once at eight crossings of the specification's ranges (supply
1.62 to 1.98 V, -40 to 85 C, tt/ss/ff/sf/fs, res and cap both low or both high), with
no mismatch.

Corners
-------

VDDD is at the level of VDDA in every corner, as in the locked ones.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA, VDDD (V)
     - Temperature (C)
     - Res and cap
   * - ss_cold_high
     - ss
     - 1.98
     - -40
     - high
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - low
   * - ss_passives_low
     - ss
     - 1.62
     - -40
     - low
   * - ff_passives_high
     - ff
     - 1.98
     - 85
     - high
   * - sf
     - sf
     - 1.62
     - -40
     - high
   * - fs
     - fs
     - 1.62
     - -40
     - high
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low

The skewed processes are taken at 1.62 V and -40 C with high res/cap, where the
switches have the least overdrive and carry the most charge.

Benches
-------

sweeps/crossed.toml reuses the decks of the main configuration unchanged: dac (with
its code map) for the DAC and its switches, pump for the pump, settle and track for the
input gates, dacsettle for the switches at a decision, and noise for the comparator.
Its rows carry the limits of the matching rows of the main configuration, without
mismatch samples. It is a sweep outside CI, kept out of signoff/ so that CI's run of every configuration
there leaves it out, and it runs with ``make crossed``.

Every figure but the comparator noise comes from the C-only extraction of the drawn
crucal_carray, with the other blocks as schematics (transistors with estimated wire
loads). The comparator noise comes from the comparator's schematic alone. signoff's
status column reads "on the schematic" for all of them.

Results
-------

The figures below come from one ``make crossed`` (``signoff run sweeps/crossed.toml``,
eight runs at once on the otherwise quiet 8-core machine) on the tree of commit 0610907
with the pumpleak bench and its row added to the sweep, which the commit that records
this table carries. It ended in SIGNOFF PASS, and no row was missed at any corner. The
first such run, on commit 3b7a078 before the sampling drivers were drawn with m and
before the pump deck lost its idle pump, read the same figures within 0.01 LSB11 for
the pump steps and within 0.1 dB for THD. For comparison, the last three lines come
from a scratch configuration (not committed) that ran the same benches and rows,
nominal, at the locked corners on commit 3b7a078, without the leakage bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Missing codes, mean
     - Missing codes, least
     - Pump step, least (LSB11)
     - Pump step, greatest (LSB11)
     - Pump leakage (nA)
     - Settling (LSB11)
     - THD (dB)
     - DAC settling (LSB11)
     - Comparator noise (uV)
   * - Limit
     - 2 to 5
     - at least 1
     - at least 0.2
     - at most 0.6
     - at most 0.05
     - at most 0.5
     - at most -66
     - at most 0.25
     - at most 600
   * - ss_cold_high
     - 3.00
     - 3
     - 0.326
     - 0.344
     - 9.9e-08
     - 0.00084
     - -81.7
     - 0.059
     - 237
   * - ff_hot_low
     - 3.13
     - 3
     - 0.402
     - 0.442
     - 0.0003
     - 0.043
     - -77.8
     - 0.058
     - 433
   * - ss_passives_low
     - 3.00
     - 3
     - 0.420
     - 0.435
     - 4.4e-08
     - 0.012
     - -70.1
     - 0.11
     - 311
   * - ff_passives_high
     - 3.00
     - 3
     - 0.254
     - 0.278
     - 0.0003
     - 0.061
     - -80.4
     - 0.0017
     - 351
   * - sf
     - 3.00
     - 3
     - 0.293
     - 0.306
     - 4.4e-08
     - 0.0014
     - -74.9
     - 0.073
     - 268
   * - fs
     - 3.00
     - 3
     - 0.305
     - 0.318
     - 3e-07
     - 0.011
     - -70.0
     - 0.07
     - 308
   * - ss_hot
     - 3.00
     - 3
     - 0.307
     - 0.327
     - 0.00029
     - 0.0029
     - -73.9
     - 0.11
     - 508
   * - ff_cold
     - 3.00
     - 3
     - 0.417
     - 0.448
     - 2.2e-07
     - 0.00069
     - -79.3
     - 0.077
     - 210
   * - tt (locked, nominal)
     - 3.00
     - 3
     - 0.359
     - 0.385
     - not run
     - 0.0021
     - -78.4
     - 0.091
     - 334
   * - ss (locked, nominal)
     - 3.00
     - 3
     - 0.303
     - 0.340
     - not run
     - 0.012
     - -68.6
     - 0.077
     - 311
   * - ff (locked, nominal)
     - 3.00
     - 3
     - 0.351
     - 0.393
     - not run
     - 0.063
     - -80.3
     - 0.056
     - 351

In the first run (commit 3b7a078), Nmc from the dac bench's bit weights (32 - 31 w5
over the sum of the LSB weights) lay between 3.38 and 3.45 at the crossed corners,
inside the planned 3.05 to 3.65. It was not worked out again for this run.

This run took 10.6 CPU-minutes of user time and 1.4 min on 8 cores (``time``). The run
minutes of each bench come from each run folder's logs (scripts/run_times.py), with
eight runs at once.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, all runs
     - Longest run, min
   * - pump
     - 8
     - 4.4
     - 0.6
   * - settle
     - 8
     - 2.6
     - 0.4
   * - dac
     - 8
     - 1.8
     - 0.3
   * - dacsettle
     - 8
     - 1.1
     - 0.1
   * - track
     - 8
     - 0.9
     - 0.1
   * - pumpleak
     - 8
     - 0.1
     - 0.0
   * - noise
     - 8
     - 0.0
     - 0.0

Margins and their causes
------------------------

No block stopped working and no row was missed, so nothing needs a mend. The smallest
margins are these.

Pump step
  The least step is 0.254 LSB11 at ff_passives_high and the greatest 0.448 at
  ff_cold (0.253 and 0.450 in the first run), against 0.303 to 0.393 over the locked corners. The packet is junction and
  overlap charge, but LSB11 at the top plate is set by the MIM units, so the step in
  LSB11 goes as one over the MIM capacitance. The kit's cap corners put a 3 um unit at
  16.6 fF (low) and 23.5 fF (high), 41 % apart, and ff_passives_high reads 0.72 times
  the locked ff. The locked corners pair the largest packet (ss) with cap high and the
  smallest (ff) with cap low, which cancels most of it (note "Pump step followed the
  MIM corner"). The crossings add the two instead. Cold adds to the top end, because
  the series switch then has less overdrive and loses less channel charge to x.
  Five fixed-seed mismatch samples at ff_passives_high read 0.251 to 0.257 LSB11, and
  the pumpconv bench, nominal at the same corner, read 0.270 (scratch runs, not
  committed). The smallest step therefore keeps about 0.05 LSB11 above its limit.

Sampling distortion
  The worst crossings are fs (-70.0 dB) and ss_passives_low (-70.1 dB), both better
  than the locked ss (-68.6 dB), so ss stays the corner that bounds this row. The
  held input lags by the gate's on-resistance times the tracking current, and the
  current peaks where the sine crosses mid-rail, so the resistance at VCM counts most.
  A DC sweep of the 16 Cu input gate (scratch, gates at the rails) gave these
  resistances at 0.81 V: 298 ohm at ss, 223 ohm at fs, 154 ohm at ss_hot and 79 ohm at
  sf. At sf the fast low-Vt PMOS conducts at mid-rail and the resistance peak moves up
  to about 1.0 V, where the sine is slower. At fs the slow PMOS leaves mid-rail to
  the NMOS alone. ss_passives_low has the transistors of ss with 29 % less MIM
  capacitance a unit, so it carries less tracking current and gains 1.5 dB.

DAC settling
  Every corner reads its largest residue on step 0, the step that puts the bottom
  plates on VCM after the sample, and the largest are at ss_passives_low (0.108 LSB11)
  and ss_hot (0.105). In a scratch run at ss_passives_low the top-plate difference
  crept by 150 uV over the 100 ns of that step, almost all of it on TOPP, while the
  comparator's tail node rose from 0.93 to 0.98 V. With CMP_CLK held low the tail
  floats, and after the top plates jump the input pair charges it in subthreshold,
  drawing gate charge from TOPP. Hot corners add the top-plate leakage, which pulls
  the other way. At ff_passives_high the two nearly cancel at the bench's sample
  instants, hence its 0.0022 LSB11. The bench counts the creep after the decision
  instant, which a real CMP_CLK edge cuts short by discharging the tail, so it
  overstates this term.

Settling
  ff_passives_high (0.061 LSB11) reads as the locked ff (0.063). Both come from the
  leakage left at 1.98 V and 85 C (note "Sampled charge 0.9 LSB11 off at ss and
  0.66 LSB11 off at ff"), which the passives do not change.

Pump leakage
  The idle pump leaks 0.0003 nA into a plate at the three hot corners (ff_hot_low,
  ff_passives_high, ss_hot), as at the locked ff, and under 0.000001 nA cold: more
  than a hundred times inside 0.05 nA. Temperature sets it; the process and the
  passives barely move it.

Comparator noise
  The noise deck holds its integration time (1.45 ns) and trigger level from
  transient runs at tt, so its figure at another corner uses the tt point. In a
  scratch transient with a 1 mV input the comparator decided correctly at every
  corner within 4 ns, and its integration time ran from 0.75 ns (ff and
  ff_passives_high) to 3.1 ns (ss and ss_passives_low), against 1.56 ns at tt by the
  same measure. When we scaled the deck's integration time and trigger level by each
  corner's transient against the one at tt, the estimate
  read 617 uV at ff and ff_passives_high, 480 uV at ff_hot_low, 360 uV at ss_hot and
  at most 334 uV elsewhere. The locked row holds at tt only, where the specification
  sets it, and the row here is met with the deck as it stands, so this is no miss. It shows that the deck understates the noise at fast and
  hot corners. If the limit is ever applied there, the integration point should come
  from a transient at each corner, and the integration capacitors (xmcap1 and xmcap2)
  could grow to lengthen the window at ff.

Not run
-------

- The whole-converter benches (cal, convert, ripple) and the pumpconv bench, except
  the one scratch pumpconv run at ff_passives_high.
- Mismatch, except the five scratch pump samples at ff_passives_high.
- The skewed processes at 1.98 V or 85 C, and typical res/cap at the extremes.
- The comparator's decision time and offset as rows (the decision time was seen only
  in the scratch transient, and the offset was not run).

The scratch runs named above (mismatch, locked corners nominal, gate resistance,
comparator transient, rescaled noise) are not committed and are not part of
``make crossed``.
