import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from khobridge import datasheet, noise, spice
from khobridge.settle import SIGNALS
from khobridge.waveform import WaveformError, read_columns

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt"
SIZE = (8, 5)
DPI = 100
PLOTS = ["wakeup.png", "noise.png", "loop.png"]
LOOP_CASES = ["track_bus_off", "track_bus_on", "precharge_bus_off", "precharge_bus_on"]
LOOP_LABELS = {
    "track_bus_off": "settle, test bus off",
    "track_bus_on": "settle, test bus on",
    "precharge_bus_off": "pre-charge, test bus off",
    "precharge_bus_on": "pre-charge, test bus on",
}


class PlotError(RuntimeError):
    pass


def bench_folder(run_folders, bench):
    """The one run folder among those given that holds the bench's tt run."""
    found = [Path(folder) for folder in run_folders if (Path(folder) / "spec" / bench / CORNER).is_dir()]
    if not found:
        raise PlotError(f"no run of {bench} at {CORNER} in " + ", ".join(str(folder) for folder in run_folders))
    if len(found) > 1:
        raise PlotError(f"{bench} at {CORNER} is in more than one folder: " + ", ".join(map(str, found)))
    return found[0]


def source(folder, bench):
    extracted, schematic = datasheet.bench_cells(folder, bench)
    label = datasheet.cells_source(extracted, schematic)
    if label == "extracted core":
        return "schematic with extracted " + " and ".join(sorted(extracted))
    return label


def new_figure(rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True)
    return pyplot, figure, axes


def save(pyplot, figure, path):
    # Drawn beside the final name and moved only once every plot is drawn, so a failed run leaves the
    # plots of the previous run in place.
    figure.tight_layout()
    figure.savefig(path.with_name(f".{path.name}.new"), dpi=DPI, format="png")
    pyplot.close(figure)


def title(figure, what, bench, run_name, label):
    figure.suptitle(f"{what}, {bench} bench at {CORNER}, run {run_name}\n{label}", fontsize=9)


# WAKE-UP

def plot_wakeup(folder, run_name, out):
    path = folder / "spec" / "chain" / CORNER / "chain.txt"
    time, columns = read_columns(path, SIGNALS)
    pyplot, figure, (analog, digital) = new_figure(2)
    time_us = time * 1e6

    analog.plot(time_us, columns["out"], label="out", linewidth=0.8)
    analog.plot(time_us, columns["held"], label="held", linewidth=0.8)
    analog.set_ylabel("V")
    analog.legend(loc="upper right", fontsize=8)
    analog.grid(alpha=0.3)

    # Logic levels are stacked one above the other, each scaled to its own high level.
    for offset, name in enumerate(["en", "sample", "ready"]):
        level = columns[name]
        high = level.max()
        if high <= 0:
            raise PlotError(f"{path}: {name} never rises")
        digital.plot(time_us, 1.5 * offset + level / high, linewidth=0.8)
    digital.set_yticks([0.5, 2.0, 3.5], ["en", "sample", "ready"])
    digital.set_xlabel("time (us)")
    digital.grid(alpha=0.3)

    title(figure, "Two wake-ups at +100 and -100 mV", "chain", run_name, source(folder, "chain"))
    save(pyplot, figure, out / "wakeup.png")


# HELD NOISE

def plot_noise(folder, run_name, out):
    run = folder / "spec" / "noise" / CORNER
    frequency, columns = read_columns(run / "noise.txt", ["density"])
    density = columns["density"]
    try:
        capacitance = noise.read_capacitance_pf(run / "chold_pf.txt") * 1e-12
    except ValueError as error:
        raise PlotError(str(error)) from None
    temp = float(spice.corners()[CORNER]["temp"])
    ktc = noise.ktc_v2(capacitance, temp)

    band = frequency[(frequency >= 1) & (frequency <= 1e6)]
    if band.size < 2:
        raise PlotError(f"{run / 'noise.txt'}: the spectrum does not cover 1 Hz to 1 MHz")
    running = np.array([0.0] + [noise.integrate_v2(frequency, density, band[0], top) for top in band[1:]])
    total = math.sqrt(running[-1] + ktc) * 1e6

    pyplot, figure, (upper, lower) = new_figure(2)
    upper.loglog(frequency, density * 1e9, linewidth=0.9)
    upper.set_ylabel("held density (nV/rtHz)")
    upper.grid(alpha=0.3, which="both")

    lower.semilogx(band, np.sqrt(running) * 1e6, label=".noise, integrated from 1 Hz", linewidth=0.9)
    lower.axhline(math.sqrt(ktc) * 1e6, color="tab:red", linestyle="--", linewidth=0.9,
                  label=f"kT/C of {capacitance * 1e12:.2f} pF")
    lower.axhline(total, color="black", linestyle=":", linewidth=0.9,
                  label=f"root sum of both at 1 MHz, {total:.1f} uV (estimate)")
    lower.set_ylabel("uV rms")
    lower.set_xlabel("frequency (Hz)")
    lower.legend(loc="upper left", fontsize=8)
    lower.grid(alpha=0.3, which="both")

    title(figure, "Held output noise while tracking", "noise", run_name, source(folder, "noise"))
    save(pyplot, figure, out / "noise.png")
    return total


