import math

import pytest

from khobridge import opamp_sizing as sizing

ABSOLUTE_ZERO_C = -sizing.KELVIN


def device(name, current, gm_id, id_per_um, length_um, flicker_k, cox=5e-3):
    point = {"gm_id": gm_id, "id_per_um": id_per_um, "flicker_k": flicker_k, "cox": cox}
    return sizing.Device(name, "pmos" if name == "pair" else "nmos", length_um, current, point)


# gm 1 mS, W L = 1000 um2, K/(W L Cox) = 6e-13 V2/Hz
PAIR = device("pair", 100e-6, 10.0, 1e-6, 10.0, 3e-24)
# gm 0.2 mS, W L = 500 um2, K/(W L Cox) = 4e-13 V2/Hz
LOAD = device("load", 100e-6, 2.0, 1e-5, 50.0, 1e-24)


def test_equation_436_flicker_by_hand():
    assert PAIR.gm == pytest.approx(1e-3)
    assert PAIR.flicker_1hz() == pytest.approx(6e-13)
    assert LOAD.flicker_1hz() == pytest.approx(4e-13)
    # 2 x 6e-13/100 + 2 x 0.2^2 x 4e-13/100
    value = sizing.equation_436(100.0, ABSOLUTE_ZERO_C, PAIR, LOAD)
    assert value == pytest.approx(1.232e-14, rel=1e-12)


def test_equation_436_weights_the_load_not_the_pair():
    # swapped: 2 x 4e-13/100 + 2 x 5^2 x 6e-13/100
    value = sizing.equation_436(100.0, ABSOLUTE_ZERO_C, LOAD, PAIR)
    assert value == pytest.approx(3.08e-13, rel=1e-12)


def test_equation_436_thermal_by_hand():
    pair = device("pair", 100e-6, 10.0, 1e-6, 10.0, 0.0)
    load = device("load", 100e-6, 2.0, 1e-5, 50.0, 0.0)
    four_kt = 4 * sizing.BOLTZMANN * 300.0
    # 2 x (2/3) 4kT/gmP + 2 x 0.04 x (2/3) 4kT/gmN
    expected = 2 * four_kt / 1.5e-3 + 0.08 * four_kt / 3e-4
    assert expected == pytest.approx(2.6508461e-17, rel=1e-7)
    assert sizing.equation_436(1e3, 300.0 - sizing.KELVIN, pair, load) == pytest.approx(expected, rel=1e-12)


def test_noise_gain_weights():
    white, flicker = sizing.noise_gain_weights(gain=0.0, pole=20e3, band=(1.0, 1e6))
    assert white == pytest.approx(1e6 - 1)
    assert flicker == pytest.approx(math.log(1e6))
    white, flicker = sizing.noise_gain_weights(gain=10.0, pole=20e3, band=(1.0, 1e6))
    assert flicker == pytest.approx(math.log(1e6) + 60 * math.log(2500 / 2501 * (1 + 4e8)), rel=1e-9)
    assert flicker == pytest.approx(1202.2, abs=0.05)
    assert white == pytest.approx(1e6 - 1 + 120 * 20e3 * (math.atan(50) - math.atan(1 / 20e3)), rel=1e-12)


def test_missing_table(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.load_table(tmp_path / "pmos_l2.csv")
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.design("tt", tmp_path)


def test_garbled_table(tmp_path):
    path = tmp_path / "pmos_l2.csv"
    header = ",".join(sizing.NUMERIC_COLUMNS)
    rows = "\n".join(",".join(["1.0"] * len(sizing.NUMERIC_COLUMNS)) for _ in range(12))
    path.write_text(f"{header}\n{rows}\n0.7,oops\n")
    with pytest.raises(sizing.SizingError, match="garbled"):
        sizing.load_table(path)
    path.write_text("vgs,id\n0.7,1e-6\n")
    with pytest.raises(sizing.SizingError, match="lacks columns"):
        sizing.load_table(path)
