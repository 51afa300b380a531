"""vco_buffer: two common-source stages mirrored about the tank axis, bias mirror and enable on the axis."""

import klayout.db as db

from devices import (PITCH, SD, Canvas, gate_line_y, mim, moved, mos_row, place, res_high_po, res_implants,
                     res_serpentine)

# tank buses in line with the core's
TANK_X = 2.5
TANK_W = 2.0

# input dividers, y = 0 at the tank edge
CAP_Y = 2.2
SERIES = 3.9
SERIES_X = 0.8      # plates 1.2 um apart across the axis
SHUNT = 3.2
SHUNT_X = 5.6
TEE_Y = (6.8, 7.4)

# resistors, heads at the bottom
RES_Y = 7.6
RB_X = 0.75
RB_LEGS, RB_LEG, RB_PITCH = 6, 9.375, 0.75    # 6 x 9.375 + 5 x 0.75 = 60 um
REF_L = 6.5
LOAD_W, LOAD_L = 1.41, 2.6

# stage ring corner
STAGE_X = 5.5
STAGE_Y = 6.2
STAGE_W = 2.0
GATE_ROOM = 0.4

# a mos_row ring without dummies: left edge and bottom edge from the first column, and its width
RING_LEFT = SD / 2 + 0.45 + 0.29
RING_BOTTOM = 0.55 + 0.29
RING_SPAN = SD + 2 * (0.45 + 0.29)


def ring_top(w, lines=1, gate_room=GATE_ROOM):
    """Outer top of a mos_row ring with gate lines 0 to lines - 1, in row coordinates."""
    return gate_line_y(w, lines - 1) + 0.35 + gate_room + 0.29


def wide_res(canvas, x, y, length, width):
    """Vertical res_high_po of any kit width, 0.19 x 2.0 um contact slots 0.7 um apart in each head."""
    total = length + 4.16
    canvas.rect("poly", x, y, x + width, y + total)
    canvas.rect("polyres", x, y + 2.08, x + width, y + 2.08 + length)
    res_implants(canvas, db.DBox(x, y, x + width, y + total))
    slots = max(1, int((width - 0.16 + 0.51) / 0.7 + 1e-6))
    heads = []
    for base in (y, y + length + 2.0):
        for k in range(slots):
            xc = x + width / 2 + (k - (slots - 1) / 2) * 0.7
            canvas.rect("licon", xc - 0.095, base + 0.08, xc + 0.095, base + 2.08)
        canvas.rect("li", x, base, x + width, base + 2.16)
        canvas.cuts("mcon", x, base + 0.03, x + width, base + 2.135, margin=(0.09, 0.06))
        heads.append(canvas.rect("m1", x, base + 0.03, x + width, base + 2.135))
    return heads


