"""Draws the VCO's hand-laid cells into build/gds/<cell>.gds; --png writes a picture of one."""

import argparse
import os
import struct
import sys
import zlib

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (PITCH, TEXT, Canvas, gate_line_y, mim, mos_row, moved, place, res_high_po,  # noqa: E402
                     res_implants, res_serpentine, ring, snap)
from bias_dac import vco_bias_dac  # noqa: E402
from buffer import vco_buffer  # noqa: E402
from macro import gotailless_vco  # noqa: E402
from vref import vco_vref  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUS_X = 2.5          # tank bus centres at -BUS_X (tankp) and +BUS_X (tankn)
BUS_W = 2.0
CAP_GAP = 1.2        # capm edge to the axis
STACK_H = 0.55       # via2/via3 pad beyond the gate lines


def common_centroid(units, a, b, rail):
    """ABBA units of two fingers around a drain; returns diffusion nets and (gate, line) fingers."""
    nets, gates = [rail], []
    for k in range(units):
        gate, drain, line = (a if k % 4 in (0, 3) else b)
        nets += [drain, rail]
        gates += [(gate, line), (gate, line)]
    return nets, gates


def vco_core(layout):
    top = layout.create_cell("vco_core")
    canvas = Canvas(layout, top)

    # nfet pair, gate lines on top facing the coupling caps
    nets, gates = common_centroid(8, ("gatep", "tankp", 0), ("gaten", "tankn", 1), "vss")
    n_shift = -(len(nets) + 1) * PITCH / 2
    n_trans = db.DCplxTrans(1, 0, False, n_shift, 0)
    ncell = place(layout, top, "core_nfet", n_trans)
    nrow = mos_row(ncell, "n", 2.0, nets, gates, "vss", strips=("tankn", "vss", "tankp"), gate_room=0.4)
    n_outer = moved(n_trans, nrow["outer"])

    # coupling caps, bottom plates towards the nfet gate lines
    cap_y = n_outer.top + 2.4
    caps = {}
    for side, net in ((-1, "gaten"), (1, "gatep")):
        x = CAP_GAP if side > 0 else -CAP_GAP - 10.0
        caps[net] = mim(canvas, x, cap_y, 10.0, 10.0, bottom_extension=1.0)

    # pfet pair, mirrored so its gate lines face the caps
    nets, gates = common_centroid(16, ("tankn", "tankp", 0), ("tankp", "tankn", 1), "vdd")
    w_p = 3.0
    p_shift = -(len(nets) + 1) * PITCH / 2
    line_top = gate_line_y(w_p, 1) + 0.35
    p_base = caps["gatep"]["plate"].top + 1.6 + line_top + STACK_H + 0.2
    p_trans = db.DCplxTrans(1, 0, True, p_shift, p_base)
    pcell = place(layout, top, "core_pfet", p_trans)
    prow = mos_row(pcell, "p", w_p, nets, gates, "vdd", strips=("tankn", "vdd", "tankp"),
                   gate_room=STACK_H + 0.35)
    p_outer = moved(p_trans, prow["outer"])

    # tank buses, met4 and met5 from the nfet ring to the pfet ring
    bus = {}
    bus_bottom, bus_top = n_outer.bottom + 0.3, p_outer.top - 0.3
    for net, xc in (("tankp", -BUS_X), ("tankn", BUS_X)):
        bus[net] = (xc - BUS_W / 2, xc + BUS_W / 2)
        canvas.rect("m4", xc - BUS_W / 2, bus_bottom, xc + BUS_W / 2, bus_top)
        canvas.rect("m5", xc - BUS_W / 2, bus_bottom, xc + BUS_W / 2, bus_top)
        # no via4 over the caps: Magic does not stack on a MIM contact
        y = bus_bottom + 0.2
        while y + 1.42 < bus_top - 0.2:
            if y + 1.42 < cap_y - 0.5 or y > cap_y + 10.5:
                canvas.cuts("via4", xc - BUS_W / 2, y, xc + BUS_W / 2, y + 1.42)
            y += 1.8
        canvas.label("m5", net, xc - BUS_W / 2, bus_top - 1.6, xc + BUS_W / 2, bus_top)

    # drains up to the buses
    for row, trans in ((nrow, n_trans), (prow, p_trans)):
        for net in ("tankp", "tankn"):
            strip = moved(trans, row["strips"][net])
            x1, x2 = bus[net]
            canvas.stack("m2", "m4", x1 + 0.2, strip.bottom, x2 - 0.2, strip.top)

    # pfet gates up to the buses: via1 on the line, m2 out to a via2/via3 pad
    for line, net in ((0, "tankn"), (1, "tankp")):
        x1, x2 = bus[net]
        line_box = moved(p_trans, prow["lines"][line])
        pad_far = moved(p_trans, db.DBox(0, line_top + 0.05, 1, line_top + 0.05 + STACK_H))
        canvas.cuts("via1", x1 + 0.2, line_box.bottom, x2 - 0.2, line_box.top, margin=0.055)
        canvas.rect("m2", x1 + 0.2, pad_far.bottom, x2 - 0.2, line_box.top + 0.03)
        canvas.stack("m2", "m4", x1 + 0.2, pad_far.bottom, x2 - 0.2, pad_far.top)

    # nfet gates: cap bottom plate down through via2 to an m2 tee, on to the gate line
    tee = {}
    for net, line, side in (("gatep", 0, 1), ("gaten", 1, -1)):
        plate = caps[net]["plate"]
        y1, y2 = plate.bottom, plate.bottom + 0.9
        canvas.cuts("via2", plate.left, y1, plate.right, y2, margin=0.1)
        tee[net] = canvas.rect("m2", plate.left, y1, plate.right, y2)
        line_box = moved(n_trans, nrow["lines"][line])
        x = side * (CAP_GAP + 0.1)
        xa, xb = sorted((x, x + side * 0.5))
        canvas.rect("m2", xa, line_box.bottom - 0.03, xb, y2)
        canvas.cuts("via1", xa, line_box.bottom, xb, line_box.top, margin=0.055)
        canvas.label("m1", net, xa, line_box.bottom, xb, line_box.top)

    # bias resistors beside the caps, bottom heads on the tees, top heads on vbn
    heads = {}
    for net, side in (("gatep", 1), ("gaten", -1)):
        plate = caps[net]["plate"]
        x = plate.right + 1.2 if side > 0 else plate.left - 1.2 - 0.35
        y = tee[net].bottom - 0.5
        bottom, upper = res_high_po(canvas, x, y, 10.5)
        heads[net] = upper
        vbn_y = (upper.bottom + 0.1, upper.bottom + 0.5)
        canvas.cuts("via1", bottom.left, tee[net].bottom, bottom.right, tee[net].top, margin=0.055)
        if side > 0:
            canvas.rect("m2", tee[net].right, tee[net].bottom, bottom.right + 0.1, tee[net].top)
        else:
            canvas.rect("m2", bottom.left - 0.1, tee[net].bottom, tee[net].left, tee[net].top)
        canvas.cuts("via1", upper.left, vbn_y[0], upper.right, vbn_y[1], margin=0.055)
    vbn = canvas.rect("m2", heads["gaten"].left - 0.1, vbn_y[0], heads["gatep"].right + 0.1, vbn_y[1])

    # enable: inverter and vbn pull-down left of the pfet ring
    logic_base = heads["gaten"].top + 1.0
    pd_trans = db.DCplxTrans(1, 0, False, heads["gaten"].left - 8.0, logic_base)
    pd = mos_row(place(layout, top, "core_pulldown", pd_trans), "n", 2.0, ["vbn", "vss"],
                 [("enb", 0)], "vss", dummies=False, line_ext=0.35)
    pd_outer = moved(pd_trans, pd["outer"])
    mn_trans = db.DCplxTrans(1, 0, False, pd_outer.right + 0.3 + 0.905, logic_base)
    mn = mos_row(place(layout, top, "core_inv_n", mn_trans), "n", 0.5, ["vss", "enb"],
                 [("en", 0)], "vss", dummies=False, line_ext=0.35, gate_room=STACK_H + 0.35)
    mn_outer = moved(mn_trans, mn["outer"])
    canvas.rect("psdm", pd_outer.right, max(pd_outer.bottom, mn_outer.bottom) - 0.125,
                mn_outer.left, min(pd_outer.top, mn_outer.top) + 0.125)
    mp_trans = db.DCplxTrans(1, 0, False, mn_outer.right + 0.13 + 0.18 + 0.905, logic_base)
    mp = mos_row(place(layout, top, "core_inv_p", mp_trans), "p", 1.0, ["vdd", "enb"],
                 [("en", 0)], "vdd", dummies=False, line_ext=0.35, gate_room=STACK_H + 0.35)
    mp_outer = moved(mp_trans, mp["outer"])

    # enb: inverter drains along m2 to the pull-down gate line
    drains = [moved(mn_trans, mn["columns"][1]), moved(mp_trans, mp["columns"][1])]
    enb_y = (logic_base + 0.0, logic_base + 0.5)
    for column in drains:
        canvas.cuts("via1", column.left, column.bottom, column.right, column.top, margin=0.055)
    pd_gate = moved(pd_trans, pd["lines"][0])
    pd_source = moved(pd_trans, pd["columns"][1])
    enb_x = pd_source.left
    canvas.rect("m2", enb_x, enb_y[0], drains[1].right, enb_y[1])
    for column in drains:
        canvas.rect("m2", column.left, column.bottom, column.right, max(column.top, enb_y[1]))
    canvas.rect("m2", enb_x, enb_y[0], enb_x + 0.32, pd_gate.top)
    canvas.cuts("via1", enb_x, pd_gate.bottom, enb_x + 0.32, pd_gate.top, margin=0.055)

    # en: both inverter gate lines up to a met3 bar that leaves on the left
    en_y = max(moved(mn_trans, mn["lines"][0]).top, moved(mp_trans, mp["lines"][0]).top) + 0.3
    en_bar = (en_y, en_y + 0.5)
    for row, trans in ((mn, mn_trans), (mp, mp_trans)):
        line_box = moved(trans, row["lines"][0])
        x1, x2 = line_box.left, line_box.left + 0.5
        canvas.cuts("via1", x1, line_box.bottom, x2, line_box.top, margin=0.055)
        canvas.rect("m2", x1, line_box.bottom - 0.03, x2, en_bar[1])
        canvas.stack("m2", "m3", x1, en_bar[0], x2, en_bar[1])
    left_edge = pd_outer.left - 0.5
    canvas.rect("m3", left_edge, en_bar[0], moved(mp_trans, mp["lines"][0]).right, en_bar[1])
    canvas.label("m3", "en", left_edge, en_bar[0], left_edge + 0.5, en_bar[1])

    # vbn: pull-down drain down onto the left resistor head
    pd_drain = moved(pd_trans, pd["columns"][0])
    canvas.cuts("via1", pd_drain.left, pd_drain.bottom, pd_drain.right, pd_drain.top, margin=0.055)
    head = heads["gaten"]
    canvas.rect("m2", pd_drain.left, head.top - 0.5, pd_drain.right, pd_drain.top)
    canvas.rect("m2", pd_drain.left, head.top - 0.5, head.right + 0.1, head.top - 0.03)
    canvas.cuts("via1", head.left, head.top - 0.5, head.right, head.top - 0.03, margin=0.055)
    canvas.label("m2", "vbn", vbn.left, vbn.bottom, vbn.left + 0.5, vbn.top)

    # supplies: vss trunk from the nfet ring to the pull-down rings, vdd ring to ring
    trunk_x = pd_outer.left
    canvas.rect("m1", trunk_x, n_outer.bottom, trunk_x + 0.5, pd_outer.bottom + 0.29)
    canvas.rect("m1", trunk_x, n_outer.bottom, n_outer.left + 0.29, n_outer.bottom + 0.29)
    canvas.rect("m1", pd_outer.right - 0.29, pd_outer.bottom, mn_outer.left + 0.29, pd_outer.bottom + 0.29)
    canvas.rect("m1", mp_outer.right - 0.29, p_outer.top - 0.29, p_outer.left + 0.29, p_outer.top)
    canvas.rect("m1", mp_outer.right - 0.29, mp_outer.bottom, mp_outer.right, p_outer.top)
    canvas.label("m1", "vdd", p_outer.right - 0.29, p_outer.center().y - 0.5, p_outer.right, p_outer.center().y + 0.5)
    canvas.label("m1", "vss", n_outer.right - 0.29, n_outer.center().y - 0.5, n_outer.right, n_outer.center().y + 0.5)

    box = top.dbbox()
    canvas.box("boundary", box)
    return top


