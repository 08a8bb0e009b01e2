import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import calrun  # noqa: E402
import daccodes  # noqa: E402
import thd  # noqa: E402

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 2e6
MODEL_SOURCES = ["model/crucal_model.sv", "model/crucal_tb.sv", "rtl/crucal_sar.sv"]


# BLOCK FIGURES

def staircase(text):
    """Pump steps in volts from the pump deck's 'staircase K V' lines, in pulse order."""
    steps = {}
    for line in text.splitlines():
        match = re.match(r"\s*staircase\s+(\d+)\s+(\S+)\s*$", line)
        if match:
            index = int(match.group(1))
            if index in steps:
                raise ValueError(f"staircase step {index} printed twice")
            steps[index] = float(match.group(2))
    if not steps:
        raise ValueError("no staircase lines")
    if sorted(steps) != list(range(1, len(steps) + 1)):
        raise ValueError("staircase steps are not numbered 1 to N")
    values = [steps[k] for k in range(1, len(steps) + 1)]
    if min(values) <= 0:
        raise ValueError("a pump step is not positive")
    return values


KICK_PATTERNS = 13   # every plate on VCM, pairs 9 to 0 going UP one by one, all DN, VCM again


def kicks(text):
    """Each pair's kick on UP, in volts of residue, from the kick deck.

    Pattern j of the deck adds pair 10 - j on UP, so pair k's kick is the step between
    patterns 9 - k and 10 - k. The deck's differences are TOPP - TOPN, of the other sign
    from the model's residue. The comparator adds sum((up - dn) * kick) to its input.
    """
    values = [figure(text, f"kick_mv{j}") * 1e-3 for j in range(KICK_PATTERNS)]
    return [-(values[10 - k] - values[9 - k]) for k in range(10)]


def kick_checks(text):
    """Every pair DN against the sum of the UP steps, and the drift of the plain pattern."""
    values = [figure(text, f"kick_mv{j}") * 1e-3 for j in range(KICK_PATTERNS)]
    all_up = values[10] - values[0]
    all_dn = values[11] - values[0]
    return {"all_up": all_up, "all_dn": all_dn, "mirror": all_up + all_dn,
            "drift": values[12] - values[0]}


def lag_curve(thd_db, frequency, amplitude, vdda):
    """Lag coefficient that puts the track bench's whole THD into the third harmonic.

    A lag tau(v) = tau0 + tau2 (v / vdda)^2 on a sine of amplitude A gives a third
    harmonic of tau2 (A / vdda)^2 omega / 4 against the fundamental.
    """
    if amplitude <= 0 or frequency <= 0 or vdda <= 0:
        raise ValueError("amplitude, frequency and supply must be positive")
    relative = 10 ** (thd_db / 20)
    return 4 * relative / (2 * math.pi * frequency * (amplitude / vdda) ** 2)


def track_delay(times, values, frequency, periods):
    """Delay of the record's fundamental behind sin(2 pi f t), over its last whole periods.

    The track deck's sources start at zero phase at t = 0, so the phase of the held
    input's fundamental against that sine is its lag.
    """
    if frequency <= 0 or periods < 1 or periods != int(periods):
        raise ValueError("frequency must be positive and periods a whole number")
    count = thd.POINTS_PER_PERIOD * int(periods)
    stop = times[-1]
    start = stop - periods / frequency
    samples = thd.resample(times, values, start, stop, count)
    step = (stop - start) / count
    omega = 2 * math.pi * frequency
    in_phase = 2 / count * sum(x * math.sin(omega * (start + n * step)) for n, x in enumerate(samples))
    quadrature = 2 / count * sum(x * math.cos(omega * (start + n * step)) for n, x in enumerate(samples))
    if math.hypot(in_phase, quadrature) <= 0:
        raise ValueError("the record has no fundamental")
    if in_phase <= 0:
        raise ValueError("the held input is not in phase with its source")
    return math.atan2(-quadrature, in_phase) / omega


