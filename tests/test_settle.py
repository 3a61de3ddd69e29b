import numpy as np
import pytest

from khobridge import settle

STEP = 0.05e-6
VCM = 1.65


def wake(time, start, level, tau, hold_after, pedestal=0.3e-3, sleep_after=150e-6, ready_delay=1e-6):
    """One synthetic wake-up: en at start, output settling to level with tau, hold and ready later."""
    t = time - start
    awake = (t >= 0) & (t < sleep_after)
    out = np.where(t >= 0, VCM + (level - VCM) * (1 - np.exp(-np.maximum(t, 0) / tau)), VCM)
    hold = start + hold_after
    held = np.where(time < hold, out, np.interp(hold, time, out) + pedestal)
    sample = (awake & (time < hold)).astype(float) * 1.2
    ready = (awake & (time >= hold + ready_delay)).astype(float) * 1.2
    en = awake.astype(float) * 1.2
    return en, sample, ready, held, out


def write(path, time, parts):
    columns = [np.zeros_like(time) for _ in range(5)]
    for part in parts:
        mask = part[0] > 0
        for index in range(5):
            columns[index] = np.where(mask | (columns[index] == 0), part[index], columns[index]) if index else \
                columns[index] + part[index]
    lines = []
    for row in range(len(time)):
        lines.append(" ".join(f"{time[row]:.9e} {columns[index][row]:.9e}" for index in range(5)))
    path.write_text("\n".join(lines) + "\n")
    return path


def one(tmp_path, **options):
    time = np.arange(0, 200e-6, STEP)
    return write(tmp_path / "w.txt", time, [wake(time, 10e-6, VCM - 1.0, **options)])


def run(path, *arguments):
    return settle.main([str(path), *arguments])


def figure(capsys, name):
    for line in capsys.readouterr().out.splitlines():
        if line.startswith(name + " = "):
            return float(line.split(" = ")[1])
    raise AssertionError(f"{name} not printed")


def test_wakeup_is_the_ready_edge_when_settled_before(tmp_path, capsys):
    path = one(tmp_path, tau=5e-6, hold_after=50e-6)
    time = np.arange(0, 200e-6, STEP)
    single = write(tmp_path / "single.txt", time, [wake(time, 10e-6, VCM - 1.0, 5e-6, 50e-6)])
    assert run(single, "--vin-mv", "100") == 2  # one level gives no gain
    time_values, columns = settle.read_columns(path, settle.SIGNALS)
    results = settle.wakeups(time_values, columns, 1e-3, 0.6)
    assert len(results) == 1
    assert results[0].wakeup == pytest.approx(51e-6, abs=2 * STEP)
    # the band is centred on the final value, which carries the 0.3 mV pedestal
    assert results[0].band_entry - 10e-6 == pytest.approx(5e-6 * np.log(1.0 / 1.3e-3), abs=2 * STEP)


def test_late_ready_sets_the_wakeup(tmp_path):
    time = np.arange(0, 200e-6, STEP)
    path = write(tmp_path / "w.txt", time, [wake(time, 10e-6, VCM - 1.0, 5e-6, 50e-6, ready_delay=40e-6)])
    time_values, columns = settle.read_columns(path, settle.SIGNALS)
    result = settle.wakeups(time_values, columns, 1e-3, 0.6)[0]
    assert result.wakeup == pytest.approx(90e-6, abs=2 * STEP)


def kicked_after_ready(tmp_path):
    time = np.arange(0, 200e-6, STEP)
    en, sample, ready, held, out = wake(time, 10e-6, VCM - 1.0, 5e-6, 50e-6, ready_delay=0.2e-6)
    # held recovers slowly from a 3 mV kick that starts just after ready
    kick = np.where(time > 60.4e-6, 3e-3 * np.exp(-(time - 60.4e-6) / 4e-6), 0)
    path = write(tmp_path / "w.txt", time, [(en, sample, ready, held + kick, out)])
    time_values, columns = settle.read_columns(path, settle.SIGNALS)
    return settle.wakeups(time_values, columns, 1e-3, 0.6)[0]


def test_band_entry_after_the_hold_edge_sets_the_wakeup(tmp_path):
    result = kicked_after_ready(tmp_path)
    residual = np.exp(-50e-6 / 5e-6)  # the output's own error at the hold edge, 45 uV
    assert result.wakeup == pytest.approx(50.4e-6 + 4e-6 * np.log(3e-3 / (1e-3 - residual)), abs=2 * STEP)


def test_unsettled_sample_gives_no_figure(tmp_path, capsys):
    path = one(tmp_path, tau=20e-6, hold_after=50e-6)
    assert run(path, "--vin-mv", "100") == 2
    captured = capsys.readouterr()
    assert "wakeup_us" not in captured.out
    assert "outside the band" in captured.err


def test_measured_from_the_rising_edge_of_en(tmp_path):
    time = np.arange(0, 200e-6, STEP)
    en, sample, ready, held, out = wake(time, 30e-6, VCM - 1.0, 5e-6, 50e-6)
    en = np.where(time < 10e-6, 1.2, en)  # en starts high and falls first
    path = write(tmp_path / "w.txt", time, [(en, sample, ready, held, out)])
    time_values, columns = settle.read_columns(path, settle.SIGNALS)
    results = settle.wakeups(time_values, columns, 1e-3, 0.6)
    assert len(results) == 1
    assert results[0].en_rise == pytest.approx(30e-6, abs=STEP)
    assert results[0].wakeup == pytest.approx(51e-6, abs=2 * STEP)


