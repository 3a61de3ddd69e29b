from layout import kit
from layout.rows import (MIM_GAP, TIE_WIDTH, WELL_MARGIN, Layout, channel, channel_nets, device, draw_trunks, mim_pieces, mim_row,
                         read_leaf, single_of, stacked_row, strip_end, tie_strip, trunk_positions)

NAME = "khobridge_sample_hold"
SCHEMATIC = kit.ROOT / "cells" / f"{NAME}.sp"

PORTS = ["out", "held", "track", "track_b", "isolate", "vdda", "vss"]
DRIVERS_N = ["XND1", "XND2", "XND3", "XND4"]
DRIVERS_P = ["XPD1", "XPD2", "XPD3", "XPD4"]
SWITCH_N = ["XNS", "XNDM"]     # switch and dummy side by side, one orientation
SWITCH_P = ["XPS", "XPDM"]
DECODE_P = [["XPF1", "XPF2", "XPL1", "XPL2", "XPL3", "XPW"], ["XPT1", "XPT2", "XPT3", "XPT4", "XPT5", "XPWT"]]
DECODE_N = [["XNF1", "XNF2", "XNL1", "XNL2", "XNL3", "XNW"], ["XNT1", "XNT2", "XNT3", "XNT4", "XNT5"]]
LOCAL = ["follow_stack", "lift_stack", "tie_stack"]

# The decode rows sit above the switch and are no wider than the driver rows, and their trunks lie
# between gate_p and vdda, so the driver nets keep their short tracks. Longer driver tracks slowed gate_n
# and coupled it to gate_p, which raised the extracted pedestal from 0.32 to 1.0 mV at tt.
TRUNKS = ([("track_b", 1.0), ("track", 1.0), ("phase_b", 1.0), ("phase", 1.0), ("gate_n", 1.0), ("gate_p", 1.0),
           ("isolate", 0.6), ("follow", 0.6), ("lift", 0.6), ("lift_b", 0.6), ("tie_b", 0.6), ("tie_early", 0.6),
           ("tie_p", 0.6), ("tie", 0.6), ("well", 0.6), ("vdda", 2.0), ("out", 2.0), ("vss", 2.4), ("held", 2.4)])
WELL_GAP = 4.0         # NWell to NWell, and NWell to the NMOS ties


