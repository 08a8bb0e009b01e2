Input gates distorted the tracked input at ss
=============================================

A review of the first cut found that at ss, 1.62 V and -40 C the 16 Cu input gate's
on-resistance ran from 173 ohm at 0 V to 2.78 kohm at 0.81 V and back to 591 ohm at
1.53 V. The track bench, which tracks a 968.75 kHz sine at 98 % of full scale through
the 500 ohm sources with SMP and RST_TOP high, read a THD of -54.7 dB (HD3 -57.6 dB)
at ss on the schematic, against the plan's -66 dB.

Cause
  Near mid-rail at ss and -40 C the low-Vt NMOS has little overdrive left after its
  body effect, and the low-Vt PMOS is barely on. The tracking current crosses an
  on-resistance that peaks at mid-rail, so the held input lags by an amount that
  depends on the input and gives odd harmonics in the differential signal. The
  top-plate reset gates carry the same current and add to it.

Fix
  The input gates are 3 um of NMOS and 2 um of PMOS a unit (on the 16 Cu pair twelve
  and four times the first cut), with an inv_8 on SMPD and an inv_16 on SMPB. The top-plate reset NMOS is
  8 um. The track bench then read -71.6 dB at ss, -78.8 dB at tt and -79.9 dB at ff.

Widening the NMOS bought more than widening the PMOS (scratch sweeps at ss with the
first cut's reset gates, not committed: four times both gave -69.4 dB, eight times the
NMOS and two times the PMOS -69.7 dB). The wider gates add no error to the held charge: they open half a cycle
after the top plates, and the charge they inject lands on bottom plates that the VCM
gates then drive. Their leakage at ff runs between VINP and bottom plates that the DAC
switches hold, so it reaches neither the top plates nor the sampled charge. Through the
plate's own switch it does hold a plate on VDDA 6.3 mV low at ff (note "Ripple code moved
with the step control and with an input-gate leak at ff").
