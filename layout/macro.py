"""gotailless_vco: the six leaves, the centring MIMs, the tank buses, supply straps and pins."""

import klayout.db as db

from devices import LAYERS, PIN, TEXT, Canvas, mim

# The bank's two met5 buses are the tank spine. Every other tank block stands on them from above
# with its tankp and tankn buses 5 um apart on its own axis. Coordinates are the bank's, moved so
# that the outline starts at (0, 0).
TANKP_BUS = (18.4, 20.0)
TANKN_BUS = (23.0, 24.6)
TIER_Y = 28.0                 # bottom of the tank tier
VARACTOR_X = 20.0
CORE_X = 116.25
BUFFER_X = 140.8
TANK_HALF = (1.5, 3.5)        # bus edges either side of a block's axis
CENTRING = 18.30              # centring MIM side, as the schematic's w and l
CENTRING_X = {"tankp": 47.0, "tankn": 68.0}
CENTRING_Y = 31.0
TAB_X = {"tankp": 52.5, "tankn": 77.0}
PIN_X = (153.5, 158.5)        # tank pins at the inductor edge
PIN_Y = {"tankp": (10.0, 20.0), "tankn": (23.0, 33.0)}

# supplies: straps on met4 between the tank tier and the quiet tier, fed at the left by met5 trunks
VDD_STRAP = (68.0, 70.5)
VSS_STRAP = (71.5, 74.0)
VDD_TRUNK = (-30.0, -27.5)
VSS_TRUNK = (-25.9, -23.4)
QUIET_Y = 76.0                # bottom of the DAC and the reference
DAC_X = 41.8
VREF_RIGHT = 14.5

# signals up to the top edge on met3
EN_Y = (110.0, 110.5)
EN_LEFT = -13.75
EN_TRUNK = 130.4
EN_TIER_Y = (54.5, 54.9)
TOP_Y = 112.5
BAND_X = (-17.25, -19.25, -21.25)
VTUNE_X = -15.25
VSS_VARACTOR_X = -7.75
OUTLINE = (-30.0, -20.3, 158.5, TOP_Y)
LINE = 0.5


def label_point(cell, name, metal):
    """Where the cell's own label of a net sits on a metal, in database units."""
    layout = cell.layout()
    for shape in cell.shapes(layout.find_layer(*TEXT[metal])).each():
        if shape.is_text() and shape.text.string == name:
            return db.Point(shape.text.x, shape.text.y)
    raise RuntimeError(f"{cell.name}: no {name} label on {metal}")


def port_box(cell, name, metal):
    """Box of the drawn metal under a label of the cell's own, in the cell's coordinates."""
    layout = cell.layout()
    point = label_point(cell, name, metal)
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    shapes = db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS[metal]))).merged()
    hits = shapes.interacting(probe)
    if hits.count() != 1:
        raise RuntimeError(f"{cell.name}: {name} on {metal} touches {hits.count()} shapes")
    return hits.bbox().to_dtype(layout.dbu)


def pin_box(cell, name, metal):
    """The pin rectangle under a label of the cell's own, which is on the net's metal."""
    layout = cell.layout()
    point = label_point(cell, name, metal).to_dtype(layout.dbu)
    for rect in cell.shapes(layout.find_layer(*PIN[metal])).each():
        if rect.dbbox().contains(point):
            return rect.dbbox()
    raise RuntimeError(f"{cell.name}: no {name} pin on {metal}")


