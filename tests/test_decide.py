import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import decide  # noqa: E402
import halved_step  # noqa: E402


def test_committed_windows_are_the_generator_output():
    assert (ROOT / "benches/decide.sp").read_text() == decide.text()


def test_windows_only_in_the_comparing_cycles():
    corners = decide.frame_corners()
    assert corners[0] == 0.0 and corners[-1] == pytest.approx(500.0)
    inner = corners[1:-1]
    cycles = sorted({int(t // decide.CYCLE) for t in inner})
    assert cycles == list(range(4, 15))
    for cycle in cycles:
        inside = [t for t in inner if int(t // decide.CYCLE) == cycle]
        fall = cycle * decide.CYCLE + decide.CYCLE / 2
        assert inside[0] == pytest.approx(fall + decide.LEAD)
        assert inside[-1] - inside[0] == pytest.approx(decide.WIDTH)
        assert [b - a for a, b in zip(inside, inside[1:])] == pytest.approx([decide.SPACING] * (len(inside) - 1))


def test_halved_spacing_doubles_the_points():
    plain = len(decide.frame_corners()) - 2
    halved = len(decide.frame_corners(decide.SPACING / 2)) - 2
    assert halved == 2 * plain - 11


def test_edge_windows_follow_the_offset_clock():
    corners = decide.edge_corners()
    assert corners[1] == pytest.approx(decide.LEAD)
    assert corners[-1] == pytest.approx(31.25)
    assert corners[-2] == pytest.approx(decide.LEAD + decide.WIDTH)


def test_every_corner_toggles_the_source():
    line = decide.pwl("Vtest", [0.0, 1.0, 2.0, 5.0], "10n")
    assert line == "Vtest decide 0 pwl(0.0000n 0 1.0000n 1 2.0000n 0 5.0000n 1) td=10n r=0"


LOG = "".join(f"code_raw{m} = {100 + m}\n" for m in range(16))


def test_codes_in_order():
    assert halved_step.codes(LOG) == [100 + m for m in range(16)]
    shuffled = "".join(reversed(LOG.splitlines(keepends=True)))
    assert halved_step.codes(shuffled) == [100 + m for m in range(16)]


def test_nearest_threshold_read_beside_the_codes():
    log = LOG + "".join(f"nearest_mv{m} = {m / 100}\n" for m in range(16))
    assert halved_step.figures(log, "nearest_mv")[3] == 0.03
    assert halved_step.codes(log)[3] == 103
    with pytest.raises(ValueError):
        halved_step.figures(LOG, "nearest_mv")


def test_missing_or_repeated_code_fails():
    with pytest.raises(ValueError):
        halved_step.codes(LOG.replace("code_raw7 = 107\n", ""))
    with pytest.raises(ValueError):
        halved_step.codes(LOG + "code_raw3 = 99\n")
    with pytest.raises(ValueError):
        halved_step.codes("")


def test_halve_rewrites_the_frame_only():
    deck = "title\n" + decide.text() + "tran 1n 8u\n"
    halved = halved_step.halve(deck, decide.SPACING / 2)
    assert halved.count("\n+") > deck.count("\n+")
    assert halved.endswith("tran 1n 8u\n")
    assert halved_step.halve(halved, decide.SPACING) == deck
    with pytest.raises(ValueError):
        halved_step.halve("title\ntran 1n 8u\n", 0.05)


def test_report_counts_moved_codes():
    plain = [100 + m for m in range(16)]
    halved = plain[:5] + [plain[5] + 1] + plain[6:]
    text = halved_step.report(list(range(16)), plain, halved, [0.5] * 16, 0.25, (8.0, 12.0), "abc1234")
    assert "1 of 16 codes moved" in text
    assert "250 ps" in text and "125 ps" in text
    assert "+1" in text and "abc1234" in text
