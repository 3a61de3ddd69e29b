import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from khobridge.waveform import WaveformError, read_columns

SIGNALS = ["en", "sample", "ready", "held", "out"]


class SettleError(ValueError):
    pass


@dataclass
class WakeUp:
    en_rise: float
    hold_edge: float
    ready_rise: float
    band_entry: float
    final: float
    held: float

    @property
    def wakeup(self):
        return max(self.band_entry, self.ready_rise) - self.en_rise

    @property
    def ready_margin(self):
        return self.ready_rise - self.band_entry


def crossings(time, signal, threshold, rising):
    """Times at which a signal crosses a threshold in one direction, interpolated."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def edge_after(time, signal, threshold, rising, start, stop=np.inf):
    found = [t for t in crossings(time, signal, threshold, rising) if start <= t < stop]
    if not found:
        direction = "rising" if rising else "falling"
        raise SettleError(f"no {direction} edge through {threshold:g} V between {start:g} s and {stop:g} s")
    return found[0]


def band_entry(time, held, final, band, start, stop):
    """Time after which held stays inside final +- band up to stop."""
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise SettleError("no samples in the wake-up window")
    t = time[window]
    outside = np.abs(held[window] - final) > band
    if outside[-1]:
        raise SettleError(f"held is {abs(held[window][-1] - final) * 1e3:.3g} mV from its final value "
                          f"at the end of the window, outside the band")
    if not np.any(outside):
        return t[0]
    last = np.nonzero(outside)[0][-1]
    t0, t1 = t[last], t[last + 1]
    e0 = abs(held[window][last] - final) - band
    e1 = abs(held[window][last + 1] - final) - band
    return t0 + e0 * (t1 - t0) / (e0 - e1) if e0 != e1 else t1


def wakeups(time, columns, band, threshold):
    en = columns["en"]
    en_rises = crossings(time, en, threshold, True)
    en_falls = crossings(time, en, threshold, False)
    if len(en_rises) == 0:
        raise SettleError("en never rises")
    results = []
    for rise in en_rises:
        later_falls = en_falls[en_falls > rise]
        if len(later_falls) == 0:
            raise SettleError(f"en rising at {rise:g} s never falls, so the wake-up has no final value")
        fall = later_falls[0]
        ready = edge_after(time, columns["ready"], threshold, True, rise, fall)
        holds = [t for t in crossings(time, columns["sample"], threshold, False) if rise <= t < ready]
        if not holds:
            raise SettleError(f"no hold edge (sample falling) between en at {rise:g} s and ready at {ready:g} s")
        hold = holds[-1]

        # Pedestal: held once ready against the filter output at the hold edge.
        at_ready = np.searchsorted(time, ready)
        before_fall = np.searchsorted(time, fall) - 1
        if before_fall <= at_ready:
            raise SettleError("en falls before any sample after ready")
        out_at_hold = np.interp(hold, time, columns["out"])
        pedestal = columns["held"][at_ready] - out_at_hold
        final = columns["out"][before_fall] + pedestal
        entry = band_entry(time, columns["held"], final, band, rise, time[before_fall])
        results.append(WakeUp(rise, hold, ready, entry, final, columns["held"][before_fall]))
    return results


def level_gain(values, levels):
    """Gain from the first and last wake-up's values against their input levels."""
    if len(values) != len(levels):
        raise SettleError(f"{len(values)} wake-ups found for {len(levels)} input levels")
    if len(levels) < 2 or levels[0] == levels[-1]:
        raise SettleError("the gain needs two different input levels")
    return (values[0] - values[-1]) / (levels[0] - levels[-1])


def held_gain(results, vin):
    return level_gain([result.held for result in results], vin)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Wake-up time and held gain from the chain bench's transient.",
        epilog="WAVEFORM is what `wrdata FILE v(en) v(sample) v(ready) v(held) v(out)` writes. It holds one wake-up for each input level, in order. For each, the final value is the filter output at the end of that wake-up shifted by the pedestal that the hold edge produced, and the wake-up time is the later of the held node's last entry into the band and the rising edge of ready, both from the rising edge of en. With --ready-margin it also prints the least time from band entry to ready (negative where ready came first), and one level is enough.")
    parser.add_argument("waveform")
    parser.add_argument("--band-mv", type=float, default=1.0)
    parser.add_argument("--vin-mv", type=float, nargs="+", required=True, help="input level of each wake-up")
    parser.add_argument("--threshold", type=float, default=None,
                        help="logic threshold of en, sample and ready in V (default: half of SIGNOFF_VDDD, else 0.6)")
    parser.add_argument("--ready-margin", action="store_true",
                        help="print ready_margin_us; with one input level, print no gain")
    arguments = parser.parse_args(argv)
    threshold = arguments.threshold
    if threshold is None:
        threshold = float(os.environ.get("SIGNOFF_VDDD", 1.2)) / 2
    try:
        time, columns = read_columns(arguments.waveform, SIGNALS)
        results = wakeups(time, columns, arguments.band_mv * 1e-3, threshold)
        gain = None
        if not (arguments.ready_margin and len(arguments.vin_mv) == 1):
            gain = held_gain(results, [value * 1e-3 for value in arguments.vin_mv])
        elif len(results) != 1:
            raise SettleError(f"{len(results)} wake-ups found for one input level")
    except (WaveformError, SettleError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 2
    for index, result in enumerate(results):
        print(f"wake-up {index}: band entry {(result.band_entry - result.en_rise) * 1e6:.3f} us, "
              f"ready {(result.ready_rise - result.en_rise) * 1e6:.3f} us, final {result.final:.6f} V")
    print(f"wakeup_us = {max(result.wakeup for result in results) * 1e6:.6g}")
    if arguments.ready_margin:
        print(f"ready_margin_us = {min(result.ready_margin for result in results) * 1e6:.6g}")
    if gain is not None:
        print(f"held_gain = {gain:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
