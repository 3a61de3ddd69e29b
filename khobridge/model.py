import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from khobridge import spice
from khobridge.noise import BOLTZMANN, KELVIN, integrate_v2, ktc_v2
from khobridge.waveform import WaveformError, read_columns

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "khobridge_sequencer.sv"
AWAKE = ROOT / "benches" / "awake_static.inc"

# SURROUNDINGS, AS IN THE AWAKE BENCHES
BRIDGE_OHM = 1e3
VCM_SOURCE_OHM = 100.0
ADC_F = 1e-12
CLOCK_HZ = 1e6

# ESTIMATED WIRE LOADS, FROM THE FILTER, SWITCH AND TOP CELLS
OUT_WIRE_F = 70e-15             # out and fb
HELD_WIRE_F = 30e-15
SUM_WIRE_F = 55e-15             # sum, and the cfa plate while it sits on sum

NOMINAL_GAIN = 10.0
GAIN_HZ = 1e3
BAND_HZ = (1.0, 1e6)
SWEEP = "dec 20 0.01 1e8"

BLOCK_FILE = "blocks.txt"
GAIN_FILE = "opamp_gain.txt"
INPUT_FILE = "opamp_input.txt"
BIAS_FILE = "opamp_bias.txt"
BIAS_NOISE_FILE = "bias_noise.txt"
OPAMP_NOISE_FILE = "opamp_noise.txt"
CHAIN_NOISE_FILE = "chain_noise.txt"
CHAIN_NOISE_A_FILE = "chain_noise_a.txt"
CHAIN_NOISE_B_FILE = "chain_noise_b.txt"
COMPARISON_FILE = "model_vs_chain.txt"
TERMS = ["input", "feedback", "vcm_source", "opamp", "bias"]

BLOCK_FIGURES = ["temp_c", "ra_ohm", "rb_ohm", "rf_ohm", "cf_f", "cinj_f", "ron_ohm", "chold_f",
                 "pedestal_v", "ibias_a", "opamp_offset_v", "opamp_idd_a", "chain_gain_1k", "drive_ron_ohm",
                 "ref_ron_ohm", "buffer_offset_v", "precharge_error_v"]

# DIFFERENTIAL MODE
DIFF_COMMON_V = 0.03            # the bridge's common mode above vcm
DIFF_STEP_V = 1.89              # out's move from phase A to phase B at vd = 90 mV


class ModelError(RuntimeError):
    pass


# THERMAL NOISE AND FILTER EQUATIONS

def thermal_v2(resistance, temp_c):
    """Voltage density of a resistor, 4kTR ("Noise and Its Analysis", equation 4.15a)."""
    return 4 * BOLTZMANN * (temp_c + KELVIN) * resistance


def thermal_i2(resistance, temp_c):
    """Current density of a resistor, 4kT/R (equation 4.15b)."""
    return 4 * BOLTZMANN * (temp_c + KELVIN) / resistance


def feedback_impedance(frequency, rf, cf):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return rf / (1 + s * rf * cf)


def noise_gain(frequency, zf, rin, csum):
    """The bracket of equation 4.29, 1 + Zf/R1, with the summing node's capacitance beside R1."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1 + zf * (1 / rin + s * csum)


def loop_closure(opamp_gain, gain_of_noise):
    """T/(1+T) with T = A/(1 + Zf/Zin); 1 for an ideal op-amp."""
    loop_gain = opamp_gain / gain_of_noise
    return loop_gain / (1 + loop_gain)


@dataclass
class Filter:
    rin: float                  # bridge plus Ra and Rb
    rf: float
    cf: float                   # 0 while the plate of Cf sits on vcm
    csum: float
    vcm_source: float
    temp_c: float


@dataclass
class Opamp:
    frequency: np.ndarray
    gain: np.ndarray            # A(jf), loaded as in the filter
    vn: np.ndarray              # own input-referred density, V/rtHz
    bias_in: np.ndarray         # bias generator's output noise, A/rtHz
    bias_out: np.ndarray        # V at out per A into ibias, inn held at AC ground
    bias_inn: np.ndarray        # A into inn per A into ibias, inn held at AC ground

    def on(self, frequency):
        """The same op-amp on another grid, magnitude and phase interpolated against log f."""
        return Opamp(frequency, *(on_grid(frequency, self.frequency, values)
                                  for values in (self.gain, self.vn, self.bias_in, self.bias_out, self.bias_inn)))


def on_grid(frequency, source_frequency, values):
    if frequency[0] < source_frequency[0] * (1 - 1e-9) or frequency[-1] > source_frequency[-1] * (1 + 1e-9):
        raise ModelError(f"the op-amp sweep {source_frequency[0]:g} to {source_frequency[-1]:g} Hz "
                         f"does not cover {frequency[0]:g} to {frequency[-1]:g} Hz")
    log_f = np.log(frequency)
    log_source = np.log(source_frequency)
    magnitude = np.exp(np.interp(log_f, log_source, np.log(np.maximum(np.abs(values), 1e-300))))
    if np.isrealobj(values):
        return magnitude
    return magnitude * np.exp(1j * np.interp(log_f, log_source, np.unwrap(np.angle(values))))


def bias_input_v(frequency, opamp, circuit):
    """The bias generator's noise referred to the op-amp's input.

    The generator moves out directly and, through the pair's gate capacitance, pushes current into the summing
    node, whose admittance then sets how much of it the loop sees as an input.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    summing_admittance = 1 / feedback_impedance(frequency, circuit.rf, circuit.cf) + 1 / circuit.rin + s * circuit.csum
    return opamp.bias_in * np.abs(opamp.bias_out / opamp.gain + opamp.bias_inn / summing_admittance)


