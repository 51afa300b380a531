"""Draws vco_vref, the varactor gate reference: a matched res_high_po divider, its foot switch and filter MIM."""

import klayout.db as db

from devices import Canvas, mim, mos_row, res_implants, ring

# divider row, y = 0 on the centre line of every body
UNIT_W = 1.41
UNIT_PITCH = 2.13
LENGTH = {"a": 3.4, "b": 3.1}     # upper and lower units, um
HEAD = 2.08                       # contact head beyond the body
RING_GAP = 0.7                    # resistor poly to the guard ring
TRACK_H = 0.4
TRACKS = (1.75, 3.1)              # m2 track bottoms above the centre line, mirrored below
VIA_MARGIN = 0.1

# Three upper units (a) among seven lower (b), centroids 4.33 and 4.57 against 4.5, which is as
# close as three among ten can get. A dummy closes each end.
ORDER = "babbabbbab"

# Series joints from vdd down to foot: net, the heads' side, its m2 track and the units it joins.
# vdd leaves the top head of unit 1 and foot the top head of unit 0.
JOINTS = [
    ("t1", "bottom", 0, (1, 4)),
    ("t2", "top", 0, (4, 8)),
    ("vvar", "bottom", 1, (8, 9)),
    ("b1", "top", 1, (9, 7)),
    ("b2", "bottom", 1, (7, 6)),
    ("b3", "top", 1, (6, 5)),
    ("b4", "bottom", 1, (5, 3)),
    ("b5", "top", 1, (3, 2)),
    ("b6", "bottom", 1, (2, 0)),
]

SWITCH_W = 5.0
SWITCH_GAP = 0.7                  # ring to ring, clear of the psdm spacing
PLATE_GAP = 1.2                   # vvar bar to the bottom plate (capm.2b)
CAP_SIDE = 22.0
BAR_H = 0.5


def poly_unit(canvas, x, length):
    """res_high_po of UNIT_W centred on y = 0 with two 0.19 x 2.0 contact slots a head.

    Magic reads the length of the 66/13 marker as l. Returns the m1 heads, bottom then top.
    """
    y = -length / 2 - HEAD
    total = length + 2 * HEAD
    canvas.rect("poly", x, y, x + UNIT_W, y + total)
    canvas.rect("polyres", x, y + HEAD, x + UNIT_W, y + HEAD + length)
    heads = []
    for base in (y, y + length + 2.0):
        for slot in (x + 0.08, x + UNIT_W - 0.27):
            canvas.rect("licon", slot, base + 0.08, slot + 0.19, base + 2.08)
        canvas.rect("li", x, base, x + UNIT_W, base + 2.16)
        canvas.cuts("mcon", x, base + 0.03, x + UNIT_W, base + 2.135)
        heads.append(canvas.rect("m1", x, base + 0.03, x + UNIT_W, base + 2.135))
    return heads


def track_y(index, side):
    low = TRACKS[index]
    if side == "top":
        return low, low + TRACK_H
    return -low - TRACK_H, -low


