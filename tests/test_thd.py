import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import thd  # noqa: E402

SCRIPT = Path(thd.__file__)
FIN = 968.75e3


def record(harmonics, periods=2, points=3000, lead=0.3, offset=0.0):
    """A sine with the given harmonics (k: amplitude), on an uneven time grid."""
    span = (periods + lead) / FIN
    times, values = [], []
    for n in range(points):
        t = span * (n + 0.37 * math.sin(n)) / (points - 1) if 0 < n < points - 1 else span * n / (points - 1)
        times.append(t)
        values.append(offset + sum(a * math.sin(2 * math.pi * k * FIN * t + 0.3 * k) for k, a in harmonics.items()))
    return times, values


def test_known_harmonics_give_their_levels():
    times, values = record({1: 1.6, 2: 1.6 * 10 ** (-70 / 20), 3: 1.6e-3})
    result = thd.distortion(times, values, FIN, 2)
    assert result["hd3_db"] == pytest.approx(-60.0, abs=0.05)
    assert result["hd2_db"] == pytest.approx(-70.0, abs=0.05)
    assert result["thd_db"] == pytest.approx(10 * math.log10(1e-6 + 1e-7), abs=0.05)
    assert result["fund_v"] == pytest.approx(1.6, rel=1e-3)


def test_pure_sine_reads_far_below_any_limit():
    times, values = record({1: 1.6}, offset=0.9)
    assert thd.distortion(times, values, FIN, 2)["thd_db"] < -100


def test_a_doubled_harmonic_moves_by_6_db():
    base = thd.distortion(*record({1: 1.0, 3: 1e-3}), FIN, 2)["thd_db"]
    doubled = thd.distortion(*record({1: 1.0, 3: 2e-3}), FIN, 2)["thd_db"]
    assert doubled - base == pytest.approx(6.02, abs=0.05)


def test_only_the_last_whole_periods_count():
    times, values = record({1: 1.0, 3: 1e-3}, lead=1.0)
    start = times[-1] - 2 / FIN
    spoiled = [v + (0.5 if t < start - 1e-9 else 0.0) for t, v in zip(times, values)]
    assert thd.distortion(times, spoiled, FIN, 2)["thd_db"] == pytest.approx(-60.0, abs=0.05)


def test_short_record_fails():
    times, values = record({1: 1.0}, periods=1, lead=0.0)
    with pytest.raises(ValueError):
        thd.distortion(times, values, FIN, 2)


def test_sparse_record_fails():
    times, values = record({1: 1.0}, points=150)
    with pytest.raises(ValueError):
        thd.distortion(times, values, FIN, 2)


@pytest.mark.parametrize("text", ["", "1e-9 0.5\n2e-9\n", "1e-9 0.5\n1e-9 0.6\n", "1e-9 nan\n2e-9 0.1\n"])
def test_garbled_record_fails(text):
    with pytest.raises(ValueError):
        thd.read_record(text)


def test_script_prints_figures(tmp_path):
    times, values = record({1: 1.6, 3: 1.6e-3})
    (tmp_path / "held.txt").write_text("".join(f" {t:.10e}  {v:.10e} \n" for t, v in zip(times, values)))
    (tmp_path / "run.log").write_text(f"fin_hz = {FIN:g}\nperiods = 2\n")
    out = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in out.stdout.splitlines())
    assert float(figures["thd_db"]) == pytest.approx(-60.0, abs=0.05)


@pytest.mark.parametrize("log", ["periods = 2\n", "fin_hz = 968750\n", "fin_hz = 968750\nfin_hz = 968750\nperiods = 2\n"])
def test_script_fails_without_its_settings(tmp_path, log):
    times, values = record({1: 1.6})
    (tmp_path / "held.txt").write_text("".join(f"{t:.10e} {v:.10e}\n" for t, v in zip(times, values)))
    (tmp_path / "run.log").write_text(log)
    assert subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True).returncode != 0


def test_script_fails_without_its_record(tmp_path):
    (tmp_path / "run.log").write_text("fin_hz = 968750\nperiods = 2\n")
    assert subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True).returncode != 0