def filter_output_v2(opamp, circuit):
    """Output density of the inverting active-RC filter, term by term, in V^2/Hz."""
    frequency = opamp.frequency
    zf = feedback_impedance(frequency, circuit.rf, circuit.cf)
    gain_of_noise = noise_gain(frequency, zf, circuit.rin, circuit.csum)
    closure2 = np.abs(loop_closure(opamp.gain, gain_of_noise)) ** 2
    zf2 = np.abs(zf) ** 2
    gain_of_noise2 = np.abs(gain_of_noise) ** 2
    return {
        # equation 4.25: the inverting input's resistors through Zf
        "input": thermal_i2(circuit.rin, circuit.temp_c) * zf2 * closure2,
        # equation 4.27: Rf through its own transfer
        "feedback": thermal_i2(circuit.rf, circuit.temp_c) * zf2 * closure2,
        # equation 4.29: the source on the non-inverting input
        "vcm_source": thermal_v2(circuit.vcm_source, circuit.temp_c) * gain_of_noise2 * closure2,
        # Equation 4.30 prints the noise gain unsquared. The op-amp term squares it, as 4.29 does.
        "opamp": np.abs(opamp.vn) ** 2 * gain_of_noise2 * closure2,
        "bias": bias_input_v(frequency, opamp, circuit) ** 2 * gain_of_noise2 * closure2,
    }