# LOOP GAIN

def loop_margins(path):
    """Unity crossing (kHz) and phase margin of each case, as the loop bench printed them."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    margins, case = {}, None
    for line in path.read_text().splitlines():
        match = re.match(r"loop (\w+): unity loop gain at (\S+) kHz", line)
        if match:
            case = (match.group(1), float(match.group(2)))
            continue
        match = re.match(r"pm_deg = (\S+)", line)
        if match and case:
            margins[case[0]] = (case[1], float(match.group(1)))
            case = None
    missing = [name for name in LOOP_CASES if name not in margins]
    if missing:
        raise PlotError(f"{path}: no phase margin printed for {', '.join(missing)}")
    return margins


def plot_loop(folder, run_name, out):
    run = folder / "spec" / "loop" / CORNER
    margins = loop_margins(run / "run.log")
    pyplot, figure, (gain, phase) = new_figure(2)
    for name in LOOP_CASES:
        frequency, columns = read_columns(run / f"loop_{name}.txt", ["t_db", "t_deg"])
        crossing_khz, margin = margins[name]
        label = f"{LOOP_LABELS[name]}, {margin:.1f} deg at {crossing_khz:.0f} kHz"
        line, = gain.semilogx(frequency, columns["t_db"], linewidth=0.9, label=label)
        phase.semilogx(frequency, columns["t_deg"], linewidth=0.9, color=line.get_color())
    gain.axhline(0, color="black", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    gain.legend(loc="lower left", fontsize=8)
    gain.grid(alpha=0.3, which="both")
    phase.axhline(-180, color="black", linewidth=0.6)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3, which="both")
    title(figure, "Filter loop gain, broken between out and fb", "loop", run_name, source(folder, "loop"))
    save(pyplot, figure, out / "loop.png")


def captions(run_name, folders):
    return "\n".join([
        f"![Wake-up](wakeup.png)\n\nTwo wake-ups at +100 and -100 mV from the chain bench at tt, run {run_name} "
        f"({source(folders['chain'], 'chain')}).",
        "",
        f"![Held noise](noise.png)\n\nHeld output noise density and its running integral from the noise bench "
        f"at tt, run {run_name} ({source(folders['noise'], 'noise')}), with the kT/C of the hold capacitor. "
        "The total is an estimate from .noise plus kT/C.",
        "",
        f"![Loop gain](loop.png)\n\nLoop gain and phase in each loop case from the loop bench at tt, run "
        f"{run_name} ({source(folders['loop'], 'loop')}).",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Draw the wake-up, held noise and loop gain plots from the tt runs of the chain, noise "
                    "and loop benches, and write their captions into the datasheet.")
    parser.add_argument("run_folders", nargs="+",
                        help="signoff output folders (such as build/signoff/khobridge, or one "
                             "build/signoff/khobridge.sim.BENCH a bench); each bench must be in exactly one")
    parser.add_argument("--run", required=True, help="name of the run, printed on every plot")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"),
                        help="document whose plots block gets the captions")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    if not out.is_dir():
        parser.error(f"{out}: no such folder")
    try:
        folders = {bench: bench_folder(arguments.run_folders, bench) for bench in ("chain", "noise", "loop")}
        text = datasheet.fill_blocks(arguments.datasheet, {"plots": captions(arguments.run, folders)}, "plots")
        plot_wakeup(folders["chain"], arguments.run, out)
        total = plot_noise(folders["noise"], arguments.run, out)
        plot_loop(folders["loop"], arguments.run, out)
        for name in PLOTS:
            (out / f".{name}.new").replace(out / name)
    except (PlotError, WaveformError, datasheet.DatasheetError) as error:
        for name in PLOTS:
            (out / f".{name}.new").unlink(missing_ok=True)
        print(f"plots: {error}", file=sys.stderr)
        return 2
    Path(arguments.datasheet).write_text(text)
    print(f"plots: run {arguments.run}, held noise {total:.1f} uV at {CORNER}; wakeup.png, noise.png and "
          f"loop.png in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