# bank floorplan, y = 0 at the bottom of the switch diffusion
UNIT_PITCH = 17.5
UNIT_CAP = 7.15
UNIT_CAP_GAP = 0.8       # capm edge to the axis
UNIT_CAP_Y = 10.2
STRAP_W = 0.5
TRACK_Y = (6.7, 7.5, 8.3)
TRACK_H = 0.4
SPINE_TOP = 8.8
BANK_BUS_Y = {"tankp": 18.4, "tankn": 23.0}
BANK_BUS_H = 1.6
CROSS_W = 0.8
RISER_W = 2.0
PD_Y = -3.45
LOGIC_Y = -7.85
VDD_RAIL = (-4.95, -4.55)
VREF_RAIL = (LOGIC_Y, LOGIC_Y + 0.32)
VSS_RAIL = (LOGIC_Y - 0.84, LOGIC_Y - 0.55)
LEGS, LEG, LEG_PITCH = 10, 7.225, 0.75    # 10 x 7.225 + 9 x 0.75 = 79 um
RES_Y = -18.905
BIAS_DROP = (0.65, 1.15)
BAND_OF_UNIT = (0, 1, 1, 2, 2, 2, 2)
LINE_VIA = (0.085, 0.055)
SWITCH_W = 5.0
STRIPS = {"a": (0.0, 0.4), "b": (SWITCH_W - 0.4, SWITCH_W)}   # via1 on a gate line, clear of its ends


