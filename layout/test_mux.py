from layout import kit
from layout.rows import (WELL_MARGIN, Layout, draw_trunks, read_leaf, row_stack, row_width, single_of,
                         trunk_positions)

NAME = "khobridge_test_mux"
SCHEMATIC = kit.ROOT / "cells" / f"{NAME}.sp"

PORTS = ["out", "held", "atb", "atb_out", "atb_out_b", "atb_held", "atb_held_b", "vdda", "vss"]
DRAWN = {"XNO", "XPO", "XNH1", "XPH1", "XNH2", "XPH2", "XNT", "XPT"}
WELLS = [("XPO", "vdda"), ("XPH2", "vdda"), ("XPT", "vdda"), ("XPH1", "middle")]
TRUNK_GAP = 1.0


def draw():
    devices = read_leaf(SCHEMATIC, NAME, PORTS, DRAWN, WELLS)

    def mos(name, side):
        return single_of(devices, name, side)

    # ROWS
    # The T-switch's middle node is a net of its own, with the held-side PMOS alone in a well on it.
    # XNT is too narrow for two tracks, so its middle column reaches a track below the row.
    nmos_rows = [
        ([mos("XNH1", "top"), mos("XNH2", "top")], {"held": 1.0, "middle": 3.0, "atb": 5.0}),
        ([mos("XNO", "top"), mos("XNT", "top")], {"out": 0.5, "atb": 3.0, "middle": -1.5}),
    ]
    vdda_rows = [
        ([mos("XPH2", "bottom"), mos("XPO", "top"), mos("XPT", "top")],
         {"out": 0.6, "middle": 1.9, "atb": 5.0}),
    ]
    middle_rows = [
        ([mos("XPH1", "bottom")], {"middle": 1.0, "held": 8.0}),
    ]
    width = max(row_width(blocks) for blocks, _ in nmos_rows + vdda_rows + middle_rows) + 2.0

    layout = Layout(NAME)
    y = row_stack(layout, 0.0, nmos_rows, False, "vss", 0.0, width)
    y = row_stack(layout, y, vdda_rows, True, "vdda", 0.0, width)
    y = row_stack(layout, y, middle_rows, True, "middle", 0.0, width)

    # TRUNKS
    widths = [(net, 1.5 if net in ("vdda", "vss") else 1.0) for net in PORTS + ["middle"]]
    trunks, _ = trunk_positions(width + WELL_MARGIN + 3.0, widths, TRUNK_GAP)
    draw_trunks(layout, trunks, PORTS, y)
    return layout.top
