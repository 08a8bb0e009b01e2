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
