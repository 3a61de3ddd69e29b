import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PCELL_DIR = ROOT / "build" / "layout" / "pcells"

# GDS LAYERS
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "Metal2": 10, "pSD": 14,
    "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "nBuLay": 32, "MIM": 36, "Substrate": 40,
    "ThickGateOx": 44, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "EXTBlock": 111,
    "TopVia1": 125, "TopMetal1": 126, "PolyRes": 128, "Vmim": 129, "TopVia2": 133, "TopMetal2": 134,
}
DRAWING = 0
PORT = 25

# CUT RULES
# Every metal gets 0.05 um beyond the cut array on all four sides, which covers both the plain
# enclosure and the endcap rules of every via below TopVia1.
CUTS = {
    "Cont": ("Metal1", 0.16, 0.20),
    "Via1": (("Metal1", "Metal2"), 0.19, 0.29),
    "Via2": (("Metal2", "Metal3"), 0.19, 0.29),
    "Via3": (("Metal3", "Metal4"), 0.19, 0.29),
    "Via4": (("Metal4", "Metal5"), 0.19, 0.29),
    "TopVia1": (("Metal5", "TopMetal1"), 0.42, 0.42),
}
VIA_BETWEEN = {
    ("Metal1", "Metal2"): "Via1",
    ("Metal2", "Metal3"): "Via2",
    ("Metal3", "Metal4"): "Via3",
    ("Metal4", "Metal5"): "Via4",
    ("Metal5", "TopMetal1"): "TopVia1",
}
METAL_ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
ENCLOSURE = {"Metal1": 0.05, "Metal2": 0.05, "Metal3": 0.05, "Metal4": 0.05, "Metal5": 0.1,
             "TopMetal1": 0.42}
GRID = 0.005

PCELL_SCRIPT = r"""
import sys
kit = sys.argv[1]
sys.path[:0] = [kit + "/libs.tech/klayout/python",
                kit + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import klayout.db as db
import sg13g2_pycell_lib

name, out = sys.argv[2], sys.argv[3]
params = dict(item.split("=", 1) for item in sys.argv[4:])
library = db.Library.library_by_name("SG13_dev")
declaration = library.layout().pcell_declaration(name)
if declaration is None:
    sys.exit(f"no PCell {name} in SG13_dev")
known = {parameter.name for parameter in declaration.get_parameters()}
unknown = sorted(set(params) - known)
if unknown:
    sys.exit(f"PCell {name} has no parameter {unknown}; it has {sorted(known)}")
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pcell")
device = layout.create_cell(name, "SG13_dev", params)
top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
top.flatten(True)
layout.write(out)
"""


class LayoutError(RuntimeError):
    pass


def snap(value):
    return round(value / GRID) * GRID


def si(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text.strip())
    if not match:
        raise LayoutError(f"cannot read the value {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise LayoutError(f"unknown suffix in {text!r}")
    return float(match.group(1)) * scale[suffix]


def um(text):
    return si(text) * 1e6


def pcell_value(microns):
    return f"{round(microns, 4):g}u"


# SPICE CELLS
def read_subckt(path, name):
    path = Path(path)
    if not path.exists():
        raise LayoutError(f"{path} does not exist")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == name
            if inside:
                ports = words[2:]
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if not keyword.startswith("x"):
            raise LayoutError(f"{path}: cannot place the line {line!r}")
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0].upper()] = {"nets": plain[:-1], "model": plain[-1], "params": params}
    if ports is None:
        raise LayoutError(f"{path} holds no subcircuit {name}")
    return ports, devices


