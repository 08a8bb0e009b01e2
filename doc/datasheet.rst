Crucal datasheet
================

Crucal is a 10-bit, 2 MS/s differential SAR ADC for the I/Q baseband of a Bluetooth Low
Energy receiver, on SKY130 (sky130A, 1.8 V devices). It samples the input on the MSB
plates of a 6+5 bridge capacitor DAC under Vcm-based switching, resolves 11 bits in 16
cycles of a 32 MHz clock and returns a calibrated 10-bit code. The DAC is built with a
few codes missing at every MSB boundary. A pulsed PMOS charge pump steps the top plate
as a test signal, and the logic counts the codes that the staircase jumps at the
mid-scale boundary and subtracts that count from every code (missing-code-detection
calibration, after "A Missing-Code-Detection Gain Error Calibration Achieving 63dB SNR
for An 11-bit ADC", Sections III and IV).

Every figure below names its source: *model* (the real-number model with parameters
from block simulations at the same corner), *schematic* (transistors with estimated
wire loads), *extracted* (benches that simulate the C-only extraction of the drawn
array, the other blocks as schematics) or *flow* (the stock OpenROAD flow). The run
that made it is named in each table.

Block diagram
-------------

::

   VINP,VINN --500R--> [crucal_sample] --MSB bottom plates--> [crucal_carray, P and N]
                                                                MSB 16 8 4 2 1 | Ca | LSB 16 8 4 2 1 + dummy
                                                                       |TOPP, TOPN
   [crucal_dacsw: VDDA / VSSA / VCM switches,      ]           [crucal_comp] --CMP_P, CMP_N--> [crucal_sar]
   [kit inverter drivers on VDDD, decoupling      ] <---------------- UP[9:0], DN[9:0] -------------+
   [crucal_pump: drives TOPN, matched off device on TOPP] <--------- PUMP, CAL_EN ------------------+

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VINP, VINN
     - in
     - differential input around VCM; full scale is +/-VDDA differential
   * - VCM
     - in
     - common mode, VDDA/2, from the receiver
   * - VDDA, VSSA
     - supply
     - analog supply and ground, which are also the DAC references
   * - VDDD, VSSD
     - supply
     - supply of the logic and the DAC drivers, at the level of VDDA
   * - CLK
     - in
     - 32 MHz clock, 16 cycles a conversion
   * - RST_N
     - in
     - asynchronous reset, active low
   * - CAL_REQ
     - in
     - starts a calibration; synchronised by two flops and taken in cycle 15
   * - NMC_LOAD, NMC_IN[7:0]
     - in
     - writes NMC_SUM, to restore a stored calibration
   * - DOUT[9:0]
     - out
     - calibrated code
   * - DRAW[10:0]
     - out
     - raw 11-bit code D
   * - VALID
     - out
     - high for one cycle with each new DOUT and DRAW; low while CAL_BUSY is high
   * - CAL_BUSY, CAL_DONE, CAL_FAIL
     - out
     - calibration state
   * - NMC_SUM[7:0]
     - out
     - sum of the eight counts of the last calibration

Timing
------

One conversion takes 16 cycles (500 ns at 32 MHz).

.. list-table::
   :header-rows: 1

   * - Cycle
     - Action
   * - 0 to 3
     - SMP high: the MSB bottom plates track the input, the top plates sit on VCM
   * - 3, falling edge
     - RST_TOP falls and the top plates float; this edge is the sampling instant
   * - 4
     - SMP falls, the bottom plates go to VCM, and b10 is compared at mid-cycle
   * - 5 to 14
     - one cap pair set in the first half of each cycle, one comparison at mid-cycle (b9 to b0)
   * - 15
     - D is registered and the detection step runs
   * - next 0
     - DOUT, DRAW and VALID change at the rising edge that ends cycle 15

CMP_CLK is the inverted clock gated to cycles 4 to 14, so every comparison starts at a
falling edge of CLK and its decision is registered at the next rising edge.

A calibration starts at the first cycle 15 after CAL_REQ has passed its two
synchroniser flops. Each count begins with reset conversions, which place a start word
on the LSB caps until the reset code lies in 1014 to 1017 (at most four times). Then
each conversion takes one pump pulse in the tracking slot, and the count is stored when
the code jumps by 3 to 15. After eight counts NMC_SUM is latched, CAL_DONE rises and
conversions are published again. In the model the whole calibration took 134, 172 and
150 conversions at tt, ss and ff (67, 86 and 75 us). A count that has not ended after 255 conversions, reset
conversions included, raises CAL_FAIL at the detection step of its 256th conversion,
keeps the previous NMC_SUM and returns to normal conversion. RST_N clears CAL_EN and
PUMP at once and sets NMC_SUM to 54.

Transfer function
-----------------

The raw code D rises with VINP - VINN. Under Vcm-based switching, b10 to b6 set the MSB
pairs and b5 to b1 the LSB pairs, so the codes lost at every MSB boundary fall where
K = D[10:6] changes. Each 32-code region (D[10:5]) loses 3 codes at one end, so the gap
at each change of K holds 6. The output is

   DOUT = round((D - NMC_SUM x K / 8) / 2), half up,

with D first held to 31 ... 2016, the codes that +/-full scale leave with no residue
after the MSB pairs. An input beyond full scale therefore returns the full-scale code,
with no wrap-around. With NMC_SUM at 48 (eight counts of 6, the quiet calibration at
every corner) DOUT spans 16 at -VDDA to 915 at +VDDA, so 900 of the 1024 output codes
are used. 0 V lies on the b10 threshold, between D = 1020 and 1027 on either side of
the mid-scale gap at tt, which correct to DOUT 465 and 466. The logic bench checks these end
codes at +/-VDDA and at +/-1.1 VDDA.

Electrical characteristics
--------------------------

VDDA = VDDD from 1.62 to 1.98 V, -40 to 85 C. The corners are tt (1.80 V, 27 C), ss
(1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 85 C, low). Figures are
from the clean-clone CI run of commit e38f4ec (``bash .ci/run``, 2026-12-20), except where a row says
otherwise.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Source
   * - SNDR after calibration, sine near fs/2 at -1 dBFS, 4096 points
     - 57.65 (ff)
     - 57.70
     - 58.39 (ss)
     - dB
     - model
   * - Missing codes at 10 bits after calibration, between the codes of +/-full scale
     - 0
     - 0
     - 0
     - codes
     - model
   * - Model against transistors, DRAW of 16 DC inputs
     - 1
     - 1
     - 1
     - LSB11
     - model and extracted
   * - Missing codes per 32-code MSB region (D[10:5]) at 11 bits, 10 mismatch samples a corner
     - 3
     - 3
     - 3
     - codes
     - extracted
   * - Recovered count against the DAC's own count
     - 0 (tt, ss)
     - 0
     - 1 (ff)
     - codes
     - extracted
   * - Test-signal step over the first 64 pulses, 10 mismatch samples a corner
     - 0.294 (ss)
     -
     - 0.391 (ff)
     - LSB11
     - extracted
   * - Sampled input settling error at the sampling instant
     - 0.0012 (tt)
     - 0.0012
     - 0.021 (ff)
     - LSB11
     - extracted
   * - DAC residue at a decision
     - 0.053 (ff)
     - 0.088
     - 0.088 (tt)
     - LSB11
     - extracted
   * - THD of the held input, 968.75 kHz at 98 % of full scale
     - -74.7 (tt)
     - -74.7
     - -68.6 (ss)
     - dB
     - extracted
   * - Top-plate shift from the off input gates, +/-0.9 of full scale
     - 0.0009 (tt)
     - 0.0009
     - 0.132 (ff)
     - LSB11
     - extracted
   * - Comparator input noise, estimate from .noise at each corner's integration point
     - 206 (ss)
     - 326
     - 578 (ff)
     - uV rms
     - schematic
   * - Mid-scale code change with 100 mV, 4 MHz ripple on VDDD, 32 conversions
     - 0
     - 0
     - 0
     - LSB10
     - extracted
   * - Idle pump leakage into a top plate
     - 0.00000004 (ss)
     - 0.000005
     - 0.0003 (ff)
     - nA
     - extracted
   * - Power from VDDA and VCM, 1.8 V, 27 C
     -
     - 13.8
     -
     - uW
     - extracted

The noise figure at tt is the locked row's; those at ss and ff come from the same deck
inside the model bench at those corners.

NMC_SUM that the model's calibration reaches, from the same run's model bench:

.. list-table::
   :header-rows: 1

   * - Corner
     - With the comparator's noise
     - Without noise
     - Conversions (with noise)
   * - tt
     - 50
     - 48
     - 134
   * - ss
     - 48
     - 48
     - 172
   * - ff
     - 48
     - 48
     - 150

Without noise every count reads the whole gap of 6 codes, because the pump's step (at
most 0.4 LSB11) is narrower than both partial codes beside it (about 0.7 LSB11), so
NMC_SUM is 48. With the comparator's noise a count sometimes steps over one partial
code and reads 7. The transistor decks preload 54, the logic's reset value, which lies
within a count of 1 of both.