def linear_lag(delay, curve, amplitude, vdda):
    """Lag at mid-scale, from the fundamental's delay less the curve's share of it.

    On a sine of amplitude A the curve adds curve (A / vdda)^2 / 4 to the delay of the
    fundamental.
    """
    if amplitude <= 0 or vdda <= 0:
        raise ValueError("amplitude and supply must be positive")
    return delay - curve * (amplitude / vdda) ** 2 / 4


def top_plate_farad(unit_farad, weights, vdda):
    """One side's top-plate capacitance from the 1 Cu MSB step: w5 = Cu vdda / C."""
    if unit_farad <= 0 or vdda <= 0:
        raise ValueError("unit capacitance and supply must be positive")
    if weights[5] <= 0:
        raise ValueError("the 1 Cu MSB step is not positive")
    return unit_farad * vdda / weights[5]


def sample_noise(temperature_c, farad):
    """Differential kT/C noise of the two top plates, volts rms."""
    if farad <= 0:
        raise ValueError("top-plate capacitance must be positive")
    return math.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / farad)


def gain_readings(text, first_pair=5, pairs=5):
    """The gain deck's readings, one dict a frame in frame order, with each pair's sign.

    The deck prints the pairs held UP and DN as masks, bit 0 for first_pair.
    """
    found = {}
    for name, index, value in re.findall(
            r"^\s*gain_(input|vcm|pattern|up|dn)(\d+)\s*=\s*(\S+)\s*$", text, flags=re.M):
        key = (name, int(index))
        if key in found:
            raise ValueError(f"gain_{name}{index} printed twice")
        found[key] = float(value)
    frames = sorted({k for _, k in found})
    if not frames or frames != list(range(len(frames))):
        raise ValueError("gain frames are not numbered 0 to N")
    readings = []
    for k in frames:
        missing = [n for n in ("input", "vcm", "pattern", "up", "dn") if (n, k) not in found]
        if missing:
            raise ValueError(f"gain frame {k} lacks {', '.join(missing)}")
        masks = []
        for name in ("up", "dn"):
            mask = found[(name, k)]
            if mask != int(mask) or not 0 <= mask < 1 << pairs:
                raise ValueError(f"gain_{name}{k} = {mask} is not a mask of {pairs} pairs")
            masks.append(int(mask))
        if masks[0] & masks[1]:
            raise ValueError(f"gain frame {k} holds a pair both UP and DN")
        signs = {first_pair + b: ((masks[0] >> b) & 1) - ((masks[1] >> b) & 1)
                 for b in range(pairs)}
        readings.append({"input": found[("input", k)], "vcm": found[("vcm", k)],
                         "pattern": found[("pattern", k)], "signs": signs})
    return readings