def via_column(canvas, column, y1, y2):
    canvas.cuts("via1", column.left, y1, column.right, y2, margin=(0.055, 0.085))


def bank_unit(layout):
    unit = layout.create_cell("vco_bank_unit")
    canvas = Canvas(layout, unit)
    half = UNIT_PITCH / 2
    plate_outer = UNIT_CAP_GAP + UNIT_CAP + 0.2
    strap = {"a": (-plate_outer, -plate_outer + STRAP_W), "b": (plate_outer - STRAP_W, plate_outer)}

    # switch halves side by side on one ring edge, a and b swapped between them
    rows = {}
    for name, nets, shift in (("a", ["b", "a", "b", "a", "b"], -2.68), ("b", ["a", "b", "a", "b", "a"], 0.76)):
        trans = db.DCplxTrans(1, 0, False, shift, 0)
        row = mos_row(place(layout, unit, "bank_switch_" + name, trans), "n", SWITCH_W, nets,
                      [("bit", 0)] * 4, "vss", dummies=False)
        rows[name] = (row, trans)
    switch_outer = moved(rows["a"][1], rows["a"][0]["outer"]) + moved(rows["b"][1], rows["b"][0]["outer"])

    # Thin strips on the diffusion edges, a below and b above, keep a and b apart. Full-height
    # bands over every column put 9 fF between them in each unit, which is the off capacitance.
    columns = [(net, moved(trans, column)) for row, trans in rows.values()
               for net, column in zip(row["nets"], row["columns"])]
    for net, (y1, y2) in STRIPS.items():
        ends = [column for other, column in columns if other == net]
        x1, x2 = strap[net]
        canvas.rect("m2", min(x1, ends[0].left), y1, max(x2, ends[-1].right), y2)
        canvas.cuts("via2", x1, y1, x2, y2)
        for column in ends:
            via_column(canvas, column, y1, y2)

    # gate lines joined over the shared ring edge, then up the bit spine
    line_a = moved(rows["a"][1], rows["a"][0]["lines"][0])
    line_b = moved(rows["b"][1], rows["b"][0]["lines"][0])
    canvas.cuts("via1", line_a.right - 0.5, line_a.bottom, line_a.right, line_a.top, margin=LINE_VIA)
    canvas.cuts("via1", line_b.left, line_b.bottom, line_b.left + 0.5, line_b.top, margin=LINE_VIA)
    canvas.rect("m2", line_a.right - 0.5, line_a.bottom - 0.03, line_b.left + 0.5, line_a.top + 0.03)
    canvas.cuts("via2", -0.25, line_a.bottom - 0.03, 0.25, line_a.top + 0.03, margin=0.06)

    # coupling MIMs above, tank risers to both buses so the two sides match
    caps = {}
    for net, x in (("a", -UNIT_CAP_GAP - UNIT_CAP), ("b", UNIT_CAP_GAP)):
        caps[net] = mim(canvas, x, UNIT_CAP_Y, UNIT_CAP, UNIT_CAP)
    riser_top = max(BANK_BUS_Y.values()) + BANK_BUS_H
    riser_bottom = min(BANK_BUS_Y.values()) - 0.4
    for tank, net, side in (("tankp", "a", -1), ("tankn", "b", 1)):
        xc = side * (UNIT_CAP_GAP + UNIT_CAP / 2)
        y = BANK_BUS_Y[tank]
        # narrow under the other bus, and on to the far edge on both sides to keep them equal
        canvas.rect("m4", xc - RISER_W / 2, caps[net]["top"].top - 0.5, xc + RISER_W / 2, riser_bottom)
        canvas.rect("m4", xc - CROSS_W / 2, riser_bottom, xc + CROSS_W / 2, riser_top)
        canvas.rect("m4", xc - RISER_W / 2, y, xc + RISER_W / 2, y + BANK_BUS_H)
        canvas.cuts("via4", xc - RISER_W / 2, y, xc + RISER_W / 2, y + BANK_BUS_H)

    # on-state pull-downs, centred under the switch
    pd_trans = db.DCplxTrans(1, 0, False, -PITCH, PD_Y)
    pd = mos_row(place(layout, unit, "bank_pulldown", pd_trans), "n", 1.0, ["a", "vss", "b"],
                 [("bit", 0), ("bit", 0)], "vss", dummies=False)
    pd_outer = moved(pd_trans, pd["outer"])
    link_y = (PD_Y + 0.3, PD_Y + 0.7)
    for index, net in ((0, "a"), (2, "b")):
        column = moved(pd_trans, pd["columns"][index])
        via_column(canvas, column, *link_y)
        x1, x2 = strap[net]
        canvas.rect("m2", min(x1, column.left), link_y[0], max(x2, column.right), link_y[1])
        canvas.cuts("via2", x1, link_y[0], x2, link_y[1])
    pd_line = moved(pd_trans, pd["lines"][0])
    canvas.cuts("via1", -0.25, pd_line.bottom, 0.25, pd_line.top, margin=0.055)
    canvas.rect("m2", -0.25, pd_line.bottom - 0.03, 0.25, pd_line.top + 0.03)
    canvas.cuts("via2", -0.25, pd_line.bottom - 0.03, 0.25, pd_line.top + 0.03, margin=0.06)
    for x in (pd_outer.left, pd_outer.right - 0.29):
        canvas.rect("m1", x, pd_outer.top - 0.29, x + 0.29, switch_outer.bottom + 0.29)
    canvas.rect("psdm", pd_outer.left - 0.125, pd_outer.top, pd_outer.right + 0.125, switch_outer.bottom)

    # bit inverter and bias select
    logic = {}
    for name, kind, w, nets, gates, rail, x, lift in (
            ("inv_p", "p", 1.0, ["vdd", "bitb"], [("bit", 0)], "vdd", -3.5, 0.0),
            ("sel_p", "p", 1.0, ["bias", "vref"], [("bit", 0)], "vdd", -1.5, 0.0),
            ("sel_n", "n", 1.0, ["vref", "bias"], [("bitb", 1)], "vss", 1.1, 0.0),
            ("inv_n", "n", 0.5, ["bitb", "vss"], [("bit", 0)], "vss", 4.17, 0.5)):
        trans = db.DCplxTrans(1, 0, False, x, LOGIC_Y + lift)
        row = mos_row(place(layout, unit, "bank_" + name, trans), kind, w, nets, gates, rail, dummies=False)
        logic[name] = {key: (moved(trans, row[key]) if key == "outer" else
                             [moved(trans, box) for box in row[key]] if key == "columns" else
                             {k: moved(trans, box) for k, box in row[key].items()})
                       for key in ("outer", "columns", "lines")}

    # rails across the unit, so units in a row join by abutment
    canvas.rect("m2", -half, VREF_RAIL[0], half, VREF_RAIL[1])
    canvas.rect("m2", -half, VSS_RAIL[0], half, VSS_RAIL[1])
    canvas.rect("m2", -half, VDD_RAIL[0], half, VDD_RAIL[1])
    via_column(canvas, logic["sel_p"]["columns"][1], *VREF_RAIL)
    via_column(canvas, logic["sel_n"]["columns"][0], *VREF_RAIL)
    sel_n = logic["sel_n"]["outer"]
    canvas.cuts("via1", sel_n.left + 0.3, sel_n.bottom, sel_n.right - 0.3, sel_n.bottom + 0.29, margin=0.07)
    ring = logic["inv_p"]["outer"]
    canvas.cuts("via1", ring.left, LOGIC_Y + 0.6, ring.left + 0.29, ring.top - 0.4, margin=0.07)
    canvas.rect("m2", ring.left, LOGIC_Y + 0.6, ring.left + 0.29, VDD_RAIL[1])

    # p rings of the logic joined to the pull-down ring and to each other
    inv_n = logic["inv_n"]["outer"]
    canvas.rect("m1", sel_n.right - 0.29, LOGIC_Y + 0.8, inv_n.left + 0.29, LOGIC_Y + 1.09)
    canvas.rect("psdm", sel_n.right, inv_n.bottom - 0.125, inv_n.left, inv_n.top + 0.125)
    canvas.rect("m1", pd_outer.right - 0.29, sel_n.top - 0.29, pd_outer.right, pd_outer.bottom + 0.29)

    # bias, bit and bitb lines in m2 over the rows
    bias = (LOGIC_Y + 0.68, LOGIC_Y + 1.0)
    left, right = logic["sel_p"]["columns"][0], logic["sel_n"]["columns"][1]
    canvas.rect("m2", left.left, bias[0], right.right, bias[1])
    via_column(canvas, left, *bias)
    via_column(canvas, right, *bias)
    bit = (LOGIC_Y + 1.175, LOGIC_Y + 1.495)
    canvas.rect("m2", logic["inv_p"]["lines"][0].left, bit[0], logic["inv_n"]["lines"][0].right, bit[1])
    for name in ("inv_p", "sel_p", "inv_n"):
        line = logic[name]["lines"][0]
        canvas.cuts("via1", line.left, line.bottom, line.right, line.top, margin=LINE_VIA)
    bitb = (LOGIC_Y + 1.675, LOGIC_Y + 1.995)
    drains = [logic["inv_p"]["columns"][1], logic["inv_n"]["columns"][0]]
    canvas.rect("m2", drains[0].center().x - 0.2, bitb[0], drains[1].center().x + 0.2, bitb[1])
    line = logic["sel_n"]["lines"][1]
    canvas.cuts("via1", line.left, line.bottom, line.right, line.top, margin=LINE_VIA)
    for column in drains:
        xc = column.center().x
        canvas.stack("m1", "m3", xc - 0.2, LOGIC_Y + 0.5, xc + 0.2, LOGIC_Y + 1.0)
        canvas.rect("m3", xc - 0.2, LOGIC_Y + 0.5, xc + 0.2, bitb[1] + 0.03)
        canvas.cuts("via2", xc - 0.2, bitb[0], xc + 0.2, bitb[1], margin=0.06)

    # bit spine on the axis from the band tracks down to the logic
    canvas.rect("m3", -0.25, bit[0] - 0.075, 0.25, SPINE_TOP)
    canvas.cuts("via2", -0.25, bit[0], 0.25, bit[1], margin=0.06)

    # terminal resistors, folded, bias heads meeting on the axis
    span = (LEGS - 1) * LEG_PITCH + 0.35
    heads_a, box_a = res_serpentine(canvas, -0.2 - span, RES_Y, LEGS, LEG, LEG_PITCH)
    heads_b, box_b = res_serpentine(canvas, 0.2, RES_Y, LEGS, LEG, LEG_PITCH)
    res_implants(canvas, box_a + box_b)
    inner = heads_a[1]
    canvas.rect("m1", inner.left, inner.bottom, BIAS_DROP[1], inner.top)
    canvas.stack("m1", "m3", BIAS_DROP[0], inner.bottom, BIAS_DROP[1], inner.top)
    canvas.rect("m3", BIAS_DROP[0], inner.bottom, BIAS_DROP[1], bias[1] + 0.03)
    canvas.cuts("via2", BIAS_DROP[0], bias[0], BIAS_DROP[1], bias[1], margin=0.06)

    # straps: each bottom plate down its side to the strip, the pull-down and the resistor
    for net, head in (("a", heads_a[0]), ("b", heads_b[1])):
        x1, x2 = strap[net]
        canvas.rect("m1", min(x1, head.left), head.bottom, max(x2, head.right), head.top)
        canvas.stack("m1", "m3", x1, head.bottom, x2, head.top)
        canvas.rect("m3", x1, head.bottom, x2, caps[net]["plate"].bottom + 0.5)
    return unit


