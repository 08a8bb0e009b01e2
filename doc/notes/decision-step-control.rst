Comparator decisions followed the time step
===========================================

Every deck in which the comparator decides now includes benches/decide.sp, written by
benches/decide.py. It forces time points across each comparison and sets looser step
control everywhere else:

- In the whole-converter decks (convert, cal, ripple, through benches/converter.sp) a
  PWL source on a spare node toggles every 250 ps for 6 ns from 50 ps after each CLK fall
  of cycles 4 to 14, and repeats every 500 ns conversion frame (``td`` and ``r``), so
  ngspice sets a breakpoint at each corner. Cycles 0 to 3 and 15 have no window.
- The offset deck gets the same window after each of its own 40 CMP_CLK rises.
- Outside the windows every such deck runs trapezoidal steps with trtol 15 (xtrtol 15
  under d_cosim), a relative tolerance of 0.2 % and a charge tolerance of 0.1 pC, in
  place of Gear with trtol 10. The tables below were measured with trtol 7 and the
  default relative tolerance, and the later change is in the note "Whole-converter
  benches ran into their time-outs" (third round).

Cause
-----

Local truncation error is judged on node voltages and capacitor charges, never on a
differential of a fraction of a millivolt, so nothing held the step short while the
StrongARM latch regenerated. Under the decks' old control (Gear, trtol 10, 1 ns largest
step) the comparator on the converter's top plates did not trip anywhere from -3 to +3
LSB11 at tt and ff, and at ss its trip point lay 1 to 3 LSB11 from that of a 9.9 ps
step. In the design review ("Review of the model landing") the noiseless offset deck
read a decision band of 0.71 to 3.91 mV, and the model took a numerical offset of
+1.42 mV at tt from it.

A window has to outlast the slowest decision that matters at the slowest corner. On
the trip bench (below), with inputs of 0.01 LSB11 either side of the trip point, the
latch outputs stood half a supply apart 2.9, 5.3 and 2.0 ns after the CLK fall at tt,
ss and ff (CMP_CLK rises about 0.3 ns after the CLK fall). Windows of 4 ns at 100 ps
had ended inside the regeneration at ss: the cal staircase went 1015, 1017, 1018, 1017,
1015, 1018 with a false count of 2 (design review, "Review of the next two steps of
the plan").

Trip bench
----------

benches/trip.sp holds crucal_comp on floating top plates of the converter's size (720 fF
a side from the bottom plates, 14 fF between the plates and 43 fF to ground), its
outputs into the logic's input bridges, and CMP_CLK at the converter's timing. The
bottom plates step through 22 levels from -3 to +3 LSB11, down to +/-0.01 LSB11 about
zero, one a decision. The deck runs under the included step control and then with a
9.9 ps largest step, trtol 7 and a relative tolerance of 0.1 %, and the row (trip_point_step_control, at most 0.1 LSB11 at tt, ss
and ff) takes the largest distance from the reference's trip point of a level where the
two runs decide differently. The reference must trip once inside the sweep, or no
figure is printed. With a 10 ps largest step ngspice stopped with a timestep too small
at CMP_CLK corners that fall midway between 10 ps points, so the reference takes 9.9 ps.

``signoff sim signoff/crucal.toml trip --corner X``, schematic of crucal_comp, about
0.75 CPU-minutes a run:

=============================================  ========  ========  ========
Step control                                   tt        ss        ff
=============================================  ========  ========  ========
Gear, trtol 10, no windows (old decks)         3         1         3
Trapezoidal, trtol 7, chgtol 0.1 pC, no windows          3
Same, windows 6 ns at 1 ns                               0.01
Same, windows 6 ns at 0.5, 0.3 or 0.2 ns                 0
Same, windows 6 ns at 0.1 ns                   0         0         0
Same, windows 6 ns at 0.25 ns (committed)      0         0         0
=============================================  ========  ========  ========

The figures are LSB11, and 3 means that the deck never tripped inside the sweep. A
blank was not run.

The first cut of the bench started the bottom plates at -3 LSB11, so the operating point
left the floating top plates level there, and every level read 2 LSB11 high. The bottom
plates now start level and step to -3 LSB11 before the first decision.

Whole converter
---------------

