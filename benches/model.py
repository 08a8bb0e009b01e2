import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import coremodel as cm  # noqa: E402

ROOT = cm.ROOT
POINTS = 4096
SINE_CYCLES = 2039            # prime, so every code of the record is a new phase
SINE_LEVEL = 10 ** (-1 / 20)  # -1 dBFS
RAMP_HITS = 16                # conversions per output code on the ramp
RAMP_CODES = 1024


def block_figures(folder, header, netlist):
    """Parameters of the model from the block decks at this corner."""
    dac = cm.calrun.simulate("dac", ROOT / "benches/dac.sp", folder, header, netlist)
    gain = cm.calrun.simulate("gain", ROOT / "benches/gain.sp", folder, header, netlist)
    pump = cm.calrun.simulate("pump", ROOT / "benches/pump.sp", folder, header, netlist)
    noise = cm.calrun.simulate("noise", ROOT / "benches/noise.sp", folder, header, netlist)
    offset = cm.calrun.simulate("offset", ROOT / "benches/offset.sp", folder, header, netlist)
    track = cm.calrun.simulate("track", ROOT / "benches/track.sp", folder, header, netlist)
    kick = cm.calrun.simulate("kick", ROOT / "benches/kick.sp", folder, header, netlist)
    thd_db, frequency, amplitude, delay = cm.track_distortion(folder, track)
    weights = cm.weights_of(dac)
    return {
        "weights": weights,
        "gain": cm.input_gain(cm.gain_readings(gain), weights)[0],
        "unit_farad": cm.figure(gain, "gain_unit_ff") * 1e-15,
        "steps": cm.staircase(pump),
        "noise_rms": cm.figure(noise, "vn_uv") * 1e-6,
        "offset": cm.figure(offset, "offset_mv") * 1e-3,
        "thd_db": thd_db,
        "track_hz": frequency,
        "track_amplitude": amplitude,
        "track_delay": delay,
        "kicks": cm.kicks(kick),
    }


def write_parameters(folder, name, blocks, place, quiet=False):
    vdda = place["vdda"]
    curve = cm.lag_curve(blocks["thd_db"], blocks["track_hz"], blocks["track_amplitude"], vdda)
    lag = cm.linear_lag(blocks["track_delay"], curve, blocks["track_amplitude"], vdda)
    farad = cm.top_plate_farad(blocks["unit_farad"], blocks["weights"], vdda)
    kt_c = cm.sample_noise(place["temp"], farad)
    text = cm.parameters(
        vdda, blocks["gain"], blocks["weights"], blocks["steps"],
        0.0 if quiet else blocks["noise_rms"], blocks["offset"],
        0.0 if quiet else kt_c, lag, curve, place["seed"], blocks["kicks"])
    path = Path(folder) / f"{name}.params"
    path.write_text(text)
    return path, {"lag": lag, "curve": curve, "farad": farad, "kt_c": kt_c}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    place = cm.corner()
    blocks = block_figures(folder, header, netlist)
    noisy, derived = write_parameters(folder, "model", blocks, place)
    quiet, _ = write_parameters(folder, "quiet", blocks, place, quiet=True)
    binary = cm.build(folder)
    vdda = place["vdda"]

    # SINE AFTER A FULL CALIBRATION
    frequency = SINE_CYCLES / POINTS * cm.SAMPLE_RATE
    text, codes = cm.run(binary, folder, "sine", {
        "params": noisy, "cal": 1, "mode": "sine", "amp": f"{SINE_LEVEL * vdda:.9g}",
        "freq": f"{frequency:.9g}", "points": POINTS, "trace": Path(folder) / "cal.trace"})
    if cm.figure(text, "cal_done") != 1:
        raise RuntimeError("the calibration before the sine did not finish")
    nmc_sum = cm.figure(text, "nmc_sum")
    sndr_db = cm.sndr([dout for _, dout in codes[-POINTS:]],
                      cm.coherent_bin(POINTS, frequency))

    # CODE DENSITY OVER FULL SCALE
    text, codes = cm.run(binary, folder, "ramp", {
        "params": noisy, "cal": 1, "mode": "ramp", "from": f"{-vdda:.9g}",
        "to": f"{vdda:.9g}", "points": RAMP_HITS * RAMP_CODES})
    if cm.figure(text, "cal_done") != 1:
        raise RuntimeError("the calibration before the ramp did not finish")
    outputs = [dout for _, dout in codes]
    missing = cm.missing_codes(outputs, min(outputs), max(outputs))

    # CALIBRATION WITHOUT NOISE
    text, _ = cm.run(binary, folder, "quiet", {
        "params": quiet, "cal": 1, "mode": "sine", "amp": f"{SINE_LEVEL * vdda:.9g}",
        "freq": f"{frequency:.9g}", "points": 64})
    if cm.figure(text, "cal_done") != 1:
        raise RuntimeError("the calibration without noise did not finish")
    nmc_quiet = cm.figure(text, "nmc_sum")

    print(f"noise_uv = {blocks['noise_rms'] * 1e6:.6g}")
    print(f"offset_mv = {blocks['offset'] * 1e3:.6g}")
    print(f"gain = {blocks['gain']:.6g}")
    print(f"top_plate_ff = {derived['farad'] * 1e15:.6g}")
    print(f"sample_noise_uv = {derived['kt_c'] * 1e6:.6g}")
    print(f"lag_ps = {derived['lag'] * 1e12:.6g}")
    print(f"lag_curve_ps = {derived['curve'] * 1e12:.6g}")
    for k in range(9, -1, -1):
        print(f"kick{k}_uv = {blocks['kicks'][k] * 1e6:+.1f}")
    print(f"code_low = {min(outputs)}")
    print(f"code_high = {max(outputs)}")
    print(f"nmc_sum = {nmc_sum:g}")
    print(f"nmc_sum_quiet = {nmc_quiet:g}")
    print(f"missing_codes_10b = {missing}")
    print(f"sndr_db = {sndr_db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
