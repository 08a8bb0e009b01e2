import cmath
import math
import os
import re
import sys

HARMONICS = 10          # fundamental and harmonics 2 to 10
POINTS_PER_PERIOD = 1024
MIN_RAW_PER_PERIOD = 100


def read_record(text):
    """Time and value columns as written by ngspice's wrdata for one vector."""
    times, values = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"line {number}: expected time and value, got {line!r}")
        time, value = float(fields[0]), float(fields[1])
        if not (math.isfinite(time) and math.isfinite(value)):
            raise ValueError(f"line {number}: not a number")
        if times and time <= times[-1]:
            raise ValueError(f"line {number}: time does not increase")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise ValueError("the record is empty")
    return times, values


def read_setting(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{name} printed {len(found)} times, expected once")
    return float(found[0])


def resample(times, values, start, stop, count):
    """count points from start (included) to stop (excluded), linear between samples."""
    if start < times[0] or stop > times[-1]:
        raise ValueError("the record does not cover the window")
    step = (stop - start) / count
    out = []
    index = 0
    for n in range(count):
        t = start + n * step
        while times[index + 1] < t:
            index += 1
        t0, t1 = times[index], times[index + 1]
        v0, v1 = values[index], values[index + 1]
        out.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return out


def amplitudes(samples, periods, count=HARMONICS):
    """Peak amplitude of the fundamental and each harmonic, over whole periods."""
    size = len(samples)
    result = []
    for k in range(1, count + 1):
        turn = -2j * math.pi * k * periods / size
        total = sum(x * cmath.exp(turn * n) for n, x in enumerate(samples))
        result.append(2 * abs(total) / size)
    return result


def distortion(times, values, frequency, periods):
    """THD, HD2 and HD3 in dB and the fundamental's amplitude, from the last whole periods."""
    if periods < 1 or periods != int(periods):
        raise ValueError("periods must be a whole number")
    periods = int(periods)
    stop = times[-1]
    start = stop - periods / frequency
    inside = sum(1 for t in times if start <= t <= stop)
    if inside < MIN_RAW_PER_PERIOD * periods:
        raise ValueError(f"only {inside} points in the window")
    samples = resample(times, values, start, stop, POINTS_PER_PERIOD * periods)
    amp = amplitudes(samples, periods)
    if amp[0] <= 0:
        raise ValueError("no fundamental")
    rest = sum(a * a for a in amp[1:])
    return {
        "thd_db": 10 * math.log10(rest / amp[0] ** 2),
        "hd2_db": 20 * math.log10(amp[1] / amp[0]),
        "hd3_db": 20 * math.log10(amp[2] / amp[0]),
        "fund_v": amp[0],
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    frequency = read_setting(text, "fin_hz")
    periods = read_setting(text, "periods")
    with open(os.path.join(folder, "held.txt")) as data:
        times, values = read_record(data.read())
    for name, value in distortion(times, values, frequency, periods).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
