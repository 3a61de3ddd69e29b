import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TITLES = {
    "khobridge": "Whole circuit",
    "khobridge_opamp": "Op-amp alone, drawn",
    "khobridge_passives": "Filter passives alone, drawn",
    "khobridge_bias": "Bias generator alone, drawn",
    "khobridge_sample_hold": "Sample-and-hold alone, drawn",
    "khobridge_switches": "Filter switches alone, drawn",
    "khobridge_test_mux": "Test mux alone, drawn",
    "khobridge_level_shifters": "Level shifters alone, drawn",
    "khobridge_logic_switch": "Logic supply header alone, drawn",
    "khobridge_chopper": "Input chopper alone, drawn",
    "khobridge_ref_buffer": "Park plate buffer alone, drawn",
}
LOGIC_MACROS = ["khobridge_power_control", "khobridge_sequencer"]
COMMAND_SOURCES = {"model": "model", "seq": "RTL simulation", "flow": "routed macros"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STDCELL_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_CELL_PREFIX = "sg13g2_"

# Source and drain strip beside each gate finger of an hv MOS, and the allowance for wells, ties,
# spacing and wiring over the bare devices of a schematic cell.
DIFFUSION_UM = 0.9
AREA_FACTOR = 2.0

MARKER = "<!-- {tag} begin: written by khobridge/{script}.py, do not edit -->"
MARKER_END = "<!-- {tag} end -->"


class DatasheetError(RuntimeError):
    pass


@dataclass
class Row:
    config: str
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    values: list = field(default_factory=list)
    worst: float = None
    where: str = ""
    source: str = ""
    status: str = ""
    pending: str = ""


@dataclass
class ConfigRun:
    name: str
    folder: Path
    verdict: str
    benches: dict
    cells: list
    rows: list
    figures: dict
    faults: list
    extracted: list


# CONFIGURATIONS

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML: {error}") from None


def load_config(path, root=ROOT):
    path = Path(path)
    data = load_toml(path)
    include = data.get("include")
    merged = {"bench": [], "spec": [], "fault": [], "library": dict(data.get("library", {}))}
    for part in ([load_toml(root / include)] if include else []) + [data]:
        for key in ("bench", "spec", "fault"):
            merged[key].extend(part.get(key, []))
    name = data.get("name", path.stem)
    if "$" in name:
        raise DatasheetError(f"{path}: the name {name!r} holds a variable; name the run folder plainly")
    merged["name"] = name
    return merged


# RUN FOLDER

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line must be {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields, found {len(fields)}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {text!r} is not finite")
        if not row or not where or not netlist:
            raise DatasheetError(f"{path}:{number}: row, where and netlist must not be empty")
        values.append({"row": row, "where": where, "value": value, "unit": unit, "netlist": netlist})
    return values


def read_report(path, name):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not valid JSON: {error}") from None
    try:
        if report["name"] != name:
            raise DatasheetError(f"{path}: the report is of {report['name']!r}, not {name!r}")
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec["notes"])
        figures = dict(report["figures"])
        faults = list(report["checks"].get("faults", {}).get("items", []))
        verdict = report["verdict"]
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no {error} in the report") from None
    return verdict, items, notes, figures, faults


def bench_cells(folder, bench):
    """Cells that a deck bench simulated, from the comment lines of its cells.spice."""
    files = sorted((folder / "spec" / bench).glob("*/cells.spice"))
    if not files:
        raise DatasheetError(f"{folder / 'spec' / bench}: no run with a cells.spice, so the source is unknown")
    extracted, schematic = set(), set()
    for path in files:
        lines = path.read_text().splitlines()
        if not lines or not lines[0].startswith("* The cells of bench"):
            raise DatasheetError(f"{path}: does not start with '* The cells of bench'")
        for line in lines[1:]:
            match = re.fullmatch(r"\* (\w+)(, extracted by \w+)?", line.strip())
            if match:
                (extracted if match.group(2) else schematic).add(match.group(1))
    if not extracted and not schematic:
        raise DatasheetError(f"{files[0]}: names no cell")
    return extracted, schematic


def source_label(folder, benches, row, netlists):
    bench = row.figure.split(".")[0]
    if bench not in benches:
        if netlists == {"layout"}:
            return "drawn layout"
        raise DatasheetError(f"row {row.name}: figure {row.figure} is no bench's and not from a layout")
    if "command" in benches[bench]:
        return COMMAND_SOURCES.get(bench, f"{bench} command")
    if netlists == {"layout"}:
        return "extracted layout"
    # signoff writes "configured" where every cell of the bench has its configured (extracted) netlist
    if not netlists or netlists - {"schematic", "configured"}:
        raise DatasheetError(f"row {row.name}: unknown netlist {', '.join(sorted(netlists))} in values.csv")
    return cells_source(*bench_cells(folder, bench))


def cells_source(extracted, schematic):
    # the kit's standard cells come from the kit's own netlists
    if extracted and not {cell for cell in schematic if not cell.startswith(KIT_CELL_PREFIX)}:
        return "extracted leaves"
    return "extracted core" if extracted else "schematic"


def stretch_status(notes, name):
    for note in notes:
        match = re.match(rf"stretch row {re.escape(name)}, (.+?)(?: on the schematic)?:", note)
        if match:
            return match.group(1)
    return None


def load_run(signoff_dir, config_paths, root=ROOT):
    runs = []
    for config_path in config_paths:
        config = load_config(config_path, root)
        name = config["name"]
        folder = Path(signoff_dir) / name
        values = read_values(folder / "spec" / "values.csv")
        verdict, items, notes, figures, faults = read_report(folder / "report.json", name)
        benches = {bench["name"]: bench for bench in config["bench"]}

        rows = []
        for spec in config["spec"]:
            row = Row(config=name, name=spec["name"], figure=spec["figure"], about=spec.get("about", ""),
                      unit=spec.get("unit", ""), minimum=spec.get("min"), maximum=spec.get("max"),
                      stretch=bool(spec.get("stretch", False)))
            row.values = [value for value in values if value["row"] == row.name]
            item = items.get(row.name)
            if item is not None:
                row.pending = item.get("pending", "")
            if not row.values:
                if not row.pending:
                    raise DatasheetError(f"{folder}: row {row.name} has no figure in values.csv and is not pending")
                row.status = "not measured"
                rows.append(row)
                continue

            key = f"spec.{row.name}"
            if key not in figures:
                raise DatasheetError(f"{folder}/report.json: no figure {key} for a row with values")
            row.worst = float(figures[key])
            tolerance = 1e-9 * max(1.0, abs(row.worst))
            matches = [value for value in row.values if abs(value["value"] - row.worst) <= tolerance]
            if not matches:
                raise DatasheetError(f"{folder}: the worst {row.name} of report.json, {row.worst}, "
                                     "is not in values.csv")
            row.where = matches[0]["where"]
            row.source = source_label(folder, benches, row, {value["netlist"] for value in row.values})

            if row.stretch:
                status = stretch_status(notes, row.name)
                if status is None:
                    raise DatasheetError(f"{folder}/report.json: no note on the stretch row {row.name}")
                row.status = f"{status} (stretch)"
            elif item is None:
                raise DatasheetError(f"{folder}/report.json: no item for row {row.name}")
            else:
                row.status = {"pass": "met", "fail": "not met"}.get(item["status"], item["status"])
            rows.append(row)

        known = {row.name for row in rows}
        stray = sorted({value["row"] for value in values} - known)
        if stray:
            raise DatasheetError(f"{folder}/spec/values.csv: rows {', '.join(stray)} are not in {config_path}")
        extracted = sorted(path.name.removesuffix(".spice") for path in (folder / "netlists").glob("*.spice")
                           if not path.name.endswith(".schematic.spice"))
        runs.append(ConfigRun(name=name, folder=folder, verdict=verdict, benches=benches,
                              cells=list(config["library"].get("cells", [])), rows=rows, figures=figures,
                              faults=faults, extracted=extracted))
    return runs


# FORMATTING

def number(value, digits=4):
    if value == 0:
        return "0"
    size = abs(value)
    if size >= 10 ** digits:
        return f"{round(value, digits - 1 - int(math.floor(math.log10(size)))):.0f}"
    if size >= 1e-3:
        return f"{value:.{digits}g}"
    return f"{value:.{digits - 1}e}"


def span(values):
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        text = f"{row.minimum:g} to {row.maximum:g}{unit}"
    elif row.minimum is not None:
        text = f"at least {row.minimum:g}{unit}"
    elif row.maximum is not None:
        text = f"at most {row.maximum:g}{unit}"
    else:
        text = "none"
    return f"{text}, stretch" if row.stretch else text


def short_about(about):
    return re.split(r"; |: -", about)[0].replace("|", "/")


def typical(row):
    found = [value["value"] for value in row.values if value["where"].split(",")[0] == "tt"]
    return span(found) if found else ""


def results_markdown(run_name, runs, date=None):
    dated = f" of {date}" if date else ""
    lines = [f"Run {run_name}{dated}. Verdicts: "
             + ", ".join(f"{run.name} {run.verdict}" for run in runs) + "."]
    main = next((run for run in runs if run.name == "khobridge"), None)
    core = sorted(main.extracted) if main else []
    if core and set(core) >= set(main.cells):
        lines[0] += (" In the whole circuit, \"extracted leaves\" means every leaf cell (" + ", ".join(core)
                     + ") from its extracted layout, the levels above them from their schematics with"
                     " estimated wire loads between the leaves, and the kit's standard cells from the kit's"
                     " netlists; signoff labels such figures as schematic.")
    elif core:
        lines[0] += (" In the whole circuit, \"extracted core\" means "
                     + " and ".join(core) + " from their extracted layouts and every other block from its"
                     " schematic; signoff labels such figures as schematic.")

    for run in runs:
        lines += ["", f"{TITLES.get(run.name, run.name)} ({run.name}, run {run_name}):", "",
                  "| Row | Description | Limit | tt | Worst | Where | Source | Status |",
                  "|---|---|---|---|---|---|---|---|"]
        for row in run.rows:
            if row.values:
                unit = f" {row.unit}" if row.unit else ""
                worst = f"{number(row.worst)}{unit}"
                cells = [typical(row), worst, row.where, f"{row.source}, {run_name}"]
            else:
                cells = ["", "", "", ""]
            lines.append("| " + " | ".join([row.name, short_about(row.about), limit_text(row)] + cells
                                           + [row.status]) + " |")

    missing = [row for run in runs for row in run.rows if not row.values]
    if missing:
        lines += ["", f"Not measured in run {run_name}:", ""]
        lines += [f"- {row.name}: {row.pending.removeprefix('no figure: ')}" for row in missing]

    faults = [(run.name, fault) for run in runs for fault in run.faults]
    if faults:
        lines += ["", f"Planted faults in run {run_name}:", "", "| Configuration | Fault | Result |", "|---|---|---|"]
        for name, fault in faults:
            if fault.get("status") == "pass":
                parts = fault.get("text", "").split("; ")[0].split(": ")
                result = ": ".join(parts[:2] if "spec:" in parts[0] else parts[:1])
            elif fault.get("pending"):
                result = "not caught, " + fault["pending"].split(":")[0]
            else:
                result = "not caught"
            lines.append(f"| {name} | {fault.get('name', '')} | {result.replace('|', '/')} |")
    return "\n".join(lines)


# AREA

def si_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[afpnumkg]?)", text.strip().lower())
    if not match:
        raise DatasheetError(f"{text!r} is not a number")
    scale = {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}[match.group(2)]
    return float(match.group(1)) * scale


