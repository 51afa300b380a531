"""vco_bias_dac: the 43-unit res_high_po string with its code switches, header, logic and vbn filter."""

import klayout.db as db

from devices import Canvas, mim, mos_row, res_implants, ring

# unit resistor, res_high_po 2.85 x 1.0 with 2.08 um heads
UNIT_W = 2.85
UNIT_L = 1.0
UNIT_H = UNIT_L + 4.16
SLOT = 3.35
HEAD_SLOTS = 4            # 0.19 x 2.0 head contacts across the width
HEAD_PITCH = 0.71

# two rows of one orientation, a dummy at each end of each
LOWER_Y = 0.0
UPPER_Y = UNIT_H + 0.8
UPPER_UNITS = range(1, 19)        # u1 to u17, then f1
LOWER_UNITS = range(-6, 19)       # c0, c1, c2 from the left, then f12 down to f2
RING_GAP = 1.0

# strip under the rows: tap tracks, then the switches with their inverters beside them
TRACK_A = (-2.1, -1.7)            # s0 and s2
TRACK_B = (-2.7, -2.3)            # s1
SWITCH_Y = -3.84                  # mirrored rows, gate lines at the bottom
LOGIC_Y = -7.51
RAIL = (-10.8, -10.4)             # vdd, also the bottom edge
SWITCH_X = (-18.4, -9.4, 8.0)     # bit 0, 1, 2
EN_X = -24.0
INVERTER_OFFSET = 3.37            # switch origin to its inverter's nfet origin
PAIR = 2.6                        # nfet origin to pfet origin
VDD_X = (-25.3, -24.9)
HEADER = (-2.6, 7.7)              # rotated, gate line on the left
ENB_Y = (9.0, 9.5)
CAP = 15.8


def sub_row(layout, top, name, trans, *args, **kwargs):
    """mos_row in its own cell under trans; returns its boxes in the top cell."""
    cell = layout.create_cell(name)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    row = mos_row(Canvas(layout, cell), *args, **kwargs)
    return {"outer": trans * row["outer"], "columns": [trans * box for box in row["columns"]],
            "lines": {k: trans * box for k, box in row["lines"].items()},
            "strips": {k: trans * box for k, box in row["strips"].items()}}


def unit_cell(layout):
    """One res_high_po unit standing at the origin, heads with m1 over their whole area."""
    cell = layout.create_cell("dac_unit")
    canvas = Canvas(layout, cell)
    canvas.rect("poly", 0, 0, UNIT_W, UNIT_H)
    canvas.rect("polyres", 0, 2.08, UNIT_W, 2.08 + UNIT_L)
    first = (UNIT_W - (HEAD_SLOTS - 1) * HEAD_PITCH - 0.19) / 2
    for base in (0.0, UNIT_L + 2.0):
        for k in range(HEAD_SLOTS):
            x = first + k * HEAD_PITCH
            canvas.rect("licon", x, base + 0.08, x + 0.19, base + 2.08)
        canvas.rect("li", 0, base, UNIT_W, base + 2.16)
        canvas.cuts("mcon", 0, base + 0.03, UNIT_W, base + 2.13, margin=0.06)
        canvas.rect("m1", 0, base + 0.03, UNIT_W, base + 2.13)
    return cell


def head(slot, y, upper):
    """m1 box of a unit head, bottom or top."""
    base = y + (UNIT_L + 2.0 if upper else 0.0)
    return db.DBox(slot * SLOT, base + 0.03, slot * SLOT + UNIT_W, base + 2.13)


def joined(slot, y, upper):
    """m1 box over the heads of slot and slot + 1."""
    box = head(slot, y, upper)
    return db.DBox(box.left, box.bottom, box.right + SLOT, box.top)


