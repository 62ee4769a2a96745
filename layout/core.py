import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import lo_buffer
import mixer
import ota
import tia_network

LAYERS = {"Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0)}
PIN_PURPOSE = 2
LABEL_PURPOSE = 25

VIA = 0.19
VIA_SPACE = 0.22
VIA_SPACE_ARRAY = 0.29

MIXER_GAP = 36.0
NETWORK_GAP = 10.0
TIA_GAP = 20.0

BF = 5.0
RISER = 4.0
SUPPLY = 8.0
PORT = 3.0
SPACE = 2.0
PIN = 2.0

# LO band over the mixers, from the mixers' gate pins up
GATE_RUN = 6.0
BUS_GAP = 4.0
VDDD_BUS = 4.0
PIN_RUN = 4.0
SUPPLY_RISER = 4.0

# The 270 risers step outward before the bus. Without the step the ip and qp take-offs
# (and in and qn) fall on the same x, because the four baseband pins are evenly spaced.
JOG = 12.0

# channel over the TIAs, from the bottom up
LEVELS = [
    ("vss", SUPPLY), ("vdda", SUPPLY), ("hold", 2.0), ("ota_on", 2.0), ("vcm", 2.0), ("ibias", 2.0),
    ("out_n", 3.0), ("out_p", 3.0), ("bf_n", BF), ("bf_p", BF),
    ("feed_qn", BF), ("feed_qp", BF), ("feed_in", BF), ("feed_ip", BF),
]
SHARED = ["vss", "vdda", "hold", "ota_on", "vcm"]

# bus tracks, from the top
TRACKS = ["ip", "in", "qp", "qn"]
STRAIGHT = {"0": "ip", "90": "qp", "180": "in", "270": "qn"}
SWAPPED = {"0": "in", "90": "qn", "180": "ip", "270": "qp"}

# port risers of each TIA, from its middle
PORTS = {"bf_n": -30.0, "bf_p": 0.0, "ibias": 30.0, "out_p": 40.0, "out_n": 50.0}
PORT_NAMES = {
    "i": {"bf_p": "bf_ip", "bf_n": "bf_in", "out_p": "out_ip", "out_n": "out_in", "ibias": "ibias_i"},
    "q": {"bf_p": "bf_qp", "bf_n": "bf_qn", "out_p": "out_qp", "out_n": "out_qn", "ibias": "ibias_q"},
}


def snap(value):
    return round(value / 0.005) * 0.005


def draw(layout):
    cell = layout.create_cell("core")
    index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
    pins = {}

    def rect(layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        cell.shapes(index[layer]).insert(box)
        return box

    def hwire(x1, x2, y, width):
        return rect("Metal3", x1, y - width / 2, x2, y + width / 2)

    def vwire(x, y1, y2, width):
        return rect("Metal4", x - width / 2, y1, x + width / 2, y2)

    def vias(box, margin=0.1):
        # arrays above 3 by 3 need the wider spacing
        width, height = box.width() - 2 * margin, box.height() - 2 * margin
        space = VIA_SPACE
        columns = int((width + space) / (VIA + space) + 1e-6)
        rows = int((height + space) / (VIA + space) + 1e-6)
        if columns > 3 and rows > 3:
            space = VIA_SPACE_ARRAY
            columns = int((width + space) / (VIA + space) + 1e-6)
            rows = int((height + space) / (VIA + space) + 1e-6)
        pitch = VIA + space
        x0 = box.center().x - (columns - 1) * pitch / 2
        y0 = box.center().y - (rows - 1) * pitch / 2
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * pitch, y0 + j * pitch
                rect("Via3", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def cross(x, width, y, height):
        vias(db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))

    def place(child, child_pins, trans):
        cell.insert(db.DCellInstArray(child.cell_index(), trans))
        return {name: box.transformed(trans) for name, (layer, box) in child_pins.items()}

    # blocks
    buffer_cell, buffer_pins = lo_buffer.draw(layout)
    mixer_cell, mixer_pins = mixer.draw(layout)
    ota_cell, ota_pins = ota.draw(layout)
    network_cell, network_pins = tia_network.draw(layout)
    buffer_box, mixer_box, ota_box, network_box = (
        block.dbbox() for block in (buffer_cell, mixer_cell, ota_cell, network_cell))

    # TIAs side by side, tops level
    tia_width = ota_box.width() + NETWORK_GAP + network_box.width()
    top = max(ota_box.height(), network_box.height())
    width = 2 * tia_width + TIA_GAP
    centre = width / 2
    tias = []
    for path, left in (("i", 0.0), ("q", tia_width + TIA_GAP)):
        amplifier = place(ota_cell, ota_pins, db.DTrans(db.DVector(left - ota_box.left, top - ota_box.top)))
        network_left = left + ota_box.width() + NETWORK_GAP
        network = place(network_cell, network_pins, db.DTrans(db.DVector(network_left - network_box.left, top - network_box.top)))
        tias.append((path, left, amplifier, network))

    # channel, bus and mixer rows
    level = {}
    y = top + 4.0
    for name, wire in LEVELS:
        level[name] = (y + wire / 2, wire)
        y += wire + SPACE
    bus_bottom = y - SPACE + 4.0
    track = {node: bus_bottom + BF / 2 + (len(TRACKS) - 1 - k) * (BF + SPACE) for k, node in enumerate(TRACKS)}
    bus_top = bus_bottom + len(TRACKS) * (BF + SPACE) - SPACE
    jog_y = bus_top + 4.0
    mixer_bottom = jog_y + 6.0
    mixer_top = mixer_bottom + mixer_box.height()
    buffer_bottom = mixer_top + GATE_RUN
    bus_y = buffer_bottom + buffer_box.height() + BUS_GAP + VDDD_BUS / 2
    height = bus_y + VDDD_BUS / 2 + PIN_RUN

    # mixers mirrored about the centre line
    inner = MIXER_GAP / 2
    elements = [
        ("1", -1, STRAIGHT, place(mixer_cell, mixer_pins, db.DTrans(db.DTrans.R180, db.DVector(centre - inner, mixer_top)))),
        ("2", 1, SWAPPED, place(mixer_cell, mixer_pins, db.DTrans(db.DTrans.M0, db.DVector(centre + inner, mixer_top)))),
    ]

    # baseband risers, every one across all four tracks
    taps = {node: [] for node in TRACKS}
    for element, outward, wiring, block in elements:
        for phase in mixer.PHASES:
            pin = block["b" + phase]
            x = pin.center().x
            end = x + outward * JOG if phase == "270" else x
            vias(pin)
            vwire(x, jog_y - RISER / 2, pin.top, RISER)
            rect("Metal4", min(x, end) - RISER / 2, jog_y - RISER / 2, max(x, end) + RISER / 2, jog_y + RISER / 2)
            vwire(end, bus_bottom, jog_y + RISER / 2, RISER)
            node = wiring[phase]
            cross(end, RISER, track[node], BF)
            taps[node].append(end)
    for node in TRACKS:
        hwire(min(taps[node]) - RISER / 2, max(taps[node]) + RISER / 2, track[node], BF)

    # Each take-off sits midway between the two taps of its track, so both mixers see the same
    # length. The feeds land at the same place in the I and the Q TIA, and the landing is moved
    # off the middle by half the difference of the two drops, so the I and Q paths are equal too.
    take_off = {node: sum(taps[node]) / 2 for node in TRACKS}
    landing = {}
    for side, nodes in (("p", ("ip", "qp")), ("n", ("in", "qn"))):
        feeds = [level["feed_" + node][0] for node in nodes]
        offset = (tia_width + take_off[nodes[0]] + take_off[nodes[1]] + feeds[0] - feeds[1]) / 2 - centre
        below = level["bf_" + side][0]
        for node, (path, left, amplifier, network) in zip(nodes, tias):
            feed = level["feed_" + node][0]
            x, drop = take_off[node], left + offset
            landing[path + side] = drop
            vwire(x, feed - BF / 2, track[node] + BF / 2, RISER)
            cross(x, RISER, track[node], BF)
            cross(x, RISER, feed, BF)
            hwire(min(x, drop) - BF / 2, max(x, drop) + BF / 2, feed, BF)
            vwire(drop, below - BF / 2, feed + BF / 2, BF)
            cross(drop, BF, feed, BF)
            cross(drop, BF, below, BF)

    # drops from the channel to block pins
    def hookup(name, boxes, extra=(), reach=()):
        y, wire = level[name]
        for box in boxes:
            rect("Metal4", box.left, box.bottom, box.right, y + wire / 2)
            vias(box)
            vias(db.DBox(box.left, y - wire / 2, box.right, y + wire / 2))
        for x, size in extra:
            cross(x, size, y, wire)
        ends = [box.left for box in boxes] + [box.right for box in boxes]
        ends += [x + sign * size / 2 for x, size in extra for sign in (-1, 1)] + list(reach)
        hwire(min(ends), max(ends), y, wire)

    tia_pins = {}
    for path, left, amplifier, network in tias:
        middle = left + tia_width / 2
        groups = {
            "bf_p": [amplifier["inp"], network["inp"]],
            "bf_n": [amplifier["inn"], network["inn"]],
            "out_p": [amplifier["outp"], amplifier["senp"], network["outp"]],
            "out_n": [amplifier["outn"], amplifier["senn"], network["outn"]],
            "ibias": [amplifier["ibias"]],
        }
        for name, boxes in groups.items():
            x = middle + PORTS[name]
            size = 2.0 if name == "ibias" else PORT
            y = level[name][0]
            extra = [(x, size)]
            if name in ("bf_p", "bf_n"):
                extra.append((landing[path + name[-1]], BF))
            hookup(name, boxes, extra)
            vwire(x, y - level[name][1] / 2, height, size)
            pins[PORT_NAMES[path][name]] = ("Metal4", db.DBox(x - size / 2, height - PIN, x + size / 2, height))
        for name, pin in (("vss", "vss"), ("vdda", "vdda"), ("hold", "hold"), ("ota_on", "en"), ("vcm", "vcm")):
            tia_pins.setdefault(name, []).append(amplifier[pin])

    # network grounds, down the edges of each network where its Metal4 is free
    ground = []
    for *_, network in tias:
        strip = network["vss"]
        for x in (strip.left + 6.0, strip.right - 6.0):
            vwire(x, strip.bottom, level["vss"][0] + SUPPLY / 2, 6.0)
            vias(db.DBox(x - 3.0, strip.bottom, x + 3.0, strip.top))
            ground.append((x, 6.0))

    # rf up the centre gap, and mixer grounds outward to the channel
    rf_strips, vss_risers = [], []
    for element, outward, wiring, block in elements:
        rf = block["rf"]
        edge = rf.left if outward > 0 else rf.right
        far = edge - outward * 6.0
        strip = sorted((edge - outward, far))
        rect("Metal3", rf.center().x, rf.bottom, far, rf.top)
        rect("Metal3", strip[0], rf.bottom, strip[1], height)
        pins["rf" + element] = ("Metal3", db.DBox(strip[0], height - PIN, strip[1], height))
        rf_strips.append(strip)

        vss = block["vss"]
        edge = vss.left if outward < 0 else vss.right
        x = edge + outward * 12.0
        rect("Metal3", vss.center().x, vss.bottom, x + outward * RISER / 2, vss.top)
        vwire(x, level["vss"][0] - SUPPLY / 2, vss.top, RISER)
        vias(db.DBox(x - RISER / 2, vss.bottom, x + RISER / 2, vss.top))
        ground.append((x, RISER))
        vss_risers.append((x, vss.top))

    # LO buffers over their mixers, mirrored like them. Every chain's output lands straight
    # on its gate, so the eight gate runs are alike.
    out_x = buffer_pins["out0"][1].center().x
    vddd_risers = []
    for (element, outward, wiring, block), (riser_x, riser_top) in zip(elements, vss_risers):
        gate_x = block["g0"].center().x
        if outward > 0:
            trans = db.DTrans(db.DVector(gate_x - out_x, buffer_bottom - buffer_box.bottom))
        else:
            trans = db.DTrans(db.DTrans.M90, db.DVector(gate_x + out_x, buffer_bottom - buffer_box.bottom))
        buffer = place(buffer_cell, buffer_pins, trans)
        outline = buffer_box.transformed(trans)
        for left, right in rf_strips:
            if right > outline.left and left < outline.right:
                raise ValueError(f"rf strip {left:.2f} to {right:.2f} runs under LO buffer {element}")
        for phase in mixer.PHASES:
            gate, output = block["g" + phase], buffer["out" + phase]
            if abs(gate.center().x - output.center().x) > 1e-3:
                raise ValueError(f"LO buffer {element} output {phase} is off its gate")
            rect("Metal3", output.left, gate.top, output.right, output.bottom)
            entry = buffer["in" + phase]
            rect("Metal3", entry.left, entry.top, entry.right, height)
            pins[f"lo{element}_{phase}"] = ("Metal3", db.DBox(entry.left, height - PIN, entry.right, height))

        # ground from the bar out to the mixer's ground riser, which rises to meet it
        bar = buffer["vss"]
        edge = bar.right if outward > 0 else bar.left
        rect("Metal3", edge, bar.bottom, riser_x + outward * RISER / 2, bar.top)
        vwire(riser_x, riser_top, bar.top, RISER)
        vias(db.DBox(riser_x - RISER / 2, bar.bottom, riser_x + RISER / 2, bar.top))

        # supply from the bar out past the ground riser, and up to the bus
        bar = buffer["vddd"]
        edge = bar.right if outward > 0 else bar.left
        x = riser_x + outward * (RISER + SPACE + SUPPLY_RISER / 2)
        rect("Metal3", edge, bar.bottom, x + outward * SUPPLY_RISER / 2, bar.top)
        vwire(x, bar.bottom, bus_y + VDDD_BUS / 2, SUPPLY_RISER)
        vias(db.DBox(x - SUPPLY_RISER / 2, bar.bottom, x + SUPPLY_RISER / 2, bar.top))
        vddd_risers.append(x)
    rect("Metal4", min(vddd_risers) - SUPPLY_RISER / 2, bus_y - VDDD_BUS / 2,
         max(vddd_risers) + SUPPLY_RISER / 2, bus_y + VDDD_BUS / 2)
    vwire(centre, bus_y, height, SUPPLY_RISER)
    pins["vddd"] = ("Metal4", db.DBox(centre - SUPPLY_RISER / 2, height - PIN, centre + SUPPLY_RISER / 2, height))

    # shared nets, ports on the left edge
    for name in SHARED:
        hookup(name, tia_pins[name], ground if name == "vss" else (), reach=(0.0,))
        y, wire = level[name]
        pins[name] = ("Metal3", db.DBox(0.0, y - wire / 2, PIN, y + wire / 2))

    return cell, pins


if "output" in globals():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    cell, pins = draw(layout)
    for name, (layer, box) in pins.items():
        number = LAYERS[layer][0]
        cell.shapes(layout.layer(number, PIN_PURPOSE)).insert(box)
        cell.shapes(layout.layer(number, LABEL_PURPOSE)).insert(db.DText(name, box.center().x, box.center().y))
    layout.write(output)
