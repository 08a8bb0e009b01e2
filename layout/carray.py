#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analog"))
from carray import BRIDGE, UNIT  # noqa: E402

OUT = ROOT / "build" / "layout" / "crucal_carray.gds"

# SKY130 LAYERS
MET1, VIA1 = (68, 20), (68, 44)
MET2, VIA2 = (69, 20), (69, 44)
MET3, VIA3 = (70, 20), (70, 44)
MET4, VIA4 = (71, 20), (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET4: (71, 5), MET5: (72, 5)}

# GRID
# 16 x 8 units inside a ring of dummies. The column pitch leaves 1.5 um between
# bottom plates (capm.2b needs 1.2) and the row pitch 1.4 um.
PX, PY = 5.2, 5.6
COLS, ROWS = 18, 10

# UNIT
PLATE_LEFT = 0.55     # met3 strip left of capm for the via2 and via3 landings
PLATE_BELOW = 0.3     # met3 below capm so that the lowest track's via2 is enclosed
PLATE_ABOVE = 0.9     # met3 above capm over the upper tracks
PLATE_EDGE = 0.14     # capm.3
RAIL = (1.2, 1.8)     # met4 rail over the middle of capm, via3 below it
RAIL_VIAS = [1.4]
TRACK_W, SHIELD_W, TRACK_SPACE, TRACK_Y0 = 0.28, 0.14, 0.14, -0.25
TRUNK_W, TRUNK_PITCH = 0.32, 0.6
BUS_W = 1.6

# PLACEMENT
# In the MSB rows (0 to 3) the array columns alternate P (even) and N (odd). Rows 0
# and 1 of the P side are written out and rows 2 and 3 follow by point symmetry about
# the centre of the P columns, so every MSB bit is common-centroid; the N side is the
# mirror image. In the LSB rows (4 to 7) the P units fill the left half and the N units
# the right half, again point-symmetric, so that no LTP rail runs beside an LTN rail:
# their coupling counts twice into C_PB for a differential signal.
P_MSB_ROW0 = [9, 8, 9, 7, 5, 9, 8, 9]
P_MSB_ROW1 = [8, 9, 6, 9, 9, 7, 9, 8]
P_LSB_ROW4 = [4, 3, 4, 2, 3, 4, "D", 4]
P_LSB_ROW5 = [3, 4, 1, 4, 4, 2, 4, 3]


def placement():
    p_side = {}
    for k in range(8):
        p_side[2 * k, 0] = P_MSB_ROW0[k]
        p_side[2 * k, 1] = P_MSB_ROW1[k]
        p_side[k, 4] = P_LSB_ROW4[k]
        p_side[k, 5] = P_LSB_ROW5[k]
    for (column, row), bit in list(p_side.items()):
        if row < 4:
            p_side[14 - column, 3 - row] = bit
        else:
            p_side[7 - column, 11 - row] = bit
    p_side[6, 3] = "A"    # Ca, the partner slot of the MSB 1 Cu unit
    # The dummy sits under Ca and the LSB 1 Cu unit takes its partner slot: the dummy's
    # plate stays on VCM, so its coupling to Ca's plate (TOPP) moves no weight.
    p_side[1, 7] = 0
    slots = {}
    for (column, row), bit in p_side.items():
        slots[column, row] = ("P", bit)
        slots[15 - column, row] = ("N", bit)
    return slots


def top_net(side, bit, row):
    if bit == "A":
        return None
    return f"TOP{side}" if row < 4 else f"LT{side}"


def bottom_net(side, bit):
    return f"B{side}{bit}"


def origin(col, row):
    """Lower-left corner of the capm of the unit at grid column col, grid row row."""
    return round(col * PX, 3), round((ROWS - 1 - row) * PY, 3)


class Drawing:
    def __init__(self):
        self.cell = gdstk.Cell("crucal_carray")

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((round(min(x0, x1), 3), round(min(y0, y1), 3)),
                                      (round(max(x0, x1), 3), round(max(y0, y1), 3)),
                                      layer=layer[0], datatype=layer[1]))

    def cut(self, layer, x, y, size):
        self.rect(layer, x, y, x + size, y + size)

    def label(self, layer, text, x, y):
        layer, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (round(x, 3), round(y, 3)), layer=layer, texttype=texttype))


