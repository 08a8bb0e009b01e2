DOUT runs past its end codes beyond full scale
==============================================

The logic bench converts +/-VDDA and +/-1.1 VDDA on the model at the tt weights, with
the noise off and NMC_SUM at 48. Full scale gives DRAW 2017 and 30, so DOUT 916 and 15.
Beyond it the SAR runs out to DRAW 2047 and 0, and DOUT follows to 931 and 0. The codes
do not wrap, and the next in-range conversion is right.

Design review E3 expects the DOUT of exactly +/-full scale beyond it, so the overrange
case fails and stays in the bench as a listed miss.

Cause
  crucal_sar clamps the corrected code only at 0 and 1023. Full scale is 31 steps of
  the 1 Cu MSB pair at the top plates, and the outermost DAC thresholds lie at 32.04
  steps, 53 mV further out. Inputs between them still resolve codes, and the correction
  maps those above 916 and below 15.

Options
  Either the logic clamps DOUT to the codes of +/-full scale, which follow from NMC_SUM
  and need the DAC's thresholds at full scale, or the review's expectation changes to
  monotonic saturation without wrap-around. The choice belongs with the datasheet's
  output range. The RTL is unchanged here.
