#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from spice_netlist import NetlistError, read_def_components

ROOT = Path(__file__).resolve().parent.parent
MODULES = ["khobridge_power_control", "khobridge_sequencer"]
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
PHYSICAL_ONLY = ("sg13g2_fill_", "sg13g2_decap_")
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")

STA_SCRIPT = """\
define_corners {corners}
{liberty}
read_db {base}/6_final.odb
read_sdc {base}/6_final.sdc
{spef}
foreach corner {{{corners}}} {{
  puts "BEGIN $corner max"
  report_checks -path_delay max -scenes $corner -digits 4
  puts "END $corner max"
  puts "BEGIN $corner min"
  report_checks -path_delay min -scenes $corner -digits 4
  puts "END $corner min"
}}
"""


class FlowError(Exception):
    pass


def work_dir(work, module):
    return work / module


def results_dir(work, module):
    return work_dir(work, module) / "results" / PLATFORM / module / "base"


def run_flows(modules, flow_home, work):
    """Start every macro's flow at once, each on one core, from an empty work folder."""
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"{flow_home} holds no OpenROAD flow Makefile; set FLOW_HOME")

    jobs = {}
    for module in modules:
        config = ROOT / "flow" / module / "config.mk"
        if not config.is_file():
            raise FlowError(f"{config} not found")
        folder = work_dir(work, module)
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        log = open(folder / "flow.log", "w")
        command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={config}", f"WORK_HOME={folder}", "NUM_CORES=1"]
        jobs[module] = (subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT), log, time.monotonic())

    failed = []
    for module, (process, log, start) in jobs.items():
        code = process.wait()
        log.close()
        seconds = time.monotonic() - start
        if code != 0:
            failed.append(f"{module} (exit {code}, see {work_dir(work, module) / 'flow.log'})")
            continue
        (work_dir(work, module) / "flow_time.txt").write_text(f"{seconds:.0f}\n")
    if failed:
        raise FlowError("flow failed: " + ", ".join(failed))


def corner_slacks(module, flow_home, work):
    """Worst setup and hold slack at each corner, each in an OpenROAD session of its own."""
    base = results_dir(work, module)
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (base / name).is_file():
            raise FlowError(f"{base / name} not found; run the flow first")
    lib_dir = flow_home / "platforms" / PLATFORM / "lib"
    slacks = {}
    for corner, lib in CORNERS.items():
        if not (lib_dir / lib).is_file():
            raise FlowError(f"{lib_dir / lib} not found")
        script = STA_SCRIPT.format(
            corners=corner,
            liberty=f"read_liberty -corner {corner} {lib_dir / lib}",
            base=base,
            spef=f"read_spef -corner {corner} {base}/6_final.spef",
        )
        path = work_dir(work, module) / f"sta_{corner}.tcl"
        path.write_text(script)
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(path)],
                                capture_output=True, text=True)
        output = result.stdout + result.stderr
        (work_dir(work, module) / f"sta_{corner}.log").write_text(output)
        if result.returncode != 0 or re.search(r"^\[ERROR", output, re.M):
            raise FlowError(f"{module}: OpenROAD timing at {corner} failed, see sta_{corner}.log")
        for check in ("max", "min"):
            section = re.search(rf"^BEGIN {corner} {check}$(.*?)^END {corner} {check}$", output, re.M | re.S)
            if not section:
                raise FlowError(f"{module}: no {check} report at {corner} in sta_{corner}.log")
            values = [float(match.group(1)) for line in section.group(1).splitlines()
                      if (match := SLACK_LINE.match(line))]
            if not values:
                raise FlowError(f"{module}: no slack line in the {check} report at {corner}")
            slacks[corner, check] = min(values)
    return slacks


def violations(module, work):
    """Detailed-route DRC errors and antenna violations, checked against the DRC report's entries."""
    log = work_dir(work, module) / "logs" / PLATFORM / module / "base" / "5_2_route.json"
    report = work_dir(work, module) / "reports" / PLATFORM / module / "base" / "5_route_drc.rpt"
    try:
        metrics = json.loads(log.read_text())
        text = report.read_text()
    except OSError as error:
        raise FlowError(f"{module}: cannot read {error.filename}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise FlowError(f"{module}: {log} is not JSON: {error}")
    keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
    for key in keys:
        if not isinstance(metrics.get(key), int):
            raise FlowError(f"{module}: {log} has no {key}")
    entries = len(re.findall(r"^\s*violation type:", text, re.M))
    if text.strip() and entries == 0:
        raise FlowError(f"{module}: {report} is not empty but lists no violation")
    if entries != metrics[keys[0]]:
        raise FlowError(f"{module}: {report} lists {entries} violations, {log} counts {metrics[keys[0]]}")
    return metrics[keys[0]] + metrics[keys[1]]


def cell_counts(module, work):
    """Logic cells and the fill and decap cells placed in the rows, from the final DEF."""
    try:
        masters = [master for _, master in read_def_components(results_dir(work, module) / "6_final.def")]
    except NetlistError as error:
        raise FlowError(str(error)) from None
    fill = sum(master.startswith(PHYSICAL_ONLY[0]) for master in masters)
    decap = sum(master.startswith(PHYSICAL_ONLY[1]) for master in masters)
    return len(masters) - fill - decap, fill, decap


def report(modules, flow_home, work):
    for module in modules:
        slacks = corner_slacks(module, flow_home, work)
        count = violations(module, work)
        cells, fill, decap = cell_counts(module, work)
        for corner in CORNERS:
            print(f"# {module} {corner}")
            print(f"setup_slack_ns = {slacks[corner, 'max']:.4f}")
            print(f"hold_slack_ns = {slacks[corner, 'min']:.4f}")
        print(f"# {module}")
        print(f"violations = {count}")
        timing = work_dir(work, module) / "flow_time.txt"
        took = f", flow {timing.read_text().strip()} s on one core" if timing.is_file() else ""
        print(f"# {module}: {cells} cells, {fill} fill and {decap} decap cells{took}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the OpenROAD flow on each logic macro, or print its routed slack and violations.")
    parser.add_argument("action", choices=["run", "report"],
                        help="run: both flows at once from scratch; report: timing at each corner and violations")
    parser.add_argument("modules", nargs="*", default=MODULES, help=f"macros (default: {' '.join(MODULES)})")
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"),
                        help="work folder, one WORK_HOME per macro under it")
    args = parser.parse_args(argv)
    unknown = [module for module in args.modules if module not in MODULES]
    if unknown:
        parser.error(f"unknown macro {' '.join(unknown)}; choose from {' '.join(MODULES)}")
    if not os.environ.get("FLOW_HOME"):
        print("run: error: FLOW_HOME is not set", file=sys.stderr)
        return 1
    flow_home = Path(os.environ["FLOW_HOME"])
    work = Path(args.work).resolve()
    try:
        if args.action == "run":
            run_flows(args.modules, flow_home, work)
        else:
            report(args.modules, flow_home, work)
    except FlowError as error:
        print(f"run: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