def line_fit(xs, ys):
    """Least-squares slope and intercept."""
    count = len(xs)
    if count < 2 or count != len(ys):
        raise ValueError("a line needs at least two points, as many x as y")
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0:
        raise ValueError("the points share one x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def input_gain(readings, weights):
    """Residue per volt of input at the decisions, against the dac bench's weights.

    With the cancelling pairs set, the top-plate difference vd is a small residue, and
    the model's residue -vd equals gain x input less the pairs' level. The intercept is
    what the release leaves with no input.
    """
    inputs = [r["input"] for r in readings]
    stored = [sum(sign * weights[p] for p, sign in r["signs"].items()) - r["pattern"]
              for r in readings]
    gain, intercept = line_fit(inputs, stored)
    if gain <= 0:
        raise ValueError("the input gain is not positive")
    return gain, intercept


def vcm_gain(readings):
    """Residue per volt of input with every plate on VCM (top plates far from VCM)."""
    gain, _ = line_fit([r["input"] for r in readings], [-r["vcm"] for r in readings])
    return gain


# PARAMETERS

def parameters(vdda, gain, weights, steps, noise_rms, offset, sample_noise_rms, lag_s,
               lag_curve_s, seed, kick):
    if len(kick) != len(weights):
        raise ValueError(f"{len(kick)} kicks against {len(weights)} weights")
    lines = [f"vdda {vdda:.9g}", f"input_gain {gain:.9g}"]
    lines += [f"w{k} {w:.9g}" for k, w in enumerate(weights)]
    lines += [f"kick{k} {v:.9g}" for k, v in enumerate(kick)]
    lines.append(f"pump_steps {len(steps)}")
    lines += [f"pump_step{k} {s:.9g}" for k, s in enumerate(steps)]
    lines += [f"noise_rms {noise_rms:.9g}", f"offset {offset:.9g}",
              f"sample_noise_rms {sample_noise_rms:.9g}", f"lag_s {lag_s:.9g}",
              f"lag_curve_s {lag_curve_s:.9g}", f"seed {int(seed)}"]
    return "\n".join(lines) + "\n"


# MODEL RUNS

def build(folder):
    binary = Path(folder) / "crucal_tb.vvp"
    sources = [str(ROOT / s) for s in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0 or not binary.exists():
        raise RuntimeError("model build failed:\n" + result.stdout + result.stderr)
    return binary


def run(binary, folder, name, plusargs):
    """One model run; returns its printout and the (draw, dout) pairs it wrote."""
    out = Path(folder) / f"{name}.codes"
    if out.exists():
        out.unlink()
    args = ["vvp", "-n", str(binary)] + [f"+{k}={v}" for k, v in plusargs.items()]
    args.append(f"+out={out}")
    result = subprocess.run(args, capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(text)
    if result.returncode != 0 or re.search(r"FATAL|ERROR|\$fatal", text):
        raise RuntimeError(f"model run {name} failed:\n{text[-2000:]}")
    return text, read_codes(out.read_text())


def read_codes(text):
    codes = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or not all(f.isdigit() for f in fields):
            raise ValueError(f"codes line {number}: {line!r}")
        draw, dout = int(fields[0]), int(fields[1])
        if draw > 2047 or dout > 1023:
            raise ValueError(f"codes line {number}: out of range")
        codes.append((draw, dout))
    if not codes:
        raise ValueError("the model wrote no codes")
    return codes


# MEASURES

def coherent_bin(points, frequency, rate=SAMPLE_RATE):
    cycles = frequency * points / rate
    if abs(cycles - round(cycles)) > 1e-6:
        raise ValueError("the sine is not coherent with the record")
    return int(round(cycles))


def sndr(samples, signal_bin):
    """SNDR in dB of a coherent record: the signal bin against every other bin but DC."""
    size = len(samples)
    if size < 16 or not 0 < signal_bin < size // 2:
        raise ValueError("record too short or signal bin outside the first Nyquist zone")
    mean = sum(samples) / size
    centred = [s - mean for s in samples]
    total = sum(x * x for x in centred) * size
    tone = sum(x * cmath.exp(-2j * math.pi * signal_bin * n / size) for n, x in enumerate(centred))
    signal = 2 * abs(tone) ** 2
    rest = total - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("no signal, or no noise to compare it with")
    return 10 * math.log10(signal / rest)


def missing_codes(codes, first, last):
    """Codes from first to last that never occur."""
    if first > last:
        raise ValueError("the end codes are reversed")
    seen = set(codes)
    return sum(1 for code in range(first, last + 1) if code not in seen)


def weights_of(text):
    return daccodes.read_weights(text)


def figure(text, name):
    return calrun.figure(text, name)


def corner():
    return {
        "vdda": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "seed": int(os.environ.get("SIGNOFF_SEED", "1") or 1),
    }


def track_distortion(folder, text):
    """THD of the track deck's record, in dB, with its frequency and amplitude."""
    frequency = thd.read_setting(text, "fin_hz")
    periods = thd.read_setting(text, "periods")
    times, values = thd.read_record((Path(folder) / "held.txt").read_text())
    result = thd.distortion(times, values, frequency, periods)
    return result["thd_db"], frequency, result["fund_v"], track_delay(times, values, frequency,
                                                                      periods)