Each setting ran the convert deck at tt and the cal deck at ss
(``signoff sim signoff/crucal.toml convert --corner tt``, ``... cal --corner ss``), extracted
array and schematics elsewhere, with at most three of our runs and other workers' runs
on the 8-core machine. CPU-minutes are from ``/usr/bin/time``.

===================================================  =======  =======  ==============================
Setting                                              convert  cal ss   Codes and count
===================================================  =======  =======  ==============================
Gear, trtol 10, no windows (old decks)               13.5     21.5     count 6
Trapezoidal, trtol 7, chgtol 0.1 pC, 6 ns at 100 ps  14.4     19.4     count 6, staircase rises
Same, 6 ns at 250 ps (committed)                     8.7      13.7     count 6, staircase rises
===================================================  =======  =======  ==============================

Against the old decks the committed setting moved three of the sixteen convert codes by
one: x = -542 (482 to 481), -300 (725 to 724) and +910 (1936 to 1935). The deck now prints
the smallest top-plate difference at a comparing CLK fall of each conversion, and the
last two inputs lie 0.037 and 0.039 mV from a threshold, about 0.02 LSB11, so the code
of either can follow any change of the step pattern. The 100 ps and 250 ps runs differ
only at x = -300. The power read 13.77 uW under the old decks and 13.42 uW under both
new settings.

The cal deck prints each staircase conversion's code, read from CMP_N at the eleven
decisions because DRAW holds during calibration, and its delta, and calrun.py counts the
conversions whose code fell (stair_falls). Under both new settings the staircase at ss
read 1014 in the reset conversion, then climbed one code at a time to 1020 with one to
four conversions on each code, and jumped by 7 to 1027, a count of 6 with no fall.

Under the committed setting the cal deck at ff recovered 6 against the DAC's own 6
(7 under the old decks, which stepped over a partial code), with a staircase from 1014
to 1020 and a jump of 7, in 13.1 CPU-minutes. The ripple deck at tt read a clean code of
460 and no change under the ripple, in 20.1 CPU-minutes, with three other runs on the
machine. The convert deck at ff took 10.4 CPU-minutes and read a power of 18.21 uW; its
nearest input to a threshold (x = -784, code 238) lies 0.017 mV from it. We did not run
the convert deck at ss, the cal deck at tt or the ripple deck at ss and ff.

The offset deck, run directly with ngspice on one signoff deck of sample 1 at tt (the
same mismatch draw in each run), read:

====================================  ==========  ========  ===========
Step control                          Offset, mV  Band, mV  CPU-seconds
====================================  ==========  ========  ===========
Gear, chgtol 0.1 pC, no windows (old)  -1.571      0.72      57
Trapezoidal, 6 ns at 100 ps            -0.963      0.50      118
Trapezoidal, 6 ns at 250 ps            -0.962      0.50      73
Trapezoidal, 6 ns at 50 ps             -0.964      0.50      188
Gear, 6 ns at 250 ps                   -0.961      0.50      82
====================================  ==========  ========  ===========

The band is the sweep's own step at that offset. The direct runs share one mismatch
draw, but not the one of signoff's own run of the same deck, which read -4.91 mV and an
LSB-array unit of 1.798 mV (1.801 mV in the direct runs), so they are compared only with
each other. The draws differ because signoff's ngspice reads the .spiceinit in its own
spice folder (SPICE_USERINIT_DIR; ngbehavior=hsa among others): the same deck of sample 1
run directly with that folder named read -4.905 mV, as signoff's run did, and -0.964 mV
without it (note "Comparator kickback came back through the DAC's switches"). The windows move the offset by 0.6 mV,
a third of an LSB-array unit, and at 250 ps they cost 1.3 times the old deck.

Halved step
-----------

``make halved-step`` runs the convert deck at tt as committed and again with the window
corners every 125 ps, and writes the sixteen codes of both, with each input's distance
to the nearest threshold, to doc/halved-step.rst. In its run on commit 930fb1f one code
moved by one (x = -300, 724 to 725), the input that lies 0.034 mV (0.02 LSB11) from a
threshold, and the other fifteen held. The 100 ps runs read 725 there as well. The plain
run took 8.9 CPU-minutes and the halved run 10.1.