def sample_hold_v2(frequency, out_v2, ron, capacitance, temp_c):
    """Held density while tracking: out through Ron onto the held node, plus Ron's own noise (equation 4.21)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    transfer2 = np.abs(1 / (1 + s * ron * capacitance)) ** 2
    return (out_v2 + thermal_v2(ron, temp_c)) * transfer2


# GAIN, SETTLING AND PRE-CHARGE

def bridge_term(rf, rin):
    """Share by which -Rf/(1k + Ra + Rb) misses the nominal gain."""
    return rf / rin / NOMINAL_GAIN - 1


def droop_term(frequency, rf, cf):
    return abs(1 / (1 + 2j * math.pi * frequency * rf * cf)) - 1


def loop_gain_term(opamp_gain, circuit, frequency):
    zf = feedback_impedance(frequency, circuit.rf, circuit.cf)
    return abs(loop_closure(opamp_gain, noise_gain(frequency, zf, circuit.rin, circuit.csum))) - 1


def decayed(value, duration, tau):
    return value * math.exp(-duration / tau)


def sequencer_cycles(name, path=SEQUENCER):
    text = Path(path).read_text()
    match = re.search(rf"localparam\s+logic\s*\[[^\]]*\]\s*{name}\s*=\s*\d*'d(\d+)\s*;", text)
    if not match:
        raise ModelError(f"{path}: no localparam {name}")
    return int(match.group(1)) + 1


# BLOCK RESULTS

def read_figures(path, names):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = spice.FIGURE.match(line)
        if not match or match.group(3):
            raise ModelError(f"{path}:{number}: not a `name = number` line: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {match.group(1)} is not finite")
        if match.group(1) in found:
            raise ModelError(f"{path}:{number}: {match.group(1)} given twice")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{path}: no value for {', '.join(missing)}")
    return found


def read_blocks(folder):
    """Scalar block figures, the op-amp on its own sweep, and its input admittance."""
    folder = Path(folder)
    figures = read_figures(folder / BLOCK_FILE, BLOCK_FIGURES)
    for name in ("ra_ohm", "rb_ohm", "rf_ohm", "cf_f", "cinj_f", "ron_ohm", "chold_f", "ibias_a", "drive_ron_ohm",
                 "ref_ron_ohm"):
        if figures[name] <= 0:
            raise ModelError(f"{folder / BLOCK_FILE}: {name} = {figures[name]:g} is not positive")

    frequency, gain = read_columns(folder / GAIN_FILE, ["re", "im"])
    columns = {
        INPUT_FILE: read_columns(folder / INPUT_FILE, ["re", "im"]),
        OPAMP_NOISE_FILE: read_columns(folder / OPAMP_NOISE_FILE, ["density"]),
        BIAS_FILE: read_columns(folder / BIAS_FILE, ["out_re", "out_im", "inn_re", "inn_im"]),
        BIAS_NOISE_FILE: read_columns(folder / BIAS_NOISE_FILE, ["density"]),
    }
    for name, (other, values) in columns.items():
        if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=1e-9):
            raise ModelError(f"{folder / name} does not share the frequencies of {folder / GAIN_FILE}")
        if "density" in values and np.any(values["density"] < 0):
            raise ModelError(f"{folder / name}: a noise density is negative")
    gain = gain["re"] + 1j * gain["im"]
    if np.any(gain == 0):
        raise ModelError(f"{folder / GAIN_FILE}: the open-loop gain is zero at some frequency")
    admittance = columns[INPUT_FILE][1]
    bias = columns[BIAS_FILE][1]
    opamp = Opamp(frequency, gain, columns[OPAMP_NOISE_FILE][1]["density"], columns[BIAS_NOISE_FILE][1]["density"],
                  bias["out_re"] + 1j * bias["out_im"], bias["inn_re"] + 1j * bias["inn_im"])
    return figures, opamp, admittance["re"] + 1j * admittance["im"]


def unity_crossing(frequency, opamp_gain):
    magnitude = np.abs(opamp_gain)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or len(below) == 0:
        raise ModelError("the op-amp's open-loop gain does not fall through 1 within the sweep")
    index = below[0]
    f0, f1 = np.log(frequency[index - 1]), np.log(frequency[index])
    m0, m1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
    crossing = math.exp(f0 + (0 - m0) * (f1 - f0) / (m1 - m0))
    phase = np.interp(math.log(crossing), np.log(frequency), np.unwrap(np.angle(opamp_gain)))
    return crossing, math.degrees(phase)


def input_capacitance(frequency, admittance, at_hz=1e5):
    index = int(np.argmin(np.abs(np.log(frequency / at_hz))))
    capacitance = admittance[index].imag / (2 * math.pi * frequency[index])
    if capacitance <= 0:
        raise ModelError(f"the op-amp's input admittance at {frequency[index]:g} Hz is not capacitive")
    return capacitance


# COMBINATION

def combine(figures, opamp, admittance, chain_frequency, chain_density, settle_cycles, diff_spectra):
    temp_c = figures["temp_c"]
    rin = BRIDGE_OHM + figures["ra_ohm"] + figures["rb_ohm"]
    rf, cf = figures["rf_ohm"], figures["cf_f"]
    cin = input_capacitance(opamp.frequency, admittance)
    csum = figures["cinj_f"] + cin + SUM_WIRE_F
    tracking = Filter(rin, rf, cf, csum, VCM_SOURCE_OHM, temp_c)
    precharge = Filter(rin, rf, 0.0, csum, VCM_SOURCE_OHM, temp_c)
    c_track = figures["chold_f"] + ADC_F + HELD_WIRE_F
    tau = rf * cf
    settle_time = settle_cycles / CLOCK_HZ

    # HELD NOISE WHILE TRACKING, ON THE CHAIN'S FREQUENCIES
    terms = filter_output_v2(opamp.on(chain_frequency), tracking)
    held_v2 = sample_hold_v2(chain_frequency, sum(terms.values()), figures["ron_ohm"], c_track, temp_c)

    # Like for like: held node, 1 Hz to 1 MHz, both without kT/C. The kT/C of the hold capacitor is added
    # to each afterwards from the same capacitance.
    model_v2 = integrate_v2(chain_frequency, np.sqrt(held_v2), *BAND_HZ)
    chain_v2 = integrate_v2(chain_frequency, chain_density, *BAND_HZ)
    if chain_v2 <= 0:
        raise ModelError("the chain's .noise integrates to zero")
    ktc = ktc_v2(figures["chold_f"], temp_c)

    # FROZEN PRE-CHARGE NOISE
    # Rf alone closes the loop, and the plate of Cf leaves vcm carrying the output noise of the whole sweep.
    # The cf_vcm switch adds its own kT/Cf as it opens.
    pre_terms = filter_output_v2(opamp, precharge)
    frozen_start_v2 = integrate_v2(opamp.frequency, np.sqrt(sum(pre_terms.values())),
                                   max(1.0, opamp.frequency[0]), opamp.frequency[-1])
    frozen_start = math.sqrt(frozen_start_v2 + ktc_v2(cf, temp_c))

    # GAIN AT 1 KHZ
    gain_1k = opamp.on(np.array([GAIN_HZ])).gain[0]
    bridge = bridge_term(rf, rin)
    droop = droop_term(GAIN_HZ, rf, cf)
    loop = loop_gain_term(gain_1k, tracking, GAIN_HZ)
    model_gain = -NOMINAL_GAIN * (1 + bridge) * (1 + droop) * (1 + loop)

    gbw, phase = unity_crossing(opamp.frequency, opamp.gain)

    # The op-amp's offset is the step the summing node takes when Cf joins it.
    handover = abs(figures["opamp_offset_v"])

    # DIFFERENTIAL MODE
    # In each phase the drive switch adds to the inverting input's resistance and the bridge's other output,
    # behind its 1 kohm and the ref switch, drives the non-inverting input in place of vcm. Both phases have
    # the same noise, so the difference carries each term twice.
    rin_diff = rin + figures["drive_ron_ohm"]
    plus_source = BRIDGE_OHM + figures["ref_ron_ohm"]
    phased = Filter(rin_diff, rf, cf, csum, plus_source, temp_c)
    phase_terms = filter_output_v2(opamp.on(chain_frequency), phased)
    phase_v2 = sample_hold_v2(chain_frequency, sum(phase_terms.values()), figures["ron_ohm"], c_track, temp_c)
    model_diff_v2 = 2 * integrate_v2(chain_frequency, np.sqrt(phase_v2), *BAND_HZ)
    loop_diff = loop_gain_term(gain_1k, phased, GAIN_HZ)
    model_diff_gain = (1 + 2 * rf / rin_diff * (1 + droop)) * (1 + loop_diff)

    # Phase B hands over with the pre-charge's own shortfall after PRECHARGE2 and the step between the
    # op-amp's and the park buffer's offsets, both decayed over SETTLE2.
    handover_b = abs(figures["precharge_error_v"]) + abs(figures["opamp_offset_v"] - figures["buffer_offset_v"])

    results = {
        "noise_agree_db": 10 * math.log10(model_v2 / chain_v2),
        "model_noise_uv": math.sqrt(model_v2 + ktc) * 1e6,
        "chain_noise_uv": math.sqrt(chain_v2 + ktc) * 1e6,
        "model_band_uv": math.sqrt(model_v2) * 1e6,
        "chain_band_uv": math.sqrt(chain_v2) * 1e6,
        "ktc_uv": math.sqrt(ktc) * 1e6,
        "model_gain_1k": model_gain,
        "chain_gain_1k": figures["chain_gain_1k"],
        "bridge_term_pct": bridge * 100,
        "droop_pct": droop * 100,
        "loop_gain_pct": loop * 100,
        "settle_residual_uv": decayed(handover, settle_time, tau) * 1e6,
        "frozen_start_uv": frozen_start * 1e6,
        "frozen_noise_uv": decayed(frozen_start, settle_time, tau) * 1e6,
        "tau_us": tau * 1e6,
        "ra_kohm": figures["ra_ohm"] / 1e3,
        "rb_kohm": figures["rb_ohm"] / 1e3,
        "rf_kohm": rf / 1e3,
        "cf_pf": cf * 1e12,
        "cinj_pf": figures["cinj_f"] * 1e12,
        "ron_kohm": figures["ron_ohm"] / 1e3,
        "chold_pf": figures["chold_f"] * 1e12,
        "pedestal_mv": figures["pedestal_v"] * 1e3,
        "ibias_ua": figures["ibias_a"] * 1e6,
        "opamp_dc_gain_db": 20 * math.log10(abs(opamp.gain[0])),
        "opamp_gbw_mhz": gbw / 1e6,
        "opamp_pm_deg": 180 + phase,
        "opamp_cin_pf": cin * 1e12,
        "opamp_offset_mv": figures["opamp_offset_v"] * 1e3,
        "opamp_idd_ua": figures["opamp_idd_a"] * 1e6,
    }
    results.update({
        "model_diff_gain": model_diff_gain,
        "model_diff_noise_uv": math.sqrt(model_diff_v2 + 2 * ktc + 2 * decayed(frozen_start, settle_time, tau) ** 2)
        * 1e6,
        "settle_residual_b_uv": decayed(handover_b, settle_time, tau) * 1e6,
        "precharge2_error_mv": figures["precharge_error_v"] * 1e3,
        "drive_ron_ohm": figures["drive_ron_ohm"],
        "ref_ron_ohm": figures["ref_ron_ohm"],
        "buffer_offset_mv": figures["buffer_offset_v"] * 1e3,
    })
    chain_diff_v2 = sum(integrate_v2(frequency, density, *BAND_HZ) for frequency, density in diff_spectra)
    if chain_diff_v2 <= 0:
        raise ModelError("the chain's .noise in the two chopper phases integrates to zero")
    results["diff_noise_agree_db"] = 10 * math.log10(model_diff_v2 / chain_diff_v2)
    results["chain_diff_noise_uv"] = math.sqrt(chain_diff_v2 + 2 * ktc) * 1e6
    for name, value in results.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")

    table = np.column_stack([chain_frequency, np.sqrt(held_v2), chain_density]
                            + [np.sqrt(terms[name]) for name in TERMS])
    return results, table


# BLOCK DECKS

PASSIVES_DECK = """khobridge_passives resistors and capacitors at the filter's operating voltages
.include {header}
.include {netlist}

