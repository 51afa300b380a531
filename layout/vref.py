"""Draws vco_vref, the varactor gate reference: a matched res_high_po divider on a diode, its foot switch and filter MIM."""

import klayout.db as db

from devices import Canvas, mim, mos_row, res_implants, ring

# divider row, y = 0 on the centre line of every body
UNIT_W = 1.41
UNIT_L = 1.57
UNIT_PITCH = 2.13
HEAD = 2.08                       # contact head beyond the body
RING_GAP = 0.7                    # resistor poly to the guard ring
TRACK_H = 0.4
TRACKS = (0.835, 2.185)           # m2 track bottoms above the centre line, mirrored below
VIA_MARGIN = 0.1

# Five upper units (a) among three lower (b), centroids 3.4 and 3.67 against 3.5. A dummy closes
# each end.
ORDER = "abaababa"

# Series joints from vdd down to dio: net, the heads' side, its m2 track and the units it joins.
# vdd leaves the top head of unit 7 and dio the top head of unit 6.
JOINTS = [
    ("t1", "bottom", 1, (7, 5)),
    ("t2", "top", 0, (5, 3)),
    ("t3", "bottom", 0, (3, 2)),
    ("t4", "top", 0, (2, 0)),
    ("vvar", "bottom", 0, (0, 1)),
    ("b1", "top", 1, (1, 4)),
    ("b2", "bottom", 0, (4, 6)),
]