def vco_bank(layout):
    top = layout.create_cell("vco_bank")
    canvas = Canvas(layout, top)
    unit = bank_unit(layout)
    half = UNIT_PITCH / 2
    for k in range(len(BAND_OF_UNIT)):
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(k * UNIT_PITCH, 0)))
    left, right = -half - 2.0, (len(BAND_OF_UNIT) - 1) * UNIT_PITCH + half

    # band tracks, each unit tapping its own from the spine
    for band, y in enumerate(TRACK_Y):
        canvas.rect("m2", left, y, right, y + TRACK_H)
        canvas.label("m2", f"band{band}", left, y, left + 1.0, y + TRACK_H)
    for k, band in enumerate(BAND_OF_UNIT):
        y = TRACK_Y[band]
        canvas.cuts("via2", k * UNIT_PITCH - 0.25, y, k * UNIT_PITCH + 0.25, y + TRACK_H)

    # switch terminals named in the top cell, as the schematic's a0 to b6
    plate_outer = UNIT_CAP_GAP + UNIT_CAP + 0.2
    for k in range(len(BAND_OF_UNIT)):
        for net, x in (("a", -plate_outer + STRAP_W / 2), ("b", plate_outer - STRAP_W / 2)):
            text = db.DText(f"{net}{k}", db.DTrans(snap(k * UNIT_PITCH + x), 0.0))
            text.size = 0.3
            top.shapes(canvas.layer(TEXT["m3"])).insert(text)

    # tank buses on met5 along the row
    for net, y in BANK_BUS_Y.items():
        canvas.rect("m5", left, y, right, y + BANK_BUS_H)
        canvas.label("m5", net, left, y, left + 1.6, y + BANK_BUS_H)
    for net, (y1, y2) in (("vdd", VDD_RAIL), ("vss", VSS_RAIL)):
        canvas.rect("m2", left, y1, -half, y2)
        canvas.label("m2", net, left, y1, left + 1.0, y2)

    # reference divider at the right end: foot switch, resistors, filter MIM below
    foot_trans = db.DCplxTrans(1, 0, False, right + 0.6 + 0.905, LOGIC_Y)
    foot = mos_row(place(layout, top, "bank_foot", foot_trans), "n", 2.0, ["vss", "foot", "vss"],
                   [("en", 0), ("en", 0)], "vss", dummies=False)
    foot_outer = moved(foot_trans, foot["outer"])
    canvas.cuts("via1", foot_outer.left + 0.3, foot_outer.bottom, foot_outer.right - 0.3,
                foot_outer.bottom + 0.29, margin=0.07)

    x_top = foot_outer.right + 1.0
    x_bottom = x_top + 1.0
    resistor_y = -4.0
    tail_t, head_t = res_high_po(canvas, x_top, resistor_y, 20.0)
    tail_b, head_b = res_high_po(canvas, x_bottom, resistor_y, 20.0)
    cap_x = right + 1.5
    cap = mim(canvas, cap_x, -19.6, 10.0, 10.0)
    edge = cap["plate"].right

    # vdd into the top resistor's tail
    canvas.rect("m2", right, VDD_RAIL[0], x_top + 0.45, VDD_RAIL[1])
    canvas.rect("m1", x_top, VDD_RAIL[0], x_top + 0.35, tail_t.top)
    canvas.cuts("via1", x_top, VDD_RAIL[0], x_top + 0.35, VDD_RAIL[1], margin=(0.055, 0.085))

    # foot: switch drain up in m3 to the lower resistor's tail
    column = moved(foot_trans, foot["columns"][1])
    xc = column.center().x
    canvas.stack("m1", "m3", xc - 0.2, LOGIC_Y + 1.2, xc + 0.2, LOGIC_Y + 1.7)
    canvas.rect("m3", xc - 0.2, LOGIC_Y + 1.2, xc + 0.2, -3.0)
    canvas.rect("m3", xc - 0.2, -3.5, x_bottom + 0.45, -3.0)
    canvas.stack("m1", "m3", x_bottom - 0.1, -3.9, x_bottom + 0.45, -3.0)

    # vref: both heads, the rail through the units and the filter's top plate
    drop = (x_bottom + 0.8, x_bottom + 1.3)
    canvas.rect("m1", x_top, head_t.bottom, drop[1], head_t.top)
    canvas.stack("m1", "m3", drop[0], head_t.bottom, drop[1], head_t.top)
    canvas.rect("m3", drop[0], VREF_RAIL[0] - 0.03, drop[1], head_t.top)
    canvas.rect("m2", right, VREF_RAIL[0], edge, VREF_RAIL[1])
    canvas.cuts("via2", drop[0], VREF_RAIL[0], drop[1], VREF_RAIL[1], margin=0.06)
    plate_top = cap["top"]
    x1, x2 = plate_top.right - 1.5, plate_top.right
    canvas.rect("m4", x1, plate_top.top - 0.5, x2, VREF_RAIL[1] + 0.1)
    canvas.rect("m3", x1, VREF_RAIL[0] - 0.1, x2, VREF_RAIL[1] + 0.1)
    canvas.cuts("via2", x1, VREF_RAIL[0], x2, VREF_RAIL[1], margin=0.06)
    canvas.cuts("via3", x1, VREF_RAIL[0] - 0.1, x2, VREF_RAIL[1] + 0.1)

    # vss: rail to the foot ring and the filter's bottom plate
    canvas.rect("m2", right, VSS_RAIL[0], edge, VSS_RAIL[1])
    plate = cap["plate"]
    canvas.rect("m3", plate.left, plate.top - 0.5, plate.left + 1.5, VSS_RAIL[1] + 0.07)
    canvas.cuts("via2", plate.left, VSS_RAIL[0], plate.left + 1.5, VSS_RAIL[1], margin=0.06)

    # en from the foot gate line out to the right edge
    line = moved(foot_trans, foot["lines"][0])
    canvas.cuts("via1", line.right - 0.5, line.bottom, line.right, line.top, margin=LINE_VIA)
    canvas.rect("m2", line.right - 0.5, line.bottom - 0.03, edge, line.top + 0.03)
    canvas.label("m2", "en", edge - 1.0, line.bottom - 0.03, edge, line.top + 0.03)

    canvas.box("boundary", top.dbbox())
    return top


