import klayout.db as db

CELL = "mixer"
PHASES = ["0", "90", "180", "270"]

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
}
PIN_LAYERS = {"Metal3": (30, 2)}
LABEL_LAYERS = {"Metal3": (30, 25)}

# switch as the nmos pcell draws it: 24 fingers of 2 um, contact strips on a 0.51 um pitch
FINGERS = 24
WIDTH = "48u"
PITCH = 0.51
DEVICE_WIDTH = round(FINGERS * PITCH + 0.3, 3)
DEVICE_HEIGHT = 2.0
CENTRE = DEVICE_WIDTH / 2

CUT = 0.16
VIA = 0.19
VIA_SPACE = 0.22
VIA_SPACE_ARRAY = 0.29

RING = 0.48
RING_GAP = 0.6
SWITCH_PITCH = DEVICE_WIDTH + 2 * RING_GAP + RING

WIRE = 4.0
JOINT = 3.0
TRUNK_WIDTH = 5.0
GATE_WIRE = 0.6
RISER_OFFSET = 2.8
RUN_ON = RISER_OFFSET + GATE_WIRE / 2 + 0.9
PAD = 2.0
SPACE = 0.5

# vertical plan, from the top pins down to the gate pins
TOP = 5.5
RING_TOP = (DEVICE_HEIGHT + 0.6, DEVICE_HEIGHT + 0.6 + RING)
RING_BOTTOM = (-1.0 - RING, -1.0)
BRANCH = (-2.0 - WIRE, -2.0)
STEM = (BRANCH[0] - SPACE - WIRE, BRANCH[0] - SPACE)
TRUNK = (STEM[0] - SPACE - TRUNK_WIDTH, STEM[0] - SPACE)
BOTTOM = TRUNK[0] - SPACE - PAD


def box(cell, layout, layer, x1, y1, x2, y2):
    index = layout.layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut_row(cell, layout, layer, size, pitch, x1, x2, y):
    count = int((x2 - x1 - size) / pitch + 1e-6) + 1
    start = (x1 + x2) / 2 - (count - 1) * pitch / 2
    for n in range(count):
        x = round(start + n * pitch, 3)
        box(cell, layout, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cut_column(cell, layout, layer, size, pitch, x, y1, y2):
    count = int((y2 - y1 - size) / pitch + 1e-6) + 1
    start = (y1 + y2) / 2 - (count - 1) * pitch / 2
    for n in range(count):
        y = round(start + n * pitch, 3)
        box(cell, layout, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_array(cell, layout, layer, x1, y1, x2, y2, margin=0.1):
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
            x, y = round(x0 + i * pitch, 3), round(y0 + j * pitch, 3)
            box(cell, layout, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def draw_switch(cell, layout, device, x):
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, 0)))
    centre = x + CENTRE

    # source and drain straps, rf on the lower half and baseband on the upper
    strips = [x + 0.15 + PITCH * k for k in range(FINGERS + 1)]
    for k, strip in enumerate(strips):
        box(cell, layout, "Metal1", strip - 0.105, 0, strip + 0.105, DEVICE_HEIGHT)
        rows = (0.23, 0.64) if k % 2 else (1.36, 1.77)
        for y in rows:
            box(cell, layout, "Via1", strip - VIA / 2, y - VIA / 2, strip + VIA / 2, y + VIA / 2)
        rows = (1.36, 1.77) if k % 2 else (0.23, 0.64)
        for y in rows:
            box(cell, layout, "Via2", strip - VIA / 2, y - VIA / 2, strip + VIA / 2, y + VIA / 2)
    for layer in ("Metal2", "Metal3"):
        box(cell, layout, layer, x, 0, x + DEVICE_WIDTH, 0.87)
        box(cell, layout, layer, x, 1.13, x + DEVICE_WIDTH, DEVICE_HEIGHT)

    # gate bar
    first, last = x + 0.255, x + DEVICE_WIDTH - 0.255
    box(cell, layout, "GatPoly", first, -0.62, last, -0.10)
    box(cell, layout, "Metal1", first, -0.60, last, -0.34)
    box(cell, layout, "Metal2", first, -0.615, last, -0.325)
    for j in range(FINGERS):
        finger = x + 0.405 + PITCH * j
        box(cell, layout, "Cont", finger - CUT / 2, -0.55, finger + CUT / 2, -0.39)
        if j < FINGERS - 1:
            between = finger + PITCH / 2
            box(cell, layout, "Via1", between - VIA / 2, -0.565, between + VIA / 2, -0.375)

    # gate riser and pin
    riser = centre - RISER_OFFSET
    box(cell, layout, "Metal2", riser - GATE_WIRE / 2, BOTTOM + PAD, riser + GATE_WIRE / 2, -0.615)
    gate_pin = db.DBox(riser - PAD / 2, BOTTOM, riser + PAD / 2, BOTTOM + PAD)
    for layer in ("Metal2", "Metal3"):
        box(cell, layout, layer, gate_pin.left, gate_pin.bottom, gate_pin.right, gate_pin.top)
    via_array(cell, layout, "Via2", gate_pin.left, gate_pin.bottom, gate_pin.right, gate_pin.top)

    # rf drop and baseband riser
    box(cell, layout, "Metal3", centre - WIRE / 2, BRANCH[1], centre + WIRE / 2, 0.87)
    box(cell, layout, "Metal3", centre - WIRE / 2, 1.13, centre + WIRE / 2, TOP)
    baseband_pin = db.DBox(centre - WIRE / 2, TOP - PAD, centre + WIRE / 2, TOP)
    return gate_pin, baseband_pin