def vco_vref(layout):
    top = layout.create_cell("vco_vref")
    canvas = Canvas(layout, top)

    # divider row with a dummy at each end
    kinds = "b" + ORDER + "b"
    xs = [RING_GAP + k * UNIT_PITCH for k in range(len(kinds))]
    heads = [poly_unit(canvas, x, LENGTH[kind]) for x, kind in zip(xs, kinds)]
    reach = max(LENGTH.values()) / 2 + HEAD
    body = db.DBox(xs[0], -reach, xs[-1] + UNIT_W, reach)
    res_implants(canvas, body)
    guard = ring(canvas, body.enlarged(RING_GAP, RING_GAP), "p")
    units = {k: {"bottom": heads[k + 1][0], "top": heads[k + 1][1]} for k in range(len(ORDER))}

    # dummies: both heads on the ring
    for index, edge in ((0, guard.left), (len(kinds) - 1, guard.right)):
        for head in heads[index]:
            canvas.rect("m1", edge, head.bottom + 0.5, head.center().x, head.top - 0.5)

    # series joints on m2 tracks over the heads
    joints = {}
    for net, side, track, pair in JOINTS:
        y1, y2 = track_y(track, side)
        boxes = [units[unit][side] for unit in pair]
        for box in boxes:
            canvas.cuts("via1", box.left, y1, box.right, y2, margin=VIA_MARGIN)
        joints[net] = canvas.rect("m2", min(b.left for b in boxes), y1, max(b.right for b in boxes), y2)

    # vdd straight up from the first upper unit to the top edge
    head = units[1]["top"]
    xc = head.center().x
    y1, y2 = track_y(1, "top")
    canvas.cuts("via1", xc - 0.3, y1, xc + 0.3, y2, margin=VIA_MARGIN)
    canvas.rect("m2", xc - 0.3, y1, xc + 0.3, guard.top)
    canvas.label("m2", "vdd", xc - 0.3, guard.top - 0.5, xc + 0.3, guard.top)
    canvas.label("m1", "vss", guard.right - 2.0, guard.top - 0.29, guard.right - 1.0, guard.top)

    # foot switch below the grounded end of the row, gate line towards the row
    switch_cell = layout.create_cell("vref_switch")
    switch = mos_row(Canvas(layout, switch_cell), "n", SWITCH_W, ["vss", "foot", "vss", "foot", "vss"],
                     [("en", 0)] * 4, "vss", strips=("foot",), dummies=False)
    outer = switch["outer"]
    shift = db.DCplxTrans(1, 0, False, guard.left - outer.left, guard.bottom - SWITCH_GAP - outer.top)
    top.insert(db.DCellInstArray(switch_cell.cell_index(), shift))
    switch_outer = shift * outer
    canvas.rect("m1", guard.left, switch_outer.top - 0.29, guard.left + 0.29, guard.bottom + 0.29)

    # foot: from the last lower unit's top head over the left dummy down to the drain strip
    column = shift * switch["columns"][3]
    strip = shift * switch["strips"]["foot"]
    foot_x = (column.center().x - 0.2, column.center().x + 0.2)
    head = units[0]["top"]
    y1, y2 = track_y(0, "top")
    canvas.cuts("via1", head.left, y1, head.right, y2, margin=VIA_MARGIN)
    canvas.rect("m2", foot_x[0], y1, head.right, y2)
    canvas.rect("m2", foot_x[0], strip.bottom, foot_x[1], y2)

    # en from the left end of the gate line to the left edge
    line = shift * switch["lines"][0]
    canvas.cuts("via1", line.left, line.bottom, line.left + 0.5, line.top, margin=(0.085, 0.055))
    canvas.rect("m2", guard.left, line.bottom - 0.03, line.left + 0.5, line.top + 0.03)
    canvas.label("m2", "en", guard.left, line.bottom - 0.03, guard.left + 0.5, line.top + 0.03)

    # filter MIM under the vvar end of the row, 1.2 um below the vvar bar
    bar = (guard.bottom, guard.bottom + BAR_H)
    cap_x = guard.right - 0.2 - CAP_SIDE
    cap_y = bar[0] - PLATE_GAP - 0.2 - CAP_SIDE
    cap = mim(canvas, cap_x, cap_y, CAP_SIDE, CAP_SIDE)
    plate, plate_top = cap["plate"], cap["top"]
    assert plate.left - switch_outer.right >= 0.5

    # vvar: joint down in m3 to a bar over the ring that leaves on the right, top plate up to it
    joint = joints["vvar"]
    canvas.cuts("via2", joint.left, joint.bottom, joint.right, joint.top, margin=0.085)
    canvas.rect("m3", joint.left, bar[0], joint.right, joint.top)
    canvas.rect("m3", joint.left, bar[0], guard.right, bar[1])
    x1, x2 = plate_top.right - 2.0, plate_top.right
    canvas.rect("m4", x1, plate_top.top - 0.5, x2, bar[1])
    canvas.cuts("via3", x1, bar[0], x2, bar[1])
    canvas.label("m3", "vvar", guard.right - 0.5, bar[0], guard.right, bar[1])

    # vss: bottom plate across to the switch ring
    side = switch_outer.right - 0.29
    y1, y2 = switch_outer.bottom + 1.0, switch_outer.bottom + 2.5
    canvas.cuts("via1", side, y1, switch_outer.right, y2, margin=0.07)
    canvas.rect("m2", side, y1, plate.left + 0.1, y2)
    canvas.cuts("via2", switch_outer.right, y1, plate.left, y2, margin=0.085)
    canvas.rect("m3", switch_outer.right, y1, plate.left + 0.1, y2)

    canvas.box("boundary", top.dbbox())
    return top