def vco_varactor(layout):
    devices = 6            # pfet_01v8 varactors a side
    fingers = 7            # nf of each
    width = 14.0           # W of each, um
    length = 0.5
    cap_side = 22.8        # C_v, cap_mim_m3_1 square
    res_length = 9.0       # R_v, res_high_po 0.35 wide
    rows = 2
    straps = 3             # m2 gate straps across the rows
    well_gap = 0.5         # n-well to the p+ guard ring
    cap_x = BUS_X - BUS_W / 2 - 0.195   # tank bus in line with the core's
    res_x = 0.425          # R_v body edge to the axis

    top = layout.create_cell("vco_varactor")
    half = layout.create_cell("varactor_half")
    canvas = Canvas(layout, half)

    # one row of varactor fingers in its n+ ring, stacked rows share a ring side
    count = devices * fingers // rows
    assert count * rows == devices * fingers
    row_cell = layout.create_cell("varactor_row")
    row = mos_row(Canvas(layout, row_cell), "p", width / fingers, ["vtune"] * (count + 1),
                  [("gate", 0)] * count, "vtune", dummies=False, length=length)
    outer = row["outer"]
    row_step = outer.height() - 0.29
    x0 = 0.145 + well_gap + 0.18 - outer.left
    y0 = 0.29 + well_gap + 0.18 - outer.bottom
    row_trans = [db.DCplxTrans(1, 0, False, x0, y0 + k * row_step) for k in range(rows)]
    for trans in row_trans:
        half.insert(db.DCellInstArray(row_cell.cell_index(), trans))
    wells = moved(row_trans[0], outer) + moved(row_trans[-1], outer)

    # p+ guard ring to vss, its axis side shared with the mirrored half
    guard = ring(canvas, db.DBox(0.145, 0.29, wells.right + 0.18 + well_gap,
                                 wells.top + 0.18 + well_gap), "p")

    # vtune: the bottom n+ ring side along m2 to the axis and down to the edge
    bottom_side = db.DBox(wells.left, wells.bottom, wells.right, wells.bottom + 0.29)
    canvas.cuts("via1", bottom_side.left + 0.3, bottom_side.bottom, bottom_side.right - 0.3,
                bottom_side.top, margin=0.07)
    canvas.rect("m2", 0, bottom_side.bottom, bottom_side.right - 0.3, bottom_side.top)
    canvas.rect("m2", 0, guard.bottom, 0.25, bottom_side.top)

    # C_v above the guard ring, bottom plate extended down over the gate tee
    tee_y = (guard.top + 1.3, guard.top + 2.2)
    cap_y = tee_y[0] + 1.2
    cap = mim(canvas, cap_x, cap_y, cap_side, cap_side, bottom_extension=1.0)
    plate = cap["plate"]

    # gate straps: via1 on every row's gate line, m2 up to the tee
    gate_x = row["gate_x"]
    picks = [gate_x[int((k + 0.5) * count / straps)] + x0 for k in range(straps)]
    for x in picks:
        for trans in row_trans:
            line = moved(trans, row["lines"][0])
            canvas.cuts("via1", x - 0.2, line.bottom, x + 0.2, line.top, margin=0.055)
        first = moved(row_trans[0], row["lines"][0])
        canvas.rect("m2", x - 0.2, first.bottom, x + 0.2, tee_y[1])

    # R_v at the axis, bottom head on the tee, top head on the vvar bar
    bottom, upper = res_high_po(canvas, res_x, tee_y[0] - 0.5, res_length)
    tee = canvas.rect("m2", bottom.left, tee_y[0], plate.right, tee_y[1])
    canvas.cuts("via1", bottom.left, tee_y[0], bottom.right, tee_y[1], margin=0.055)
    canvas.cuts("via2", plate.left, tee_y[0], plate.right, tee_y[1], margin=0.1)
    vvar_y = (upper.bottom + 0.1, upper.bottom + 0.6)
    canvas.cuts("via1", upper.left, vvar_y[0], upper.right, vvar_y[1], margin=0.055)
    canvas.rect("m2", 0, vvar_y[0], upper.right + 0.1, vvar_y[1])
    edge = plate.top + 2.6
    canvas.rect("m2", 0, vvar_y[0], 0.2, edge)

    # tank bus: top plate out past the capm, via4 up to met5 only off the cap
    bus = (cap["top"].left, cap["top"].left + BUS_W)
    canvas.rect("m4", bus[0], cap["top"].top - 1.0, bus[1], edge)
    canvas.rect("m5", bus[0], plate.top + 0.3, bus[1], edge)
    canvas.cuts("via4", bus[0], cap["capm"].top + 0.6, bus[1], edge)

    # both halves, tankp's mirrored onto the left of the axis
    mirror = db.DCplxTrans(1, 180, True, 0, 0)
    top.insert(db.DCellInstArray(half.cell_index(), db.DCplxTrans()))
    top.insert(db.DCellInstArray(half.cell_index(), mirror))
    canvas = Canvas(layout, top)
    for net, gate, trans in (("tankn", "gaten", db.DCplxTrans()), ("tankp", "gatep", mirror)):
        box = moved(trans, db.DBox(bus[0], edge - 1.6, bus[1], edge))
        canvas.label("m5", net, box.left, box.bottom, box.right, box.top)
        box = moved(trans, db.DBox(picks[0] - 0.2, tee.bottom, picks[0] + 0.2, tee.top))
        canvas.label("m2", gate, box.left, box.bottom, box.right, box.top)
    canvas.label("m2", "vvar", -0.2, edge - 0.5, 0.2, edge)
    canvas.label("m2", "vtune", -0.25, guard.bottom, 0.25, guard.bottom + 0.29)
    canvas.label("m1", "vss", guard.left + 2.0, guard.bottom, guard.left + 3.0, guard.bottom + 0.29)

    canvas.box("boundary", top.dbbox())
    return top


