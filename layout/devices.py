"""SKY130 device primitives drawn from layers with klayout.db (MOS rows, rings, MIM, poly resistor, vias)."""

import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "via4": (71, 44), "m5": (72, 20), "capm": (89, 44),
    "rpm": (86, 20), "polyres": (66, 13), "boundary": (235, 4),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16), "m5": (72, 16)}

# cut size, cut space, enclosure kept on every side by the metals around it
CUTS = {
    "licon": (0.17, 0.17, 0.0), "mcon": (0.17, 0.19, 0.06), "via1": (0.15, 0.17, 0.085),
    "via2": (0.20, 0.20, 0.085), "via3": (0.20, 0.20, 0.09), "via4": (0.80, 0.80, 0.31),
}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
VIA_ABOVE = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}

GRID = 0.005
PITCH = 0.48          # gate to gate across one shared source or drain
GATE_L = 0.15
SD = PITCH - GATE_L   # 0.33 contacted diffusion between gates
LINE_STEP = 0.5       # gate contact lines


def gate_line_y(w, line):
    """Bottom of the poly bar of a gate contact line above a diffusion of height w."""
    return w + 0.17 + LINE_STEP * line


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """A cell and the drawing calls on it, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, spec):
        if isinstance(spec, str):
            spec = LAYERS[spec]
        return self.layout.layer(*spec)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def box(self, layer, box):
        return self.rect(layer, box.left, box.bottom, box.right, box.top)

    def cuts(self, layer, x1, y1, x2, y2, margin=None):
        """Array of cuts centred in a box, margin from its edges (one value, or x and y)."""
        size, space, enclosure = CUTS[layer]
        margin = enclosure if margin is None else margin
        margins = margin if isinstance(margin, tuple) else (margin, margin)
        placed = []
        for lo, hi, edge in ((x1, x2, margins[0]), (y1, y2, margins[1])):
            span = hi - lo - 2 * edge
            count = max(1, int(math.floor((span - size) / (size + space) + 1e-6)) + 1)
            used = count * size + (count - 1) * space
            start = snap(lo + (hi - lo - used) / 2)
            placed.append([start + i * (size + space) for i in range(count)])
        for x in placed[0]:
            for y in placed[1]:
                self.rect(layer, x, y, x + size, y + size)
        return len(placed[0]) * len(placed[1])

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal pads from bottom to top over one box, with every via level between."""
        low, high = METALS.index(bottom), METALS.index(top)
        for metal in METALS[low:high + 1]:
            self.rect(metal, x1, y1, x2, y2)
        for metal in METALS[low:high]:
            self.cuts(VIA_ABOVE[metal], x1, y1, x2, y2)

    def label(self, metal, name, x1, y1, x2, y2):
        self.rect(PIN[metal], x1, y1, x2, y2)
        text = db.DText(name, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
        text.size = 0.3
        self.cell.shapes(self.layer(TEXT[metal])).insert(text)


def place(layout, parent, name, trans):
    """A new cell instantiated in parent, and its canvas."""
    cell = layout.create_cell(name)
    parent.insert(db.DCellInstArray(cell.cell_index(), trans))
    return Canvas(layout, cell)


def moved(trans, box):
    return trans * box


def ring(canvas, inner, kind, width=0.29):
    """Tap ring around inner box: p+ to the substrate (kind 'p') or n+ in n-well (kind 'n')."""
    x1, y1, x2, y2 = inner.left, inner.bottom, inner.right, inner.top
    sides = [
        (x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2),
    ]
    implant = "psdm" if kind == "p" else "nsdm"
    for sx1, sy1, sx2, sy2 in sides:
        for layer in ("tap", "li", "m1"):
            canvas.rect(layer, sx1, sy1, sx2, sy2)
        canvas.rect(implant, sx1 - 0.125, sy1 - 0.125, sx2 + 0.125, sy2 + 0.125)
    for sx1, sy1, sx2, sy2 in sides[:2]:
        canvas.cuts("licon", x1 + 0.1, sy1, x2 - 0.1, sy2, margin=0.06)
        canvas.cuts("mcon", x1 + 0.1, sy1, x2 - 0.1, sy2, margin=0.06)
    for sx1, sy1, sx2, sy2 in sides[2:]:
        canvas.cuts("licon", sx1, y1 + 0.1, sx2, y2 - 0.1, margin=0.06)
        canvas.cuts("mcon", sx1, y1 + 0.1, sx2, y2 - 0.1, margin=0.06)
    outer = db.DBox(x1 - width, y1 - width, x2 + width, y2 + width)
    if kind == "n":
        canvas.box("nwell", outer.enlarged(0.18, 0.18))
    return outer


def mos_row(canvas, kind, w, nets, gates, rail, strips=(), dummies=True, gate_room=0.4, line_ext=0.3,
            length=GATE_L):
    """One row of fingers sharing diffusion, inside its own guard ring.

    nets are the diffusion nets left to right and gates the (net, line) of each finger. Gate
    contacts sit above the diffusion on horizontal li/m1 lines, line 0 nearest. Dummies on the
    rail close both ends. strips are m2 bands across the diffusion, bottom up, each fed by via1
    from the m1 column of every region on its net. Rail regions also reach the ring in li below.
    """
    assert len(nets) == len(gates) + 1
    if dummies:
        assert nets[0] == rail and nets[-1] == rail
        nets = [rail] + list(nets) + [rail]
        gates = [(rail, None)] + list(gates) + [(rail, None)]
    pitch = length + SD
    xs = [i * pitch for i in range(len(nets))]
    gate_x = [x + pitch / 2 for x in xs[:-1]]
    lines = sorted({line for _, line in gates if line is not None})
    top_line = max(lines) if lines else 0
    implant = "nsdm" if kind == "n" else "psdm"

    # diffusion and implant
    diff = canvas.rect("diff", xs[0] - SD / 2, 0, xs[-1] + SD / 2, w)
    canvas.box(implant, diff.enlarged(0.125, 0.125))

    # gate contact lines
    def line_y(line):
        return gate_line_y(w, line)

    runs = []
    for index, (net, line) in enumerate(gates):
        if line is None:
            continue
        if runs and runs[-1]["line"] == line and runs[-1]["net"] == net and runs[-1]["last"] == index - 1:
            runs[-1]["last"] = index
        else:
            runs.append({"net": net, "line": line, "first": index, "last": index})
    line_span = {}
    for run in runs:
        y0 = line_y(run["line"])
        left = gate_x[run["first"]] - length / 2
        right = gate_x[run["last"]] + length / 2
        middle = (left + right) / 2
        left, right = min(left, middle - 0.165), max(right, middle + 0.165)
        canvas.rect("poly", left, y0, right, y0 + 0.33)
        canvas.cuts("licon", left, y0 + 0.08, right, y0 + 0.25, margin=0.08)
        span = line_span.setdefault(run["line"], [left, right])
        span[0], span[1] = min(span[0], left), max(span[1], right)
    info_lines = {}
    for line, (left, right) in line_span.items():
        y0 = line_y(line)
        left, right = left - line_ext, right + line_ext
        canvas.rect("li", left, y0 + 0.08, right, y0 + 0.25)
        canvas.cuts("mcon", left, y0 + 0.08, right, y0 + 0.25, margin=0.06)
        info_lines[line] = canvas.rect("m1", left, y0 + 0.035, right, y0 + 0.295)
    if runs:
        first = min(line_span[line][0] for line in line_span)
        last = max(line_span[line][1] for line in line_span)
        canvas.rect("npc", first - 0.1, w + 0.15, last + 0.1, line_y(top_line) + 0.35)

    # fingers
    for index, (net, line) in enumerate(gates):
        x = gate_x[index]
        if line is None:
            canvas.rect("poly", x - length / 2, -0.17, x + length / 2, w + 0.13)
            canvas.rect("poly", x - 0.165, -0.50, x + 0.165, -0.17)
            canvas.rect("licon", x - 0.085, -0.42, x + 0.085, -0.25)
            canvas.rect("npc", x - 0.185, -0.52, x + 0.185, -0.15)
        else:
            canvas.rect("poly", x - length / 2, -0.13, x + length / 2, line_y(line) + 0.05)

    # source and drain columns
    ring_bottom = -0.78 if dummies else -0.55
    count = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    licon_y = [w / 2 + (k - (count - 1) / 2) * 0.34 for k in range(count)]
    li_low, li_high = licon_y[0] - 0.165, licon_y[-1] + 0.165
    m1_low, m1_high = min(-0.03, w / 2 - 0.18), max(w + 0.03, w / 2 + 0.18)
    band = {}
    if strips:
        space = 0.25
        height = (w - (len(strips) - 1) * space) / len(strips)
        for k, net in enumerate(strips):
            band[net] = (k * (height + space), k * (height + space) + height)
    columns = []
    for index, (x, net) in enumerate(zip(xs, nets)):
        for y in licon_y:
            canvas.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        low = li_low
        if net == rail:
            low = ring_bottom
        if dummies and index in (0, 1, len(xs) - 2, len(xs) - 1):
            low = min(low, -0.42)
        canvas.rect("li", x - 0.085, low, x + 0.085, li_high)
        canvas.cuts("mcon", x - 0.085, max(li_low, m1_low + 0.06), x + 0.085, min(li_high, m1_high - 0.06),
                    margin=0.0)
        columns.append(canvas.rect("m1", x - 0.13, m1_low, x + 0.13, m1_high))
        if net in band:
            y0, y1 = band[net]
            canvas.cuts("via1", x - 0.075, y0, x + 0.075, y1, margin=0.055)
    if dummies:
        for pair in ((0, 1), (len(xs) - 2, len(xs) - 1)):
            canvas.rect("li", xs[pair[0]] - 0.085, -0.42, xs[pair[1]] + 0.085, -0.25)

    # guard ring
    inner = db.DBox(xs[0] - SD / 2 - 0.45, ring_bottom, xs[-1] + SD / 2 + 0.45,
                    line_y(top_line) + 0.35 + gate_room if runs else w + 0.55)
    outer = ring(canvas, inner, "p" if kind == "n" else "n")
    strip_boxes = {}
    for net, (y0, y1) in band.items():
        if net == rail:
            strip_boxes[net] = canvas.rect("m2", outer.left, y0, outer.right, y1)
            for x in (outer.left, outer.right - 0.29):
                canvas.cuts("via1", x, y0, x + 0.29, y1, margin=0.07)
        else:
            strip_boxes[net] = canvas.rect("m2", xs[0] - 0.13, y0, xs[-1] + 0.13, y1)
    return {"x": xs, "gate_x": gate_x, "nets": nets, "lines": info_lines, "strips": strip_boxes,
            "columns": columns, "inner": inner, "outer": outer, "line_y": line_y, "w": w}


def mim(canvas, x, y, width, length, bottom_extension=0.0):
    """cap_mim_m3_1 of width x length at (x, y): capm over a met3 bottom plate, met4 top plate."""
    capm = canvas.rect("capm", x, y, x + width, y + length)
    plate = canvas.rect("m3", x - 0.2, y - 0.2 - bottom_extension, x + width + 0.2, y + length + 0.2)
    canvas.cuts("via3", x + 0.1, y + 0.1, x + width - 0.1, y + length - 0.1, margin=0.2)
    top = canvas.rect("m4", x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)
    return {"capm": capm, "plate": plate, "top": top}


def res_high_po(canvas, x, y, length, width=0.35):
    """Vertical res_high_po with 2 um contact heads; returns the m1 heads, bottom then top."""
    total = length + 4.16
    canvas.rect("poly", x, y, x + width, y + total)
    canvas.rect("polyres", x, y + 2.08, x + width, y + 2.08 + length)
    canvas.rect("psdm", x - 0.11, y - 0.11, x + width + 0.11, y + total + 0.11)
    canvas.rect("npc", x - 0.095, y - 0.095, x + width + 0.095, y + total + 0.095)
    canvas.rect("rpm", x - 0.46, y - 0.2, x + width + 0.46, y + total + 0.2)
    heads = []
    for base in (y, y + length + 2.0):
        canvas.rect("licon", x + 0.08, base + 0.08, x + width - 0.08, base + 2.08)
        canvas.rect("li", x, base, x + width, base + 2.16)
        for k in range(6):
            canvas.rect("mcon", x + 0.09, base + 0.095 + 0.36 * k, x + 0.26, base + 0.265 + 0.36 * k)
        heads.append(canvas.rect("m1", x, base + 0.03, x + width, base + 2.135))
    return heads


def poly_head(canvas, x, end, width=0.35, up=True):
    """Contact head of a res_high_po beyond the body end at y = end; returns its m1."""
    sign = 1 if up else -1
    canvas.rect("poly", x, end, x + width, end + sign * 2.08)
    canvas.rect("licon", x + 0.08, end, x + width - 0.08, end + sign * 2.0)
    canvas.rect("li", x, end - sign * 0.08, x + width, end + sign * 2.08)
    base = end - 0.08 if up else end - 2.08
    for k in range(6):
        canvas.rect("mcon", x + 0.09, base + 0.095 + 0.36 * k, x + 0.26, base + 0.265 + 0.36 * k)
    return canvas.rect("m1", x, base + 0.03, x + width, base + 2.135)


def res_serpentine(canvas, x, y, legs, leg, pitch=0.75, width=0.35):
    """res_high_po folded into an even number of vertical legs, both heads on top.

    The legs stand from y to y + leg at pitch, joined by bends of the body alternately below and
    above. Magic extracts l = legs * leg + (legs - 1) * pitch. Implants and rpm are left to the
    caller, which may cover several bodies at once. Returns the m1 heads, left then right.
    """
    assert legs % 2 == 0
    for k in range(legs):
        left = x + k * pitch
        for layer in ("poly", "polyres"):
            canvas.rect(layer, left, y, left + width, y + leg)
    for k in range(legs - 1):
        left = x + k * pitch
        bottom = y - width if k % 2 == 0 else y + leg
        for layer in ("poly", "polyres"):
            canvas.rect(layer, left, bottom, left + pitch + width, bottom + width)
    heads = [poly_head(canvas, x + k * pitch, y + leg, width) for k in (0, legs - 1)]
    box = db.DBox(x, y - width, x + (legs - 1) * pitch + width, y + leg + 2.08)
    return heads, box


def res_implants(canvas, box):
    """psdm, npc and rpm over a res_high_po body box (heads included)."""
    canvas.box("psdm", box.enlarged(0.11, 0.11))
    canvas.box("npc", box.enlarged(0.095, 0.095))
    canvas.box("rpm", box.enlarged(0.2, 0.2))
