Design review
=============

The plan was reviewed once before any design work, by reviewers who had only the
specification and the plan, and a second set of cases was raised later from the same
reading. Each row gives the failing case, its severity, the fix taken into the design
and what covers it now. "Not covered yet" means that no run in the project shows it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Under Vcm-based switching the gaps sit only where K = D[10:6] changes. A
       correction of 6 x D[10:5] gives 49 dB, and a per-boundary count over 63
       boundaries reads 0 at every second one.
     - blocker
     - The count N is the gap at a K boundary and D_cal = D - N x K. The dac bench
       counts, per 32-code region, the codes absent from its own 32.
     - dac bench (mc_mean, mc_min, mid_gap)
   * - R2
     - A PMOS pump on TOPP lowers the code, so every delta is 0 or -1 and the
       calibration ends in CAL_FAIL.
     - blocker
     - The pump drives TOPN, with an identical off device on TOPP.
     - pump bench (step from TOPN - TOPP, so a wrong sign reads negative); cal bench
   * - R3
     - Comparator offset (sigma 2.4 to 3.4 mV) starts a quarter of the parts above the
       boundary, 320 conversions from the next gap.
     - major
     - Reset conversions steer a signed start word until the reset code lies in 1014
       to 1017, at most four times.
     - logic bench cases offset_p10mv and offset_m10mv (every count crossed within 40
       conversions of its reset); offset bench with row offset_in_start_reach (5
       samples at tt, ss and ff); ``make cal-mismatch`` (doc/cal-mismatch.rst)
   * - R4
     - 10-bit conversions cannot meet the 11-bit agreement row.
     - major
     - Every conversion resolves b0, DOUT rounds D_cal/2 half up, the DC inputs lie at
       least 3 LSB11 from any gap.
     - agree bench, row model_agreement (tt, ss, ff); model bench, row
       missing_codes_10b
   * - R5
     - The ripple bench reads an uncalibrated code on the mid-scale gap, and 4 MHz =
       CLK/8 puts the same ripple phase on every decision.
     - major
     - NMC_LOAD presets NMC_SUM; the input sits half a 10-bit code above mid-scale.
     - ripple bench (preload, input, phase walk of case S3)
   * - R6
     - The detection rule had no sign, bounds or sequencing.
     - major
     - Signed delta, counts for 3 to 15, restart above 15, CAL_REQ taken in cycle 15,
       VALID low while CAL_BUSY, RST_N clears CAL_EN and PUMP at once.
     - logic bench cases delta_m1, delta_0, delta_2, delta_3, delta_15, delta_16,
       cal_req_cycle_0 to 15, rst_n in each state, valid_low_while_busy; Icarus reset
       test (row logic_reset)
   * - R7
     - The recovered count (delta - 1) and the fractional 31 - C_L/Ca are different
       quantities, an error of 1.5.
     - major
     - nmc_dac is the integer count of absent codes at the crossed boundary, from
       the same DAC netlist at the same corner.
     - cal bench (nmc_dac from its reference copy, nmc_err)
   * - R8
     - 2 x 2 um units with 36 fF of C_PB spread Nmc from 2.57 to 4.16 over corners.
     - major
     - 3 x 3 um units; the drawn array has 7.2 fF of extracted C_PB, and Ca was
       re-sized to 3.29 um from it.
     - dac bench on the C-only extraction of crucal_carray at every corner, ten
       samples; carray bench (mid-scale gap of the array alone)
   * - R9
     - The settle bench read its error at the wrong instant.
     - minor
     - The error is read at the RST_TOP edge.
     - settle bench
   * - R10
     - Pump leakage at ff/85 C (about 0.4 nA) rivals the pump charge.
     - major
     - Long-channel pump device behind a series switch that is off in normal mode.
     - pump bench at ff (step_max_lsb); pumpleak bench and row pump_off_leakage (an
       idle pump with its plate pins held at VCM, at most 0.05 nA at tt, ss and ff)
   * - R11
     - The CPU time was near CI's limit on two cores.
     - minor
     - The pump bench pulses a static DAC, the dac bench steps weights without the
       logic, each run stays under 15 min.
     - Not met now (signoff/pending, ci-run-time). The clean-clone CI run of commit
       e38f4ec took 268 CPU-minutes and 40 min on 8 cores, with ripple runs of 21.5
       min, on a machine about twice as slow as the one that ran 721623f in 94
       CPU-minutes (row D4). Not run on a 2-core machine; at 268 CPU-minutes it would
       need more than CI's 120 minutes there.

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With every plate sampling, a full-scale input drives the LSB top node about
       0.6 V past a rail, where the reset switches conduct.
     - major
     - Only the MSB plates sample; the LSB and dummy plates stay on VCM while tracking,
       so full scale is +/-31 MSB units and about 890 output codes are used.
     - design (crucal_sample, crucal_dacsw); dac bench counts codes within that scale
   * - S2
     - A settle bench that only steps to the rails hides a transmission gate that is
       slow at mid-rail.
     - major
     - The settle bench also steps to mid-scale and half scale after full-scale codes
       of each sign and prints the largest error. Its first run found 0.91 LSB11 at ss
       and 0.66 LSB11 at ff, from a leaking low-Vt VCM gate and weak top-plate reset
       gates, both fixed (note "Sampled charge 0.9 LSB11 off at ss and 0.66 LSB11 off at
       ff").
     - settle bench
   * - S3
     - Ripple locked to the conversion tests one phase only.
     - major
     - The ripple's phase moves a quarter cycle each conversion, so both edges land
       1 ns before the RST_TOP edge and before each CMP_CLK edge.
     - ripple bench
   * - S4
     - A static pump bench hides the top-plate leakage during the conversions between
       pulses.
     - major
     - No change was needed. With code 1015's UP/DN sequence replayed between pulses
       500 ns apart, the steps at ff with five mismatch samples stayed within 0.2 to
       0.6 LSB11, so the case did not hold for this design. The bench stays as two rows
       of the project's own.
     - pumpconv bench (pump_step_in_conversion_min and _max, ff, 5 samples)
   * - S5
     - The locked corners pair slow transistors with high res/cap and fast ones with
       low res/cap, which hides a mechanism that cancels along that pairing, such as
       the pump packet against the MIM capacitance, or one that peaks in a skewed
       process.
     - major
     - No change was needed. The shortest bench of each block ran at eight crossings
       (ss at 1.98 V, ff at 1.62 V and 85 C, each with the other passives, sf, fs, ss
       hot, ff cold) and met every row; the least pump step was 0.254 LSB11 at ff with
       high res/cap and the idle pump leaked at most 0.0003 nA, in the run on commit
       0610907 (doc/crossed-corners.rst, "Crossed corners").
     - ``make crossed`` (sweeps/crossed.toml), outside CI
   * - S6
     - The ripple bench read 2 LSB at ss and 1 at ff after the wider input gates
       landed. Under trapezoidal steps with trtol 7 and a 0.1 pC charge tolerance the
       step grew across the latch's regeneration and 59 of 396 decisions at ss went
       against the input; at ff the ripple on SMPB also modulated the leak of the
       low-Vt input PMOS from a plate held at VDDA.
     - major
     - The whole-converter decks run Gear steps with trtol 10 and the default charge
       tolerance, which decided as a trtol 1 run at ss and ff; SMPB's inverters run on
       VDDA (note "Ripple code moved with the step control and with an input-gate leak
       at ff").
     - ripple bench (0 LSB at tt, ss and ff); cal and convert benches

Review of the first landing
---------------------------

A reviewer read the first landing's netlists, benches and logic and ran short
simulations at single corners. The rows below are the faults found and what now covers
each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The missing-code mean counted regions 0 and 63, which lie wholly beyond
       +/-VDDA now that only the MSB plates sample, as 32 absent codes each. Ideal
       weights for Nmc 2.5 read 2.94 and an array losing 1.1 codes a region passed.
     - major
     - benches/daccodes.py leaves regions 0 and 63 out, since their lost codes sit at
       the ends of the code range, and counts only codes between the first and last
       reachable code.
     - tests/test_daccodes.py (ideal Nmc 2.5 reads a mean of 2, Nmc 3.35 a mean of 3);
       dac bench
   * - D2
     - Over 30 mismatch samples at ss the pump step ran from 0.213 to 0.561 LSB11,
       because the packet was a weak-inversion current of one W 0.42 / L 1 device.
     - major
     - The packet is the charge of a node precharged to VDDA and shared onto TOPN
       through the series switch, so Vt mismatch moves only the small injected charge.
       Ten samples on the schematic gave 0.309 to 0.402 LSB11 over tt, ss and ff, a
       sigma of 1 to 1.5 % (note "Pump step spread over mismatch at ss").
     - pump rows (10 samples at tt, ss, ff); pumpconv rows; ``make mismatch``
       (doc/mismatch.rst)
   * - D3
     - The comparator offset was neither reported nor bounded, and the start word
       steers at most 31 LSB-array units in four reset conversions.
     - minor
     - The offset bench sweeps the converter's own top plates through the trip point
       with five mismatch samples a corner. Its row holds the offset within 25 units,
       the start word's reach from its reset value of -6 towards -31; the model takes
       the corner's nominal offset, and the datasheet reports the samples untrimmed.
     - offset bench (offset_in_start_reach); model and agree benches; ``make
       cal-mismatch``
   * - D4
     - CI sat at its time-outs: 38 min and about 200 CPU-minutes on 8 cores, ripple runs
       of 25 min, and a busier run timed out on cal, ripple and convert.
     - blocker
     - ``rusage`` put the time in device evaluation at the clock edges (note "Whole-
       converter benches ran into their time-outs"). The dac, pump and pumpconv decks
       set chgtol=1e-13, the idle pump for the leakage figure left the 30 pump runs for
       a deck of its own, and the whole-converter decks run Gear steps with trtol 10,
       which their comparator decisions need (row S6). The sampling drivers' output
       stages are drawn as one device a side with m (44 devices fewer), and the ripple
       deck runs two clean conversions instead of four with a 5 ns step limit. None of
       the checked figures moved by a tenth of its margin.
     - Met in the clean-clone CI run of commit 721623f (94 CPU-minutes of user time, 19
       min on 8 cores, ripple runs of up to 12.2 min). Not met in the run of e38f4ec,
       which adds the model, agree, offset, inleak and flow benches: 268 CPU-minutes,
       40 min, ripple 21.5 min. One pump run of the previous landing took 78 s alone on
       that machine against 38 s a run in the CI of 721623f, so most of the growth is
       the machine, and the new benches add 67 of its 260 run-minutes (note "Whole-
       converter benches ran into their time-outs"; pending row ci-run-time)
   * - D5
     - At ss the top plates still moved 5.7 and 2.9 mV (LSB11 1.53 mV) in the last 3 ns
       before the second and third decisions of a -905 LSB11 conversion.
     - major
     - The VCM gates' low-Vt NMOS is 0.75 um a unit and at least 3 um, in the MSB and
       LSB slices alike, so plates kicked by a step return before the decision. The
       top-plate and LSB-node reset PMOS became standard-Vt after the new bench found
       them leaking at ff (note "Top plates leaked after a full-scale sample at ff").
     - dacsettle bench, row dac_settling (at most 0.25 LSB11, tt, ss, ff); the first
       cut read 3.39 LSB11 at ss on it
   * - D6
     - At ss the 16 Cu input gate reached 2.78 kohm at mid-rail, and a tracked 1 MHz
       sine at 98 % of full scale had a THD of -54.5 dB.
     - blocker
     - Input gates of 3 um NMOS and 2 um PMOS a unit behind drivers with the fingers of
       an inv_8 and an inv_16, and an 8 um top-plate reset NMOS; still a transmission
       gate.
     - track bench, row sampling_thd (at most -66 dB, tt, ss, ff); the first cut read
       -54.7 dB at ss on it
   * - D7
     - cal.sp, convert.sp and ripple.sp repeated the converter instance, reset and
       preload, and ripple.sp held a 30-line ripple source with no generator.
     - minor
     - benches/converter.sp and benches/preload.sp hold the shared lines;
       benches/ripple_source.py writes benches/ripple_source.sp.
     - tests/test_ripple_source.py (the committed source is the generator's output,
       4 MHz, 100 mV, 1 ns edges, a quarter-cycle phase walk)

Review of the corners-and-layout landing
----------------------------------------

A reviewer read the netlists, benches, layout script and logic against the remaining
plan, converted a coherent sine in transistors at tt, ss and ff, and re-ran the dac
bench at ff with the input held near full scale.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At ff with the input at +0.9 of full scale every dac pattern read higher than
       at mid-scale (58.58 against 54.92 mV on the 16 Cu pattern): the low-Vt input
       PMOS at zero gate-source voltage leaked up to 6.3 uA into a plate held on VDDA
       through a 1.4 kohm rail switch, less as the input neared VDDA. The inleak bench
       read 2.13 LSB11 on it.
     - major
     - Input PMOS at L 0.5 and 3.5 um a unit, MSB rail PMOS at 0.5 um a unit and
       L 0.18 (note "Input-gate leak moved the held plates with the input at ff"). The
       inleak bench read 0.132 LSB11 at ff, with sampling_thd -68.63 dB at ss.
     - inleak bench, row input_leak_shift (at most 0.25 LSB11, tt, ss, ff; 0.132 at ff
       in the clean-clone CI run of e38f4ec); agree bench at ff (1 LSB11 in that run);
       input current in the datasheet
   * - E2
     - A stock constraint file gives cmp_p and cmp_n 25 ns from the rising edge,
       where the logic has half a period less the comparator's decision time.
     - major
     - flow/constraint.sdc sets cmp_p and cmp_n 6.5 ns after the falling edge (4.59 ns
       decision at ss with 0.1 mV, plus CMP_CLK's own path), declares cmp_clk a
       generated clock of CLK, and holds UP, DN, SMP, CAL_EN, PUMP and RST_TOP to the
       12 ns that the DAC needs before the comparison.
     - flow bench, rows flow_violations, flow_setup_slack, flow_hold_slack (0
       violations, 0.348 ns setup and 0.207 ns hold in the CI run of e38f4ec)
   * - E3
     - missing_codes_10b over 0 to 1023 would read about 124, and beyond full scale
       DOUT ran on to 931 and 0 (logic bench on the model).
     - minor
     - Missing codes are counted between the DOUT codes of -full scale and +full
       scale from a code-density ramp over exactly that range. crucal_sar holds D to
       31 ... 2016 before the correction, so DOUT stays at its full-scale codes
       beyond full scale (note "DOUT ran past its end codes beyond full scale").
     - model bench (missing_codes_10b, 0 at tt, ss, ff in the CI run of e38f4ec);
       logic bench case overrange
   * - E4
     - CAL_FAIL rises at the detection step of the 256th conversion of a count, one
       later than "within 255" reads.
     - minor
     - Kept as the logic does it, checked to that conversion and stated in the
       datasheet.
     - logic bench cases no_gap_pump_zero, no_gap_binary_weights,
       no_gap_second_count
   * - E5
     - The noise deck integrated at the tt point at every corner, so the model at ff
       would have taken too narrow a noise bandwidth.
     - minor
     - The noise deck finds tint and vtrig from a transient at the corner it runs. At
       ff it then reads 578 uV and the model's SNDR about 57 dB. Doubling the
       comparator's integration caps gave 407 uV and 58.0 dB but broke the cal bench at
       ss, so it was taken back (note "Comparator noise at ff").
     - noise bench inside the model bench at tt, ss and ff (326, 206 and 578 uV, SNDR
       57.70, 58.39 and 57.65 dB in the CI run of e38f4ec); row comparator_noise at tt

Cases found while building the model, logic bench and flow
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S7
     - crucal_comp named its buffered clock clk, which ngspice folds onto the CLK
       pin, so its two clock inverters latched the pin; a kit clkbuf_2 on CMP_CLK
       reached only 0.12 V.
     - major
     - The buffered clock is clkd (note "Comparator clock buffer closed a loop on its
       own pin").
     - every bench that holds the comparator; a scratch transient with a clkbuf_2 on
       CMP_CLK at ss (not a bench)
   * - S8
     - The model's input gain of 31 w5 / VDDA missed the sum of the extracted MSB
       weights by 0.14 % at tt, a whole LSB11 at the agree bench's end inputs.
     - minor
     - The model takes the sum w9 + ... + w5 as the MSB plates' share (doc/model.rst).
     - agree bench

Review of the model landing
---------------------------

A reviewer read the model, the benches, the RTL, the SDC and the flow script of the
landing that built the model, agreement, offset, logic bench and flow, ran short
comparator decks at one corner, re-ran the convert deck at tt and ff with time points
forced across each comparison, and converted a coherent sine in transistors at ff.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The comparator's decisions followed the time step. crucal_comp at tt on 500 ohm
       and 720 fF a side never tripped from -1.0 to +2.9 mV under Gear, trtol 10 and a
       1 ns largest step, and tripped between -0.1 and 0.0 mV with a 0.1 ns step. The
       noiseless offset deck read a band of 0.71 to 3.91 mV, and 5 of 16 convert codes
       at ff moved with forced steps.
     - major
     - benches/decide.sp, written by benches/decide.py and included by every deck in
       which the comparator decides, forces a time point every 250 ps for 6 ns after
       each comparing CLK fall (cycles 4 to 14) and runs trapezoidal steps with trtol 7
       and a 0.1 pC charge tolerance elsewhere. The slowest decision (0.01 LSB11) took
       5.3 ns at ss (note "Comparator decisions followed the time step").
     - trip bench, row trip_point_step_control (at most 0.1 LSB11 at tt, ss and ff; it
       fails at all three under the old control, and read 0 at all three in the
       clean-clone CI run of 334a964); ``make halved-step`` (doc/halved-step.rst, no code
       moved on commit 9654053)
   * - F2
     - The agreement row was met on the offset deck's numerical offset (+1.42 mV at
       tt): 10 of 16 inputs differed by 1, all with the model higher.
     - major
     - The model takes its input gain from the gain deck and its offset from the offset
       deck, both under decide.sp. The agree bench prints each input's signed
       difference and its distance to the model's thresholds, fails when the offset's
       band is wider than 0.3 LSB11, and fails on a differing input farther than
       0.1 LSB11 from the threshold between the two codes (note "Model agreement rested
       on a numerical offset").
     - agree bench at tt, ss and ff, row model_agreement. In the clean-clone CI run of
       334a964 two inputs at ff lay beyond the tolerance (0.131 and 0.119 LSB11): the
       comparator's kickback, handed back by the DAC's switches, had no term in the
       model. The model now takes each pair's kick from a kick deck at the corner (note
       "Comparator kickback came back through the DAC's switches"); by ``signoff sim``
       on that change, and in the clean-clone CI run of 7157f8d, the row reads 1, 0 and
       1 at tt, ss and ff, every differing input within 0.054 LSB11 of its threshold
   * - F3
     - The datasheet pooled the offset row's five samples at three corners as fifteen
       draws, where signoff seeds a sample by its number alone.
     - minor
     - The datasheet reports five draws, each at three corners, and their means, with
       no spread. The mean stayed near -3.9 mV once the decisions were resolved in
       time, and is not explained. The draws depend on the ngspice init file that
       signoff names (SPICE_USERINIT_DIR): sample 1 at tt reads -4.905 mV with it and
       -0.964 mV without it.
     - datasheet, section "Comparator offset"; offset bench (row offset_in_start_reach)
   * - F4
     - The cal bench at ff recovered 7 against the DAC's 6, although the staircase step
       is narrower than either partial code.
     - minor
     - An F1 decision. The cal deck prints each staircase conversion's code, read from
       CMP_N at its eleven decisions, and its delta, and calrun.py counts the
       conversions whose code fell (stair_falls). Under decide.sp the cal deck at ff
       recovers 6.
     - cal bench at tt, ss and ff (rows function_tt and recovered_count): 6 against 6 at
       every corner with stair_falls 0 in the clean-clone CI run of 334a964
   * - F5
     - The model's linear lag was 0 by hand and its kT/C used a fixed 0.6 pF.
     - minor
     - The lag comes from the track deck's phase at the corner, and kT/C from the top
       plate's capacitance Cu vdda / w5, with Cu from a lone unit capacitor in the
       gain deck (doc/model.rst).
     - model bench at tt, ss and ff (lag 1092, 2495 and 910 ps, top plate 685, 801 and
       580 fF in the clean-clone CI run of 334a964)
   * - F6
     - CI would not land on a 2-core machine: the previous landing's run took 268
       CPU-minutes, about 134 min on two cores against CI's 120.
     - major
     - Decision windows only in the 11 comparing cycles at the widest spacing the trip
       row accepts, looser control outside them (note "Whole-converter benches ran into
       their time-outs", its later rounds).
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone; signoff/pending row
       ci-run-time while it misses
   * - F7
     - The logic took 40 to 80 times the analog core's power: 568 uW at ss with default
       activity and 1110 uW at tt with 88 pins annotated.
     - major
     - Clock gates written in the RTL as a latch and an AND for the engine, the result
       registers and the UP/DN pairs, a clock tree of small buffers without latency
       balancing, and power from a gate-level simulation of the routed netlist with
       every pin annotated (note "Logic drew 40 to 80 times the analog core's power").
     - flow bench, row logic_power (at most 100 uW at tt; 97.2 uW in the clean-clone CI
       run of 334a964); the gate-level outputs are compared with the RTL's on both
       stimuli
   * - F8
     - flow/run.py passed when 5_route_drc.rpt was missing.
     - minor
     - A missing report fails.
     - tests/test_flow_run.py

Review of the next two steps of the plan
----------------------------------------

A reviewer who had no part in them read the next two steps of the plan (decisions
resolved in time with CI on two cores and the logic's power; the comparator and the
pump drawn) with the netlists, the RTL and the kit's tt Liberty, and ran nothing.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Decision windows on all 16 cycles would cost about 1.6 whole-converter runs more
       and break the 2-core budget. A 4 ns window at 100 ps ended inside the latch's
       regeneration at ss, and the cal staircase went 1015, 1017, 1018, 1017, 1015, 1018.
     - blocker
     - Windows only in the 11 comparing cycles, each 6 ns long (the slowest decision
       took 5.3 ns at ss), at 250 ps, the widest spacing tried that the trip row
       accepts at every corner. A convert run at tt took 8.7 CPU-minutes against 13.5
       under the old control, and a cal run at ss 13.7 against 21.5.
     - trip bench at tt, ss and ff; cal bench at ss (the staircase rises one code at a
       time, stair_falls 0); ``taskset -c 0,1 bash .ci/run``
   * - G2
     - Gated clocks could miss the entry to calibration, NMC_LOAD and the hand-back: a
       second calibration would latch 144, and NMC_LOAD in normal mode would be lost.
     - major
     - The gates are written in the RTL, so every RTL simulation runs them. The
       engine's enable covers cycle 15 in calibration or with a request, NMC_LOAD in
       any cycle and a CAL_REQ edge. VALID, the synchroniser and the sequencer stay on
       CLK.
     - logic bench: two calibrations without reset, NMC_LOAD in all 16 cycles of
       normal conversion and during calibration, VALID through a calibration, and a
       check at every rising edge that no gated register needed to change behind a
       closed gate; gate-level outputs against the RTL's in the flow bench
   * - G3
     - Gating the engine alone would leave the logic near 100 uW: 46 flops clocked every
       cycle draw about 70 uW.
     - major
     - The bit and UP/DN registers are gated by position, in pairs, and the result
       registers between conversions.
     - flow bench, row logic_power
   * - G4
     - A planted comparator layout fault could escape its row, since the outputs are
       read long after they switch.
     - major
     - Belongs to the drawn comparator, which is not built yet.
     - not covered yet
   * - G5
     - Exact agreement does not follow from a 0.1 LSB11 trip-point tolerance: with
       thresholds known that well, all 16 codes match about half the time.
     - minor
     - A differing input is allowed only within the trip-point tolerance of a
       threshold, and each input's distance to its nearest threshold is printed.
     - agree bench; doc/halved-step.rst

Found while closing the model landing
-------------------------------------

Faults found here while the agree bench at ff was traced (note "Comparator kickback came
back through the DAC's switches"), with direct ngspice runs of the decks that the CI run
of 334a964 wrote and ``signoff sim`` runs of the agree and model benches.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - When CMP_CLK rises the comparator kicks both top plates down by about 2.8 mV, and
       the P and N plates answer through different switches (PMOS to VDDA against NMOS
       to VSSA). At ff the difference that the preamplifier integrates moved by about
       0.2 mV with pairs 9 and 8, so x = -542 and x = +668 read one code nearer
       mid-scale than the model, 0.13 and 0.12 LSB11 from the threshold.
     - major
     - A kick deck measures each pair's kick at the corner, and the model adds them to
       the comparator's input. A filtered supply for the comparator (500 or 200 ohm,
       4 pF) took only 30 % off the swing and was not adopted.
     - agree bench at tt, ss and ff (row model_agreement); the kicks are printed by
       the agree and model benches
   * - H2
     - In the converter at ff, decisions whose residue is within about 0.3 mV
       (0.15 LSB11) moved between the decks' control, a relative tolerance of 0.1 % or
       0.01 %, and windows at 125 ps. The trip row, on lumped plates with ideal
       supplies, reads 0 at ff and does not see the kick's ringing.
     - minor
     - Not fixed. With the kicks in the model the differing inputs at ff lie within
       0.054 LSB11 of their thresholds, inside the 0.1 LSB11 tolerance.
     - agree bench tolerance; not covered by a row of its own
   * - H3
     - Every ngspice that signoff starts reads the .spiceinit of signoff's spice folder
       (SPICE_USERINIT_DIR: ngbehavior=hsa, ng_nomodcheck). Decks run directly without
       it gave other mismatch draws (offset of sample 1 at tt -0.964 against -4.905 mV)
       and other codes near a threshold, so earlier direct checks did not reproduce
       signoff's runs.
     - minor
     - Direct runs that are compared with signoff's name that folder; the notes say
       which of their figures come from direct runs.
     - notes "Comparator kickback came back through the DAC's switches" and
       "Comparator decisions followed the time step"