* FILTER VOLTAGES
* Summing node at vcm, vin 100 mV above it with mid halfway, fb 1 V below, as at a gain of -10.
Vin vin 0 {{vdd/2+0.1}}
Vmid mid 0 {{vdd/2+0.05}}
Vsum sum 0 {{vdd/2}}
Vfb fb 0 {{vdd/2-1}}
Vcfa cfa 0 {{vdd/2}} ac 0
Vcinj cinj 0 {{vdd/2}} ac 0

Xdut vin mid sum fb cfa cinj 0 khobridge_passives

.control
set num_threads=1
op
let ra = (v(vin) - v(mid))/(-i(vin))
let rb = (v(mid) - v(sum))/(-i(vin) - i(vmid))
let rf = (v(sum) - v(fb))/i(vfb)
echo "ra_ohm = $&ra"
echo "rb_ohm = $&rb"
echo "rf_ohm = $&rf"

* Cf from the current its plate drives into fb, Cinj from the current into sum
alter vcfa acmag = 1
ac lin 1 100k 100k
let cf = imag(i(vfb))/(2*pi*100k)
echo "cf_f = $&cf"
alter vcfa acmag = 0
alter vcinj acmag = 1
ac lin 1 100k 100k
let cinj = imag(i(vsum))/(2*pi*100k)
echo "cinj_f = $&cinj"
.endc
.end
"""

SAMPLE_HOLD_DECK = """khobridge_sample_hold on-resistance, hold capacitance and pedestal at the tracking level
.include {header}
.include {netlist}
.param level={{vdd/2}}

