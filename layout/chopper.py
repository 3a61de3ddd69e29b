from layout import kit
from layout.rows import (TIE_GAP, TIE_WIDTH, WELL_MARGIN, Layout, channel_nets, draw_trunks, read_leaf, row_stack,
                         single_of, stacked_row, strip_end, tie_strip, trunk_positions)

NAME = "khobridge_chopper"
SCHEMATIC = kit.ROOT / "cells" / f"{NAME}.sp"

PORTS = ["vin", "vin_n", "vcm", "drive", "ref", "swap", "swap_b", "chop", "chop_b", "in_short", "in_short_b",
         "vdda", "vss"]
SPARE = ["swap_b", "chop_b", "in_short_b"]

# LOGIC ROWS
# Inputs, decode and the NOR pairs in one row, the gate drivers in the next, with the long delay
# inverters split between the two to keep the rows of equal length. The NMOS and PMOS rows hold the
# same gates in the same order.
DECODE = ["I1", "L3", "L4", "I2", "A1", "A2", "I3", "O1", "O2", "O3", "O4", "O5", "O6", "O7", "O8"]
DRIVERS = ["L1", "L2", "D1", "D2", "D3", "D4", "L5", "L6", "D5", "D6", "L7", "L8", "D7", "D8"]
LOCAL = ["nand_mid", "direct_or", "crossed_or", "bridge_or", "common_or"]

# SWITCH ROWS
# Each gate net has one side of a row. Every switch net gets a set of tracks every 3 um across its
# devices, with a via on each column, so that the current does not crowd into one Metal2 line or cut.
REF_NMOS = [(("XNTN", "top"), ("XNTV", "bottom")), (("XNRB", "top"), ("XNRC", "bottom"))]
REF_PMOS = [(("XPTN", "top"), ("XPTV", "bottom")), (("XPRB", "top"), ("XPRC", "bottom"))]
DRIVE_NMOS = (("XNDV", "top"), ("XNDN", "bottom"))
DRIVE_PMOS = (("XPDV", "top"), ("XPDN", "bottom"))
TRACK_PITCH = 3.0
WIDE = {"vin": 3.0, "vin_n": 3.0, "drive": 3.0, "vdda": 2.0, "vss": 2.0, "ref": 1.0, "tap": 1.0, "vcm": 1.0}
TRUNK_GAP = 0.6


def spread_tracks(nets, height):
    tracks = {net: [] for net in nets}
    step = TRACK_PITCH / len(nets)
    offset = 0.6
    while offset + (len(nets) - 1) * step <= height - 0.45:
        for index, net in enumerate(nets):
            tracks[net].append(offset + index * step)
        offset += TRACK_PITCH
    return tracks


def extra_tracks(layout, y, blocks, tracks):
    # More Metal2 lines for a net already on one track of a draw_row row, each with a via on every
    # column of that net.
    starts = {}
    for block in blocks:
        for centre, net in block["columns"]:
            column_x = block["x"] + centre
            for offset in tracks.get(net, []):
                layout.rect("Metal1", column_x - 0.105, y + offset - 0.145, column_x + 0.105, y + offset + 0.145)
                layout.rect("Via1", column_x - 0.095, y + offset - 0.095, column_x + 0.095, y + offset + 0.095)
                starts[(net, offset)] = min(starts.get((net, offset), column_x), column_x)
    for (net, offset), start in starts.items():
        layout.tracks.append((net, y + offset, start - 0.3))


def switch_rows(layout, y, rows, pmos, tie_net, width):
    # row_stack draws each net's first track, the rest follow as extra tracks
    plans = []
    for blocks in rows:
        nets = []
        for block in blocks:
            for _, net in block["columns"]:
                if net not in nets:
                    nets.append(net)
        plans.append((blocks, spread_tracks(nets, min(block["height"] for block in blocks))))
    row_y = y + (WELL_MARGIN if pmos else 0.0) + TIE_WIDTH + TIE_GAP
    end = row_stack(layout, y, [(blocks, {net: offsets[0] for net, offsets in tracks.items()})
                                for blocks, tracks in plans], pmos, tie_net, 0.0, width)
    for blocks, tracks in plans:
        extra_tracks(layout, row_y, blocks, {net: offsets[1:] for net, offsets in tracks.items()})
        row_y += max(block["height"] for block in blocks) + TIE_GAP + TIE_WIDTH + TIE_GAP
    return end


