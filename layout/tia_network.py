import klayout.db as db

# bypass units per baseband node, 5 to 8
UNITS_PER_NODE = 6

BYPASS_SIDE = 57.65
FEEDBACK_SIDE = 57.5
PLATE_INSET = 0.475
PLATE_MARGIN = 0.6

STRAP = 5.0
STRAP_GAP = 2.0
MIM_GAP = 1.6
ROW_GAP = 3.0
EDGE = 2.0
ARRAY_BOTTOM = 12.0

LAYERS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}
PIN_LAYERS = {"Metal3": (30, 2)}


def draw(layout):
    layout.technology_name = "sg13g2"
    cell = layout.create_cell("tia_network")

    def rect(metal, x0, y0, x1, y1):
        cell.shapes(layout.layer(*LAYERS[metal])).insert(db.DBox(x0, y0, x1, y1))

    def device(name, params, x, y):
        pcell = layout.create_cell(name, "SG13_dev", params)
        cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(x, y)))

    def via(bottom, top, x, y, columns, rows, top_columns=1, top_rows=1):
        device("via_stack", {"b_layer": bottom, "t_layer": top,
                             "vn_columns": columns, "vn_rows": rows,
                             "vt1_columns": top_columns, "vt1_rows": top_rows}, x, y)

    def mim(side, x, y):
        device("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)

    # columns and straps
    single_gap = 2 * MIM_GAP + STRAP
    double_gap = 2 * MIM_GAP + 2 * STRAP + STRAP_GAP
    column_x = [EDGE + STRAP + MIM_GAP]
    for gap in (single_gap, double_gap, single_gap):
        column_x.append(column_x[-1] + BYPASS_SIDE + gap)
    width = column_x[3] + BYPASS_SIDE + MIM_GAP + STRAP + EDGE
    middle = width / 2

    def mirror(x):
        return width - x

    def both(metal, x0, y0, x1, y1):
        rect(metal, x0, y0, x1, y1)
        rect(metal, mirror(x1), y0, mirror(x0), y1)

    # straps between the columns, both nodes in the centre gap
    first = column_x[0] + BYPASS_SIDE + MIM_GAP
    center = column_x[1] + BYPASS_SIDE + MIM_GAP
    straps = {
        "gap0": EDGE,
        "gap1": first,
        "gap2p": center,
        "gap2n": mirror(center + STRAP),
        "gap3": mirror(first + STRAP),
        "gap4": mirror(EDGE + STRAP),
    }
    sides = [("gap0", "gap1"), ("gap1", "gap2p"), ("gap2n", "gap3"), ("gap3", "gap4")]
    inp_sides = (0, 1, 1, 0)

    # bypass array
    rows = UNITS_PER_NODE // 2
    pitch = BYPASS_SIDE + ROW_GAP
    sheet_top = ARRAY_BOTTOM + (rows - 1) * pitch + BYPASS_SIDE + PLATE_MARGIN
    landing = (sheet_top + 1.0, sheet_top + 5.0)
    track_b = (sheet_top + 7.0, sheet_top + 12.0)
    track_a = (sheet_top + 14.0, sheet_top + 19.0)

    for row in range(rows):
        y = ARRAY_BOTTOM + row * pitch
        for column, x in enumerate(column_x):
            mim(BYPASS_SIDE, x, y)
            side = inp_sides[column] if (row + column) % 2 == 0 else 1 - inp_sides[column]
            strap = straps[sides[column][side]]
            plate = (y + PLATE_INSET, y + BYPASS_SIDE - PLATE_INSET)
            if strap > x:
                rect("TopMetal1", x + BYPASS_SIDE - 1.0, plate[0], strap + STRAP, plate[1])
            else:
                rect("TopMetal1", strap, plate[0], x + 1.0, plate[1])

    # bottom plates and vss strap
    rect("Metal5", EDGE, 5.0, width - EDGE, sheet_top)
    rect("Metal3", 0.0, 0.0, width, 10.0)
    stacks = int((width - 10.0) // 25.0)
    for index in range(stacks):
        x = middle + (index - (stacks - 1) / 2) * 25.0
        via("Metal3", "Metal5", x, 7.5, 40, 8)
        via("Metal1", "Metal3", x, 0.6, 8, 1)

    # straps up to the node tracks
    strap_bottom = ARRAY_BOTTOM + PLATE_INSET
    both("TopMetal1", straps["gap0"], strap_bottom, straps["gap0"] + STRAP, track_a[1])
    both("TopMetal1", straps["gap1"], strap_bottom, straps["gap1"] + STRAP, track_b[1])
    rect("TopMetal1", straps["gap2p"], strap_bottom, straps["gap2p"] + STRAP, track_a[1])
    rect("TopMetal1", straps["gap2n"], strap_bottom, straps["gap2n"] + STRAP, landing[1])

    # node tracks
    both("TopMetal1", straps["gap0"], track_a[0], straps["gap2p"] + STRAP, track_a[1])
    rect("TopMetal1", straps["gap2p"], track_b[0], straps["gap3"] + STRAP, track_b[1])
    inn_end = straps["gap2p"] - STRAP_GAP
    rect("TopMetal1", straps["gap1"], track_b[0], inn_end, track_b[1])

    # Only the inn side drops to Metal5 where the two nodes cross at the centre. Every
    # other piece of the two nodes is a mirror image on the same metal.
    riser_x = straps["gap2n"] + STRAP / 2
    rect("Metal5", inn_end - STRAP, track_b[0], straps["gap2n"] + STRAP, track_b[1])
    rect("Metal5", straps["gap2n"], landing[0], straps["gap2n"] + STRAP, track_a[1])
    for x, y in ((inn_end - STRAP / 2, sum(track_b) / 2),
                 (riser_x, sum(track_a) / 2),
                 (riser_x, sum(landing) / 2)):
        via("Metal5", "TopMetal1", x, y, 1, 1, 5, 4)

    # feedback capacitors
    feedback_y = track_a[1] + ROW_GAP
    offset = (BYPASS_SIDE - FEEDBACK_SIDE) / 2
    for x in (column_x[1] + offset, column_x[2] + offset):
        mim(FEEDBACK_SIDE, x, feedback_y + offset)
        rect("TopMetal1", x + PLATE_INSET, track_a[0], x + FEEDBACK_SIDE - PLATE_INSET,
             feedback_y + offset + 2.0)

    # odd unit count puts one unit per node beside the feedback pair
    if UNITS_PER_NODE % 2:
        for x in (column_x[0], column_x[3]):
            mim(BYPASS_SIDE, x, feedback_y)
            rect("TopMetal1", x + PLATE_INSET, track_a[0], x + BYPASS_SIDE - PLATE_INSET,
                 feedback_y + 2.0)
            rect("Metal5", x + 16.0, sheet_top - 1.0, x + BYPASS_SIDE - 16.0, feedback_y)

    # feedback resistors, dummy at each end
    # Each resistor stays one segment. Two series segments would add two contact heads
    # of about 17 ohm each and raise the value by 3.5 %.
    top = feedback_y + BYPASS_SIDE
    height = top + 20.0
    resistor_y = top + 5.0
    rppd = {"w": "2u", "l": "7.45u", "b": 0}
    for x in (middle - 5.5, middle - 2.5):
        device("rppd", rppd, x, resistor_y)
        device("rppd", rppd, mirror(x + 2.0), resistor_y)
        both("Metal1", x + 0.02, resistor_y - 1.5, x + 1.98, resistor_y - 0.13)
        both("Metal1", x + 0.02, resistor_y + 7.58, x + 1.98, resistor_y + 9.0)
    both("Metal1", middle - 6.5, resistor_y - 1.5, middle - 5.0, resistor_y - 0.9)
    both("Metal1", middle - 6.5, resistor_y + 8.4, middle - 5.0, resistor_y + 9.0)
    both("Metal1", middle - 6.5, resistor_y - 1.5, middle - 5.8, height - 0.3)

    # input and output stacks, and their pins
    input_x, output_x = middle - 15.2, middle - 29.2
    input_y, output_y = top + 4.0, resistor_y + 8.5
    for x in (input_x, mirror(input_x)):
        rect("TopMetal1", x - 2.5, top - 1.4, x + 2.5, input_y)
        via("Metal2", "TopMetal1", x, input_y, 10, 10, 5, 5)
    for x in (output_x, mirror(output_x)):
        rect("Metal5", x - 2.3, top - 1.0, x + 2.3, output_y)
        via("Metal2", "Metal5", x, output_y, 10, 10)
    for x in (middle - 1.5, mirror(middle - 1.5)):
        via("Metal1", "Metal2", x, resistor_y - 1.0, 4, 2)
        via("Metal1", "Metal2", x, resistor_y + 8.5, 4, 2)
    both("Metal2", input_x, resistor_y - 1.5, middle - 1.5, resistor_y - 0.5)
    both("Metal2", output_x, resistor_y + 8.0, middle - 1.5, resistor_y + 9.0)
    both("Metal3", input_x - 2.5, input_y, input_x + 2.5, height)
    both("Metal3", output_x - 2.5, output_y, output_x + 2.5, height)

    # substrate ring
    tap = {"w": f"{width - 0.2:.2f}u", "l": "1u"}
    device("ptap1", tap, 0.1, 0.1)
    device("ptap1", tap, 0.1, height - 1.1)
    side_tap = {"w": "1u", "l": f"{height - 3.0:.2f}u"}
    device("ptap1", side_tap, 0.1, 1.5)
    device("ptap1", side_tap, width - 1.1, 1.5)
    both("Metal1", 0.3, 0.5, 0.9, 2.0)
    both("Metal1", 0.3, height - 2.0, 0.9, height - 0.5)

    pin_depth = 3.0
    pins = {
        "inp": ("Metal3", db.DBox(input_x - 2.5, height - pin_depth, input_x + 2.5, height)),
        "inn": ("Metal3", db.DBox(mirror(input_x) - 2.5, height - pin_depth, mirror(input_x) + 2.5, height)),
        "outp": ("Metal3", db.DBox(mirror(output_x) - 2.5, height - pin_depth, mirror(output_x) + 2.5, height)),
        "outn": ("Metal3", db.DBox(output_x - 2.5, height - pin_depth, output_x + 2.5, height)),
        "vss": ("Metal3", db.DBox(0.0, 0.0, width, 4.0)),
    }
    return cell, pins


if "output" in globals():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    cell, pins = draw(layout)
    for name, (metal, box) in pins.items():
        pin_layer = layout.layer(*PIN_LAYERS[metal])
        cell.shapes(pin_layer).insert(box)
        cell.shapes(pin_layer).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))
    layout.write(output)
