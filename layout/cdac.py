#!/usr/bin/env python3
"""Draws both halves of the unit-capacitor array as build/layout/cdac.gds (top cell cdac)."""

import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from spice.gen_cdac import UNIT_SIDE_UM  # noqa: E402
OUTPUT = ROOT / "build" / "layout" / "cdac.gds"

# kit layers (layer, datatype), from the KLayout technology of ihp-sg13g2
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
PIN = 2
TEXT = 25

GRID = 0.005
BITS = 9
COLUMNS = 16
ROWS = 32

# The unit's MIM side sets the rest of the unit. Every gap around a unit keeps its width as the
# side changes, so the coupling across it per um, and with it the edge compensation below, stays.
UNIT_SIDE = UNIT_SIDE_UM  # the netlist's unit, so that LVS and the drawing agree
TOPMETAL1_MIN = 1.64  # width and space, TM1.a and TM1.b
STRIPE_SPACE = 1.7
ROW_GAP = 0.4
MIM_HALF = UNIT_SIDE / 2
STRIPE_HALF = MIM_HALF + 0.15
PITCH = 2 * STRIPE_HALF + STRIPE_SPACE
PLATE_HALF = MIM_HALF + 0.6
PLATE_HALF_Y = (PITCH - ROW_GAP) / 2
VMIM_HALF = 0.21
RING_HALF = VMIM_HALF + 0.42
# A stripe ends short of the dummy rows, by the ring's TopMetal1 space or by the space to their MIM (MIM.e).
STRIPE_END = min(PITCH - RING_HALF - TOPMETAL1_MIN, PITCH - MIM_HALF - 0.6)
VIA_HALF = 0.095
STRAP_HALF = (PLATE_HALF - 0.15, 0.25)
SHIELD_HALF = 0.35
NECK_HALF = 0.15
BAR_HALF = 0.15
NARROW_LINE_HALF = 0.1
WIDE_LINE_HALF = 0.3
SLOT_PITCH = 0.45

# frame around the dummy ring
FRAME_INNER = PLATE_HALF_Y + 0.25
FRAME_WIDTH = 2.0
FRAME_MIDDLE = FRAME_INNER + FRAME_WIDTH / 2
FRAME_OUTER = FRAME_INNER + FRAME_WIDTH

# bottom-plate buses below the frame, nearest first
BUS_ORDER = [8, 7, 6, 5, 4, 3, 2, 1, 0, "vcm"]
BUS_PITCH = 1.2
BUS_HALF = 0.3
BUS_TOP = -(FRAME_OUTER + 1.2)

TIE_SPACING = 18.0
TIE_STEP = 1.0
TOP_VIA_STEP = 2.0
STACK_STEP = 7.2

# Column pairs by distance from the centre pair of a half. The centre pair holds bits 5 to 0 and the vcm unit.
PAIR_BITS = {1: 8, 2: 7, 3: 8, 4: 6, 5: 8, 6: 7, 7: 8}
SOUTH_END = [(4, "vcm"), (0, 4), (1, 1), (2, 2), (2, 2)]
CENTRE_ORDER = [5, 4, 5, 3, 5, 4, 5] * 3 + [5, 4, 5, 3, 5, 5]

GRID_COLUMNS = 2 * COLUMNS + 3
GRID_ROWS = ROWS + 2
MIDDLE_COLUMN = COLUMNS + 1
DUMMY_COLUMNS = (0, MIDDLE_COLUMN, GRID_COLUMNS - 1)

# Edge compensation, set on the kit's Magic extraction. A stripe also couples to the bottom plates
# of the next columns, so a column beside a dummy lacks that share (0.020 fF a unit); its stripe is
# widened towards the dummy to give it back. To keep 1.64 um of TopMetal1 spacing, the middle dummy
# column stands MIDDLE_GAP further off on each side, and the Vmim of the outer dummy columns sits
# RING_CONTACT_SHIFT outwards so that the ring's TopMetal1 can start further out.
RING_WIDENING = 0.48
MIDDLE_WIDENING = 0.48
MIDDLE_GAP = 0.29
RING_CONTACT_SHIFT = 0.13
WIDENING = {0: RING_WIDENING, MIDDLE_COLUMN: MIDDLE_WIDENING, GRID_COLUMNS - 1: RING_WIDENING}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half):
    # centre on the grid first, so that every via keeps its exact size
    x, y = snap(x), snap(y)
    box(cell, layer, x - half, y - half, x + half, y + half)


