import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import coremodel as cm  # noqa: E402

ROOT = cm.ROOT
CASES = ROOT / "tests/cases/convert_dc.sp"
INPUTS = 16
PRELOAD = 54
TRIP_TOLERANCE = 0.1   # LSB11; the trip point's allowed shift under the decks' step control
BAND_LIMIT = 0.3       # LSB11; widest offset-deck decision band the model's offset may come from


def dc_inputs(text, vdda):
    """Differential inputs in volts from the '.param xN=' lines (LSB11 of VDDA/992)."""
    found = {}
    for name, value in re.findall(r"\bx(\d+)\s*=\s*(-?\d+(?:\.\d+)?)", text):
        index = int(name)
        if index in found:
            raise ValueError(f"x{index} given twice")
        found[index] = float(value)
    if sorted(found) != list(range(INPUTS)):
        raise ValueError(f"expected x0 to x{INPUTS - 1}")
    return [found[k] * vdda / 992 for k in range(INPUTS)]


def transistor_codes(text):
    codes = [cm.figure(text, f"code_raw{m}") for m in range(INPUTS)]
    if any(c != int(c) or not 0 <= c <= 2047 for c in codes):
        raise ValueError("a transistor code is not an 11-bit integer")
    return [int(c) for c in codes]


def largest_difference(transistor, model):
    if len(transistor) != len(model):
        raise ValueError(f"{len(transistor)} transistor codes against {len(model)} model codes")
    return max(abs(a - b) for a, b in zip(transistor, model))


# THRESHOLDS

def band_lsb(band_v, weights):
    if band_v < 0:
        raise ValueError("a decision band cannot be negative")
    return band_v / cm.daccodes.lsb11(weights)


def code_of(level, weights, kicks=None):
    """DRAW for a comparator input of this many top-plate volts, as the model decides.

    A pair off VCM adds its kick to the comparator's input, + on UP and - on DN.
    """
    kicks = kicks or [0.0] * cm.daccodes.CAPS
    code = 0
    switched = 0.0
    kick = 0.0
    bits = cm.daccodes.BITS
    for m in range(bits):
        bit = level + kick > switched
        code = (code << 1) | bit
        if m < cm.daccodes.CAPS:
            step = weights[cm.daccodes.CAPS - 1 - m]
            switched += step if bit else -step
            kick += kicks[cm.daccodes.CAPS - 1 - m] if bit else -kicks[cm.daccodes.CAPS - 1 - m]
    return code


def judge(transistor, model, level, weights, kicks=None, tolerance=TRIP_TOLERANCE):
    """Distances in LSB11 from the model's thresholds, and whether a difference is allowed.

    level is the model's comparator input (gain x input + offset). The threshold that
    counts for a differing input is the one between the model's code and the
    transistors' code; a code beyond the next one over lies past no single threshold.
    """
    if code_of(level, weights, kicks) != model:
        raise ValueError(f"the model's code {model} is not the code of its own thresholds "
                         f"({code_of(level, weights, kicks)})")
    lsb = cm.daccodes.lsb11(weights)
    low, high = cm.daccodes.interval(model, weights, kicks)
    nearest = min(level - low, high - level) / lsb
    if transistor == model:
        return {"nearest": nearest, "across": None, "error": False}
    if transistor > model and math.isfinite(high) \
            and code_of(math.nextafter(high, math.inf), weights, kicks) == transistor:
        across = (high - level) / lsb
    elif transistor < model and math.isfinite(low) \
            and code_of(low, weights, kicks) == transistor:
        across = (level - low) / lsb
    else:
        across = math.inf
    return {"nearest": nearest, "across": across, "error": across > tolerance}


