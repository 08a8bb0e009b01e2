import importlib.util
from collections import Counter
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "carray.py"
spec = importlib.util.spec_from_file_location("carray_layout", SCRIPT)
carray_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(carray_layout)

UNITS = {9: 16, 8: 8, 7: 4, 6: 2, 5: 1, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1, "A": 1, "D": 1}


def test_every_unit_is_placed_once_a_side():
    slots = carray_layout.placement()
    assert len(slots) == 128
    count = Counter(slots.values())
    for side in "PN":
        assert {bit: count[side, bit] for bit in UNITS} == UNITS


def test_msb_bits_share_one_centroid_with_both_sides_interleaved():
    slots = carray_layout.placement()
    for bit in (9, 8, 7, 6):
        for side in "PN":
            places = [key for key, value in slots.items() if value == (side, bit)]
            column = sum(c for c, _ in places) / len(places)
            row = sum(r for _, r in places) / len(places)
            assert (column, row) == ((7.0, 1.5) if side == "P" else (8.0, 1.5))
    for row in range(4):
        assert [slots[c, row][0] for c in range(4)] == ["P", "N", "P", "N"]


def test_lsb_halves_keep_ltp_rails_apart_from_ltn_rails():
    slots = carray_layout.placement()
    for row in range(4, 8):
        assert {slots[c, row][0] for c in range(8)} == {"P"}
        assert {slots[c, row][0] for c in range(8, 16)} == {"N"}


def test_bridge_and_dummy_sit_together_at_the_centre():
    slots = carray_layout.placement()
    assert slots[6, 3] == ("P", "A") and slots[9, 3] == ("N", "A")
    assert slots[6, 4] == ("P", "D") and slots[9, 4] == ("N", "D")

