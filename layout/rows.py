import math

import gdstk

from layout import kit

# ROW GEOMETRY
TRACK = 0.5            # Metal2 track height
STRAP = (0.3, 0.7)     # gate strap from the active edge
BLOCK_GAP = 1.5        # active to active inside a row
TIE_GAP = 2.5          # tie strip to a row's active
TIE_WIDTH = 1.0        # a narrower ntap1 draws nBuLay under 1 um (NBL.a)
WELL_MARGIN = 1.5      # NWell beyond the actives it holds
VIA_STEP = 5.0         # via spacing along a gate line


class Layout:
    def __init__(self, name):
        self.top = gdstk.Cell(name)
        self.tracks = []       # (net, y, x start) of Metal2 runs that end on a trunk
        self.stacks = []       # (net, y, upper metal, height) of contacts from above onto a trunk

    def place(self, cell, x, y, rotation=0):
        self.top.add(gdstk.Reference(cell, (kit.snap(x), kit.snap(y)), rotation=rotation))

    def rect(self, layer, x0, y0, x1, y1):
        kit.rect(self.top, layer, x0, y0, x1, y1)


# DEVICES
def device(devices, name):
    if name not in devices:
        raise kit.LayoutError(f"the schematic has no instance {name}")
    entry = devices[name]
    params = entry["params"]
    for key in ("w", "l"):
        if key not in params:
            raise kit.LayoutError(f"{name} has no {key}=")
    return entry


def read_leaf(schematic, name, ports, drawn, wells=()):
    # The schematic's ports and devices must be the ones the script draws, each PMOS in its well.
    found, devices = kit.read_subckt(schematic, name)
    if found != ports:
        raise kit.LayoutError(f"{name} ports {found} are not {ports}")
    if set(devices) != set(drawn):
        raise kit.LayoutError(f"{schematic.name} differs from the drawn set: {sorted(set(devices) ^ set(drawn))}")
    for device_name, body in wells:
        if device(devices, device_name)["nets"][3] != body:
            raise kit.LayoutError(f"{device_name} must sit in the {body} well")
    return devices


def single_of(devices, name, gate_side):
    entry = device(devices, name)
    models = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
    if entry["model"] not in models:
        raise kit.LayoutError(f"{name} is a {entry['model']}, not an hv MOS")
    return single(entry, models[entry["model"]], gate_side)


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


def place_blocks(layout, y, blocks, x):
    for block in blocks:
        block["x"] = x
        layout.place(block["cell"], x, y)
        x += block["width"] + BLOCK_GAP
    return x - BLOCK_GAP


def draw_row(layout, y, blocks, tracks, x=0.0):
    right = place_blocks(layout, y, blocks, x)

    # S/D tracks and their vias
    starts = {}
    for block in blocks:
        for centre, net in block["columns"]:
            if net not in tracks:
                raise kit.LayoutError(f"row at y={y}: no track for net {net}")
            offset = tracks[net]
            # A device too narrow for its tracks may reach one below its active, where a top-gated
            # device has no strap.
            below = offset <= -1.0 and all(finger[3] == "top" for finger in block["fingers"])
            if not (0.45 <= offset <= block["height"] - 0.45 or below):
                raise kit.LayoutError(f"row at y={y}: track {net} misses a {block['height']} um device")
            column_x = block["x"] + centre
            if below:
                layout.rect("Metal1", column_x - 0.08, y + offset, column_x + 0.08, y + 0.2)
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


# CHANNEL ROWS
# A device a few um wide has no room for tracks across its active, so its drains and sources drop on
# Metal1 to a channel of Metal2 tracks under the row, and its gates rise to a channel over the row.
CHANNEL_PITCH = 0.75   # Metal2 track to track
RISER = 0.26           # Metal1 riser from a gate strap