Vdda vdda 0 {{vdd}}

* RON WHILE TRACKING
Vron_out ron_out 0 {{level}}
Vron ron_held ron_out 10m
Xron ron_out ron_held vdda 0 0 vdda 0 khobridge_sample_hold

* HELD CAPACITANCE WHILE HOLDING
Vcap_out cap_out 0 {{level}}
Rcap cap_held cap_out 1g
Icap 0 cap_held dc 0 ac 1
Xcap cap_out cap_held 0 vdda 0 vdda 0 khobridge_sample_hold

* PEDESTAL
* The hold edge comes from a shifter-like source with a 20 ns ramp behind 1 kohm, and the ADC's switch
* and capacitor follow track, as in the sample-and-hold bench.
Vtrk track_src 0 pwl(0 {{vdd}} 2u {{vdd}} 2.02u 0)
Vtrkb track_b_src 0 pwl(0 0 2u 0 2.02u {{vdd}})
Rtrk track_src track 1k
Rtrkb track_b_src track_b 1k
XCT track 0 cparasitic c=50f
XCTB track_b 0 cparasitic c=50f
Vout out_src 0 {{level}}
Rout out_src out 1k
XNA held track adc 0 sg13_hv_nmos w=1u l=0.45u
XPA held track_b adc vdda sg13_hv_pmos w=2.5u l=0.4u
XCA adc 0 cap_cmim w=25.82u l=25.82u
Xdut out held track track_b 0 vdda 0 khobridge_sample_hold

.control
set num_threads=1
op
let ron = 10m/abs(i(vron))
echo "ron_ohm = $&ron"

ac lin 1 1meg 1meg
let chold = imag(1/v(cap_held))/(2*pi*1meg)
echo "chold_f = $&chold"

tran 1n 3u
meas tran before find v(held) at=1.95u
meas tran after find v(held) at=2.6u
let pedestal = after - before
echo "pedestal_v = $&pedestal"
.endc
.end
"""

BIAS_DECK = """khobridge_bias output current and its noise into the op-amp's bias diode
.include {header}
.include {netlist}

Vdda vdda 0 {{vdd}} ac 0
Vpwr pwr 0 {{vdd}}
Vpwr_b pwr_b 0 0

* OP-AMP BIAS DIODE AS LOAD
* The diode's own noise current stays in its own channel, because the generator's output is a high impedance.
XLOAD load load vdda vdda sg13_hv_pmos w=27u l=2u ng=3
Vsense load ibias 0
Hsense sense 0 vsense 1
XCL load 0 cparasitic c=20f

Xdut ibias bias_good pwr pwr_b vdda 0 khobridge_bias

.control
set num_threads=1
op
let ibias = i(vsense)
if v(bias_good) < v(vdda)/2 or ibias < 1u
  echo "model: the bias generator is not running after the operating point, $&ibias A"
  quit 1
end
echo "ibias_a = $&ibias"

* 1 V across Hsense for every ampere in Vsense, so the output density reads in A/rtHz
noise v(sense) vdda {sweep}
setplot previous
wrdata {noise_file} onoise_spectrum
.endc
.end
"""

OPAMP_DECK = """khobridge_opamp open-loop gain, input admittance and input noise, loaded as in the filter
.include {header}
.include {netlist}
.param rf={rf:.9g} cf={cf:.9g} ron={ron:.9g} c_track={c_track:.9g} iref={ibias:.9g}

* SUPPLIES AND CONTROLS
Vdda vdda 0 {{vdd}}
Vpwr pwr 0 {{vdd}}
Vpwr_b pwr_b 0 0