LEAVES = {"vco_core": vco_core, "vco_bank": vco_bank, "vco_varactor": vco_varactor, "vco_vref": vco_vref,
          "vco_bias_dac": vco_bias_dac, "vco_buffer": vco_buffer}
CELLS = dict(LEAVES, gotailless_vco=lambda layout: gotailless_vco(layout, LEAVES))


def build(name):
    layout = db.Layout()
    layout.dbu = 0.001
    top = CELLS[name](layout)
    out = os.path.join(ROOT, "build", "gds", name + ".gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    box = top.dbbox()
    print(f"{name}: {box.width():.2f} x {box.height():.2f} um -> {os.path.relpath(out, ROOT)}")
    return out


def picture(gds, png, width=720):
    """PNG of a GDS with the kit's layer colours and the top cell's own labels."""
    import klayout.lay as lay

    # only the top cell's labels, drawn large in a scalable font
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    for cell in layout.each_cell():
        for layer in layout.layer_indexes():
            for shape in list(cell.shapes(layer).each(db.Shapes.STexts)):
                if cell.cell_index() != top.cell_index():
                    cell.shapes(layer).erase(shape)
                else:
                    # upright along the top and bottom edges, where the pins stand close together
                    text = shape.text
                    text.size = int(top.bbox().width() / 90)
                    if min(abs(text.y - top.bbox().top), abs(text.y - top.bbox().bottom)) < text.size:
                        text.trans = db.Trans(db.Trans.R90, text.trans.disp)
                    shape.text = text
    view = lay.LayoutView()
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().top_cell().cell_index(), index)
    view.set_config("text-font", "1")
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    box = top.dbbox()
    box = box.enlarged(0.06 * box.width(), 0.1 * box.height())
    view.zoom_box(box)
    view.save_image(png, width, int(width * box.height() / box.width()))

    # tag the picture with its generator in a PNG text chunk after the header
    note = b"Comment\0Generated by layout/draw.py (make layout-png) from build/gds; do not edit."
    chunk = struct.pack(">I", len(note)) + b"tEXt" + note + struct.pack(">I", zlib.crc32(b"tEXt" + note))
    with open(png, "rb") as handle:
        data = handle.read()
    with open(png, "wb") as handle:
        handle.write(data[:33] + chunk + data[33:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--png", help="also write a picture of the first cell here")
    parser.add_argument("--width", type=int, default=720, help="picture width in pixels")
    args = parser.parse_args()
    for index, name in enumerate(args.cells):
        gds = build(name)
        if args.png and index == 0:
            picture(gds, args.png, args.width)


if __name__ == "__main__":
    main()
