from layout import kit
from layout.rows import (TIE_WIDTH, WELL_MARGIN, Layout, channel, device, mim_pieces, mim_row, single,
                         stacked_row, strip_end, tie_strip, draw_trunks, trunk_positions)

NAME = "khobridge_sample_hold"
SCHEMATIC = kit.ROOT / "cells" / f"{NAME}.sp"

DRIVERS_N = ["XND1", "XND2", "XND3", "XND4"]
DRIVERS_P = ["XPD1", "XPD2", "XPD3", "XPD4"]
SWITCH_N = ["XNS", "XNDM"]     # switch and dummy side by side, one orientation
SWITCH_P = ["XPS", "XPDM"]
TRUNKS = [("track_b", 1.0), ("track", 1.0), ("phase_b", 1.0), ("phase", 1.0), ("gate_n", 1.0),
          ("gate_p", 1.0), ("vdda", 2.0), ("out", 2.0), ("vss", 2.4), ("held", 2.4)]
WELL_GAP = 4.0         # NWell to NWell, and NWell to the NMOS ties


# DRAWING
def draw():
    ports, devices = kit.read_subckt(SCHEMATIC, NAME)
    expected = ["out", "held", "track", "track_b", "vdda", "vss"]
    if ports != expected:
        raise kit.LayoutError(f"{NAME} ports {ports} are not {expected}")
    drawn = set(DRIVERS_N + DRIVERS_P + SWITCH_N + SWITCH_P + ["XCH"])
    if set(devices) != drawn:
        raise kit.LayoutError(f"{SCHEMATIC.name} differs from the drawn set: "
                              f"{sorted(set(devices) ^ drawn)}")
    for name in DRIVERS_N + DRIVERS_P + SWITCH_N + SWITCH_P:
        model = devices[name]["model"]
        if model not in ("sg13_hv_nmos", "sg13_hv_pmos") or int(devices[name]["params"].get("ng", "1")) != 1:
            raise kit.LayoutError(f"{name} must be a single-finger hv MOS, not {model}")
    layout = Layout(NAME)

    def row(names, model):
        return [single(device(devices, name), model, "top") for name in names]

    # NMOS: DRIVERS, SWITCH AND DUMMY
    # held's tracks lie beside vss or a free track only. Beside gate_p or out they coupled 4.5 and 15 fF
    # into held, which moved the pedestal and would carry out's later moves onto the sample.
    nmos = row(DRIVERS_N + SWITCH_N, "nmosHV")
    width = strip_end(-1.0, sum(block["width"] for block in nmos) + 1.5 * (len(nmos) - 1) + 1.0) - 1.0
    tie_strip(layout, "ptap1", "vss", -1.0, width + 1.0, 0.0)
    top = stacked_row(layout, 0.0, nmos,
                      channel(["out", "phase_b", "phase", "gate_n", "gate_p", "vss", "held"], -0.5),
                      channel(["track", "phase_b", "phase", "gate_n", "gate_p"]),
                      "ptap1", "vss", -1.0, width + 1.0, False)
    y = top + TIE_WIDTH + WELL_GAP

    # PMOS DRIVERS IN THE SUPPLY WELL
    drivers = row(DRIVERS_P, "pmosHV")
    driver_width = strip_end(0.0, sum(block["width"] for block in drivers) + 1.5 * (len(drivers) - 1))
    well_y = y
    y += WELL_MARGIN
    tie_strip(layout, "ntap1", "vdda", 0.0, driver_width, y)
    y = stacked_row(layout, y, drivers, channel(["vdda", "phase_b", "phase", "gate_n", "gate_p"], -0.5),
                    channel(["track", "phase_b", "phase"]), "ntap1", "vdda", 0.0, driver_width, True)
    y += TIE_WIDTH + WELL_MARGIN
    layout.rect("NWell", -WELL_MARGIN, well_y, driver_width + WELL_MARGIN, y)
    y += WELL_GAP

    # PMOS SWITCH AND DUMMY IN A WELL ON OUT
    # The well follows out, so the junctions on held carry no bias while holding.
    switch = row(SWITCH_P, "pmosHV")
    switch_width = strip_end(0.0, sum(block["width"] for block in switch) + 1.5 * (len(switch) - 1))
    well_body = devices["XPS"]["nets"][3]
    well_y = y
    y += WELL_MARGIN
    tie_strip(layout, "ntap1", well_body, 0.0, switch_width, y)
    y = stacked_row(layout, y, switch, {"held": -0.5, "out": -2.0}, channel(["gate_p", "gate_n"]),
                    "ntap1", well_body, 0.0, switch_width, True)
    y += TIE_WIDTH + WELL_MARGIN
    layout.rect("NWell", -WELL_MARGIN, well_y, switch_width + WELL_MARGIN, y)
    top_y = y

    # HOLD CAPACITOR
    hold = device(devices, "XCH")
    top_net, bottom_net = hold["nets"][:2]
    plate_w, plate_l = kit.um(hold["params"]["w"]), kit.um(hold["params"]["l"])
    pieces, piece_w = mim_pieces(plate_w, plate_l)
    capacitor = kit.pcell("cmim", w=kit.pcell_value(piece_w), l=kit.pcell_value(plate_l))
    trunk_x = max(width + 1.0, driver_width, switch_width) + WELL_MARGIN + 3.0
    if [net for net, _ in TRUNKS][-2:] != [bottom_net, top_net]:
        raise kit.LayoutError(f"Chold's nets {bottom_net} and {top_net} must have the last two trunks")
    trunks, _ = trunk_positions(trunk_x, TRUNKS)
    array_x = trunks[top_net][1] + 6.0
    span = mim_row(layout, capacitor, pieces, array_x, 0.0)

    # bottom plates to their trunk on Metal5, top plates on TopMetal1
    x0, x1 = trunks[bottom_net]
    strap_y = span[1] + 10.0
    layout.rect("Metal5", x0, strap_y - 1.5, array_x, strap_y + 1.5)
    kit.via(layout.top, "Metal3", "Metal5", x0, strap_y - 1.5, x1, strap_y + 1.5)
    layout.stacks.append((bottom_net, strap_y, 3.0))
    x0, x1 = trunks[top_net]
    strap_y = span[1] + 30.0
    layout.rect("TopMetal1", x0 - 0.4, strap_y - 1.6, array_x + 2.0, strap_y + 1.6)
    kit.via(layout.top, "Metal5", "TopMetal1", x0 - 0.4, strap_y - 1.6, x1 + 0.4, strap_y + 1.6)
    kit.via(layout.top, "Metal3", "Metal5", x0, strap_y - 1.2, x1, strap_y + 1.2)
    layout.stacks.append((top_net, strap_y, 3.2))

    # TRUNKS
    spare = [net for net in ports if not any(net in entry["nets"] for entry in devices.values())]
    draw_trunks(layout, trunks, ports, top=max(top_y, span[3]), spare=spare)
    return layout.top
