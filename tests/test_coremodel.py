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
    assert cm.sample_noise(27.0, 0.6e-12) == pytest.approx(117.6e-6, rel=0.01)
    assert cm.sample_noise(27.0, 2.4e-12) == pytest.approx(58.8e-6, rel=0.01)
    assert cm.sample_noise(85.0, 0.6e-12) > cm.sample_noise(-40.0, 0.6e-12)
    with pytest.raises(ValueError):
        cm.sample_noise(27.0, 0.0)


def test_top_plate_from_the_one_unit_step():
    weights = [0.0] * 5 + [0.05, 0.1, 0.2, 0.4, 0.8]
    assert cm.top_plate_farad(20e-15, weights, 1.8) == pytest.approx(0.72e-12)
    assert cm.top_plate_farad(20e-15, weights, 0.9) == pytest.approx(0.36e-12)
    with pytest.raises(ValueError):
        cm.top_plate_farad(20e-15, [0.0] * 10, 1.8)
    with pytest.raises(ValueError):
        cm.top_plate_farad(-20e-15, weights, 1.8)


def delayed_sine(delay, frequency=1e6, amplitude=1.5, periods=2, points=4000):
    stop = 3 / frequency
    times = [stop * n / (points - 1) for n in range(points)]
    values = [amplitude * math.sin(2 * math.pi * frequency * (t - delay)) for t in times]
    return times, values


def test_track_delay_reads_a_known_lag_of_either_sign():
    for delay in (80e-12, -80e-12, 1.5e-9):
        times, values = delayed_sine(delay)
        assert cm.track_delay(times, values, 1e6, 2) == pytest.approx(delay, rel=0.02, abs=2e-12)


def test_track_delay_refuses_an_inverted_record_and_bad_periods():
    times, values = delayed_sine(80e-12)
    with pytest.raises(ValueError):
        cm.track_delay(times, [-v for v in values], 1e6, 2)
    with pytest.raises(ValueError):
        cm.track_delay(times, values, 1e6, 1.5)
    with pytest.raises(ValueError):
        cm.track_delay(times, values, 1e6, 4)
    with pytest.raises(ValueError):
        cm.track_delay(times, [0.3] * len(times), 1e6, 2)


def test_linear_lag_removes_the_curve_share():
    assert cm.linear_lag(100e-12, 40e-12, 1.8, 1.8) == pytest.approx(90e-12)
    assert cm.linear_lag(100e-12, 40e-12, 0.9, 1.8) == pytest.approx(97.5e-12)
    with pytest.raises(ValueError):
        cm.linear_lag(100e-12, 40e-12, 0.0, 1.8)


# GAIN BENCH

WEIGHTS = [0.00175, 0.0035, 0.007, 0.014, 0.028, 0.05, 0.1, 0.2, 0.4, 0.8]


def gain_log(gain, frames, intercept=0.0, extra=""):
    """A gain deck printout for frames of (input, up mask, dn mask)."""
    lines = []
    for k, (volts, up, dn) in enumerate(frames):
        level = sum(WEIGHTS[5 + b] * (((up >> b) & 1) - ((dn >> b) & 1)) for b in range(5))
        lines += [f"gain_input{k} = {volts}", f"gain_vcm{k} = {-(gain * volts + intercept)}",
                  f"gain_pattern{k} = {level - gain * volts - intercept}",
                  f"gain_up{k} = {up}", f"gain_dn{k} = {dn}"]
    return "\n".join(lines) + "\n" + extra


FRAMES = [(1.626, 28, 0), (0.929, 16, 0), (-0.929, 0, 16), (-1.626, 0, 28)]


