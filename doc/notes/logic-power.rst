Logic drew 40 to 80 times the analog core's power
=================================================

The flow of the model landing reported 568 uW for crucal_sar at ss with the flow's
default activity, and 1110 uW at tt from 256 recorded RTL conversions, against 13.8 uW
from VDDA and VCM and a budget of 100 uW for the logic at tt.

Cause
  - The RTL dump annotated only the 88 ports of the routed netlist, because the names
    of its internal signals are not the netlist's nets. report_power filled in the
    other 4800 pins with default activity, so neither figure was a measurement.
  - All 128 flip-flops were clocked at 32 MHz, although the detection engine only
    moves in calibration, the result registers once a conversion, and each UP/DN pair
    and its bit decision in a few of the 16 cycles.
  - The stock clock tree synthesis built every level of clkbuf_16. Once the clock
    gates were in, it also balanced the ungated branch against the gated ones with a
    chain of delay buffers on the root, which toggled on every edge. On the first
    gated netlist 70 clkbuf_16 drew 242 of 362 uW, and the balanced latency made
    rst_top, which leaves on the falling edge, reach the DAC 0.63 ns late at ss.

Fix
  - crucal_sar gates the clocks of the registers that hold still. The gate is a latch,
    open while CLK is low, and an AND, written in the RTL so that the logic bench, the
    reset test and d_cosim under Verilator all run it. Synthesis maps it to the kit's
    sky130_fd_sc_hd__dlclkp_1, which is the same circuit.
  - Each gate's enable covers every cycle in which its registers may change, and the
    logic bench checks this at every rising edge of every case.
  - The engine's arithmetic sees the code only in calibration, and the bit positions
    are decoded from constants.
  - The flow builds the clock tree of small buffers, without latency balancing or
    dummy loads (flow/config.mk). ``-delay_buffer_derate 0`` did not stop the balancing
    in the installed OpenROAD, and ``-no_insertion_delay`` did.
  - The flow bench measures power on the routed netlist. It simulates 6_final.v with
    the kit's cell Verilog models in Icarus, driven by the model bench (crucal_tb with
    the real-number model of the analog core), and reads the VCD into OpenSTA with the
    tt Liberty. Every pin is annotated except the router's antenna diodes. The same
    stimulus runs on the RTL, and every output is compared 10 ns after each clock edge.
    Any difference fails the bench.

.. list-table:: Gated clocks
   :header-rows: 1

   * - Gate
     - Registers
     - Enabled
   * - engine
     - start word, tries, previous code, sums, lengths, counts, NMC_SUM, CAL_BUSY,
       CAL_DONE, CAL_FAIL, CAL_EN, the request flag (since the second round)
     - cycle 15 in calibration or with a request, NMC_LOAD, a CAL_REQ edge
   * - result
     - DRAW, DOUT
     - the publishing edge
   * - pair j (five)
     - UP/DN pairs 2j and 2j + 1 and their bit decisions (bit 0 with pair 0)
     - their own two cycles and cycle 14; for pairs 0 to 4 also cycle 15 before a reset
       conversion and cycle 3 of it (first round: cycles 3, 14 and 15 always)

The sequencer (phase and mode), SMP, PUMP, the comparator enable, the CAL_REQ
synchroniser, VALID and the falling-edge RST_TOP stay on CLK, 14 flip-flops in all.

Results
  Each row is a run of ``python3 flow/run.py`` in our working copy, whose power comes
  from the gate-level run of that run's routed netlist. The stimulus is a coherent
  sine of 127 cycles in 256 conversions (992.2 kHz) at -1 dBFS with NMC_SUM loaded to
  48, and, for the calibration, a full calibration from reset. Power is in uW at tt,
  1.80 V and 25 C, and slack is the worst over the ss and ff views with the 5 %
  derate.

  .. list-table::
     :header-rows: 1

     * - Design and clock tree
       - Clock
       - Registers
       - Logic
       - Total
       - Calibration
       - Setup slack
     * - ten pair gates, stock tree (clkbuf_16, balanced)
       - 265.0
       - 37.2
       - 60.4
       - 362.0
       - 355.0
       - -0.630 ns
     * - ten pair gates, clkbuf_4 tree, balanced
       - 120.9
       - 37.2
       - 60.9
       - 219.0
       - 210.3
       - -1.262 ns
     * - ten pair gates, no balancing, engine arithmetic held
       - 54.6
       - 36.4
       - 43.2
       - 134.2
       - 131.4
       - 0.093 ns
     * - five pair gates
       - 42.2
       - 38.9
       - 41.3
       - 122.4
       - 119.4
       - 0.130 ns

  Hold slack stayed between 0.16 and 0.22 ns and the routing was clean in every run.
  In every run the gate-level outputs matched the RTL's on every line of both
  stimuli. We did not run the ungated RTL through the gate-level measurement.

  After the first round the logic was still above its 100 uW budget. Of the 122 uW,
  about 20 uW were the 15 flip-flops that stay on CLK, about 22 uW the three
  buffers at the root of the clock tree that feed them and the seven gates, and about
  8 uW the phase counter's adders and decoders. The next steps are a shallower root,
  a phase counter that changes one bit a cycle, and fewer free-running flip-flops. A
  larger sink cluster (``-sink_buffer_max_cap_derate 0.5``) left the tree and every
  figure unchanged.

