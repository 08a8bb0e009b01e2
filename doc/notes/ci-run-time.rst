Whole-converter benches ran into their time-outs
================================================

The first landing's CI took 38 min and about 200 CPU-minutes on 8 cores, with ripple
runs of 25 min against the 30 min a bench may take. On a busier machine the cal run at
tt, the three ripple runs and the convert run all timed out.

Cause
  We ran four conversions of the convert deck at tt with ``rusage all`` (no
  ``.spiceinit``, machine loaded by other runs). Three quarters of the time is device
  evaluation: 396 MOSFETs at about 2.7 ms an iteration. About 230 time points fall in
  each 31.25 ns cycle, most of them within 2 ns of the two clock edges, where the
  clock, the bridges, the drivers and the comparator switch together. Quiet stretches
  take the 1 ns maximum step, so the cost lies in the edges and cannot be removed
  without slower edges.

  d_cosim lowers trtol from 7 to 1 for the whole circuit. With the defaults the four
  conversions took 470 CPU-seconds (35688 time points, 14177 rejected); with
  ``set xtrtol=7`` 262 s (18341, 5873). Of the tolerances, only the charge tolerance
  mattered: ``chgtol=1e-13`` with trtol 7 took 161 s (11075 points), and the four codes
  read 116, 238, 360 and 481 as with trtol 7 alone. Trtol 1 gave 359 for the third,
  an input that lies within a fraction of an LSB11 of a threshold. abstol=1e-11 saved
  nothing, method=gear was slower, and device bypass stalled the run.

  The calibration is more sensitive. Over a cal run at tt the sixteen staircase steps
  read 0.64 mV within 1 % with trtol 1, but scattered by up to 7 % with trtol 7 and by
  10 % with trtol 7 and chgtol=1e-13, and one run with trtol 7 recovered a count of 7
  against the DAC's 6. Trtol 1 with chgtol=1e-13 kept the steps within 1 % and the
  count at 6 in half the time.

  Removing the pump from the circuit took 19 % off a two-conversion run, in line with
  its 66 of 396 devices, so device count sets the rest of the cost. The pump bench
  spends its time in the 64 pulses, about 880 iterations each (note "Pump bench run
  time").

Fix
  - The ripple and convert decks set ``xtrtol=7`` and ``chgtol=1e-13``; the cal deck
    keeps trtol 1 and sets ``chgtol=1e-13``; the dac deck sets ``chgtol=1e-13``,
    which moved no weight by more than 3 uV.
  - The pump and pumpconv decks set ``chgtol=1e-13`` as well. A pump run at tt went
    from 197 to 113 CPU-seconds, and its least and greatest steps moved by 0.004 and
    0.007 LSB11.
  - The long benches are listed first in signoff/crucal.toml, so they start first.
  - The ripple deck later moved to Gear steps with trtol 10 and the default charge
    tolerance, because trtol 7 with 0.1 pC let its comparator decide against its input
    (note "Ripple code moved with the step control and with an input-gate leak at ff").
