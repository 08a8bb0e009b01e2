DOUT ran past its end codes beyond full scale
=============================================

The logic bench converts +/-VDDA and +/-1.1 VDDA on the model at the tt weights, with
the noise off and NMC_SUM at 48. Full scale gave DRAW 2017 and 30, so DOUT 916 and 15.
Beyond it the SAR ran out to DRAW 2047 and 0, and DOUT followed to 931 and 0. The codes
did not wrap, and the next in-range conversion was right, but an input past full scale
read as a larger signal than full scale, which no user of the output expects.

Cause
  crucal_sar clamped the corrected code only at 0 and 1023. Full scale is 31 steps of
  the 1 Cu MSB pair at the top plates, and the outermost DAC thresholds lie at 32.04
  steps, 53 mV further out. Between them every MSB pair is already on one rail and
  the LSB array goes on counting, so the correction mapped those codes above 916 and
  below 15.

Fix
  Before the correction, crucal_sar holds D to 31 ... 2016, the codes that an input of
  exactly +/-full scale leaves with no residue after the five MSB pairs (every MSB pair
  DN and the LSB array counting up, or every pair UP and the array counting down).
  DRAW stays the raw code. DOUT then spans 16 to 915 at NMC_SUM 48, and the logic
  bench's overrange case reads DOUT 915 and 16 at +/-full scale and at +/-1.1 VDDA
  (``sh model/logic.sh``, failures 0).
