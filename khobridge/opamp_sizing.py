import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from khobridge import spice

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
TABLES = spice.ROOT / "build" / "tables"
TABLE_WIDTH_UM = 10.0
NUMERIC_COLUMNS = ("vgs", "id", "id_per_um", "gm", "gds", "gm_id", "gm_gds", "cgg", "vth",
                   "sid", "sfl", "flicker_k", "cox")

# TARGETS
REFERENCE = 10e-6            # sunk from ibias by khobridge_bias
TAIL_UNITS = 9
SECOND_STAGE_UNITS = 20
PAIR = ("pmos", 2.0, 18.5)   # kind, L in um, gm/ID
LOAD = ("nmos", 8.0, 5.0)
DRIVER = ("nmos", 1.0, 9.0)
MIRROR = ("pmos", 2.0, 8.0)
GBW_TARGET = 2.8e6
LOAD_CAPACITANCE = 40e-12
FIRST_STAGE_NODE = 1.5e-12   # drains and wiring, estimate
MIRROR_NODE_EXTRA = 0.6e-12  # pair drain junction and overlap on the diode node

# FILTER SEEN BY THE OP-AMP NOISE
FILTER_GAIN = 10.0
FILTER_POLE = 20e3
BAND = (1.0, 1e6)
FLICKER_BUDGET = 30e-6
THERMAL_TARGET = 7e-9
GM_RATIO_LIMIT = 0.4
AREA_FLOOR_UM2 = 100.0


class SizingError(RuntimeError):
    pass


# TABLES

def table_path(corner, kind, length_um, folder=None):
    return Path(folder or TABLES / corner) / f"{kind}_l{length_um:g}.csv"


def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"table {path} is missing; run python3 -m khobridge.tables --corner CORNER")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in NUMERIC_COLUMNS if name not in (reader.fieldnames or ())]
        if missing:
            raise SizingError(f"table {path} lacks columns {missing}")
        rows = []
        for number, record in enumerate(reader, start=2):
            try:
                row = {name: float(record[name]) for name in NUMERIC_COLUMNS}
            except (TypeError, ValueError) as error:
                raise SizingError(f"table {path} line {number} is garbled: {error}") from error
            if not all(math.isfinite(value) for value in row.values()):
                raise SizingError(f"table {path} line {number} holds a value that is not finite")
            rows.append(row)
    if len(rows) < 10:
        raise SizingError(f"table {path} has only {len(rows)} rows")
    vgs = [row["vgs"] for row in rows]
    if vgs != sorted(vgs):
        raise SizingError(f"table {path} is not sorted by vgs")
    return rows


def interpolate(rows, column, target):
    """Linear interpolation of every column at one value of a monotonic column."""
    for low, high in zip(rows, rows[1:]):
        a, b = low[column], high[column]
        if min(a, b) <= target <= max(a, b) and a != b:
            share = (target - a) / (b - a)
            return {key: low[key] + share * (high[key] - low[key]) for key in low}
    raise SizingError(f"{column} = {target:g} lies outside the table")


def strong_side(rows):
    """Rows above the weak-inversion plateau, where gm/ID falls with vgs."""
    peak = max(range(len(rows)), key=lambda index: rows[index]["gm_id"])
    return rows[peak:]


# DEVICES

@dataclass
class Device:
    name: str
    kind: str
    length_um: float
    current: float
    point: dict

    @property
    def width_um(self):
        return self.current / self.point["id_per_um"]

    @property
    def area_um2(self):
        return self.width_um * self.length_um

    @property
    def scale(self):
        return self.width_um / TABLE_WIDTH_UM

    @property
    def gm(self):
        return self.point["gm_id"] * self.current

    @property
    def gds(self):
        return self.point["gds"] * self.scale

    @property
    def cgg(self):
        return self.point["cgg"] * self.scale

    @property
    def area_m2(self):
        return self.area_um2 * 1e-12

    def thermal_equation(self, temperature):
        """Gate-referred channel noise as in equation 4.33, V^2/Hz."""
        return 4 * BOLTZMANN * (temperature + KELVIN) / (1.5 * self.gm)

    def thermal_kit(self):
        """Gate-referred channel noise of the kit's PSP model, V^2/Hz."""
        return self.point["sid"] * self.scale / self.gm ** 2

    def flicker_1hz(self):
        """K/(W L Cox) at 1 Hz, equation 4.34, with K at this operating point."""
        return self.point["flicker_k"] / (self.area_m2 * self.point["cox"])