def capm_vias(d, x, y, side, columns):
    """via3 rows on a capm of side `side` whose lower-left corner is (x, y)."""
    rows = int((side - 0.8) / 0.4) + 1
    top = y + 0.4 + 0.4 * (rows - 1)
    offset = round((y + side - 0.2 - top) / 2 - 0.2, 3)
    for cx in columns:
        for k in range(rows):
            d.cut(VIA3, x + cx, y + 0.4 + offset + 0.4 * k, 0.2)


def draw_unit(d, x, y):
    d.rect(CAPM, x, y, x + UNIT, y + UNIT)
    d.rect(MET3, x - PLATE_LEFT, y - PLATE_BELOW, x + UNIT + PLATE_EDGE, y + UNIT + PLATE_ABOVE)


def draw_dummy(d, x, y, strip):
    """Ring dummy: capm shorted to its plate through via3 and a met4 pad left of the rail."""
    draw_unit(d, x, y)
    capm_vias(d, x, y, UNIT, [0.2])
    for k in range(6):
        d.cut(VIA3, x - 0.4, y + 0.4 + 0.4 * k, 0.2)
    if not strip:
        d.rect(MET4, x - 0.465, y + 0.3, x + 0.465, y + 2.7)


def main():
    slots = placement()
    d = Drawing()
    offset = round((BRIDGE - UNIT) / 2, 3)
    assert offset >= 0 and PY - PLATE_BELOW - UNIT - offset - 0.6 >= 1.2, "Ca too large for the grid"

    # RING OF DUMMIES
    for col in range(COLS):
        for row in range(ROWS):
            if col in (0, COLS - 1) or row in (0, ROWS - 1):
                x, y = origin(col, row)
                draw_dummy(d, x, y, strip=col in (0, COLS - 1))
    for col in (0, COLS - 1):
        x, y_top = origin(col, 0)
        _, y_bottom = origin(col, ROWS - 1)
        d.rect(MET4, x - 0.465, y_bottom + 0.3, x + 0.465, y_top + 2.7)

    # UNITS AND BRIDGE CAPACITORS
    tracks = {}        # (row, net) -> list of via x positions
    rails = {}         # column -> list of (net, y_low, y_high)
    shields = []       # (row, x0, x1, capm bottom) of each Ca
    for (column, row), (side, bit) in sorted(slots.items()):
        col, grid_row = column + 1, row + 1
        x, y = origin(col, grid_row)
        net = top_net(side, bit, row)
        if bit == "A":
            xa, ya = x - offset, y - offset
            d.rect(CAPM, xa, ya, xa + BRIDGE, ya + BRIDGE)
            d.rect(MET3, xa - PLATE_EDGE, ya - PLATE_EDGE, xa + BRIDGE + PLATE_EDGE, ya + BRIDGE + 0.6)
            capm_vias(d, x, ya, BRIDGE, RAIL_VIAS)
            for cx in RAIL_VIAS:
                d.cut(VIA3, x + cx, ya + BRIDGE + 0.28, 0.2)
            rails.setdefault(col, []).append((f"LT{side}", y, ya + BRIDGE - 0.15))
            rails[col].append((f"TOP{side}", ya + BRIDGE + 0.2, y))
            shields.append((grid_row, xa - PLATE_EDGE - 0.3, xa + BRIDGE + PLATE_EDGE + 0.3, ya))
            continue
        draw_unit(d, x, y)
        capm_vias(d, x, y, UNIT, RAIL_VIAS)
        rails.setdefault(col, []).append((net, y + 0.3, y + 2.7))
        tracks.setdefault((grid_row, bottom_net(side, bit)), []).append(x)

    # TOP-PLATE RAILS
    # Each column carries one side. Its MSB rail runs up over the ring to a met5 bus, and
    # its LSB rail down to a met4 strap inside the ring, so top plates never pass over a
    # bottom-plate route. The rails are narrow, and the LT rails stop short of the ring,
    # to keep the top plates' parasitics (C_PB above all) small.
    _, y_ring_top = origin(0, 0)
    bus_y = {"TOPP": y_ring_top + UNIT + PLATE_EDGE + 1.2,
             "TOPN": y_ring_top + UNIT + PLATE_EDGE + 1.2 + 2 * BUS_W}
    strap_y = round(gap_middle(ROWS - 2) - 0.3, 3)
    ends = {}
    for col, pieces in sorted(rails.items()):
        x, _ = origin(col, 0)
        for net in {p[0] for p in pieces}:
            lows = [p[1] for p in pieces if p[0] == net]
            highs = [p[2] for p in pieces if p[0] == net]
            if net.startswith("TOP"):
                yb = bus_y[net]
                low, high = min(lows), yb + BUS_W / 2 + 0.59
                d.rect(MET4, x + 0.9, yb + BUS_W / 2 - 0.59, x + 2.1, high)   # via4 landing
                d.cut(VIA4, x + 1.1, yb + BUS_W / 2 - 0.4, 0.8)
                ends.setdefault(net, []).extend([x + 0.9, x + 2.1])
            else:
                low, high = strap_y, max(highs)
            d.rect(MET4, x + RAIL[0], low, x + RAIL[1], high)
            ends.setdefault(net, []).append(x + RAIL[0])
            ends[net].append(x + RAIL[1])
    for net in ("TOPP", "TOPN"):
        yb = bus_y[net]
        d.rect(MET5, min(ends[net]) - 0.3, yb, max(ends[net]) + 0.3, yb + BUS_W)
        d.label(MET5, net, min(ends[net]) + 0.6, yb + BUS_W / 2)
    for net in ("LTP", "LTN"):
        d.rect(MET4, min(ends[net]), strap_y, max(ends[net]), strap_y + 0.6)
        d.label(MET4, net, min(ends[net]) + 0.3, strap_y + 0.3)

    # BOTTOM-PLATE TRACKS
    # met2 under each row, beneath the bottom plates, which shield the tracks from the
    # met4 rails. P nets leave to the left and N nets to the right, each to a met1 trunk.
    # A plate waiting on VCM behind its slow VCM gate (at ss) must not be kicked by a
    # neighbour that switches, so the tracks of different bits are kept apart by VSSA
    # lines. In the MSB rows the P and N tracks of one bit lie side by side (they switch
    # together); in the LSB rows the P tracks (left half) and the N tracks (right half)
    # share a slot.
    x_left = origin(0, 0)[0] - PLATE_LEFT - 0.65
    x_right = origin(COLS - 1, 0)[0] + UNIT + PLATE_EDGE + 0.65
    vss_left = x_left - TRUNK_PITCH * 6 - TRUNK_W
    vss_right = x_right + TRUNK_PITCH * 6
    msb_nets = [f"B{{}}{b}" for b in (9, 8, 7, 6, 5)]
    lsb_nets = [f"B{{}}{b}" for b in (4, 3, 2, 1, 0, "D")]

    def trunk_x(net):
        side = net[1]
        group = msb_nets if net[2:] in "98765" else lsb_nets
        k = [n.format(side) for n in group].index(net)
        if side == "P":
            return x_left - TRUNK_PITCH * k - TRUNK_W
        return x_right + TRUNK_PITCH * k

    trunk_y = {}
    lines = []
    for grid_row in range(1, ROWS - 1):
        _, y = origin(0, grid_row)
        bits = sorted({n[2:] for (r, n) in tracks if r == grid_row}, key=str, reverse=True)
        if grid_row <= 4:
            groups = [[(f"BP{b}", 0), (f"BN{b}", TRACK_W + TRACK_SPACE)] for b in bits]
            group_h = 2 * TRACK_W + TRACK_SPACE
        else:
            groups = [[(f"BP{b}", 0), (f"BN{b}", 0)] for b in bits]
            group_h = TRACK_W
        splits = [(x0, x1) for (r, x0, x1, _) in shields if r == grid_row]
        cursor = y + TRACK_Y0
        for index, group in enumerate(groups):
            if index:
                d.rect(MET2, vss_left, cursor, vss_right + TRUNK_W, cursor + SHIELD_W)
                lines.append((cursor, SHIELD_W))
                cursor += SHIELD_W + TRACK_SPACE
            for net, dy in group:
                ty = cursor + dy
                xs = tracks[grid_row, net]
                tx = trunk_x(net)
                if net[1] == "P":
                    start, end = tx, max(xs) - 0.1
                else:
                    start, end = min(xs) - 0.5, tx + TRUNK_W
                draw_track(d, start, end, ty, splits)
                for x in xs:
                    d.cut(VIA2, x - 0.4, ty + 0.04, 0.2)
                d.cut(VIA1, tx + 0.085, ty + 0.065, 0.15)
                trunk_y.setdefault(net, []).append(ty)
            cursor += group_h + TRACK_SPACE
        assert cursor - TRACK_SPACE <= y + UNIT + PLATE_ABOVE - 0.05, "tracks outgrow the plate"
    for net, ys in trunk_y.items():
        tx = trunk_x(net)
        d.rect(MET1, tx, min(ys) - 0.1, tx + TRUNK_W, max(ys) + TRACK_W + 0.1)
        d.label(MET1, net, tx + TRUNK_W / 2, (min(ys) + max(ys) + TRACK_W) / 2)

    # VSSA
    # The ring, the lines between tracks, the shields under Ca and the line between the
    # MSB and LSB rows meet in a met1 trunk outside the bottom-plate trunks on each side.
    for grid_row in (0, ROWS - 1):
        _, y = origin(0, grid_row)
        ty = y + TRACK_Y0
        d.rect(MET2, vss_left, ty, vss_right + TRUNK_W, ty + TRACK_W)
        for col in range(COLS):
            d.cut(VIA2, origin(col, 0)[0] - 0.4, ty + 0.04, 0.2)
        lines.append((ty, TRACK_W))
    ty = round(gap_middle(4) - 0.15, 3)
    d.rect(MET2, vss_left, ty, vss_right + TRUNK_W, ty + 0.3)
    lines.append((ty, 0.3))
    for tx in (vss_left, vss_right):
        d.rect(MET1, tx, min(lines)[0] - 0.1, tx + TRUNK_W, max(lines)[0] + TRACK_W + 0.1)
        for ly, width in lines:
            # the thin lines widen to a via landing over the trunk, clear of every track
            d.rect(MET2, tx, ly + width / 2 - 0.14, tx + TRUNK_W, ly + width / 2 + 0.14)
            d.cut(VIA1, tx + 0.085, ly + width / 2 - 0.075, 0.15)
    d.label(MET1, "VSSA", vss_left + TRUNK_W / 2, (min(lines)[0] + max(lines)[0]) / 2)

    # SHIELDS UNDER CA
    # Ca's bottom plate is on TOPP/TOPN and lies over the row's tracks. Those tracks drop
    # to met1 under a met2 plate on VSSA, tied down to the line below.
    for grid_row, x0, x1, ya in shields:
        _, y = origin(0, grid_row)
        d.rect(MET2, x0, y + TRACK_Y0 - 0.2, x1, ya + BRIDGE + 0.6)
        d.rect(MET2, x0 + 1.0, ty + 0.15, x1 - 1.0, y + TRACK_Y0 - 0.1)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("crucal_carray", unit=1e-6, precision=5e-9)
    library.add(d.cell)
    library.write_gds(OUT)
    xmin, ymin = d.cell.bounding_box()[0]
    xmax, ymax = d.cell.bounding_box()[1]
    print(f"{OUT.relative_to(ROOT)}: {xmax - xmin:.2f} x {ymax - ymin:.2f} um, "
          f"{(xmax - xmin) * (ymax - ymin):.0f} um2")


def gap_middle(grid_row):
    """Middle of the gap between the plates of grid_row and of the row below it."""
    _, y = origin(0, grid_row)
    return (y - PLATE_BELOW + y - PY + UNIT + PLATE_ABOVE) / 2


def draw_track(d, start, end, ty, splits):
    """met2 from start to end, dropping to met1 under each shield span in splits."""
    x = start
    for x0, x1 in sorted(splits):
        if x0 - 1.0 <= start or x1 + 1.0 >= end:
            continue
        # 0.6 um to the shield: wide met2 and the VSSA lines joined to it need 0.28 (m2.3b)
        left, right = x0 - 0.6 - 0.32, x1 + 0.6
        d.rect(MET2, x, ty, left + 0.32, ty + TRACK_W)
        d.cut(VIA1, left + 0.085, ty + 0.065, 0.15)
        d.cut(VIA1, right + 0.085, ty + 0.065, 0.15)
        d.rect(MET1, left, ty, right + 0.32, ty + TRACK_W)
        x = right
    d.rect(MET2, x, ty, end, ty + TRACK_W)


if __name__ == "__main__":
    main()
