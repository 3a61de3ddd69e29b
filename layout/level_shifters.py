import os
from pathlib import Path

import gdstk

from layout import kit
from layout.rows import (BAND_PITCH, STRAP, TIE_WIDTH, WELL_MARGIN, Layout, banded_row,
                         device, draw_trunks, single, thick_oxide, tie_strip, trunk_positions)

NAME = "khobridge_level_shifters"
UP = "khobridge_level_shifter_up"
DOWN = "khobridge_level_shifter_down"
SCHEMATIC = kit.ROOT / "cells" / f"{NAME}.sp"
STDCELL_GDS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
INVERTER = "sg13g2_inv_1"

# FLOORPLAN
ROW_Y = 9.8            # NMOS row, above the tie strip and the gate band
INVERTER_GAP = 4.7     # kit inverter's origin to the first hv device, keeps its thin-oxide well clear
CAP_GAP = 2.5          # Metal5 plate to plate
CELL_GAP = 4.0         # shifter to shifter
VSS_Y, VDDD_Y = -2.0, -3.6
SUPPLY_STRAP = 0.6     # Metal4 straps joining the shifters' supply trunks

# KIT INVERTER (sg13g2_inv_1, in its own um)
PIN_A = (0.47, 1.685)
PIN_Y_X = 0.97
PIN_Y_SPAN = (0.61, 3.175)
RAIL_VDD = 3.78

# UP SHIFTER
# The nets that sit high in sleep (node_b, mid, out_b) never run beside those that sit low (node, mid_b,
# out) on a track or a trunk. Lateral coupling from the rising nets would lift the low ones while vdda
# comes up and nothing drives them. Each band has a vss track on the low group's side and a vdda track
# on the high group's side, so that both groups are pulled the way they go, and out runs beside vss.
UP_NMOS = ["XMN3", "XMN4", "XMN8", "XMN2", "XMN1", "XMN9", "XMN5", "XMN6"]
UP_PMOS = ["XMP3", "XMP4", "XMP2", "XMP1", "XMP5", "XMP6"]
UP_NMOS_GATES = ["in_b", "vss", "in", "mid_b", "node", "vss", "vdda", "node_b", "mid"]
UP_NMOS_SD = ["out", "vss", "mid_b", "node", "vss", "vdda", "node_b", "mid", "out_b"]
UP_PMOS_GATES = ["mid_b", "node", "vss", "vdda", "node_b", "mid"]
UP_PMOS_SD = ["out", "vss", "mid_b", "node", "vss", "vdda", "node_b", "mid", "out_b"]
UP_TRUNKS = [("vddd", 1.0), ("in_b", 0.6), ("mid_b", 0.6), ("node", 0.6), ("in", 0.6), ("out", 0.6),
             ("vss", 2.0), ("out_b", 0.6), ("node_b", 0.6), ("mid", 0.6), ("vdda", 2.0)]

# DOWN SHIFTER
DOWN_NMOS_GATES = ["bias_good_l", "vss", "bias_good_b", "bias_good"]
DOWN_NMOS_SD = ["vss", "bias_good_b"]
DOWN_PMOS_GATES = ["bias_good"]
DOWN_PMOS_SD = ["vddd", "bias_good_b"]
DOWN_TRUNKS = [("vddd", 2.0), ("bias_good", 0.6), ("bias_good_l", 0.6), ("vss", 1.0), ("bias_good_b", 0.6)]


def kit_inverter():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELL_GDS
    if not path.is_file():
        raise kit.LayoutError(f"the kit's standard cells are missing: {path}")
    library = gdstk.read_gds(str(path))
    for cell in library.cells:
        if cell.name == INVERTER:
            return cell
    raise kit.LayoutError(f"{path} has no {INVERTER}")


