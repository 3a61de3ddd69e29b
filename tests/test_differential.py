import numpy as np
import pytest

from khobridge import differential

STEP = 0.05e-6
COMMON = 1.68
GAIN = 10.0


def wake(time, start, vd, residual_a=0.0, residual_b=0.0, droop=0.0, hold_a_after=55e-6, hold_b_after=95e-6,
         sleep_after=140e-6):
    """One chopped wake-up: phase A settles on vin_n - G vd, phase B on vin + G vd."""
    t = time - start
    awake = (t >= 0) & (t < sleep_after)
    settled_a = COMMON - vd / 2 - GAIN * vd
    settled_b = COMMON + vd / 2 + GAIN * vd
    swap = start + hold_a_after + 1e-6
    hold_a = start + hold_a_after
    hold_b = start + hold_b_after
    out = np.where(time < swap, settled_a + residual_a, settled_b)
    out = np.where((time >= swap) & (time <= hold_b + 2e-6), settled_b + residual_b, out)
    out_ref = np.full_like(time, settled_a)
    held = np.where(time < hold_a, out, settled_a + residual_a - droop * (time - hold_a) * 1e6)
    held2 = np.where(time < hold_b, out, settled_b + residual_b)
    adc = np.where(awake & (time >= hold_a), settled_a + residual_a, held)
    adc2 = np.where(awake & (time >= hold_b), settled_b + residual_b, held2)
    sample = (awake & (time < hold_a)).astype(float) * 1.2
    sample2 = (awake & (time < hold_b)).astype(float) * 1.2
    ready = (awake & (time >= max(hold_a, hold_b) + 1e-6)).astype(float) * 1.2
    en = awake.astype(float) * 1.2
    return awake, [en, sample, sample2, ready, held, held2, adc, adc2, out, out_ref]


def write(path, time, parts):
    columns = [np.zeros_like(time) for _ in differential.SIGNALS]
    for awake, part in parts:
        for index in range(len(columns)):
            columns[index] = np.where(awake, part[index], columns[index])
    lines = [" ".join(f"{time[row]:.9e} {column[row]:.9e}" for column in columns) for row in range(len(time))]
    path.write_text("\n".join(lines) + "\n")
    return path


def two(tmp_path, first=None, second=None):
    time = np.arange(0, 320e-6, STEP)
    parts = [wake(time, 10e-6, 0.09, **(first or {})), wake(time, 170e-6, -0.09, **(second or {}))]
    return write(tmp_path / "w.txt", time, parts)


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_gain_and_wakeup_of_settled_phases(tmp_path, capsys):
    path = two(tmp_path)
    assert differential.main([str(path), "--vd-mv", "90", "-90", "--threshold", "0.6"]) == 0
    values = figures(capsys)
    assert values["diff_held_gain"] == pytest.approx(1 + 2 * GAIN, rel=1e-6)
    assert values["diff_wakeup_us"] == pytest.approx(95.0, abs=0.1)
    assert values["diff_settle_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert values["held_move_mv"] == pytest.approx(0.0, abs=1e-6)


def test_levels_in_the_other_order_flip_no_sign(tmp_path, capsys):
    time = np.arange(0, 320e-6, STEP)
    path = write(tmp_path / "w.txt", time, [wake(time, 10e-6, -0.09), wake(time, 170e-6, 0.09)])
    assert differential.main([str(path), "--vd-mv", "-90", "90", "--threshold", "0.6"]) == 0
    assert figures(capsys)["diff_held_gain"] == pytest.approx(21.0, rel=1e-6)


def test_unsettled_phase_a_prints_no_wakeup(tmp_path, capsys):
    path = two(tmp_path, second={"residual_a": 1.5e-3})
    assert differential.main([str(path), "--vd-mv", "90", "-90", "--threshold", "0.6"]) == 0
    values = figures(capsys)
    assert "diff_wakeup_us" not in values
    assert values["diff_settle_error_mv"] == pytest.approx(1.5, abs=1e-3)


def test_unsettled_phase_b_prints_no_wakeup(tmp_path, capsys):
    path = two(tmp_path, first={"residual_b": -2e-3})
    assert differential.main([str(path), "--vd-mv", "90", "-90", "--threshold", "0.6"]) == 0
    values = figures(capsys)
    assert "diff_wakeup_us" not in values
    assert values["diff_settle_error_mv"] == pytest.approx(2.0, abs=1e-3)


def test_residual_inside_the_band_keeps_the_wakeup(tmp_path, capsys):
    path = two(tmp_path, first={"residual_a": 0.4e-3, "residual_b": -0.6e-3})
    assert differential.main([str(path), "--vd-mv", "90", "-90", "--threshold", "0.6"]) == 0
    values = figures(capsys)
    assert values["diff_wakeup_us"] == pytest.approx(95.0, abs=0.1)
    assert values["diff_settle_error_mv"] == pytest.approx(0.6, abs=1e-3)


def test_held_droop_is_measured_after_its_hold_edge(tmp_path, capsys):
    path = two(tmp_path, second={"droop": 50e-6})
    assert differential.main([str(path), "--vd-mv", "90", "-90", "--threshold", "0.6"]) == 0
    # 50 uV/us from 0.2 us after the edge to ready, 41 us later
    assert figures(capsys)["held_move_mv"] == pytest.approx(50e-3 * 40.8, rel=0.01)


def test_swapped_hold_edges_fail(tmp_path, capsys):
    path = two(tmp_path, first={"hold_a_after": 96e-6, "hold_b_after": 95e-6})
    assert differential.main([str(path), "--vd-mv", "90", "-90", "--threshold", "0.6"]) == 2
    assert "does not follow" in capsys.readouterr().err


def test_wrong_level_count_fails(tmp_path, capsys):
    path = two(tmp_path)
    assert differential.main([str(path), "--vd-mv", "90", "--threshold", "0.6"]) == 2
    assert "2 wake-ups found for 1" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("1 2 3\n", "columns"),
    ("", "fewer than two"),
])
def test_garbled_waveform_fails(tmp_path, capsys, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    assert differential.main([str(path), "--vd-mv", "90", "-90"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_missing_waveform_fails(tmp_path, capsys):
    assert differential.main([str(tmp_path / "none.txt"), "--vd-mv", "90", "-90"]) == 2
    assert "no such file" in capsys.readouterr().err