def channel_row(layout, y, blocks, below, above, local=(), x=0.0):
    """below and above map each net to its track's offset under the actives' bottom edge (negative)
    and over the tallest active's top edge; the Metal2 of a local net joins its pins in this row only,
    every other track goes into layout.tracks for its trunk."""
    height = max(block["height"] for block in blocks)
    right = place_blocks(layout, y, blocks, x)
    pins = {}

    # drains and sources down to the lower channel
    for block in blocks:
        for centre, net in block["columns"]:
            if net not in below:
                raise kit.LayoutError(f"row at y={y}: no lower track for net {net}")
            track_y = y + below[net]
            if track_y > y - 0.4:
                raise kit.LayoutError(f"row at y={y}: lower track {net} is not under the actives")
            column_x = block["x"] + centre
            layout.rect("Metal1", column_x - 0.08, track_y, column_x + 0.08, y + 0.2)
            layout.rect("Metal1", column_x - 0.105, track_y - 0.145, column_x + 0.105, track_y + 0.145)
            layout.rect("Via1", column_x - 0.095, track_y - 0.095, column_x + 0.095, track_y + 0.095)
            pins.setdefault((net, track_y), []).append(column_x)

    # gates up to the upper channel, one strap for each run of fingers on one net
    for block in blocks:
        fingers = block["fingers"]
        groups = []
        for index, (_, _, net, _) in enumerate(fingers):
            if net == "dummy":
                raise kit.LayoutError(f"row at y={y}: a channel row takes no dummy fingers")
            if groups and fingers[groups[-1][-1]][2] == net:
                groups[-1].append(index)
            else:
                groups.append([index])
        for group in groups:
            net = fingers[group[0]][2]
            if net not in above:
                raise kit.LayoutError(f"row at y={y}: no upper track for gate net {net}")
            edge = y + block["height"]
            level, strap_top = edge + STRAP[0], edge + STRAP[1]
            left = block["x"] + fingers[group[0]][0]
            right_edge = block["x"] + fingers[group[-1]][1]
            for index in group:
                layout.rect("GatPoly", block["x"] + fingers[index][0], edge,
                            block["x"] + fingers[index][1], strap_top)
            layout.rect("GatPoly", left, level, right_edge, strap_top)
            kit.cut_array(layout.top, "Cont", left + 0.07, level + 0.07, right_edge - 0.07, strap_top - 0.07)
            layout.rect("Metal1", left, level, right_edge, strap_top)
            track_y = y + height + above[net]
            if track_y < strap_top - 0.2:
                raise kit.LayoutError(f"row at y={y}: upper track {net} is under a gate strap")
            riser_x = (left + right_edge) / 2
            layout.rect("Metal1", riser_x - RISER / 2, level, riser_x + RISER / 2, track_y + 0.145)
            layout.rect("Via1", riser_x - 0.095, track_y - 0.095, riser_x + 0.095, track_y + 0.095)
            pins.setdefault((net, track_y), []).append(riser_x)

    for (net, track_y), xs in pins.items():
        if net in local:
            layout.rect("Metal2", min(xs) - 0.3, track_y - TRACK / 2, max(xs) + 0.3, track_y + TRACK / 2)
        else:
            layout.tracks.append((net, track_y, min(xs) - 0.3))
    return right


def trunk_positions(x, order, gap=1.0):
    """Metal3 trunks side by side from x, one for each (net, width) in order; returns them and the x
    where a next trunk would start."""
    trunks = {}
    for net, width in order:
        trunks[net] = (x, x + width)
        x += width + gap
    return trunks, x


def draw_trunks(layout, trunks, ports, top=None, spare=()):
    """Every registered track runs out to its own trunk on Metal2; ports are labelled on their trunk's
    top end, and a spare port, which the schematic leaves unconnected, gets a labelled stub of its own."""
    reach = {}
    for net, track_y, _ in layout.tracks:
        reach.setdefault(net, []).append(track_y)
    for net, stack_y, _ in layout.stacks:
        reach.setdefault(net, []).append(stack_y)
    for net in ports:
        if net not in reach and net not in spare:
            raise kit.LayoutError(f"port {net} reaches no device")
    for net, track_y, start in layout.tracks:
        if net not in trunks:
            raise kit.LayoutError(f"net {net} has no trunk")
        x0, x1 = trunks[net]
        layout.rect("Metal2", start, track_y - TRACK / 2, x1, track_y + TRACK / 2)
        kit.via(layout.top, "Metal2", "Metal3", x0, track_y - TRACK / 2, x1, track_y + TRACK / 2)
    for net, (x0, x1) in trunks.items():
        if net in spare:
            high = top if top is not None else max(max(values) for values in reach.values())
            low = high - 2.0
        elif net not in reach:
            raise kit.LayoutError(f"net {net} has a trunk but nothing on it")
        else:
            low, high = min(reach[net]) - 1.6, max(reach[net]) + 1.6
        if net in ports:
            if top is not None:
                high = max(high, top)
            kit.label(layout.top, "Metal3", net, (x0 + x1) / 2, high - 0.5)
        layout.rect("Metal3", x0, low, x1, high)
    return trunks


