import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import mixer

CELL = "lo_buffer"
PHASES = mixer.PHASES
PITCH = mixer.SWITCH_PITCH

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
}
PIN_LAYERS = {"Metal3": (30, 2)}
LABEL_LAYERS = {"Metal3": (30, 25)}

# each stage: pmos (w, ng), nmos (w, ng); every device has l = 0.13 um. The sizes are the
# schematic's, whose notes give the reasons.
STAGES = [
    (("4.8u", 2), ("2.4u", 1)),     # input stage five times the first cut, for less skew between chains
    (("9u", 3), ("4.5u", 2)),       # pmos twice the nmos, for a mid-rail threshold
    (("15u", 6), ("7.5u", 3)),      # taper of about 2 to the last stage
    (("42u", 21), ("18u", 9)),      # drives one 48 um switch gate; pmos 2.3 times the nmos so rise matches fall
]

CUT = 0.16
CUT_PITCH = 0.5
VIA = 0.19
VIA_SPACE = 0.22
VIA_SPACE_ARRAY = 0.29

RING = 0.48          # guard ring bars, p+ to vss
OUTER_GAP = 1.4      # outer ring verticals stand this far outside the outermost chain boundaries
WELL_GAP = 0.52      # NWell to p+ tap activ
GATE_SIDE = 0.95     # activ edge of an nmos to the ring bar on its gate side
WELL_GATE = 0.7      # activ edge of a pmos to the well edge on its gate side
BUS_GAP = 0.3        # activ edge to the supply region on the source side
TRACK = 0.4          # inner signal tracks, Metal2
OUT_WIRE = 0.8       # output drop, Metal2
STRAP = 0.8          # drain strap height, Metal2
PIN = 2.0
SUPPLY_BAR = 2.8     # vddd and vss bars, Metal3
SUPPLY_REGION = 3.0  # Metal1 under the bars
SMALL_REGION = 1.6   # Metal1 supply regions without a bar above

# x inside a chain's column, from the column's boundary (a guard ring vertical at 0 .. RING)
DEVICE_X = 2.0       # every device but the last pmos
LAST_PMOS_X = 1.6
TRACK_LEFT = 1.25    # in and stage2
TRACK_S1 = 4.1       # stage1, right of the stage 1 and 2 devices
TRACK_S3 = 7.6       # stage3, right of the last nmos
X_OUT = 4.7          # output drop and pin, in the middle of the last nmos' strap
VDDD_STRAP = (-0.26, 0.74)   # vddd Metal2 on each column boundary
VSS_STRAP = (9.0, 12.0)      # vss Metal2 down each column


def snap(value):
    return round(value / 0.005) * 0.005


