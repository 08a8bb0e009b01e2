Real-number model
=================

model/crucal_model.sv stands in for the analog core around crucal_sar, which it drives
unchanged. It tracks one variable, the top-plate differential residue r, in volts, which
is positive when the input lies above the level that the DAC has switched in.

Equations
---------

The top plates are released when RST_TOP falls, which is the sampling instant. In normal
mode the input reaches them through the 31 Cu of MSB plates with the gain g
(input_gain), which the gain bench measures against the pairs' own weights:

- v_held = vin - (lag_s + lag_curve_s (vin/vdda)^2) vin_slope
- r_stored = g x v_held + sample_noise_rms x N(0, 1)

In calibration the input gates stay off, so v_held is 0, and every pair k that UP or DN
holds at the release adds s_k w_k to r_stored (s_k = +1 for UP, -1 for DN). Each rising
edge of PUMP while CAL_EN is high adds the next pump step, counted from the last release.

At a bit trial the comparator sees r = r_stored - sum s_k w_k over the pairs that are
off VCM at that moment, and the kickback that those pairs hand back to it,
sum s_k kick_k. On each rising edge of CMP_CLK it decides
d = (r + sum s_k kick_k + offset + noise_rms x N(0, 1)) > 0, and 3 ns later drives
CMP_N = d and CMP_P = !d. With these signs DRAW rises with the input, and the model's codes equal
those of benches/daccodes.py for the same weights.

Parameter file
--------------

The model reads the file given by ``+params=FILE`` at time 0. Each line holds one
``name value`` pair in SI units, and ``#`` starts a comment. A missing, unknown or
repeated name or an unparsed line stops the run with $fatal.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
   * - vdda
     - analog supply, V
   * - input_gain
     - top-plate residue per volt of differential input, from the gain bench
   * - w0 .. w9
     - top-plate differential step of each pair from VCM to UP, V, as the dac bench prints dac_w0 .. dac_w9
   * - kick0 .. kick9
     - comparator input that each pair on UP adds while the comparator integrates, V (minus on DN)
   * - pump_steps
     - number N of pump steps given
   * - pump_step0 .. pump_step{N-1}
     - residue added by each pulse, V, used in turn; positive moves the code up
   * - noise_rms, offset
     - comparator input noise and offset, V
   * - sample_noise_rms
     - noise stored at each release, V (kT/C)
   * - lag_s, lag_curve_s
     - lag of the input gates at mid-scale and its growth towards full scale, s
   * - seed
     - seed of $dist_normal, so a run repeats exactly

model/crucal_tt.params holds the dac bench's tt weights, the kick bench's tt kicks,
their sum over vdda as the input gain, a pump step of 0.35 LSB11, 0.33 mV of comparator noise, 0.1 mV of kT/C noise
and no lag.

Parameters from the decks
-------------------------

The model and agree benches run these decks at their own corner, through the same
netlist as the rows, and write the parameter file from them (benches/coremodel.py):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - How
   * - w0 .. w9
     - dac
     - as printed
   * - input_gain
     - gain
     - slope of (sum s_k w_k - vd) against the input over four frames, where vd is the top-plate difference with the cancelling MSB pairs set
   * - kick0 .. kick9
     - kick
     - pattern j sets pairs 9 to 10 - j UP with the top plates released on VCM; kick_mv is the top-plate difference averaged from the CMP_CLK edge to the latch's decision, less its value 1 ns before the edge; kick_k is minus the step that pair k adds
   * - pump_step0 ..
     - pump
     - the 64 steps of the staircase, in order
   * - noise_rms
     - noise
     - vn_uv, an estimate from .noise of the preamplifier
   * - offset
     - offset
     - offset_mv, the middle of the decision band
   * - lag_curve_s
     - track
     - the whole THD put into the third harmonic: 4 x 10^(THD/20) / (2 pi f (A/vdda)^2)
   * - lag_s
     - track
     - delay of the held input's fundamental behind its source, less lag_curve_s (A/vdda)^2 / 4
   * - sample_noise_rms
     - gain, dac
     - sqrt(2 k T / C), with one side's top-plate capacitance C = Cu vdda / w5 and Cu the unit capacitor charged through 500 ohm in the gain deck