* REFERENCE SINK
* The bias generator's current from a noiseless source. The generator's own noise is a term of the model.
Iref ibias 0 {{iref}}

* BIAS CURRENT INJECTION, FOR THE GENERATOR'S NOISE
Ibias_ac 0 ibias dc 0 ac 0

* INPUT AND DC SERVO
* The servo closes the loop only below a nanohertz, so inn sits at the output's DC level and at AC ground.
Vcm inp 0 {{vdd/2}} ac 0
Rservo out servo 1g noisy=0
Cservo servo 0 1
Eservo drive 0 servo 0 1
Vinn inn drive dc 0 ac 0

* LOAD AS IN THE FILTER
* Rf and Cf to a quiet vcm, the hold capacitor and the ADC behind Ron, and the wiring. Their noise is the
* model's to add, so they are noiseless here.
Vmid mid 0 {{vdd/2}}
Rf_load out mid {{rf}} noisy=0
Cf_load out mid {{cf}}
Rsh out held {{ron}} noisy=0
Chold held 0 {{c_track}}
Cwire out 0 {out_wire:.9g}

Xdut inp inn out ibias pwr pwr_b vdda 0 khobridge_opamp

.control
set num_threads=1
op
let offset = v(inn) - v(inp)
let idd = -i(vdda)
if abs(offset) > 0.05 or idd < {ibias:.9g}*10
  echo "model: the op-amp's operating point is off, offset $&offset V and supply current $&idd A"
  quit 1
end
echo "opamp_offset_v = $&offset"
echo "opamp_idd_a = $&idd"

alter vcm acmag = 1
ac {sweep}
let gain_re = real(v(out)/(v(inp) - v(inn)))
let gain_im = imag(v(out)/(v(inp) - v(inn)))
wrdata {gain_file} gain_re gain_im

alter vcm acmag = 0
alter vinn acmag = 1
ac {sweep}
let input_re = real(-i(vinn)/v(inn))
let input_im = imag(-i(vinn)/v(inn))
wrdata {input_file} input_re input_im

alter vinn acmag = 0
alter ibias_ac acmag = 1
ac {sweep}
let out_re = real(v(out))
let out_im = imag(v(out))
let inn_re = real(-i(vinn))
let inn_im = imag(-i(vinn))
wrdata {bias_file} out_re out_im inn_re inn_im

alter ibias_ac acmag = 0
alter vcm acmag = 1
noise v(out) vcm {sweep}
setplot previous
wrdata {noise_file} inoise_spectrum
.endc
.end
"""

CHOPPER_DECK = """khobridge_chopper drive and ref path resistance in phase A, at the bridge's common mode
.include {header}
.include {netlist}
.param level={{vdd/2+{common}}}

Vdda vdda 0 {{vdd}}
Vvcm vcm 0 {{vdd/2}}
Vin vin 0 {{level}}
Vin_n vin_n 0 {{level}}
Vdrive drive vin 10m
Vref ref vin_n 10m

* PHASE A: CHOP HIGH, SWAP LOW, NO SHORT
Xdut vin vin_n vcm drive ref 0 vdda vdda 0 0 vdda vdda 0 khobridge_chopper

.control
set num_threads=1
op
let drive_ron = 10m/abs(i(vdrive))
let ref_ron = 10m/abs(i(vref))
echo "drive_ron_ohm = $&drive_ron"
echo "ref_ron_ohm = $&ref_ron"
.endc
.end
"""

BUFFER_DECK = """khobridge_ref_buffer offset in the differential mode, biased like the op-amp's mirror
.include {header}
.include {netlist}
.param iref={ibias:.9g}

Vdda vdda 0 {{vdd}}
Vvcm vcm 0 {{vdd/2}}
Vref ref 0 {{vdd/2+{common}}}

* BIAS LINE
* The op-amp's diode, sunk by the bias generator's current at this corner.
XLOAD ibias ibias vdda vdda sg13_hv_pmos w=27u l=2u ng=3
Iref ibias 0 {{iref}}

* PARK PLATE: CF TO A QUIET OUTPUT
Cpark park 0 {cf:.9g}
Xdut ref park park vcm ibias vdda 0 vdda 0 khobridge_ref_buffer

.control
set num_threads=1
op
let offset = v(park) - v(ref)
if abs(offset) > 0.05
  echo "model: the ref buffer's operating point is off, offset $&offset V"
  quit 1
end
echo "buffer_offset_v = $&offset"
.endc
.end
"""

PRECHARGE_DECK = """khobridge_opamp phase B pre-charge: out's shortfall after PRECHARGE2 for a full-scale phase change
.include {header}
.include {netlist}
.param rin={rin:.9g} rf={rf:.9g} cf={cf:.9g} ron={ron:.9g} c_track={c_track:.9g} iref={ibias:.9g}
.param swing={swing:.9g}

Vdda vdda 0 {{vdd}}
Vpwr pwr 0 {{vdd}}
Vpwr_b pwr_b 0 0
Iref ibias 0 {{iref}}

