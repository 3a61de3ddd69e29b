import math

from layout import kit
from layout.rows import (TIE_GAP, TIE_WIDTH, WELL_MARGIN, Layout, channel, device, draw_row,
                         draw_trunks, mos_block, mos_size, row_width, single, stacked_row, strip_end, thick_oxide,
                         tie_strip, trunk_positions)

NAME = "khobridge_bias"
SCHEMATIC = kit.ROOT / "cells" / f"{NAME}.sp"

# DEVICE GROUPS
MIRROR = "XMN1"
MULTIPLIED = ["XMN2A", "XMN2B", "XMN2C", "XMN2D"]
OUTPUT = ["XMNO1", "XMNO2"]
PAIR = ["XMP3", "XMP4", "XMPD"]                 # side by side, between dummies
DETECTOR_N = ["XMNDA", "XMNDB"]
CONTROL_N = ["XMNDC", "XMSA", "XMSB", "XMNC", "XMNDZ", "XMNI", "XMNOFF"]
LOAD_P = ["XMPLA", "XMPLB"]
CONTROL_P = ["XMPH", "XMPZ", "XMPI", "XMPOFF"]
RESISTOR = "XRS"

TRUNKS = [("nsink2", 1.0), ("nsrc", 1.0), ("ncopy", 1.0), ("det", 1.0), ("detb", 1.0), ("ngate", 1.0),
          ("pgate", 1.0), ("pwr", 1.0), ("pwr_b", 1.0), ("bias_good", 1.0), ("ibias", 1.0),
          ("vdda", 2.0), ("vss", 2.0)]
WELL_GAP = 4.0         # NMOS ties to the NWell


def centroid_blocks(devices):
    """The multiplier's mirror, its K devices and the output copies as one common-centroid row: K device
    fingers split over both ends, output fingers on both sides of the centre, mirror fingers at the
    centre, and a dummy finger closing each end on the K devices' source."""
    entries = [device(devices, name) for name in [MIRROR] + MULTIPLIED + OUTPUT]
    sizes = {mos_size(entry, "")[:2] for entry in entries}
    if len(sizes) != 1:
        raise kit.LayoutError(f"the multiplier's NMOS must share one finger size, found {sorted(sizes)}")
    finger_width, length = sizes.pop()

    def count(names):
        return sum(mos_size(device(devices, name), "")[2] for name in names)

    def nets(name):
        drain, gate, source = device(devices, name)["nets"][:3]
        return drain, gate, source

    mirror, multiplied, output = count([MIRROR]), count(MULTIPLIED), count(OUTPUT)
    if mirror % 2 or multiplied % 4 or output % 4:
        raise kit.LayoutError(f"{mirror}, {multiplied} and {output} fingers do not split into a common centroid")
    groups = {"A": nets(MIRROR), "B": nets(MULTIPLIED[0]), "O": nets(OUTPUT[0])}
    for names, unit in ((MULTIPLIED, "B"), (OUTPUT, "O")):
        if any(nets(name) != groups[unit] for name in names):
            raise kit.LayoutError(f"{names} must share their nets")
    gate = groups["A"][1]
    if {groups[unit][1] for unit in groups} != {gate} or groups["A"][2] != groups["O"][2]:
        raise kit.LayoutError("the mirror, K and output devices must share the gate, and mirror and output the source")

    def block(sequence, dummy_left, dummy_right):
        source = groups[sequence[0]][2]
        columns, gates = [source], []
        if dummy_left:
            columns.append(source)
            gates.append(("dummy", "top"))
        for index, unit in enumerate(sequence):
            drain = groups[unit][0]
            # fingers pair up around a shared drain column
            columns.append(drain if index % 2 == 0 else groups[unit][2])
            gates.append((gate, "top"))
        if dummy_right:
            columns.append(source)
            gates.append(("dummy", "top"))
        return mos_block("nmosHV", finger_width, length, columns, gates)

    half_b, half_o = multiplied // 2, output // 2
    centre = ["O"] * half_o + ["A"] * mirror + ["O"] * half_o
    return [block(["B"] * half_b, True, False), block(centre, False, False),
            block(["B"] * half_b, False, True)]


def resistor_row(layout, devices, y):
    """The multiplier's rppd lies along a row of its own, turned a quarter, with each head on its own
    track: the first terminal over the body and the second under it."""
    entry = device(devices, RESISTOR)
    if entry["params"].get("b", "0") != "0":
        raise kit.LayoutError(f"{RESISTOR} is drawn straight, so b must be 0")
    params = {"w": kit.pcell_value(kit.um(entry["params"]["w"])),
              "l": kit.pcell_value(kit.um(entry["params"]["l"])), "b": "0"}
    resistor = kit.pcell("rppd", **params)
    heads = sorted(kit.shapes(resistor, "Metal1"), key=lambda box: box[1])
    if len(heads) != 2:
        raise kit.LayoutError(f"{resistor.name}: expected two heads, found {len(heads)}")
    body = kit.extent(resistor)
    # a quarter turn maps (x, y) to (-y, x)
    origin_x, origin_y = body[3], y - body[0]
    layout.place(resistor, origin_x, origin_y, rotation=math.pi / 2)
    length, height = body[3] - body[1], body[2] - body[0]
    tracks = {entry["nets"][0]: body[2] - body[0] + 1.0, entry["nets"][1]: -1.0}
    for head, net in zip(heads, entry["nets"][:2]):
        x0, x1 = origin_x - head[3], origin_x - head[1]
        y0, y1 = origin_y + head[0], origin_y + head[2]
        track_y = y + tracks[net]
        layout.rect("Metal1", x0, min(y0, track_y - 0.145), x1, max(y1, track_y + 0.145))
        centre = (x0 + x1) / 2
        layout.rect("Via1", centre - 0.095, track_y - 0.095, centre + 0.095, track_y + 0.095)
        layout.tracks.append((net, track_y, x0 - 0.3))
    return length, height


