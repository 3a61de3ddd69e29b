from layout import kit
from layout.rows import (TIE_GAP, TIE_WIDTH, WELL_MARGIN, Layout, channel, device, draw_trunks, matched_rows,
                         read_leaf, row_stack, single_of, stacked_row, strip_end, tie_strip, trunk_positions)

NAME = "khobridge_ref_buffer"
SCHEMATIC = kit.ROOT / "cells" / f"{NAME}.sp"

PORTS = ["ref", "park", "fb", "vcm", "ibias", "chop", "chop_b", "vdda", "vss"]
DRAWN = {"XPI", "XNI", "XPB", "XPU", "XMT", "XMS", "XM1", "XM2", "XM3", "XM4", "XCC", "XMDP", "XMDN", "XMPO",
         "XMNO", "XNE", "XNL", "XNF", "XNT", "XNP", "XPP"}
WELLS = [("XPI", "vdda"), ("XPB", "vdda"), ("XPU", "vdda"), ("XMT", "vdda"), ("XMS", "vdda"), ("XM1", "tail"),
         ("XM2", "tail"), ("XMDP", "park"), ("XMPO", "park"), ("XPP", "vcm")]
TRUNKS = [("chop_b", 0.6), ("chop", 0.6), ("chop_n", 0.6), ("ibias", 0.6), ("bias", 0.6), ("tail", 0.6),
          ("ref", 0.6), ("fb", 0.6), ("mirror", 0.6), ("lift", 0.6), ("mid", 0.6), ("sink", 1.0), ("vcm", 1.0),
          ("park", 1.5), ("vdda", 1.5), ("vss", 2.0), ("first", 2.0)]
TRUNK_GAP = 0.8
CAP_GAP = 6.0          # last trunk to the Miller plate


def draw():
    devices = read_leaf(SCHEMATIC, NAME, PORTS, DRAWN, WELLS)

    def mos(name, side):
        return single_of(devices, name, side)

    # ROWS
    # The mirror and the pair are common-centroid rows with a dummy at each end. Each follower shares
    # its row with its replica, so that the two see the same surroundings.
    mirror = matched_rows(device(devices, "XM3"), device(devices, "XM4"), "nmosHV", 2,
                          {"A": "top", "B": "top", "dummy": "top"})
    pair = matched_rows(device(devices, "XM1"), device(devices, "XM2"), "pmosHV", 1,
                        {"A": "top", "B": "bottom", "dummy": "top"})
    nmos_rows = [
        ([mirror[0]], {"vss": 0.5, "first": 1.25, "mirror": 2.0}),
        ([mirror[1]], {"vss": 0.5, "first": 1.25, "mirror": 2.0}),
        ([mos("XMNO", "top"), mos("XMDN", "top")], {"vdda": 0.6, "park": 1.9, "lift": 3.2, "mid": 4.4}),
        ([mos("XNE", "top"), mos("XNP", "bottom")], {"vss": 1.0, "sink": 3.0, "vcm": 6.0, "park": 8.5}),
    ]
    pair_rows = [(pair, {"tail": 1.0, "mirror": 4.5, "first": 8.0})]
    park_rows = [([mos("XMPO", "top"), mos("XMDP", "top")], {"sink": 0.6, "park": 2.0, "vss": 3.5, "mid": 5.0})]
    vcm_rows = [([mos("XPP", "top")], {"vcm": 1.0, "park": 12.5})]
    small_n = [mos("XNI", "top"), mos("XNL", "top"), mos("XNF", "top"), mos("XNT", "top")]
    small_p = [mos("XPI", "top"), mos("XPU", "top"), mos("XPB", "top"), mos("XMT", "top"), mos("XMS", "top")]
    widest = max(sum(block["width"] for block in row) + 1.5 * (len(row) - 1)
                 for row in [small_n, small_p] + [row for rows in (nmos_rows, pair_rows, park_rows, vcm_rows)
                                                  for row, _ in rows])
    width = strip_end(0.0, widest + 2.0)

    layout = Layout(NAME)

    # NMOS
    y = row_stack(layout, 0.0, nmos_rows, False, "vss", 0.0, width)
    tie_y = y - TIE_GAP - TIE_WIDTH
    tie_y = stacked_row(layout, tie_y, small_n, channel(["chop_n", "vss", "lift", "first", "tail"], -0.5),
                        channel(["chop", "chop_n"]), "ptap1", "vss", 0.0, width, False)
    y = tie_y + TIE_WIDTH + TIE_GAP

    # PMOS IN THE SUPPLY WELL
    well_y = y
    y += WELL_MARGIN
    tie_strip(layout, "ntap1", "vdda", 0.0, width, y)
    y = stacked_row(layout, y, small_p, channel(["vdda", "chop_n", "bias", "ibias", "tail", "lift"], -0.5),
                    channel(["chop", "chop_n", "bias"]), "ntap1", "vdda", 0.0, width, True)
    y += TIE_WIDTH + WELL_MARGIN
    layout.rect("NWell", -WELL_MARGIN, well_y, width + WELL_MARGIN, y)
    y += TIE_GAP

    # PAIR, FOLLOWERS AND PARK SWITCH, EACH IN ITS OWN WELL
    y = row_stack(layout, y, pair_rows, True, "tail", 0.0, width)
    y = row_stack(layout, y, park_rows, True, "park", 0.0, width)
    y = row_stack(layout, y, vcm_rows, True, "vcm", 0.0, width)
    top_y = y - TIE_GAP

    # MILLER PLATE
    trunks, right = trunk_positions(width + WELL_MARGIN + 3.0, TRUNKS, TRUNK_GAP)
    plate = device(devices, "XCC")
    top_net, bottom_net = plate["nets"][:2]
    side = kit.um(plate["params"]["w"])
    if abs(side - kit.um(plate["params"]["l"])) > 1e-6:
        raise kit.LayoutError(f"the Miller plate must be square, not {plate['params']}")
    capacitor = kit.pcell("cmim", w=kit.pcell_value(side), l=kit.pcell_value(side))
    mim = kit.extent(capacitor, "MIM")
    array_x = right + CAP_GAP
    layout.place(capacitor, array_x - mim[0], -mim[1])

    # bottom plate to its trunk on Metal5, top plate on TopMetal1
    x0, x1 = trunks[bottom_net]
    strap_y = 10.0
    layout.rect("Metal5", x0, strap_y - 1.5, array_x, strap_y + 1.5)
    kit.via(layout.top, "Metal3", "Metal5", x0, strap_y - 1.5, x1, strap_y + 1.5)
    layout.stacks.append((bottom_net, strap_y, 3.0))
    x0, x1 = trunks[top_net]
    strap_y = 30.0
    layout.rect("TopMetal1", x0 - 0.4, strap_y - 1.6, array_x + 2.0, strap_y + 1.6)
    kit.via(layout.top, "Metal5", "TopMetal1", x0 - 0.4, strap_y - 1.6, x1 + 0.4, strap_y + 1.6)
    kit.via(layout.top, "Metal3", "Metal5", x0, strap_y - 1.2, x1, strap_y + 1.2)
    layout.stacks.append((top_net, strap_y, 3.2))

    # TRUNKS
    draw_trunks(layout, trunks, PORTS, top=max(top_y, side), spare=["chop_b"])
    return layout.top
