# ==============================================================================
# kpath_array.py : layout of the comparator and switch array
# ==============================================================================

import os
import subprocess
import sys

pdk = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [pdk, pdk + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
PIN = {"m3": (30, 2), "m4": (50, 2), "topmetal2": (134, 2)}
TEXT = {"m3": (30, 25), "m4": (50, 25), "topmetal2": (134, 25)}

CUT       = 0.19     # via1 to via4
PAD       = 0.26     # via pads and risers across
TALL      = 0.58     # lone via pads, for the minimum metal area
LEVEL0    = 0.35     # first source/drain strap above the diffusion edge
LEVEL     = 0.56     # strap pitch
STRAP     = 0.30     # strap and track width
TRACK     = 0.56     # channel track pitch
SPINE     = 0.60     # width of shared and supply tracks
SPINE_GAP = 0.30
GATE_SIDE = 0.60     # gate contact beyond the outer diffusion column
DEVICE_GAP = 0.60    # gate contact to the next device
PORT_SLOT = 0.60

# A DAC2 net settles through its small TG for nanoseconds, so it never runs
# beside a DAC1 spine, where it pulled current through the DAC1 TG.
GLOBAL = ["inp", "vss", "vrefn", "dac1p", "dac1n", "vrefp", "dac2p", "dac2n", "vdd", "inn"]

# Straps on TopMetal2
# Each unit's Metal4 segments of the references and DAC nets end short of
# the unit edges and reach their straps through one stack each, so a path's
# DAC current runs the same strap length whatever the unit. The stacks sit
# in the gaps between the switch risers, DAC1 nets in the middle two, and
# none over the comparator, where TopMetal1 loaded xp and xn unequally.
# Only quiet straps cross the comparator, vss centred on its xp and xn
# tracks. The DAC straps moved at every decision and coupled into xp, xn
# and the inputs unequally, so DAC1 runs above the steering PMOS row, where
# the comparator has no shapes, and DAC2 below the unit. VREFP lies over
# the inn spine, between it and DAC1.
STRAPPED  = ["vss", "vrefn", "dac1p", "dac1n", "dac2p", "dac2n", "vrefp", "vdd"]
REFERENCE = ["vrefn", "vrefp", "vss", "vdd"]
STRAP_WIDE = 4.00    # TopMetal2 strap width, under the 5 um of the wide spacing rule
STRAP_Y = {
    "dac2n": -9.08, "dac2p": -3.08,
    "vrefn": 6.92, "vss": 12.92, "vdd": 18.92, "vrefp": 36.92,
    "dac1p": 50.92, "dac1n": 56.92,
}
STACK_X = {
    "dac2p": 86.35, "dac1p": 89.89, "vrefn": 93.43,
    "vrefp": 100.10, "dac1n": 103.64, "dac2n": 107.18,
    "vss": 65.72, "vdd": 71.93,
}
M5_WINDOWS = [(86.50, 93.45), (100.24, 107.19)]
BAR        = 1.90    # TopMetal1 riser, enclosing TopVia2 by 0.5
TOPVIA1    = 0.42
TOPVIA2    = 0.90
SEGMENT_END = 0.15   # Metal4 segment inset at each unit edge

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def mos(w, l, ng, d, g, s):
    """Plain device: diffusion columns alternate source and drain, every gate on g."""
    columns = [s if i % 2 == 0 else d for i in range(ng + 1)]
    return (w / ng, l, columns, [g] * ng)


def dummy(finger, l, rail):
    return (finger, l, [rail, rail], [rail])


def mirrored(spec):
    return spec + ("mirror",)


CENTRE = "centre"


# The StrongARM is placed symmetric about CENTRE: every device right of it
# is the mirror image of its counterpart on the left, with the sides of the
# latch exchanged, so that both sides see the same junctions and wiring.
# The pairs are interdigitated ABAB, each half with a dummy finger at its
# outer end. The NMOS latch pair has no common source and takes four
# diffusions, and the tail is drawn as two halves. The output inverters, a
# mirrored pair, and the SR latch follow in one group at the right end,
# next to the steering gates, so that outp, outn, y and qb stay short.
COMPARATOR_NMOS = [
    dummy(2, 0.25, "vss"),
    (2, 0.25, ["drainp", "xn"], ["xp"]),
    (2, 0.25, ["xp", "drainn"], ["xn"]),
    dummy(4, 0.25, "vss"),
    (4, 0.25, ["drainp", "tail", "drainn"], ["inp", "inn"]),
    mos(4, 0.13, 2, "tail", "clk", "vss"),
    CENTRE,
    mirrored(mos(4, 0.13, 2, "tail", "clk", "vss")),
    mirrored((4, 0.25, ["drainn", "tail", "drainp"], ["inn", "inp"])),
    mirrored(dummy(4, 0.25, "vss")),
    mirrored((2, 0.25, ["xn", "drainp"], ["xp"])),
    mirrored((2, 0.25, ["drainn", "xp"], ["xn"])),
    mirrored(dummy(2, 0.25, "vss")),
    mos(3, 0.13, 2, "outp", "xn", "vss"),
    mirrored(mos(3, 0.13, 2, "outn", "xp", "vss")),
    mos(0.5, 0.13, 1, "y", "outn", "vss"),
    mos(0.5, 0.13, 1, "y", "qb", "vss"),
    mos(0.5, 0.13, 1, "qb", "y", "vss"),
    mos(0.5, 0.13, 1, "qb", "outp", "vss"),
]

STEERING_NMOS = [
    mos(6, 0.13, 2, "outpb", "outp", "vss"),
    (3, 0.13, ["vss", "nandp", "upb0", "nandp", "vss"], ["outp", "w", "w", "outp"]),
    (3, 0.13, ["vss", "nandn", "dnb0", "nandn", "vss"], ["outn", "w", "w", "outn"]),
    mos(6, 0.13, 2, "outnb", "outn", "vss"),
    mos(1, 0.13, 1, "up0", "outpb", "vss"),
    mos(4, 0.13, 2, "up0", "wb", "vss"),
    mos(4, 0.13, 2, "dn0", "wb", "vss"),
    mos(1, 0.13, 1, "dn0", "outnb", "vss"),
    mos(10, 0.13, 2, "up", "upb0", "vss"),
    mos(10, 0.13, 2, "dn", "dnb0", "vss"),
    mos(12, 0.13, 2, "upb", "up0", "vss"),
    mos(12, 0.13, 2, "dnb", "dn0", "vss"),
    mos(48, 0.13, 8, "dac1p", "up", "vrefn"),
    mos(4, 0.13, 2, "dac1n", "up", "vrefp"),
    mos(6, 0.13, 2, "dac2p", "up", "vrefn"),
    mos(1, 0.13, 1, "dac2n", "up", "vrefp"),
    mos(4, 0.13, 2, "dac1p", "dn", "vrefp"),
    mos(48, 0.13, 8, "dac1n", "dn", "vrefn"),
    mos(1, 0.13, 1, "dac2p", "dn", "vrefp"),
    mos(6, 0.13, 2, "dac2n", "dn", "vrefn"),
]

COMPARATOR_PMOS = [
    mos(1, 0.13, 1, "drainp", "clk", "vdd"),
    mos(1, 0.13, 1, "xn", "clk", "vdd"),
    dummy(2.5, 0.25, "vdd"),
    (2.5, 0.25, ["xn", "vdd", "xp"], ["xp", "xn"]),
    CENTRE,
    mirrored((2.5, 0.25, ["xp", "vdd", "xn"], ["xn", "xp"])),
    mirrored(dummy(2.5, 0.25, "vdd")),
    mirrored(mos(1, 0.13, 1, "xp", "clk", "vdd")),
    mirrored(mos(1, 0.13, 1, "drainn", "clk", "vdd")),
    mos(2, 0.13, 1, "outp", "xn", "vdd"),
    mirrored(mos(2, 0.13, 1, "outn", "xp", "vdd")),
    mos(1, 0.13, 1, "qs", "outn", "vdd"),
    mos(1, 0.13, 1, "y", "qb", "qs"),
    mirrored(mos(1, 0.13, 1, "qb", "y", "qbs")),
    mirrored(mos(1, 0.13, 1, "qbs", "outp", "vdd")),
]

STEERING_PMOS = [
    mos(1.5, 0.13, 1, "outpb", "outp", "vdd"),
    mos(2, 0.13, 1, "upb0", "outp", "vdd"),
    mos(2, 0.13, 1, "dnb0", "outn", "vdd"),
    mos(1.5, 0.13, 1, "outnb", "outn", "vdd"),
    mos(5, 0.13, 2, "upb0", "w", "vdd"),
    mos(5, 0.13, 2, "dnb0", "w", "vdd"),
    (8, 0.13, ["vdd", "norp", "up0", "norp", "vdd"], ["outpb", "wb", "wb", "outpb"]),
    (8, 0.13, ["vdd", "norn", "dn0", "norn", "vdd"], ["outnb", "wb", "wb", "outnb"]),
    mos(16, 0.13, 2, "up", "upb0", "vdd"),
    mos(16, 0.13, 2, "dn", "dnb0", "vdd"),
    mos(16, 0.13, 2, "upb", "up0", "vdd"),
    mos(16, 0.13, 2, "dnb", "dn0", "vdd"),
    mos(4, 0.13, 2, "dac1p", "upb", "vrefn"),
    mos(64, 0.13, 16, "dac1n", "upb", "vrefp"),
    mos(1, 0.13, 1, "dac2p", "upb", "vrefn"),
    mos(8, 0.13, 2, "dac2n", "upb", "vrefp"),
    mos(64, 0.13, 16, "dac1p", "dnb", "vrefp"),
    mos(4, 0.13, 2, "dac1n", "dnb", "vrefn"),
    mos(8, 0.13, 2, "dac2p", "dnb", "vrefp"),
    mos(1, 0.13, 1, "dac2n", "dnb", "vrefn"),
]

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pcells = {}


def pcell(kind, finger, l, ng):
    key = (kind, finger, l, ng)
    if key not in pcells:
        params = {"w": f"{round(finger * ng, 3)}u", "l": f"{l}u", "ng": str(ng)}
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    return pcells[key]


def boxes(cell, name):
    found = set()
    shapes = cell.begin_shapes_rec(layer[name])
    while not shapes.at_end():
        box = shapes.shape().bbox().transformed(shapes.trans())
        found.add((box.left * layout.dbu, box.right * layout.dbu))
        shapes.next()
    return sorted(found)


class Canvas:
    """Draws rectangles into a cell through a placement transformation."""

    def __init__(self, cell, trans=db.DTrans()):
        self.cell = cell
        self.trans = trans

    def rect(self, name, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(layer[name]).insert(box.transformed(self.trans))

    def square(self, name, x, y, width, height=None):
        height = width if height is None else height
        self.rect(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def point(self, x, y):
        p = self.trans * db.DPoint(x, y)
        return p.x, p.y


def via_stack(canvas, x, y, bottom, top, strapped=False):
    """Vias from metal bottom to metal top, with a pad on every metal between."""
    for level in range(bottom, top):
        if not (strapped and level == bottom):
            canvas.square(f"m{level}", x, y, PAD, TALL)
        canvas.square(f"via{level}", x, y, CUT)
    canvas.square(f"m{top}", x, y, PAD, STRAP)

def metal2_strap(canvas, xs, y):
    """Metal2 across the via1 cuts at xs."""
    end = CUT / 2 + 0.05
    canvas.rect("m2", min(xs) - end, y - STRAP / 2, max(xs) + end, y + STRAP / 2)

# ------------------------------------------------------------------------------
# One device with its straps
# ------------------------------------------------------------------------------

def footprint(kind, spec):
    finger, l, columns, gates, *flags = spec
    device = pcell(kind, finger, l, len(gates))
    left = GATE_SIDE + DEVICE_GAP if len(set(gates)) > 1 else 0
    return left + sum(boxes(device, "m1")[-1]) / 2 + GATE_SIDE + DEVICE_GAP


def draw_row(cell, trans, kind, row, x, top_metal, tallest, metal2_nets=()):
    """Draws a row of devices from x, their gate sides aligned on the channel
    side to keep the risers short. Returns the riser starts and the end."""
    starts, flipped = [], False
    for spec in row:
        if spec == CENTRE:
            continue
        x += 2 * DEVICE_GAP if flipped and "mirror" not in spec else 0
        lift = db.DTrans(0, tallest - spec[0])
        risers, x, flipped = draw_device(Canvas(cell, trans * lift), kind, x, spec, top_metal, metal2_nets)
        starts += risers
    return starts, x


def centre_offset(kind, row):
    return sum(footprint(kind, spec) for spec in row[:row.index(CENTRE)])


def draw_device(canvas, kind, x, spec, top_metal, metal2_nets=()):
    """Places one PCell at x and straps its columns and gates.

    Local y runs from the diffusion edge away from the channel, so the gate
    straps come out on the channel side. A mirrored device is flipped within
    its own footprint. Returns the riser starts, as (net, x, y) in cell
    coordinates, the right edge of the footprint and whether it was flipped.
    """
    finger, l, columns, gates, *flags = spec
    ng = len(gates)
    device = pcell(kind, finger, l, ng)
    gate_nets = list(dict.fromkeys(gates))
    left = x + (GATE_SIDE + DEVICE_GAP if len(gate_nets) > 1 else 0)
    width = footprint(kind, spec)
    if "mirror" in flags:
        canvas = Canvas(canvas.cell, canvas.trans * db.DTrans(db.DTrans.M90, 2 * x + width, 0))
    canvas.cell.insert(db.DCellInstArray(device.cell_index(), canvas.trans * db.DTrans(left, 0)))

    column_x = [left + (a + b) / 2 for a, b in boxes(device, "m1")]
    poly_x = [(left + a, left + b) for a, b in boxes(device, "poly")]
    assert len(column_x) == ng + 1 and len(poly_x) == ng, (kind, spec)
    risers = []

    # Source and drain straps, one level for each net
    nets = list(dict.fromkeys(columns))
    for index, net in enumerate(nets):
        y = finger / 2 if ng == 1 else LEVEL0 + index * LEVEL
        assert y + 0.15 <= finger, (kind, spec)
        xs = [cx for cx, n in zip(column_x, columns) if n == net]
        for cx in xs:
            canvas.square("m1", cx, y, 0.26, STRAP)
            canvas.square("via1", cx, y, CUT)
        if len(xs) == 1 and ng == 1:
            canvas.square("m2", xs[0], y, PAD, TALL)
        elif len(xs) == 1:
            canvas.square("m2", xs[0], y, 2 * PAD, STRAP)
        else:
            metal2_strap(canvas, xs, y)
        if net not in metal2_nets:
            via_stack(canvas, xs[0], y, 2, top_metal, strapped=True)
        risers.append((net, *canvas.point(xs[0], y)))

    # Gate straps, the first net on the channel side, a second on the far side
    for index, net in enumerate(gate_nets):
        side = 1 if index == 0 else -1
        edge = finger if side == 1 else 0
        strap = edge + side * 0.36
        contact_x = column_x[-1] + GATE_SIDE if side == 1 else column_x[0] - GATE_SIDE
        used = [px for px, n in zip(poly_x, gates) if n == net]
        for a, b in used:
            canvas.rect("poly", a, edge, b, strap + side * 0.17)
        x1 = min(used[0][0], contact_x - 0.15)
        x2 = max(used[-1][1], contact_x + 0.15)
        canvas.rect("poly", x1, strap, x2, strap + side * 0.34)
        contact_y = strap + side * 0.17
        canvas.square("cont", contact_x, contact_y, 0.16)
        canvas.square("m1", contact_x, contact_y, 0.30)
        canvas.square("via1", contact_x, contact_y, CUT)
        via_stack(canvas, contact_x, contact_y, 2, top_metal)
        risers.append((net, *canvas.point(contact_x, contact_y)))

    return risers, x + width, "mirror" in flags

# ------------------------------------------------------------------------------
# Unit
# ------------------------------------------------------------------------------

# The comparator has a channel of its own, between its NMOS devices and a
# PMOS island in the space under the spines, so that its nets stay short
# and never cross the spines. Every net of a complementary pair inside the
# StrongARM and the SR latch runs between two grounded tracks at a wider
# gap, so that it never couples into its partner and both sides see the
# same wiring. outp and outn only get a wide gap, because the output that
# stays low during a decision acts as ground anyway. The risers of a pair
# end level with its farther track for the same reason.
CRITICAL = [("outp", "outn"), ("xn", "xp"), ("drainp", "drainn"), ("inp", "inn"), ("y", "qb")]
LOCAL_TRACKS = [
    "tail", "vss", "inp", "drainp", "xn", "shield0", "xp", "drainn", "inn", "shield1",
    "outp", "outn", "clk", "y", "qb", "vdd",
]
# The series nodes of the SR latch join neighbouring diffusions on Metal2,
# and those of the NAND and NOR gates stay inside one shared diffusion.
DEVICE_STRAPS = ["qs", "qbs"]
SERIES_NODES = ["nandp", "nandn", "norp", "norn"]
STEERING_TRACKS = [
    "w", "wb", "outpb", "outnb", "upb0", "dnb0", "up", "dn",
    "up0", "dn0", "upb", "dnb",
]
PAIRS = CRITICAL + [
    ("outpb", "outnb"), ("upb0", "dnb0"), ("up", "dn"), ("up0", "dn0"), ("upb", "dnb"),
]
NARROW = ["inp", "inn"]
PORTS  = ["clk", "w", "wb", "y"]
WIDE_GAP = 0.42      # either side of a pair net
OUTPUT_GAP = 0.42    # either side of outp and outn, which need no shield

PTAP_Y   = 0.40      # substrate tap row, 0.6 um tall
NMOS_Y   = 2.40
ROW_GAP  = 1.20      # channel to the nearest diffusion
NMOS_GAP = 0.75      # NMOS stacks end on Metal3, below the tracks
ISLAND_GAP = 1.05    # channel to the comparator PMOS, clear of their Metal4 pads
NTAP_GAP = 1.50      # PMOS diffusion edge to the well tap row
ROW_X    = 5.00      # port, tap and link risers sit left of the comparator

# Left margin, one column per vertical
CLK_X    = 0.60      # Metal3 port
VSS_X    = 1.20      # Metal3, tap row to the local track and the spine
INP_X    = 2.40      # Metal5, local track to the spine
SHIELD_X = 3.00      # Metal5, shields to the local ground, between the inputs
INN_X    = 3.60      # Metal5, local track to the spine
VDD_X    = 4.20      # Metal5, well taps, local track and spine
ISLAND_X = 3.60      # left edge of the comparator well


def track_positions(bottom, names):
    """Track centre and width of every net, from bottom up."""
    tracks, y = {}, bottom
    paired = {net for pair in CRITICAL for net in pair}
    for net, following in zip(names, names[1:] + [None]):
        wide = net in GLOBAL and net not in NARROW
        width = SPINE if wide else STRAP
        if net in GLOBAL and (net not in NARROW or following in GLOBAL):
            gap = SPINE_GAP
        elif {"outp", "outn"} & {net, following}:
            gap = OUTPUT_GAP
        elif paired & {net, following}:
            gap = WIDE_GAP
        else:
            gap = TRACK - STRAP
        tracks[net] = (y + width / 2, width)
        y += width + gap
    return tracks, y - gap


def terminals(row, net):
    return sum(net in spec[2] + spec[3] for spec in row if spec != CENTRE)


def steering_positions(bottom, ceiling, local):
    """Steering tracks fill the free slots of the comparator channel, those
    with more PMOS terminals from the ceiling down and the others from the
    bottom up. outp and outn keep their comparator tracks."""
    tracks = {net: local[net] for net in ("outp", "outn")}
    low = local["outp"][0] - OUTPUT_GAP - STRAP
    high = local["outn"][0] + OUTPUT_GAP + STRAP
    upper = [net for net in STEERING_TRACKS
             if terminals(STEERING_PMOS, net) > terminals(STEERING_NMOS, net) + (net in PORTS)]
    y = bottom + STRAP / 2
    for net in [net for net in STEERING_TRACKS if net not in upper]:
        y = high if low < y < high else y
        tracks[net] = (y, STRAP)
        y += TRACK
    floor, y = y - TRACK, ceiling - STRAP / 2
    for net in upper:
        y = low if low < y < high else y
        tracks[net] = (y, STRAP)
        y -= TRACK
    assert y + TRACK - floor >= TRACK - 1e-6, "steering tracks overlap"
    return tracks


def riser(canvas, metal, net, x, y, tracks, end=None):
    track_y, _ = tracks[net]
    level = [track_y] + [tracks[other][0] for pair in CRITICAL if net in pair for other in pair]
    up = track_y > y
    if end is None:
        end = (max(level) if up else min(level)) + (CUT / 2 + 0.06) * (1 if up else -1)
        end = max(end, y + TALL) if up else min(end, y - TALL)
    canvas.rect(metal, x - PAD / 2, y, x + PAD / 2, end)
    via = "via3" if metal == "m3" else "via4"
    canvas.square(via, x, track_y, CUT)


def tap_row(canvas, x1, x2, y):
    canvas.rect("activ", x1 + 0.15, y, x2 - 0.15, y + 0.6)
    canvas.rect("m1", x1, y + 0.08, x2, y + 0.52)
    for index in range(int((x2 - x1 - 0.6) / 0.36) + 1):
        canvas.square("cont", x1 + 0.3 + 0.36 * index, y + 0.3, 0.16)


def draw_tracks(canvas, tracks, reach, metal="m4"):
    for first, second in PAIRS:
        if first in reach and second in reach and first in tracks:
            span = reach[first] + reach[second]
            reach[first] = reach[second] = [min(span), max(span)]
    for net, xs in reach.items():
        ty, tw = tracks[net]
        canvas.rect(metal, min(xs) - 0.3, ty - tw / 2, max(xs) + 0.3, ty + tw / 2)


def draw_unit(name, dummy_unit=False):
    cell = layout.create_cell(name)
    canvas = Canvas(cell)
    rail = (lambda net, kind: ("vss" if kind == "nmos" else "vdd")) if dummy_unit else (lambda net, kind: net)

    # Vertical plan
    tallest_n = max(spec[0] for spec in STEERING_NMOS)
    tallest_cp = max(spec[0] for spec in COMPARATOR_PMOS if spec != CENTRE)
    tallest_p = max(spec[0] for spec in STEERING_PMOS)
    channel = NMOS_Y + tallest_n + NMOS_GAP
    local, local_top = track_positions(channel, LOCAL_TRACKS)
    assert abs(STRAP_Y["vss"] - (local["xn"][0] + local["xp"][0]) / 2) < 0.005, "vss strap off the xp and xn tracks"
    island_y = local_top + ISLAND_GAP + tallest_cp
    island_tap_y = island_y + NTAP_GAP
    steering = steering_positions(channel, island_tap_y + 0.9, local)
    spines, spine_top = track_positions(island_tap_y + 1.5, GLOBAL)
    pmos_y = spine_top + ROW_GAP + tallest_p
    ntap_y = pmos_y + NTAP_GAP
    main = {**steering, **spines}

    # Comparator, its NMOS and PMOS halves centred on each other; NMOS
    # risers go up on Metal3, PMOS risers down on Metal5
    offsets = {"nmos": centre_offset("nmos", COMPARATOR_NMOS), "pmos": centre_offset("pmos", COMPARATOR_PMOS)}
    shift = max(offsets.values())
    local_reach, main_reach = {}, {}
    comparator_end = 0
    rows = [("nmos", COMPARATOR_NMOS, db.DTrans(0, NMOS_Y), "m3", tallest_n),
            ("pmos", COMPARATOR_PMOS, db.DTrans(db.DTrans.M0, 0, island_y), "m5", tallest_cp)]
    for kind, row, trans, metal, tallest in rows:
        x = ROW_X + shift - offsets[kind]
        metal2_nets = () if dummy_unit else DEVICE_STRAPS
        starts, end = draw_row(cell, trans, kind, row, x, int(metal[1]), tallest, metal2_nets)
        straps = {}
        for net, rx, ry in starts:
            if net in metal2_nets:
                straps.setdefault(net, []).append((rx, ry))
                continue
            net = rail(net, kind)
            riser(canvas, metal, net, rx, ry, local)
            local_reach.setdefault(net, []).append(rx)
        for points in straps.values():
            xs = [px for px, _ in points]
            sy = points[0][1]
            assert all(abs(py - sy) < 1e-6 for _, py in points)
            metal2_strap(canvas, xs, sy)
        comparator_end = max(comparator_end, end)

    # Steering gates, drivers and switches, right of the port slots of w and wb
    ports = {"clk": CLK_X, "y": comparator_end + 2 * PORT_SLOT,
             "w": comparator_end + 4 * PORT_SLOT, "wb": comparator_end + 5 * PORT_SLOT}
    start = comparator_end + 7 * PORT_SLOT
    rows = [("nmos", STEERING_NMOS, db.DTrans(0, NMOS_Y), "m3", tallest_n),
            ("pmos", STEERING_PMOS, db.DTrans(db.DTrans.M0, 0, pmos_y), "m5", tallest_p)]
    width = 0
    series = () if dummy_unit else SERIES_NODES
    for kind, row, trans, metal, tallest in rows:
        starts, end = draw_row(cell, trans, kind, row, start, int(metal[1]), tallest, series)
        for net, rx, ry in starts:
            if net in series:
                continue
            net = rail(net, kind)
            riser(canvas, metal, net, rx, ry, main)
            if net in steering:
                main_reach.setdefault(net, []).append(rx)
        width = max(width, end)
    width = round(width + 1.0, 1)

    # Tap rows, the comparator well and its tap
    # The taps are drawn without the kit's ptap1 and ntap1 cells, whose
    # labels make KLayout's LVS take them for devices rather than ties.
    tap_row(canvas, 0, width, PTAP_Y)
    tap_row(canvas, 0, width, ntap_y)
    tap_row(canvas, ISLAND_X + 0.3, comparator_end, island_tap_y)
    canvas.rect("psd", 0, PTAP_Y - 0.03, width, PTAP_Y + 0.63)
    canvas.rect("nwell", -0.3, spine_top + 0.30, width + 0.3, ntap_y + 0.9)
    canvas.rect("nwell", ISLAND_X, local_top + 0.30, comparator_end + 0.3, island_tap_y + 0.9)

    # Ground: substrate taps, local track and spine
    canvas.square("via1", VSS_X, PTAP_Y + 0.3, CUT)
    via_stack(canvas, VSS_X, PTAP_Y + 0.3, 2, 3)
    riser(canvas, "m3", "vss", VSS_X, PTAP_Y + 0.3, spines)
    canvas.square("via3", VSS_X, local["vss"][0], CUT)
    local_reach.setdefault("vss", []).append(VSS_X)

    # Supply: well taps, spine and local track
    for tap_y in (island_tap_y, ntap_y):
        canvas.square("via1", VDD_X, tap_y + 0.3, CUT)
        via_stack(canvas, VDD_X, tap_y + 0.3, 2, 5)
    riser(canvas, "m5", "vdd", VDD_X, ntap_y + 0.3, local)
    canvas.square("via4", VDD_X, spines["vdd"][0], CUT)
    local_reach.setdefault("vdd", []).append(VDD_X)

    # Shields, tied to the local ground
    shields = [net for net in LOCAL_TRACKS if net.startswith("shield")]
    for net in shields:
        ty = local[net][0]
        canvas.square("via4", SHIELD_X, ty, CUT)
        canvas.rect("m4", SHIELD_X - 0.3, ty - STRAP / 2, comparator_end, ty + STRAP / 2)
    top = max(local[net][0] for net in shields)
    canvas.rect("m5", SHIELD_X - PAD / 2, local["vss"][0] - 0.15, SHIELD_X + PAD / 2, top + 0.15)
    canvas.square("via4", SHIELD_X, local["vss"][0], CUT)

    # Inputs, local tracks up to their spines, and port risers
    if not dummy_unit:
        for net, x in (("inp", INP_X), ("inn", INN_X)):
            riser(canvas, "m5", net, x, local[net][0] - 0.15, spines,
                  end=spines[net][0] + CUT / 2 + 0.06)
            canvas.square("via4", x, local[net][0], CUT)
            local_reach[net].append(x)
        for net, px in ports.items():
            table = local if net in local else steering
            riser(canvas, "m3", net, px, 0, table)
            (local_reach if net in local else main_reach)[net].append(px)

        # KLayout's comparer cannot tell y from qb of the symmetric SR latch
        # and pairs them by the drawing, so y carries its name in the unit.
        cell.shapes(layout.layer(*TEXT["m3"])).insert(db.DText("y", ports["y"], 0.6))

    # Tracks; outp and outn run on from the comparator to the steering gates
    for net in ("outp", "outn"):
        if net in local_reach:
            main_reach[net] = main_reach.get(net, []) + local_reach.pop(net)
    draw_tracks(canvas, local, local_reach)
    draw_tracks(canvas, steering, main_reach)
    for net, (ty, tw) in spines.items():
        inset = SEGMENT_END if net in STRAPPED and net not in ("vss", "vdd") else 0
        canvas.rect("m4", inset, ty - tw / 2, width - inset, ty + tw / 2)

    # Straps and their stacks
    straps = strap_positions()
    for net in STRAPPED:
        sy = straps[net]
        canvas.rect("topmetal2", 0, sy - STRAP_WIDE / 2, width, sy + STRAP_WIDE / 2)
        strap_stack(canvas, STACK_X[net], spines[net][0], sy)
    return cell, width, spines, ports


def strap_positions():
    return dict(STRAP_Y)


def strap_stack(canvas, x, spine_y, strap_y):
    """Metal4 spine up to its TopMetal2 strap. The Metal5 pad moves into the
    free window between the switch risers, within the bar's enclosure."""
    pad_x = x
    for low, high in M5_WINDOWS:
        if low - 0.5 < x < high + 0.5:
            pad_x = min(max(x, low), high)
    canvas.square("via4", pad_x, spine_y, CUT)
    canvas.square("m5", pad_x, spine_y, TOPVIA1 + 0.2)
    canvas.square("topvia1", pad_x, spine_y, TOPVIA1)
    bottom = min(spine_y - 0.63, strap_y - 1.93)
    top = max(spine_y + 0.63, strap_y + 1.93)
    canvas.rect("topmetal1", x - BAR / 2, bottom, x + BAR / 2, top)
    for offset in (-0.98, 0.98):
        canvas.square("topvia2", x, strap_y + offset, TOPVIA2)

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def label(cell, metal, text, x, y, size=0.2):
    pin = layout.layer(*PIN[metal])
    cell.shapes(pin).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    cell.shapes(pin).insert(db.DText(text, x, y))
    cell.shapes(layout.layer(*TEXT[metal])).insert(db.DText(text, x, y))


def build(gds, png):
    top = layout.create_cell("kpath_array")
    unit, width, tracks, ports = draw_unit("kpath_unit")
    spare, _, _, _ = draw_unit("kpath_unit_dummy", dummy_unit=True)

    # Dummy, eight units and dummy, mirrored about the centre
    slots = [spare] + [unit] * 8 + [spare]
    for slot, cell in enumerate(slots):
        if slot < len(slots) // 2:
            trans = db.DTrans(slot * width, 0)
        else:
            trans = db.DTrans(db.DTrans.M90, (slot + 1) * width, 0)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        if cell is unit:
            path = slot - 1
            names = {"clk": "ck", "w": "w", "wb": "wb", "y": "y"}
            for net, px in ports.items():
                x, y = (trans * db.DPoint(px, 0.2)).x, 0.2
                label(top, "m3", f"{names[net]}{path}", x, y)

    # Pins: references and supplies at the left end, DAC nets at the right
    length = len(slots) * width
    straps = strap_positions()
    for net in GLOBAL:
        if net not in STRAPPED:
            label(top, "m4", net, 0.5, tracks[net][0])
        elif net in REFERENCE:
            label(top, "topmetal2", net, STRAP_WIDE / 2, straps[net], STRAP_WIDE)
        else:
            label(top, "topmetal2", net, length - STRAP_WIDE / 2, straps[net], STRAP_WIDE)

    os.makedirs(os.path.dirname(gds), exist_ok=True)
    layout.write(gds)
    if png:
        import klayout.lay as lay
        view = lay.LayoutView()
        view.show_layout(layout, False)
        view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
        view.max_hier()
        view.zoom_fit()
        view.save_image(png, 2400, 200)


if __name__ == "__main__":
    build(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)

    # Series resistance of every path, by the project's python3, because the
    # kit's python has klayout but no scipy
    measure = os.path.join(os.path.dirname(os.path.abspath(__file__)), "series_resistance.py")
    subprocess.run(["python3", measure, sys.argv[1]], check=True)
