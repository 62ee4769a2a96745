import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
WIRE = 0.3
PITCH = 0.7


def snap(value):
    return round(value / 0.005) * 0.005


class Ota:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("ota")
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.channels = {}
        self.spans = {}

    # primitives

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)
        return box

    def pcell(self, name, trans, **params):
        device = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(device.cell_index(), trans))
        return device

    def cut(self, level, x, y, pad=0.3):
        self.rect(CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in METALS[level:level + 2]:
            self.rect(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def stack(self, x, y, bottom, top):
        first, last = METALS.index(bottom), METALS.index(top)
        for level in range(first, last):
            self.cut(level, x, y)
        for metal in METALS[first + 1:last]:
            self.rect(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def hwire(self, layer, x1, x2, y, width=WIRE):
        return self.rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE):
        return self.rect(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    # devices

    def mos(self, kind, x, edge, w, l, ng, down=False, dummy=False, tie=False, strap_right=0.0, bus_left=0.0):
        # even strips join a Metal1 bus at edge, odd strips a Metal2 strap across the middle, and the gates a
        # poly bar on the far side. Strips and gates are read back from the PCell, because narrow devices get
        # a dogbone activ with other offsets.
        device = self.layout.create_cell(kind, "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(ng)})
        activ = db.DBox()
        strips, gates = set(), set()
        for layer, found in (("Activ", None), ("Metal1", strips), ("GatPoly", gates)):
            shapes = device.begin_shapes_rec(self.index[layer])
            while not shapes.at_end():
                box = shapes.shape().dbbox().transformed(shapes.dtrans())
                if found is None:
                    activ += box
                else:
                    found.add((round(box.left, 3), round(box.right, 3), round(box.bottom, 3)))
                shapes.next()
        finger = activ.height()
        width = activ.width()
        centres = sorted((a + b) / 2 for a, b, _ in strips)
        poly = min(bottom for _, _, bottom in gates)
        gates = sorted((a + b) / 2 for a, b, _ in gates)
        if down:
            trans = db.DTrans(db.DTrans.M0, db.DVector(x, edge + finger))
        else:
            trans = db.DTrans(db.DVector(x, edge - finger))
        self.cell.insert(db.DCellInstArray(device.cell_index(), trans))

        def local(layer, x1, y1, x2, y2):
            box = trans * db.DBox(x1, y1, x2, y2)
            return self.rect(layer, box.left, box.bottom, box.right, box.top)

        terminals = {"box": trans * db.DBox(0, 0, width, finger), "gates": [x + centre for centre in gates]}

        # bus
        left = -0.45 if dummy else -0.1 - bus_left
        terminals["s"] = ("Metal1", local("Metal1", left, finger + 0.4, width + 0.1, finger + 0.9))
        if tie:
            local("Metal1", left, finger + 0.4, width + 0.1, finger + 1.5)
        for i, centre in enumerate(centres):
            if i % 2 == 0 or dummy:
                local("Metal1", centre - 0.08, finger - 0.1, centre + 0.08, finger + 0.5)

        # strap
        if not dummy:
            odd = centres[1::2]
            for centre in odd:
                local("Via1", centre - 0.095, finger / 2 - 0.095, centre + 0.095, finger / 2 + 0.095)
                local("Metal1", centre - 0.15, finger / 2 - 0.18, centre + 0.15, finger / 2 + 0.18)
            reach = max(0.15, (0.6 - (odd[-1] - odd[0])) / 2)
            right = max(odd[-1] + reach, width + strap_right)
            terminals["d"] = ("Metal2", local("Metal2", odd[0] - reach, finger / 2 - 0.15, right, finger / 2 + 0.15))

        # gate bar
        half = max(l / 2, 0.2)
        local("GatPoly", gates[0] - half, poly - 0.6, gates[-1] + half, poly)
        for centre in gates:
            local("Cont", centre - 0.08, poly - 0.38, centre + 0.08, poly - 0.22)
        if dummy:
            local("Metal1", -0.45, poly - 0.45, gates[-1] + 0.18, poly - 0.15)
            local("Metal1", -0.45, poly - 0.45, -0.2, finger + 0.9)
        else:
            terminals["g"] = ("Metal1", local("Metal1", gates[0] - 0.18, poly - 0.45, gates[-1] + 0.18, poly - 0.15))
        return terminals

    def tap(self, kind, x1, x2, y):
        self.pcell(kind, db.DTrans(db.DVector(x1, y)), w=f"{x2 - x1:.3f}u", l="1u")
        return self.rect("Metal1", x1 + 0.23, y + 0.08, x2 - 0.23, y + 0.92)

    def resistors(self, x, y, length, columns):
        # joints of a chain are Metal2 bars in bands over and under the heads, so chains may interleave.
        heads = {}
        for column, chain in enumerate(columns):
            left = x + 2 * column
            self.pcell("rppd", db.DTrans(db.DVector(left, y)), w="1u", l=f"{length:.3f}u", b="0")
            top = ("Metal1", db.DBox(left + 0.02, y + length + 0.13, left + 0.98, y + length + 0.43))
            bottom = ("Metal1", db.DBox(left + 0.02, y - 0.43, left + 0.98, y - 0.13))
            heads.setdefault(chain, []).append((bottom, top))
        ends, used = {}, {"top": [], "bottom": []}
        for chain, segments in heads.items():
            if chain is None:
                continue
            for k in range(len(segments) - 1):
                side = "top" if k % 2 == 0 else "bottom"
                first, second = segments[k][side == "top"], segments[k + 1][side == "top"]
                x1, x2 = first[1].center().x, second[1].center().x
                level = 0
                while any(a < max(x1, x2) + 1 and min(x1, x2) - 1 < b for a, b, taken in used[side] if taken == level):
                    level += 1
                used[side].append((min(x1, x2), max(x1, x2), level))
                if side == "top":
                    height = y + length + 1.0 + level * PITCH
                else:
                    height = y - 1.0 - level * PITCH
                for head in (first, second):
                    xc, yc = head[1].center().x, head[1].center().y
                    self.vwire("Metal1", xc, yc, height)
                    self.cut(0, xc, height)
                self.hwire("Metal2", x1, x2, height)
            last = segments[-1][len(segments) % 2 == 1]
            ends[chain] = (segments[0][0], last)
        ends[None] = [head for pair in heads.get(None, []) for head in pair]
        return ends

    def mim(self, x, y, size, top_x, bottom_x, up=False):
        # the top plate comes down through TopVia1 beside the MIM, since the Metal5 under the MIM is the
        # bottom plate. Both plates end on Metal3 pads, so Metal4 holds only the via landings.
        if up:
            trans = db.DTrans(db.DTrans.M0, db.DVector(x, y + size))
        else:
            trans = db.DTrans(db.DVector(x, y))
        self.pcell("cmim", trans, w=f"{size:.3f}u", l=f"{size:.3f}u")

        def local(layer, x1, y1, x2, y2):
            box = trans * db.DBox(x1, y1, x2, y2)
            return self.rect(layer, box.left, box.bottom, box.right, box.top)

        local("Metal5", bottom_x - 1, -3.2, bottom_x + 1, 0)
        local("TopMetal1", top_x - 1, -5.5, top_x + 1, 3)
        local("Metal5", top_x - 1, -5.5, top_x + 1, -3.5)
        local("TopVia1", top_x - 0.21, -4.71, top_x + 0.21, -4.29)
        terminals = {}
        for role, xc, yc in (("bottom", bottom_x, -2.2), ("top", top_x, -4.5)):
            for dx in (-0.25, 0.25):
                for dy in (-0.25, 0.25):
                    local("Via4", xc + dx - 0.095, yc + dy - 0.095, xc + dx + 0.095, yc + dy + 0.095)
                    local("Via3", xc + dx - 0.095, yc + dy - 0.095, xc + dx + 0.095, yc + dy + 0.095)
            local("Metal4", xc - 0.5, yc - 0.5, xc + 0.5, yc + 0.5)
            terminals[role] = ("Metal3", local("Metal3", xc - 0.5, yc - 0.5, xc + 0.5, yc + 0.5))
        return terminals

    # channels

    def channel(self, name, top, nets):
        self.channels[name] = {net: top - i * PITCH for i, net in enumerate(nets)}

    def track(self, channel, net, x):
        span = self.spans.setdefault((channel, net), [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)
        return self.channels[channel][net]

    def drop(self, net, terminal, x, channel):
        layer, box = terminal
        y = box.center().y
        self.stack(x, y, layer, "Metal3")
        level = self.track(channel, net, x)
        self.vwire("Metal3", x, y, level)
        self.cut(1, x, level)

    def riser(self, net, x, channels, ties=()):
        levels = [self.track(channel, net, x) for channel in channels]
        self.vwire("Metal3", x, min(levels + list(ties)), max(levels + list(ties)))
        for level in levels:
            self.cut(1, x, level)
        for level in ties:
            self.stack(x, level, "Metal1", "Metal3")

    def pin(self, net, x, channel, edge):
        level = self.track(channel, net, x)
        self.vwire("Metal3", x, level, edge - 1)
        self.cut(1, x, level)
        return ("Metal3", self.rect("Metal3", x - 1, edge - 2, x + 1, edge))

    def finish_channels(self):
        for (channel, net), (x1, x2) in self.spans.items():
            if x2 - x1 < 0.4:
                x1, x2 = (x1 + x2) / 2 - 0.2, (x1 + x2) / 2 + 0.2
            self.hwire("Metal2", x1, x2, self.channels[channel][net])

    def row(self, devices, x, edge, channel, down=False, gap=1.6):
        boxes = {}
        for name, kind, w, l, ng, nets in devices:
            gate, bus, strap = nets
            tied = bus in ("vss", "vdda", "ctail", "pc")
            if not tied:
                x += 1.0
            device = self.mos(kind, x, edge, w, l, ng, down=down, tie=tied, strap_right=0.9, bus_left=0 if tied else 0.9)
            box = device["box"]
            self.drop(gate, device["g"], device["gates"][0], channel)
            self.drop(strap, device["d"], box.right + 0.6, channel)
            if not tied:
                self.drop(bus, device["s"], box.left - 0.6, channel)
            boxes[name] = box
            x = box.right + gap
        return boxes

    def build(self):
        spines = {
            -1: ["vss", "vdda", "pb", "enb", "inp", "x1p", "outp", "senp", "cms", "hinp", "houtp", "co"],
            1: ["vss", "vdda", "nb", "inn", "x1n", "outn", "senn", "cmn", "hinn", "houtn", "n2", "pc"],
        }
        spine = {(side, net): side * (78.0 + PITCH * i) for side, nets in spines.items() for i, net in enumerate(nets)}
        clear = 1.4

        # bias, enable and cmfb pmos
        edge = -5.2
        bias = [
            "inp", "inn", "outp", "outn", "senp", "senn", "vss", "vdda", "ctail", "pm", "co", "n2", "cms", "clx",
            "pb", "en", "enb", "nb", "pc", "vcm", "cmn", "ibias", "hold", "hinp", "hinn", "houtp", "houtn"]
        self.channel("bias", edge - 6.25 - clear, bias)
        supply = self.row([
            ("MPB", "pmos", 6.25, 0.5, 1, ("pb", "vdda", "pb")),
            ("MPUB", "pmos", 1, 0.13, 1, ("en", "vdda", "pb")),
            ("MPN", "pmos", 6.25, 0.5, 1, ("pb", "vdda", "nb")),
            ("MCT", "pmos", 25, 0.5, 4, ("pb", "vdda", "ctail")),
            ("MIP", "pmos", 1, 0.13, 1, ("en", "vdda", "enb")),
            ("MPUC", "pmos", 1, 0.13, 1, ("en", "vdda", "pc")),
            ("MPUM", "pmos", 1, 0.13, 1, ("en", "vdda", "pm")),
            ("MC8", "pmos", 1.85, 1, 1, ("pm", "vdda", "pm")),
            ("MC9", "pmos", 1.85, 1, 1, ("pm", "vdda", "pc")),
        ], -32.0, edge, "bias", gap=2.5)
        cmfb = self.row([
            ("MC1", "pmos", 40, 2, 8, ("cms", "ctail", "co")),
            ("MC2", "pmos", 40, 2, 8, ("vcm", "ctail", "n2")),
        ], supply["MC9"].right + 9.5, edge, "bias", gap=2.5)
        clamp = self.row([
            ("MCL", "pmos", 2, 1, 1, ("cms", "pc", "clx")),
        ], cmfb["MC2"].right + 10.0, edge, "bias")
        for group, net in ((supply, "vdda"), (cmfb, "ctail"), (clamp, "pc")):
            x1 = min(box.left for box in group.values()) - 1.0
            x2 = max(box.right for box in group.values()) + 2.5
            bottom = min(box.bottom for box in group.values())
            strip = self.tap("ntap1", x1, x2, edge + 1.2)
            self.rect("NWell", x1 - 0.5, bottom - 0.6, x2 + 0.5, edge + 2.7)
            if net == "vdda":
                self.rect("Metal1", spine[(-1, "vdda")], strip.bottom, strip.right, strip.top)
                vdda_bias = strip.center().y
            else:
                self.drop(net, ("Metal1", strip), x2 - 0.6, "bias")

        # bias and cmfb nmos
        edge = self.channels["bias"][bias[-1]] - clear - 4.0
        small = self.row([
            ("MON", "nmos", 4, 0.13, 1, ("en", "ibias", "pb")),
            ("MIN", "nmos", 0.5, 0.13, 1, ("en", "vss", "enb")),
            ("MNB", "nmos", 8, 1, 2, ("nb", "vss", "nb")),
            ("MPDI", "nmos", 1, 0.13, 1, ("enb", "vss", "ibias")),
            ("MPDB", "nmos", 1, 0.13, 1, ("enb", "vss", "nb")),
            ("MPDC", "nmos", 1, 0.13, 1, ("enb", "vss", "cmn")),
            ("MPDN", "nmos", 1, 0.13, 1, ("enb", "vss", "n2")),
            ("MPDO", "nmos", 1, 0.13, 1, ("enb", "vss", "co")),
            ("MPDCT", "nmos", 1, 0.13, 1, ("enb", "vss", "ctail")),
            ("MC5", "nmos", 5, 4, 8, ("co", "vss", "pc")),
            ("MC7", "nmos", 5, 4, 8, ("n2", "vss", "pm")),
            ("MCLS", "nmos", 10, 0.13, 4, ("en", "vss", "clx")),
        ], -73.0, edge, "bias", down=True)

        # the hold switches start a little apart, so that their vcm drops clear MC2's coming down
        right = max(box.right for box in small.values())
        small.update(self.row([
            ("MHINP", "nmos", 1, 0.13, 1, ("hold", "vcm", "hinp")),
            ("MHOUTP", "nmos", 1, 0.13, 1, ("hold", "vcm", "houtp")),
            ("MHINN", "nmos", 1, 0.13, 1, ("hold", "vcm", "hinn")),
            ("MHOUTN", "nmos", 1, 0.13, 1, ("hold", "vcm", "houtn")),
        ], right + 2.6, edge, "bias", down=True))
        right = max(box.right for box in small.values())
        strip = self.tap("ptap1", -74.0, right + 1.5, edge - 2.2)
        self.rect("Metal1", spine[(-1, "vss")], strip.bottom, spine[(1, "vss")], strip.top)
        vss_bias = [strip.center().y]

        # MC3 and MC4 are 140 um long, so each takes a row of its own under the small devices. Their drops
        # rise to the bias channel right of the small row, which has no drops there.
        for drain, gate_x, drain_x in (("n2", 47.0, 49.0), ("co", 53.0, 55.0)):
            edge -= 4.5
            device = self.mos("nmos", -72.0, edge, 20, 4, 32, down=True, tie=True)
            self.drop("n2", device["g"], gate_x, "bias")
            self.drop(drain, device["d"], drain_x, "bias")
            strip = self.tap("ptap1", -74.0, device["box"].right + 1.5, edge - 2.2)
            self.rect("Metal1", spine[(-1, "vss")], strip.bottom, spine[(1, "vss")], strip.top)
            vss_bias.append(strip.center().y)

        # output pmos and tail source
        edge = edge - 2.2 - 1.3 - 2.2
        strip = self.tap("ntap1", -43.5, 43.5, edge + 1.2)
        self.rect("Metal1", spine[(-1, "vdda")], strip.bottom, spine[(1, "vdda")], strip.top)
        vdda_power = strip.center().y
        self.channel("power", edge - 10.0 - clear, ["pb", "pc", "tail", "outp", "outn"])
        m7 = self.mos("pmos", -42.13, edge, 160, 1, 16, tie=True)
        m8 = self.mos("pmos", 19.75, edge, 160, 1, 16, tie=True)
        mt = self.mos("pmos", -17.75, edge, 250, 0.5, 40, tie=True)
        self.rect("NWell", -44.5, m7["box"].bottom - 0.6, 44.5, edge + 2.7)
        for offset, role, net7, net8 in ((5.0, "g", "pc", "pc"), (17.0, "g", "pc", "pc"), (8.0, "d", "outp", "outn"), (14.0, "d", "outp", "outn")):
            self.drop(net7, m7[role], m7["box"].left + offset, "power")
            self.drop(net8, m8[role], m8["box"].right - offset, "power")
        for offset in (8.0, 27.5):
            self.drop("pb", mt["g"], mt["box"].left + offset, "power")
        for offset in (12.0, 23.5):
            self.drop("tail", mt["d"], mt["box"].left + offset, "power")

        # input pair, common centroid in two rows inside its own well and guard rings
        outer = self.channels["power"]["outn"] - 0.8
        inner = outer - 2.0 - 0.5
        edge = inner - 1.0 - 1.2
        self.channel("pair", edge - 10.0 - clear, ["inp", "inn", "x1p", "x1n"])
        low = self.channels["pair"]["x1n"] - clear - 10.0
        pattern = ((edge, False, ["M1A", "M2A", "M2B", "M1B"], (2.6, 6.5)),
                   (low, True, ["M2C", "M1C", "M1D", "M2D"], (3.5, 5.5)))
        for row_edge, down, names, offsets in pattern:
            x = self.mos("pmos", -22.02, row_edge, 10, 0.6, 1, down=down, dummy=True, tie=True)["box"].right + 1.0
            for name in names:
                gate, drain = ("inp", "x1p") if name.startswith("M1") else ("inn", "x1n")
                device = self.mos("pmos", x, row_edge, 90, 0.6, 9, down=down, tie=True)
                self.drop(gate, device["g"], x + offsets[0], "pair")
                self.drop(drain, device["d"], x + offsets[1], "pair")
                x = device["box"].right + 1.0
            self.mos("pmos", x, row_edge, 10, 0.6, 1, down=down, dummy=True, tie=True)
        top_tap, bottom_tap = edge + 1.2, low - 2.2
        ring = [self.tap("ntap1", -24.5, 24.5, y) for y in (top_tap, bottom_tap)]

        # the side strips stop 2 um short of the corners, because ntap1 draws nBuLay and two pieces closer
        # than 1.5 um break NBL.b. Metal1 and the well still close the ring.
        for x in (-24.5, 23.5):
            self.pcell("ntap1", db.DTrans(db.DVector(x, bottom_tap + 3.0)), w="1u", l=f"{top_tap - bottom_tap - 5.0:.3f}u")
            self.rect("Metal1", x + 0.08, bottom_tap + 0.08, x + 0.92, top_tap + 0.92)
        self.rect("NWell", -25.0, bottom_tap - 0.5, 25.0, top_tap + 1.5)
        self.drop("tail", ("Metal1", ring[0]), 0.0, "power")
        guard_top, guard_bottom = top_tap + 2.5, bottom_tap - 2.5
        for y in (guard_top, guard_bottom):
            self.tap("ptap1", -27.0, 27.0, y)
        for x in (-27.0, 26.0):
            self.pcell("ptap1", db.DTrans(db.DVector(x, guard_bottom + 1.5)), w="1u", l=f"{guard_top - guard_bottom - 2.0:.3f}u")
            self.rect("Metal1", x + 0.08, guard_bottom + 0.08, x + 0.92, guard_top + 0.92)
        self.rect("Metal1", spine[(-1, "vss")], guard_top + 0.08, spine[(1, "vss")], guard_top + 0.92)
        vss_pair = guard_top + 0.5

        # first-stage loads between the output nmos, enable pull-downs at the ends
        self.channel("load", guard_bottom - 0.8, ["cmn", "x1p", "x1n", "nb", "outp", "outn", "enb", "tail"])
        edge = self.channels["load"]["tail"] - clear - 8.5
        x = self.mos("nmos", -22.12, edge, 8.5, 1.7, 1, down=True, dummy=True, tie=True)["box"].right + 1.0
        for name in ("M3A", "M4A", "M4B", "M3B"):
            drain = "x1p" if name.startswith("M3") else "x1n"
            device = self.mos("nmos", x, edge, 34, 1.7, 4, down=True, tie=True)
            self.drop("cmn", device["g"], x + 1.4, "load")
            self.drop(drain, device["d"], x + 4.3, "load")
            x = device["box"].right + 1.0
        self.mos("nmos", x, edge, 8.5, 1.7, 1, down=True, dummy=True, tie=True)
        for side, gate, drain in ((-1, "x1p", "outp"), (1, "x1n", "outn")):
            m5 = self.mos("nmos", -31.46 if side < 0 else 24.12, edge, 64, 0.5, 8, down=True, tie=True)
            m9 = self.mos("nmos", -55.84 if side < 0 else 33.46, edge, 64, 1, 16, down=True, tie=True)
            for device, net, offsets in ((m5, gate, (2.0, 5.0)), (m9, "nb", (5.0, 11.0))):
                near = device["box"].left if side < 0 else device["box"].right
                self.drop(net, device["g"], near - side * offsets[0], "load")
                self.drop(drain, device["d"], near - side * offsets[1], "load")
        for x, drain in ((-68.58, "outp"), (57.84, "outn"), (70.6, "tail")):
            w, l = (1, 0.13) if drain == "tail" else (0.15, 10)
            pull = self.mos("nmos", x, edge, w, l, 1, down=True, tie=True, strap_right=0.9)
            self.drop("enb", pull["g"], pull["gates"][0], "load")
            self.drop(drain, pull["d"], pull["box"].right + 0.6, "load")
        self.drop("tail", ("Metal1", ring[1]), 0.0, "load")
        strip = self.tap("ptap1", -70.0, 73.5, edge - 2.2)
        self.rect("Metal1", spine[(-1, "vss")], strip.bottom, spine[(1, "vss")], strip.top)
        vss_load = strip.center().y

        # resistor arrays
        self.channel("rtop", edge - 2.2 - 0.8, ["cmn", "cms", "outp", "outn", "vss"])
        body_top = self.channels["rtop"]["vss"] - 3.5
        self.channel("caps", body_top - 20 - 3.5, [
            "x1p", "x1n", "senp", "senn", "zp", "zn", "co", "n2", "inp", "inn",
            "hinp", "hinn", "houtp", "houtn", "outp", "outn", "pc", "vss"])
        arrays = [
            (-56, 20, ["rhoutp"] * 4, {"rhoutp": ("outp", "houtp")}),
            (-46, 20, ["rhinp"] * 4, {"rhinp": ("inp", "hinp")}),
            (-34, 20, [None] + ["rs1", "rs2"] * 5 + [None], {"rs1": ("senp", "cms"), "rs2": ("senn", "cms")}),
            (-8, 20, [None] + ["r1", "r2"] * 3 + [None], {"r1": ("x1p", "cmn"), "r2": ("x1n", "cmn")}),
            (10, 5, [None, "rz1", "rz2", None], {"rz1": ("zp", "outp"), "rz2": ("zn", "outn")}),
            (20, 19, ["rco"] * 4, {"rco": ("co", "n2")}),
            (38, 20, ["rhinn"] * 4, {"rhinn": ("inn", "hinn")}),
            (48, 20, ["rhoutn"] * 4, {"rhoutn": ("outn", "houtn")}),
        ]
        for x, length, columns, chains in arrays:
            bottom = body_top - length
            ends = self.resistors(x, bottom, length, columns)
            heads = [(net, head) for chain, nets in chains.items() for net, head in zip(nets, ends[chain])]
            heads += [("vss", head) for head in ends[None]]
            for net, head in heads:
                channel = "rtop" if head[1].center().y > bottom else "caps"
                self.drop(net, head, head[1].center().x, channel)

        # capacitors
        cap_top = self.channels["caps"]["vss"] - 5.6
        for x, size, top_x, bottom_x, nets in (
                (-74, 35, 8, 14, ("pc", "outp")), (39, 35, 27, 21, ("pc", "outn")),
                (-35, 33, 4.5, 16.5, ("x1p", "zp")), (2, 33, 28.5, 16.5, ("x1n", "zn"))):
            terminals = self.mim(x, cap_top - size, size, top_x, bottom_x, up=True)
            self.drop(nets[0], terminals["top"], x + top_x, "caps")
            self.drop(nets[1], terminals["bottom"], x + bottom_x, "caps")
        cap_top -= 35 + 2.2
        self.channel("bottom", cap_top - 20 - 5.6, ["x1p", "x1n", "cmn", "senp", "senn", "cms"])
        for x, top_x, bottom_x, nets in (
                (-47, 6, 14, ("x1p", "cmn")), (27, 14, 6, ("x1n", "cmn")),
                (-23, 6, 14, ("senp", "cms")), (3, 14, 6, ("senn", "cms"))):
            terminals = self.mim(x, cap_top - 20, 20, top_x, bottom_x)
            self.drop(nets[0], terminals["top"], x + top_x, "bottom")
            self.drop(nets[1], terminals["bottom"], x + bottom_x, "bottom")

        # spines
        reach = {
            "vss": ["bias", "rtop", "caps"], "vdda": ["bias"], "pb": ["bias", "power"], "nb": ["bias", "load"],
            "enb": ["bias", "load"], "inp": ["bias", "pair", "caps"], "x1p": ["pair", "load", "caps", "bottom"],
            "outp": ["bias", "power", "load", "rtop", "caps"], "senp": ["bias", "caps", "bottom"],
            "cms": ["bias", "rtop", "bottom"], "cmn": ["bias", "load", "rtop", "bottom"],
            "hinp": ["bias", "caps"], "houtp": ["bias", "caps"], "co": ["bias", "caps"], "n2": ["bias", "caps"],
            "pc": ["bias", "power", "caps"],
        }
        mirror = {"inn": "inp", "x1n": "x1p", "outn": "outp", "senn": "senp", "hinn": "hinp", "houtn": "houtp"}
        ties = {"vss": vss_bias + [vss_pair, vss_load], "vdda": [vdda_power]}
        for (side, net), x in spine.items():
            extra = ties.get(net, []) + ([vdda_bias] if (side, net) == (-1, "vdda") else [])
            self.riser(net, x, reach[mirror.get(net, net)], extra)

        # pins
        pins = {}
        for x, net in ((-46, "inp"), (-51, "outp"), (-56, "senp"), (-61, "vss"), (-66, "en"), (-43.0, "ibias"),
                       (46, "inn"), (51, "outn"), (56, "senn"), (61, "vdda"), (66, "hold"), (71, "vcm")):
            pins[net] = self.pin(net, x, "bias", 0.0)

        self.finish_channels()
        shift = db.DVector(-self.cell.dbbox().left, -self.cell.dbbox().bottom)
        self.cell.transform(db.DTrans(shift))
        pins = {net: (layer, box.moved(shift)) for net, (layer, box) in pins.items()}
        return self.cell, pins


def draw(layout):
    return Ota(layout).build()


if __name__ == "__main__":
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    cell, pins = draw(layout)
    for name, (layer, box) in pins.items():
        number = LAYERS[layer][0]
        cell.shapes(layout.layer(number, 25)).insert(db.DText(name, box.center().x, box.center().y))
    layout.write(output)
