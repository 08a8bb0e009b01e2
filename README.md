# Crucal

Crucal is a 10-bit, 2 MS/s differential SAR ADC for the I/Q baseband of a Bluetooth Low
Energy receiver, designed at transistor level on SKY130 (sky130A, 1.8 V devices). Its
bridge capacitor DAC is built with missing codes at every MSB boundary. A pulsed PMOS
charge pump steps the DAC top plate as a test signal, and the SAR logic counts the codes
that the staircase jumps at the mid-scale boundary and subtracts that count from every
code (missing-code-detection calibration, after "A Missing-Code-Detection Gain Error
Calibration Achieving 63dB SNR for An 11-bit ADC", Sections III and IV).

```
 VINP,VINN --500R--> [crucal_sample] --MSB bottom plates--> [crucal_carray, P and N]
                                                              MSB 16 8 4 2 1 | Ca | LSB 16 8 4 2 1 + dummy
                                                                     |TOPP, TOPN
 [crucal_dacsw: VDDA / VSSA / VCM switches,      ]           [crucal_comp] --CMP_P, CMP_N--> [crucal_sar]
 [kit inverter drivers on VDDD, decoupling      ] <---------------- UP[9:0], DN[9:0] -------------+
 [crucal_pump: drives TOPN, matched off device on TOPP] <--------- PUMP, CAL_EN ------------------+
```

Every conversion takes 16 cycles of the 32 MHz clock and resolves 11 bits. Only the MSB
plates sample the input, so full scale is +/-VDDA differential and about 890 of the
1024 output codes are used. The count N is the number of codes absent at the mid-scale
boundary of K = D[10:6], eight counts are summed into NMC_SUM, and the output is
DOUT = round((D - NMC_SUM x K / 8) / 2).

## Results

<!-- results begin -->
<!-- results end -->

## Status

This is the first cut of the whole converter in transistors. Every transistor row of
the specification has its bench and is measured on the schematic with estimated wire
loads, at tt, ss and ff, with ten fixed-seed mismatch samples for the DAC and pump rows.
Nothing is drawn yet, so the rows that the specification sets on the extracted DAC are
judged on the schematic for now.

Not built yet, and listed in `signoff/pending` with the rows that wait on them:

- the real-number SystemVerilog model, its SNDR and 10-bit missing-code rows, and its
  agreement with the transistors;
- the self-checking logic bench, the Icarus reset test and the OpenROAD flow of
  crucal_sar;
- the drawn and extracted crucal_carray;
- the four planted faults and the datasheet.

Departures from the source design that are already built: cap_mim_m3_1 units of
3 x 3 um, a 6+5 bridge resolving 11 bits, a 1.8 V supply, only the MSB plates sampling,
and a pump pulse of about 8 ns at about 0.1 uA set by a replica one-shot, where the
source design uses a 150 ps pulse. The pump unit is W 0.42 / L 1 behind a series switch
rather than a long-channel device, because a long channel stored far more charge than
one packet.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. It
runs every bench at the typical, slow and fast corners with fixed-seed mismatch where
matching matters and holds each figure to the specification's locked limits. Its last
line is the verdict, and only SIGNOFF PASS is signed off. Rows that are not met yet, and
parts not built yet, stand in `signoff/pending` with their reasons and are printed by
every run.

## Use

| Command | What it does |
|---|---|
| `make` | builds the logic for ngspice and runs the calibration at the typical corner, printing the recovered count against the DAC's own |
| `make test` | what CI runs: the measurement scripts' tests, then `signoff run signoff/crucal.toml` |
| `bash .ci/run` | CI: checks the tools, installs pytest, builds from source and runs `make test` |

The tools come with the design machine image: ngspice 45 with XSPICE d_cosim, Verilator,
Icarus Verilog, Python 3.11 and the sky130A PDK under `$PDK_ROOT`.

## Files

| Path | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block; `crucal_adc.spice` wires them, `crucal_wires.spice` holds the estimated wire loads; `carray.py` writes `crucal_carray.spice` |
| `rtl/` | `crucal_sar.sv`, the sequencer and detection engine; `crucal_cosim.sv`, its wrapper for d_cosim |
| `benches/` | ngspice decks, `harness.sp` (supplies, bond wires, VCM, input impedance), `sar.sp` (clock and logic), and the measurement scripts |
| `tests/` | tests of the measurement scripts; `tests/cases/` holds the convert bench's inputs |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review and notes on each design failure |