def stacked_row(layout, tie_y, blocks, below, above, tie, net, x0, x1, pmos, local=()):
    """One channel row over the tie strip at tie_y, closed by a new strip over it; returns the new
    strip's y, so that the next row can stand on it."""
    y = tie_y + TIE_WIDTH + max(TIE_GAP, -min(below.values()) + CHANNEL_PITCH)
    channel_row(layout, y, blocks, below, above, local)
    height = thick_oxide(layout, blocks, y, pmos)
    top_y = y + height + max(TIE_GAP, max(above.values()) + CHANNEL_PITCH)
    tie_strip(layout, tie, net, x0, x1, top_y)
    return top_y


def channel(nets, first=0.5):
    """Track offsets at the channel pitch, in the order given; a negative first offset counts
    downwards."""
    step = CHANNEL_PITCH if first > 0 else -CHANNEL_PITCH
    return {net: first + index * step for index, net in enumerate(nets)}


def channel_nets(blocks, first=()):
    """Tracks below a row for the nets of its source and drain columns, after the nets in first, and
    above it for its gate nets, each net once in the order met."""
    below, above = list(first), []
    for block in blocks:
        below += [net for _, net in block["columns"] if net not in below]
        above += [finger[2] for finger in block["fingers"] if finger[2] not in above]
    return channel(below, -0.5), channel(above)


# MIM TILES
MIM_MAX_AREA = 5625.0  # largest MIM device, um2 (MIM.g)
MIM_GAP = 3.0          # plate to plate


def mim_pieces(width, length):
    """Equal strips of a plate that the kit's largest MIM device (MIM.g) cannot hold; LVS compares
    parallel plates by their total area."""
    for pieces in range(1, 17):
        piece = kit.snap(width / pieces)
        if piece * length <= MIM_MAX_AREA and abs(piece * pieces - width) < 1e-6:
            return pieces, piece
    raise kit.LayoutError(f"cannot split a {width} x {length} um plate under MIM.g")


def mim_row(layout, capacitor, count, x, y):
    """count equal MIM cells side by side from (x, y), bottom plates joined on one Metal5 sheet and top
    plates across every gap on TopMetal1; returns the plates' span."""
    plate = kit.extent(capacitor, "MIM")
    width, length = plate[2] - plate[0], plate[3] - plate[1]
    pitch = width + MIM_GAP
    for index in range(count):
        layout.place(capacitor, x + index * pitch - plate[0], y - plate[1])
    span = (x, y, x + count * pitch - MIM_GAP, y + length)
    layout.rect("Metal5", span[0] - 0.6, span[1] - 0.6, span[2] + 0.6, span[3] + 0.6)
    for index in range(1, count):
        gap_x = x + index * pitch - MIM_GAP
        layout.rect("TopMetal1", gap_x - 10.0, y + 0.4, gap_x + MIM_GAP + 10.0, y + length - 0.4)
    return span


def strip_end(x0, x1):
    """The end at or just past x1 that puts every via of a tie strip from x0 on the grid."""
    length = x1 - x0 - 1.0
    for _ in range(8):
        steps = max(1, int(length / VIA_STEP))
        unit = kit.GRID * steps
        fitted = math.ceil(length / unit - 1e-9) * unit
        if max(1, int(fitted / VIA_STEP)) == steps:
            return x0 + 1.0 + fitted
        length = fitted
    raise kit.LayoutError(f"no tie strip from {x0} to {x1} puts its vias on the grid")