class Placed:
    """A leaf instance and its ports in the macro's coordinates."""

    def __init__(self, top, cell, x, y, mirror=False):
        self.cell = cell
        self.trans = db.DCplxTrans(1, 0, mirror, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.box = self.trans * cell.dbbox()

    def port(self, name, metal):
        return self.trans * port_box(self.cell, name, metal)

    def pin(self, name, metal):
        return self.trans * pin_box(self.cell, name, metal)


def gotailless_vco(layout, leaves):
    top = layout.create_cell("gotailless_vco")
    canvas = Canvas(layout, top)

    bank = Placed(top, leaves["vco_bank"](layout), 0, 0)
    varactor_cell = leaves["vco_varactor"](layout)
    varactor = Placed(top, varactor_cell, VARACTOR_X, TIER_Y - varactor_cell.dbbox().bottom)
    core_cell = leaves["vco_core"](layout)
    core = Placed(top, core_cell, CORE_X, TIER_Y - core_cell.dbbox().bottom)
    buffer_cell = leaves["vco_buffer"](layout)
    buffer = Placed(top, buffer_cell, BUFFER_X, TIER_Y - buffer_cell.dbbox().bottom)

    # DAC and reference flipped so that their supplies face the straps and the DAC's code pins
    # face the top edge
    dac_cell = leaves["vco_bias_dac"](layout)
    dac = Placed(top, dac_cell, DAC_X, QUIET_Y + dac_cell.dbbox().top, mirror=True)
    vref_cell = leaves["vco_vref"](layout)
    vref = Placed(top, vref_cell, VREF_RIGHT - vref_cell.dbbox().right, QUIET_Y + vref_cell.dbbox().top,
                  mirror=True)

    tank_metal(canvas, bank, varactor, core, buffer)
    centring_mims(canvas)
    supplies(canvas, bank, varactor, core, buffer, dac, vref)
    signals(canvas, bank, varactor, core, buffer, dac, vref)

    canvas.rect("boundary", *OUTLINE)
    top.transform(db.DTrans(-OUTLINE[0], -OUTLINE[1]))
    return top


def tankp_drop(canvas, x, top):
    """tankp from a block down on met4 under the tankn bus, via4 onto the tankp bus."""
    canvas.rect("m4", x - 1.0, TANKP_BUS[0], x + 1.0, top)
    canvas.cuts("via4", x - 1.0, TANKP_BUS[0], x + 1.0, TANKP_BUS[1])


def tank_metal(canvas, bank, varactor, core, buffer):
    # spine on to the inductor edge, widened into the pins
    right = PIN_X[1]
    for net, (y1, y2) in (("tankp", TANKP_BUS), ("tankn", TANKN_BUS)):
        canvas.rect("m5", bank.port(net, "m5").right - 1.0, y1, right, y2)
        pin_y = PIN_Y[net]
        canvas.rect("m5", PIN_X[0], pin_y[0], right, pin_y[1])
        canvas.label("m5", net, PIN_X[0], pin_y[0], right, pin_y[1])

    # core: both buses straight down, tankp on met4 under the tankn bus
    p, n = core.port("tankp", "m5"), core.port("tankn", "m5")
    canvas.rect("m5", n.left, TANKN_BUS[0], n.right, n.bottom + 1.0)
    tankp_drop(canvas, p.center().x, p.bottom + 1.0)

    # buffer: stubs on its bottom edge
    p, n = buffer.port("tankp", "m5"), buffer.port("tankn", "m5")
    canvas.rect("m5", n.left, TANKN_BUS[0], n.right, n.top)
    tankp_drop(canvas, p.center().x, p.top)

    # varactor: stubs on its top edge, buses down over its own coupling MIMs on met5
    p, n = varactor.port("tankp", "m5"), varactor.port("tankn", "m5")
    canvas.rect("m5", n.left, TANKN_BUS[0], n.right, n.top)
    low = TANKN_BUS[1] + 1.7
    canvas.rect("m5", p.left, low, p.right, p.top)
    canvas.rect("m4", p.left, low, p.right, low + 1.5)
    canvas.cuts("via4", p.left, low, p.right, low + 1.5)
    tankp_drop(canvas, p.center().x, low + 1.5)


def centring_mims(canvas):
    for net in ("tankp", "tankn"):
        cap = mim(canvas, CENTRING_X[net], CENTRING_Y, CENTRING, CENTRING)
        x = TAB_X[net]
        plate_top = cap["top"].bottom + 0.5
        if net == "tankp":
            tankp_drop(canvas, x, plate_top)
        else:
            low = TANKN_BUS[1] + 1.5
            canvas.rect("m4", x - 1.0, low, x + 1.0, plate_top)
            canvas.cuts("via4", x - 1.0, low, x + 1.0, low + 1.42)
            canvas.rect("m5", x - 1.0, TANKN_BUS[0], x + 1.0, low + 1.42)

        # bottom plate up to the vss strap on met3, under the vdd strap
        plate = cap["plate"]
        canvas.rect("m3", plate.left, plate.top - 0.5, plate.left + 1.5, VSS_STRAP[1])
        canvas.cuts("via3", plate.left, VSS_STRAP[0], plate.left + 1.5, VSS_STRAP[1])


def riser(canvas, x, y, strap):
    """met3 line from y up (or down) to a strap, via3 onto it."""
    canvas.rect("m3", x - LINE / 2, min(y, strap[0]), x + LINE / 2, max(y, strap[1]))
    canvas.cuts("via3", x - LINE / 2, strap[0], x + LINE / 2, strap[1])


def supplies(canvas, bank, varactor, core, buffer, dac, vref):
    right = PIN_X[1]
    left = OUTLINE[0]
    canvas.rect("m4", left, VDD_STRAP[0], right, VDD_STRAP[1])
    canvas.rect("m4", VSS_TRUNK[0], VSS_STRAP[0], right, VSS_STRAP[1])
    canvas.label("m4", "vdd", left, VDD_STRAP[0], right, VDD_STRAP[1])
    canvas.label("m4", "vss", VSS_TRUNK[0], VSS_STRAP[0], right, VSS_STRAP[1])

    # trunks on met5 at the left edge, down to the bank's rails
    vdd_rail, vss_rail = bank.port("vdd", "m2"), bank.port("vss", "m2")
    rails = {"vdd": (vdd_rail.top - 0.4, vdd_rail.top), "vss": (vss_rail.bottom, vss_rail.top)}
    for net, trunk, strap in (("vdd", VDD_TRUNK, VDD_STRAP), ("vss", VSS_TRUNK, VSS_STRAP)):
        y1, y2 = rails[net]
        pad = (y1 + y2) / 2 - 0.75, (y1 + y2) / 2 + 0.75
        canvas.rect("m5", trunk[0], pad[0], trunk[1], strap[1])
        canvas.rect("m2", trunk[0], y1, bank.box.left + 0.5, y2)
        canvas.stack("m2", "m5", trunk[0], pad[0], trunk[1], pad[1])
        canvas.cuts("via4", trunk[0], strap[0], trunk[1], strap[1])

    # core: vdd from the top of the pfet ring, vss from the pull-down ring, both on met3
    ring = core.port("vdd", "m1")
    x = ring.right - 2.5
    canvas.cuts("via1", x - 1.0, ring.top - 0.29, x + 1.0, ring.top, margin=(0.085, 0.07))
    canvas.rect("m2", x - 1.0, ring.top - 0.29, x + 1.0, ring.top + 0.6)
    canvas.cuts("via2", x - 1.0, ring.top, x + 1.0, ring.top + 0.6, margin=(0.1, 0.1))
    riser(canvas, x, ring.top, VDD_STRAP)
    canvas.rect("m3", x - 1.0, ring.top, x + 1.0, ring.top + 0.6)
    core_vss(canvas, core)

    # buffer: both rails out of its right side into the channel before the tank pins
    vss = buffer.port("vss", "m2")
    canvas.rect("m2", vss.right - 0.5, vss.top - 0.5, vss.right + 1.3, vss.top)
    canvas.cuts("via2", vss.right + 0.55, vss.top - 0.5, vss.right + 1.3, vss.top, margin=0.1)
    canvas.rect("m3", vss.right + 0.55, vss.top - 0.5, vss.right + 1.3, vss.top)
    riser(canvas, vss.right + 0.9, vss.top - 0.5, VSS_STRAP)
    vdd = buffer.port("vdd", "m1")
    y = vdd.top - 0.29
    canvas.cuts("via1", vdd.right - 0.9, y, vdd.right - 0.1, vdd.top, margin=(0.085, 0.07))
    canvas.rect("m2", vdd.right - 0.9, y, vdd.right + 2.5, vdd.top + 0.4)
    canvas.cuts("via2", vdd.right + 1.7, y, vdd.right + 2.5, vdd.top + 0.4, margin=0.1)
    canvas.rect("m3", vdd.right + 1.7, y, vdd.right + 2.5, vdd.top + 0.4)
    riser(canvas, vdd.right + 2.1, y, VDD_STRAP)

    # varactor guard ring from its left side
    guard = varactor.port("vss", "m1")
    y = guard.bottom + 2.0
    canvas.cuts("via1", guard.left, y, guard.left + 0.29, y + 0.5, margin=(0.07, 0.085))
    canvas.rect("m2", VSS_VARACTOR_X - LINE / 2, y, guard.left + 0.29, y + 0.5)
    canvas.cuts("via2", VSS_VARACTOR_X - LINE / 2, y, VSS_VARACTOR_X + LINE / 2, y + 0.5, margin=0.06)
    riser(canvas, VSS_VARACTOR_X, y, VSS_STRAP)

    # DAC and reference: vdd on met2 down to the lower strap, vss down to the upper one
    for block, vdd_box in ((dac, dac.port("vdd", "m2")), (vref, vref.port("vdd", "m2"))):
        # the reference's vdd is one short bar, the DAC's a tab on the corner of its L
        x = vdd_box.left + 0.3 if block is vref else vdd_box.right - 1.2
        canvas.rect("m2", x - 0.3, VDD_STRAP[0], x + 0.3, vdd_box.bottom + 0.5)
        canvas.stack("m2", "m4", x - 0.5, VDD_STRAP[0] + 0.3, x + 0.5, VDD_STRAP[1] - 0.3)
    for block in (dac, vref):
        ring = block.port("vss", "m1")
        x = ring.right - 1.0
        canvas.cuts("via1", x - 0.5, ring.bottom, x + 0.5, ring.bottom + 0.29, margin=(0.085, 0.07))
        canvas.rect("m2", x - 0.5, VSS_STRAP[0] + 0.3, x + 0.5, ring.bottom + 0.29)
        canvas.stack("m2", "m4", x - 0.5, VSS_STRAP[0] + 0.3, x + 0.5, VSS_STRAP[1] - 0.3)


def core_vss(canvas, core):
    """The core's vss from the top of its pull-down ring, up past the tier on met3."""
    ring = core.port("vss", "m1")
    x = ring.left + 0.25
    canvas.cuts("via1", x - 0.25, ring.top - 0.29, x + 0.25, ring.top, margin=(0.085, 0.07))
    canvas.rect("m2", x - 0.25, ring.top - 0.29, x + 0.25, ring.top + 0.7)
    canvas.cuts("via2", x - 0.25, ring.top + 0.1, x + 0.25, ring.top + 0.7, margin=0.06)
    riser(canvas, x, ring.top + 0.1, VSS_STRAP)


def signals(canvas, bank, varactor, core, buffer, dac, vref):
    pin_h = 1.0

    def pin(name, x):
        canvas.label("m3", name, x - LINE / 2, TOP_Y - pin_h, x + LINE / 2, TOP_Y)

    # band code: the bank's tracks out of its left end, up the left side
    for band, x in enumerate(BAND_X):
        track = bank.port(f"band{band}", "m2")
        canvas.rect("m2", x - LINE / 2, track.bottom, track.left + 0.2, track.top)
        canvas.cuts("via2", x - LINE / 2, track.bottom, x + LINE / 2, track.top, margin=(0.06, 0.1))
        canvas.rect("m3", x - LINE / 2, track.bottom, x + LINE / 2, TOP_Y)
        pin(f"band{band}", x)

    # vtune from the left end of the varactor's well strip
    strip = varactor.port("vtune", "m2")
    canvas.rect("m2", VTUNE_X, strip.top - 0.29, strip.left + 0.5, strip.top)
    pad = (strip.top - 0.5, strip.top)
    canvas.rect("m2", VTUNE_X - LINE / 2, pad[0], VTUNE_X + LINE / 2, pad[1])
    canvas.cuts("via2", VTUNE_X - LINE / 2, pad[0], VTUNE_X + LINE / 2, pad[1], margin=0.06)
    canvas.rect("m3", VTUNE_X - LINE / 2, pad[0], VTUNE_X + LINE / 2, TOP_Y)
    pin("vtune", VTUNE_X)

    # vvar from the reference's right side round to the top of the varactor, under no tank metal
    source, sink = vref.port("vvar", "m3"), varactor.port("vvar", "m2")
    gap = (VREF_RIGHT + 1.0 - 0.25, VREF_RIGHT + 1.0 + 0.25)
    turn = (sink.top + 0.4, sink.top + 0.9)
    canvas.rect("m3", source.right - 0.5, source.bottom, gap[1], source.top)
    canvas.rect("m3", gap[0], turn[0], gap[1], source.top)
    canvas.rect("m3", gap[0], turn[0], sink.center().x + 0.5, turn[1])
    canvas.rect("m3", sink.center().x - 0.5, sink.top - 1.0, sink.center().x + 0.5, turn[1])
    canvas.rect("m2", sink.center().x - 0.5, sink.top - 1.0, sink.center().x + 0.5, sink.top)
    canvas.cuts("via2", sink.center().x - 0.5, sink.top - 1.0, sink.center().x + 0.5, sink.top, margin=0.1)

    # vbn straight down from the DAC onto the left end of the core's bias bar
    source, sink = dac.port("vbn", "m3"), core.port("vbn", "m2")
    x = sink.left + 0.25
    canvas.rect("m3", x - 0.25, sink.bottom, x + 0.25, source.top - 0.5)
    canvas.rect("m3", min(x - 0.25, source.left), source.top - 1.0, max(x + 0.25, source.right), source.top)
    canvas.cuts("via2", x - 0.25, sink.bottom, x + 0.25, sink.top, margin=(0.06, 0.1))

    # bias code from the DAC's pins to the top edge
    for bit in range(3):
        box = dac.pin(f"bias{bit}", "m2")
        x = box.center().x
        canvas.cuts("via2", box.left, box.bottom, box.right, box.top, margin=0.1)
        canvas.rect("m3", x - LINE / 2, box.bottom, x + LINE / 2, TOP_Y)
        pin(f"bias{bit}", x)

    # enable: one met2 line over the quiet tier, the pin above the DAC's, a trunk down the right
    canvas.rect("m2", EN_LEFT - LINE / 2, EN_Y[0], EN_TRUNK + LINE / 2, EN_Y[1])
    box = dac.pin("en", "m2")
    x = box.center().x
    canvas.rect("m2", x - LINE / 2, box.bottom, x + LINE / 2, EN_Y[1])
    canvas.cuts("via2", x - LINE / 2, EN_Y[0], x + LINE / 2, EN_Y[1], margin=0.06)
    canvas.rect("m3", x - LINE / 2, EN_Y[0], x + LINE / 2, TOP_Y)
    pin("en", x)

    box = vref.pin("en", "m2")
    y = (box.center().y - LINE / 2, box.center().y + LINE / 2)
    canvas.rect("m3", EN_LEFT - LINE / 2, y[0], EN_LEFT + LINE / 2, EN_Y[1])
    canvas.cuts("via2", EN_LEFT - LINE / 2, EN_Y[0], EN_LEFT + LINE / 2, EN_Y[1], margin=0.06)
    canvas.rect("m2", EN_LEFT - LINE / 2, y[0], box.left + 0.5, y[1])
    canvas.cuts("via2", EN_LEFT - LINE / 2, y[0], EN_LEFT + LINE / 2, y[1], margin=0.06)

    bank_en = bank.port("en", "m2")
    y = (bank_en.center().y - LINE / 2, bank_en.center().y + LINE / 2)
    canvas.rect("m3", EN_TRUNK - LINE / 2, y[0], EN_TRUNK + LINE / 2, EN_Y[1])
    canvas.cuts("via2", EN_TRUNK - LINE / 2, EN_Y[0], EN_TRUNK + LINE / 2, EN_Y[1], margin=0.06)
    canvas.rect("m2", bank_en.right - 0.5, y[0], EN_TRUNK + LINE / 2, y[1])
    canvas.cuts("via2", EN_TRUNK - LINE / 2, y[0], EN_TRUNK + LINE / 2, y[1], margin=0.06)

    # core and buffer from a met2 line over the tank tier
    core_en, buffer_en = core.port("en", "m3"), buffer.pin("en", "m2")
    x_core = core_en.right - 0.25
    canvas.rect("m2", x_core - 0.25, EN_TIER_Y[0], buffer_en.center().x + 0.25, EN_TIER_Y[1])
    canvas.cuts("via2", EN_TRUNK - LINE / 2, EN_TIER_Y[0], EN_TRUNK + LINE / 2, EN_TIER_Y[1], margin=0.06)
    canvas.rect("m3", x_core - 0.25, core_en.bottom, x_core + 0.25, EN_TIER_Y[1])
    canvas.cuts("via2", x_core - 0.25, EN_TIER_Y[0], x_core + 0.25, EN_TIER_Y[1], margin=0.06)
    x = buffer_en.center().x
    canvas.rect("m2", x - 0.25, buffer_en.top - 0.5, x + 0.25, EN_TIER_Y[1])

    # buffer outputs straight up
    for name in ("outp", "outn"):
        box = buffer.port(name, "m3")
        canvas.rect("m3", box.left, box.top - 0.5, box.right, TOP_Y)
        pin(name, box.center().x)
