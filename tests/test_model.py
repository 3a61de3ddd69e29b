import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from khobridge import model, noise

CASES = Path(__file__).parent / "cases" / "model"
ROOT = Path(__file__).parent.parent
KT = noise.BOLTZMANN * (27 + noise.KELVIN)


def ideal_opamp(frequency, vn=0.0, gain=1e12):
    ones = np.ones_like(frequency)
    return model.Opamp(frequency, gain * ones.astype(complex), vn * ones, 0 * ones, 0 * ones.astype(complex),
                       0 * ones.astype(complex))


def plain_rc(rin=10e3, rf=100e3, pole_hz=1e6, csum=0.0, vcm_source=0.0):
    return model.Filter(rin, rf, 1 / (2 * math.pi * rf * pole_hz), csum, vcm_source, 27.0)


def results_copy(tmp_path):
    folder = tmp_path / "results"
    shutil.copytree(CASES / "results", folder)
    return folder


def run(folder, capsys):
    status = model.main(["--results", str(folder)])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, captured.err


# NOISE EQUATIONS

def test_opamp_noise_carries_the_squared_noise_gain():
    frequency = np.array([10.0, 100.0])
    terms = model.filter_output_v2(ideal_opamp(frequency, vn=10e-9), plain_rc())
    assert terms["opamp"] == pytest.approx((10e-9 * 11) ** 2, rel=1e-6)


def test_opamp_noise_over_a_band_against_the_closed_form():
    rc = plain_rc(pole_hz=20e3)
    frequency = np.logspace(0, 8, 801)
    terms = model.filter_output_v2(ideal_opamp(frequency, vn=10e-9), rc)
    gain = rc.rf / rc.rin
    pole = 1 / (2 * math.pi * rc.rf * rc.cf)
    # |1 + G/(1 + jf/fp)|^2 = 1 + ((1+G)^2 - 1)/(1 + (f/fp)^2)
    expected = (10e-9) ** 2 * ((1e8 - 1) + ((1 + gain) ** 2 - 1) * pole * (math.atan(1e8 / pole) - math.atan(1 / pole)))
    assert noise.integrate_v2(frequency, np.sqrt(terms["opamp"]), 1, 1e8) == pytest.approx(expected, rel=1e-3)


def test_source_on_the_non_inverting_input_is_that_of_the_opamp():
    frequency = np.array([10.0])
    terms = model.filter_output_v2(ideal_opamp(frequency), plain_rc(vcm_source=100.0))
    assert terms["vcm_source"][0] == pytest.approx(4 * KT * 100 * 121, rel=1e-6)


def test_resistors_give_one_plus_gain_kt_over_cf():
    rc = plain_rc(rin=41e3, rf=410e3, pole_hz=20e3)
    frequency = np.logspace(-1, 9, 1001)
    terms = model.filter_output_v2(ideal_opamp(frequency), rc)
    ktc = KT / rc.cf
    assert noise.integrate_v2(frequency, np.sqrt(terms["feedback"]), 0.1, 1e9) == pytest.approx(ktc, rel=1e-3)
    assert noise.integrate_v2(frequency, np.sqrt(terms["input"]), 0.1, 1e9) == pytest.approx(10 * ktc, rel=1e-3)


def test_summing_node_capacitance_lifts_the_high_frequency_noise_gain():
    frequency = np.array([1e9])
    rc = plain_rc(rf=100e3, pole_hz=1e3, csum=0.5 * plain_rc(rf=100e3, pole_hz=1e3).cf)
    terms = model.filter_output_v2(ideal_opamp(frequency, vn=1e-9), rc)
    assert terms["opamp"][0] == pytest.approx((1e-9 * 1.5) ** 2, rel=1e-3)


def test_ktc_of_one_picofarad():
    assert math.sqrt(noise.ktc_v2(1e-12, 27)) * 1e6 == pytest.approx(64.37, abs=0.01)


def test_ron_on_the_hold_capacitor_integrates_to_ktc():
    frequency = np.logspace(0, 14, 1401)
    density = model.sample_hold_v2(frequency, np.zeros_like(frequency), 1e3, 1e-12, 27)
    assert noise.integrate_v2(frequency, np.sqrt(density), 1, 1e14) == pytest.approx(KT / 1e-12, rel=1e-3)