# DRAWING
def draw():
    ports, devices = kit.read_subckt(SCHEMATIC, NAME)
    expected = ["ibias", "bias_good", "pwr", "pwr_b", "vdda", "vss"]
    if ports != expected:
        raise kit.LayoutError(f"{NAME} ports {ports} are not {expected}")
    drawn = set([MIRROR, RESISTOR] + MULTIPLIED + OUTPUT + PAIR + DETECTOR_N + CONTROL_N + LOAD_P + CONTROL_P)
    if set(devices) != drawn:
        raise kit.LayoutError(f"{SCHEMATIC.name} differs from the drawn set: "
                              f"{sorted(set(devices) ^ drawn)}")
    layout = Layout(NAME)

    def row(names, model):
        return [single(device(devices, name), model, "top") for name in names]

    # NMOS ROWS
    centroid = centroid_blocks(devices)
    detector = row(DETECTOR_N, "nmosHV")
    control = row(CONTROL_N, "nmosHV")
    width = max(row_width(centroid), row_width(detector), row_width(control))

    # multiplier resistor under the first ties
    resistor_length, resistor_height = resistor_row(layout, devices, 0.0)
    width = strip_end(-1.0, max(width, resistor_length) + 1.0) - 1.0
    y = resistor_height + 3.0
    tie_strip(layout, "ptap1", "vss", -1.0, width + 1.0, y)
    y += TIE_WIDTH + TIE_GAP

    source = devices[MIRROR]["nets"][2]
    multiplied_source = devices[MULTIPLIED[0]]["nets"][2]
    centroid_tracks = {multiplied_source: 0.5, source: 1.25, devices[MULTIPLIED[0]]["nets"][0]: 2.0,
                       devices[OUTPUT[0]]["nets"][0]: 2.75, devices[MIRROR]["nets"][0]: 3.5}
    draw_row(layout, y, centroid, centroid_tracks)
    y += thick_oxide(layout, centroid, y, False) + TIE_GAP
    tie_strip(layout, "ptap1", "vss", -1.0, width + 1.0, y)

    y = stacked_row(layout, y, detector, channel(["det", "nsink1", "nsink2"], -0.5), channel(["vdda"]),
                    "ptap1", "vss", -1.0, width + 1.0, False, local=["nsink1"])
    y = stacked_row(layout, y, control,
                    channel(["vss", "nsink2", "pgate", "nstart", "ngate", "detb", "det", "bias_good"], -0.5),
                    channel(["pwr", "detb", "det", "pwr_b"]), "ptap1", "vss", -1.0, width + 1.0, False,
                    local=["nstart"])
    y += TIE_WIDTH + WELL_GAP

    # PMOS ROWS IN THE SUPPLY WELL
    pair = [device(devices, name) for name in PAIR]
    sizes = {mos_size(entry, "") for entry in pair}
    nets = {tuple(entry["nets"][1:4]) for entry in pair}
    if len(sizes) != 1 or len(nets) != 1:
        raise kit.LayoutError(f"{PAIR} must share size, gate, source and well")
    finger_width, length, fingers = sizes.pop()
    gate, supply, _ = nets.pop()
    columns, gates = [supply, supply], [("dummy", "top")]
    for entry in pair:
        for index in range(fingers):
            columns.append(entry["nets"][0] if index % 2 == 0 else supply)
            gates.append((gate, "top"))
    columns.append(supply)
    gates.append(("dummy", "top"))
    if columns[-2] != supply:
        raise kit.LayoutError(f"{PAIR} need an even finger count")
    matched = [mos_block("pmosHV", finger_width, length, columns, gates)]
    loads = row(LOAD_P, "pmosHV")
    switches = row(CONTROL_P, "pmosHV")
    well_width = strip_end(0.0, max(row_width(matched), row_width(loads), row_width(switches)))

    well_y = y
    y += WELL_MARGIN
    tie_strip(layout, "ntap1", supply, 0.0, well_width, y)
    y += TIE_WIDTH + TIE_GAP
    pair_tracks = {supply: 1.0}
    for index, entry in enumerate(pair):
        pair_tracks[entry["nets"][0]] = 2.25 + 1.25 * index
    draw_row(layout, y, matched, pair_tracks)
    y += thick_oxide(layout, matched, y, True) + TIE_GAP
    tie_strip(layout, "ntap1", supply, 0.0, well_width, y)
    y = stacked_row(layout, y, loads, channel(["detb", "nload", supply], -0.5), channel(["vss", "pwr_b"]),
                    "ntap1", supply, 0.0, well_width, True, local=["nload"])
    y = stacked_row(layout, y, switches, channel([supply, "ncopy", "det", "detb", "bias_good", "pgate"], -0.5),
                    channel(["det", "pwr", "detb"]), "ntap1", supply, 0.0, well_width, True)
    y += TIE_WIDTH + WELL_MARGIN
    layout.rect("NWell", -WELL_MARGIN, well_y, well_width + WELL_MARGIN, y)
    top_y = y

    # TRUNKS
    trunk_x = max(width + 1.0, well_width + WELL_MARGIN) + 3.0
    trunks, _ = trunk_positions(trunk_x, TRUNKS)
    draw_trunks(layout, trunks, ports, top=top_y)
    return layout.top