def report(volts, transistor, model, gain, offset, band, weights, kicks=None):
    """One line for each input, and the reasons the comparison fails (none if it holds)."""
    if not len(volts) == len(transistor) == len(model):
        raise ValueError(f"{len(volts)} inputs, {len(transistor)} transistor codes and "
                         f"{len(model)} model codes")
    lines = []
    errors = 0
    for m, (volt, a, b) in enumerate(zip(volts, transistor, model)):
        verdict = judge(a, b, gain * volt + offset, weights, kicks)
        text = f"input {m}: transistors {a}, model {b}, difference {a - b:+d}, " \
               f"nearest threshold {verdict['nearest']:.3f} LSB11"
        if verdict["across"] is not None:
            text += f", threshold between them {verdict['across']:.3f} LSB11"
            text += ", model error" if verdict["error"] else ", within the trip-point tolerance"
        errors += verdict["error"]
        lines.append(text)
    reasons = []
    if band > BAND_LIMIT:
        reasons.append(f"the offset deck's decision band is {band:.3f} LSB11, wider than "
                       f"{BAND_LIMIT}, so its offset cannot stand for the comparator's")
    if errors:
        reasons.append(f"{errors} of {len(lines)} inputs differ from the model farther than "
                       f"{TRIP_TOLERANCE} LSB11 from the threshold between the two codes")
    return lines, reasons


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    place = cm.corner()
    vdda = place["vdda"]

    dac = cm.calrun.simulate("dac", ROOT / "benches/dac.sp", folder, header, netlist)
    gain_log = cm.calrun.simulate("gain", ROOT / "benches/gain.sp", folder, header, netlist)
    offset_log = cm.calrun.simulate("offset", ROOT / "benches/offset.sp", folder, header,
                                    netlist)
    kick_log = cm.calrun.simulate("kick", ROOT / "benches/kick.sp", folder, header, netlist)
    convert = cm.calrun.simulate("convert", ROOT / "benches/convert.sp", folder, header,
                                 netlist)

    weights = cm.weights_of(dac)
    readings = cm.gain_readings(gain_log)
    gain, intercept = cm.input_gain(readings, weights)
    offset = cm.figure(offset_log, "offset_mv") * 1e-3
    band = band_lsb(cm.figure(offset_log, "band_mv") * 1e-3, weights)
    lsb = cm.daccodes.lsb11(weights)
    kicks = cm.kicks(kick_log)
    checks = cm.kick_checks(kick_log)

    # MODEL WITHOUT NOISE OR LAG
    # DC inputs see no lag, and the transistors' devices are silent in transient.
    params = Path(folder) / "agree.params"
    params.write_text(cm.parameters(vdda, gain, weights, [1e-3], 0.0, offset, 0.0, 0.0, 0.0,
                                    place["seed"], kicks))
    volts = dc_inputs(CASES.read_text(), vdda)
    inputs = Path(folder) / "inputs.txt"
    inputs.write_text("".join(f"{v:.9g}\n" for v in volts))
    binary = cm.build(folder)
    _, codes = cm.run(binary, folder, "dc", {"params": params, "cal": 0, "nmc": PRELOAD,
                                             "mode": "dc", "inputs": inputs})
    model = [draw for draw, _ in codes]
    transistor = transistor_codes(convert)
    if len(model) != INPUTS:
        raise ValueError(f"the model converted {len(model)} inputs, not {INPUTS}")

    lines, reasons = report(volts, transistor, model, gain, offset, band, weights, kicks)
    # Reasons first, so that the first line of a failed run says why
    for reason in reasons:
        print(reason)
    print(f"gain = {gain:.6g}")
    print(f"gain_of_weights = {sum(weights[5:]) / vdda:.6g}")
    print(f"gain_at_vcm = {cm.vcm_gain(readings):.6g}")
    print(f"gain_intercept_lsb = {intercept / lsb:.4g}")
    print(f"offset_lsb = {offset / lsb:.4g}")
    print(f"band_lsb = {band:.4g}")
    for k in range(9, -1, -1):
        print(f"kick{k}_lsb = {kicks[k] / lsb:+.4f}")
    print(f"kick_all_up_lsb = {checks['all_up'] / lsb:+.4f}")
    print(f"kick_all_dn_lsb = {checks['all_dn'] / lsb:+.4f}")
    print("\n".join(lines))
    if reasons:
        return 1
    print(f"max_diff_lsb = {largest_difference(transistor, model)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