Comparator offset
-----------------

The offset is untrimmed. The offset bench sweeps the top plates of the whole converter
slowly through the comparator's trip point and reads it as a top-plate difference, with
time points forced across each decision (benches/decide.sp). The calibration's reset
conversions absorb it, and the project row holds it within the 25 LSB-array units that
the start word can take back. signoff seeds a mismatch sample by its number alone, so
the five samples are five draws, each simulated at tt, ss and ff. The figures come
from the clean-clone CI run of commit 334a964 on six cores (extracted array, schematic
comparator).

.. list-table::
   :header-rows: 1

   * - Draw
     - tt (mV)
     - ss (mV)
     - ff (mV)
   * - 1
     - -4.90
     - -4.96
     - -4.83
   * - 2
     - -4.87
     - -4.94
     - -3.37
   * - 3
     - -3.43
     - -3.48
     - -2.27
   * - 4
     - -6.68
     - -6.78
     - -8.73
   * - 5
     - +0.21
     - +0.04
     - +0.01
   * - Mean of the five draws
     - -3.94
     - -4.02
     - -3.84
   * - Without mismatch (model bench's offset deck)
     - +0.05
     - -0.01
     - -0.06

Five draws do not give the offset's spread, which has not been characterised. The
largest offset, draw 4 at ff, is 4.47 LSB-array units. A positive offset reads 1 with
the plates level. Each figure is the middle of the band between the last decision that
reads 1 and the first that reads 0, and that band is the cubic sweep's own step at the
offset (0.02 to 2.4 mV).

The mean of the five draws lies 3.8 to 4.0 mV below the runs without mismatch at every
corner, and it did not move when the decisions were resolved in time (the draws read
-6.68 to +0.17 mV at tt under the old step control). The runs without
mismatch read within 0.06 mV of zero under the forced steps, where they read +1.42,
+0.82 and -0.03 mV before. Why four of five draws fall 3 to 9 mV below zero is not
explained. The draws depend on the ngspice init file that signoff names for every run
(SPICE_USERINIT_DIR, with ngbehavior=hsa): the same deck of draw 1 at tt reads -4.905 mV
with it and -0.964 mV run directly without it.

Comparator kickback
-------------------

When CMP_CLK rises, the preamplifier pulls both top plates down by about 2.8 mV (ff).
A pair on UP or DN holds its P and N plates on different switches, so part of that
common kick reaches the comparator as a difference while it integrates: pairs 9 and 8
on UP lower what it sees by 0.044 and 0.033 LSB11 at ff, 0.033 and 0.024 at tt and
0.017 and 0.020 at ss, DN raises it as much, and the other pairs add less than
0.015 LSB11 each. With all pairs UP or all DN it is 0.06 to 0.08 LSB11 at ff. It reads
inputs of either sign slightly nearer mid-scale, and the model carries it (doc/model.rst).
Source: the kick deck in the agree bench, ``signoff sim`` at each corner on the change
that adds it (extracted array, schematic comparator); note "Comparator kickback came
back through the DAC's switches".

Power
-----

.. list-table::
   :header-rows: 1

   * - Supply
     - Power
     - Source
   * - VDDA: comparator, DAC references, pump, sampling drivers of SMPB
     - 13.8 uW
     - convert bench at tt, extracted
   * - VCM: the DAC's mid level
     - -0.25 uW (VCM takes current back)
     - convert bench at tt, extracted
   * - VDDD: DAC drivers, SMPD and reset drivers, clock buffer
     - 4.2 uW
     - convert bench at tt, extracted
   * - Logic, crucal_sar at 32 MHz, normal conversion of a sine near fs/2 at -1 dBFS
     - 97.2 uW at tt (clock tree and gates 29.9, registers 32.2, logic 35.1); 107.0 uW over a calibration
     - flow bench: gate-level run of the routed netlist, every net's activity into report_power with the tt Liberty

Every figure comes from the clean-clone CI run of commit 334a964 on six cores, the
supplies from the convert bench (extracted array) and the logic from the flow bench. The specification's power row counts VDDA and VCM, 13.5 uW at
tt against 300 uW in the run of 334a964. The logic still dominates, although its
engine, result registers and UP/DN pairs run on gated clocks (note "Logic drew 40 to 80
times the analog core's power"). The convert bench runs the logic in d_cosim, so its
VDDD figure holds no logic.

With every supply the converter takes about 115 uW at tt (13.5 uW from VDDA and VCM,
4.2 uW of drivers and 97.2 uW of logic). With the model's SNDR of 57.8 dB at tt (ENOB
9.31) and 2 MS/s, the Walden figure of merit P / (2^ENOB fs) is about 90 fJ a
conversion step, of which the logic is 85 %.

Area
----

The drawn crucal_carray is 101.2 x 59.9 um (6063 um2), both sides with their dummy ring
(layout/carray.py, DRC clean and LVS matched in signoff/carray.toml). The other analog
blocks are schematics and are not drawn yet. The logic is placed and routed by the flow at 40 % utilisation.

.. image:: carray_layout.png

Input current
-------------

The inleak bench reads the DC current into VINP with the input at +0.9 of full scale,
while tracking (SMP and RST_TOP high) and while converting with every MSB plate on a
rail (inleak bench, same CI run, extracted). Behind the bench's 500 ohm sources the
largest, 118 nA at ff while converting, drops 59 uV, and it flows only while the input
gates are off.

.. list-table::
   :header-rows: 1

   * - Corner
     - While tracking
     - While converting
   * - tt
     - 0.10 nA
     - -0.53 nA
   * - ss
     - 0.07 nA
     - 0.03 nA
   * - ff
     - 6.6 nA
     - -118 nA

A negative current flows out of the converter into the source.

Plots
-----

The plots come from the model runs of the CI run named above, drawn by
scripts/datasheet_plots.py.

.. image:: model_spectrum.png

.. image:: cal_staircase.png

.. image:: missing_codes.png

What the model leaves out
-------------------------

The model takes the DAC's weights, the input gain, the pump's staircase, the
comparator's noise and offset, the input gates' lag (from the phase and the THD of the
track deck) and the kT/C noise (from the top-plate capacitance that the 1 Cu step and
the kit's unit capacitor imply) from block decks at its corner (doc/model.rst). The unit
capacitor is the kit's device alone, without the extracted array's wiring, and the
top plate's parasitics enter through the 1 Cu step, which they attenuate. It leaves out:

- the DAC's settling residue at each decision, which the dacsettle bench holds under
  0.25 LSB11 in transistors;
- the leak of the off input gates into the held plates, which the inleak bench holds
  under 0.25 LSB11;
- reference and VCM ripple and the driver ripple of the ripple bench;
- the harmonics of the input gates above the third, since the track bench's whole THD
  is put into the third harmonic's lag coefficient;
- mismatch, since the SNDR row runs at the corners without mismatch samples.

The model and the transistors are compared on the 16 DC inputs of tests/cases/ by the
agree bench, at 11 bits.

Departures from the source design
---------------------------------

.. list-table::
   :header-rows: 1

   * - Departure
     - Reason
   * - cap_mim_m3_1 units of 3 x 3 um
     - SKY130's MIM capacitor; at this size the unit matches to about 0.15 %, and the top-plate parasitic stays small against it
   * - a 6+5 bridge resolving 11 bits in calibration and 10 in use
     - every conversion resolves b0, so the agreement with the model holds at 11 bits, and DOUT rounds the corrected code to 10 bits
   * - a 1.8 V supply
     - the kit's core devices; full scale is +/-VDDA
   * - a longer, weaker pump pulse
     - a packet of the charge of a node precharged to VDDA and shared onto TOPN through a series switch over several ns; a timed weak-inversion current spread by 18 % with mismatch, the shared charge by 1 to 2 %
   * - only the MSB plates sample
     - with every plate sampling, a full-scale input drives the LSB top node past a rail, where its reset switches conduct
   * - the MSB code in D_cal is D[10:6]
     - under Vcm-based switching the codes are lost only where D[10:6] changes, so the count is subtracted once for each step of K = D[10:6]
