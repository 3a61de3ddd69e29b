import io
import re
import subprocess
import sys
import tomllib
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import gdstk
import numpy
import pytest

from layout import rules
from layout.rules import LAYERS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rules"


def load_cases():
    cases = []
    for path in sorted(CASES.glob("*.toml")):
        for case in tomllib.loads(path.read_text())["case"]:
            cases.append(pytest.param(case, id=case["name"]))
    return cases


def write_gds(path, name, shapes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for shape in shapes:
        cell.add(shape)
    library.write_gds(str(path))
    return path


def boxes(entries):
    shapes = []
    for layer, x0, y0, x1, y1 in entries:
        number, datatype = LAYERS[layer]
        shapes.append(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return shapes


def run(*arguments):
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        status = rules.main([str(argument) for argument in arguments])
    return subprocess.CompletedProcess(arguments, status, output.getvalue(), errors.getvalue())


# CASES
@pytest.mark.parametrize("case", load_cases())
def test_case(case, tmp_path):
    path = write_gds(tmp_path / f"{case['name']}.gds", case["name"], boxes(case["shapes"]))
    rules = sorted(case["expect"])
    result = run(path, *[f"--rule={rule}" for rule in rules])
    assert result.returncode in (0, 1), result.stderr
    for rule in rules:
        match = re.search(rf"^{case['name']} {rule} violations = (\d+)$", result.stdout, re.MULTILINE)
        assert match, result.stdout
        assert int(match.group(1)) == case["expect"][rule], result.stdout
    expect_failure = any(case["expect"].values())
    assert result.returncode == (1 if expect_failure else 0)
    if "distance" in case:
        assert f": {case['distance']:.3f} um > 20 um" in result.stdout, result.stdout


def test_both_rules_by_default(tmp_path):
    shapes = boxes([["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2], ["Metal1", 0, 0, 1, 1]])
    result = run(write_gds(tmp_path / "both.gds", "both", shapes))
    assert result.returncode == 0, result.stderr
    assert "both lu_b violations = 0" in result.stdout
    assert "both wide_space violations = 0" in result.stdout


# BAD INPUT
def test_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "layout.rules", str(tmp_path / "absent.gds")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(numpy.random.default_rng(7).integers(0, 256, 4096, dtype=numpy.uint8).tobytes())
    result = run(path)
    assert result.returncode == 2
    assert "not a GDS file" in result.stderr


def test_truncated_file(tmp_path):
    path = write_gds(tmp_path / "whole.gds", "whole", boxes([["Metal1", 0, 0, 1, 1]] * 50))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:300])
    result = run(cut)
    assert result.returncode == 2
    assert "cannot read the GDS" in result.stderr


def test_no_such_cell(tmp_path):
    path = write_gds(tmp_path / "one.gds", "one", boxes([["Metal1", 0, 0, 1, 1]]))
    result = run(path, "--cell", "nosuchcell")
    assert result.returncode == 2
    assert "no cell nosuchcell" in result.stderr


def test_two_top_cells(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell("first").add(*boxes([["Metal1", 0, 0, 1, 1]]))
    library.new_cell("second").add(*boxes([["Metal1", 0, 0, 1, 1]]))
    library.write_gds(str(tmp_path / "two.gds"))
    result = run(tmp_path / "two.gds")
    assert result.returncode == 2
    assert "--cell" in result.stderr
    assert run(tmp_path / "two.gds", "--cell", "second", "--rule", "wide_space").returncode == 0


def test_no_activ(tmp_path):
    path = write_gds(tmp_path / "metal.gds", "metal", boxes([["Metal1", 0, 0, 1, 1]]))
    result = run(path, "--rule", "lu_b")
    assert result.returncode == 2
    assert "Activ" in result.stderr


def test_no_metal(tmp_path):
    path = write_gds(tmp_path / "activ.gds", "activ", boxes([["Activ", 0, 0, 1, 1]]))
    result = run(path, "--rule", "wide_space")
    assert result.returncode == 2
    assert "no shapes on Metal1" in result.stderr


def test_non_manhattan(tmp_path):
    number, datatype = LAYERS["Metal2"]
    slanted = gdstk.Polygon([(0, 0), (5, 0), (6, 5), (1, 5)], layer=number, datatype=datatype)
    path = write_gds(tmp_path / "slanted.gds", "slanted", [slanted])
    result = run(path, "--rule", "wide_space")
    assert result.returncode == 2
    assert "non-Manhattan" in result.stderr and "Metal2" in result.stderr


def test_flattens_references(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    line = library.new_cell("line")
    line.add(*boxes([["Metal1", 0, 0, 0.5, 5]]))
    top = library.new_cell("top")
    top.add(gdstk.Reference(line), gdstk.Reference(line, (0.715, 0)))
    library.write_gds(str(tmp_path / "top.gds"))
    result = run(tmp_path / "top.gds", "--rule", "wide_space")
    assert result.returncode == 1
    assert "top wide_space violations = 1" in result.stdout