# diode and foot switch side by side under the filter MIM
DIODE_W = 14.0
DIODE_L = 4.0
SWITCH_W = 5.0
DEVICE_GAP = 0.7                  # ring to ring, clear of the psdm spacing
PLATE_GAP = 1.2                   # vvar bar to the bottom plate (capm.2b)
CAP_SIDE = 22.0
BAR_H = 0.5
LINE_W = 0.4
STRIP_CUT = 0.5                   # diode foot strip below the top of the diffusion
BRIDGE_H = 2.5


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
    xs = [RING_GAP + k * UNIT_PITCH for k in range(len(ORDER) + 2)]
    heads = [poly_unit(canvas, x, UNIT_L) for x in xs]
    reach = UNIT_L / 2 + HEAD
    body = db.DBox(xs[0], -reach, xs[-1] + UNIT_W, reach)
    res_implants(canvas, body)
    guard = ring(canvas, body.enlarged(RING_GAP, RING_GAP), "p")
    units = {k: {"bottom": heads[k + 1][0], "top": heads[k + 1][1]} for k in range(len(ORDER))}

    # dummies: both heads on the ring
    for index, edge in ((0, guard.left), (-1, guard.right)):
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
    head = units[7]["top"]
    xc = head.center().x
    y1, y2 = track_y(1, "top")
    canvas.cuts("via1", xc - 0.3, y1, xc + 0.3, y2, margin=VIA_MARGIN)
    canvas.rect("m2", xc - 0.3, y1, xc + 0.3, guard.top)
    canvas.label("m2", "vdd", xc - 0.3, guard.top - 0.5, xc + 0.3, guard.top)
    canvas.label("m1", "vss", guard.right - 2.0, guard.top - 0.29, guard.right - 1.0, guard.top)

    # diode under the vvar end, right edge on the row's ring, gate line towards the row
    diode_cell = layout.create_cell("vref_diode")
    diode_canvas = Canvas(layout, diode_cell)
    diode = mos_row(diode_canvas, "n", DIODE_W, ["foot", "dio", "foot", "dio", "foot"], [("dio", 0)] * 4,
                    "vss", dummies=False, length=DIODE_L)
    line = diode["lines"][0]
    for column in diode["columns"][1::2]:
        diode_canvas.rect("m1", column.left, column.top, column.right, line.bottom + 0.01)

    # The foot strip stops short of the gate line, because a strip this wide needs 0.28 um to the
    # dio via pad on the line (m2.3b).
    columns = diode["columns"][0::2]
    strip_top = DIODE_W - STRIP_CUT
    for column in columns:
        x = column.center().x
        diode_canvas.cuts("via1", x - 0.075, 0, x + 0.075, strip_top, margin=0.055)
    diode_strip = diode_canvas.rect("m2", columns[0].left, 0, columns[-1].right, strip_top)
    outer = diode["outer"]
    device_top = guard.bottom - DEVICE_GAP
    shift = db.DCplxTrans(1, 0, False, guard.right - outer.right, device_top - outer.top)
    top.insert(db.DCellInstArray(diode_cell.cell_index(), shift))
    diode_outer = shift * outer

    # foot switch to its left, top edges in line
    switch_cell = layout.create_cell("vref_switch")
    switch = mos_row(Canvas(layout, switch_cell), "n", SWITCH_W, ["vss", "foot", "vss", "foot", "vss"],
                     [("en", 0)] * 4, "vss", strips=("foot",), dummies=False)
    outer = switch["outer"]
    shift_switch = db.DCplxTrans(1, 0, False, diode_outer.left - DEVICE_GAP - outer.right, device_top - outer.top)
    top.insert(db.DCellInstArray(switch_cell.cell_index(), shift_switch))
    switch_outer = shift_switch * outer

    # vss: rings tied on m1
    canvas.rect("m1", guard.left, switch_outer.top - 0.29, guard.left + 0.29, guard.bottom + 0.29)
    canvas.rect("m1", diode_outer.right - 0.29, diode_outer.top - 0.29, diode_outer.right, guard.bottom + 0.29)
    y1, y2 = switch_outer.bottom, switch_outer.bottom + 1.0
    canvas.rect("m1", switch_outer.right - 0.29, y1, diode_outer.left + 0.29, y2)

    # foot: switch drain strip across to the diode's sources
    # The bridge is kept under 3 um tall, so the switch strip does not become wide m2 and the en
    # line may pass it at the normal spacing.
    strip = shift_switch * switch["strips"]["foot"]
    diode_strip = shift * diode_strip
    canvas.rect("m2", strip.right - 0.2, strip.bottom, diode_strip.left + 0.2, strip.bottom + BRIDGE_H)

    # dio: from the last lower unit's top head over the right dummy down to the diode's gate line
    head = units[6]["top"]
    dio_x = xs[-1] + UNIT_W / 2
    y1, y2 = track_y(0, "top")
    canvas.cuts("via1", head.left, y1, head.right, y2, margin=VIA_MARGIN)
    canvas.rect("m2", head.left, y1, dio_x + LINE_W / 2, y2)
    gate_line = shift * line
    canvas.rect("m2", dio_x - LINE_W / 2, gate_line.bottom, dio_x + LINE_W / 2, y2)
    canvas.cuts("via1", dio_x - LINE_W / 2, gate_line.bottom, dio_x + LINE_W / 2, gate_line.top,
                margin=(0.085, 0.055))

    # en from the left end of the switch's gate line to the left edge
    line = shift_switch * switch["lines"][0]
    canvas.cuts("via1", line.left, line.bottom, line.left + 0.5, line.top, margin=(0.085, 0.055))
    canvas.rect("m2", switch_outer.left, line.bottom - 0.03, line.left + 0.5, line.top + 0.03)
    canvas.label("m2", "en", switch_outer.left, line.bottom - 0.03, switch_outer.left + 0.5, line.top + 0.03)

    # filter MIM over both devices, 1.2 um below the vvar bar
    bar = (guard.bottom, guard.bottom + BAR_H)
    cap_x = guard.right - 0.2 - CAP_SIDE
    cap_y = bar[0] - PLATE_GAP - 0.2 - CAP_SIDE
    cap = mim(canvas, cap_x, cap_y, CAP_SIDE, CAP_SIDE)
    plate, plate_top = cap["plate"], cap["top"]

    # vvar: joint down in m3 to a bar over the ring that leaves on the right, top plate up to it
    joint = joints["vvar"]
    canvas.cuts("via2", joint.left, joint.bottom, joint.right, joint.top, margin=0.085)
    canvas.rect("m3", joint.left, bar[0], joint.right, joint.top)
    canvas.rect("m3", joint.left, bar[0], guard.right, bar[1])
    x1, x2 = plate_top.right - 2.0, plate_top.right
    canvas.rect("m4", x1, plate_top.top - 0.5, x2, bar[1])
    canvas.cuts("via3", x1, bar[0], x2, bar[1])
    canvas.label("m3", "vvar", guard.right - 0.5, bar[0], guard.right, bar[1])

    # vss: bottom plate out past its left edge onto the switch ring
    # Magic forbids via2 under the capm (capm.8), so the cuts sit outside the plate.
    side = switch_outer.left
    y1, y2 = strip.bottom + 0.3, strip.bottom + 2.3
    assert plate.left - side >= 1.0
    canvas.cuts("via1", side, y1, side + 0.29, y2, margin=0.07)
    canvas.rect("m2", side, y1, strip.left - 0.3, y2)
    canvas.cuts("via2", side, y1, strip.left - 0.3, y2, margin=0.085)
    canvas.rect("m3", side, y1, plate.left + 0.1, y2)

    canvas.box("boundary", top.dbbox())
    return top