def draw():
    logic = [f"XN{name}" for name in DECODE + DRIVERS] + [f"XP{name}" for name in DECODE + DRIVERS]
    switches = [name for pair in REF_NMOS + REF_PMOS + [DRIVE_NMOS, DRIVE_PMOS] for name, _ in pair]
    wells = [(f"XP{name}", "vdda") for name in DECODE + DRIVERS]
    wells += [(name, "ref") for pair in REF_PMOS for name, _ in pair]
    wells += [(name, "drive") for name, _ in DRIVE_PMOS]
    devices = read_leaf(SCHEMATIC, NAME, PORTS, set(logic + switches), wells)

    def mos(name, side="top"):
        return single_of(devices, name, side)

    nmos_logic = [[mos(f"XN{name}") for name in group] for group in (DECODE, DRIVERS)]
    pmos_logic = [[mos(f"XP{name}") for name in group] for group in (DECODE, DRIVERS)]

    def pairs(group):
        return [[mos(name, side) for name, side in pair] for pair in group]

    ref_nmos, ref_pmos = pairs(REF_NMOS), pairs(REF_PMOS)
    drive_nmos, drive_pmos = pairs([DRIVE_NMOS]), pairs([DRIVE_PMOS])

    rows = nmos_logic + pmos_logic + ref_nmos + ref_pmos + drive_nmos + drive_pmos
    widest = max(sum(block["width"] for block in blocks) + 1.5 * (len(blocks) - 1) for blocks in rows)
    width = strip_end(0.0, widest + 2.0)
    layout = Layout(NAME)

    # LOGIC, NMOS
    tie_strip(layout, "ptap1", "vss", 0.0, width, 0.0)
    tie_y = 0.0
    for blocks in nmos_logic:
        below, above = channel_nets(blocks)
        tie_y = stacked_row(layout, tie_y, blocks, below, above, "ptap1", "vss", 0.0, width, False, LOCAL)
    y = tie_y + TIE_WIDTH + TIE_GAP

    # LOGIC, PMOS IN THE SUPPLY WELL
    well_y = y
    y += WELL_MARGIN
    tie_strip(layout, "ntap1", "vdda", 0.0, width, y)
    for blocks in pmos_logic:
        below, above = channel_nets(blocks)
        y = stacked_row(layout, y, blocks, below, above, "ntap1", "vdda", 0.0, width, True, LOCAL)
    y += TIE_WIDTH + WELL_MARGIN
    layout.rect("NWell", -WELL_MARGIN, well_y, width + WELL_MARGIN, y)
    y += TIE_GAP

    # REF SWITCHES
    y = switch_rows(layout, y, ref_nmos, False, "vss", width)
    y = switch_rows(layout, y, ref_pmos, True, "ref", width)

    # DRIVE SWITCHES
    # The drive rows sit at the top, next to the trunk ends where the ports are labelled.
    y = switch_rows(layout, y, drive_nmos, False, "vss", width)
    y = switch_rows(layout, y, drive_pmos, True, "drive", width)
    top_y = y - TIE_GAP

    # TRUNKS
    nets = []
    for net, _, _ in layout.tracks:
        if net not in nets:
            nets.append(net)
    nets = [net for net in nets if net not in WIDE] + [net for net in SPARE if net not in nets]
    order = [(net, 0.6) for net in nets] + list(WIDE.items())
    trunks, _ = trunk_positions(width + WELL_MARGIN + 3.0, order, TRUNK_GAP)
    draw_trunks(layout, trunks, PORTS, top_y, spare=SPARE)
    return layout.top