def half(layout):
    """The tankn side: its input divider, R_b, stage and load. The tankp side is this mirrored."""
    cell = layout.create_cell("buffer_half")
    canvas = Canvas(layout, cell)
    info = {}

    # series and shunt MIM on one met3 plate, which is the gate
    series = mim(canvas, SERIES_X, CAP_Y, SERIES, SERIES)
    shunt = mim(canvas, SHUNT_X, CAP_Y, SHUNT, SHUNT)
    plate = series["plate"]
    canvas.rect("m3", plate.left, plate.bottom, shunt["plate"].right, plate.top)
    canvas.rect("m3", plate.left, plate.bottom, plate.right, TEE_Y[1])
    canvas.cuts("via2", plate.left, TEE_Y[0], plate.right, TEE_Y[1], margin=0.1)

    # tank stub, via4 only below the capm
    x1, x2 = TANK_X - TANK_W / 2, TANK_X + TANK_W / 2
    canvas.rect("m4", x1, 0, x2, series["top"].bottom + 0.5)
    canvas.rect("m5", x1, 0, x2, 2.0)
    canvas.cuts("via4", x1, 0, x2, 2.0)
    info["tank"] = db.DBox(x1, 0, x2, 2.0)

    # stage, mirrored so its gate line faces the tee
    base = STAGE_Y + ring_top(STAGE_W)
    trans = db.DCplxTrans(1, 0, True, STAGE_X + RING_LEFT, base)
    row = mos_row(place(layout, cell, "buffer_stage", trans), "n", STAGE_W, ["vss", "out", "vss"],
                  [("gate", 0), ("gate", 0)], "vss", gate_room=GATE_ROOM)
    outer = moved(trans, row["outer"])
    line = moved(trans, row["lines"][0])
    drain = moved(trans, row["columns"][2])

    # tee: plate to the gate line
    info["tee"] = canvas.rect("m2", plate.left, TEE_Y[0], line.left + 0.6, TEE_Y[1])
    canvas.cuts("via1", line.left + 0.1, line.bottom, line.left + 0.6, line.top, margin=0.055)

    # R_b folded, heads down, gate head on the tee
    rb = layout.create_cell("buffer_rb")
    heads, box = res_serpentine(Canvas(layout, rb), RB_X, 0, RB_LEGS, RB_LEG, RB_PITCH)
    rb_trans = db.DCplxTrans(1, 0, True, 0, RES_Y + RB_LEG + 2.08)
    cell.insert(db.DCellInstArray(rb.cell_index(), rb_trans))
    gate_head = moved(rb_trans, heads[1])
    info["bias_head"] = moved(rb_trans, heads[0])
    info["rb_box"] = moved(rb_trans, box)
    canvas.rect("m2", gate_head.left - 0.05, TEE_Y[0], gate_head.right + 0.05, gate_head.bottom + 0.6)
    canvas.cuts("via1", gate_head.left, gate_head.bottom, gate_head.right, gate_head.bottom + 0.6,
                margin=0.055)

    # load above the stage, drain up to its bottom head
    xc = drain.center().x
    bottom, upper = wide_res(canvas, xc - LOAD_W / 2, outer.top + 0.7, LOAD_L, LOAD_W)
    canvas.cuts("via1", drain.left, drain.bottom + 0.3, drain.right, drain.top, margin=(0.055, 0.085))
    canvas.rect("m2", xc - 0.2, drain.bottom + 0.3, xc + 0.2, bottom.bottom + 1.2)
    canvas.cuts("via1", xc - 0.2, bottom.bottom + 0.3, xc + 0.2, bottom.bottom + 1.2, margin=(0.085, 0.055))
    canvas.stack("m2", "m3", xc - 0.25, bottom.bottom + 0.3, xc + 0.25, bottom.bottom + 1.2)
    info["out"] = db.DBox(xc - 0.25, bottom.bottom + 0.3, xc + 0.25, bottom.bottom + 1.2)
    info["vdd_head"] = upper

    # Shunt top plate to the outer side of the stage ring. The met3 pad of the stack keeps
    # 1.2 um from the gate plate (capm.2b_a).
    side = db.DBox(outer.right - 0.29, outer.bottom, outer.right, outer.top)
    top_plate = shunt["top"]
    pad = db.DBox(side.left, plate.top + 1.3, side.right + 0.3, plate.top + 2.2)
    canvas.rect("m4", top_plate.right - 0.5, top_plate.top - 0.5, pad.right, pad.top)
    canvas.stack("m1", "m4", pad.left, pad.bottom, pad.right, pad.top)
    info["vss"] = pad
    info["outer"] = outer
    return cell, info


