Ripple code moved with the step control and with an input-gate leak at ff
=========================================================================

With 100 mV of 4 MHz ripple on VDDD the converter keeps its mid-scale code: with
trtol 1 and the default charge tolerance all 36 conversions of the ripple bench read
DRAW 1028 and DOUT 460 at ss and at ff. The 2 LSB that the bench read at ss and the
1 LSB at ff came from the ripple deck's step control, which let the comparator's latch
decide against its input. At ff the ripple also moved the held bottom plates through
the leak of the low-Vt input PMOS, which cost margin but no code.

Cause
-----

We copied the decks that signoff wrote and printed, for every conversion, DRAW, DOUT,
the top-plate difference 50 ps before each CMP_CLK edge and the state of CMP_N when
CMP_CLK fell. With the deck as it stood (trapezoidal steps, trtol 7, chgtol 0.1 pC) at
ss:

- the clean conversions 0 to 3 already disagreed, with DRAW 1028, 1026, 1026 and 1022;
- 59 of the 396 decisions went against the sign of the top-plate difference, the
  largest at +6.04 mV (b3 of conversion 14, 18 ns after the last ripple edge);
- the top-plate difference at every decision still matched the trtol 1 run within a
  few uV.

So the DAC, the sampling and the rejection of the ripple were simulated well, and only
the comparator's decisions were not. At ss the StrongARM latch regenerates 2.5 to 4 ns
after the CMP_CLK edge. The 0.1 pC charge tolerance is larger than any charge in the
comparator, so nothing held the step there, and it grew to 0.35 to 0.5 ns across the
regeneration (80 to 170 ps with trtol 1). An implicit step several times longer than
the latch's time constant can reverse a growing difference, so the outcome followed the
step pattern. The ripple edges add breakpoints and move that pattern, which is why the
codes changed from conversion to conversion. A run with reltol 1e-4 (trtol 7, chgtol
1e-12) still missed 14 decisions in nine conversions, so the Newton tolerance is not the
cause.

At ss, with accurate steps, the ripple moved the top-plate difference at a decision by
at most 17 uV (0.01 LSB11) and the held sample by at most 7 uV, over all 32 phases,
those with an edge next to the RST_TOP edge or a CMP_CLK edge among them. Through the
clock buffer on VDDD it shifts the CMP_CLK edges by up to 26 ps.

At ff and 85 C the trtol 1 run showed a real effect. With VDDD at its high level the
top-plate difference moved by 0.27 mV at the later decisions of some conversions, and by
2.2 mV at the b9 decision. While converting, SMPB sits at VDDD, the same DC level as a
plate held at VDDA, so the 32 um low-Vt PMOS of the 16 Cu pair runs at a gate-source
voltage of zero and leaks 4.7 uA into the input. Through the 2 um switch this holds the
plate 6.3 mV below VDDA. When VDDD rises by 100 mV the leak falls to about a fifth and
the plate rises by 4.9 mV. The first cut's PMOS was a quarter as wide. The comparator
still decided every one of these correctly, so the code held, but the smallest residue
at a decision fell from 0.93 to 0.65 mV.

Fix
---

- The ripple deck runs Gear integration with trtol 10 and the default charge tolerance
  (0.01 pC). For the same decisions Gear needed fewer points than the trapezoidal rule.
- SMPB's two inverters (XSC, XSB) run on VDDA and VSSA, so the gate of the input PMOS
  follows its plate's own supply and the ripple no longer modulates the leak. SMPD
  stays on VDDD: its low level is VSSD, and the low-Vt NMOS leaks 9 nA.

With both, the ripple moved the top-plate difference at a decision by at most 42 uV
at ff (trtol 10), against 2.2 mV before. The static 6.3 mV droop of a plate held at
VDDA at ff remains. It is the same in every conversion, so the ripple row does not see
it.

Whole ss runs of the ripple deck (36 conversions, 396 decisions, old netlist), DOUT
deviation from the last clean conversion:

============================== ========= ================ ============ ========= ===========
Step control                   DOUT dev  Wrong decisions  Largest (mV) CPU (s)   Iterations
============================== ========= ================ ============ ========= ===========
trap, trtol 7, chgtol 0.1 pC   2         59               6.04         618       336,514
trap, trtol 1, chgtol 0.01 pC  0         0                             1804      1,150,801
trap, trtol 7, chgtol 0.01 pC  0         12               1.46         857       577,332
trap, trtol 1, chgtol 0.1 pC   0         5                0.46         953       650,700
gear, trtol 7, chgtol 0.02 pC  0         0                             905       582,867
gear, trtol 14, chgtol 0.01 pC 0         0                             724       484,899
gear, trtol 20, chgtol 7 fC    0         1                0.46         665       437,391
============================== ========= ================ ============ ========= ===========

Whole ff runs:

================================ ========= ================ ============ ========= ===========
Step control, netlist            DOUT dev  Wrong decisions  Largest (mV) CPU (s)   Iterations
================================ ========= ================ ============ ========= ===========
trap, trtol 1, old               0         0                             1601      1,094,324
gear, trtol 14, old              1         8                0.65         763       473,153
gear, trtol 14, SMPB on VDDA     1         8                1.00         669       471,152
gear, trtol 14, 5 fC, SMPB VDDA  1         9                1.00         642       522,697
gear, trtol 10, SMPB on VDDA     0         0                             701       556,733
gear, trtol 7, SMPB on VDDA      0         0                             880       658,026
================================ ========= ================ ============ ========= ===========

The CPU times come from a shared 8-core machine with one to six other runs, so the
iteration counts compare the settings better. Runs of the first nine conversions at ss
marked the edge of the Gear settings: trtol 7 with 0.1 pC missed 6 decisions (up to
2.8 mV), 0.05 pC missed 7 and 0.03 pC missed one of 0.46 mV, while 0.02 pC and
0.01 pC missed none. Trtol 35 with 4 fC missed 11 and trtol 50 with 3 fC missed 14.
At ff the comparator is faster and needs the shorter steps of trtol 10.

Signoff figures (signoff sim, extracted array), DOUT deviation in LSB, with the CPU time
of each run. The clean-clone CI run of the last landing had read 0, 2 and 1 at tt, ss
and ff with the old deck.

================================ ======= ==== ======= ===================
Deck and netlist                 tt      ss   ff      CPU tt, ss, ff (s)
================================ ======= ==== ======= ===================
trap, trtol 7, chgtol 0.1 pC     not run 2    not run 668 (ss)
gear, trtol 14, old              0       0    1       884, 839, 815
gear, trtol 10, SMPB on VDDA     0       0    0       665, 673, 706
================================ ======= ==== ======= ===================

The new deck and netlist, whole runs with the decisions printed:

====== ========= ================ ============ ========= ===========
Corner DOUT dev  Wrong decisions  Largest (mV) CPU (s)   Iterations
====== ========= ================ ============ ========= ===========
tt     0         2                0.54         912       548,758
ss     0         0                             962       570,822
ff     0         0                             701       556,733
====== ========= ================ ============ ========= ===========

That is 1.7 times the iterations of the old deck. The ss run took 673 s under signoff
with about three other runs on the machine and 962 s here with about eight, so a run on
a quiet machine takes about 13 min at 1.4 ms an iteration. No tt run with trtol 1 was
made, so the two tt decisions of about 0.5 mV are not confirmed as numerical.

With SMPB on VDDA the other rows on the input gates hold at ss: settling 0.014 LSB11
(0.060 at ff), sampling THD -68.6 dB and DAC settling 0.076 LSB11.

Tried
-----

- A breakpoint grid every 100 ps from 0.2 to 2 ns after each CMP_CLK edge, with the old
  tolerances, missed 18 decisions in nine conversions. The grid lay ahead of the
  regeneration, and each breakpoint drops the integration order to one.
- Moving all four sampling drivers to VDDA (note "Driver ripple moved the mid-scale
  code at ss") read 3 LSB at ss under the old step control. That reading was the same
  scatter.

The convert and cal decks had the same weakness: the convert deck ran trapezoidal
steps with trtol 7 and chgtol 0.1 pC, and the cal deck trtol 1 with chgtol 0.1 pC,
which missed five decisions of up to 0.46 mV at ss in this deck. Both now run Gear
with trtol 10 as well (note "Whole-converter benches ran into their time-outs"). With
Gear and trtol 14 the cal bench recovered the DAC's count of 6 at tt, ss and ff
(crossings after 18, 22 and 17 conversions), and five of the fifteen convert codes at
tt moved by 1 LSB11 against the old deck. The trtol 10 decks are judged in the next
clean-clone CI run.