# DRAWING
def draw():
    wells = [(name, "vdda") for name in DRIVERS_P + sum(DECODE_P, [])] + [(name, "well") for name in SWITCH_P]
    drawn = DRIVERS_N + DRIVERS_P + SWITCH_N + SWITCH_P + sum(DECODE_N, []) + sum(DECODE_P, []) + ["XCH"]
    devices = read_leaf(SCHEMATIC, NAME, PORTS, drawn, wells)
    for name in drawn[:-1]:
        if int(devices[name]["params"].get("ng", "1")) != 1:
            raise kit.LayoutError(f"{name} must be a single-finger hv MOS")
    layout = Layout(NAME)

    def row(names):
        return [single_of(devices, name, "top") for name in names]

    def span(blocks):
        return sum(block["width"] for block in blocks) + 1.5 * (len(blocks) - 1)

    nmos = row(DRIVERS_N + SWITCH_N)
    drivers = row(DRIVERS_P)
    switch = row(SWITCH_P)
    decode_p = [row(names) for names in DECODE_P]
    decode_n = [row(names) for names in DECODE_N]
    width = strip_end(-1.0, max(span(blocks) for blocks in [nmos] + decode_n) + 1.0) - 1.0
    well_width = strip_end(0.0, max(span(blocks) for blocks in [drivers, switch] + decode_p))

    # NMOS: DRIVERS, SWITCH AND DUMMY
    # held's tracks lie beside vss or a free track only. Beside gate_p or out they coupled 4.5 and 15 fF
    # into held, which moved the pedestal and would carry out's later moves onto the sample.
    tie_strip(layout, "ptap1", "vss", -1.0, width + 1.0, 0.0)
    top = stacked_row(layout, 0.0, nmos,
                      channel(["out", "phase_b", "phase", "gate_n", "gate_p", "vss", "held"], -0.5),
                      channel(["track", "phase_b", "phase", "gate_n", "gate_p"]),
                      "ptap1", "vss", -1.0, width + 1.0, False)
    y = top + TIE_WIDTH + WELL_GAP

    # PMOS DRIVERS IN THE SUPPLY WELL
    well_y = y
    y += WELL_MARGIN
    tie_strip(layout, "ntap1", "vdda", 0.0, well_width, y)
    y = stacked_row(layout, y, drivers, channel(["vdda", "phase_b", "phase", "gate_n", "gate_p"], -0.5),
                    channel(["track", "phase_b", "phase"]), "ntap1", "vdda", 0.0, well_width, True)
    y += TIE_WIDTH + WELL_MARGIN
    layout.rect("NWell", -WELL_MARGIN, well_y, well_width + WELL_MARGIN, y)
    y += WELL_GAP

    # PMOS SWITCH AND DUMMY IN THEIR OWN WELL
    # The well follows out, or sits on vdda while isolated, so the junctions on held never forward-bias.
    well_y = y
    y += WELL_MARGIN
    tie_strip(layout, "ntap1", "well", 0.0, well_width, y)
    y = stacked_row(layout, y, switch, {"held": -0.5, "out": -2.0}, channel(["gate_p", "gate_n"]),
                    "ntap1", "well", 0.0, well_width, True)
    y += TIE_WIDTH + WELL_MARGIN
    layout.rect("NWell", -WELL_MARGIN, well_y, well_width + WELL_MARGIN, y)
    y += WELL_GAP

    # PMOS WELL DECODE
    well_y = y
    y += WELL_MARGIN
    tie_strip(layout, "ntap1", "vdda", 0.0, well_width, y)
    for blocks in decode_p:
        below, above = channel_nets(blocks, ["vdda"])
        y = stacked_row(layout, y, blocks, below, above, "ntap1", "vdda", 0.0, well_width, True, LOCAL)
    y += TIE_WIDTH + WELL_MARGIN
    layout.rect("NWell", -WELL_MARGIN, well_y, well_width + WELL_MARGIN, y)
    y += WELL_GAP

    # NMOS WELL DECODE
    tie_strip(layout, "ptap1", "vss", -1.0, width + 1.0, y)
    for blocks in decode_n:
        below, above = channel_nets(blocks, ["vss"])
        y = stacked_row(layout, y, blocks, below, above, "ptap1", "vss", -1.0, width + 1.0, False, LOCAL)
    top_y = y + TIE_WIDTH

    # HOLD CAPACITOR
    hold = device(devices, "XCH")
    top_net, bottom_net = hold["nets"][:2]
    plate_w, plate_l = kit.um(hold["params"]["w"]), kit.um(hold["params"]["l"])
    pieces, piece_w = mim_pieces(plate_w, plate_l)
    capacitor = kit.pcell("cmim", w=kit.pcell_value(piece_w), l=kit.pcell_value(plate_l))
    trunk_x = max(width + 1.0, well_width) + WELL_MARGIN + 3.0
    if [net for net, _ in TRUNKS][-2:] != [bottom_net, top_net]:
        raise kit.LayoutError(f"Chold's nets {bottom_net} and {top_net} must have the last two trunks")
    trunks, _ = trunk_positions(trunk_x, TRUNKS)

    # The plates lie over the devices and every trunk but held's, with the bottom plates' Metal5 sheet on
    # vss between them and the wiring. held's via stack stays 1 um clear of that sheet.
    array_x = -1.0
    plate = kit.extent(capacitor, "MIM")
    array_width = pieces * (plate[2] - plate[0]) + (pieces - 1) * MIM_GAP
    room = trunks[top_net][0] - 0.4 - 1.0 - 0.6 - array_x
    if array_width > room + 1e-6:
        raise kit.LayoutError(f"Chold's plates need {array_width:.2f} um, and only {room:.2f} um lie left of "
                              f"held's trunk")
    plates = mim_row(layout, capacitor, pieces, array_x, 0.0)

    # bottom plates down to their trunk, top plates over to theirs on TopMetal1
    x0, x1 = trunks[bottom_net]
    strap_y = plates[1] + 10.0
    kit.via(layout.top, "Metal3", "Metal5", x0, strap_y - 1.5, x1, strap_y + 1.5)
    layout.stacks.append((bottom_net, strap_y, 3.0))
    x0, x1 = trunks[top_net]
    strap_y = plates[1] + 30.0
    layout.rect("TopMetal1", plates[2] - 2.0, strap_y - 1.6, x1 + 0.4, strap_y + 1.6)
    kit.via(layout.top, "Metal5", "TopMetal1", x0 - 0.4, strap_y - 1.6, x1 + 0.4, strap_y + 1.6)
    kit.via(layout.top, "Metal3", "Metal5", x0, strap_y - 1.2, x1, strap_y + 1.2)
    layout.stacks.append((top_net, strap_y, 3.2))

    # TRUNKS
    spare = [net for net in PORTS if not any(net in entry["nets"] for entry in devices.values())]
    draw_trunks(layout, trunks, PORTS, top=max(top_y, plates[3]), spare=spare)
    return layout.top