def place_inverter(layout, inverter, x, input_net, output_net, tracks):
    # The inverter's VDD rail sits in the NMOS row's height, where a Metal2 line can pass over the
    # devices, and its pins drop onto the first two gate tracks: Y onto the nearer, A onto the next.
    origin_y = ROW_Y + 1.0 - RAIL_VDD
    layout.place(inverter, x, origin_y)
    output_y, input_y = tracks[output_net], tracks[input_net]
    if not PIN_Y_SPAN[0] + 0.15 <= output_y - origin_y <= PIN_Y_SPAN[1] - 0.15:
        raise kit.LayoutError(f"track {output_net} misses the inverter's Y pin")
    via_x = x + PIN_Y_X
    layout.rect("Via1", via_x - 0.095, output_y - 0.095, via_x + 0.095, output_y + 0.095)
    layout.tracks.append((output_net, output_y, via_x - 0.15))
    pin_x, pin_y = x + PIN_A[0], origin_y + PIN_A[1]
    layout.rect("Via1", pin_x - 0.095, pin_y - 0.095, pin_x + 0.095, pin_y + 0.095)
    layout.rect("Metal2", pin_x - 0.1, input_y, pin_x + 0.1, pin_y + 0.145)
    layout.tracks.append((input_net, input_y, pin_x - 0.1))
    rail_y = ROW_Y + 1.0
    layout.rect("Via1", x + 0.3, rail_y - 0.095, x + 0.49, rail_y + 0.095)
    layout.tracks.append(("vddd", rail_y, x + 0.2))
    # the VSS rail joins the tie strip on Metal1
    layout.rect("Metal1", x, 0.2, x + 1.44, origin_y)


def place_caps(layout, caps, x, y):
    # Each plate's Metal5 leaves on its lower rim to its trunk, and its TopMetal1 on a 2 um strap. The
    # straps of one plate cross the other trunks at heights where no other plate has a stack.
    placed = []
    for entry in caps:
        top_net, bottom_net = entry["nets"][:2]
        side = kit.um(entry["params"]["w"])
        if abs(side - kit.um(entry["params"]["l"])) > 1e-6:
            raise kit.LayoutError(f"a level-shifter cap is square, not {entry['params']}")
        cell = kit.pcell("cmim", w=kit.pcell_value(side), l=kit.pcell_value(side))
        layout.place(cell, x, y)
        placed.append((cell, top_net, bottom_net, y, side))
        y += side + 1.2 + CAP_GAP
    return placed


def join_caps(layout, placed, x, trunks):
    for _, top_net, bottom_net, y, side in placed:
        x0, x1 = trunks[bottom_net]
        layout.rect("Metal5", x0, y - 0.6, x, y)
        kit.via(layout.top, "Metal3", "Metal5", x0, y - 0.6, x1, y)
        layout.rect("Metal4", x0, y - 0.6, x1, y)  # one cut leaves Metal4 under its minimum area
        layout.stacks.append((bottom_net, y - 0.3, 0.6))
        x0, x1 = trunks[top_net]
        strap = min(2.0, side - 0.2)
        low = y + (side - strap) / 2
        if x1 - x0 < 1.64 or strap < 1.64:
            raise kit.LayoutError(f"a {side} um plate leaves no room for a TopMetal1 strap")
        layout.rect("TopMetal1", x0, low, x + side / 2, low + strap)
        kit.via(layout.top, "Metal3", "TopMetal1", x0, low, x1, low + strap)
        layout.stacks.append((top_net, low + strap / 2, strap))


def tracks(nets, start, step, used, shield_x, layout):
    # Track centres in the order given; an entry that no device of the row uses, or a repeated one, is a
    # shield track.
    centres, shields = {}, []
    for index, net in enumerate(nets):
        y = start + step * (index + 1)
        if net in used and net not in centres:
            centres[net] = y
        else:
            shields.append((net, y))
    for net, y in shields:
        layout.tracks.append((net, y, shield_x))
    return centres


