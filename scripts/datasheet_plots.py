#!/usr/bin/env python3
"""Draws the datasheet's plots from the model runs of a sign-off run.

Usage: scripts/datasheet_plots.py RUNS, where RUNS/CORNER holds one model run's folder
(sine.codes, cal.trace, dac.log) for tt, ss and ff, as `signoff run` leaves them under
build/signoff/crucal/spec/model.
"""
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import coremodel as cm  # noqa: E402
import daccodes  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
SIZE = (6.4, 3.4)


def spectrum(folder, out):
    codes = [dout for _, dout in cm.read_codes((folder / "sine.codes").read_text())]
    record = numpy.array(codes[-4096:], dtype=float)
    record -= record.mean()
    power = numpy.abs(numpy.fft.rfft(record)) ** 2
    power /= power.max()
    frequency = numpy.arange(len(power)) * cm.SAMPLE_RATE / len(record)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:] / 1e3, 10 * numpy.log10(power[1:] + 1e-20), linewidth=0.5)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Power (dB, signal at 0)")
    axes.set_ylim(-130, 5)
    axes.set_title("Model output spectrum at tt, 4096 points, -1 dBFS, after calibration")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def staircase(folder, out):
    rows = [[int(f) for f in line.split()] for line in (folder / "cal.trace").read_text().splitlines()]
    if not rows:
        raise ValueError("empty calibration trace")
    total = cm.figure((folder / "sine.log").read_text(), "nmc_sum")
    conversion = [r[0] for r in rows]
    code = [r[2] for r in rows]
    reset = [r[1] == 1 for r in rows]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.step(conversion, code, where="post", linewidth=0.8, label="raw code D")
    axes.plot([c for c, z in zip(conversion, reset) if z], [d for d, z in zip(code, reset) if z],
              "o", markersize=3, label="reset conversion")
    axes.axhline(1023.5, color="grey", linewidth=0.5, linestyle="--")
    axes.set_xlabel("Conversion of the calibration")
    axes.set_ylabel("D")
    axes.set_title(f"Model calibration at tt: eight counts, NMC_SUM = {total:g}")
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def region_widths(weights):
    """Fractional missing codes of each reachable region: 32 less its span in whole-code widths."""
    widths = daccodes.code_widths(weights)
    counts = daccodes.missing_per_region(weights)
    rows = []
    for k, count in enumerate(counts):
        if count is None:
            continue
        region = [w for w in widths[k * 32:(k + 1) * 32] if w > 0]
        code = sorted(region)[len(region) // 2]
        rows.append((k, 32 - sum(region) / code, count))
    return rows


def missing_codes(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        weights = daccodes.read_weights((runs / corner / "dac.log").read_text())
        rows = region_widths(weights)
        axes.plot([r[0] for r in rows], [r[1] for r in rows], linewidth=0.8,
                  label=f"{corner}: {min(r[2] for r in rows)} to {max(r[2] for r in rows)} whole codes")
    axes.set_xlabel("MSB region (D[10:5])")
    axes.set_ylabel("Missing codes, fractional")
    axes.set_title("Missing codes per region, extracted array, no mismatch")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    runs = Path(argv[1])
    spectrum(runs / "tt", ROOT / "doc/model_spectrum.png")
    staircase(runs / "tt", ROOT / "doc/cal_staircase.png")
    missing_codes(runs, ROOT / "doc/missing_codes.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