def test_finite_loop_gain_closes_the_noise_transfer():
    frequency = np.array([10.0])
    opamp = ideal_opamp(frequency, vn=10e-9, gain=110.0)
    terms = model.filter_output_v2(opamp, plain_rc())
    # T = 110/11 = 10, so the output falls by 10/11
    assert terms["opamp"][0] == pytest.approx((10e-9 * 11 * 10 / 11) ** 2, rel=1e-4)


# GAIN, SETTLING AND PRE-CHARGE

def test_bridge_term_sign_and_size():
    assert model.bridge_term(410e3, 41e3) == pytest.approx(0, abs=1e-12)
    assert model.bridge_term(414.1e3, 41e3) == pytest.approx(0.01, rel=1e-9)
    assert model.bridge_term(405.9e3, 41e3) == pytest.approx(-0.01, rel=1e-9)


def test_droop_at_a_twentieth_of_the_pole():
    rf = 410e3
    cf = 1 / (2 * math.pi * rf * 20e3)
    assert model.droop_term(1e3, rf, cf) == pytest.approx(1 / math.sqrt(1.0025) - 1, rel=1e-9)
    assert model.droop_term(1e3, rf, cf) * 100 == pytest.approx(-0.1248, abs=1e-4)


def test_loop_gain_term_of_a_real_gain():
    rc = plain_rc(rin=41e3, rf=410e3, pole_hz=1e12)
    assert model.loop_gain_term(1000.0, rc, 1.0) == pytest.approx(1 / (1 + 11 / 1000) - 1, rel=1e-6)


def test_decay_over_settle():
    assert model.decayed(1e-3, 32e-6, 8e-6) == pytest.approx(1e-3 * math.exp(-4), rel=1e-12)


def test_sequencer_counts():
    assert model.sequencer_cycles("SETTLE_LAST") == 32
    assert model.sequencer_cycles("PRECHARGE_LAST") == 16


def test_sequencer_without_the_count(tmp_path):
    path = tmp_path / "sequencer.sv"
    path.write_text("module s; localparam int OTHER = 3; endmodule\n")
    with pytest.raises(model.ModelError, match="no localparam SETTLE_LAST"):
        model.sequencer_cycles("SETTLE_LAST", path)


# COMMAND ON SYNTHETIC BLOCK RESULTS

def test_results_give_every_figure(tmp_path, capsys):
    status, figures, _ = run(results_copy(tmp_path), capsys)
    assert status == 0
    for name in ("noise_agree_db", "model_noise_uv", "chain_noise_uv", "ktc_uv", "model_gain_1k",
                 "bridge_term_pct", "droop_pct", "loop_gain_pct", "settle_residual_uv", "frozen_noise_uv",
                 "frozen_start_uv", "rf_kohm", "cf_pf", "ron_kohm", "chold_pf", "ibias_ua", "opamp_dc_gain_db",
                 "opamp_gbw_mhz"):
        assert name in figures
    assert figures["noise_agree_db"] == pytest.approx(0, abs=0.01)
    assert figures["ktc_uv"] == pytest.approx(math.sqrt(KT / 10.1e-12) * 1e6, rel=1e-4)
    assert figures["model_noise_uv"] ** 2 == pytest.approx(figures["model_band_uv"] ** 2 + figures["ktc_uv"] ** 2,
                                                           rel=1e-4)
    assert figures["opamp_dc_gain_db"] == pytest.approx(100, abs=0.01)
    assert figures["opamp_gbw_mhz"] == pytest.approx(4, rel=0.01)
    assert figures["model_gain_1k"] == pytest.approx(
        -10 * (1 + figures["bridge_term_pct"] / 100) * (1 + figures["droop_pct"] / 100)
        * (1 + figures["loop_gain_pct"] / 100), rel=1e-5)
    assert figures["settle_residual_uv"] == pytest.approx(150 * math.exp(-32 / 7.995), rel=1e-3)
    assert figures["frozen_noise_uv"] == pytest.approx(figures["frozen_start_uv"] * math.exp(-32 / 7.995), rel=1e-3)
    assert (tmp_path / "results" / model.COMPARISON_FILE).is_file()


def test_agreement_reads_model_against_chain(tmp_path, capsys):
    folder = results_copy(tmp_path)
    path = folder / model.CHAIN_NOISE_FILE
    table = np.loadtxt(path)
    table[:, 1] *= 2
    np.savetxt(path, table)
    status, figures, _ = run(folder, capsys)
    assert status == 0
    assert figures["noise_agree_db"] == pytest.approx(-20 * math.log10(2), abs=0.01)