# ROW STACKS
def row_stack(layout, y, rows, pmos, tie_net, x0, x1):
    # NMOS rows between substrate tie strips, or PMOS rows in one NWell between n-tie strips; returns
    # the y above the stack.
    well_y0 = y
    if pmos:
        y += WELL_MARGIN
    tie = "ntap1" if pmos else "ptap1"
    tie_strip(layout, tie, tie_net, x0, x1, y)
    y += TIE_WIDTH + TIE_GAP
    for blocks, tracks in rows:
        draw_row(layout, y, blocks, tracks, x=x0 + 1.0)
        y += thick_oxide(layout, blocks, y, pmos) + TIE_GAP
        tie_strip(layout, tie, tie_net, x0, x1, y)
        y += TIE_WIDTH + TIE_GAP
    if pmos:
        y += WELL_MARGIN - TIE_GAP
        layout.rect("NWell", x0 - WELL_MARGIN, well_y0, x1 + WELL_MARGIN, y)
        y += TIE_GAP
    return y


def row_width(blocks):
    return sum(block["width"] for block in blocks) + BLOCK_GAP * (len(blocks) - 1)


# BANDED ROWS
BAND_PITCH = 0.8       # Metal2 track pitch in a band, wide-metal space included


def band(y, nets, step):
    # Track centres for nets, the first one step from y and each next one further in step's direction.
    return {net: y + step * (index + 1) for index, net in enumerate(nets)}


def banded_row(layout, y, blocks, above, below, x=0.0):
    # A row for devices too narrow to hold their own tracks: source and drain columns climb on Metal1
    # to a band of Metal2 tracks above the row, and each device's gate strap drops to a band below.
    for block in blocks:
        if "x" not in block:
            block["x"] = x
            x += block["width"] + BLOCK_GAP
        layout.place(block["cell"], block["x"], y)
    above_starts, below_starts = {}, {}

    # S/D columns up to their tracks
    for block in blocks:
        for centre, net in block["columns"]:
            if net not in above:
                raise kit.LayoutError(f"row at y={y}: no track above for net {net}")
            track_y = above[net]
            if track_y < y + block["height"] + 0.5:
                raise kit.LayoutError(f"row at y={y}: track {net} is not above the devices")
            column_x = block["x"] + centre
            layout.rect("Metal1", column_x - 0.105, y + block["height"] - 0.2, column_x + 0.105, track_y + 0.145)
            layout.rect("Via1", column_x - 0.095, track_y - 0.095, column_x + 0.095, track_y + 0.095)
            above_starts[net] = min(above_starts.get(net, column_x), column_x)

    # gate straps down to their tracks
    for block in blocks:
        fingers = block["fingers"]
        nets = {net for _, _, net, _ in fingers}
        if len(nets) != 1:
            raise kit.LayoutError(f"row at y={y}: a banded device has one gate net, not {sorted(nets)}")
        net = nets.pop()
        if net not in below:
            raise kit.LayoutError(f"row at y={y}: no track below for gate {net}")
        track_y = below[net]
        if track_y > y - STRAP[1] - 0.4:
            raise kit.LayoutError(f"row at y={y}: track {net} is not below the gate straps")
        left = block["x"] + fingers[0][0]
        right = block["x"] + fingers[-1][1]
        for finger in fingers:
            layout.rect("GatPoly", block["x"] + finger[0], y - STRAP[0], block["x"] + finger[1], y)
        layout.rect("GatPoly", left, y - STRAP[1], right, y - STRAP[0])
        kit.cut_array(layout.top, "Cont", left + 0.07, y - STRAP[1] + 0.07, right - 0.07, y - STRAP[0] - 0.07)
        layout.rect("Metal1", left, y - STRAP[1], right, y - STRAP[0])
        centre = (left + right) / 2
        layout.rect("Metal1", centre - 0.105, track_y - 0.145, centre + 0.105, y - STRAP[0])
        layout.rect("Via1", centre - 0.095, track_y - 0.095, centre + 0.095, track_y + 0.095)
        below_starts[net] = min(below_starts.get(net, centre), centre)

    for net, start in above_starts.items():
        layout.tracks.append((net, above[net], start - 0.15))
    for net, start in below_starts.items():
        layout.tracks.append((net, below[net], start - 0.15))
    return x - BLOCK_GAP
