import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import calrun  # noqa: E402
from test_daccodes import log_text, weights_for  # noqa: E402

WEIGHTS = log_text([w * 1e-3 for w in weights_for(3.35)])


def test_count_error_is_the_distance_to_the_dac_count():
    figures = calrun.result(WEIGHTS, "conversions = 17\nnmc_rec = 7\n")
    assert figures == {"nmc_dac": 6, "nmc_rec": 7, "conversions": 17, "nmc_err": 1}
    assert calrun.result(WEIGHTS, "conversions = 17\nnmc_rec = 3\n")["nmc_err"] == 3


def test_a_wider_gap_changes_the_dac_count():
    wide = log_text([w * 1e-3 for w in weights_for(4.2)])
    assert calrun.result(wide, "conversions = 9\nnmc_rec = 8\n")["nmc_dac"] == 8


def test_no_count_fails():
    with pytest.raises(ValueError):
        calrun.result(WEIGHTS, "conversions = 44\ncounts_stored = 1\n")


def test_garbled_count_fails():
    with pytest.raises(ValueError):
        calrun.result(WEIGHTS, "conversions = 17\nnmc_rec = 6.5\n")
    with pytest.raises(ValueError):
        calrun.result(WEIGHTS, "conversions = 17\nnmc_rec = six\n")


def test_header_and_netlist_follow_the_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title line\n.include $ROOT/benches/sar.sp\n.end\n")
    text = calrun.compose(deck, "/h.spice", "/n.spice")
    assert text.splitlines()[:3] == ["Title line", ".include /h.spice", ".include /n.spice"]
    # The logic's library path sits in an included file and must be filled in too.
    assert "$ROOT" not in text
    assert f'simulation="{calrun.ROOT}/build/crucal_cosim.so"' in text


def test_a_library_that_does_not_load_is_a_failure():
    assert calrun.failed(0, "Instance: alogic   Message: d_cosim failed to load simulation binary x.so\n")
    assert calrun.failed(0, "Error: unknown subckt: xclkbuf\n")
    assert calrun.failed(1, "")
    assert not calrun.failed(0, "counts_stored = 1\n")


STAIRS = """reset_conversion 3 code 1015
stair_conversion 4 code 1015 delta 0
stair_conversion 5 code 1016 delta 1
stair_conversion 6 code 1022 delta 6
reset_conversion 7 code 1016
stair_conversion 8 code 1015 delta -1
"""


def test_staircase_reads_codes_and_deltas():
    steps = calrun.staircase(STAIRS)
    assert steps == [(4, 1015, 0), (5, 1016, 1), (6, 1022, 6), (8, 1015, -1)]
    assert calrun.falls(steps) == 1


def test_a_fall_counts_in_either_order():
    steps = calrun.staircase("reset_conversion 0 code 1017\nstair_conversion 1 code 1015 delta -2\n"
                             "stair_conversion 2 code 1018 delta 3\n")
    assert calrun.falls(steps) == 1
    steps = calrun.staircase("reset_conversion 0 code 1015\nstair_conversion 1 code 1018 delta 3\n"
                             "stair_conversion 2 code 1017 delta -1\n")
    assert calrun.falls(steps) == 1


def test_missing_or_garbled_staircase_fails():
    with pytest.raises(ValueError):
        calrun.staircase("stair_conversion 1 code 1014 delta 0\n")
    with pytest.raises(ValueError):
        calrun.staircase("conversions = 17\nnmc_rec = 6\n")
    with pytest.raises(ValueError):
        calrun.staircase("reset_conversion 0 code 1015\nstair_conversion 1 code 1016 delta 2\n")
    with pytest.raises(ValueError):
        calrun.staircase("reset_conversion 0 code 1015\nstair_conversion 1 code 1016\n")
