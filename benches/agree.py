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


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    place = cm.corner()
    vdda = place["vdda"]

    dac = cm.calrun.simulate("dac", ROOT / "benches/dac.sp", folder, header, netlist)
    offset = cm.calrun.simulate("offset", ROOT / "benches/offset.sp", folder, header, netlist)
    convert = cm.calrun.simulate("convert", ROOT / "benches/convert.sp", folder, header, netlist)

    # MODEL WITHOUT NOISE OR LAG
    # DC inputs see no lag, and the transistors' devices are silent in transient.
    params = Path(folder) / "agree.params"
    params.write_text(cm.parameters(vdda, cm.weights_of(dac), [1e-3], 0.0,
                                    cm.figure(offset, "offset_mv") * 1e-3, 0.0, 0.0, 0.0,
                                    place["seed"]))
    inputs = Path(folder) / "inputs.txt"
    inputs.write_text("".join(f"{v:.9g}\n" for v in dc_inputs(CASES.read_text(), vdda)))
    binary = cm.build(folder)
    _, codes = cm.run(binary, folder, "dc", {"params": params, "cal": 0, "nmc": PRELOAD,
                                             "mode": "dc", "inputs": inputs})
    model = [draw for draw, _ in codes]
    transistor = transistor_codes(convert)

    for m, (a, b) in enumerate(zip(transistor, model)):
        print(f"input {m}: transistors {a}, model {b}")
    print(f"max_diff_lsb = {largest_difference(transistor, model)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
