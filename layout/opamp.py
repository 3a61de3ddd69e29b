import gdstk

from layout import kit

NAME = "khobridge_opamp"
SCHEMATIC = kit.ROOT / "cells" / f"{NAME}.sp"

# ROW GEOMETRY
TRACK = 0.5            # Metal2 track height
STRAP = (0.3, 0.7)     # gate strap from the active edge
BLOCK_GAP = 1.5        # active to active inside a row
TIE_GAP = 2.5          # tie strip to a row's active
TIE_WIDTH = 1.0        # a narrower ntap1 draws nBuLay under 1 um (NBL.a)
WELL_MARGIN = 1.5      # NWell beyond the actives it holds
VIA_STEP = 5.0         # via spacing along a gate line

# CHANNEL
TRUNK_GAP = 1.0
TRUNKS = [("vss", 2.0), ("vdda", 2.0), ("tail", 1.0), ("mirror", 1.0), ("first", 1.0),
          ("ibias", 1.0), ("inp", 1.0), ("inn", 1.0), ("pwr", 1.0), ("pwr_b", 1.0),
          ("comp", 2.4), ("out", 2.4)]
CAP_GAP = 3.0          # plate to plate in the Miller tile
MIM_MAX_AREA = 5625.0  # largest MIM device, um2 (MIM.g)


class Layout:
    def __init__(self):
        self.top = gdstk.Cell(NAME)
        self.tracks = []       # (net, y, x start) of Metal2 runs that end on a trunk
        self.stacks = []       # (net, y, upper metal, height) of contacts from above onto a trunk

    def place(self, cell, x, y, rotation=0):
        self.top.add(gdstk.Reference(cell, (kit.snap(x), kit.snap(y)), rotation=rotation))

    def rect(self, layer, x0, y0, x1, y1):
        kit.rect(self.top, layer, x0, y0, x1, y1)


# DEVICES
def device(devices, name):
    if name not in devices:
        raise kit.LayoutError(f"{SCHEMATIC.name} has no instance {name}")
    entry = devices[name]
    params = entry["params"]
    for key in ("w", "l"):
        if key not in params:
            raise kit.LayoutError(f"{name} has no {key}=")
    return entry


def mos_size(entry, name):
    fingers = int(entry["params"].get("ng", "1"))
    width = kit.um(entry["params"]["w"])
    return width / fingers, kit.um(entry["params"]["l"]), fingers


def mos_block(model, finger_width, length, columns, gates):
    fingers = len(gates)
    if len(columns) != fingers + 1:
        raise kit.LayoutError(f"{fingers} fingers need {fingers + 1} column nets")
    cell = kit.pcell(model, w=kit.pcell_value(finger_width * fingers), l=kit.pcell_value(length),
                     ng=str(fingers))
    metal = kit.shapes(cell, "Metal1")
    poly = kit.shapes(cell, "GatPoly")
    if len(metal) != fingers + 1 or len(poly) != fingers:
        raise kit.LayoutError(f"{cell.name}: expected {fingers + 1} columns and {fingers} fingers, "
                              f"found {len(metal)} and {len(poly)}")
    active = kit.extent(cell, "Activ")
    return {
        "cell": cell,
        "width": active[2] - active[0],
        "height": active[3] - active[1],
        "columns": [((box[0] + box[2]) / 2, net) for box, net in zip(metal, columns)],
        "fingers": [(box[0], box[2], net, side) for box, (net, side) in zip(poly, gates)],
    }


def single(entry, model, gate_side):
    drain, gate, source = entry["nets"][:3]
    finger_width, length, fingers = mos_size(entry, "")
    columns = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return mos_block(model, finger_width, length, columns, [(gate, gate_side)] * fingers)


def centroid_pattern(units, rows):
    # ABBA repeated along a row, and the second row with A and B exchanged.
    cycle = "ABBA"
    per_row = 2 * units // rows
    first = [cycle[index % 4] for index in range(per_row)]
    pattern = [first] if rows == 1 else [first, ["B" if unit == "A" else "A" for unit in first]]
    centres = {"A": [], "B": []}
    for row, sequence in enumerate(pattern):
        for index, unit in enumerate(sequence):
            centres[unit].append((index, row))
    for unit in "AB":
        if len(centres[unit]) != units:
            raise kit.LayoutError(f"{units} units a device do not split evenly over {rows} rows")
    mean = {unit: tuple(sum(axis) / units for axis in zip(*centres[unit])) for unit in "AB"}
    if mean["A"] != mean["B"]:
        raise kit.LayoutError(f"{units} units a device over {rows} rows have no common centroid")
    return pattern


