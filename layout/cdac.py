#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cdac.py     drawn sampling and reference array of the cdac
# ------------------------------------------------------------------------------

import argparse
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Layers (ihp-sg13g2 libs.tech/klayout/tech/sg13g2.map and sg13g2.lyp)
# ------------------------------------------------------------------------------

ACTIV   = 1
GATPOLY = 5
CONT    = 6
PSD     = 14
NWELL   = 31
MIM     = 36
VMIM    = 129
METAL   = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126, 7: 134}
VIA     = {1: 19, 2: 29, 3: 49, 4: 66, 5: 125, 6: 133}
PIN     = 2
TEXT    = 25

# ------------------------------------------------------------------------------
# Unit cell
# ------------------------------------------------------------------------------

# One reference unit and its own share of the bit's eleven switches, two
# 0.2 um fingers each. The left half is the mirror image of the right half
# with p and n, polp and poln exchanged.
CELL_W = 12.0
CELL_H = 8.0
X_LEFT, X_CENTRE, X_RIGHT = 2.0, 6.0, 10.0

# Metal3 tracks through every cell of a column, at minimum width and about
# 0.95 um apart. No gate line runs beside its own complement, because the
# two switch in opposite directions and would double their coupling charge.
# poln and polnb run closer, about 0.43 um from p and from n respectively
# (polp and polpb the mirror). The charge they couple in when a bit connects
# scales with the bit and adds to its weight. The full scale and the trim
# count rest on this charge, so these four tracks must not move.
TRACK_W = 0.2
TRACKS = {
    "n_left":  0.81, "polp":  1.45, "p_left":  2.87, "polpb": 3.50,
    "pre":     4.45, "vss":   5.40, "vref":   6.60, "preb":  7.55,
    "polnb":   8.50, "n_right": 9.13, "poln": 10.55, "p_right": 11.19,
}

# device rows from the top: (top, type, tap below, devices); a device is
# (x, L, plate, source track, gate track, side of its gate contact), and
# a gate track of None ties the gate to the source
ROWS = [
    (7.90, "n", False, [(X_LEFT, 0.5, "a", "p_left", "polp", -1),
                        (X_CENTRE, 0.13, "a", "vss", None, 0),
                        (X_RIGHT, 0.5, "a", "n_right", "poln", 1)]),
    (6.26, "p", True,  [(X_LEFT, 0.13, "a", "p_left", "polpb", 1),
                        (X_CENTRE, 0.13, "a", "vref", "preb", 1),
                        (X_RIGHT, 0.13, "a", "n_right", "polnb", -1)]),
    (3.97, "p", False, [(X_LEFT, 0.13, "b", "n_left", "polpb", 1),
                        (X_RIGHT, 0.13, "b", "p_right", "polnb", -1)]),
    (2.33, "n", True,  [(X_LEFT, 0.5, "b", "n_left", "polp", -1),
                        (X_CENTRE, 0.13, "b", "vss", "pre", -1),
                        (X_RIGHT, 0.5, "b", "p_right", "poln", 1)]),
]

# plate straps and the unit capacitor
Y_PLATE_A = 6.4
Y_PLATE_B = 1.65
Y_MIM     = 2.9
X_TIE_B   = 7.1
X_VIA_A   = (4.0, 6.0, 8.0)

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Bits 7 to 4 stand in whole columns, nested about bit 4's column in the
# middle, so that each has its centroid at the centre of the grid and its
# plate ties above the grid cross no other bit's. Bits 3 to 0 stand at the
# top of short columns at the sides, with feed cells below them, because a
# column carries the control lines of one bit only.
COLUMNS   = [3, 1] + [7] * 4 + [6] * 2 + [5, 4, 5] + [6] * 2 + [7] * 4 + [0, 2]
GRID_ROWS = 16
GRID_W    = len(COLUMNS) * CELL_W
GRID_H    = GRID_ROWS * CELL_H


def rows_of(k):
    count = min(2 ** k, GRID_ROWS)
    return range(GRID_ROWS - count, GRID_ROWS)


# Plate ties above the grid: plate b on Metal4, plate a on Metal5, a row of
# each per bit, inner bits lowest, with a vss line either side of every row.
TIE_W       = 0.3
TIE_B_Y0    = 1.0
TIE_B_PITCH = 0.6
TIE_A_Y0    = 7.0
TIE_A_PITCH = 0.7
TIE_SHORT_B = 1.6
TIE_SHORT_A = 3.5
Y_PIN       = 5.0     # control pins of the short columns, over their ties