def draw_ring(cell, layout, left, right):
    columns = [left + n * SWITCH_PITCH for n in range(5)]
    for layer in ("Activ", "Metal1"):
        for y1, y2 in (RING_BOTTOM, RING_TOP):
            box(cell, layout, layer, left, y1, right + RING, y2)
        for column in columns:
            box(cell, layout, layer, column, RING_BOTTOM[0], column + RING, RING_TOP[1])
    for y1, y2 in (RING_BOTTOM, RING_TOP):
        box(cell, layout, "pSD", left - 0.03, y1 - 0.03, right + RING + 0.03, y2 + 0.03)
        cut_row(cell, layout, "Cont", CUT, 0.5, left + 0.1, right + RING - 0.1, (y1 + y2) / 2)
    for column in columns:
        box(cell, layout, "pSD", column - 0.03, RING_BOTTOM[0] - 0.03, column + RING + 0.03, RING_TOP[1] + 0.03)
        cut_column(cell, layout, "Cont", CUT, 0.5, column + RING / 2, RING_BOTTOM[1] + 0.2, RING_TOP[0] - 0.2)


def draw(layout):
    cell = layout.create_cell(CELL)
    device = layout.create_cell("nmos", "SG13_dev", {"w": WIDTH, "l": "0.13u", "ng": FINGERS})
    pins = {}

    # four switches in a row, centred on the rf node
    centres = [(n - 1.5) * SWITCH_PITCH for n in range(4)]
    for phase, centre in zip(PHASES, centres):
        gate_pin, baseband_pin = draw_switch(cell, layout, device, centre - CENTRE)
        pins["g" + phase] = ("Metal3", gate_pin)
        pins["b" + phase] = ("Metal3", baseband_pin)

    # guard ring
    ring_left = centres[0] - CENTRE - RING_GAP - RING
    ring_right = centres[3] + CENTRE + RING_GAP
    draw_ring(cell, layout, ring_left, ring_right)

    # rf tree
    # every path from the root to a switch is half the stem and half a branch long. the branches,
    # the stem and the trunk run on past the outer gate risers, and the joints stay narrow, so
    # that every riser crosses the same rf metal and the four gates see the same coupling to rf.
    half = SWITCH_PITCH / 2
    for side in (-1, 1):
        inner, outer = side * (half - RUN_ON), side * (3 * half + RUN_ON)
        box(cell, layout, "Metal3", inner, BRANCH[0], outer, BRANCH[1])
        box(cell, layout, "Metal3", side * SWITCH_PITCH - JOINT / 2, STEM[1], side * SWITCH_PITCH + JOINT / 2, BRANCH[0])
    reach = 3 * half + RUN_ON
    box(cell, layout, "Metal3", -reach, STEM[0], reach, STEM[1])
    box(cell, layout, "Metal3", -JOINT / 2, TRUNK[1], JOINT / 2, STEM[0])
    left = ring_left - 1.5
    right = ring_right + RING + 1.5
    box(cell, layout, "Metal3", left, TRUNK[0], centres[3] - RISER_OFFSET + (RUN_ON - RISER_OFFSET), TRUNK[1])
    pins["rf"] = ("Metal3", db.DBox(left, TRUNK[0], left + PAD, TRUNK[1]))

    # vss tap to the ring
    vss_pin = db.DBox(right - PAD, -0.2, right, -0.2 + PAD)
    for layer in ("Metal1", "Metal2", "Metal3"):
        box(cell, layout, layer, vss_pin.left, vss_pin.bottom, vss_pin.right, vss_pin.top)
    for layer in ("Via1", "Via2"):
        via_array(cell, layout, layer, vss_pin.left, vss_pin.bottom, vss_pin.right, vss_pin.top)
    pins["vss"] = ("Metal3", vss_pin)

    # lower left corner of the outline to the origin
    shift = db.DTrans(-left, -BOTTOM)
    cell.transform(shift)
    pins = {name: (layer, area.transformed(shift)) for name, (layer, area) in pins.items()}
    return cell, pins


if "output" in globals():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    cell, pins = draw(layout)
    for name, (layer, area) in pins.items():
        cell.shapes(layout.layer(*PIN_LAYERS[layer])).insert(area)
        label = db.DText(name, db.DTrans(area.center().x, area.center().y))
        cell.shapes(layout.layer(*LABEL_LAYERS[layer])).insert(label)
    layout.write(output)
