Comparator kickback came back through the DAC's switches
=========================================================

At ff the agree bench found inputs of either sign read one code nearer mid-scale in
transistors than in the model, farther from the threshold between the two codes than
the trip point's tolerance of 0.1 LSB11: x = -542 at 0.131 LSB11 and x = +668 at
0.119 LSB11 in the six-core clean-clone CI run of 334a964 (note "Model agreement
rested on a numerical offset"). The model had no term for it.

What was run
  - The agree bench's own convert deck at ff from that CI run, run again directly with
    ngspice and the top-plate difference printed at every CLK fall. In the transistors'
    codes five decisions went against the sign of that difference, the largest at
    0.29 mV (0.15 LSB11), all in cycles 10 to 14.
  - The same deck under other step control: relative tolerance 0.1 % and 0.01 %, the
    decision windows' spacing halved to 125 ps, and, for the first four conversions,
    windows every 50 ps for 8 ns with trtol 7 and 0.01 %. Decisions with a residue
    beyond 0.2 mV moved between these runs, so at ff the converter decks still resolve
    a decision only to about 0.15 LSB11. The decision of x = -542 in cycle 13, with a
    residue of -0.126 mV, went the same way in every run, the finest included.
  - The comparator alone on the trip bench's lumped plates at ff, each small level
    after a decision of +3 or -3 LSB11: its trip point lay within 0.05 LSB11 of zero
    after either, under the decks' control and with a 9.9 ps step alike. So the
    comparator holds no memory of its last decision that could explain it.
  - Waveforms of the first four conversions at ff (relative tolerance 0.01 %): when
    CMP_CLK rises, the preamplifier's tail and outputs fall and pull both top plates
    down by 2.8 mV, and for about 1.5 ns the difference between them swings by 0.3 to
    0.5 mV, while the preamplifier integrates. Averaged from the CMP_CLK edge to the
    latch's decision, that swing adds about +0.2 mV to TOPP - TOPN when pairs 9 and 8
    are both UP, -0.2 mV when both are DN, and less when they differ. With that
    average added, every decision of the four conversions went the way of its input.

Cause
  A pair on UP holds its P plate on VDDA through its PMOS and its N plate on VSSA
  through its NMOS, and DN the reverse; in pairs 9 and 8 the PMOS is 8 times wider than
  the NMOS. The two top plates answer the comparator's common kick through
  different switch impedances, so part of it reaches the comparator as a difference
  while it integrates. Its sign follows the pairs off VCM, mostly pairs 9 and 8, and
  it grows with faster edges and lower on-resistance, so it is largest at ff. A fit of
  the late decisions' average kick to the pairs' states (s_k = +1, -1 or 0) left
  11 uV rms at ff and 4 uV at tt. The comparator sees a residue that the DAC's settled
  steps do not show, which is why the model, whose weights come from settled steps,
  read those inputs farther from mid-scale.

Tried in the circuit, not adopted
  The comparator's supply fed through 500 or 200 ohm of poly with 4 pF of MOS
  capacitance to VSSA, so that its clock edges and tail draw less from the rails that
  are the DAC's references (four conversions at ff, as above). The swing of the
  difference fell by about 30 %, x = -542 read right with 500 ohm and wrong with 200,
  so the kick does not come mainly through the supplies. The cell is unchanged.

Fix (model)
  - benches/kick.sp releases the top plates on VCM with pairs 9 to 0 going UP one by
    one, then all DN, fires the comparator once on each pattern and prints the top-
    plate difference averaged from the CMP_CLK edge to the latch's decision, less its
    value 1 ns before the edge. benches/coremodel.py takes each pair's kick from the
    step it adds, and the model adds sum s_k kick_k to the comparator's input
    (doc/model.rst). The model and agree benches run the deck at their corner.
  - The agree bench's thresholds take the same kicks, and it prints them with the
    all-UP and all-DN kicks, which should mirror each other.

Checked
  The agree and model benches with the kick deck, by ``signoff sim`` at tt, ss and ff
  on the working tree that adds it (extracted array, schematic elsewhere):

  - kicks of pairs 9 and 8: -0.033 and -0.024 LSB11 at tt, -0.017 and -0.020 at ss,
    -0.044 and -0.033 at ff; every other pair within 0.014 LSB11 of zero. All pairs UP
    against all DN: +0.049 and -0.060 LSB11 at tt, +0.023 and -0.033 at ss, +0.062 and
    -0.076 at ff. The steps of single patterns scatter by about 0.03 mV (0.015 LSB11),
    which bounds how well a small pair's kick is known.
  - model_agreement met at every corner: at tt max_diff_lsb 1 with x = -542 and
    x = -300 one code higher in transistors, 0.001 and 0.009 LSB11 from the threshold
    between the codes; at ss all 16 agree; at ff max_diff_lsb 1 with x = -542 and
    x = +668, 0.054 and 0.053 LSB11 from it, inside the 0.1 LSB11 tolerance.
  - SNDR after calibration 57.78, 58.50 and 57.74 dB at tt, ss and ff, against 57.83,
    58.52 and 57.71 dB without the kicks (six-core CI run of 334a964); NMC_SUM 50, 48
    and 48.

Also seen
  The deck that the CI run wrote, run again directly on the same machine, read input 7
  (x = -116) one code higher than the CI run did (969 against 968), and its residues at
  the nearest decisions differed by up to 14 uV. signoff points SPICE_USERINIT_DIR at
  its own spice folder, whose .spiceinit sets ngbehavior=hsa, ng_nomodcheck, numdgt=10
  and norefvalue, and every ngspice that a bench starts reads it; the direct runs did
  not. With that folder named, the kick deck at ff read otherwise by up to 0.036 mV on
  one pattern, and the offset deck of sample 1 at tt read -4.905 mV, as signoff's run
  did, against -0.964 mV without it (note "Comparator decisions followed the time
  step"). The figures in this note under "What was run" come from direct runs without
  that file; those under "Checked" and in doc/design_review.rst from ``signoff sim``.
  The kick deck costs 30 to 50 CPU-seconds a run, in the model and agree benches at
  each corner.