# Tie length in um added to each bit's share, from the extraction of the
# untrimmed ties, to take the fixed part of every plate net to zero. A tie
# between its vss lines carries 0.26 fF/um (plate a) and 0.35 fF/um (plate b).
TIE_TRIM = {
    "a": {0: 0.0, 1: -0.7, 2: -0.6, 3: -0.2, 4: -4.4, 5: -6.9, 6: -5.6, 7: 0.0},
    "b": {0: 0.0, 1: -0.1, 2: -0.2, 3: -1.0, 4: -3.5, 5: -5.1, 6: -4.2, 7: 0.0},
}

BUS_TOP   = -3.0
BUS_PITCH = 1.0
RUN       = 0.145 - (BUS_TOP - 4 * BUS_PITCH)     # supply tracks below the grid

CS_PITCH   = 9.6      # 8 x 8 um units
CS_COLUMNS = 4
CS_ROWS    = 10
CS_UNITS   = 40       # a side
CS_DUMMIES = 64       # both blocks; cells/cdac.spice lists them too
CS_LEFT    = -4.0     # right edge of the left Cs block
CS_RIGHT   = GRID_W + 56.0

# Trim units stand in the channel right of the grid, beyond the P and N
# spines. TRIMS must equal the trim count a side in cells/cdac.spice, or
# LVS fails.
TRIMS        = 44
TRIM_X0      = GRID_W + 14.0
TRIM_PER_ROW = 9
TRIM_Y0      = 40.0
TRIM_ROWS    = "pnnppnnppnnppnn"
SPINE_P      = GRID_W + 2.5
SPINE_N      = GRID_W + 8.5


