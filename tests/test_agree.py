import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import agree  # noqa: E402
import daccodes  # noqa: E402

# Sub-binary LSB array, so codes go missing at the MSB boundaries as in the DAC
WEIGHTS = [0.00178, 0.00357, 0.00714, 0.01428, 0.02856, 0.0512, 0.1024, 0.2048, 0.4096, 0.8192]
LSB = WEIGHTS[5] / 32


def inside(code, fraction):
    """A level this far (0 to 1) from the bottom of the code's range."""
    low, high = daccodes.interval(code, WEIGHTS)
    return low + fraction * (high - low)


# THRESHOLDS

def test_band_in_lsb11():
    assert agree.band_lsb(0.48e-3, WEIGHTS) == pytest.approx(0.3)
    assert agree.band_lsb(0.96e-3, WEIGHTS) == pytest.approx(0.6)
    with pytest.raises(ValueError):
        agree.band_lsb(-0.1e-3, WEIGHTS)


def test_code_of_lies_in_its_own_range_and_rises_with_the_level():
    previous = -1
    for n in range(-400, 401):
        level = n * 1.7e-3 + 1e-7
        code = agree.code_of(level, WEIGHTS)
        low, high = daccodes.interval(code, WEIGHTS)
        assert low < level <= high
        assert code >= previous
        previous = code
    assert agree.code_of(1e-6, WEIGHTS) >= 1024 > agree.code_of(-1e-6, WEIGHTS)


def test_equal_codes_report_the_nearest_threshold():
    code = 1300
    verdict = agree.judge(code, code, inside(code, 0.25), WEIGHTS)
    low, high = daccodes.interval(code, WEIGHTS)
    assert verdict["nearest"] == pytest.approx(0.25 * (high - low) / LSB)
    assert verdict["across"] is None and not verdict["error"]


def test_difference_near_the_threshold_is_allowed_in_either_direction():
    code = 1300
    low, high = daccodes.interval(code, WEIGHTS)
    above = agree.code_of(math.nextafter(high, math.inf), WEIGHTS)
    below = agree.code_of(low, WEIGHTS)
    near_top = agree.judge(above, code, high - 0.05 * LSB, WEIGHTS)
    near_bottom = agree.judge(below, code, low + 0.05 * LSB, WEIGHTS)
    assert near_top["across"] == pytest.approx(0.05) and not near_top["error"]
    assert near_bottom["across"] == pytest.approx(0.05) and not near_bottom["error"]


def test_difference_far_from_the_threshold_is_a_model_error():
    code = 1300
    low, high = daccodes.interval(code, WEIGHTS)
    above = agree.code_of(math.nextafter(high, math.inf), WEIGHTS)
    below = agree.code_of(low, WEIGHTS)
    assert agree.judge(above, code, high - 0.2 * LSB, WEIGHTS)["error"]
    assert agree.judge(below, code, low + 0.2 * LSB, WEIGHTS)["error"]
    # Near the top, a code below lies across the far threshold
    assert agree.judge(below, code, high - 0.05 * LSB, WEIGHTS)["error"]


def test_code_beyond_the_next_one_is_a_model_error():
    code = 1300
    low, high = daccodes.interval(code, WEIGHTS)
    above = agree.code_of(math.nextafter(high, math.inf), WEIGHTS)
    verdict = agree.judge(above + 1, code, high - 0.01 * LSB, WEIGHTS)
    assert verdict["across"] == math.inf and verdict["error"]


def test_gap_at_mid_scale_counts_as_one_threshold():
    code = agree.code_of(-1e-6, WEIGHTS)
    above = agree.code_of(1e-6, WEIGHTS)
    assert above - code > 1
    assert not agree.judge(above, code, -0.02 * LSB, WEIGHTS)["error"]


def test_a_code_outside_its_own_range_fails():
    with pytest.raises(ValueError):
        agree.judge(1300, 1300, inside(1310, 0.5), WEIGHTS)


# REPORT

def levels_in(codes, fraction):
    return [inside(code, fraction) for code in codes]


def test_report_passes_equal_codes_and_a_narrow_band():
    codes = [700, 1100, 1300]
    lines, reasons = agree.report(levels_in(codes, 0.5), codes, codes, 1.0, 0.0, 0.2, WEIGHTS)
    assert len(lines) == 3 and reasons == []
    assert "difference +0" in lines[1]


def test_report_fails_on_a_wide_band_alone():
    codes = [700, 1100]
    _, reasons = agree.report(levels_in(codes, 0.5), codes, codes, 1.0, 0.0, 0.31, WEIGHTS)
    assert len(reasons) == 1 and "band" in reasons[0]


def test_report_fails_on_a_model_error_in_either_direction():
    code = 1300
    low, high = daccodes.interval(code, WEIGHTS)
    above = agree.code_of(math.nextafter(high, math.inf), WEIGHTS)
    below = agree.code_of(low, WEIGHTS)
    level = [low + 0.5 * (high - low)]
    for transistor in (above, below):
        lines, reasons = agree.report(level, [transistor], [code], 1.0, 0.0, 0.0, WEIGHTS)
        assert "model error" in lines[0] and len(reasons) == 1
    # The comparator input is gain x input + offset
    near = [(high - 0.05 * LSB - 2e-3) / 2]
    lines, reasons = agree.report(near, [above], [code], 2.0, 2e-3, 0.0, WEIGHTS)
    assert "within the trip-point tolerance" in lines[0] and reasons == []
    assert "difference +" in lines[0]


def test_report_needs_as_many_codes_as_inputs():
    with pytest.raises(ValueError):
        agree.report([0.1, 0.2], [1100], [1100], 1.0, 0.0, 0.0, WEIGHTS)


def test_a_kick_moves_the_thresholds_as_the_model_decides():
    # pair 9 on UP lowers what the comparator sees by 0.1 LSB11, so every code above
    # mid-scale needs that much more input, and every code below it that much less
    kicks = [0.0] * 9 + [-0.1 * LSB]
    for code in (1100, 1500, 900, 300):
        low, high = daccodes.interval(code, WEIGHTS)
        low_k, high_k = daccodes.interval(code, WEIGHTS, kicks)
        shift = 0.1 * LSB if code >= 1024 else -0.1 * LSB
        assert low_k == pytest.approx(low + shift) and high_k == pytest.approx(high + shift)
        middle = (low_k + high_k) / 2
        assert agree.code_of(middle, WEIGHTS, kicks) == code
    level = daccodes.interval(1100, WEIGHTS)[0] + 0.05 * LSB
    assert agree.code_of(level, WEIGHTS) == 1100
    assert agree.code_of(level, WEIGHTS, kicks) == 1099