def matched_rows(entry_a, entry_b, model, rows, sides):
    # Two-finger units share their source columns, and one dummy finger closes each end
    # with gate, drain and source on the common source net.
    width_a, length_a, fingers_a = mos_size(entry_a, "")
    width_b, length_b, fingers_b = mos_size(entry_b, "")
    if (width_a, length_a, fingers_a) != (width_b, length_b, fingers_b):
        raise kit.LayoutError("a matched pair must have equal w, l and ng")
    if fingers_a % 2:
        raise kit.LayoutError(f"ng={fingers_a} is odd; the common-centroid units are two fingers")
    source = entry_a["nets"][2]
    if entry_b["nets"][2] != source:
        raise kit.LayoutError("a matched pair must share its source")
    drains = {"A": entry_a["nets"][0], "B": entry_b["nets"][0]}
    gate_nets = {"A": entry_a["nets"][1], "B": entry_b["nets"][1]}
    blocks = []
    for sequence in centroid_pattern(fingers_a // 2, rows):
        columns = [source, source]
        gates = [("dummy", sides["dummy"])]
        for unit in sequence:
            columns += [drains[unit], source]
            gates += [(gate_nets[unit], sides[unit])] * 2
        columns.append(source)
        gates.append(("dummy", sides["dummy"]))
        blocks.append(mos_block(model, width_a, length_a, columns, gates))
    return blocks


# ROWS
def via_positions(x0, x1):
    if x1 - x0 < 0.5:
        return [(x0 + x1) / 2]
    steps = max(1, int((x1 - x0) / VIA_STEP))
    return [x0 + (x1 - x0) * step / steps for step in range(steps + 1)]


def draw_row(layout, y, blocks, tracks, x=0.0):
    for block in blocks:
        block["x"] = x
        layout.place(block["cell"], x, y)
        x += block["width"] + BLOCK_GAP
    right = x - BLOCK_GAP

    # S/D tracks and their vias
    starts = {}
    for block in blocks:
        for centre, net in block["columns"]:
            if net not in tracks:
                raise kit.LayoutError(f"row at y={y}: no track for net {net}")
            offset = tracks[net]
            if not 0.45 <= offset <= block["height"] - 0.45:
                raise kit.LayoutError(f"row at y={y}: track {net} misses a {block['height']} um device")
            column_x = block["x"] + centre
            layout.rect("Metal1", column_x - 0.105, y + offset - 0.145, column_x + 0.105, y + offset + 0.145)
            layout.rect("Via1", column_x - 0.095, y + offset - 0.095, column_x + 0.095, y + offset + 0.095)
            starts[net] = min(starts.get(net, column_x), column_x)
    for net, start in starts.items():
        layout.tracks.append((net, y + tracks[net], start - 0.3))

    # Gate straps, one gate net a side
    lines = {}
    for block in blocks:
        fingers = block["fingers"]
        groups = []
        for index, (_, _, net, side) in enumerate(fingers):
            if groups and fingers[groups[-1][-1]][2:] == (net, side) and net != "dummy":
                groups[-1].append(index)
            else:
                groups.append([index])
        for group in groups:
            net, side = fingers[group[0]][2:]
            top = side == "top"
            edge = block["height"] if top else 0.0
            level = edge + STRAP[0] if top else -STRAP[1]
            strap_top = level + STRAP[1] - STRAP[0]
            left = block["x"] + fingers[group[0]][0]
            right_edge = block["x"] + fingers[group[-1]][1]
            for index in group:
                low, high = (edge, strap_top) if top else (level, edge)
                layout.rect("GatPoly", block["x"] + fingers[index][0], y + low,
                            block["x"] + fingers[index][1], y + high)
            layout.rect("GatPoly", left, y + level, right_edge, y + strap_top)
            kit.cut_array(layout.top, "Cont", left + 0.07, y + level + 0.07, right_edge - 0.07,
                          y + strap_top - 0.07)
            if net == "dummy":
                # the dummy's gate goes to its outer column, which carries the source net
                column = 0 if group[0] == 0 else len(fingers)
                column_x = block["x"] + block["columns"][column][0]
                layout.rect("Metal1", min(column_x - 0.08, left), y + level,
                            max(column_x + 0.08, right_edge), y + strap_top)
                low, high = (edge, level + 0.01) if top else (strap_top - 0.01, edge)
                layout.rect("Metal1", column_x - 0.08, y + low, column_x + 0.08, y + high)
                continue
            key = (side, round(level, 3))
            if key in lines and lines[key][2] != net:
                raise kit.LayoutError(f"row at y={y}: gates {lines[key][2]} and {net} on one side")
            old = lines.get(key, (left, right_edge, net))
            lines[key] = (min(old[0], left), max(old[1], right_edge), net)
    for (side, level), (x0, x1, net) in lines.items():
        y0, y1 = y + level, y + level + STRAP[1] - STRAP[0]
        layout.rect("Metal1", x0, y0, x1, y1)
        centre = (y0 + y1) / 2
        layout.rect("Metal2", x0, centre - TRACK / 2, x1, centre + TRACK / 2)
        for via_x in via_positions(x0 + 0.2, x1 - 0.2):
            layout.rect("Via1", via_x - 0.095, centre - 0.095, via_x + 0.095, centre + 0.095)
        layout.tracks.append((net, centre, x0))
    return right


def tie_strip(layout, kind, net, x0, x1, y):
    cell = kit.pcell(kind, w=kit.pcell_value(x1 - x0), l=kit.pcell_value(TIE_WIDTH))
    layout.place(cell, x0, y)
    centre = y + TIE_WIDTH / 2
    layout.rect("Metal2", x0 + 0.2, centre - TRACK / 2, x1, centre + TRACK / 2)
    for via_x in via_positions(x0 + 0.5, x1 - 0.5):
        layout.rect("Via1", via_x - 0.095, centre - 0.095, via_x + 0.095, centre + 0.095)
    layout.tracks.append((net, centre, x0 + 0.2))


def thick_oxide(layout, blocks, y, pmos):
    x0 = min(block["x"] for block in blocks)
    x1 = max(block["x"] + block["width"] for block in blocks)
    height = max(block["height"] for block in blocks)
    margin = 0.62 if pmos else 0.27
    layout.rect("ThickGateOx", x0 - margin, y - STRAP[1] - 0.5, x1 + margin, y + height + STRAP[1] + 0.5)
    if pmos:
        layout.rect("pSD", x0 - 0.18, y - 0.4, x1 + 0.18, y + height + 0.4)
    return height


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
    layout = Layout()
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
    trunks = {}
    for net, trunk_width in TRUNKS:
        trunks[net] = (right, right + trunk_width)
        right += trunk_width + TRUNK_GAP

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
    reach = {}
    for net, track_y, _ in layout.tracks:
        reach.setdefault(net, []).append(track_y)
    for net, stack_y, _ in layout.stacks:
        reach.setdefault(net, []).append(stack_y)
    for net in ports:
        if net not in reach:
            raise kit.LayoutError(f"port {net} reaches no device")
    for net, track_y, start in layout.tracks:
        x0, x1 = trunks[net]
        layout.rect("Metal2", start, track_y - TRACK / 2, x1, track_y + TRACK / 2)
        kit.via(layout.top, "Metal2", "Metal3", x0, track_y - TRACK / 2, x1, track_y + TRACK / 2)
    for net, (x0, x1) in trunks.items():
        if net not in reach:
            raise kit.LayoutError(f"net {net} has a trunk but nothing on it")
        low, high = min(reach[net]) - 1.6, max(reach[net]) + 1.6
        if net in ports:
            high = max(high, top_y)
            kit.label(layout.top, "Metal3", net, (x0 + x1) / 2, high - 0.5)
        layout.rect("Metal3", x0, low, x1, high)
    return layout.top
