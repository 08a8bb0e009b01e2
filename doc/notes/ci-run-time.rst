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
  - The dac deck sets ``chgtol=1e-13``, which moved no weight by more than 3 uV.
  - The pump and pumpconv decks set ``chgtol=1e-13`` as well. A pump run at tt went
    from 197 to 113 CPU-seconds, and its least and greatest steps moved by 0.004 and
    0.007 LSB11.
  - The idle pump that gave the off-state leakage left the pump deck for a deck of
    its own (pumpleak, 2 s a run). Its 56 devices had been evaluated through all 30
    pump runs, and a pump run at tt went from about 62 to 45 CPU-seconds, with the
    least and greatest steps moved by 0.0012 and 0.002 LSB11.
  - The whole-converter decks (cal, convert, ripple) first ran trapezoidal steps with
    trtol 7 and ``chgtol=1e-13`` (cal with trtol 1). That let the comparator's latch
    decide against its input (note "Ripple code moved with the step control and with
    an input-gate leak at ff"). They now run Gear integration with trtol 10 and the
    default charge tolerance, since trtol 14 still missed decisions of 1 mV at ff. With trtol 14 a cal
    run at ss took 8.1 CPU-minutes against 10.6 before, with the same count, and a
    convert run at tt 5.3 against 3.8; trtol 10 costs somewhat more.
  - The long benches are listed first in signoff/crucal.toml. signoff starts runs in
    the order of the locked rows all the same, so the ripple runs start after the DAC
    and pump runs.

Measured on a quiet machine
  The CI run that found these times shared the machine with a ``make mismatch`` run,
  which more than doubled the wall time of each run. Runs with at most five others
  on the 8-core machine, with ``signoff sim`` at one corner and the times from
  ``/usr/bin/time``, took these CPU-minutes before the step-control change: pump 0.75
  a run (1.0 with the idle pump), dac 0.33, pumpconv 1.3 at ff, cal 7.5, 10.6 and 8.3
  at tt, ss and ff, ripple 11.1 at ss, convert 3.8 at tt, and settle, track,
  dacsettle and noise together 1.3 at ss. With the locked sample counts that adds up
  to about 110 CPU-minutes for the whole sign-off.

Clean-clone CI run of commit 9b6ff2e
  The whole ``.ci/run`` took 28 min on the 8-core machine and 137 CPU-minutes of user
  time, with nothing else running. From each run folder's logs (scripts/run_times.py),
  the runs added up to 143 minutes: ripple 50.3 (three runs of 16.0 to 17.3), cal 31.3
  (longest 11.5 at ss), pump 30.5 (30 runs of 1.0), dac 15.2, convert 7.3, pumpconv
  5.1 and the short benches 3.2. With eight runs at once a pump or dac run takes about
  a third longer than alone. So the CPU budget holds, but the ripple runs exceed 15 min
  and, because they start after the DAC and pump runs, the run exceeds 25 min.

Second round: the ripple runs
  The ripple runs were the last over 15 min, and since signoff starts them after the
  DAC and pump runs, they also set the CI time. Measured on a 3.1 us cut of the ripple
  deck at tt (five conversions, ``rusage all``, ``perf record``): about half the time
  sits in the MOSFET model code, a fifth in the sparse solver, and the circuit has 2532
  equations, five for each MOSFET. A 5 ns step limit in place of 1 ns took 4 % of the
  time points away; Gear of order 3 changed nothing; reading only the 21 observation
  bits that the deck uses took 56 equations away and was not kept, since the three
  whole-converter decks share one logic harness.

Fix, second round
  - The two sampling drivers' output stages (SMPD and SMPB) are drawn as one device a
    side with m, with the fingers of the kit's inv_8 and inv_16 they replace: 44
    devices and 220 equations fewer in every whole-converter run. Each finger now has
    its junction areas, which the kit's cell netlist leaves out.
  - The ripple deck runs two clean conversions before the rippled ones instead of
    four, and takes its 5 ns step limit; NMC_SUM is loaded during conversion 0, so the
    reference is conversion 1.
  - With ``signoff sim`` at one corner, three corners at once on the otherwise quiet
    8-core machine, the ripple runs took 8.2, 9.2 and 8.9 CPU-minutes at tt, ss and ff
    (``/usr/bin/time``), against 12.9 for the previous deck at tt with four other runs
    beside it. The clean code read 460 and the ripple figure 0 LSB at all three corners,
    as before. After the driver change, ``signoff sim`` of track, settle and dacsettle
    at tt, ss and ff read THD -68.588 dB at ss (-68.59 in the clean-clone CI run of
    9b6ff2e), settling 0.0625 LSB11 at ff (0.060) and DAC settling 0.0915 LSB11 at tt
    (0.091): no figure moved by a tenth of its margin.

Clean-clone CI run of commit 0610907
  The whole ``.ci/run`` took 14 min on the 8-core machine and 80 CPU-minutes of user
  time, with nothing else running. By scripts/run_times.py: ripple 22.7 (three runs of
  7.4 to 7.7), cal 20.5 (longest 7.1 at ss), pump 19.0 (30 runs of at most 0.8), dac
  8.4, convert 3.9, pumpconv 3.4 and the short benches 1.8; 79.6 run-minutes in all.
  The ripple runs started at 5.6 min. The machine ran faster than in the run of
  9b6ff2e: the cal runs, changed only by the drivers, took 7.1 min at ss against 11.5.
  The budget holds: 80 of 150 CPU-minutes, 14 of 25 min, no run over 15 min. The
  ``minutes`` of each long bench stay at twice the slower run's times or more.

Clean-clone CI run of commit 721623f
  The same decks and netlists once more, after the mismatch table and the docs: 19 min
  and 94 CPU-minutes of user time, ripple 35.5 run-minutes (longest 12.2), pump 18.9,
  cal 18.7 (7.2 at ss), dac 7.5, convert 5.4, pumpconv 4.4, the short benches 2.4;
  92.8 in all, every figure as in the run of 0610907. Nothing else ran on the machine
  in either run, so the 1.6 times longer ripple runs are the machine's own speed. At
  the slower speed the budget still holds, with 2.8 min to spare on the longest run.

Clean-clone CI run of commit e38f4ec
  The landing that adds the model, agree, offset, inleak, logic and flow benches. The
  whole ``.ci/run`` took 40 min on the 8-core machine and 268 CPU-minutes of user time,
  with nothing else running: ripple 62.9 run-minutes (longest 21.5), cal 45.8 (longest
  16.6), pump 44.9, agree 33.4 (longest 11.2), dac 15.7, offset 13.1, model 11.1,
  convert 10.8, pumpconv 8.3, flow 7.0 and the short benches 6.7; 259.6 in all. The
  budget is missed on every count, and the miss stands in signoff/pending.

  Most of it is the machine. On the same quiet machine one pump run of commit 74b6436,
  the previous landing, took 78 s and one of e38f4ec 83 s, where the CI run of 721623f
  averaged 38 s a pump run with eight at once. The old benches took 2.1 to 2.4 times
  their minutes in that run. The new benches add 67 run-minutes, which at the previous
  machine's speed would be about 30, for about 115 in all.

Next
  - The agree bench repeats the convert deck at tt, which the power row already runs.
    The locked rows name both benches, so only a cheaper deck serves here.
  - The offset row runs 15 samples of a 1.67 us deck of the whole core. A comparator
    on a lumped load would cost less, but it would no longer see its own top plates.
  - The whole-converter decks still spend their time at the clock edges (above).

Third round: step control outside the decision windows
  The decision windows (note "Comparator decisions followed the time step") brought the
  run back over budget: ripple 20.1 CPU-minutes at tt, cal 13.7 at ss, convert 8.7 at
  tt, about 270 CPU-minutes for the whole sign-off. The windows stay as they are, so
  only the control outside them, the devices and the lengths were open.

  We cut the ripple deck as signoff writes it at ss to 2.2 us (the two clean
  conversions and two rippled ones) and ran it directly with ngspice and ``rusage all``,
  with our three runs and other workers' runs on the 8-core machine. Under the committed
  control (trapezoidal, trtol 7, chgtol 0.1 pC) the cut took 103 CPU-seconds for 11764
  accepted and 1330 rejected time points, 44822 iterations and 70 s of device loading.
  Half of the accepted points lie inside the windows, about 22 a nanosecond where the
  corners come four a nanosecond. After each breakpoint ngspice restarts at first order
  with a tenth of the distance to the next corner as its step, so every 250 ps corner
  costs four or five points whatever the tolerances. A quarter of the points lie in the
  3 ns after each CLK rise (clock buffer, bridges, drivers and the DAC settling), and the
  rest are spread over the quiet parts of the cycle and the ripple's own edges. The
  comparing cycles take 600 to 670 points each against 200 to 280 in cycles 1 to 3.

  ==========================================  ===========  ========  ========  ==========
  Control outside the windows (2.2 us cut)    CPU-seconds  Accepted  Rejected  Iterations
  ==========================================  ===========  ========  ========  ==========
  trtol 7 (committed before)                  103          11764     1330      44822
  trtol 15                                    92           9933      775       37752
  trtol 25                                    91           8924      372       33504
  trtol 15, reltol 0.2 %                      74           8407      242       30936
  trtol 25, reltol 0.3 %                      54           7748      95        28721
  ==========================================  ===========  ========  ========  ==========

  Each setting kept xtrtol equal to trtol and the 0.1 pC charge tolerance, and every cut
  read a clean code of 460. The relative tolerance, not trtol, cuts the iterations, since
  it also loosens the Newton convergence test. We took trtol 15 with reltol 0.2 %
  (decide.sp) as the smaller step of the two that paid.

  The whole ripple deck at ss took 16.7 CPU-minutes under the committed control
  (``signoff sim``, 16.7 min of wall time) and 8.0 under trtol 15 and reltol 0.2 %
  (the same run.sp with the options line changed, run directly with ngspice). Both read a
  clean code of 460 and a ripple figure of 0 LSB. The committed deck ran over the 15 min a run
  may take at ss, and the new one ends about 7 min short of it.

  The trip bench's reference used to run under the included options with a 9.9 ps
  step, so a looser reltol would have loosened the reference as well. It now resets
  trtol, xtrtol and reltol to 7, 7 and 0.1 % before the reference run, which is the
  reference as it was. With the new options the row read 0 LSB11 at tt, ss and ff
  (``signoff sim ... trip``, 0.49, 0.56 and 0.72 CPU-minutes).

  The convert deck at tt under the new options (``signoff sim``, with our two other
  runs and other workers' runs beside it) took 5.5 CPU-minutes, against 8.7 recorded for
  the committed windows in the decision note (not rerun here). It read 116, 238, 360,
  482, 603, 725, 847, 968, 1096, 1205, 1327, 1449, 1570, 1692, 1814 and 1935, and a power
  of 13.52 uW (13.42 before). Two codes moved by one. x = -300 (724 to 725) lies 0.093 mV
  from a threshold in this run and 0.034 mV in the halved-step run on commit 930fb1f,
  which read 725 as well. x = -542 (481 to 482) lies 0.205 mV from a threshold in this
  run and 0.152 mV in the halved-step run, about 0.1 LSB11, and the old Gear decks read
  482 there too. Both inputs are ones whose code already followed the step pattern.

  The cal deck at ss under the new options took 6.6 CPU-minutes, against 13.7 recorded
  in the decision note. It recovered 6 against the DAC's own 6 (stair_falls 0): the
  staircase read 1015, climbed one code at a time to 1020 with one to three conversions
  on each code, and jumped by 7 to 1027. The trip row, the convert codes and the
  staircase hold, so the new options stay in decide.sp, where the convert, cal, ripple
  and offset decks take them.

  The pump deck does not include decide.sp and has no comparison to protect, so it was
  tried on its own. One deck of sample 1 at tt, as signoff writes it, ran directly with
  ngspice and ``rusage all``:

  ====================================  ===========  ========  ========  ========  ========
  Control (all with chgtol 0.1 pC)      CPU-seconds  Accepted  Rejected  Least     Greatest
  ====================================  ===========  ========  ========  ========  ========
  trtol 7 (committed)                   85           5798      1506      0.35821   0.38181
  trtol 15                              51           4565      852       0.34746   0.39657
  trtol 25                              56           3510      548       0.31333   0.42625
  reltol 0.2 %                          53           4777      1055      0.35618   0.39298
  trtol 15, reltol 0.2 %                55           2951      297       0.34679   0.38285
  ====================================  ===========  ========  ========  ========  ========

  Steps are in LSB11. Every looser setting moved the least or the greatest step by more
  than 0.01 LSB11 (reltol 0.2 % alone moved the greatest by 0.011), so the pump deck keeps
  its control. The 64 pulses take about 880 iterations each, and the charge that each
  pulse moves follows the truncation error of the pump's own edges. The ten samples at tt
  took 18.7 CPU-minutes under ``signoff sim`` (1.9 a run, with two other runs beside them).

  Three more ``signoff sim`` runs went side by side under the new options. The ripple
  deck at tt took 10.3 CPU-minutes (20.1 recorded in the decision note) and read a clean
  code of 460 and a ripple figure of 0 LSB. The cal deck at ff took 7.2 (13.1 recorded)
  and recovered 6 against 6 with no fall. The convert deck at ff took 5.7 (10.4 recorded)
  and read 116, 238, 360, 482, 603, 724, 847, 968, 1096, 1205, 1327, 1449, 1570, 1691,
  1814 and 1935 with a power of 18.34 uW (18.21 before). The ff codes of the committed
  windows were not recorded, so they are not compared here.

  The agree bench under the new options (``signoff sim`` at tt, ss and ff, commit
  9654053) read max_diff_lsb 1 at tt, with x = -542 and x = +910 one code off within
  0.066 and 0.029 LSB11 of their thresholds, and 0 at ss. At ff it failed on two inputs
  beyond the trip-point tolerance (note "Model agreement rested on a numerical offset"),
  as it had under the old options on three. ``make halved-step`` on the same commit moved
  none of the sixteen codes (doc/halved-step.rst).

Clean-clone CI runs of commit 334a964
  Two runs of ``.ci/run`` went at once from fresh clones with an empty HOME, one pinned
  to cores 2 to 7 (``taskset -c 2-7``) and one to cores 0 and 1 (``taskset -c 0,1``),
  so neither shared a core with the other or with any other simulation, but they shared
  the memory and the cache. The six-core run exited 0 in 53 min with 260 CPU-minutes of
  user time; carray signed off and crucal was open on model_agreement alone, which
  stands in signoff/pending. By scripts/run_times.py: pump 49.5 run-minutes (30 runs,
  longest 2.1), ripple 42.3 (longest 14.3), agree 28.4 (9.6), cal 25.9 (8.8), model
  20.0 (6.7), dac 19.9, offset 16.6, pumpconv 13.0, flow 9.8, convert 6.9 and the short
  benches 11.8; 244 in all, and the three faults took 11 min more.

  Against the run of e38f4ec the whole-converter benches fell (ripple 62.9 to 42.3, cal
  45.8 to 25.9) although every comparison now has its window, but the decks that did
  not change ran slower: pump 44.9 to 49.5, dac 15.7 to 19.9, pumpconv 8.3 to 13.0. The
  machine was slower with two runs on it, so the old decks' figures are 10 to 55 %
  above the earlier run's. The budget is still missed: 260 of 150 CPU-minutes, no run
  over 15 min.

  The two-core run shared memory with the six-core one for its first 53 min. Its spec
  check took 102 min and passed 26 of 27 rows, as on six cores, with 197 run-minutes
  (pump 51.0, ripple 30.6, cal 25.0, dac 19.6, agree 18.1, model 17.4, flow 10.4).
  It was stopped at 117 min in the last model run of its last fault, so it did not
  finish inside 100 min. Once the six-core run ended, its ripple and agree runs ran
  about a third faster than the six-core run's.


The pump deck's step control against a reference
  The pump deck, the largest single cost (30 runs), was run directly for its first
  eight pulses (sample 1 at tt, as signoff wrote it) under its committed control, under
  looser control, and under a reference with trtol 1 and a relative tolerance of
  0.001 % (no signoff init file, so the figures compare only with each other). The
  reference's steps fell smoothly from 0.6002 to 0.5967 mV; the committed control's lay
  2.5 to 8.5 uV above them (0.005 LSB11 at most) in 20 CPU-seconds; trtol 15 with a
  relative tolerance of 0.2 % scattered by up to 49 uV (0.03 LSB11) in 15 CPU-seconds,
  and trtol 15 alone by up to 37 uV. Device bypass (``option bypass=1``) added time
  points and took longer. The staircase feeds the model's calibration, where an error of
  0.03 LSB11 a step is a tenth of the step, so the pump deck keeps its control. This is
  the fourth recorded attempt on the run time; the locked samples of the pump and dac
  benches (60 runs) and the whole-converter benches keep it above 150 CPU-minutes.

Clean-clone CI runs of commit 7157f8d
  The landing that adds the kick deck to the model and agree benches. Two runs of
  ``.ci/run`` went at once from fresh clones with an empty HOME, pinned to cores 2 to 7
  and to cores 0 and 1. The six-core run exited 0 in 61 min with 291 CPU-minutes of
  user time, SIGNOFF PASS for crucal (27 of 27 rows, 3 of 3 faults) and carray. By
  scripts/run_times.py: pump 60.8 run-minutes (30 runs, longest 2.3), ripple 39.5
  (longest 13.8), agree 31.1 (11.7), cal 30.5 (10.5), dac 22.0, model 21.9 (7.6),
  offset 18.1, pumpconv 14.5, flow 11.4, convert 7.5 and the short benches 13.3; 270.8
  in all, and the faults took 15 min. The pump deck did not change and took 60.8
  against 49.5 run-minutes in the run of 334a964, so the machine was slower again.

  The two-core run, beside the six-core one for its first 61 min, exited 0 with SIGNOFF
  PASS for both configurations in 136 min and 250 CPU-minutes of user time: its spec
  check took 114 min (227.4 run-minutes: pump 53.8, ripple 34.9, cal 31.0, agree 25.1,
  dac 21.1, model 15.6, offset 14.4, flow 11.2) and its faults 21 min. It does not
  finish inside 100 min, and the miss stands in signoff/pending.
