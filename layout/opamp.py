from layout import kit
from layout.rows import (BLOCK_GAP, TIE_GAP, TIE_WIDTH, TRACK, WELL_MARGIN, Layout, device,
                         draw_row, draw_trunks, matched_rows, single, thick_oxide, tie_strip,
                         trunk_positions)

NAME = "khobridge_opamp"
SCHEMATIC = kit.ROOT / "cells" / f"{NAME}.sp"

# CHANNEL
TRUNK_GAP = 1.0
TRUNKS = [("vss", 2.0), ("vdda", 2.0), ("tail", 1.0), ("mirror", 1.0), ("first", 1.0),
          ("ibias", 1.0), ("inp", 1.0), ("inn", 1.0), ("pwr", 1.0), ("pwr_b", 1.0),
          ("comp", 2.4), ("out", 2.4)]
CAP_GAP = 3.0          # plate to plate in the Miller tile
MIM_MAX_AREA = 5625.0  # largest MIM device, um2 (MIM.g)


# DRAWING
def draw():
    ports, devices = kit.read_subckt(SCHEMATIC, NAME)
    expected = ["inp", "inn", "out", "ibias", "pwr", "pwr_b", "vdda", "vss"]
    if sorted(ports) != sorted(expected):
        raise kit.LayoutError(f"{NAME} ports {ports} are not {expected}")
    # estimated wire loads are not drawn; extraction stands in for them
    devices = {name: entry for name, entry in devices.items() if entry["model"] != "cparasitic"}
    drawn = {"XM1", "XM2", "XM3", "XM4", "XM5", "XM6", "XM7", "XM8", "XMPU", "XMPD1", "XMPD2",
             "XRZ", "XCC1", "XCC2", "XCC3", "XCC4"}
    if set(devices) != drawn:
        raise kit.LayoutError(f"{SCHEMATIC.name} differs from the drawn set: "
                              f"{sorted(set(devices) ^ drawn)}")
    layout = Layout(NAME)
    y = 0.0

    # NMOS: MIRROR LOAD, SECOND STAGE, POWER DOWN
    load = matched_rows(device(devices, "XM3"), device(devices, "XM4"), "nmosHV", 1,
                        {"A": "top", "B": "top", "dummy": "top"})
    pull_first = single(device(devices, "XMPD1"), "nmosHV", "bottom")
    stage = single(device(devices, "XM6"), "nmosHV", "top")
    pull_mirror = single(device(devices, "XMPD2"), "nmosHV", "bottom")
    nmos_rows = [(load + [pull_first], {"vss": 0.5, "first": 1.5, "mirror": 6.0}),
                 ([stage, pull_mirror], {"vss": 0.5, "mirror": 1.5, "out": 5.0})]
    width = max(sum(block["width"] for block in blocks) + BLOCK_GAP * (len(blocks) - 1)
                for blocks, _ in nmos_rows)
    tie_strip(layout, "ptap1", "vss", -1.0, width + 1.0, y)
    y += TIE_WIDTH + TIE_GAP
    for blocks, tracks in nmos_rows:
        draw_row(layout, y, blocks, tracks)
        height = thick_oxide(layout, blocks, y, False)
        y += height + TIE_GAP
        tie_strip(layout, "ptap1", "vss", -1.0, width + 1.0, y)
        y += TIE_WIDTH + TIE_GAP

    # NULLING RESISTOR
    zero = device(devices, "XRZ")
    resistor = kit.pcell("rppd", w=kit.pcell_value(kit.um(zero["params"]["w"])),
                         l=kit.pcell_value(kit.um(zero["params"]["l"])))
    heads = kit.shapes(resistor, "Metal1")
    if len(heads) != 2:
        raise kit.LayoutError(f"{resistor.name}: expected two heads, found {len(heads)}")
    body = kit.extent(resistor)
    resistor_x = width - (body[2] - body[0])
    resistor_y = y - body[1]
    layout.place(resistor, resistor_x - body[0], resistor_y)
    for head, net in zip(heads, zero["nets"][:2]):
        x0, y0, x1, y1 = head
        outward = -1 if y0 < 0 else 1
        pad_y0, pad_y1 = (y0 - 0.6, y1) if outward < 0 else (y0, y1 + 0.6)
        layout.rect("Metal1", resistor_x - body[0] + x0, resistor_y + pad_y0,
                    resistor_x - body[0] + x1, resistor_y + pad_y1)
        centre = resistor_y + (pad_y0 + pad_y1) / 2 + outward * 0.15
        left = resistor_x - body[0] + x0
        kit.cut_array(layout.top, "Via1", left + 0.1, centre - 0.15, resistor_x - body[0] + x1 - 0.1,
                      centre + 0.15)
        layout.rect("Metal2", left, centre - TRACK / 2, resistor_x - body[0] + x1, centre + TRACK / 2)
        layout.tracks.append((net, centre, left))
    y += body[3] - body[1] + 4.0

    # INPUT PAIR IN ITS OWN WELL
    pair = matched_rows(device(devices, "XM1"), device(devices, "XM2"), "pmosHV", 2,
                        {"A": "top", "B": "bottom", "dummy": "top"})
    tail = device(devices, "XM1")["nets"][2]
    pair_width = max(block["width"] for block in pair)
    well_y0 = y
    y += WELL_MARGIN
    tie_strip(layout, "ntap1", tail, 0.0, pair_width, y)
    y += TIE_WIDTH + TIE_GAP
    for block in pair:
        draw_row(layout, y, [block], {tail: 0.8, "mirror": block["height"] / 2 - 1.0,
                                      "first": block["height"] / 2 + 1.0})
        height = thick_oxide(layout, [block], y, True)
        y += height + TIE_GAP
        tie_strip(layout, "ntap1", tail, 0.0, pair_width, y)
        y += TIE_WIDTH + TIE_GAP
    y += WELL_MARGIN - TIE_GAP
    layout.rect("NWell", -WELL_MARGIN, well_y0, pair_width + WELL_MARGIN, y)
    y += 6.0

    # BIAS MIRROR, OUTPUT SOURCE AND POWER-UP SWITCH IN THE SUPPLY WELL
    bias_rows = [([single(device(devices, "XM5"), "pmosHV", "top"),
                   single(device(devices, "XM8"), "pmosHV", "top"),
                   single(device(devices, "XMPU"), "pmosHV", "bottom")],
                  {"vdda": 0.5, "ibias": 1.5, "tail": 4.5}),
                 ([single(device(devices, "XM7"), "pmosHV", "top")], {"vdda": 1.5, "out": 4.5})]
    bias_width = max(sum(block["width"] for block in blocks) + BLOCK_GAP * (len(blocks) - 1)
                     for blocks, _ in bias_rows)
    well_y0 = y
    y += WELL_MARGIN
    tie_strip(layout, "ntap1", "vdda", 0.0, bias_width, y)
    y += TIE_WIDTH + TIE_GAP
    for blocks, tracks in bias_rows:
        draw_row(layout, y, blocks, tracks)
        height = thick_oxide(layout, blocks, y, True)
        y += height + TIE_GAP
        tie_strip(layout, "ntap1", "vdda", 0.0, bias_width, y)
        y += TIE_WIDTH + TIE_GAP
    y += WELL_MARGIN - TIE_GAP
    layout.rect("NWell", -WELL_MARGIN, well_y0, bias_width + WELL_MARGIN, y)
    top_y = y

    # CHANNEL
    right = max(width + 1.0, pair_width, bias_width) + WELL_MARGIN + 3.0
    trunks, right = trunk_positions(right, TRUNKS, TRUNK_GAP)

    # MILLER PLATES
    plates = sorted(name for name in devices if devices[name]["model"] == "cap_cmim")
    sizes = {(devices[name]["params"]["w"], devices[name]["params"]["l"]) for name in plates}
    nets = {tuple(devices[name]["nets"][:2]) for name in plates}
    if len(sizes) != 1 or len(nets) != 1:
        raise kit.LayoutError(f"the Miller plates {plates} differ in size or nets")
    plate_w, plate_l = (kit.um(value) for value in sizes.pop())
    top_net, bottom_net = nets.pop()
    # A plate above the kit's largest MIM device (MIM.g) is drawn as equal strips side by side,
    # which LVS merges back, since parallel plates are compared by their total area.
    pieces = 1
    while (plate_w / pieces) * plate_l > MIM_MAX_AREA or abs(kit.snap(plate_w / pieces) * pieces - plate_w) > 1e-6:
        pieces += 1
        if pieces > 16:
            raise kit.LayoutError(f"cannot split a {plate_w} x {plate_l} um plate under MIM.g")
    piece_w = kit.snap(plate_w / pieces)
    capacitor = kit.pcell("cmim", w=kit.pcell_value(piece_w), l=kit.pcell_value(plate_l))
    count = len(plates) * pieces
    columns = min(range(1, count + 1),
                  key=lambda c: abs(c * piece_w - -(-count // c) * plate_l))
    rows = -(-count // columns)
    if rows * columns != count:
        raise kit.LayoutError(f"{count} MIM pieces do not fill a {rows} x {columns} tile")
    array_x = right + 6.0
    array_y = 0.0
    pitch_x, pitch_y = piece_w + CAP_GAP, plate_l + CAP_GAP
    for column in range(columns):
        for row in range(rows):
            layout.place(capacitor, array_x + column * pitch_x, array_y + row * pitch_y)
    span_x, span_y = columns * pitch_x - CAP_GAP, rows * pitch_y - CAP_GAP
    layout.rect("Metal5", array_x - 0.6, array_y - 0.6, array_x + span_x + 0.6, array_y + span_y + 0.6)
    # top plates join across every gap of the tile
    for column in range(1, columns):
        gap_x = array_x + column * pitch_x - CAP_GAP
        layout.rect("TopMetal1", gap_x - 10.0, array_y + 0.4, gap_x + CAP_GAP + 10.0, array_y + span_y - 0.4)
    for row in range(1, rows):
        gap_y = array_y + row * pitch_y - CAP_GAP
        layout.rect("TopMetal1", array_x + 0.4, gap_y - 10.0, array_x + span_x - 0.4, gap_y + CAP_GAP + 10.0)

    # bottom plates to their trunk on Metal5
    strap_y = array_y + 10.0
    x0, x1 = trunks[bottom_net]
    layout.rect("Metal5", x0, strap_y - 1.5, array_x, strap_y + 1.5)
    kit.via(layout.top, "Metal3", "Metal5", x0, strap_y - 1.5, x1, strap_y + 1.5)
    layout.stacks.append((bottom_net, strap_y, 3.0))

    # top plates to their trunk on TopMetal1
    strap_y = array_y + 40.0
    x0, x1 = trunks[top_net]
    layout.rect("TopMetal1", x0 - 0.4, strap_y - 1.6, array_x + 2.0, strap_y + 1.6)
    kit.via(layout.top, "Metal5", "TopMetal1", x0 - 0.4, strap_y - 1.6, x1 + 0.4, strap_y + 1.6)
    kit.via(layout.top, "Metal3", "Metal5", x0, strap_y - 1.2, x1, strap_y + 1.2)
    layout.stacks.append((top_net, strap_y, 3.2))

    # TRUNKS
    draw_trunks(layout, trunks, ports, top_y)
    return layout.top
