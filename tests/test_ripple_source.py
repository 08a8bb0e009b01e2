import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ripple_source  # noqa: E402


def edges(points):
    """Times where the wave starts to rise or fall."""
    return [(t0, v1 - v0) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0]


def test_committed_source_is_the_generator_output():
    committed = Path(ripple_source.__file__).with_name("ripple_source.sp").read_text()
    assert ripple_source.deck_line(ripple_source.points()) in committed


def test_wave_is_4mhz_100mv_with_1ns_edges():
    points = ripple_source.points()
    assert max(v for _, v in points) == pytest.approx(0.1)
    assert min(v for _, v in points) == 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 != v0:
            assert t1 - t0 == pytest.approx(1.0)
    # inside the first rippled conversion the edges come every half period
    first = [t for t, _ in edges(points) if 1093.75 <= t < 1593.75]
    assert [b - a for a, b in zip(first, first[1:])] == pytest.approx([125.0] * (len(first) - 1))


def test_phase_walks_a_quarter_cycle_per_conversion():
    points = ripple_source.points()
    rising = [t for t, step in edges(points) if step > 0]
    offsets = sorted({round((t - 93.75) % 500.0 % 250.0, 4) for t in rising})
    # 32 conversions, each 7.8125 ns later, cover the 250 ns period in 32 steps
    assert len(offsets) == 32
    assert offsets[1] - offsets[0] == pytest.approx(7.8125)
    assert points[-1][1] == 0.0
