import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import daccodes  # noqa: E402

SCRIPT = Path(daccodes.__file__)


def weights_for(nmc, msb_scale=1.0):
    """Ideal weights in LSB11 with the LSB array over-weighted for nmc codes."""
    unit = 32.0 / (32.0 - nmc)
    msb = [512 * msb_scale, 256, 128, 64, 32]
    lsb = [16 * unit, 8 * unit, 4 * unit, 2 * unit, 1 * unit]
    return (msb + lsb)[::-1]


def test_binary_dac_has_no_gaps_inside_full_scale():
    counts = daccodes.missing_per_region(weights_for(0.0))
    assert counts[1:63] == [0] * 62
    # The end regions lie beyond +/-VDDA and can never be reached.
    assert counts[0] is None and counts[63] is None


@pytest.mark.parametrize("nmc, mean", [(2.5, 2.0), (3.35, 3.0)])
def test_mean_counts_reachable_regions_only(nmc, mean):
    summary = daccodes.summary(weights_for(nmc))
    assert summary["mc_mean"] == pytest.approx(mean)
    assert summary["mc_min"] == int(mean)


def test_lsb_weight_doubled_is_caught():
    doubled = weights_for(0.0)
    doubled[:5] = [2 * w for w in doubled[:5]]
    assert daccodes.summary(doubled)["mc_mean"] > 15


def test_weak_lsb_array_gives_missing_levels_not_codes():
    # An under-weighted LSB array (Ca too small) leaves wide codes, no gaps.
    counts = daccodes.missing_per_region(weights_for(-2.0))
    assert counts[1:63] == [0] * 62


def test_swapped_sign_of_one_pair_is_caught():
    swapped = weights_for(3.35)
    swapped[4] = -swapped[4]
    assert daccodes.summary(swapped)["mc_mean"] > 5


@pytest.mark.parametrize("scale", [1.0 + 1.5 / 512, 1.0 - 1.5 / 512])
def test_worst_region_is_found_either_way(scale):
    # A heavier 16 Cu pair narrows the mid-scale gap, a lighter one widens it.
    counts = daccodes.missing_per_region(weights_for(3.35, msb_scale=scale))[1:63]
    summary = daccodes.summary(weights_for(3.35, msb_scale=scale))
    assert summary["mc_min"] == min(counts)
    if scale > 1:
        assert counts[31] + counts[32] < 6 and summary["mc_min"] < 3
    else:
        assert counts[31] + counts[32] > 6 and summary["mc_min"] == 3


def test_lsb11_is_the_1cu_step_over_32():
    weights = [w * 1e-3 for w in weights_for(3.35)]
    assert daccodes.lsb11(weights) == pytest.approx(1e-3)


def log_text(weights):
    return "".join(f"dac_w{bit} = {w:.6e}\n" for bit, w in enumerate(weights))


def test_post_script_reads_a_run_log(tmp_path):
    (tmp_path / "run.log").write_text("noise\n" + log_text([w * 1e-3 for w in weights_for(3.35)]))
    out = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True, check=True)
    assert "mc_min = 3\n" in out.stdout and "mid_gap = 6\n" in out.stdout


def test_missing_weight_fails(tmp_path):
    text = log_text(weights_for(3.35)).replace("dac_w3 =", "dac_x3 =")
    (tmp_path / "run.log").write_text(text)
    out = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert out.returncode != 0


def test_garbled_weight_fails(tmp_path):
    text = log_text(weights_for(3.35)).replace("dac_w7 = ", "dac_w7 = 0.0.1")
    (tmp_path / "run.log").write_text(text)
    out = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert out.returncode != 0


def test_missing_log_fails(tmp_path):
    out = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert out.returncode != 0
