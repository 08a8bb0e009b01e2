Comparator noise at ff
======================

The noise deck used to integrate at the point of a tt transient (tint 1.45 ns) at every
corner. Once it found the integration point at the corner it runs, the estimate read
326 uV at tt, 206 uV at ss and 578 uV at ff, and the model's SNDR at ff came to 57.0 dB
against 56 dB (model bench at ff, comparator schematic, extracted array). With the
comparator's noise set to zero the same parameters gave 58.0 dB, so the comparator
costs about a dB at ff.

Cause
  At ff, 1.98 V and 85 C the preamplifier's tail current is higher and its outputs
  fall to the latch's wake-up in 0.76 ns, half the tt time, so the noise bandwidth
  1/(2 tint) is twice as wide.

Tried
  xmcap1 and xmcap2 at W 4 um in place of 2 um (about 40 fF a side). The noise deck
  read tint 2.46, 5.04 and 1.16 ns and 242, 156 and 407 uV at tt, ss and ff, the
  model's SNDR at ff rose to 58.04 dB, and the decision time at ss grew from 4.22 to
  6.53 ns with 1 mV at the inputs. But the cal bench at ss then stored a count of 2
  five conversions after its reset conversion, a jump of 3 codes well below the
  mid-scale gap, and the ripple bench at ss read 1 LSB where it had read 0. With the
  caps back at 2 um and everything else the same, the cal bench at ss stored 6 after
  21 conversions (signoff sim runs on the schematic comparator and the extracted array,
  the E1 input gates in place). The larger caps were taken back.

Not fixed
  The SNDR row is met at ff with about 1 dB to spare. Why the slower preamplifier lets
  a staircase conversion at ss jump by 3 codes is not explained yet, so the caps stay
  at 2 um until a run shows each decision of that conversion.

Tried again with the decisions resolved in time
  The same caps (xmcap1 and xmcap2 at W 4 um) on commit 334a964, in a scratch copy that
  was not committed. With the 6 ns decision windows of benches/decide.sp the trip row
  read 0.15 LSB11 at ss (limit 0.1), because the slower preamplifier lets the smallest
  decisions regenerate past the window's end. With the windows widened to 9 ns it read
  0 at ss, and under those windows (``signoff sim``, schematic comparator, extracted
  array):

  - The cal bench at ss recovered 6 against the DAC's own 6 after 16 conversions. The
    staircase climbed one code at a time from 1015 to 1020 and jumped by 7, with no
    fall, in 7.4 CPU-minutes. The false count of 2 that sent the caps back was the old
    step control's, not the circuit's.
  - The model bench read a noise of 242, 156 and 407 uV and an SNDR of 57.47, 58.56 and
    57.41 dB at tt, ss and ff (57.83, 58.52 and 57.71 dB with the 2 um caps in the
    clean-clone CI run of 334a964). The stretch row (58 dB) is met at ss only, with
    either cap.
  - The quiet calibration read 48 at every corner, and the noisy one 49, 48 and 50
    at tt, ss and ff (50, 48 and 48 with the 2 um caps), so a count stepping over one
    partial code costs more SNDR than the comparator's noise gains.

  The caps stay at 2 um: they gain nothing in SNDR here, and they would need 9 ns
  windows, which cost CPU in every whole-converter deck.