def string_rows(layout, top, canvas):
    """Both rows with their dummies and series joins. Returns each row's slots, dummies included."""
    unit = unit_cell(layout)
    rows = {}
    for y, units in ((UPPER_Y, UPPER_UNITS), (LOWER_Y, LOWER_UNITS)):
        slots = [units[0] - 1] + list(units) + [units[-1] + 1]
        for slot in slots:
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(slot * SLOT, y)))
        # neighbours join at the top head, then the bottom, and so on along the row
        for k, slot in enumerate(units[:-1]):
            canvas.box("m1", joined(slot, y, k % 2 == 0))
        rows[y] = slots

    # implants over both rows and the gap between them as one shape
    lower = rows[LOWER_Y]
    upper = rows[UPPER_Y]
    res_implants(canvas, db.DBox(lower[0] * SLOT, LOWER_Y, lower[-1] * SLOT + UNIT_W, LOWER_Y + UNIT_H))
    res_implants(canvas, db.DBox(upper[0] * SLOT, LOWER_Y + UNIT_H, upper[-1] * SLOT + UNIT_W, UPPER_Y + UNIT_H))

    # f1 down to f2 at the right end
    slot = UPPER_UNITS[-1]
    canvas.rect("m1", slot * SLOT, LOWER_Y + UNIT_H - 1.0, slot * SLOT + UNIT_W, UPPER_Y + 1.0)
    return rows


def inverter(layout, top, name, x, inp, out):
    """nfet and pfet side by side, mirrored so the gate lines face the bottom edge."""
    rows = {}
    for kind, w, rail, shift in (("n", 0.5, "vss", 0.0), ("p", 1.0, "vdd", PAIR)):
        trans = db.DCplxTrans(1, 0, True, x + shift, LOGIC_Y)
        rows[kind] = sub_row(layout, top, f"{name}_{kind}", trans, kind, w, [rail, out], [(inp, 0)], rail,
                             dummies=False, line_ext=0.35)
    return rows


def inverter_wiring(canvas, rows, out_left):
    """Output over both drains from out_left, input joined and taken down to the bottom edge.

    Returns the output and input pin boxes in m2.
    """
    drains = [rows[kind]["columns"][1] for kind in ("n", "p")]
    out_y = (drains[0].top - 0.46, drains[0].top)
    for column in drains:
        canvas.cuts("via1", column.left, out_y[0], column.right, out_y[1], margin=0.055)
    output = canvas.rect("m2", out_left, out_y[0], drains[1].right, out_y[1])

    line_n, line_p = rows["n"]["lines"][0], rows["p"]["lines"][0]
    x1, x2 = line_n.right - 0.5, line_n.right
    canvas.cuts("via1", x1, line_n.bottom, x2, line_n.top, margin=0.055)
    canvas.cuts("via1", line_p.left, line_p.bottom, line_p.left + 0.5, line_p.top, margin=0.055)
    canvas.rect("m2", x1, line_p.bottom - 0.03, x2, line_n.top + 0.03)
    canvas.rect("m2", x1, line_p.bottom - 0.03, line_p.left + 0.5, line_p.top + 0.03)
    pin = canvas.rect("m2", x1, RAIL[0], x2, line_p.top + 0.03)

    # pfet ring down to the vdd rail
    ring = rows["p"]["outer"]
    canvas.rect("m1", ring.left, RAIL[1] - 0.05, ring.right, ring.bottom + 0.29)
    return output, pin


def riser(canvas, x, track, band):
    """m3 from a tap track down into the top of a switch band, via2 at both ends."""
    landing = (band.top - 0.6, band.top - 0.2)
    canvas.rect("m3", x, landing[0], x + 0.36, track[1])
    canvas.cuts("via2", x, track[0], x + 0.36, track[1], margin=(0.08, 0.1))
    canvas.cuts("via2", x, landing[0], x + 0.36, landing[1], margin=(0.08, 0.1))


