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


def write_cal_run(folder, name, text):
    run = folder / name
    run.mkdir()
    (run / "command.log").write_text(text)


def test_cal_runs_nominal_first_and_every_figure(tmp_path):
    good = "nmc_dac = 6\nnmc_rec = {}\nconversions = 15\nnmc_err = {}\n"
    write_cal_run(tmp_path, "tt_sample_2", good.format(8, 2))
    write_cal_run(tmp_path, "tt", good.format(6, 0))
    write_cal_run(tmp_path, "tt_sample_1", good.format(7, 1))
    runs = mismatch.read_cal_runs(tmp_path)
    assert [r[0] for r in runs] == ["tt", "tt sample 1", "tt sample 2"]
    text = mismatch.cal_rst(runs, "abc1234", 12.0, 2)
    assert text.count("     - yes") == 2 and text.count("     - no") == 1


def test_cal_run_without_a_count_fails(tmp_path):
    write_cal_run(tmp_path, "tt", "nmc_dac = 6\nnmc_rec = 6\nconversions = 15\nnmc_err = 0\n")
    write_cal_run(tmp_path, "tt_sample_1", "nmc_dac = 6\nconversions = 44\n")
    with pytest.raises(ValueError):
        mismatch.read_cal_runs(tmp_path)
