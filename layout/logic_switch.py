from layout import kit
from layout.rows import (BLOCK_GAP, TIE_GAP, TIE_WIDTH, WELL_MARGIN, Layout, device, draw_row,
                         draw_trunks, single, thick_oxide, tie_strip, trunk_positions)

NAME = "khobridge_logic_switch"
SCHEMATIC = kit.ROOT / "cells" / f"{NAME}.sp"

# FLOORPLAN
CAP_COLUMNS = 5        # decoupling units a row
WELL_GAP = 4.0         # header well to the decoupling's tie strip
TRUNKS = [("vss", 2.0), ("vddd", 2.0), ("vddd_seq", 2.0), ("switch_on_b", 1.0)]


def draw():
    ports, devices = kit.read_subckt(SCHEMATIC, NAME)
    expected = ["vddd", "vddd_seq", "switch_on_b", "vss"]
    if sorted(ports) != sorted(expected):
        raise kit.LayoutError(f"{NAME} ports {ports} are not {expected}")
    header = device(devices, "XMH")
    if header["model"] != "sg13_hv_pmos" or header["nets"] != ["vddd_seq", "switch_on_b", "vddd", "vddd"]:
        raise kit.LayoutError(f"XMH is not the hv PMOS header from vddd to vddd_seq: {header}")
    units = []
    for name, entry in devices.items():
        if name == "XMH":
            continue
        if not name.startswith("XCD") or entry["model"] != "sg13_hv_nmos":
            raise kit.LayoutError(f"{SCHEMATIC.name}: no place for {name} ({entry['model']})")
        if entry["nets"] != ["vss", "vddd_seq", "vss", "vss"]:
            raise kit.LayoutError(f"{name} is not a gate capacitor from vddd_seq to vss: {entry['nets']}")
        units.append(single(device(devices, name), "nmosHV", "top"))
    layout = Layout(NAME)
    y = 0.0

    # DECOUPLING ARRAY
    rows = [units[start:start + CAP_COLUMNS] for start in range(0, len(units), CAP_COLUMNS)]
    width = max([sum(block["width"] for block in row) + BLOCK_GAP * (len(row) - 1) for row in rows],
                default=0.0)
    strip = max(width + 2.0, 10.0)
    tie_strip(layout, "ptap1", "vss", -1.0, strip - 1.0, y)
    y += TIE_WIDTH + TIE_GAP
    for row in rows:
        draw_row(layout, y, row, {"vss": 0.5})
        height = thick_oxide(layout, row, y, False)
        y += height + TIE_GAP
        tie_strip(layout, "ptap1", "vss", -1.0, strip - 1.0, y)
        y += TIE_WIDTH + TIE_GAP
    y += WELL_GAP - TIE_GAP

    # HEADER IN ITS OWN WELL
    switch = single(header, "pmosHV", "bottom")
    well_y0 = y
    y += WELL_MARGIN
    tie_strip(layout, "ntap1", "vddd", 0.0, switch["width"] + 2.0, y)
    y += TIE_WIDTH + TIE_GAP
    draw_row(layout, y, [switch], {"vddd": 0.5, "vddd_seq": switch["height"] - 0.5})
    height = thick_oxide(layout, [switch], y, True)
    y += height + WELL_MARGIN
    layout.rect("NWell", -WELL_MARGIN, well_y0, switch["width"] + 2.0 + WELL_MARGIN, y)
    top_y = y

    # TRUNKS
    right = max(strip, switch["width"] + 2.0) + WELL_MARGIN + 2.0
    draw_trunks(layout, trunk_positions(right, TRUNKS)[0], ports, top_y)
    return layout.top