def size_at_gm_id(name, rows, kind, length_um, gm_id, current):
    return Device(name, kind, length_um, current, interpolate(strong_side(rows), "gm_id", gm_id))


def size_at_density(name, rows, kind, length_um, width_um, current):
    """The same geometry and current at another corner: find its operating point by current density."""
    return Device(name, kind, length_um, current, interpolate(rows, "id_per_um", current / width_um))


# NOISE

def equation_436(frequency, temperature, pair, load):
    """Input-referred density of the differential stage with an active load, V^2/Hz.

    pair and load need gm, flicker_1hz() and thermal_equation(temperature)."""
    ratio = load.gm / pair.gm
    pair_term = pair.thermal_equation(temperature) + pair.flicker_1hz() / frequency
    load_term = load.thermal_equation(temperature) + load.flicker_1hz() / frequency
    return 2 * pair_term + 2 * ratio ** 2 * load_term


def kit_density(frequency, pair, load):
    """The same sum with the PSP thermal densities in place of 2/3 of 4kT/gm."""
    ratio = load.gm / pair.gm
    return (2 * (pair.thermal_kit() + pair.flicker_1hz() / frequency)
            + 2 * ratio ** 2 * (load.thermal_kit() + load.flicker_1hz() / frequency))


def noise_gain_weights(gain=FILTER_GAIN, pole=FILTER_POLE, band=BAND):
    """Integrals of |1 + G/(1 + jf/fp)|^2 over the band, for a white and a 1/f density."""
    low, high = band
    excess = (1 + gain) ** 2 - 1
    x_low, x_high = low / pole, high / pole
    white = (high - low) + excess * pole * (math.atan(x_high) - math.atan(x_low))
    flicker = math.log(high / low) + 0.5 * excess * math.log(
        x_high ** 2 * (1 + x_low ** 2) / (x_low ** 2 * (1 + x_high ** 2)))
    return white, flicker


# MISMATCH