def two(tmp_path, first, second):
    time = np.arange(0, 400e-6, STEP)
    parts = [wake(time, 10e-6, VCM - 1.0, 5e-6, first), wake(time, 200e-6, VCM + 1.0, 5e-6, second)]
    return write(tmp_path / "w.txt", time, parts)


@pytest.mark.parametrize("first, second", [(40e-6, 45e-6), (45e-6, 40e-6)])
def test_worst_of_two_in_either_order(tmp_path, capsys, first, second):
    assert run(two(tmp_path, first, second), "--vin-mv", "100", "-100") == 0
    assert figure(capsys, "wakeup_us") == pytest.approx(46, abs=0.15)


def test_gain_sign_in_either_order(tmp_path, capsys):
    path = two(tmp_path, 45e-6, 45e-6)
    assert run(path, "--vin-mv", "100", "-100") == 0
    assert figure(capsys, "held_gain") == pytest.approx(-10.0, rel=1e-3)
    assert run(path, "--vin-mv", "-100", "100") == 0
    assert figure(capsys, "held_gain") == pytest.approx(10.0, rel=1e-3)


def test_pedestal_moves_the_final_value(tmp_path):
    time = np.arange(0, 200e-6, STEP)
    path = write(tmp_path / "w.txt", time, [wake(time, 10e-6, VCM - 1.0, 5e-6, 50e-6, pedestal=0.8e-3)])
    time_values, columns = settle.read_columns(path, settle.SIGNALS)
    result = settle.wakeups(time_values, columns, 1e-3, 0.6)[0]
    assert result.final == pytest.approx(VCM - 1.0 + 0.8e-3, abs=1e-6)


@pytest.mark.parametrize("text, message", [
    ("0 0 0 0 0 0 0 0 0 0\n1e-6 0 1e-6 0 1e-6 0 1e-6 0 1e-6 0\n", "en never rises"),
    ("0 0 0 0 0 0 0 0\n", "expected 10 columns"),
    ("0 0 0 0 0 0 0 0 0 x\n", "could not convert"),
    ("0 0 0 0 0 0 0 0 0 0\n0 1 0 1 0 1 0 1 0 1\n", "fewer than two distinct times"),
    ("1e-6 0 1e-6 0 1e-6 0 1e-6 0 1e-6 0\n0 1 0 1 0 1 0 1 0 1\n", "does not increase"),
])
def test_garbled_waveform_fails(tmp_path, capsys, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    assert run(path, "--vin-mv", "100", "-100") == 2
    captured = capsys.readouterr()
    assert "wakeup_us" not in captured.out
    assert message in captured.err


def test_missing_waveform_fails(tmp_path, capsys):
    assert run(tmp_path / "none.txt", "--vin-mv", "100", "-100") == 2
    assert "no such file" in capsys.readouterr().err


def test_ready_missing_fails(tmp_path, capsys):
    time = np.arange(0, 200e-6, STEP)
    en, sample, ready, held, out = wake(time, 10e-6, VCM - 1.0, 5e-6, 50e-6)
    path = write(tmp_path / "w.txt", time, [(en, sample, ready * 0, held, out)])
    assert run(path, "--vin-mv", "100") == 2
    assert "no rising edge" in capsys.readouterr().err


def test_ready_margin_of_one_wake_up(tmp_path, capsys):
    path = one(tmp_path, tau=5e-6, hold_after=50e-6)
    assert run(path, "--vin-mv", "100", "--ready-margin") == 0
    printed = capsys.readouterr().out
    assert "held_gain" not in printed
    margin = float(printed.split("ready_margin_us = ")[1].split()[0])
    entry = 5e-6 * np.log(1.0 / 1.3e-3)
    assert margin == pytest.approx((51e-6 - entry) * 1e6, abs=0.15)


def test_ready_margin_is_negative_when_ready_comes_first(tmp_path):
    result = kicked_after_ready(tmp_path)
    assert result.ready_margin < -3e-6


@pytest.mark.parametrize("first, second", [(40e-6, 45e-6), (45e-6, 40e-6)])
def test_ready_margin_is_the_least_of_two_in_either_order(tmp_path, capsys, first, second):
    assert run(two(tmp_path, first, second), "--vin-mv", "100", "-100", "--ready-margin") == 0
    printed = capsys.readouterr().out
    margin = float(printed.split("ready_margin_us = ")[1].split()[0])
    # the pedestal (+0.3 mV) moves the band towards the falling wake-up and away from the rising one
    falling = first + 1e-6 - 5e-6 * np.log(1.0 / 1.3e-3)
    rising = second + 1e-6 - 5e-6 * np.log(1.0 / 0.7e-3)
    assert margin == pytest.approx(min(falling, rising) * 1e6, abs=0.15)
    assert "held_gain" in printed


def test_ready_margin_with_two_wake_ups_for_one_level_fails(tmp_path, capsys):
    assert run(two(tmp_path, 40e-6, 45e-6), "--vin-mv", "100", "--ready-margin") == 2
    assert "2 wake-ups found for one input level" in capsys.readouterr().err


def test_a_time_written_twice_keeps_the_later_row(tmp_path):
    time = np.arange(0, 200e-6, STEP)
    path = write(tmp_path / "w.txt", time, [wake(time, 10e-6, VCM - 1.0, 5e-6, 50e-6)])
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    repeated = " ".join(fields[:7] + [f"{float(fields[7]) + 0.5:.9e}"] + fields[8:])
    path.write_text("\n".join(lines[:101] + [repeated] + lines[101:]) + "\n")
    time_values, columns = settle.read_columns(path, settle.SIGNALS)
    assert len(time_values) == len(time)
    assert columns["held"][100] == pytest.approx(float(fields[7]) + 0.5)
    assert len(settle.wakeups(time_values, columns, 1e-3, 0.6)) == 1

