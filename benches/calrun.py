import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import daccodes  # noqa: E402


def expand(text):
    """Project includes written in place, with $ROOT filled in.

    ngspice leaves $ROOT in an included file as it is, and d_cosim then cannot
    find its library, so every $ROOT include is read here.
    """
    out = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"\.include\s+(\S+)\s*$", line, flags=re.I)
        if match and match.group(1).startswith(str(ROOT)):
            out.append(expand(Path(match.group(1)).read_text()))
        else:
            out.append(line)
    return "\n".join(out)


def compose(deck, header, netlist):
    """The deck with the corner's header and netlist after its title line."""
    lines = expand(Path(deck).read_text()).splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def simulate(name, deck, folder, header, netlist):
    path = Path(folder) / f"{name}.sp"
    path.write_text(compose(deck, header, netlist))
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if failed(code, text):
        raise RuntimeError(f"{name} simulation failed, see {log}")
    return text


def failed(code, text):
    """ngspice goes on after some faults, such as a d_cosim library it cannot load."""
    return code != 0 or bool(re.search(r"^\s*Error\b|failed to load|Cannot open", text, flags=re.M))


def figure(text, name):
    values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, flags=re.M)
    if len(values) != 1:
        raise ValueError(f"expected one '{name} = number' line, found {len(values)}")
    return float(values[0])


def result(weights_log, cal_log):
    """Figures of the bench from the two logs; a missing count is an error."""
    nmc_dac = daccodes.mid_gap(daccodes.read_weights(weights_log))
    conversions = figure(cal_log, "conversions")
    nmc_rec = figure(cal_log, "nmc_rec")
    if abs(nmc_rec - round(nmc_rec)) > 0.01:
        raise ValueError(f"recovered count {nmc_rec} is not an integer")
    nmc_rec = round(nmc_rec)
    return {"nmc_dac": nmc_dac, "nmc_rec": nmc_rec, "conversions": round(conversions),
            "nmc_err": abs(nmc_rec - nmc_dac)}


def staircase(text):
    """Staircase conversions as (conversion, code, delta); every delta is checked against
    the code before it, which a reset conversion may supply."""
    rows = re.findall(r"^\s*(reset|stair)_conversion\s+(\S+)\s+code\s+(\S+)(?:\s+delta\s+(\S+))?\s*$",
                      text, flags=re.M)
    steps = []
    previous = None
    for kind, number, code, delta in rows:
        code = round(float(code))
        if kind == "stair":
            if previous is None or delta == "" or round(float(delta)) != code - previous:
                raise ValueError(f"staircase conversion {number}: delta {delta!r} does not follow the codes")
            steps.append((int(float(number)), code, code - previous))
        previous = code
    if not steps:
        raise ValueError("no staircase conversion in the log")
    return steps


def falls(steps):
    """Staircase conversions whose code went down."""
    return sum(1 for _, _, delta in steps if delta < 0)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    weights_log = simulate("weights", ROOT / "benches/dac.sp", folder, header, netlist)
    cal_log = simulate("cal", ROOT / "benches/cal.sp", folder, header, netlist)
    steps = staircase(cal_log)
    for number, code, delta in steps:
        print(f"staircase conversion {number}: code {code}, delta {delta:+d}")
    figures = result(weights_log, cal_log)
    figures["stair_falls"] = falls(steps)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