def shifter(name, devices, nmos, pmos, gates, nmos_sd, pmos_gates, pmos_sd, well_net, caps, trunk_nets,
            inverter, inverter_nets, top_supply):
    layout = Layout(name)
    nmos_blocks = [single(device(devices, key), "nmosHV", "bottom") for key in nmos]
    pmos_blocks = [single(device(devices, key), "pmosHV", "bottom") for key in pmos]
    columns = {"nmos": {net for block in nmos_blocks for _, net in block["columns"]},
               "pmos": {net for block in pmos_blocks for _, net in block["columns"]}}
    gate_nets = {"nmos": {block["fingers"][0][2] for block in nmos_blocks} | set(inverter_nets),
                 "pmos": {block["fingers"][0][2] for block in pmos_blocks}}
    for kind, listed in (("nmos", nmos_sd), ("pmos", pmos_sd)):
        if columns[kind] - set(listed):
            raise kit.LayoutError(f"{name}: no {kind} track for {sorted(columns[kind] - set(listed))}")
    for kind, listed in (("nmos", gates), ("pmos", pmos_gates)):
        if gate_nets[kind] - set(listed):
            raise kit.LayoutError(f"{name}: no {kind} gate track for {sorted(gate_nets[kind] - set(listed))}")

    # NMOS ROW, its gate band below and its S/D band above
    nmos_height = max(block["height"] for block in nmos_blocks)
    below = tracks(gates, ROW_Y - STRAP[1], -BAND_PITCH, gate_nets["nmos"], -0.3, layout)
    above = tracks(nmos_sd, ROW_Y + nmos_height + 0.1, BAND_PITCH, columns["nmos"], -0.3, layout)
    nmos_right = banded_row(layout, ROW_Y, nmos_blocks, above, below)
    thick_oxide(layout, nmos_blocks, ROW_Y, False)
    if ROW_Y - STRAP[1] - BAND_PITCH * len(gates) - 0.25 < TIE_WIDTH + 0.5:
        raise kit.LayoutError(f"{name}: the gate band reaches the tie strip")

    # PMOS ROW IN ITS WELL
    pmos_height = max(block["height"] for block in pmos_blocks)
    pmos_y = ROW_Y + nmos_height + 0.1 + BAND_PITCH * (len(nmos_sd) + 1) + STRAP[1] + BAND_PITCH * len(pmos_gates)
    pmos_below = tracks(pmos_gates, pmos_y - STRAP[1], -BAND_PITCH, gate_nets["pmos"], -0.3, layout)
    pmos_above = tracks(pmos_sd, pmos_y + pmos_height + 0.1, BAND_PITCH, columns["pmos"], -0.3, layout)
    pmos_right = banded_row(layout, pmos_y, pmos_blocks, pmos_above, pmos_below)
    thick_oxide(layout, pmos_blocks, pmos_y, True)
    tap_y = pmos_y + pmos_height + 0.1 + BAND_PITCH * (len(pmos_sd) + 1)
    tie_strip(layout, "ntap1", well_net, -0.5, pmos_right + 0.5, tap_y)
    top_y = tap_y + TIE_WIDTH + WELL_MARGIN
    layout.rect("NWell", -0.5 - WELL_MARGIN, pmos_y - 1.8, pmos_right + 0.5 + WELL_MARGIN, top_y)

    # KIT INVERTER AND SUBSTRATE TIES
    inverter_x = -INVERTER_GAP
    place_inverter(layout, inverter, inverter_x, inverter_nets[0], inverter_nets[1], below)
    tie_strip(layout, "ptap1", "vss", inverter_x - 0.5, nmos_right + 1.0, 0.0)

    # TRUNKS AND CAPS
    right = max(nmos_right + 1.0, pmos_right + 0.5 + WELL_MARGIN) + 2.0
    plates = {net for entry in caps for net in entry["nets"][:2]}
    if plates - {net for net, _ in trunk_nets}:
        raise kit.LayoutError(f"{name}: no trunk for the plates on {sorted(plates - {net for net, _ in trunk_nets})}")
    trunks, _ = trunk_positions(right, trunk_nets, gap=0.6)
    cap_x = max(x1 for _, x1 in trunks.values()) + 2.0
    placed = place_caps(layout, caps, cap_x, ROW_Y + 3.0)
    join_caps(layout, placed, cap_x, trunks)
    layout.stacks.append(("vss", VSS_Y, SUPPLY_STRAP))
    layout.stacks.append(("vddd", VDDD_Y, SUPPLY_STRAP))
    if top_supply:
        layout.stacks.append((top_supply, top_y + 1.0, SUPPLY_STRAP))
    draw_trunks(layout, trunks, [])
    return layout.top, trunks, top_y