def vco_bias_dac(layout):
    top = layout.create_cell("vco_bias_dac")
    canvas = Canvas(layout, top)
    rows = string_rows(layout, top, canvas)
    lower, upper = rows[LOWER_Y], rows[UPPER_Y]

    # substrate ring around both rows, every dummy and the string's vss end on it
    inner = db.DBox(lower[0] * SLOT - RING_GAP, LOWER_Y - RING_GAP,
                    lower[-1] * SLOT + UNIT_W + RING_GAP, UPPER_Y + UNIT_H + RING_GAP)
    ring_outer = ring(canvas, inner, "p")
    for y, slots in rows.items():
        for slot in (slots[0], slots[-1]):
            canvas.rect("m1", slot * SLOT, y + 0.03, slot * SLOT + UNIT_W, y + UNIT_H - 0.03)
    left, right = lower[0] * SLOT, lower[-1] * SLOT
    canvas.rect("m1", inner.left, LOWER_Y + 2.0, left, LOWER_Y + 3.0)
    canvas.rect("m1", right + UNIT_W, LOWER_Y + 2.0, inner.right, LOWER_Y + 3.0)
    canvas.rect("m1", right + UNIT_W, UPPER_Y + 2.0, inner.right, UPPER_Y + 3.0)
    x = upper[0] * SLOT
    canvas.rect("m1", x + 0.5, UPPER_Y + UNIT_H - 0.1, x + UNIT_W - 0.5, inner.top)
    x = LOWER_UNITS[0] * SLOT
    canvas.rect("m1", x + 0.6, inner.bottom, x + UNIT_W - 0.6, LOWER_Y + 0.5)

    # tap drops from the string's bottom heads to the tracks
    taps = {"s0": (LOWER_UNITS[1], TRACK_A), "s1": (LOWER_UNITS[5], TRACK_B), "s2": (LOWER_UNITS[13], TRACK_A)}
    drop_x = {}
    for net, (slot, track) in taps.items():
        box = joined(slot, LOWER_Y, False)
        x = box.center().x - 0.2
        drop_x[net] = x
        canvas.cuts("via1", x, box.bottom + 0.4, x + 0.4, box.top - 0.4)
        canvas.rect("m2", x, track[0], x + 0.4, box.top - 0.4)

    # code switches, each shorting its segment while the bit is low
    switches = []
    for bit, (x, nets, strips) in enumerate((
            (SWITCH_X[0], ["vss", "s0", "vss"], ("s0",)),
            (SWITCH_X[1], ["s0", "s1", "s0"], ("s1", "s0")),
            (SWITCH_X[2], ["s1", "s2", "s1"], ("s2", "s1")))):
        trans = db.DCplxTrans(1, 0, True, x, SWITCH_Y)
        switches.append(sub_row(layout, top, f"dac_switch{bit}", trans, "n", 5.0, nets,
                                [(f"bias{bit}b", 0)] * 2, "vss", strips=strips, dummies=False))

    # tracks and risers: s0 from bit 0 to bit 1, s1 from bit 1 to bit 2, s2 from bit 2 to its tap
    x0, x1, x2 = SWITCH_X
    bands = [switch["strips"] for switch in switches]
    riser(canvas, x0 + 0.3, TRACK_A, bands[0]["s0"])
    riser(canvas, x1 - 0.13, TRACK_B, bands[1]["s1"])
    riser(canvas, x1 + 0.73, TRACK_A, bands[1]["s0"])
    riser(canvas, x2 - 0.13, TRACK_A, bands[2]["s2"])
    riser(canvas, x2 + 0.73, TRACK_B, bands[2]["s1"])
    canvas.rect("m2", x0 + 0.3, TRACK_A[0], x1 + 1.09, TRACK_A[1])
    canvas.rect("m2", x1 - 0.13, TRACK_B[0], max(x2 + 1.09, drop_x["s1"] + 0.4), TRACK_B[1])
    canvas.rect("m2", x2 - 0.13, TRACK_A[0], drop_x["s2"] + 0.4, TRACK_A[1])

    # switch rings up to the string's ring
    for switch in switches:
        side = switch["outer"]
        canvas.rect("m1", side.left, ring_outer.bottom, side.left + 0.29, side.top - 0.1)

    # code inverters beside their switches, output round into the switch gate line
    pins = {}
    rail_right = 0.0
    for bit, x in enumerate(SWITCH_X):
        logic = inverter(layout, top, f"dac_inv{bit}", x + INVERTER_OFFSET, f"bias{bit}", f"bias{bit}b")
        gap = (x + 1.965, x + 2.365)
        output, pins[f"bias{bit}"] = inverter_wiring(canvas, logic, gap[0])
        line = switches[bit]["lines"][0]
        canvas.rect("m2", gap[0], line.bottom - 0.03, gap[1], output.top)
        canvas.rect("m2", x + 0.35, line.bottom - 0.03, gap[1], line.top + 0.03)
        canvas.cuts("via1", x + 0.35, line.bottom, x + 0.75, line.top, margin=0.055)
        ring_n = logic["n"]["outer"]
        switch_ring = switches[bit]["outer"]
        canvas.rect("m1", switch_ring.right - 0.29, ring_n.top - 0.29, ring_n.left + 0.29, ring_n.top)
        canvas.rect("psdm", switch_ring.right, ring_n.bottom - 0.125, ring_n.left, ring_n.top + 0.125)
        rail_right = max(rail_right, logic["p"]["outer"].right + 0.18)

    # enable inverter at the left end, enb up the left side in m3 to the header
    logic = inverter(layout, top, "dac_inv_en", EN_X, "en", "enb")
    output, pins["en"] = inverter_wiring(canvas, logic, EN_X + 0.3)
    ring_n = logic["n"]["outer"]
    canvas.rect("m1", ring_n.left, ring_n.top - 0.29, ring_n.left + 0.29, ring_outer.bottom + 0.29)
    enb_x = (EN_X + 0.3, EN_X + 0.7)
    canvas.rect("m3", enb_x[0], output.bottom, enb_x[1], ENB_Y[1])
    canvas.cuts("via2", enb_x[0], output.bottom, enb_x[1], output.top)
    canvas.cuts("via2", enb_x[0], ENB_Y[0], enb_x[1], ENB_Y[1])

    # header, rotated into the room left of the upper row, drains onto u1's bottom head
    trans = db.DCplxTrans(1, 90, False, *HEADER)
    header = sub_row(layout, top, "dac_header", trans, "p", 5.0, ["vdd", "top"] * 3 + ["vdd"],
                     [("enb", 0)] * 6, "vdd", strips=("top", "vdd"), dummies=False)
    u1 = head(UPPER_UNITS[0], UPPER_Y, False)
    drain = header["strips"]["top"]
    link = (u1.top - 0.5, u1.top - 0.05)
    canvas.rect("m2", drain.left, link[0], u1.right, link[1])
    canvas.cuts("via1", u1.left, link[0], u1.right, link[1])
    line = header["lines"][0]
    canvas.rect("m2", enb_x[0], ENB_Y[0], line.right, ENB_Y[1])
    canvas.cuts("via1", line.left, ENB_Y[0], line.right, ENB_Y[1], margin=0.055)

    # vdd rail along the bottom edge, up the left edge to the header
    canvas.rect("m1", VDD_X[0], RAIL[0], rail_right, RAIL[1])
    canvas.cuts("via1", VDD_X[0], RAIL[0], VDD_X[1], RAIL[1])
    header_ring = header["outer"]
    supply = header["strips"]["vdd"]
    canvas.rect("m2", VDD_X[0], RAIL[0], VDD_X[1], header_ring.bottom + 0.29)
    canvas.rect("m2", VDD_X[0], header_ring.bottom, supply.left + 0.2, header_ring.bottom + 0.29)

    # filter MIM right of the rows, top plate to the vbn tap in met4, bottom plate to the ring
    tap = joined(UPPER_UNITS[16], UPPER_Y, True)
    cap_x = ring_outer.right + 0.91
    cap = mim(canvas, cap_x, ring_outer.top - 0.2 - CAP, CAP, CAP)
    stack = (tap.right - 2.5, tap.bottom + 0.3, tap.right - 0.5, tap.top - 0.3)
    canvas.stack("m1", "m4", *stack)
    canvas.rect("m4", stack[0], stack[1], cap["top"].left + 1.0, stack[3])
    vbn = canvas.rect("m3", stack[0] + 0.5, stack[1], stack[2] - 0.5, ring_outer.top)
    plate = cap["plate"]
    tab = (ring_outer.right - 0.4, LOWER_Y + 1.0, plate.left + 0.1, UPPER_Y + 1.0)
    canvas.rect("m3", *tab)
    canvas.rect("m2", tab[0], tab[1], plate.left - 0.2, tab[3])
    canvas.cuts("via2", tab[0], tab[1], plate.left - 0.2, tab[3])
    canvas.cuts("via1", ring_outer.right - 0.29, tab[1], ring_outer.right, tab[3], margin=(0.07, 0.085))

    # ports
    canvas.label("m3", "vbn", vbn.left, vbn.top - 0.5, vbn.right, vbn.top)
    for name, pin in pins.items():
        canvas.label("m2", name, pin.left, RAIL[0], pin.right, RAIL[0] + 0.5)
    canvas.label("m2", "vdd", VDD_X[0], 0.0, VDD_X[1], 1.0)
    x = ring_outer.left + 4.0
    canvas.label("m1", "vss", x, ring_outer.top - 0.29, x + 1.0, ring_outer.top)

    canvas.box("boundary", top.dbbox())
    return top