class Buffer:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell(CELL)
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.devices = {}

    # primitives

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)
        return box

    def square(self, layer, x, y, size):
        return self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def grid(self, layer, size, pitch, x1, y1, x2, y2):
        # cuts centred in a box, as many as fit at the pitch
        columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
        rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
        if columns < 1 or rows < 1 or x2 - x1 < size or y2 - y1 < size:
            return
        x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
        y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
        for i in range(columns):
            for j in range(rows):
                self.square(layer, x0 + i * pitch, y0 + j * pitch, size)

    def vias(self, layer, x1, y1, x2, y2, margin=0.1):
        # arrays above 3 by 3 need the wider spacing
        width, height = x2 - x1 - 2 * margin, y2 - y1 - 2 * margin
        space = VIA_SPACE
        columns = int((width + space) / (VIA + space) + 1e-6)
        rows = int((height + space) / (VIA + space) + 1e-6)
        if columns > 3 and rows > 3:
            space = VIA_SPACE_ARRAY
            columns = int((width + space) / (VIA + space) + 1e-6)
            rows = int((height + space) / (VIA + space) + 1e-6)
        pitch = VIA + space
        x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
        y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
        for i in range(columns):
            for j in range(rows):
                self.square(layer, x0 + i * pitch, y0 + j * pitch, VIA)

    def ptap(self, x1, y1, x2, y2, contacts=True):
        self.rect("Activ", x1, y1, x2, y2)
        self.rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.rect("Metal1", x1, y1, x2, y2)
        if contacts:
            self.grid("Cont", CUT, CUT_PITCH, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)

    def ntap(self, x1, y1, x2, y2):
        self.rect("Activ", x1, y1, x2, y2)
        self.grid("Cont", CUT, CUT_PITCH, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)

    # devices

    def device(self, kind, w, ng):
        key = (kind, w, ng)
        if key not in self.devices:
            cell = self.layout.create_cell(kind, "SG13_dev", {"w": w, "l": "0.13u", "ng": str(ng)})
            activ, strips, gates = db.DBox(), set(), set()
            for layer, found in (("Activ", None), ("Metal1", strips), ("GatPoly", gates)):
                shapes = cell.begin_shapes_rec(self.index[layer])
                while not shapes.at_end():
                    box = shapes.shape().dbbox().transformed(shapes.dtrans())
                    if found is None:
                        activ += box
                    else:
                        found.add(round(box.center().x, 3))
                    shapes.next()
            self.devices[key] = (cell, activ, sorted(strips), sorted(gates))
        return self.devices[key]

    def mos(self, kind, w, ng, x, y, gate_top, gate_track, drain_track=None):
        """A device with its activ from y up; in local terms the gate bar lies under the activ and the
        source strips reach the supply region over it, and gate_top mirrors that. Gate bar to a Metal2
        track at gate_track; drains to a Metal2 strap across the middle, out to drain_track if given.
        Returns the y of the strap's centre and the y of the gate via."""
        cell, activ, strips, gates = self.device(kind, w, ng)
        finger = activ.height()
        if gate_top:
            trans = db.DTrans(db.DTrans.M0, db.DVector(x, y + finger))
        else:
            trans = db.DTrans(db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

        def local(layer, x1, y1, x2, y2):
            box = trans * db.DBox(x1, y1, x2, y2)
            return self.rect(layer, box.left, box.bottom, box.right, box.top)

        # sources up into the supply region
        for strip in strips[0::2]:
            local("Metal1", strip - 0.08, finger - 0.01, strip + 0.08, finger + BUS_GAP + 0.05)

        # drains down to the strap, two vias a strip
        drains = strips[1::2]
        middle = finger / 2
        for strip in drains:
            local("Metal1", strip - 0.14, middle - 0.355, strip + 0.14, middle + 0.355)
            for dy in (-0.21, 0.21):
                local("Via1", strip - VIA / 2, middle + dy - VIA / 2, strip + VIA / 2, middle + dy + VIA / 2)
        left, right = drains[0] - 0.2, drains[-1] + 0.2
        if drain_track is not None:
            left = min(left, drain_track - x - TRACK / 2)
            right = max(right, drain_track - x + TRACK / 2)
        local("Metal2", left, middle - STRAP / 2, right, middle + STRAP / 2)

        # gate bar, with contacts on every finger, out to its track
        first, last = gates[0] - 0.15, gates[-1] + 0.15
        local("GatPoly", first, -0.62, last, -0.10)
        local("Metal1", first, -0.60, last, -0.34)
        for gate in gates:
            local("Cont", gate - CUT / 2, -0.55, gate + CUT / 2, -0.39)
        track = gate_track - x
        local("Metal1", min(first, track), -0.60, max(last, track), -0.34)
        local("Metal1", track - 0.15, -0.62, track + 0.15, -0.32)
        local("Via1", track - VIA / 2, -0.47 - VIA / 2, track + VIA / 2, -0.47 + VIA / 2)

        strap_y = (trans * db.DPoint(0, middle)).y
        gate_y = (trans * db.DPoint(0, -0.47)).y
        width = activ.width()
        return {"strap": strap_y, "gate": gate_y, "finger": finger, "width": width}

    # plan

    def plan(self):
        """y of every band, from the bottom up."""
        plan = {}
        finger = {}
        for stage, ((pw, png), (nw, nng)) in enumerate(STAGES, 1):
            finger["p%d" % stage] = self.device("pmos", pw, png)[1].height()
            finger["n%d" % stage] = self.device("nmos", nw, nng)[1].height()

        y = PIN + 0.4 - 0.1 - 0.3 - WELL_GAP - RING    # outer ring's bottom bar, under the output pins
        plan["outer_bottom"] = y
        y += RING + WELL_GAP
        plan["nw3"] = [y]
        plan["vddd_region"] = (y + 0.3, y + 0.3 + SUPPLY_REGION)
        y = plan["vddd_region"][1] + BUS_GAP
        plan["p4"] = y
        y += finger["p4"]
        y += WELL_GATE
        plan["nw3"].append(y)
        y += WELL_GAP
        plan["b_bottom"] = y
        y += RING + GATE_SIDE
        plan["n4"] = y
        y += finger["n4"] + BUS_GAP
        plan["vss_region"] = (y, y + SUPPLY_REGION)
        y += SUPPLY_REGION + BUS_GAP
        plan["n3"] = y
        y += finger["n3"] + GATE_SIDE
        plan["b_top"] = y
        y += RING + WELL_GAP
        plan["nw2"] = [y]
        y += WELL_GATE
        plan["p3"] = y
        y += finger["p3"] + BUS_GAP
        plan["nw2_region"] = (y, y + SMALL_REGION)
        y += SMALL_REGION + BUS_GAP
        plan["p2"] = y
        y += finger["p2"] + WELL_GATE
        plan["nw2"].append(y)
        y += WELL_GAP
        plan["a_bottom"] = y
        y += RING + GATE_SIDE
        plan["n2"] = y
        y += finger["n2"] + BUS_GAP
        plan["a_region"] = (y, y + SMALL_REGION)
        y += SMALL_REGION + BUS_GAP
        plan["n1"] = y
        y += finger["n1"] + GATE_SIDE
        plan["a_top"] = y
        y += RING + WELL_GAP
        plan["nw1"] = [y]
        y += WELL_GATE
        plan["p1"] = y
        y += finger["p1"] + BUS_GAP
        plan["nw1_region"] = (y, y + SMALL_REGION)
        y += SMALL_REGION
        plan["nw1"].append(y + 0.3)
        y += 0.3 + WELL_GAP
        plan["outer_top"] = y
        plan["top"] = y + RING + 0.03 + 1.5     # the input pins reach over the outer ring's top bar
        return plan

    # one chain

    def chain(self, x0, plan):
        def at(value):
            return x0 + value

        (p1, n1), (p2, n2), (p3, n3), (p4, n4) = STAGES
        top = plan["top"]

        devices = {}
        devices["p1"] = self.mos("pmos", *p1, at(DEVICE_X), plan["p1"], False, at(TRACK_LEFT), at(TRACK_S1))
        devices["n1"] = self.mos("nmos", *n1, at(DEVICE_X), plan["n1"], True, at(TRACK_LEFT), at(TRACK_S1))
        devices["n2"] = self.mos("nmos", *n2, at(DEVICE_X), plan["n2"], False, at(TRACK_S1), at(TRACK_LEFT))
        devices["p2"] = self.mos("pmos", *p2, at(DEVICE_X), plan["p2"], True, at(TRACK_S1), at(TRACK_LEFT))
        devices["p3"] = self.mos("pmos", *p3, at(DEVICE_X), plan["p3"], False, at(TRACK_LEFT), at(TRACK_S3))
        devices["n3"] = self.mos("nmos", *n3, at(DEVICE_X), plan["n3"], True, at(TRACK_LEFT), at(TRACK_S3))
        devices["n4"] = self.mos("nmos", *n4, at(DEVICE_X), plan["n4"], False, at(TRACK_S3), None)
        devices["p4"] = self.mos("pmos", *p4, at(LAST_PMOS_X), plan["p4"], True, at(TRACK_S3), None)

        def track(x, y1, y2, width=TRACK):
            self.rect("Metal2", x - width / 2, min(y1, y2) - 0.2, x + width / 2, max(y1, y2) + 0.2)

        # in: pin on top, down the left track to the stage 1 gates
        pin_in = db.DBox(at(TRACK_LEFT) - PIN / 2, top - PIN, at(TRACK_LEFT) + PIN / 2, top)
        self.rect("Metal2", pin_in.left, pin_in.bottom, pin_in.right, pin_in.top)
        self.rect("Metal3", pin_in.left, pin_in.bottom, pin_in.right, pin_in.top)
        self.vias("Via2", pin_in.left, pin_in.bottom, pin_in.right, pin_in.top)
        track(at(TRACK_LEFT), top - PIN / 2, devices["n1"]["gate"])

        # inner stages
        track(at(TRACK_S1), devices["p1"]["strap"], devices["p2"]["gate"])
        track(at(TRACK_LEFT), devices["n2"]["strap"], devices["n3"]["gate"])
        track(at(TRACK_S3), devices["p3"]["strap"], devices["p4"]["gate"])

        # out: from the last nmos' strap through the last pmos' strap to the pin at the bottom
        pin_out = db.DBox(at(X_OUT) - PIN / 2, 0.0, at(X_OUT) + PIN / 2, PIN)
        self.rect("Metal2", pin_out.left, pin_out.bottom, pin_out.right, pin_out.top)
        self.rect("Metal3", pin_out.left, pin_out.bottom, pin_out.right, pin_out.top)
        self.vias("Via2", pin_out.left, pin_out.bottom, pin_out.right, pin_out.top)
        self.rect("Metal2", at(X_OUT) - OUT_WIRE / 2, PIN / 2, at(X_OUT) + OUT_WIRE / 2, devices["n4"]["strap"] + STRAP / 2)

        # vss down the column, tied to every vss bar and region it crosses
        left, right = at(VSS_STRAP[0]), at(VSS_STRAP[1])
        self.rect("Metal2", left, plan["b_bottom"], right, plan["outer_top"] + RING)
        for y1, y2 in ((plan["outer_top"], plan["outer_top"] + RING), (plan["a_top"], plan["a_top"] + RING), plan["a_region"],
                       (plan["a_bottom"], plan["a_bottom"] + RING), (plan["b_top"], plan["b_top"] + RING),
                       (plan["b_bottom"], plan["b_bottom"] + RING)):
            self.vias("Via1", left, y1, right, y2)

        # vss bar: stacks onto the region between the last two nmos, clear of the stage3 track
        region = plan["vss_region"]
        bar = (region[0] + 0.1, region[1] - 0.1)
        for a, b in ((1.04, TRACK_S3 - TRACK / 2 - 0.4), (TRACK_S3 + TRACK / 2 + 0.4, PITCH + VDDD_STRAP[0] - 0.3)):
            self.rect("Metal2", at(a), bar[0], at(b), bar[1])
            self.vias("Via1", at(a), region[0], at(b), region[1])
            self.vias("Via2", at(a), bar[0], at(b), bar[1])

        # vddd bar: stacks onto the region under the last pmos, clear of the output drop
        region = plan["vddd_region"]
        bar = (region[0] + 0.1, region[1] - 0.1)
        for a, b in ((VDDD_STRAP[1], X_OUT - OUT_WIRE / 2 - 0.4), (X_OUT + OUT_WIRE / 2 + 0.4, PITCH + VDDD_STRAP[0])):
            self.rect("Metal2", at(a), bar[0], at(b), bar[1])
            self.vias("Via1", at(a), region[0], at(b), region[1])
            self.vias("Via2", at(a), bar[0], at(b), bar[1])

        return pin_in, pin_out

    # the block

    def build(self):
        plan = self.plan()
        left = -OUTER_GAP - RING
        right = 4 * PITCH + RING + OUTER_GAP + RING
        boundaries = [k * PITCH for k in range(5)]

        # outer guard ring
        bars = [(plan["outer_bottom"], plan["outer_bottom"] + RING), (plan["outer_top"], plan["outer_top"] + RING)]
        # nmos rings: top, bottom and middle bars span the block and join the outer ring
        inner = []
        for ring, middle in (("b", "vss_region"), ("a", "a_region")):
            for y in (plan[ring + "_bottom"], plan[ring + "_top"]):
                inner.append((y, y + RING))
            region = plan[middle]
            self.rect("Metal1", left, region[0], right, region[1])
            centre = (region[0] + region[1]) / 2
            inner.append((centre - 0.45, centre + 0.45))
        for y1, y2 in bars + inner:
            self.ptap(left, y1, right, y2)
        # verticals, contacts in the gaps between the bars they cross
        crossing = sorted(bars + inner)
        for x1, y1, y2 in ([(left, bars[0][0], bars[1][1]), (right - RING, bars[0][0], bars[1][1])] +
                           [(x, plan[r + "_bottom"], plan[r + "_top"] + RING) for x in boundaries for r in ("a", "b")]):
            self.ptap(x1, y1, x1 + RING, y2, contacts=False)
            for (a, b), (c, e) in zip(crossing, crossing[1:]):
                if b >= y1 - 1e-6 and c <= y2 + 1e-6:
                    self.grid("Cont", CUT, CUT_PITCH, x1 + 0.1, b + 0.25, x1 + RING - 0.1, c - 0.25)

        # wells, each with a tap strip across the block under its supply region
        well_left, well_right = left + RING + WELL_GAP, right - RING - WELL_GAP
        for well, region, tap in (("nw3", "vddd_region", None), ("nw2", "nw2_region", None), ("nw1", "nw1_region", None)):
            y1, y2 = plan[well]
            self.rect("NWell", well_left, y1, well_right, y2)
            r1, r2 = plan[region]
            self.rect("Metal1", well_left + 0.28, r1, well_right - 0.28, r2)
            centre = (r1 + r2) / 2
            self.ntap(well_left + 0.28, centre - 0.45, well_right - 0.28, centre + 0.45)

        # vddd up every column boundary, tied to the three well regions
        for x in boundaries:
            x1, x2 = x + VDDD_STRAP[0], x + VDDD_STRAP[1]
            self.rect("Metal2", x1, plan["vddd_region"][0], x2, plan["nw1_region"][1])
            for region in ("vddd_region", "nw2_region", "nw1_region"):
                self.vias("Via1", x1, plan[region][0], x2, plan[region][1])
            bar = plan["vddd_region"]
            self.vias("Via2", x1, bar[0] + 0.1, x2, bar[1] - 0.1)

        pins = {}
        for k, phase in enumerate(PHASES):
            pin_in, pin_out = self.chain(k * PITCH, plan)
            pins["in" + phase] = ("Metal3", pin_in)
            pins["out" + phase] = ("Metal3", pin_out)

        # supply bars across the whole outline, so the core can feed them at either end
        outline = self.cell.dbbox()
        for name, region in (("vddd", "vddd_region"), ("vss", "vss_region")):
            y1, y2 = plan[region][0] + 0.1, plan[region][1] - 0.1
            pins[name] = ("Metal3", self.rect("Metal3", outline.left, y1, outline.right, y2))

        # lower left corner of the outline to the origin
        box = self.cell.dbbox()
        shift = db.DTrans(db.DVector(-box.left, -box.bottom))
        self.cell.transform(shift)
        pins = {name: (layer, area.transformed(shift)) for name, (layer, area) in pins.items()}
        return self.cell, pins


def draw(layout):
    return Buffer(layout).build()


if "output" in globals():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    cell, pins = draw(layout)
    for name, (layer, area) in pins.items():
        cell.shapes(layout.layer(*PIN_LAYERS[layer])).insert(area)
        label = db.DText(name, db.DTrans(area.center().x, area.center().y))
        cell.shapes(layout.layer(*LABEL_LAYERS[layer])).insert(label)
    layout.write(output)
