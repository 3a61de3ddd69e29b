import math

import numpy as np
import pytest

from khobridge import noise, spice

KT = noise.BOLTZMANN * (27 + noise.KELVIN)


def write_spectrum(path, frequency, density):
    path.write_text("".join(f" {f:.9e} {d:.9e}\n" for f, d in zip(frequency, density)))
    return path


def test_white_band():
    frequency = np.logspace(0, 6, 61)
    value = noise.held_noise_uv(frequency, np.full_like(frequency, 10e-9), 1, 1e6)
    assert value == pytest.approx(10 * math.sqrt(1 - 1e-6), rel=1e-6)


def test_flicker_band_is_exact_for_a_power_law():
    frequency = np.logspace(0, 6, 7)
    density = np.sqrt(1e-12 / frequency)
    assert noise.integrate_v2(frequency, density, 1, 1e6) == pytest.approx(1e-12 * math.log(1e6), rel=1e-9)


def test_partial_band_between_points():
    frequency = np.array([1.0, 100.0, 1e4])
    density = np.full(3, 1e-6)
    assert noise.integrate_v2(frequency, density, 10, 1000) == pytest.approx(990e-12, rel=1e-9)


def test_ktc_alone():
    frequency = np.logspace(0, 6, 7)
    value = noise.held_noise_uv(frequency, np.zeros(7), 1, 1e6, 10e-12, 27)
    assert value == pytest.approx(math.sqrt(KT / 10e-12) * 1e6, rel=1e-9)
    assert value == pytest.approx(20.35, abs=0.01)


def test_ktc_of_a_plain_rc_from_ngspice(tmp_path):
    deck = """plain RC noise
R1 in out 10k
C1 out 0 1p
V1 in 0 dc 0 ac 1
.temp 27
.control
set num_threads=1
noise v(out) v1 dec 20 1 1e12
setplot noise1
wrdata {path} onoise_spectrum
.endc
.end
""".format(path=tmp_path / "rc.txt")
    spice.run(deck, tmp_path, "rc")
    assert noise.main([str(tmp_path / "rc.txt"), "--from", "1", "--to", "1e12"]) == 0
    from khobridge.waveform import read_columns
    frequency, columns = read_columns(tmp_path / "rc.txt", ["density"])
    value = noise.held_noise_uv(frequency, columns["density"], 1, 1e12)
    assert value == pytest.approx(math.sqrt(KT / 1e-12) * 1e6, rel=0.01)


def test_cli_prints_the_figure(tmp_path, capsys):
    path = write_spectrum(tmp_path / "s.txt", np.logspace(0, 6, 7), np.full(7, 10e-9))
    assert noise.main([str(path), "--from", "1", "--to", "1e6", "--ktc-pf", "10", "--temp", "27"]) == 0
    printed = capsys.readouterr().out.strip()
    name, value = printed.split(" = ")
    assert name == "noise_uv"
    assert float(value) == pytest.approx(math.hypot(10.0, 20.35), abs=0.01)


def test_two_spectra_add_in_root_sum_of_squares(tmp_path, capsys):
    quiet = write_spectrum(tmp_path / "a.txt", np.logspace(0, 6, 7), np.full(7, 10e-9))
    loud = write_spectrum(tmp_path / "b.txt", np.logspace(0, 6, 7), np.full(7, 30e-9))
    assert noise.main([str(quiet), str(loud), "--from", "1", "--to", "1e6", "--ktc-pf", "10", "--temp", "27",
                       "--name", "diff_noise_uv"]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    ktc_uv = 20.35
    assert name == "diff_noise_uv"
    assert float(value) == pytest.approx(math.sqrt(10.0 ** 2 + 30.0 ** 2 + 2 * ktc_uv ** 2), abs=0.02)


def test_second_spectrum_garbled_fails(tmp_path, capsys):
    good = write_spectrum(tmp_path / "a.txt", np.logspace(0, 6, 7), np.full(7, 10e-9))
    bad = tmp_path / "b.txt"
    bad.write_text("1 1e-9\n2 abc\n")
    assert noise.main([str(good), str(bad), "--from", "1", "--to", "1e6"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "could not convert" in captured.err


@pytest.mark.parametrize("text, message", [
    ("1 1e-9\n2 nan\n", "not finite"),
    ("1 1e-9\n2 abc\n", "could not convert"),
    ("1 1e-9 3\n2 1e-9\n", "columns"),
    ("2 1e-9\n1 1e-9\n", "does not increase"),
    ("1 1e-9\n", "fewer than two"),
    ("", "fewer than two"),
])
def test_garbled_spectrum_fails(tmp_path, capsys, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    assert noise.main([str(path), "--from", "1", "--to", "2"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_missing_spectrum_fails(tmp_path, capsys):
    assert noise.main([str(tmp_path / "none.txt"), "--from", "1", "--to", "2"]) == 2
    assert "no such file" in capsys.readouterr().err


def test_band_outside_spectrum_fails():
    frequency = np.logspace(1, 5, 5)
    with pytest.raises(ValueError, match="not the band"):
        noise.integrate_v2(frequency, np.ones(5), 1, 1e5)
    with pytest.raises(ValueError, match="not the band"):
        noise.integrate_v2(frequency, np.ones(5), 10, 1e6)


def test_negative_density_fails():
    with pytest.raises(ValueError, match="negative"):
        noise.integrate_v2([1, 10], [1e-9, -1e-9], 1, 10)


def test_capacitance_file_sets_ktc(tmp_path, capsys):
    path = write_spectrum(tmp_path / "s.txt", np.logspace(0, 6, 7), np.full(7, 10e-9))
    (tmp_path / "chold.txt").write_text("5.0\n")
    assert noise.main([str(path), "--from", "1", "--to", "1e6", "--ktc-pf-file", str(tmp_path / "chold.txt"),
                       "--temp", "27"]) == 0
    value = float(capsys.readouterr().out.split(" = ")[1])
    assert value == pytest.approx(math.hypot(10.0, 20.35 * math.sqrt(2)), abs=0.02)


@pytest.mark.parametrize("text, message", [
    ("", "one number"),
    ("10 pF\n", "one number"),
    ("ten\n", "not a capacitance"),
    ("-10\n", "not positive"),
    ("0\n", "not positive"),
])
def test_garbled_capacitance_file_fails(tmp_path, capsys, text, message):
    path = write_spectrum(tmp_path / "s.txt", np.logspace(0, 6, 7), np.full(7, 10e-9))
    (tmp_path / "chold.txt").write_text(text)
    assert noise.main([str(path), "--from", "1", "--to", "1e6", "--ktc-pf-file", str(tmp_path / "chold.txt"),
                       "--temp", "27"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_missing_capacitance_file_fails(tmp_path, capsys):
    path = write_spectrum(tmp_path / "s.txt", np.logspace(0, 6, 7), np.full(7, 10e-9))
    assert noise.main([str(path), "--from", "1", "--to", "1e6", "--ktc-pf-file", str(tmp_path / "none.txt"),
                       "--temp", "27"]) == 2
    assert "cannot read the hold capacitance" in capsys.readouterr().err