def logic(layout, top, canvas, y):
    """Bias and enable rows centred on the axis, ring bottoms at y."""
    specs = (
        ("diode", "n", 1.0, ["vss", "bias"], [("bias", 0)], "vss"),
        ("switch", "n", 0.5, ["bias", "vss", "enb"], [("enb", 0), ("en", 1)], "vss"),
        ("inv_p", "p", 1.0, ["enb", "vdd"], [("en", 0)], "vdd"),
        ("head", "p", 2.0, ["vdd", "head"], [("enb", 0)], "vdd"),
    )
    gaps = (0.3, 0.31, 0.3)
    widths = [RING_SPAN + PITCH * (len(nets) - 1) for _, _, _, nets, _, _ in specs]
    x = -(sum(widths) + sum(gaps)) / 2
    rows = {}
    for k, (name, kind, w, nets, gates, rail) in enumerate(specs):
        trans = db.DCplxTrans(1, 0, False, x + RING_LEFT, y + RING_BOTTOM)
        row = mos_row(place(layout, top, "buffer_" + name, trans), kind, w, nets, gates, rail, dummies=False)
        rows[name] = {"outer": moved(trans, row["outer"]),
                      "columns": [moved(trans, box) for box in row["columns"]],
                      "lines": {line: moved(trans, box) for line, box in row["lines"].items()}}
        x += widths[k] + (gaps[k] if k < len(gaps) else 0)

    # implant and well between neighbouring rings of one kind
    for left, right, layer in (("diode", "switch", "psdm"), ("inv_p", "head", "nsdm")):
        a, b = rows[left]["outer"], rows[right]["outer"]
        canvas.rect(layer, a.right, y - 0.125, b.left, min(a.top, b.top) + 0.125)
        canvas.rect("m1", a.right - 0.29, y, b.left + 0.29, y + 0.29)
    a, b = rows["inv_p"]["outer"], rows["head"]["outer"]
    canvas.rect("nwell", a.right, y - 0.18, b.left, min(a.top, b.top) + 0.18)
    return rows


