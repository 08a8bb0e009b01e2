Pump bench run time
===================

One pump bench run cost about 2.9 CPU-minutes (170 s at tt with the replica pump),
against a plan that allows 0.7 CPU-minutes for it. ``rusage all`` at tt showed 15758
time points, 2891 of them rejected, and 51132 iterations. Three quarters of the time
went into loading the devices, and 8 to 14 s of every run go into expanding the
netlist.

Cause
  Most of the cost lies in the 64 pulses, not in the idle stretches. Without pulses
  the deck runs in about 10 s, and each pulse adds about 880 iterations, close to 3 s.
  Each PUMP edge, driven through 50 ohm with a 200 ps edge, moves VDDA and VSSA
  together by about 1 mV against the board through the bond wires, and every other
  node follows. With the bond wires shortened to 1 fH (a diagnostic deck only) eight
  pulses took 4067 iterations instead of 8970. Powering the whole pump from an RC
  filter did not reduce the rail bounce and saved only 16 %.

Fix
  The pump and pumpconv decks take 10 ns as their step limit, which only bounds the
  idle stretches, and the pump deck reads its drift and leakage over 250 ns after
  CAL_EN falls instead of 1 us. At tt with the charge-packet pump this took a run from
  270 s to 225 s, and moved the steps by at most 0.0012 LSB11 and the leakage by
  0.002 pA. On four frames of the pumpconv deck at ff the 10 ns limit saved 13 % and
  moved the steps by at most 0.0022 LSB11.

  Raising trtol from 7 to 10 saves another 15 % of the iterations and moved the steps
  by 0.005 LSB11 at tt, and trtol 20 saved 38 % but moved them by 0.08 LSB11. Neither
  is used. With 64 pulses and the real edges a run stays near 3.5 CPU-minutes, so the
  0.7 CPU-minute budget is not met.