def read_subcircuits(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    circuits, current = {}, None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            circuits[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            positional = [token for token in fields if "=" not in token]
            parameters = dict(token.lower().split("=", 1) for token in fields if "=" in token)
            circuits[current].append((positional[-1], parameters))
    return circuits


def stdcell_areas(names):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise DatasheetError("PDK_ROOT is not set, and the kit's Liberty gives the standard cells' area")
    path = Path(pdk) / STDCELL_LIB
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    areas = {}
    for name in names:
        match = re.search(rf"cell \(\"?{name}\"?\) \{{\s*area : ([0-9.]+);", text)
        if not match:
            raise DatasheetError(f"{path}: no area for {name}")
        areas[name] = float(match.group(1))
    return areas


def device_area_um2(cell, circuits, stdcells=None):
    """Bare device area of a schematic cell: MOS fingers with their diffusion, resistors and
    capacitors by W times L, and the kit's standard cells by their Liberty area."""
    if cell not in circuits:
        raise DatasheetError(f"no subcircuit {cell}")
    total = 0.0
    for model, parameters in circuits[cell]:
        if model.startswith("sg13g2_"):
            if stdcells is None:
                stdcells = {}
            if model not in stdcells:
                stdcells.update(stdcell_areas([model]))
            total += stdcells[model]
        elif model in circuits:
            total += device_area_um2(model, circuits, stdcells)
        elif model.startswith("sg13_") and model.endswith(("nmos", "pmos")):
            width = si_value(parameters["w"]) * 1e6
            length = si_value(parameters["l"]) * 1e6
            fingers = int(parameters.get("ng", "1"))
            total += width / fingers * (fingers * length + (fingers + 1) * DIFFUSION_UM)
        elif model in ("rppd", "rsil", "rhigh", "cap_cmim"):
            total += si_value(parameters["w"]) * si_value(parameters["l"]) * 1e12
        elif model == "cparasitic":
            continue
        else:
            raise DatasheetError(f"{cell}: no area rule for the device model {model}")
    return total


def flow_die_area(flow_dir, macro):
    """Die area of a routed logic macro from the flow's final report, or None before the flow has run."""
    reports = [path for path in Path(flow_dir).glob("**/6_report.json") if macro in path.parts]
    if not reports:
        return None
    if len(reports) > 1:
        raise DatasheetError(f"{flow_dir}: {len(reports)} final reports of {macro}: "
                             + ", ".join(str(path) for path in reports))
    try:
        metrics = json.loads(reports[0].read_text())
        return float(metrics["finish__design__die__area"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{reports[0]}: no die area ({error})") from None


def whole_circuit(runs):
    main = next((run for run in runs if run.name == "khobridge"), None)
    if main is None:
        raise DatasheetError("the whole circuit's configuration khobridge is not in the run")
    return main


def area_markdown(run_name, runs, cells_dir=ROOT / "cells", flow_dir=ROOT / "build" / "flow"):
    main = whole_circuit(runs)
    drawn = {}
    for run in runs:
        for key, value in run.figures.items():
            if key.endswith(".area_um2") and not key.startswith("spec."):
                drawn[key.removesuffix(".area_um2")] = value

    stdcells = {}
    lines = ["| Cell | Area (um2) | Figure |", "|---|---|---|"]
    ratios = []
    for cell in main.cells:
        circuits = read_subcircuits(Path(cells_dir) / f"{cell}.sp")
        devices = device_area_um2(cell, circuits, stdcells)
        if cell in drawn:
            lines.append(f"| {cell} | {number(drawn[cell])} | drawn, bounding box from signoff, run {run_name} |")
            ratios.append(f"{cell} {drawn[cell] / devices:.2f}")
        else:
            estimate = AREA_FACTOR * devices
            lines.append(f"| {cell} | {number(estimate, 2)} | estimate, {number(AREA_FACTOR, 2)} times "
                         f"the device area of the schematic ({number(devices, 3)} um2) |")
    for macro in LOGIC_MACROS:
        area = flow_die_area(flow_dir, macro) if Path(flow_dir).is_dir() else None
        if area is None:
            lines.append(f"| {macro} | | logic macro, not built by the OpenROAD flow in run {run_name} |")
        else:
            lines.append(f"| {macro} | {number(area)} | die area from the OpenROAD flow, run {run_name} |")

    if ratios:
        listed = ratios[0] if len(ratios) == 1 else ", ".join(ratios[:-1]) + " and " + ratios[-1]
        lines += ["", "The drawn cells measure " + listed + " times their own device area, counted in the same way."]
    return "\n".join(lines)


# CHAIN MODEL

MODEL_CORNERS = ["tt", "slow_cold", "fast_hot"]
MODEL_FIGURES = [
    ("model_band_uv", "Held noise, 1 Hz to 1 MHz, model", "uV"),
    ("chain_band_uv", "Held noise, 1 Hz to 1 MHz, .noise of the whole chain", "uV"),
    ("noise_agree_db", "Model against .noise", "dB"),
    ("ktc_uv", "kT/C of the hold capacitor", "uV"),
    ("model_noise_uv", "Held noise with kT/C, model", "uV"),
    ("model_gain_1k", "Gain at 1 kHz, model", "V/V"),
    ("bridge_term_pct", "Gain error, bridge term", "%"),
    ("droop_pct", "Gain error, pole droop at 1 kHz", "%"),
    ("loop_gain_pct", "Gain error, finite loop gain", "%"),
    ("settle_residual_uv", "Settling residual at the hold edge", "uV"),
    ("frozen_start_uv", "Pre-charge noise frozen on Cf", "uV"),
    ("frozen_noise_uv", "The same, decayed over SETTLE", "uV"),
    ("tau_us", "Filter time constant Rf Cf", "us"),
    ("rf_kohm", "Rf, extracted", "kohm"),
    ("cf_pf", "Cf, extracted", "pF"),
    ("ron_kohm", "Hold switch on-resistance", "kohm"),
    ("chold_pf", "Hold capacitance", "pF"),
    ("ibias_ua", "Bias current", "uA"),
    ("opamp_dc_gain_db", "Op-amp DC gain", "dB"),
    ("opamp_gbw_mhz", "Op-amp unity-gain frequency", "MHz"),
    ("model_diff_gain", "Differential gain at 1 kHz, model", "V/V"),
    ("diff_noise_agree_db", "Differential noise, model against .noise in both phases", "dB"),
    ("model_diff_noise_uv", "Noise of held2 - held with kT/C and frozen noise, model", "uV"),
    ("chain_diff_noise_uv", "Noise of held2 - held with kT/C, .noise in both phases", "uV"),
    ("precharge2_error_mv", "Shortfall of out after PRECHARGE2 for a 1.89 V phase change", "mV"),
    ("settle_residual_b_uv", "Phase B residual at its hold edge", "uV"),
    ("drive_ron_ohm", "Chopper drive path resistance", "ohm"),
    ("ref_ron_ohm", "Chopper ref path resistance", "ohm"),
    ("buffer_offset_mv", "Park plate buffer offset", "mV"),
]
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$", re.M)


def read_model_log(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    figures = {}
    for name, value in FIGURE_LINE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: {name} = {value!r} is not a number") from None
    missing = [name for name, _, _ in MODEL_FIGURES if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return figures


def model_markdown(run_name, signoff_dir, extracted=(), cells=()):
    """The model bench's own figures at each corner, from its command logs in the run."""
    folder = Path(signoff_dir) / "khobridge" / "spec" / "model"
    columns = {corner: read_model_log(folder / corner / "command.log") for corner in MODEL_CORNERS}
    schematic = sorted(set(cells) - set(extracted))
    parts = ([", ".join(sorted(extracted)) + " extracted"] if extracted else []) + \
        ([", ".join(schematic) + " schematic"] if schematic else [])
    source = ", ".join(parts) or "cells not named"
    lines = [f"Model bench, run {run_name} ({source}):", "",
             "| Figure | " + " | ".join(MODEL_CORNERS) + " | Unit |",
             "|---|" + "---|" * len(MODEL_CORNERS) + "---|"]
    for name, label, unit in MODEL_FIGURES:
        values = " | ".join(number(columns[corner][name]) for corner in MODEL_CORNERS)
        lines.append(f"| {label} | {values} | {unit} |")
    return "\n".join(lines)


# MARKERS

def replace_block(text, tag, body, path, script="datasheet"):
    begin = MARKER.format(tag=tag, script=script)
    end = MARKER_END.format(tag=tag)
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"{path}: needs exactly one line {begin} and one line {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body}\n{end}{tail}"


def fill_blocks(path, blocks, script="datasheet"):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    text = path.read_text()
    for tag, body in blocks.items():
        text = replace_block(text, tag, body, path, script)
    return text


def default_configs(folder=ROOT / "signoff"):
    paths = sorted(path for path in Path(folder).glob("*.toml") if not path.name.endswith(".limits.toml"))
    return sorted(paths, key=lambda path: path.stem != "khobridge")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write the results of one signoff run into the datasheet and the README, between their "
                    "marker lines, with the area of every cell.")
    parser.add_argument("signoff_dir", help="folder holding the output folder of every configuration, "
                                            "such as build/signoff")
    parser.add_argument("--run", required=True, help="name of the run, printed with its figures")
    parser.add_argument("--date", default=None, help="date of the run, printed once above the tables")
    parser.add_argument("--config", action="append", default=None,
                        help="configuration, repeated (default: every configuration in signoff/, the whole "
                             "circuit first)")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--flow-dir", default=None,
                        help="work folder of the OpenROAD flow in the same run, read for the logic macros' "
                             "die area (default: flow beside SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    if not arguments.run.strip():
        parser.error("--run must name the run")
    configs = arguments.config or [str(path) for path in default_configs()]
    if not configs:
        parser.error(f"no configuration in {ROOT / 'signoff'}")
    try:
        runs = load_run(arguments.signoff_dir, configs)
        results = results_markdown(arguments.run, runs, arguments.date)
        flow_dir = Path(arguments.flow_dir or Path(arguments.signoff_dir).resolve().parent / "flow")
        area = area_markdown(arguments.run, runs, flow_dir=flow_dir)
        # Both files are filled before either is written, so they never disagree.
        main_run = whole_circuit(runs)
        model = model_markdown(arguments.run, arguments.signoff_dir, main_run.extracted, main_run.cells)
        datasheet = fill_blocks(arguments.datasheet, {"results": results, "area": area, "model": model})
        readme = fill_blocks(arguments.readme, {"results": results})
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    Path(arguments.datasheet).write_text(datasheet)
    Path(arguments.readme).write_text(readme)
    print(f"datasheet: run {arguments.run}, {sum(len(run.rows) for run in runs)} rows into "
          f"{arguments.datasheet} and {arguments.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