The gain bench samples four DC inputs of +28, +16, -16 and -28 MSB units (VDDA/31 each)
through the 500 ohm sources and the input gates, releases the top plates and sets
every plate on VCM as cycle 4 does. It then sets the MSB pairs that cancel the input and
reads the residue 39 ns later, as the dac bench reads the weights. The gain is taken on
that small residue, with the top plates near VCM as at a decision, because the
comparator's gates and the junctions on the top plates are not linear over the 0.7 V
that each plate moves with every plate on VCM. The agree bench prints the gain beside
the MSB weights' sum over vdda, the slope with every plate on VCM and the intercept
(what the release leaves with no input, in LSB11). At tt they read 0.878308, 0.878318,
0.878241 and 0.008 LSB11 (agree bench by ``signoff sim``, extracted array).

The kick bench (benches/kick.sp) sets a pattern with RST_TOP high, so the top plates are
released on VCM with no residue, and fires CMP_CLK once: every plate on VCM, then pairs
9 to 0 going UP one by one, then all DN, then every plate on VCM again. The preamplifier
pulls both top plates down as it fires, and the P and N plates of a pair off VCM answer
through different switches, so the comparator integrates a small difference. The kick
of a pattern is the top-plate difference averaged from the CMP_CLK edge to the latch's
decision, less its value 1 ns before the edge; a pair's kick is minus the step it adds,
in the residue's sign. The agree and model benches print each pair's kick (kick9_lsb
to kick0_lsb, kick9_uv to kick0_uv) and the agree bench the all-UP and all-DN kicks,
which should mirror each other (note "Comparator kickback came back through the DAC's
switches").

Run bench
---------

model/crucal_tb.sv runs the model and crucal_sar on a 32 MHz clock. One build serves
every run:

.. code-block:: sh

   iverilog -g2012 -o build/logic/crucal_tb.vvp model/crucal_model.sv model/crucal_tb.sv rtl/crucal_sar.sv
   vvp -n build/logic/crucal_tb.vvp +params=model/crucal_tt.params +mode=sine +amp=1.7 +freq=968750 +points=1024 +out=codes.txt

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Meaning
   * - +params=FILE
     - model parameters
   * - +out=FILE
     - one line ``draw dout`` for each recorded conversion
   * - +cal=1
     - calibrate after reset (at most 40000 conversions), then print nmc_sum, cal_done, cal_fail and cal_conversions
   * - +cal=0 +nmc=N
     - preload NMC_SUM through NMC_LOAD instead, as the transistor decks do
   * - +mode=sine +amp=V +freq=HZ +points=N
     - differential sine of peak amplitude amp, exact at each sampling instant
   * - +mode=ramp +from=V +to=V +points=N
     - linear differential ramp, from at the first recorded conversion and to at the last
   * - +mode=dc +inputs=FILE
     - one conversion for each line of FILE (a differential input in volts), each input applied 4.5 cycles before its sampling instant

The bench prints ``conversions = N`` and stops with $fatal if the codes do not arrive
within 16 conversions of the count asked for.

With the tt parameters the calibration reads NMC_SUM 50 in 166 conversions (counts 7, 6,
6, 6, 6, 6, 6, 7), and 48 in 168 conversions with both noises off, which is eight times
the six codes absent at the mid-scale boundary.

Logic bench
-----------

``sh model/logic.sh`` builds model/logic_tb.sv and model/reset_tb.sv with Icarus and
runs them. The logic bench prints one line for each case and ``failures = N``, the count
of failed checks. The staircase deltas, CAL_REQ in each cycle and RST_N in each state
answer the bit trials from a scripted comparator, so DRAW is the code that the case
chooses. The calibrations at 0 and +/-10 mV of offset, those that find no gap (pump step
0 or binary LSB weights) and the conversions beyond full scale use the model. A third
no-gap case, scripted, fails in the second count after four reset conversions. VALID
with CAL_BUSY high is counted on every cycle of every case. The reset test drives every
input of crucal_sar to X and to random values under reset and prints ``reset_x``, the
output bits still unknown after reset and after the first defined clock.
