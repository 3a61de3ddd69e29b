import argparse
import math
import sys

import numpy as np

from khobridge.waveform import WaveformError, read_columns

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def ktc_v2(capacitance, temp_c):
    if capacitance <= 0:
        raise ValueError("capacitance must be positive")
    return BOLTZMANN * (temp_c + KELVIN) / capacitance


def integrate_v2(frequency, density, f_low, f_high):
    """Integral of density^2 over [f_low, f_high], with the density a power law between points.

    The band must lie inside the spectrum; an extrapolated edge is never assumed.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be equal-length arrays of two or more points")
    if not f_low < f_high:
        raise ValueError(f"empty band {f_low} to {f_high} Hz")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("a noise density is negative or not finite")
    span = 1e-9 * f_high
    if frequency[0] > f_low * (1 + 1e-9) or frequency[-1] < f_high - span:
        raise ValueError(f"spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not the band {f_low:g} to {f_high:g} Hz")

    power = density ** 2
    log_f = np.log(frequency)
    log_p = np.log(np.maximum(power, 1e-300))
    edges = np.clip(np.concatenate(([f_low], frequency[(frequency > f_low) & (frequency < f_high)], [f_high])),
                    frequency[0], frequency[-1])
    powers = np.exp(np.interp(np.log(edges), log_f, log_p))

    total = 0.0
    for index in range(len(edges) - 1):
        f1, f2 = edges[index], edges[index + 1]
        p1, p2 = powers[index], powers[index + 1]
        if f2 <= f1:
            continue
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def held_noise_uv(frequency, density, f_low, f_high, hold_capacitance=None, temp_c=27.0):
    v2 = integrate_v2(frequency, density, f_low, f_high)
    if hold_capacitance is not None:
        v2 += ktc_v2(hold_capacitance, temp_c)
    return math.sqrt(v2) * 1e6


def read_capacitance_pf(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise ValueError(f"cannot read the hold capacitance from {path}: {error.strerror}")
    fields = text.split()
    if len(fields) != 1:
        raise ValueError(f"{path} must hold one number, the hold capacitance in pF, not {len(fields)} fields")
    try:
        value = float(fields[0])
    except ValueError:
        raise ValueError(f"{path}: {fields[0]!r} is not a capacitance in pF")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{path}: hold capacitance {value} pF is not positive")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Integrate an output noise density from ngspice's .noise and add the hold capacitor's kT/C.",
        epilog="SPECTRUM is what `wrdata FILE onoise_spectrum` writes (frequency, density in V/rtHz). FILE holds the hold capacitance in pF as one number, as the noise bench writes it from the kit's model at the corner. With several spectra, as for the two held samples of the differential mode, each is integrated with its own kT/C and the root sum of squares is printed.")
    parser.add_argument("spectrum", nargs="+")
    parser.add_argument("--from", dest="f_low", type=float, required=True)
    parser.add_argument("--to", dest="f_high", type=float, required=True)
    parser.add_argument("--ktc-pf", type=float, default=None, help="hold capacitance whose kT/C is added")
    parser.add_argument("--ktc-pf-file", default=None, help="file holding the hold capacitance in pF")
    parser.add_argument("--temp", type=float, default=None, help="temperature in C (default SIGNOFF_TEMP)")
    parser.add_argument("--name", default="noise_uv")
    arguments = parser.parse_args(argv)

    if arguments.ktc_pf is not None and arguments.ktc_pf_file is not None:
        parser.error("give --ktc-pf or --ktc-pf-file, not both")
    if arguments.ktc_pf_file is not None:
        try:
            arguments.ktc_pf = read_capacitance_pf(arguments.ktc_pf_file)
        except ValueError as error:
            print(f"noise: {error}", file=sys.stderr)
            return 2

    temp = arguments.temp
    if temp is None and arguments.ktc_pf is not None:
        import os
        if "SIGNOFF_TEMP" not in os.environ:
            parser.error("--temp is needed when SIGNOFF_TEMP is not set")
        temp = float(os.environ["SIGNOFF_TEMP"])
    try:
        capacitance = None if arguments.ktc_pf is None else arguments.ktc_pf * 1e-12
        values = []
        for spectrum in arguments.spectrum:
            frequency, columns = read_columns(spectrum, ["density"])
            values.append(held_noise_uv(frequency, columns["density"], arguments.f_low, arguments.f_high,
                                        capacitance, temp if temp is not None else 27.0))
        value = math.sqrt(sum(value ** 2 for value in values))
    except (WaveformError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2
    print(f"{arguments.name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