Second round
  The rerun of the five-gate design (commit 210a872) in our working copy gave the same
  122.41 uW. Its per-instance report put 18.5 uW in the three root buffers (14 uW of
  it charging the two leaf nets), 12 uW in the three buffers that the tree builder
  puts under every pair gate, about 5 uW in the phase counter's half adders, and
  about 20 uW in the 15 free-running flip-flops. We changed the following:

  - The phase counts in reflected Gray code, so one flip-flop moves a cycle and the
    adder is gone. SMP, PUMP and the comparator enable are decoded from the present
    cycle rather than the next phase, with the same timing.
  - The output correction sees the code only in cycle 15, where it is published, and
    zero otherwise. It no longer follows the bits as they settle in cycles 4 to 14.
  - The request flag moved behind the engine gate. The logic bench's gate check now
    covers it as well.
  - The pair gates open in cycle 3 and cycle 15 only where the start word is taken or
    dropped (see the table above).
  - Only clk and the engine and result clocks get a tree (``-clk_nets``). Each pair
    gate drives its own six or seven flip-flops.
  - The floorplan went from 25 % to 40 % utilisation and placement density from 0.45
    to 0.6 (die 164 um on a side, was 205 um).

  Each row is a run of ``python3 flow/run.py`` on a copy of the working tree under our
  build folder, with the stimuli of the first round.

  .. list-table::
     :header-rows: 1

     * - Run
       - Clock
       - Registers
       - Logic
       - Total
       - Calibration
       - Setup / hold slack
       - Flow CPU
     * - five pair gates, rerun
       - 42.17
       - 38.93
       - 41.31
       - 122.41
       - 119.41
       - 0.130 / 0.172 ns
       - 867 s
     * - all of the above (commit fd98ed7)
       - 29.88
       - 32.23
       - 35.10
       - 97.20
       - 107.01
       - 0.222 / 0.151 ns
       - 931 s
     * - same, phase decoded in halves and stepped from the decoded cycle
       - 30.11
       - 31.54
       - 36.51
       - 98.16
       - 107.49
       - 0.023 / 0.163 ns
       - see below
     * - commit fd98ed7 with placement density 0.7
       - 30.70
       - 32.22
       - 35.55
       - 98.47
       - 108.23
       - 0.078 / 0.116 ns
       - 776 s

  The three new runs routed with no DRC marker and no antenna net, and their
  gate-level outputs matched the RTL on every line of both stimuli. The run of commit
  fd98ed7 is the design as it stands, at 97.2 uW against the 100 uW budget. A tighter
  placement density did not help, and the spread of about 1 uW between these runs is
  of the order of what placement alone moves.

  What did not work:

  - The RTL changes alone, and with ``-clk_nets``, at 25 % utilisation. Both runs were
    stopped in detailed routing after 10 to 20 iterations at 5 and 6 markers. Every
    marker was met3 spacing between a pin on the right edge (DOUT, NMC_SUM, NMC_IN)
    and VSS, with the die at 206.7 um. We have no power figure for them.
  - Decoding the phase in two halves and stepping it from the decoded cycle. It did not
    lower the power and left 0.023 ns of setup slack, so it was reverted. This run was cut off after
    the fill step by mistake and finished with the same make command and
    ``flow/run.py --report``, so its CPU was not measured as one figure.
  - Synthesis with ABC (area script) in place of ``-noabc``. It gave 14 % less cell
    area, but at 40 % utilisation the router met the same right-edge spacing markers
    (6, die 152 um) and the run was stopped without a figure.
  - A single root buffer was not tried. The tree builder makes two levels for any net,
    so the root would have to be a kit buffer written into the RTL, and the flow's
    floorplan and timing-driven placement remove synthesised buffers. We did not check
    whether such a buffer would survive.

  With the RTL of commit fd98ed7 in d_cosim, ``signoff sim signoff/crucal.toml convert
  --corner tt`` printed the same 16 raw codes as before (116 to 1936) and 13.671 uW
  from VDDA and VCM, and the logic bench passed (failures 0, reset_x 0).

  The calibration is now above the conversion (107 against 97 uW), because the
  engine's clock and datapath and the start-word loads only run in calibration. It has
  no budget of its own.

  The right-edge markers depend on where the VSS stripes fall against the die edge,
  so any change to the die size can bring them back. Pin placement away from the
  stripes would make the flow less fragile, and we have not tried it.

Cost
  The gate-level runs and both power reports take about 10 CPU-seconds, so the flow
  bench stays near 13 CPU-minutes (777 to 808 s of CPU for the flow alone on a loaded
  machine). The denser floorplan of the second round took 931 s where the rerun of the
  first round's design took 867 s, both with another run beside them.
