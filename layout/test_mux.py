from layout import kit
from layout.rows import (WELL_MARGIN, Layout, channel_nets, draw_trunks, read_leaf, row_stack, row_width, single_of,
                         stacked_row, strip_end, tie_strip, trunk_positions)

NAME = "khobridge_test_mux"
SCHEMATIC = kit.ROOT / "cells" / f"{NAME}.sp"

PORTS = ["out", "held", "atb", "atb_out", "atb_out_b", "atb_held", "atb_held_b", "isolate", "vdda", "vss"]
SWITCHES = {"XNO", "XPO", "XNH1", "XPH1", "XNH2", "XPH2", "XNT", "XPT"}
DECODE_P = [["XPF1", "XPF2", "XPL1", "XPL2", "XPL3", "XPW"], ["XPG1", "XPG2", "XPG3", "XPG4", "XPG5", "XPWT"]]
DECODE_N = [["XNF1", "XNF2", "XNL1", "XNL2", "XNL3", "XNW"], ["XNG1", "XNG2", "XNG3", "XNG4", "XNG5"]]
LOCAL = ["follow_stack", "lift_stack", "tie_stack"]
DECODE_NETS = ["follow", "lift", "lift_b", "tie_b", "tie_early", "tie_p", "tie", "well"]
WELLS = [("XPO", "vdda"), ("XPH2", "vdda"), ("XPT", "vdda"), ("XPH1", "well")]
TRUNK_GAP = 1.0
WELL_GAP = 4.0         # NWell to NWell, and NWell to the NMOS ties


def draw():
    decode = sum(DECODE_P, []) + sum(DECODE_N, [])
    wells = WELLS + [(name, "vdda") for name in sum(DECODE_P, [])]
    devices = read_leaf(SCHEMATIC, NAME, PORTS, SWITCHES | set(decode), wells)

    def mos(name, side):
        return single_of(devices, name, side)

    # ROWS
    # The T-switch's middle node is a net of its own, and the held-side PMOS sits alone in a well that the
    # decode moves between the middle node and vdda.
    # XNT is too narrow for two tracks, so its middle column reaches a track below the row.
    nmos_rows = [
        ([mos("XNH1", "top"), mos("XNH2", "top")], {"held": 1.0, "middle": 3.0, "atb": 5.0}),
        ([mos("XNO", "top"), mos("XNT", "top")], {"out": 0.5, "atb": 3.0, "middle": -1.5}),
    ]
    vdda_rows = [
        ([mos("XPH2", "bottom"), mos("XPO", "top"), mos("XPT", "top")],
         {"out": 0.6, "middle": 1.9, "atb": 5.0}),
    ]
    well_rows = [
        ([mos("XPH1", "bottom")], {"middle": 1.0, "held": 8.0}),
    ]
    decode_p = [[mos(name, "top") for name in names] for names in DECODE_P]
    decode_n = [[mos(name, "top") for name in names] for names in DECODE_N]
    width = max(row_width(blocks) for blocks, _ in nmos_rows + vdda_rows + well_rows) + 2.0
    width = strip_end(0.0, max([width] + [row_width(blocks) + 2.0 for blocks in decode_p + decode_n]))

    layout = Layout(NAME)
    y = row_stack(layout, 0.0, nmos_rows, False, "vss", 0.0, width)
    y = row_stack(layout, y, vdda_rows, True, "vdda", 0.0, width)
    y = row_stack(layout, y, well_rows, True, "well", 0.0, width) + WELL_GAP - WELL_MARGIN

    # WELL DECODE
    well_y = y
    y += WELL_MARGIN
    tie_strip(layout, "ntap1", "vdda", 0.0, width, y)
    for blocks in decode_p:
        below, above = channel_nets(blocks, ["vdda"])
        y = stacked_row(layout, y, blocks, below, above, "ntap1", "vdda", 0.0, width, True, LOCAL)
    y += 1.0 + WELL_MARGIN
    layout.rect("NWell", -WELL_MARGIN, well_y, width + WELL_MARGIN, y)
    y += WELL_GAP
    tie_strip(layout, "ptap1", "vss", 0.0, width, y)
    for blocks in decode_n:
        below, above = channel_nets(blocks, ["vss"])
        y = stacked_row(layout, y, blocks, below, above, "ptap1", "vss", 0.0, width, False, LOCAL)
    y += 1.0

    # TRUNKS
    # held's trunk comes last, so that no other net's track crosses it.
    order = ["isolate", "atb_held_b", "atb_held", "atb_out", "atb_out_b", "out", "atb", "middle", "vdda", "vss",
             "held"]
    widths = [(net, 0.6) for net in DECODE_NETS]
    widths += [(net, 1.5 if net in ("vdda", "vss") else 1.0) for net in order]
    trunks, _ = trunk_positions(width + WELL_MARGIN + 3.0, widths, TRUNK_GAP)
    draw_trunks(layout, trunks, PORTS, y)
    return layout.top