def vco_buffer(layout):
    top = layout.create_cell("vco_buffer")
    canvas = Canvas(layout, top)
    cell, info = half(layout)
    mirror = db.DCplxTrans(1, 180, True, 0, 0)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans()))
    top.insert(db.DCellInstArray(cell.cell_index(), mirror))
    sides = (("n", db.DCplxTrans()), ("p", mirror))

    # reference resistor on the axis between the two R_b, one implant over all three
    _, ref_top = res_high_po(canvas, -0.175, RES_Y, REF_L)
    res_box = info["rb_box"] + moved(mirror, info["rb_box"])
    res_implants(canvas, res_box)

    # bias and enable rows above the resistors
    y = res_box.top + 0.8
    rows = logic(layout, top, canvas, y)
    diode, switch, inv_p, head = (rows[name] for name in ("diode", "switch", "inv_p", "head"))

    # bias: the three bottom heads joined in met1, riser on met3 to the diode and the switch
    heads = [info["bias_head"], moved(mirror, info["bias_head"])]
    bar = (RES_Y + 1.2, RES_Y + 1.7)
    canvas.rect("m1", heads[1].left, bar[0], heads[0].right, bar[1])
    riser = (-1.0, -0.6)
    canvas.stack("m1", "m3", riser[0], bar[0], riser[1], bar[1])
    pad = (y + 0.85, y + 1.35)
    canvas.rect("m3", riser[0], bar[0], riser[1], pad[1])
    drains = [diode["columns"][1], switch["columns"][0]]
    canvas.rect("m3", drains[0].center().x - 0.2, pad[0], riser[1], pad[1])
    for column in drains:
        xc = column.center().x
        canvas.stack("m1", "m3", xc - 0.2, pad[0], xc + 0.2, pad[1])
    line = diode["lines"][0]
    column = diode["columns"][1]
    canvas.rect("m1", column.left, column.top - 0.05, column.right, line.bottom + 0.05)

    # head: top of the reference resistor to the head pfet drain
    column = head["columns"][1]
    xc = column.center().x
    head_pad = (y + 1.2, y + 1.8)
    canvas.stack("m1", "m3", -0.2, ref_top.top - 0.9, 0.2, ref_top.top - 0.05)
    canvas.rect("m3", -0.2, ref_top.top - 0.9, 0.2, y - 0.2)
    canvas.rect("m3", -0.2, y - 0.6, xc + 0.2, y - 0.2)
    canvas.rect("m3", xc - 0.2, y - 0.6, xc + 0.2, head_pad[1])
    canvas.stack("m1", "m3", xc - 0.2, head_pad[0], xc + 0.2, head_pad[1])

    # enb: inverter drains, switch gate line 0, head gate line
    enb_y = (y + 0.9, y + 1.2)
    left, right = switch["columns"][2], inv_p["columns"][0]
    gate = head["lines"][0]
    switch_line = switch["lines"][0]
    down = (switch_line.right - 0.33, switch_line.right)
    up = (gate.left, gate.left + 0.35)
    canvas.rect("m2", down[0], enb_y[0], up[1], enb_y[1])
    for column in (left, right):
        canvas.cuts("via1", column.left, enb_y[0], column.right, enb_y[1], margin=(0.055, 0.075))
    canvas.rect("m2", down[0], enb_y[0], down[1], switch_line.top + 0.03)
    canvas.cuts("via1", down[0], switch_line.bottom, down[1], switch_line.top, margin=(0.085, 0.055))
    canvas.rect("m2", up[0], enb_y[0], up[1], gate.top + 0.03)
    canvas.cuts("via1", up[0], gate.bottom, up[1], gate.top, margin=(0.085, 0.055))

    # en: both inverter gate lines to a met2 bar and up to the top edge
    lines = [switch["lines"][1], inv_p["lines"][0]]
    en_y = (lines[0].bottom - 0.05, lines[0].top + 0.05)
    xs = [(lines[0].right - 0.4, lines[0].right), (lines[1].left, lines[1].left + 0.4)]
    canvas.rect("m2", xs[0][0], en_y[0], xs[1][1], en_y[1])
    for (x1, x2), line in zip(xs, lines):
        canvas.cuts("via1", x1, line.bottom, x2, line.top, margin=(0.085, 0.055))

    # rails: vss along the ring bottoms in met2, vdd along the top in met1
    edge = info["outer"].right + 0.4
    vss_y = (y, y + 0.29)
    canvas.rect("m2", -edge, vss_y[0], edge, vss_y[1])
    for name in ("diode", "switch"):
        ring_box = rows[name]["outer"]
        canvas.cuts("via1", ring_box.left + 0.3, vss_y[0], ring_box.right - 0.3, vss_y[1], margin=0.07)
    vdd_y = (head["outer"].top - 0.29, head["outer"].top + 0.21)
    canvas.rect("m1", -edge, vdd_y[0], edge, vdd_y[1])
    ring_box = inv_p["outer"]
    canvas.rect("m1", ring_box.left, ring_box.top - 0.29, ring_box.right, vdd_y[1])
    top_edge = vdd_y[1]
    canvas.rect("m2", xs[0][0], en_y[0], xs[0][1], top_edge)

    # each side: vss riser, load to vdd, output up to the top edge, tank port
    for side, trans in sides:
        riser_box = moved(trans, info["vss"])
        canvas.rect("m2", riser_box.left, riser_box.bottom, riser_box.right, vss_y[1])
        load = moved(trans, info["vdd_head"])
        canvas.rect("m1", load.left, load.top - 0.5, load.right, vdd_y[1])
        out = moved(trans, info["out"])
        canvas.rect("m3", out.left, out.bottom, out.right, top_edge)
        net = "outp" if side == "n" else "outn"
        canvas.label("m3", net, out.left, top_edge - 0.5, out.right, top_edge)
        tank = moved(trans, info["tank"])
        canvas.label("m5", "tank" + side, tank.left, tank.bottom, tank.right, tank.top)
        tee = moved(trans, info["tee"])
        canvas.label("m2", "gate" + side, tee.left, tee.bottom, tee.right, tee.top)

    canvas.label("m2", "en", xs[0][0], top_edge - 0.5, xs[0][1], top_edge)
    canvas.label("m1", "vdd", edge - 1.0, vdd_y[0], edge, vdd_y[1])
    canvas.label("m2", "vss", edge - 1.0, vss_y[0], edge, vss_y[1])

    canvas.box("boundary", top.dbbox())
    return top