def label(cell, layer, text, x0, y0, x1, y1):
    box(cell, (layer[0], PIN), x0, y0, x1, y1)
    cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=TEXT))


def half_plan():
    """Net of every unit of one half by (column, row): a bit number or "vcm"."""
    plan = {}
    for distance, bit in PAIR_BITS.items():
        for row in range(ROWS):
            plan[(COLUMNS // 2 - 1 - distance, row)] = bit
            plan[(COLUMNS // 2 + distance, row)] = bit

    # Centre pair. Bits 2 to 0 and the vcm unit sit at the south end, next to the buses, so their
    # lines stay short; their mismatch is far below an LSB anyway. Above them, bits 5, 4 and 3 take
    # point-symmetric unit pairs, mostly in a 5 4 5 3 5 4 5 order.
    # A unit in the first or last row couples less to its stripe, which ends there. Every outer
    # column has one such unit at each end, a sixteenth of its units, so the centre pair gives its
    # four end places to bit 5 (two, at the north end), bit 4 and the vcm unit, whose weight no
    # code depends on, to keep each bit's share near a sixteenth.
    left, right = COLUMNS // 2 - 1, COLUMNS // 2
    for column in (left, right):
        for row, net in enumerate(SOUTH_END):
            plan[(column, row)] = net[column == right]
    upper = range(len(SOUTH_END), ROWS)
    for row in upper:
        bit = CENTRE_ORDER[(row - upper.start) % len(CENTRE_ORDER)]
        plan[(left, row)] = bit
        plan[(right, upper.start + upper.stop - 1 - row)] = bit

    counts = {}
    for net in plan.values():
        counts[net] = counts.get(net, 0) + 1
    assert counts == {**{bit: 2 ** bit for bit in range(BITS)}, "vcm": 1}, counts
    return plan


def column_x(i):
    # the middle dummy column stands a little apart, see MIDDLE_GAP
    return i * PITCH + MIDDLE_GAP * ((i >= MIDDLE_COLUMN) + (i > MIDDLE_COLUMN))


def grid_column(side, column):
    # N mirrors P about the middle dummy column
    return 1 + column if side == "p" else GRID_COLUMNS - 2 - column


def net_name(side, net):
    return "vcm" if net == "vcm" else f"b{side}{net}"


def slots(nets, mirrored):
    """Line of each net under one column: offset from the column centre, half width and layer.

    Neighbouring lines of a shared column alternate between Metal3 and Metal2, so that lines on
    one layer stand twice the pitch apart and the small bits couple less to each other."""
    if len(nets) == 1:
        return {nets[0]: (0.0, WIDE_LINE_HALF, METAL3)}
    offsets = [(index - (len(nets) - 1) / 2) * SLOT_PITCH for index in range(len(nets))]
    if mirrored:
        offsets = [-offset for offset in offsets]
    return {net: (offset, NARROW_LINE_HALF, (METAL3, METAL2)[index % 2]) for index, (net, offset) in enumerate(zip(nets, offsets))}


def drop(cell, x, y, layer):
    """Vias from Metal4 down to a line on Metal3 or Metal2 at (x, y)."""
    square(cell, VIA3, x, y, VIA_HALF)
    if layer == METAL2:
        box(cell, METAL3, x - NARROW_LINE_HALF, y - 0.4, x + NARROW_LINE_HALF, y + 0.4)
        square(cell, VIA2, x, y, VIA_HALF)


def bus_y(net):
    return BUS_TOP - BUS_ORDER.index(net) * BUS_PITCH


def draw_unit(cell, x, y, contact_offset=0.0):
    box(cell, MIM, x - MIM_HALF, y - MIM_HALF, x + MIM_HALF, y + MIM_HALF)
    square(cell, VMIM, x + contact_offset, y, VMIM_HALF)
    box(cell, METAL5, x - PLATE_HALF, y - PLATE_HALF_Y, x + PLATE_HALF, y + PLATE_HALF_Y)


def shield_gaps(cell, x, y, row):
    """Metal4 under the row gap above the unit, and below it in the first row, on the unit's strap.

    The stripe sees through each gap between Metal5 plates. Unshielded, that coupling went to the
    lines under the column, which in the centre pair belong to bits that have few units there. Each
    gap now couples to the unit below it, the same for every unit."""
    gaps = [y + PITCH / 2] + ([y - PITCH / 2] if row == 0 else [])
    for gap in gaps:
        box(cell, METAL4, x - STRAP_HALF[0], gap - SHIELD_HALF, x + STRAP_HALF[0], gap + SHIELD_HALF)
        box(cell, METAL4, x - NECK_HALF, min(y, gap), x + NECK_HALF, max(y, gap))


def tie_rows(y_max, ring):
    """Grid rows of the substrate ties under the plates, spread evenly between the frame's ties."""
    span = y_max + 2 * ring
    count = 0
    while True:
        count += 1
        rows = [round(((step + 1) * span / (count + 1) - ring) / PITCH) for step in range(count)]
        levels = [-ring] + [row * PITCH for row in rows] + [y_max + ring]
        if max(b - a for a, b in zip(levels, levels[1:])) <= TIE_SPACING + GRID:
            return rows


def via_stack(cell, x, y, top):
    """Vias from Metal1 up to the metal named by top (4 or 5), with pads between."""
    for layer in (METAL2, METAL3) + ((METAL4,) if top == 5 else ()):
        square(cell, layer, x, y, 0.2)
    for layer in (VIA1, VIA2, VIA3) + ((VIA4,) if top == 5 else ()):
        square(cell, layer, x, y, VIA_HALF)


def draw(cell):
    plan = half_plan()
    x_max = column_x(GRID_COLUMNS - 1)
    y_max = (GRID_ROWS - 1) * PITCH

    # units: MIM, its contact and the Metal5 bottom plate
    # The top plate node (topp, topn) is the MIM's upper electrode, reached through Vmim from TopMetal1.
    # The kit's cap_cmim takes it as its first terminal (PLUS). The Metal5 plate is at least 0.6 um
    # wider on every side and lies between it and everything below, so the high-impedance comparator
    # node keeps the smaller parasitic, and the driven bottom plate carries the plate-to-substrate load.
    for i in range(GRID_COLUMNS):
        for j in range(GRID_ROWS):
            draw_unit(cell, column_x(i), j * PITCH, RING_CONTACT_SHIFT * ((i == GRID_COLUMNS - 1) - (i == 0)))

    # avss frame, Metal5
    box(cell, METAL5, -FRAME_OUTER, -FRAME_OUTER, x_max + FRAME_OUTER, -FRAME_INNER)
    box(cell, METAL5, -FRAME_OUTER, y_max + FRAME_INNER, x_max + FRAME_OUTER, y_max + FRAME_OUTER)
    box(cell, METAL5, -FRAME_OUTER, -FRAME_INNER, -FRAME_INNER, y_max + FRAME_INNER)
    box(cell, METAL5, x_max + FRAME_INNER, -FRAME_INNER, x_max + FRAME_OUTER, y_max + FRAME_INNER)

    # top plates: one TopMetal1 stripe a column, joined on TopMetal2
    # Every stripe runs past its end units as far as the ring's spacing allows.
    for side in ("p", "n"):
        columns = [grid_column(side, column) for column in range(COLUMNS)]
        for i in columns:
            x = column_x(i)
            west = STRIPE_HALF + WIDENING.get(i - 1, 0.0)
            east = STRIPE_HALF + WIDENING.get(i + 1, 0.0)
            box(cell, TOPMETAL1, x - west, PITCH - STRIPE_END, x + east, ROWS * PITCH + STRIPE_END)
            square(cell, TOPVIA2, x, ROWS * PITCH, 0.45)
        trunk_y = ROWS * PITCH
        box(cell, TOPMETAL2, column_x(min(columns)) - 1.0, trunk_y - 1.0, column_x(max(columns)) + 1.0, trunk_y + 1.0)
        spine_x = column_x(grid_column(side, COLUMNS - 1))
        pad_top = y_max + FRAME_OUTER + 4.0
        box(cell, TOPMETAL2, spine_x - 1.0, trunk_y, spine_x + 1.0, pad_top)
        label(cell, TOPMETAL2, f"top{side}", spine_x - 1.0, pad_top - 2.0, spine_x + 1.0, pad_top)

    # dummy ring and the middle dummy column
    # Every dummy has both plates on avss, so LVS drops it as a shorted device. Its TopMetal1 keeps
    # the PCell's 0.42 um around Vmim and no more, which keeps it away from the active stripes.
    # TopMetal1 covers the frame and reaches it through TopVia1, and each dummy plate goes down
    # through Via4 to a Metal4 bar that joins the frame's via stacks.
    inner = RING_HALF
    side_inner = RING_HALF - RING_CONTACT_SHIFT
    box(cell, TOPMETAL1, -FRAME_OUTER, -FRAME_OUTER, x_max + FRAME_OUTER, inner)
    box(cell, TOPMETAL1, -FRAME_OUTER, y_max - inner, x_max + FRAME_OUTER, y_max + FRAME_OUTER)
    box(cell, TOPMETAL1, -FRAME_OUTER, inner, side_inner, y_max - inner)
    box(cell, TOPMETAL1, x_max - side_inner, inner, x_max + FRAME_OUTER, y_max - inner)
    middle = column_x(MIDDLE_COLUMN)
    box(cell, TOPMETAL1, middle - TOPMETAL1_MIN / 2, inner, middle + TOPMETAL1_MIN / 2, y_max - inner)
    bar = FRAME_MIDDLE + 0.2
    box(cell, METAL4, -bar, -bar, x_max + bar, BAR_HALF)
    box(cell, METAL4, -bar, y_max - BAR_HALF, x_max + bar, y_max + bar)
    box(cell, METAL4, -bar, -bar, BAR_HALF, y_max + bar)
    box(cell, METAL4, x_max - BAR_HALF, -bar, x_max + bar, y_max + bar)
    box(cell, METAL4, middle - BAR_HALF, 0, middle + BAR_HALF, y_max)
    for i in range(GRID_COLUMNS):
        for j in range(GRID_ROWS):
            if i in DUMMY_COLUMNS or j in (0, GRID_ROWS - 1):
                square(cell, VIA4, column_x(i), j * PITCH, VIA_HALF)
    along_x = int((x_max + 2 * FRAME_MIDDLE) // TOP_VIA_STEP)
    along_y = int((y_max + 2 * FRAME_MIDDLE) // TOP_VIA_STEP)
    for step in range(along_x + 1):
        x = -FRAME_MIDDLE + step * (x_max + 2 * FRAME_MIDDLE) / along_x
        square(cell, TOPVIA1, x, -FRAME_MIDDLE, 0.21)
        square(cell, TOPVIA1, x, y_max + FRAME_MIDDLE, 0.21)
    for step in range(1, along_y):
        y = -FRAME_MIDDLE + step * (y_max + 2 * FRAME_MIDDLE) / along_y
        square(cell, TOPVIA1, -FRAME_MIDDLE, y, 0.21)
        square(cell, TOPVIA1, x_max + FRAME_MIDDLE, y, 0.21)

    # bottom plates: a Metal4 strap under each plate, the same for every unit, and vias down to the
    # bit's line under the column
    lines = {}
    for side in ("p", "n"):
        for column in range(COLUMNS):
            x = column_x(grid_column(side, column))
            rows = {}
            for row in range(ROWS):
                rows.setdefault(plan[(column, row)], []).append(row)
            nets = sorted(rows, key=BUS_ORDER.index)
            for net, (offset, half, layer) in slots(nets, side == "n").items():
                line_x = x + offset
                for row in rows[net]:
                    y = (row + 1) * PITCH
                    box(cell, METAL4, x - STRAP_HALF[0], y - STRAP_HALF[1], x + STRAP_HALF[0], y + STRAP_HALF[1])
                    square(cell, VIA4, x, y, VIA_HALF)
                    shield_gaps(cell, x, y, row)
                    drop(cell, line_x, y, layer)
                top = (max(rows[net]) + 1) * PITCH + 0.45
                lines.setdefault(net_name(side, net), []).append((line_x, half, layer, net, top))

    # Lines of one net join on a Metal4 bus that spans just those lines, and the line nearest the
    # middle of the array runs on to the south edge as the port, so small bits carry short wires.
    pin_y = bus_y(BUS_ORDER[-1]) - 1.5
    for name, group in lines.items():
        bus = bus_y(group[0][3])
        exit_x = min(group, key=lambda line: abs(line[0] - column_x(MIDDLE_COLUMN)))[0]
        for line_x, half, layer, net, top in group:
            bottom = pin_y if line_x == exit_x else bus - 0.45
            box(cell, layer, line_x - half, bottom, line_x + half, top)
            if len(group) > 1:
                drop(cell, line_x, bus, layer)
            if line_x == exit_x:
                label(cell, layer, name, line_x - half, pin_y, line_x + half, pin_y + 0.6)
        if len(group) > 1:
            xs = [line[0] for line in group]
            box(cell, METAL4, min(xs) - BUS_HALF, bus - BUS_HALF, max(xs) + BUS_HALF, bus + BUS_HALF)

    # substrate ties: a ring under the frame and rows under the plates, at most 18 um apart
    ring = FRAME_MIDDLE
    for y in [-ring, y_max + ring] + [row * PITCH for row in tie_rows(y_max, ring)]:
        x0, x1 = -ring - 0.25, x_max + ring + 0.25
        box(cell, ACTIV, x0, y - 0.2, x1, y + 0.2)
        box(cell, PSD, x0 - 0.15, y - 0.35, x1 + 0.15, y + 0.35)
        box(cell, METAL1, x0, y - 0.25, x1, y + 0.25)
        span = x_max + 2 * ring - 1.2
        count = int(span // TIE_STEP)
        for step in range(count + 1):
            square(cell, CONT, -ring + 0.6 + step * span / count, y, 0.08)
    for x in (-ring, x_max + ring):
        y0, y1 = -ring, y_max + ring
        box(cell, ACTIV, x - 0.25, y0, x + 0.25, y1)
        box(cell, PSD, x - 0.4, y0, x + 0.4, y1)
        box(cell, METAL1, x - 0.3, y0, x + 0.3, y1)
        span = y1 - y0 - 1.2
        count = int(span // TIE_STEP)
        for step in range(count + 1):
            square(cell, CONT, x, y0 + 0.6 + step * span / count, 0.08)
        for y in (y0, y1):
            square(cell, CONT, x, y, 0.08)

    # frame to ties: via stacks on three sides, none on the south where the bit lines pass
    count = int((y_max + 2 * ring) // STACK_STEP)
    for step in range(1, count + 1):
        y = -ring + step * (y_max + 2 * ring) / count
        for x in (-ring, x_max + ring):
            via_stack(cell, x, y, 5)
    count = int((x_max + 2 * ring) // STACK_STEP)
    for step in range(1, count):
        via_stack(cell, -ring + step * (x_max + 2 * ring) / count, y_max + ring, 5)
    label(cell, METAL5, "avss", -FRAME_OUTER, -FRAME_OUTER, -FRAME_INNER, -FRAME_INNER)


def main():
    library = gdstk.Library("cdac", unit=1e-6, precision=1e-9)
    cell = library.new_cell("cdac")
    draw(cell)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)


if __name__ == "__main__":
    main()