def kit_mismatch():
    """Pelgrom coefficients of the sg13_hv devices, from the kit's mismatch library if it is there."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        return None
    path = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
    if not path.is_file():
        return None
    values = dict(re.findall(r"^\.param\s+sg13g2_hv_(\w+)\s*=\s*(\S+)", path.read_text(), re.M))
    try:
        return {kind: (float(values[f"{kind}_delvto_mm"]), float(values[f"{kind}_factuo_mm"]))
                for kind in ("nmos", "pmos")}
    except KeyError as error:
        raise SizingError(f"{path} lacks {error}") from error


def offset_sigma(pair, load, mismatch):
    """Sigma of the input offset: threshold and mobility mismatch of both pairs, V."""
    def pair_sigma(device):
        threshold, mobility = mismatch[device.kind]
        root_area = math.sqrt(device.area_um2)
        return math.sqrt(2) * threshold / root_area, math.sqrt(2) * mobility / root_area

    pair_vt, pair_beta = pair_sigma(pair)
    load_vt, load_beta = pair_sigma(load)
    ratio = load.gm / pair.gm
    overdrive = pair.current / pair.gm
    return math.sqrt(pair_vt ** 2 + (ratio * load_vt) ** 2 + (overdrive * pair_beta) ** 2
                     + (overdrive * load_beta) ** 2)


# DESIGN

def design(corner, folder=None, fixed=None):
    """Size every device at a corner, or, with fixed widths, find their operating points there."""
    currents = {
        "pair": REFERENCE * TAIL_UNITS / 2,
        "load": REFERENCE * TAIL_UNITS / 2,
        "driver": REFERENCE * SECOND_STAGE_UNITS,
        "mirror": REFERENCE,
    }
    devices = {}
    for role, (kind, length, gm_id) in (("pair", PAIR), ("load", LOAD), ("driver", DRIVER), ("mirror", MIRROR)):
        rows = load_table(table_path(corner, kind, length, folder))
        if fixed:
            devices[role] = size_at_density(role, rows, kind, length, fixed[role].width_um, currents[role])
        else:
            devices[role] = size_at_gm_id(role, rows, kind, length, gm_id, currents[role])
    return devices


def second_stage(devices, compensation=None):
    pair, load, driver, mirror = (devices[key] for key in ("pair", "load", "driver", "mirror"))
    if compensation is None:
        compensation = pair.gm / (2 * math.pi * GBW_TARGET)
    bandwidth = pair.gm / (2 * math.pi * compensation)
    driver_gm = driver.gm
    output_gds = driver.gds + mirror.gds * SECOND_STAGE_UNITS
    first_gain = pair.gm / (pair.gds + load.gds)
    second_gain = driver_gm / output_gds
    node = FIRST_STAGE_NODE + driver.cgg
    pole = driver_gm * compensation / (2 * math.pi * (node * LOAD_CAPACITANCE
                                                      + compensation * (node + LOAD_CAPACITANCE)))
    nulling = (1 + (node + LOAD_CAPACITANCE) / compensation) / driver_gm
    mirror_pole = load.gm / (2 * math.pi * (2 * load.cgg + MIRROR_NODE_EXTRA))
    systematic = (load.point["vgs"] - driver.point["vgs"]) / first_gain
    return {
        "compensation": compensation, "bandwidth": bandwidth, "first_gain": first_gain, "second_gain": second_gain,
        "pole": pole, "nulling": nulling, "mirror_pole": mirror_pole, "systematic": systematic,
    }


def report(corner, devices, temperature, compensation=None):
    sized = compensation is None
    pair, load = devices["pair"], devices["load"]
    white, flicker = noise_gain_weights()
    ratio = load.gm / pair.gm
    lines = [f"corner {corner} ({temperature:g} C), {'sized here' if sized else 'geometry from the sizing corner'}"]
    lines.append(f"  {'device':8} {'kind':4} {'L um':>5} {'W um':>8} {'WL um2':>8} {'ID uA':>7} {'gm/ID':>6} "
                 f"{'gm uS':>8} {'vgs V':>6} {'gm/gds':>7} {'Cgg pF':>7}")
    for device in devices.values():
        lines.append(f"  {device.name:8} {device.kind:4} {device.length_um:5g} {device.width_um:8.1f} "
                     f"{device.area_um2:8.0f} {device.current * 1e6:7.1f} {device.point['gm_id']:6.2f} "
                     f"{device.gm * 1e6:8.1f} {device.point['vgs']:6.3f} {device.point['gm_gds']:7.0f} "
                     f"{device.cgg * 1e12:7.2f}")
    lines.append(f"  gmN/gmP = {ratio:.3f} (limit {GM_RATIO_LIMIT}), WL pair {pair.area_um2:.0f} um2, "
                 f"load {load.area_um2:.0f} um2 (floor {AREA_FLOOR_UM2:g})")

    lines.append("  equation 4.36 terms, V^2/Hz")
    lines.append(f"    pair thermal   2 x {pair.thermal_equation(temperature):.3e}   (kit {pair.thermal_kit():.3e})")
    lines.append(f"    load thermal   2 x {ratio ** 2:.4f} x {load.thermal_equation(temperature):.3e}"
                 f"   (kit {load.thermal_kit():.3e})")
    lines.append(f"    pair flicker   2 x {pair.flicker_1hz():.3e} / f   (K {pair.point['flicker_k']:.3e} V2F)")
    lines.append(f"    load flicker   2 x {ratio ** 2:.4f} x {load.flicker_1hz():.3e} / f"
                 f"   (K {load.point['flicker_k']:.3e} V2F)")
    thermal = equation_436(1e12, temperature, pair, load)
    thermal_kit = kit_density(1e12, pair, load)
    flicker_1hz = equation_436(1.0, temperature, pair, load) - thermal
    corner_frequency = flicker_1hz / thermal
    lines.append(f"  thermal density {math.sqrt(thermal) * 1e9:.2f} nV/rtHz by 4.36, "
                 f"{math.sqrt(thermal_kit) * 1e9:.2f} with the kit's densities (target {THERMAL_TARGET * 1e9:g})")
    lines.append(f"  flicker density {math.sqrt(flicker_1hz) * 1e9:.0f} nV/rtHz at 1 Hz, "
                 f"corner {corner_frequency / 1e3:.1f} kHz")
    for frequency in (1e3, 1e5):
        lines.append(f"  density at {frequency / 1e3:g} kHz: {math.sqrt(equation_436(frequency, temperature, pair, load)) * 1e9:.2f} "
                     f"nV/rtHz (kit thermal {math.sqrt(kit_density(frequency, pair, load)) * 1e9:.2f})")
    lines.append(f"  at the held output, noise gain {1 + FILTER_GAIN:g} with a {FILTER_POLE / 1e3:g} kHz pole, "
                 f"{BAND[0]:g} Hz to {BAND[1] / 1e6:g} MHz:")
    lines.append(f"    flicker {math.sqrt(flicker_1hz * flicker) * 1e6:.1f} uVrms (budget {FLICKER_BUDGET * 1e6:g}), "
                 f"thermal {math.sqrt(thermal_kit * white) * 1e6:.1f} uVrms")

    mismatch = kit_mismatch()
    if mismatch is None:
        lines.append("  offset: the kit's mismatch library was not found, so no estimate")
    else:
        sigma = offset_sigma(pair, load, mismatch)
        lines.append(f"  offset sigma {sigma * 1e3:.3f} mV, 3 sigma {3 * sigma * 1e3:.2f} mV (kit Pelgrom coefficients)")

    stage = second_stage(devices, compensation)
    lines.append(f"  Cc {stage['compensation'] * 1e12:.1f} pF gives GBW {stage['bandwidth'] / 1e6:.2f} MHz, "
                 f"Rz {stage['nulling']:.0f} ohm puts the zero on p2 at {LOAD_CAPACITANCE * 1e12:g} pF")
    lines.append(f"  p2 {stage['pole'] / 1e6:.2f} MHz, mirror pole {stage['mirror_pole'] / 1e6:.1f} MHz")
    lines.append(f"  A1 {20 * math.log10(stage['first_gain']):.1f} dB, A2 {20 * math.log10(stage['second_gain']):.1f} dB, "
                 f"A0 {20 * math.log10(stage['first_gain'] * stage['second_gain']):.1f} dB")
    lines.append(f"  systematic offset {stage['systematic'] * 1e3:.2f} mV from the M6 and load vgs difference")
    return "\n".join(lines), stage["compensation"]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description='Op-amp sizing from the gm/ID tables: input stage by equation 4.36, second stage and compensation.')
    parser.add_argument("--corner", default="tt", help="corner whose tables size the devices")
    parser.add_argument("--check", nargs="*", default=[], help="corners at which to evaluate the same geometry")
    parser.add_argument("--tables", default=None, help="folder holding CORNER/*.csv (default build/tables)")
    arguments = parser.parse_args(argv)
    table = spice.corners()
    for corner in [arguments.corner, *arguments.check]:
        if corner not in table:
            parser.error(f"unknown corner {corner!r}")
    folder = Path(arguments.tables) if arguments.tables else TABLES
    try:
        devices = design(arguments.corner, folder / arguments.corner)
        text, compensation = report(arguments.corner, devices, float(table[arguments.corner]["temp"]))
        print(text)
        for corner in arguments.check:
            moved = design(corner, folder / corner, fixed=devices)
            print(report(corner, moved, float(table[corner]["temp"]), compensation)[0])
    except SizingError as error:
        print(f"opamp_sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
