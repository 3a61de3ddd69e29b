import argparse
import importlib
import sys

from layout import kit

CELLS = {
    "khobridge_opamp": "layout.opamp",
    "khobridge_passives": "layout.passives",
    "khobridge_bias": "layout.bias",
    "khobridge_sample_hold": "layout.sample_hold",
    "khobridge_switches": "layout.switches",
    "khobridge_test_mux": "layout.test_mux",
    "khobridge_level_shifters": "layout.level_shifters",
    "khobridge_logic_switch": "layout.logic_switch",
    "khobridge_chopper": "layout.chopper",
    "khobridge_ref_buffer": "layout.ref_buffer",
}


def main():
    parser = argparse.ArgumentParser(
        description="Draw the analog core cells with gdstk and write build/layout/CELL.gds for each.")
    parser.add_argument("--out", default="build/layout", help="output folder (default build/layout)")
    parser.add_argument("--cell", action="append", choices=sorted(CELLS),
                        help="cell to draw, repeatable (default every cell)")
    arguments = parser.parse_args()

    for name in arguments.cell or sorted(CELLS):
        try:
            module = importlib.import_module(CELLS[name])
        except ModuleNotFoundError as error:
            kit.fail(f"{name}: cannot import {CELLS[name]} ({error})")
        try:
            drawn = module.draw()
            path = kit.write(drawn, name, arguments.out)
        except kit.LayoutError as error:
            kit.fail(f"{name}: {error}")
        print(f"{name}: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