* LOOP OF THE PRE-CHARGE
* Rf alone closes the loop with Cf parked on a quiet source, and drive steps so that out moves by the
* whole phase change in 20 ns, as the chopper swaps.
Vcm inp 0 {{vdd/2}}
Vdrive drive 0 pwl(0 {{vdd/2-swing*rin/(2*rf)}} 1u {{vdd/2-swing*rin/(2*rf)}} 1.02u {{vdd/2+swing*rin/(2*rf)}})
Rin drive sum {{rin}}
Rf out sum {{rf}}
Cf out park {{cf}}
Vpark park 0 {{vdd/2}}
Rsh out held {{ron}}
Chold held 0 {{c_track}}
Cwire out 0 {out_wire:.9g}

Xdut inp sum out ibias pwr pwr_b vdda 0 khobridge_opamp

.control
set num_threads=1
tran 5n {stop:.9g}
meas tran handed find v(out) at={handover:.9g}
meas tran settled find v(out) at={settled:.9g}
let precharge_error = handed - settled
echo "precharge_error_v = $&precharge_error"
.endc
.end
"""

CHAIN_DECK = """khobridge chain, held output noise and gain while tracking, single-ended and in both chopper phases, for the model
.include {header}
.include {netlist}
.include awake_static.inc
Vtrack track_drive 0 {{vddd}}
Vtrack2 track2_drive 0 0

.control
set num_threads=1
op
if v(xdut.bias_good) < v(vdda)/2
  echo "model: the bias generator is not running after the operating point"
  quit 1
end
let vddd_op = v(vddd)
let vdda_op = v(vdda)
set high = "$&vddd_op"
let common = vdda_op/2 + {common}
set bridge_cm = "$&common"

ac lin 1 1k 1k
let gain = v(held)/v(bridge)
let gain_mag = mag(gain)
let gain_re = real(gain)
if gain_re < 0
  let chain_gain = -gain_mag
else
  let chain_gain = gain_mag
end
echo "chain_gain_1k = $&chain_gain"

noise v(held) vbridge dec 20 1 1e6
setplot previous
wrdata {noise_file} onoise_spectrum

