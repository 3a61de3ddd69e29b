from layout import kit
from layout.rows import (WELL_MARGIN, Layout, draw_trunks, read_leaf, row_stack, row_width, single_of,
                         trunk_positions)

NAME = "khobridge_switches"
SCHEMATIC = kit.ROOT / "cells" / f"{NAME}.sp"

PORTS = ["mid", "cfa", "sum", "cinj", "vcm", "park", "well", "vtest", "in_short", "in_short_b", "cf_vcm",
         "cf_vcm_b", "cf_sum", "cf_sum_b", "inj", "inj_b", "vdda", "vss"]
DRAWN = {"XNSH", "XPSH", "XNCV", "XPCV", "XNCS", "XPCS", "XNIV", "XPIV", "XNIT", "XPIT"}
WELLS = [("XPSH", "well"), ("XPCV", "well"), ("XPCS", "well"), ("XPIV", "vdda"), ("XPIT", "vdda")]
TRUNK_GAP = 1.0


def draw():
    devices = read_leaf(SCHEMATIC, NAME, PORTS, DRAWN, WELLS)

    def mos(name, side):
        return single_of(devices, name, side)

    # ROWS
    # One gate net a side in each row. The short and Cf PMOS share a well of their own, the injection
    # selector's PMOS sit in their own well on vdda, because vtest swings a volt either side of vcm.
    nmos_rows = [
        ([mos("XNSH", "top")], {"vcm": 1.0, "mid": 8.5}),
        ([mos("XNCV", "top"), mos("XNCS", "bottom")], {"park": 1.0, "cfa": 5.0, "sum": 8.5}),
        ([mos("XNIV", "top"), mos("XNIT", "bottom")], {"vcm": 0.6, "cinj": 2.0, "vtest": 3.4}),
    ]
    well_rows = [
        ([mos("XPSH", "top")], {"vcm": 1.0, "mid": 23.5}),
        ([mos("XPCV", "top"), mos("XPCS", "bottom")], {"park": 1.0, "cfa": 12.5, "sum": 23.5}),
    ]
    vdda_rows = [
        ([mos("XPIV", "top"), mos("XPIT", "bottom")], {"vcm": 1.0, "cinj": 5.0, "vtest": 8.5}),
    ]
    width = max(row_width(blocks) for blocks, _ in nmos_rows + well_rows + vdda_rows) + 2.0

    layout = Layout(NAME)
    y = row_stack(layout, 0.0, nmos_rows, False, "vss", 0.0, width)
    y = row_stack(layout, y, well_rows, True, "well", 0.0, width)
    y = row_stack(layout, y, vdda_rows, True, "vdda", 0.0, width)

    # TRUNKS
    widths = [(net, 1.5 if net in ("vdda", "vss", "vcm") else 1.0) for net in PORTS]
    trunks, _ = trunk_positions(width + WELL_MARGIN + 3.0, widths, TRUNK_GAP)
    draw_trunks(layout, trunks, PORTS, y)
    return layout.top