class Layout:
    def __init__(self, name):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.lib.new_cell(name)

    def box(self, layer, x0, y0, x1, y1, datatype=0):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer, datatype=datatype))

    def metal(self, level, x0, y0, x1, y1):
        self.box(METAL[level], x0, y0, x1, y1)

    def wire(self, level, x0, y0, x1, y1, width=0.3):
        h = width / 2
        self.metal(level, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)

    def via(self, level, x, y):
        self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for m in (level, level + 1):
            self.metal(m, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.via(level, x, y)

    def topvia1(self, x, y, pad=True):
        self.box(VIA[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.metal(5, x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        if pad:
            self.metal(6, x - 0.82, y - 0.82, x + 0.82, y + 0.82)

    def topvia2(self, x, y):
        self.box(VIA[6], x - 0.45, y - 0.45, x + 0.45, y + 0.45)
        self.metal(6, x - 0.95, y - 0.95, x + 0.95, y + 0.95)
        self.metal(7, x - 1.0, y - 1.0, x + 1.0, y + 1.0)

    def label(self, text, level, x, y):
        self.box(METAL[level], x - 0.1, y - 0.1, x + 0.1, y + 0.1, PIN)
        self.cell.add(gdstk.Label(text, (x, y), layer=METAL[level], texttype=TEXT))

    def mim(self, x, y, size):
        """MIM of size um with its lower left corner at x, y, Vmim as the kit's PCell."""
        self.box(MIM, x, y, x + size, y + size)
        if size <= 2:
            c = size / 2
            self.box(VMIM, x + c - 0.21, y + c - 0.21, x + c + 0.21, y + c + 0.21)
            return
        count = int((size - 1.28 + 0.84) // 1.26)
        for i in range(count):
            for j in range(count):
                vx, vy = x + 0.64 + 1.26 * i, y + 0.64 + 1.26 * j
                self.box(VMIM, vx, vy, vx + 0.42, vy + 0.42)


# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------

def switch(lay, xc, top, kind, length, side):
    """Two fingers, S D S, gates joined on a bar at the top. The gate
    contact stands beside the drain on the given side; side 0 ties the
    gate to both sources. Returns the source rail y and the drain y."""
    p = 0.44 + length
    y = top - 0.74
    pads = [xc - p, xc, xc + p]
    lay.box(ACTIV, xc - p - 0.15, y + 0.05, xc + p + 0.15, y + 0.25)
    for px in pads:
        lay.box(ACTIV, px - 0.15, y, px + 0.15, y + 0.3)
        lay.box(CONT, px - 0.08, y + 0.07, px + 0.08, y + 0.23)
    for gx in (xc - p / 2, xc + p / 2):
        lay.box(GATPOLY, gx - length / 2, y - 0.13, gx + length / 2, top + 0.04)
        lay.box(CONT, gx - 0.08, top - 0.22, gx + 0.08, top - 0.06)
    bar = (xc - p / 2 - 0.15, xc + p / 2 + 0.15)
    lay.box(GATPOLY, bar[0], top - 0.37, bar[1], top + 0.04)
    if kind == "p":
        lay.box(PSD, xc - p - 0.33, y - 0.25, xc + p + 0.33, y + 0.55)

    y_rail = y - 0.5
    lay.metal(1, xc - p - 0.08, y_rail, xc - p + 0.08, y + 0.28)
    lay.metal(1, xc + p - 0.08, y_rail, xc + p + 0.08, y + 0.28)
    lay.metal(1, xc - 0.08, y - 0.08, xc + 0.08, y + 0.28)
    lay.via(1, xc - p, y_rail)
    lay.via(1, xc + p, y_rail)

    # drain up to Metal4
    y_drain = y + 0.06
    lay.stack(xc, y_drain, 1, 4)
    lay.metal(2, xc - 0.2, y - 0.14, xc + 0.2, y + 0.28)
    for level in (3, 4):
        lay.metal(level, xc - 0.145, y_drain - 0.25, xc + 0.145, y_drain + 0.25)

    if side == 0:
        lay.metal(1, xc - p - 0.08, top - 0.28, xc + p + 0.08, top)
        for x in (xc - p, xc + p):
            lay.metal(1, x - 0.08, top - 0.5, x + 0.08, top)
        return y_rail, y_drain
    x_gate = xc + 0.75 * side
    lay.metal(1, min(bar[0], x_gate - 0.145), top - 0.28, max(bar[1], x_gate + 0.145), top)
    lay.box(VIA[1], x_gate - 0.095, top - 0.235, x_gate + 0.095, top - 0.045)
    lay.metal(2, x_gate - 0.3, top - 0.285, x_gate + 0.3, top + 0.005)
    return y_rail, y_drain


def tap_row(lay, kind, x0, x1, y):
    lay.box(ACTIV, x0, y - 0.2, x1, y + 0.2)
    cx = x0 + 0.2
    while cx + 0.16 < x1 - 0.07:
        lay.box(CONT, cx, y - 0.08, cx + 0.16, y + 0.08)
        cx += 0.6
    lay.metal(1, x0, y - 0.15, x1, y + 0.15)
    if kind == "n":
        lay.box(PSD, x0 - 0.1, y - 0.3, x1 + 0.1, y + 0.3)


# ------------------------------------------------------------------------------
# Unit cell
# ------------------------------------------------------------------------------

def unit(lay, x0, y0):
    """One unit cell with its lower left corner at x0, y0."""
    drains = {"a": [], "b": []}
    for top, kind, tap, devices in ROWS:
        top += y0
        for xc, length, plate, source, gate, side in devices:
            xc += x0
            y_rail, y_drain = switch(lay, xc, top, kind, length, side)
            drains[plate].append((xc, y_drain))

            x_source = x0 + TRACKS[source]
            p = 0.44 + length
            lay.wire(2, min(xc - p, x_source), y_rail, max(xc + p, x_source), y_rail)
            lay.via(2, x_source, y_rail)
            if gate is not None:
                x_track = x0 + TRACKS[gate]
                x_gate = xc + 0.75 * side
                lay.metal(2, min(x_gate - 0.3, x_track - 0.145), top - 0.285,
                          max(x_gate + 0.3, x_track + 0.145), top + 0.005)
                lay.via(2, x_track, top - 0.14)
        if tap:
            y_tap = top - 1.84
            tap_row(lay, kind, x0 + 0.3, x0 + CELL_W - 0.3, y_tap)
            x_tie = x0 + TRACKS["vref" if kind == "p" else "vss"]
            lay.stack(x_tie, y_tap, 1, 3)
            lay.metal(2, x_tie - 0.3, y_tap - 0.145, x_tie + 0.3, y_tap + 0.145)

    # one well for both PMOS rows, tapped between them
    lay.box(NWELL, x0, y0 + ROWS[2][0] - 1.69, x0 + CELL_W, y0 + ROWS[1][0] - 0.1)

    for x in TRACKS.values():
        lay.metal(3, x0 + x - TRACK_W / 2, y0, x0 + x + TRACK_W / 2, y0 + CELL_H)

    # plate straps on Metal4 over each drain column, vss shield around them
    keepouts = []
    for plate in "ab":
        for xc in sorted({x for x, _ in drains[plate]}):
            ys = [y for x, y in drains[plate] if x == xc]
            if len(ys) > 1:
                lay.metal(4, xc - 0.15, min(ys), xc + 0.15, max(ys))
            keepouts.append(gdstk.rectangle((xc - 0.45, min(ys) - 0.55), (xc + 0.45, max(ys) + 0.55)))
    cell = gdstk.rectangle((x0, y0), (x0 + CELL_W, y0 + CELL_H))
    for shape in gdstk.boolean(cell, keepouts, "not", layer=METAL[4]):
        lay.cell.add(shape)
    lay.via(3, x0 + TRACKS["vss"], y0 + 4.0)
    lay.via(3, x0 + TRACKS["vss"], y0 + 7.7)

    # plate a: Metal5 pieces, TopMetal1 strap and the tie up the column
    ya = y0 + Y_PLATE_A
    lay.metal(5, x0 + X_LEFT - 0.31, ya - 0.31, x0 + X_VIA_A[0] + 0.31, ya + 0.31)
    lay.metal(5, x0 + X_VIA_A[2] - 0.31, ya - 0.31, x0 + X_RIGHT + 0.31, ya + 0.31)
    lay.metal(5, x0 + X_CENTRE - 0.31, ya - 0.9, x0 + X_CENTRE + 0.31, ya + 0.31)
    lay.via(4, x0 + X_LEFT, ya)
    lay.via(4, x0 + X_RIGHT, ya)
    lay.via(4, x0 + X_CENTRE, ya - 0.6)
    for x in X_VIA_A:
        lay.topvia1(x0 + x, ya, pad=False)
    lay.metal(6, x0 + X_VIA_A[0] - 0.82, ya - 0.82, x0 + X_VIA_A[2] + 0.82, ya + 0.82)
    lay.metal(6, x0 + X_CENTRE - 0.82, y0, x0 + X_CENTRE + 0.82, y0 + CELL_H)

    # plate b: Metal5 strap, the bottom plate and the tie up the column
    yb = y0 + Y_PLATE_B
    lay.metal(5, x0 + X_LEFT - 0.31, yb - 0.31, x0 + X_RIGHT + 0.31, yb + 0.31)
    for x in (X_LEFT, X_CENTRE, X_RIGHT):
        lay.via(4, x0 + x, yb)
    lay.metal(5, x0 + X_CENTRE - 1.6, y0 + Y_MIM - 1.6, x0 + X_CENTRE + 1.6, y0 + Y_MIM + 1.6)
    lay.metal(5, x0 + X_TIE_B - 0.2, y0, x0 + X_TIE_B + 0.2, y0 + CELL_H)
    lay.mim(x0 + X_CENTRE - 1, y0 + Y_MIM - 1, 2)


PN_TRACKS = ("n_left", "p_left", "n_right", "p_right")


def feed(lay, x0, y0, top, tail=0.0):
    """A cell below a short column, with no devices or capacitor, passing
    vss and vref through on Metal3 and P and N on Metal5 over a Metal4 vss
    sheet. The top cell drops P and N to the unit's Metal3 tracks. The
    short column's control lines leave it at the top of the grid instead,
    because a run of feed cells would add their wire to every conversion's
    switched charge.

    A whole column's control lines run beside its P and N tracks for a
    while below the grid, and that coupling adds to the charge each bit
    injects. The top cell gives the short column the same run for its
    units, a tail of its control lines and P and N tracks."""
    holes = []
    for name in ("vss", "vref"):
        xt = x0 + TRACKS[name]
        lay.metal(3, xt - TRACK_W / 2, y0, xt + TRACK_W / 2, y0 + CELL_H)
    for name, x in TRACKS.items():
        if top and tail > 0 and name not in PN_TRACKS + ("vss", "vref"):
            lay.metal(3, x0 + x - TRACK_W / 2, y0 + CELL_H - tail, x0 + x + TRACK_W / 2, y0 + CELL_H)
    for name in PN_TRACKS:
        xt = x0 + TRACKS[name]
        y_top = y0 + CELL_H - 1.0 if top else y0 + CELL_H
        lay.metal(5, xt - 0.15, y0, xt + 0.15, y_top)
        if top:
            lay.via(4, xt, y_top)
            lay.via(3, xt, y_top)
            lay.metal(4, xt - 0.2, y_top - 0.2, xt + 0.2, y_top + 0.2)
            y_end = min(y_top - 0.145, y0 + CELL_H - tail)
            lay.metal(3, xt - TRACK_W / 2, y_end, xt + TRACK_W / 2, y0 + CELL_H)
            holes.append(gdstk.rectangle((xt - 0.42, y_top - 0.42), (xt + 0.42, y_top + 0.42)))
    lay.via(3, x0 + TRACKS["vss"], y0 + 4.0)
    lay.via(3, x0 + TRACKS["vss"], y0 + 7.7)
    sheet = gdstk.rectangle((x0, y0), (x0 + CELL_W, y0 + CELL_H))
    for shape in gdstk.boolean(sheet, holes, "not", layer=METAL[4]):
        lay.cell.add(shape)


def edge_shield(lay, x0, y0):
    """Metal5 vss on both side edges of a cell, joined with the neighbour's
    and tied down to the Metal4 shield. With the TopMetal1 vss line over it
    between columns, it keeps the plates of neighbouring columns, which may
    belong to other bits, from coupling to one another."""
    for x in (x0, x0 + CELL_W):
        lay.metal(5, x - 0.35, y0, x + 0.35, y0 + CELL_H)
    for y in (1.0, 7.0):
        lay.via(4, x0, y0 + y)
        lay.via(4, x0 + CELL_W, y0 + y)


def track_net(name, k):
    if name.startswith(("p_", "n_")):
        return name[0]
    if name in ("vss", "vref"):
        return name
    if name.endswith("b"):
        return f"{name[:-1]}{k}b"
    return f"{name}{k}"


# ------------------------------------------------------------------------------
# Sampling capacitors and trim
# ------------------------------------------------------------------------------

def draw_cs(lay, x_left, x_right, y_pbar):
    """Cs_P and Cs_N in alternate columns of 8 x 8 um units either side of
    the grid, the right block the mirror image of the left, so that both
    have their centroid at the grid's centre line. A ring of dummy units on
    vss stands around each block. Each column has one TopMetal2 stripe over
    its own units. The n stripes end on a bar above the blocks, the p
    stripes on a bar below each block."""
    columns, rows = CS_COLUMNS + 2, CS_ROWS + 2
    width = columns * CS_PITCH - 0.4
    top = rows * CS_PITCH
    blocks = [x_left - width, x_right]
    counts = {"p": 0, "n": 0, "vss": 0}
    stripes = {"p": [], "n": []}
    risers = []
    for side, x0 in enumerate(blocks):
        for i in range(columns):
            cx = x0 + i * CS_PITCH
            x = cx + 4.6
            lay.metal(5, cx, 0, cx + 9.2, top + 1.2)
            for j in range(rows):
                y = j * CS_PITCH
                lay.mim(cx + 0.6, y + 0.6, 8)
                lay.metal(6, cx + 0.82, y + 0.82, cx + 8.38, y + 8.38)
                if 0 < i < columns - 1 and 0 < j < rows - 1:
                    net = "p" if (i + side) % 2 else "n"
                    lay.topvia2(x, y + 3.0)
                    lay.topvia2(x, y + 6.2)
                else:
                    net = "vss"
                counts[net] += 1

            # dummies: top plates joined down to the vss sheet in the gaps
            # beyond the block's bottom and top rows
            ends = [(-0.2, 0.82), (top - 0.2, top - CS_PITCH + 8.38)]
            if i in (0, columns - 1):
                lay.metal(6, x - 0.82, -1.02, x + 0.82, top + 0.62)
            else:
                for y_via, y_pad in ends:
                    lay.metal(6, x - 0.82, min(y_via - 0.82, y_pad), x + 0.82, max(y_via + 0.82, y_pad))
            for y_via, _ in ends:
                lay.topvia1(x, y_via, pad=False)
            if 0 < i < columns - 1:
                stripes["p" if (i + side) % 2 else "n"].append(x)

        # the outer dummy column carries the n riser from the n bus, the
        # inner one a p stripe of the same length, so P and N see the same
        outer = x0 + 4.6 if side == 0 else x0 + width - 4.6
        inner = x0 + width - 4.6 if side == 0 else x0 + 4.6
        risers.append(outer)
        stripes["p"].append(inner)
        lay.metal(5, x0, -1.4, x0 + width, 0.4)
        x_bar = (x0 + CS_PITCH, x0 + width) if side == 0 else (x0, x0 + width - CS_PITCH)
        lay.metal(7, x_bar[0], y_pbar - 1.0, x_bar[1], y_pbar + 1.0)
    assert counts == {"p": CS_UNITS, "n": CS_UNITS, "vss": CS_DUMMIES}, counts
    y_nbar = top + 2.0
    for x in stripes["p"]:
        lay.metal(7, x - 1.0, y_pbar, x + 1.0, top - 1.0)
    for x in stripes["n"]:
        lay.metal(7, x - 1.0, 0.0, x + 1.0, y_nbar)
    x_min, x_max = blocks[0], blocks[1] + width + 0.4
    lay.metal(7, x_min, y_nbar - 1.0, x_left, y_nbar + 1.0)
    lay.metal(7, x_right, y_nbar - 1.0, x_max - 0.4, y_nbar + 1.0)
    return x_min, x_max, y_nbar, risers


def draw_trims(lay, count):
    """Rows of 2 x 2 um trim units, p and n in turn, bottom plates on a
    Metal5 vss spine at the right; top plates run left to the TopMetal2
    spines in the channel."""
    placed = {"p": 0, "n": 0}
    x_vss = TRIM_X0 + (TRIM_PER_ROW - 1) * 4.0 + 3.2
    y_rows = []
    for i, net in enumerate(TRIM_ROWS):
        units = min(TRIM_PER_ROW, count - placed[net])
        if units <= 0:
            continue
        placed[net] += units
        y = TRIM_Y0 + i * 4.0
        y_rows.append(y)
        xs = [TRIM_X0 + j * 4.0 for j in range(units)]
        for x in xs:
            lay.mim(x - 1, y - 1, 2)
        lay.metal(5, xs[0] - 1.6, y - 1.6, x_vss + 0.5, y + 1.6)
        spine = SPINE_P if net == "p" else SPINE_N
        lay.metal(6, spine - 0.95, y - 0.82, xs[-1] + 0.82, y + 0.82)
        lay.topvia2(spine, y)
    assert placed == {"p": count, "n": count}, placed

    # vss: Metal5 spine down onto a Metal4 sheet joined to the grid shield
    y0, y1 = min(y_rows) - 1.6, max(y_rows) + 1.6
    lay.metal(5, x_vss - 0.5, y0, x_vss + 0.5, y1)
    lay.metal(4, GRID_W - 0.5, y0, x_vss + 0.5, y0 + 1.0)
    lay.via(4, x_vss, y0 + 0.5)
    return max(y_rows)


# ------------------------------------------------------------------------------
# Plate ties
# ------------------------------------------------------------------------------

def grid(x):
    """x on the kit's 5 nm drawing grid."""
    return round(x / 0.005) * 0.005


def tie_stub(lay, plate, xc, y):
    """A column's plate strap from the top of the grid up to its tie at y."""
    if plate == "a":
        lay.metal(6, xc - 0.82, GRID_H, xc + 0.82, y + 0.82)
        lay.topvia1(xc, y, pad=False)
    else:
        lay.metal(5, xc - 0.2, GRID_H, xc + 0.2, y + TIE_W / 2)
        lay.via(4, xc, y)


def vss_line(lay, level, x0, x1, y, x_drop):
    """A vss line beside a tie, dropped on Metal3 to a vss track at x_drop."""
    lay.metal(level, x0, y - TIE_W / 2, x1, y + TIE_W / 2)
    if level == 5:
        lay.via(4, x_drop, y)
        lay.metal(4, x_drop - 0.2, y - 0.2, x_drop + 0.2, y + 0.2)
    lay.via(3, x_drop, y)
    lay.metal(3, x_drop - TRACK_W / 2, GRID_H - 0.3, x_drop + TRACK_W / 2, y)


def draw_ties(lay):
    """Each column's plate straps run on up to its bit's rows: plate a on
    TopMetal1, plate b on Metal5. Each tie runs on past its bit's outer
    columns until the bit carries as much strap and tie a unit as bit 7,
    which has the most, so the wire adds to the unit capacitance and not to
    the fixed part. A vss line either side of every tie keeps the bits'
    plates from coupling to one another. The short columns stand clear of
    bit 7's ties and run theirs outwards."""
    columns = {}
    for c, k in enumerate(COLUMNS):
        columns.setdefault(k, []).append(c * CELL_W)
    h = TIE_W / 2
    for plate, y0, pitch, x_stub, level in (("b", TIE_B_Y0, TIE_B_PITCH, X_TIE_B, 4),
                                            ("a", TIE_A_Y0, TIE_A_PITCH, X_CENTRE, 5)):
        row = {k: GRID_H + y0 + pitch * (2 * k - 7) for k in (4, 5, 6, 7)}
        length = {k: len(columns[k]) * (row[k] - GRID_H) + columns[k][-1] - columns[k][0] for k in row}
        per_unit = length[7] / 2 ** 7

        # short columns: ties of their own, outwards, clear of bit 7's
        short_row = GRID_H + (TIE_SHORT_B if plate == "b" else TIE_SHORT_A)
        for k in (0, 1, 2, 3):
            x = columns[k][0]
            xc = x + x_stub
            extra = grid(per_unit * 2 ** k - (short_row - GRID_H) + TIE_TRIM[plate][k])
            if extra < 0:
                # bit 0's plate a: a bare strap of its share
                lay.metal(6, xc - 0.82, GRID_H, xc + 0.82, GRID_H + grid(per_unit * 2 ** k))
                continue
            if extra < 0.3:
                extra = 0.0
            x0, x1 = (xc - extra, xc) if x < GRID_W / 2 else (xc, xc + extra)
            lay.metal(level, x0, short_row - h, x1, short_row + h)
            tie_stub(lay, plate, xc, short_row)
            if plate == "b":
                lay.metal(4, xc - 0.2, short_row - 0.2, xc + 0.2, short_row + 0.2)
            x_drop = x + TRACKS["vss"]
            for side in (-1, 1):
                vss_line(lay, level, min(x0, x_drop) - 0.5, x1 + 0.5, short_row + side * pitch, x_drop)

        span = {}
        for k, y in row.items():
            xs = columns[k]
            extension = max(grid((per_unit * 2 ** k - length[k] + TIE_TRIM[plate][k]) / 2), 0.0)
            span[k] = (xs[0] + x_stub - extension, xs[-1] + x_stub + extension)
            lay.metal(level, span[k][0], y - h, span[k][1], y + h)
            for x in xs:
                tie_stub(lay, plate, x + x_stub, y)

        # vss lines between the rows, each as long as the outer of its two
        # ties, dropped on Metal3 to a vss track of the outer bit
        for k, y in row.items():
            outer = min(k + 1, 7)
            lines = [(y + pitch, span[k], span[outer], outer)]
            if k == 4:
                lines.append((y - pitch, span[4], span[4], 4))
            for y_line, (x0, x1), (x2, x3), bit in lines:
                x_drop = columns[bit][0] + TRACKS["vss"]
                vss_line(lay, level, min(x0, x2, x_drop) - 0.5, max(x1, x3) + 0.5, y_line, x_drop)


# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------

def build(name, trims=TRIMS):
    lay = Layout(name)

    # unit cells, feed cells and the tracks below them
    tracks = {}
    pn_feeds = []
    for c, k in enumerate(COLUMNS):
        x0 = c * CELL_W
        rows = rows_of(k)
        for r in range(GRID_ROWS):
            if r in rows:
                unit(lay, x0, r * CELL_H)
            else:
                feed(lay, x0, r * CELL_H, top=r == rows[0] - 1, tail=grid(RUN * len(rows) / GRID_ROWS))
            edge_shield(lay, x0, r * CELL_H)
        for track, x in TRACKS.items():
            net = track_net(track, k)
            if rows[0] == 0 or track in ("vss", "vref"):
                tracks.setdefault(net, []).append(x0 + x)
            elif track in PN_TRACKS:
                pn_feeds.append((net, x0 + x))
            else:
                # a short column's control line, up to its pin over the ties
                lay.metal(3, x0 + x - TRACK_W / 2, GRID_H, x0 + x + TRACK_W / 2, GRID_H + Y_PIN + 0.1)
                lay.label(net, 3, x0 + x, GRID_H + Y_PIN)

    # buses: p and n each between vss and vref, then the gate lines of bits
    # with several columns, complements apart
    supplies = ["vss", "p", "vref", "n", "vss"]
    order = sorted(tracks, key=lambda net: (net.endswith("b"), net), reverse=True)
    gates = [net for net in order if net not in supplies and len(tracks[net]) > 1]
    bus_y = {}
    for i, net in enumerate(supplies + gates):
        bus_y.setdefault(net, []).append(BUS_TOP - i * BUS_PITCH)
    y_bottom = BUS_TOP - (len(supplies) + len(gates)) * BUS_PITCH
    for net, xs in tracks.items():
        ys = bus_y.get(net, [y_bottom])
        y_end = min(bus_y["vss"]) if net in supplies else min(ys)
        for x in xs:
            lay.metal(3, x - TRACK_W / 2, y_end - 0.145, x + TRACK_W / 2, 0.0)
            if net in bus_y:
                for y in ys:
                    lay.via(3, x, y)
            else:
                lay.label(net, 3, x, y_bottom)

    # TopMetal1 vss between neighbouring columns, on the Metal5 edge lines
    for c in range(1, len(COLUMNS)):
        x = c * CELL_W
        lay.metal(6, x - 0.82, 0.0, x + 0.82, GRID_H)
        for r in range(GRID_ROWS):
            lay.topvia1(x, r * CELL_H + 4.0, pad=False)

    draw_ties(lay)

    # P and N of the short columns down to their buses on Metal5
    for net, x in pn_feeds:
        y = bus_y[net][0]
        lay.metal(5, x - 0.15, y - 0.145, x + 0.15, 0.0)
        lay.via(4, x, y)

    # Cs either side, trims in the channel beside the grid
    top_trim = draw_trims(lay, trims)
    x_min, x_max, y_nbar, risers = draw_cs(lay, CS_LEFT, CS_RIGHT, bus_y["p"][0])
    x_vss = (x_min + 6.0, x_max - 6.0)
    extent = {
        "p":    (x_min + 2.0, x_max - 2.0),
        "n":    (x_min + 2.0, x_max - 2.0),
        "vss":  x_vss,
        "vref": (min(tracks["vref"]), max(tracks["vref"])),
    }
    for net, ys in bus_y.items():
        x0, x1 = extent.get(net, (min(tracks[net]), max(tracks[net])))
        for y in ys:
            lay.wire(4, x0, y, x1, y)
        lay.label(net, 4, min(tracks[net]), ys[0])

    # p from the Cs bars, n from the top bars at both ends, and the two trim
    # spines side by side from their buses
    for x in (x_min + CS_PITCH + 2.0, x_max - CS_PITCH - 2.0, SPINE_P):
        lay.via(4, x, bus_y["p"][0])
        lay.topvia1(x, bus_y["p"][0])
        lay.topvia2(x, bus_y["p"][0])
    for x in risers + [SPINE_N]:
        if x != SPINE_N:
            lay.metal(7, x - 1.0, bus_y["n"][0] - 1.0, x + 1.0, y_nbar + 1.0)
        lay.via(4, x, bus_y["n"][0])
        lay.topvia1(x, bus_y["n"][0])
        lay.topvia2(x, bus_y["n"][0])
    for x, net in ((SPINE_P, "p"), (SPINE_N, "n")):
        lay.metal(7, x - 1.0, bus_y[net][0], x + 1.0, top_trim + 1.0)

    # Cs bottom plates down to the vss bus
    for x in x_vss:
        lay.metal(5, x - 0.4, bus_y["vss"][0] - 0.31, x + 0.4, 0.0)
        lay.via(4, x, bus_y["vss"][0])
    return lay


def main():
    parser = argparse.ArgumentParser(description="Draw the cdac array to GDS.")
    parser.add_argument("--output", default="build/gds/cdac.gds")
    parser.add_argument("--trims", type=int, default=TRIMS)
    args = parser.parse_args()
    lay = build("cdac", args.trims)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    lay.lib.write_gds(args.output)


if __name__ == "__main__":
    main()
