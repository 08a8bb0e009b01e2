Model agreement rested on a numerical offset
============================================

The agree bench used to hand the model the offset that the offset deck reads and to
take the input gain from the sum of the MSB weights, and it passed whenever no code
differed by more than 1. At tt the offset deck reads +1.417 mV (0.888 LSB11) with a
decision band of 0.706 mV (0.442 LSB11). With that offset the model read one code above
the transistors on 10 of the 16 inputs (agree bench at tt by ``signoff sim``, extracted
array, schematic elsewhere, commit 26925e6). Eight of the ten lie 0.13 to 0.70 LSB11
from the threshold between the two codes, so the model was wrong on them and the row
was met only because one code is its limit.

Cause
  The offset deck's decisions follow the time step: under Gear, trtol 10 and a 1 ns
  largest step the comparator decides in a long transient without time points forced
  across its regeneration, and its offset is the step control's. The input gain was not
  the cause here. The gain deck reads 0.878308 at tt against 0.878318 for the MSB
  weights' sum over VDDA, 0.001 % apart, and 0.878241 with every plate on VCM, where
  each top plate sits 0.7 V from VCM.

Fix
  - The model's input gain comes from the gain deck at the corner (doc/model.rst).
  - The agree bench converts the offset deck's band into LSB11 and fails without a
    figure when it is wider than 0.3 LSB11.
  - Each input's signed difference and its distance to the model's thresholds are
    printed. A differing input is allowed only within 0.1 LSB11 (the trip point's
    tolerance) of the threshold between the model's code and the transistors' code.

Checked
  The same tt logs replayed with the model's offset set to 0, with no new simulation:
  two inputs differ, x = -542 and x = -300, both one code higher in transistors, at
  0.100 and 0.029 LSB11 from their thresholds, so the bench would pass with
  max_diff_lsb 1. The first lies on the tolerance itself.

After the decision windows
  With benches/decide.sp in every deck (agree bench by ``signoff sim`` on commit
  f21d017, extracted array, schematic elsewhere) the offset deck reads -0.0005 LSB11
  with a band of 0.013 LSB11 at tt and -0.003 LSB11 with a band of 0.012 LSB11 at ff.
  At tt 15 of the 16 inputs agree exactly and x = +910 reads one code lower in
  transistors, 0.002 LSB11 from the threshold between the two codes, so the bench
  passes with max_diff_lsb 1.

Not fixed
  At ff some inputs differ by one code farther from the threshold between the two
  codes than the trip-point tolerance. On commit f21d017 (trtol 7 outside the windows)
  x = -300 read one code higher in transistors (0.109 LSB11 from that threshold), and
  x = +426 and x = +668 one code lower (0.170 and 0.143 LSB11). Under the looser
  control of the third round in note "Whole-converter benches ran into their
  time-outs" (trtol 15, reltol 0.2 %, commit 9654053) x = -542 reads one
  code higher (0.131 LSB11) and x = +668 one code lower (0.119 LSB11), while tt passes
  with two inputs inside the tolerance (0.066 and 0.029 LSB11) and ss agrees on all 16.
  The transistors read inputs of either sign nearer mid-scale than the model does,
  but not in proportion to the input, so it is not a gain error alone. The gain deck
  read with its pattern held until just before cycle 14's CMP_CLK edge, where the last
  bit is decided, moved each reading by less than 10 uV, so the input gates' leak over
  a conversion does not explain it at the inputs the gain deck uses. The cause was not
  found then, and the row stood in signoff/pending.

Fixed later
  The cause was the comparator's kickback, which the DAC's switches hand back to it as a
  difference that follows the pairs off VCM. The model now takes each pair's kick from a
  deck at the corner, and the row is met at tt, ss and ff (note "Comparator kickback
  came back through the DAC's switches").

  The gain deck costs 37 CPU-seconds at tt. Under the looser control the agree runs
  took 7.1, 7.5 and 7.5 CPU-minutes at tt, ss and ff (``/usr/bin/time``, with other
  runs on the machine).