* PHASE A ON HELD, PHASE B ON HELD2
alter vbridge dc = $bridge_cm
alter vbridge_n dc = $bridge_cm
alter vchop dc = $high
alter vtrack2 dc = $high
noise v(held) vbridge dec 20 1 1e6
setplot previous
wrdata {noise_a_file} onoise_spectrum
alter vswap dc = $high
noise v(held2) vbridge dec 20 1 1e6
setplot previous
wrdata {noise_b_file} onoise_spectrum
.endc
.end
"""


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; run the model through signoff, or give --results")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise ModelError(f"{name}: {os.environ[name]} is not a file")
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise ModelError(f"SIGNOFF_TEMP={os.environ['SIGNOFF_TEMP']!r} is not a temperature") from None
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], temp_c


def figures_of(log, names, deck):
    try:
        found = spice.figures(log)
    except spice.SpiceError as error:
        raise ModelError(f"the {deck} simulation: {error}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"the {deck} simulation printed no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(found[name]):
            raise ModelError(f"the {deck} simulation printed {name} = {found[name]}")
    return {name: found[name] for name in names}


def run_deck(text, folder, name):
    """One deck through ngspice; a failure names the deck and repeats what the deck said about it."""
    try:
        return spice.run(text, folder, name)
    except spice.SpiceError as error:
        log = folder / f"{name}.log"
        said = [line.strip() for line in log.read_text().splitlines()
                if line.startswith("model:") or line.lstrip().startswith("Error")] if log.is_file() else []
        raise ModelError(f"the {name} simulation failed: {'; '.join(said[:3]) or error}") from None


def simulate(folder, header, netlist, temp_c):
    folder.mkdir(parents=True, exist_ok=True)
    for name in (BLOCK_FILE, GAIN_FILE, INPUT_FILE, BIAS_FILE, BIAS_NOISE_FILE, OPAMP_NOISE_FILE, CHAIN_NOISE_FILE,
                 CHAIN_NOISE_A_FILE, CHAIN_NOISE_B_FILE, COMPARISON_FILE):
        (folder / name).unlink(missing_ok=True)
    paths = {"header": header, "netlist": netlist}
    figures = {"temp_c": temp_c}

    log = run_deck(PASSIVES_DECK.format(**paths), folder, "passives")
    figures.update(figures_of(log, ["ra_ohm", "rb_ohm", "rf_ohm", "cf_f", "cinj_f"], "passives"))
    log = run_deck(SAMPLE_HOLD_DECK.format(**paths), folder, "sample_hold")
    figures.update(figures_of(log, ["ron_ohm", "chold_f", "pedestal_v"], "sample_hold"))
    log = run_deck(BIAS_DECK.format(**paths, sweep=SWEEP, noise_file=BIAS_NOISE_FILE), folder, "bias")
    figures.update(figures_of(log, ["ibias_a"], "bias"))
    for name in ("rf_ohm", "cf_f", "ron_ohm", "chold_f", "ibias_a"):
        if figures[name] <= 0:
            raise ModelError(f"{name} = {figures[name]:g} is not positive")

    # The op-amp is loaded and biased with what the other blocks gave at this corner.
    deck = OPAMP_DECK.format(**paths, rf=figures["rf_ohm"], cf=figures["cf_f"], ron=figures["ron_ohm"],
                             c_track=figures["chold_f"] + ADC_F + HELD_WIRE_F, ibias=figures["ibias_a"],
                             out_wire=OUT_WIRE_F, sweep=SWEEP, gain_file=GAIN_FILE, input_file=INPUT_FILE,
                             bias_file=BIAS_FILE, noise_file=OPAMP_NOISE_FILE)
    log = run_deck(deck, folder, "opamp")
    figures.update(figures_of(log, ["opamp_offset_v", "opamp_idd_a"], "opamp"))

    log = run_deck(CHOPPER_DECK.format(**paths, common=DIFF_COMMON_V), folder, "chopper")
    figures.update(figures_of(log, ["drive_ron_ohm", "ref_ron_ohm"], "chopper"))
    log = run_deck(BUFFER_DECK.format(**paths, common=DIFF_COMMON_V, ibias=figures["ibias_a"], cf=figures["cf_f"]),
                   folder, "buffer")
    figures.update(figures_of(log, ["buffer_offset_v"], "buffer"))
    handover = 1e-6 + sequencer_cycles("PRECHARGE2_LAST") / CLOCK_HZ
    deck = PRECHARGE_DECK.format(**paths, rin=BRIDGE_OHM + figures["ra_ohm"] + figures["rb_ohm"]
                                 + figures["drive_ron_ohm"], rf=figures["rf_ohm"], cf=figures["cf_f"],
                                 ron=figures["ron_ohm"], c_track=figures["chold_f"] + ADC_F + HELD_WIRE_F,
                                 ibias=figures["ibias_a"], swing=DIFF_STEP_V, out_wire=OUT_WIRE_F,
                                 handover=handover, settled=handover + 19e-6, stop=handover + 20e-6)
    log = run_deck(deck, folder, "precharge")
    figures.update(figures_of(log, ["precharge_error_v"], "precharge"))

    # The awake setup names its includes from the project root, which signoff fills in for plain decks.
    (folder / "awake_static.inc").write_text(AWAKE.read_text().replace("$ROOT", str(ROOT)))
    log = run_deck(CHAIN_DECK.format(**paths, noise_file=CHAIN_NOISE_FILE, noise_a_file=CHAIN_NOISE_A_FILE,
                                     noise_b_file=CHAIN_NOISE_B_FILE, common=DIFF_COMMON_V), folder, "chain")
    figures.update(figures_of(log, ["chain_gain_1k"], "chain"))

    (folder / BLOCK_FILE).write_text("".join(f"{name} = {figures[name]:.9g}\n" for name in BLOCK_FIGURES))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m khobridge.model",
        description="Model of the chain's noise, gain error, settling and pre-charge noise from block "
                    "simulations at one corner, compared with a .noise run of the whole chain.",
        epilog="Under signoff it simulates khobridge_passives, khobridge_sample_hold, khobridge_bias, "
               "khobridge_opamp, khobridge_chopper, khobridge_ref_buffer and the op-amp's phase B pre-charge, "
               "then the awake chain in the single-ended mode and in both chopper phases, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in "
               "$SIGNOFF_DIR at the corner's $SIGNOFF_TEMP, and prints `name = number` lines. It writes "
               f"{COMPARISON_FILE} there: frequency, model and chain held density, and the model's input, "
               "feedback, vcm source, op-amp and bias generator terms at out, all in V/rtHz.")
    parser.add_argument("--results", metavar="DIR",
                        help="combine the block results an earlier run left in DIR, simulating nothing")
    arguments = parser.parse_args(argv)

    try:
        if arguments.results:
            folder = Path(arguments.results)
        else:
            folder, header, netlist, temp_c = environment()
            simulate(folder, header, netlist, temp_c)
        figures, opamp, admittance = read_blocks(folder)
        chain_frequency, chain = read_columns(folder / CHAIN_NOISE_FILE, ["density"])
        diff_spectra = []
        for name in (CHAIN_NOISE_A_FILE, CHAIN_NOISE_B_FILE):
            frequency, phase = read_columns(folder / name, ["density"])
            diff_spectra.append((frequency, phase["density"]))
        settle_cycles = sequencer_cycles("SETTLE_LAST")
        results, table = combine(figures, opamp, admittance, chain_frequency, chain["density"], settle_cycles,
                                 diff_spectra)
        np.savetxt(folder / COMPARISON_FILE, table, fmt="%.6e")
    except (ModelError, WaveformError, spice.SpiceError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