def test_differential_figures(tmp_path, capsys):
    status, figures, _ = run(results_copy(tmp_path), capsys)
    assert status == 0
    rin_diff = 41e3 + 10
    droop = figures["droop_pct"] / 100
    # the loop gain term moves under 0.01 percent between the modes, so the single-ended one bounds it here
    assert figures["model_diff_gain"] == pytest.approx(
        (1 + 2 * 410e3 / rin_diff * (1 + droop)) * (1 + figures["loop_gain_pct"] / 100), rel=1e-4)
    assert figures["model_diff_gain"] == pytest.approx(21 * (1 + droop), rel=2e-3)
    # the pre-charge shortfall and the offset step between op-amp (-0.15 mV) and buffer (0.85 mV)
    assert figures["settle_residual_b_uv"] == pytest.approx((200 + 1000) * math.exp(-32 / 7.995), rel=1e-3)
    frozen = figures["frozen_noise_uv"]
    ktc = figures["ktc_uv"]
    assert figures["model_diff_noise_uv"] ** 2 > 2 * (ktc ** 2 + frozen ** 2)
    assert figures["chain_diff_noise_uv"] ** 2 == pytest.approx(2 * figures["chain_noise_uv"] ** 2, rel=1e-4)


def test_differential_agreement_reads_both_phases(tmp_path, capsys):
    folder = results_copy(tmp_path)
    status, before, _ = run(folder, capsys)
    path = folder / model.CHAIN_NOISE_A_FILE
    table = np.loadtxt(path)
    table[:, 1] *= 2
    np.savetxt(path, table)
    status, after, _ = run(folder, capsys)
    assert status == 0
    # phase A's power grows fourfold, so the chain's difference goes from 2 to 5 units
    assert after["diff_noise_agree_db"] - before["diff_noise_agree_db"] == pytest.approx(10 * math.log10(2 / 5),
                                                                                         abs=0.01)
    assert after["noise_agree_db"] == pytest.approx(before["noise_agree_db"], abs=1e-9)


def drop_last_line(path):
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))


def replace_text(old, new):
    def change(path):
        path.write_text(path.read_text().replace(old, new, 1))
    return change


def scale_columns(factor):
    def change(path):
        table = np.loadtxt(path)
        table[:, 1::2] *= factor
        np.savetxt(path, table)
    return change


@pytest.mark.parametrize("name, change, message", [
    (model.CHAIN_NOISE_FILE, Path.unlink, "no such file"),
    (model.OPAMP_NOISE_FILE, Path.unlink, "no such file"),
    (model.BLOCK_FILE, Path.unlink, "no such file"),
    (model.CHAIN_NOISE_FILE, replace_text("7.704403779e-06", "nan"), "not finite"),
    (model.GAIN_FILE, replace_text("9.999999375e+04", "9.99x"), "could not convert"),
    (model.OPAMP_NOISE_FILE, replace_text("7.000003500e-06", "-7.0e-06"), "negative"),
    (model.BIAS_FILE, drop_last_line, "does not share the frequencies"),
    (model.BLOCK_FILE, replace_text("cf_f = 1.95e-11", ""), "no value for cf_f"),
    (model.BLOCK_FILE, replace_text("rf_ohm = 410000", "rf_ohm = -410000"), "not positive"),
    (model.BLOCK_FILE, replace_text("ron_ohm = 575", "ron_ohm 575"), "not a `name = number` line"),
    (model.GAIN_FILE, scale_columns(1e-6), "does not fall through 1"),
    (model.CHAIN_NOISE_FILE, drop_last_line, "not the band"),
    (model.CHAIN_NOISE_B_FILE, Path.unlink, "no such file"),
    (model.CHAIN_NOISE_A_FILE, replace_text("7.704403779e-06", "nan"), "not finite"),
    (model.BLOCK_FILE, replace_text("precharge_error_v = 0.0002", ""), "no value for precharge_error_v"),
    (model.BLOCK_FILE, replace_text("drive_ron_ohm = 10", "drive_ron_ohm = 0"), "not positive"),
])
def test_bad_results_fail(tmp_path, capsys, name, change, message):
    folder = results_copy(tmp_path)
    change(folder / name)
    status, figures, error = run(folder, capsys)
    assert status != 0
    assert figures == {}
    assert message in error


def test_command_exits_nonzero_outside_signoff(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT)}
    result = subprocess.run([sys.executable, "-m", "khobridge.model"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""