# PCELLS
def pcell(name, **params):
    for key, value in params.items():
        if key != key.lower() or not re.fullmatch(r"[0-9.]+[munp]?", value):
            raise LayoutError(f"PCell parameter {key}={value!r} must be lowercase with an SI suffix")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise LayoutError("PYTHON_EXE is not set; the kit's PCells need its klayout module")
    text = name + "".join(f"_{key}{value}" for key, value in sorted(params.items()))
    stem = re.sub(r"[^A-Za-z0-9_]", "p", text)
    PCELL_DIR.mkdir(parents=True, exist_ok=True)
    path = PCELL_DIR / f"{stem}.gds"
    if not path.exists():
        scratch = PCELL_DIR / "tmp"
        scratch.mkdir(exist_ok=True)
        # The kit writes preprocessed modules to TMPDIR, so it is kept inside build/.
        environment = dict(os.environ, TMPDIR=str(scratch))
        arguments = [python, "-c", PCELL_SCRIPT, str(kit), name, str(path)]
        arguments += [f"{key}={value}" for key, value in params.items()]
        result = subprocess.run(arguments, env=environment, capture_output=True, text=True,
                                timeout=600)
        if result.returncode != 0 or not path.exists():
            raise LayoutError(f"PCell {name} {params} failed:\n{result.stdout}{result.stderr}")
    library = gdstk.read_gds(str(path))
    source = library.top_level()
    if len(source) != 1:
        raise LayoutError(f"{path} has {len(source)} top cells")
    cell = gdstk.Cell(stem)
    for polygon in source[0].polygons:
        if polygon.datatype == DRAWING and polygon.layer != 63:
            cell.add(polygon.copy())
    if not cell.polygons:
        raise LayoutError(f"PCell {name} {params} drew nothing")
    return cell


def shapes(cell, layer, origin=(0, 0)):
    number = LAYERS[layer]
    boxes = []
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == DRAWING:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((snap(x0 + origin[0]), snap(y0 + origin[1]),
                          snap(x1 + origin[0]), snap(y1 + origin[1])))
    return sorted(boxes)


def extent(cell, layer=None, origin=(0, 0)):
    boxes = shapes(cell, layer, origin) if layer else [
        (x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1])
        for (x0, y0), (x1, y1) in [polygon.bounding_box() for polygon in cell.polygons]]
    if not boxes:
        raise LayoutError(f"{cell.name} has nothing on {layer}")
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


# DRAWING
def rect(cell, layer, x0, y0, x1, y1):
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise LayoutError(f"empty {layer} rectangle ({x0}, {y0}, {x1}, {y1}) in {cell.name}")
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=LAYERS[layer], datatype=DRAWING))


def cut_array(cell, cut, x0, y0, x1, y1):
    size, space = CUTS[cut][1], CUTS[cut][2]
    pitch = size + space
    columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
    if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
        raise LayoutError(f"no room for {cut} in ({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f})")
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(cell, cut, x, y, x + size, y + size)
    return (left, bottom, left + (columns - 1) * pitch + size, bottom + (rows - 1) * pitch + size)


def via(cell, lower, upper, x0, y0, x1, y1):
    first, last = METAL_ORDER.index(lower), METAL_ORDER.index(upper)
    if first >= last:
        raise LayoutError(f"no via from {lower} up to {upper}")
    for index in range(first, last):
        bottom_metal, top_metal = METAL_ORDER[index], METAL_ORDER[index + 1]
        cut = VIA_BETWEEN[(bottom_metal, top_metal)]
        margin = max(ENCLOSURE[bottom_metal], ENCLOSURE[top_metal])
        box = cut_array(cell, cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin)
        for metal in (bottom_metal, top_metal):
            grow = ENCLOSURE[metal]
            rect(cell, metal, box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYERS[layer], texttype=PORT))


def write(library_or_cell, name, out):
    if isinstance(library_or_cell, gdstk.Cell):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(library_or_cell, *library_or_cell.dependencies(True))
    else:
        library = library_or_cell
    tops = library.top_level()
    if [cell.name for cell in tops] != [name]:
        raise LayoutError(f"the top cell must be {name}, not {[cell.name for cell in tops]}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.gds"
    library.write_gds(str(path))
    return path


def fail(message):
    print(f"layout: {message}", file=sys.stderr)
    sys.exit(1)
