import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from khobridge.settle import SettleError, crossings, edge_after, level_gain
from khobridge.waveform import WaveformError, read_columns

SIGNALS = ["en", "sample", "sample2", "ready", "held", "held2", "adc", "adc2", "out", "out_ref"]
HELD_SETTLE_S = 0.2e-6


@dataclass
class ChoppedWakeUp:
    en_rise: float
    hold_a: float
    hold_b: float
    ready_rise: float
    captured_a: float
    captured_b: float
    error_a: float
    error_b: float
    held_move: float

    @property
    def difference(self):
        return self.captured_b - self.captured_a

    def settled(self, band):
        return abs(self.error_a) <= band and abs(self.error_b) <= band

    @property
    def wakeup(self):
        return self.hold_b - self.en_rise


def last_fall(time, signal, threshold, start, stop, name):
    falls = [t for t in crossings(time, signal, threshold, False) if start <= t < stop]
    if not falls:
        raise SettleError(f"no hold edge ({name} falling) between en at {start:g} s and ready at {stop:g} s")
    return falls[-1]


def chopped_wakeups(time, columns, threshold):
    en = columns["en"]
    en_rises = crossings(time, en, threshold, True)
    en_falls = crossings(time, en, threshold, False)
    if len(en_rises) == 0:
        raise SettleError("en never rises")
    results = []
    for rise in en_rises:
        later_falls = en_falls[en_falls > rise]
        if len(later_falls) == 0:
            raise SettleError(f"en rising at {rise:g} s never falls, so phase B has no settled value")
        fall = later_falls[0]
        ready = edge_after(time, columns["ready"], threshold, True, rise, fall)
        hold_a = last_fall(time, columns["sample"], threshold, rise, ready, "sample")
        hold_b = last_fall(time, columns["sample2"], threshold, rise, ready, "sample2")
        if not hold_a < hold_b:
            raise SettleError(f"the phase B hold edge at {hold_b:g} s does not follow phase A's at {hold_a:g} s")

        # Captured values: each ADC capacitor once ready, after both hold edges.
        at_ready = np.searchsorted(time, ready)
        before_fall = np.searchsorted(time, fall) - 1
        if before_fall <= at_ready:
            raise SettleError("en falls before any sample after ready")
        captured_a = columns["adc"][at_ready]
        captured_b = columns["adc2"][at_ready]

        # Settled values: phase A from the reference core held in phase A, phase B from out once en falls.
        # The pedestal of each hold edge moves the captured and the settled value alike, so each error
        # is out at its hold edge against the settled out.
        error_a = np.interp(hold_a, time, columns["out"]) - np.interp(hold_a, time, columns["out_ref"])
        error_b = np.interp(hold_b, time, columns["out"]) - columns["out"][before_fall]

        window = (time >= hold_a + HELD_SETTLE_S) & (time <= ready)
        if not np.any(window):
            raise SettleError("no sample of held between its hold edge and ready")
        held = columns["held"][window]
        held_move = np.max(np.abs(held - held[0]))
        results.append(ChoppedWakeUp(rise, hold_a, hold_b, ready, captured_a, captured_b, error_a, error_b,
                                     held_move))
    return results


def differential_gain(results, vd):
    return level_gain([result.difference for result in results], vd)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Wake-up, differential gain and held's move from the differential chain bench's transient.",
        epilog="WAVEFORM is what `wrdata FILE v(en) v(sample) v(sample2) v(ready) v(held) v(held2) v(adc) v(adc2) v(out) v(ref_out)` writes, with one wake-up for each input level, in order. adc and adc2 are the ADC's two sampling capacitors. Phase A's settled value is the reference core's output at the phase A hold edge, and phase B's is out just before en falls. The wake-up is the time from en to the phase B hold edge, printed only when both captured values lie within the band of their settled values.")
    parser.add_argument("waveform")
    parser.add_argument("--band-mv", type=float, default=1.0)
    parser.add_argument("--vd-mv", type=float, nargs="+", required=True, help="vin - vin_n of each wake-up")
    parser.add_argument("--threshold", type=float, default=None,
                        help="logic threshold of en, sample, sample2 and ready in V (default: half of SIGNOFF_VDDD, else 0.6)")
    arguments = parser.parse_args(argv)
    if arguments.band_mv <= 0:
        parser.error("--band-mv must be positive")
    threshold = arguments.threshold
    if threshold is None:
        threshold = float(os.environ.get("SIGNOFF_VDDD", 1.2)) / 2
    band = arguments.band_mv * 1e-3
    try:
        time, columns = read_columns(arguments.waveform, SIGNALS)
        results = chopped_wakeups(time, columns, threshold)
        gain = differential_gain(results, [value * 1e-3 for value in arguments.vd_mv])
    except (WaveformError, SettleError) as error:
        print(f"differential: {error}", file=sys.stderr)
        return 2
    for index, result in enumerate(results):
        print(f"wake-up {index}: phase A hold {(result.hold_a - result.en_rise) * 1e6:.3f} us, "
              f"phase B hold {(result.hold_b - result.en_rise) * 1e6:.3f} us, "
              f"errors {result.error_a * 1e3:.4f} and {result.error_b * 1e3:.4f} mV, "
              f"difference {result.difference * 1e3:.4f} mV")
    print(f"diff_settle_error_mv = {max(max(abs(r.error_a), abs(r.error_b)) for r in results) * 1e3:.6g}")
    if all(result.settled(band) for result in results):
        print(f"diff_wakeup_us = {max(result.wakeup for result in results) * 1e6:.6g}")
    else:
        print(f"differential: a captured value lies outside the {arguments.band_mv:g} mV band, "
              f"so no wake-up time is printed", file=sys.stderr)
    print(f"diff_held_gain = {gain:.6g}")
    print(f"held_move_mv = {max(result.held_move for result in results) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