def draw():
    ports, devices = kit.read_subckt(SCHEMATIC, NAME)
    up_ports, up_devices = kit.read_subckt(SCHEMATIC, UP)
    if up_ports != ["in", "out", "out_b", "vddd", "vdda", "vss"]:
        raise kit.LayoutError(f"{UP} ports {up_ports} are not the drawn ones")
    # estimated wire loads are not drawn; extraction stands in for them
    for table in (devices, up_devices):
        for key in [key for key, entry in table.items() if entry["model"] == "cparasitic"]:
            del table[key]
    up_caps = sorted(key for key, entry in up_devices.items() if entry["model"] == "cap_cmim")
    drawn = set(UP_NMOS) | set(UP_PMOS) | set(up_caps) | {"XINV"}
    if set(up_devices) != drawn:
        raise kit.LayoutError(f"{UP} differs from the drawn set: {sorted(set(up_devices) ^ drawn)}")
    if up_devices["XINV"]["nets"] != ["in_b", "in", "vddd", "vss"] or up_devices["XINV"]["model"] != INVERTER:
        raise kit.LayoutError(f"XINV is not the kit inverter from in to in_b: {up_devices['XINV']}")

    ups = [key for key, entry in devices.items() if entry["model"] == UP]
    down = {"XMN7", "XMP7", "XINV_BIAS", "XCDOWN"}
    if set(devices) != set(ups) | down:
        raise kit.LayoutError(f"{NAME} differs from the drawn set: {sorted(set(devices) - set(ups) - down)}")
    if devices["XINV_BIAS"]["nets"] != ["bias_good_l", "bias_good_b", "vddd", "vss"]:
        raise kit.LayoutError(f"XINV_BIAS is not the kit inverter to bias_good_l: {devices['XINV_BIAS']}")
    if devices["XCDOWN"]["nets"][:2] != ["vddd", "bias_good_b"]:
        raise kit.LayoutError(f"XCDOWN is not the lift of bias_good_b from vddd: {devices['XCDOWN']}")
    for key in ups:
        nets = devices[key]["nets"]
        if nets[3:] != ["vddd", "vdda", "vss"]:
            raise kit.LayoutError(f"{key} has supplies {nets[3:]}")
    inverter = kit_inverter()

    # SUBCELLS
    up_cell, up_channel, up_top = shifter(
        UP, up_devices, UP_NMOS, UP_PMOS, UP_NMOS_GATES, UP_NMOS_SD, UP_PMOS_GATES, UP_PMOS_SD, "vdda",
        [up_devices[key] for key in up_caps], UP_TRUNKS, inverter, ("in", "in_b"), "vdda")
    down_cell, down_channel, _ = shifter(
        DOWN, devices, ["XMN7"], ["XMP7"], DOWN_NMOS_GATES, DOWN_NMOS_SD, DOWN_PMOS_GATES, DOWN_PMOS_SD, "vddd",
        [devices["XCDOWN"]], DOWN_TRUNKS, inverter, ("bias_good_b", "bias_good_l"), None)

    # TOP: ELEVEN UP SHIFTERS AND THE DOWN SHIFTER IN A ROW
    top = gdstk.Cell(NAME)
    up_span = up_cell.bounding_box()
    down_span = down_cell.bounding_box()
    pitch = up_span[1][0] - up_span[0][0] + CELL_GAP
    x = 0.0
    supply_x = {"vss": [], "vddd": [], "vdda": []}
    for key in ups:
        top.add(gdstk.Reference(up_cell, (kit.snap(x), 0.0)))
        nets = dict(zip(up_ports, devices[key]["nets"]))
        for port in ("in", "out", "out_b"):
            x0, x1 = up_channel[port]
            kit.label(top, "Metal3", nets[port], x + (x0 + x1) / 2, track_y(up_cell, port, x0, x1))
        for net in supply_x:
            supply_x[net].append((x + up_channel[net][0], x + up_channel[net][1]))
        x += pitch
    x += up_span[0][0] - down_span[0][0]
    top.add(gdstk.Reference(down_cell, (kit.snap(x), 0.0)))
    for port in ("bias_good", "bias_good_l"):
        x0, x1 = down_channel[port]
        kit.label(top, "Metal3", port, x + (x0 + x1) / 2, track_y(down_cell, port, x0, x1))
    for net in ("vss", "vddd"):
        supply_x[net].append((x + down_channel[net][0], x + down_channel[net][1]))

    # SUPPLY STRAPS ON METAL4
    for net, strap_y in (("vss", VSS_Y), ("vddd", VDDD_Y), ("vdda", up_top + 1.0)):
        spans = supply_x[net]
        kit.rect(top, "Metal4", spans[0][0], strap_y - SUPPLY_STRAP / 2, spans[-1][1], strap_y + SUPPLY_STRAP / 2)
        for x0, x1 in spans:
            kit.via(top, "Metal3", "Metal4", x0, strap_y - SUPPLY_STRAP / 2, x1, strap_y + SUPPLY_STRAP / 2)
        kit.label(top, "Metal4", net, spans[0][0] + 0.3, strap_y)
    labelled = {label.text for label in top.labels}
    if labelled != set(ports):
        raise kit.LayoutError(f"labels and ports differ: {sorted(labelled ^ set(ports))}")
    return top


def track_y(cell, net, x0, x1):
    # a point on the net's Metal3 trunk, for its label
    for polygon in cell.polygons:
        if polygon.layer == kit.LAYERS["Metal3"]:
            (left, bottom), (right, top) = polygon.bounding_box()
            if abs(left - x0) < 1e-3 and abs(right - x1) < 1e-3 and top - bottom > 1.0:
                return (bottom + top) / 2
    raise kit.LayoutError(f"no Metal3 trunk for {net} in {cell.name}")
