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
       CAL_DONE, CAL_FAIL, CAL_EN
     - cycle 15 in calibration or with a request, NMC_LOAD, a CAL_REQ edge
   * - result
     - DRAW, DOUT
     - the publishing edge
   * - pair j (five)
     - UP/DN pairs 2j and 2j + 1 and their bit decisions (bit 0 with pair 0)
     - their own two cycles, cycles 3 and 14, and cycle 15 for pairs 0 to 4

The sequencer (phase and mode), SMP, PUMP, the comparator enable, the CAL_REQ
synchroniser, the request flag, VALID and the falling-edge RST_TOP stay on CLK.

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

  The logic is still above its 100 uW budget, so the row stands in the pending list. Of
  the 122 uW, about 20 uW are the 15 flip-flops that stay on CLK, about 22 uW the three
  buffers at the root of the clock tree that feed them and the seven gates, and about
  8 uW the phase counter's adders and decoders. The next steps are a shallower root,
  a phase counter that changes one bit a cycle, and fewer free-running flip-flops. A
  larger sink cluster (``-sink_buffer_max_cap_derate 0.5``) left the tree and every
  figure unchanged.

Cost
  The gate-level runs and both power reports take about 10 CPU-seconds, so the flow
  bench stays near 13 CPU-minutes (777 to 808 s of CPU for the flow alone on a loaded
  machine).
