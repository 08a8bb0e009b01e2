import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import agree  # noqa: E402
import coremodel as cm  # noqa: E402


def quantised_sine(bits, points, cycles, level=1.0):
    top = (1 << bits) - 1
    return [round(top / 2 * (1 + level * math.sin(2 * math.pi * cycles * n / points)))
            for n in range(points)]


# SNDR

def test_ideal_quantiser_gives_the_textbook_sndr():
    for bits in (8, 10):
        figure = cm.sndr(quantised_sine(bits, 4096, 2039), 2039)
        assert abs(figure - (6.02 * bits + 1.76)) < 0.6


def test_one_bit_less_costs_six_db():
    ten = cm.sndr(quantised_sine(10, 4096, 2039), 2039)
    nine = cm.sndr(quantised_sine(9, 4096, 2039), 2039)
    assert 5.0 < ten - nine < 7.0


def test_harmonic_lowers_the_sndr_to_its_level():
    points, cycles = 4096, 1021
    record = [math.sin(2 * math.pi * cycles * n / points)
              + 0.01 * math.sin(2 * math.pi * 3 * cycles * n / points) for n in range(points)]
    assert abs(cm.sndr(record, cycles) - 40.0) < 0.01


def test_wrong_bin_reads_no_signal():
    record = quantised_sine(10, 4096, 2039)
    assert cm.sndr(record, 2041) < 0


def test_sine_off_the_grid_is_refused():
    with pytest.raises(ValueError):
        cm.coherent_bin(4096, 1.0e6 + 17.0)
    assert cm.coherent_bin(4096, 2039 / 4096 * 2e6) == 2039


def test_short_record_fails():
    with pytest.raises(ValueError):
        cm.sndr([1, 2, 3], 1)


# MISSING CODES

def test_missing_codes_between_the_ends():
    assert cm.missing_codes([3, 4, 6, 7, 10, 10], 3, 10) == 3
    assert cm.missing_codes([3, 4, 5], 3, 5) == 0


def test_reversed_ends_fail():
    with pytest.raises(ValueError):
        cm.missing_codes([1, 2], 5, 1)


# BLOCK FIGURES

def test_staircase_in_pulse_order():
    text = "staircase 2 2e-4\nlsb11_mv = 1.6\nstaircase 1 1e-4\nstaircase 3 3e-4\n"
    assert cm.staircase(text) == [1e-4, 2e-4, 3e-4]


def test_staircase_gap_or_wrong_sign_fails():
    with pytest.raises(ValueError):
        cm.staircase("staircase 1 1e-4\nstaircase 3 3e-4\n")
    with pytest.raises(ValueError):
        cm.staircase("staircase 1 -1e-4\n")
    with pytest.raises(ValueError):
        cm.staircase("step_min_lsb = 0.3\n")


def test_lag_curve_reproduces_the_third_harmonic():
    frequency, amplitude, vdda = 968.75e3, 1.764, 1.8
    curve = cm.lag_curve(-70.0, frequency, amplitude, vdda)
    third = curve * (amplitude / vdda) ** 2 * 2 * math.pi * frequency / 4
    assert abs(20 * math.log10(third) + 70.0) < 1e-9
    assert cm.lag_curve(-64.0, frequency, amplitude, vdda) == pytest.approx(2 * curve, rel=0.01)


def test_sample_noise_at_room_temperature():
    assert cm.sample_noise(27.0) == pytest.approx(117.6e-6, rel=0.01)
    assert cm.sample_noise(85.0) > cm.sample_noise(-40.0)


# PARAMETER FILE AND CODES

def test_parameter_file_lists_every_name_once():
    text = cm.parameters(1.8, [0.1 * k for k in range(10)], [1e-4, 2e-4], 3e-4, -1e-3,
                         1e-4, 0.0, 2e-12, 7)
    names = [line.split()[0] for line in text.splitlines()]
    assert len(names) == len(set(names))
    assert names[:12] == ["vdda"] + [f"w{k}" for k in range(10)] + ["pump_steps"]
    assert "pump_step1 0.0002" in text and "offset -0.001" in text and "seed 7" in text


def test_codes_file_reads_pairs_and_refuses_garbage():
    assert cm.read_codes("1023 511\n1030 515\n") == [(1023, 511), (1030, 515)]
    for bad in ("", "1023\n", "1023 x\n", "4096 12\n"):
        with pytest.raises(ValueError):
            cm.read_codes(bad)


# AGREEMENT

def test_dc_inputs_scale_with_the_supply():
    text = "\n".join(f".param x{k}={10 * k - 70}" for k in range(16))
    volts = agree.dc_inputs(text, 1.984)
    assert volts[0] == pytest.approx(-0.14) and volts[15] == pytest.approx(0.16)


def test_dc_inputs_need_all_sixteen():
    with pytest.raises(ValueError):
        agree.dc_inputs(".param x0=1 x1=2", 1.8)


def test_largest_difference_in_either_order():
    assert agree.largest_difference([10, 20, 30], [11, 18, 30]) == 2
    assert agree.largest_difference([11, 18, 30], [10, 20, 30]) == 2
    with pytest.raises(ValueError):
        agree.largest_difference([1, 2], [1])


def test_transistor_codes_must_all_be_printed():
    text = "\n".join(f"code_raw{m} = {1000 + m}" for m in range(16))
    assert agree.transistor_codes(text)[15] == 1015
    with pytest.raises(ValueError):
        agree.transistor_codes(text.replace("code_raw7 = 1007", ""))
