import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import mismatch  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def test_least_greatest_and_failures_per_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "pump_step_min,ss sample 1,0.31,LSB,schematic\n"
                    "pump_step_min,ss sample 2,0.19,LSB,schematic\n"
                    "pump_step_max,ss sample 1,0.45,LSB,schematic\n"
                    "pump_step_max,ss sample 2,0.62,LSB,schematic\n"
                    "pump_step_min,ff sample 1,0.25,LSB,schematic\n")
    summary = {(s["row"], s["corner"]): s for s in mismatch.summarise(mismatch.read_values(path))}
    low = summary[("pump_step_min", "ss")]
    assert (low["least"], low["greatest"], low["samples"], low["failures"]) == (0.19, 0.31, 2, 1)
    high = summary[("pump_step_max", "ss")]
    assert (high["least"], high["greatest"], high["failures"]) == (0.45, 0.62, 1)
    assert summary[("pump_step_min", "ff")]["failures"] == 0


def test_order_of_samples_does_not_change_the_worst(tmp_path):
    lines = ["missing_codes_min,ff sample 1,3,codes,extracted\n", "missing_codes_min,ff sample 2,0,codes,extracted\n"]
    for order in (lines, lines[::-1]):
        path = tmp_path / "values.csv"
        path.write_text(HEADER + "".join(order))
        (item,) = mismatch.summarise(mismatch.read_values(path))
        assert (item["least"], item["failures"]) == (0, 1)


def test_empty_or_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER)
    with pytest.raises(ValueError):
        mismatch.read_values(path)
    path.write_text(HEADER + "pump_step_min,ss sample 1,zero,LSB,schematic\n")
    with pytest.raises(ValueError):
        mismatch.read_values(path)
    with pytest.raises(FileNotFoundError):
        mismatch.read_values(tmp_path / "none.csv")