def test_input_gain_known_answer():
    readings = cm.gain_readings(gain_log(0.8775, FRAMES, intercept=20e-6))
    assert readings[0]["signs"] == {5: 0, 6: 0, 7: 1, 8: 1, 9: 1}
    assert readings[3]["signs"][9] == -1
    gain, intercept = cm.input_gain(readings, WEIGHTS)
    assert gain == pytest.approx(0.8775, rel=1e-9)
    assert intercept == pytest.approx(20e-6, abs=1e-12)
    assert cm.vcm_gain(readings) == pytest.approx(0.8775, rel=1e-9)


def test_input_gain_sees_a_residue_of_either_sign():
    low = cm.input_gain(cm.gain_readings(gain_log(0.877, FRAMES)), WEIGHTS)[0]
    high = cm.input_gain(cm.gain_readings(gain_log(0.879, FRAMES)), WEIGHTS)[0]
    assert low == pytest.approx(0.877) and high == pytest.approx(0.879)


def test_gain_readings_refuse_missing_repeated_or_garbled_lines():
    text = gain_log(0.8775, FRAMES)
    for bad in (text.replace("gain_pattern2 = ", "gain_pattern2 : "),
                text + "gain_input1 = 0.9\n",
                text.replace("gain_up0 = 28", "gain_up0 = 28.5"),
                text.replace("gain_up0 = 28", "gain_up0 = 32"),
                text.replace("gain_dn0 = 0", "gain_dn0 = 4"),
                text.replace("gain_input0", "gain_input7"),
                ""):
        with pytest.raises(ValueError):
            cm.gain_readings(bad)


def test_gain_needs_two_inputs():
    with pytest.raises(ValueError):
        cm.input_gain(cm.gain_readings(gain_log(0.8775, FRAMES[:1])), WEIGHTS)


# PARAMETER FILE AND CODES

def test_parameter_file_lists_every_name_once():
    text = cm.parameters(1.8, 0.8775, [0.1 * k for k in range(10)], [1e-4, 2e-4], 3e-4, -1e-3,
                         1e-4, 5e-11, 2e-12, 7, [-1e-5 * k for k in range(10)])
    names = [line.split()[0] for line in text.splitlines()]
    assert len(names) == len(set(names))
    assert names[:23] == (["vdda", "input_gain"] + [f"w{k}" for k in range(10)]
                          + [f"kick{k}" for k in range(10)] + ["pump_steps"])
    assert "pump_step1 0.0002" in text and "offset -0.001" in text and "seed 7" in text
    assert "input_gain 0.8775" in text and "lag_s 5e-11" in text and "kick9 -9e-05" in text


def test_parameter_file_needs_a_kick_for_every_pair():
    with pytest.raises(ValueError):
        cm.parameters(1.8, 0.8775, [0.1 * k for k in range(10)], [1e-4], 3e-4, 0.0,
                      1e-4, 0.0, 0.0, 7, [0.0] * 9)


# KICK

def kick_log(values_mv):
    return "".join(f"kick_mv{j} = {v}\ndecide_ns{j} = 1.5\n" for j, v in enumerate(values_mv))


def test_kicks_are_the_steps_between_patterns_with_the_residue_sign():
    # pattern j adds pair 10 - j on UP: pair 9 steps the difference by 0.1 mV, pair 8 by
    # 0.05 mV and the rest by nothing; DN mirrors it
    log = kick_log([0.0, 0.1, 0.15] + [0.15] * 8 + [-0.15, 0.0])
    kicks = cm.kicks(log)
    assert kicks[9] == pytest.approx(-1e-4) and kicks[8] == pytest.approx(-5e-5)
    assert all(abs(k) < 1e-12 for k in kicks[:8])
    checks = cm.kick_checks(log)
    assert checks["mirror"] == pytest.approx(0.0, abs=1e-12)
    assert checks["all_up"] == pytest.approx(1.5e-4)


def test_kicks_refuse_a_missing_pattern():
    with pytest.raises(ValueError):
        cm.kicks(kick_log([0.0] * 12))
    with pytest.raises(ValueError):
        cm.kicks(kick_log([0.0] * 12) + "kick_mv12 = \n")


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
