import shutil
from pathlib import Path

import pytest

from khobridge import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"
CONFIG = CASES / "demo.toml"


def run_copy(tmp_path, values=None):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    if values:
        shutil.copy(CASES / values, folder / "demo" / "spec" / "values.csv")
    return folder


def rows(folder):
    (run,) = datasheet.load_run(folder, [CONFIG])
    return {row.name: row for row in run.rows}


def test_worst_corner_source_and_status(tmp_path):
    found = rows(run_copy(tmp_path))
    assert found["gain"].worst == 48.25
    assert found["gain"].where == "slow_cold"
    assert found["gain"].source == "extracted core"
    assert found["gain"].status == "met"
    assert found["gain_stretch"].status == "met (stretch)"
    assert found["model_agreement"].status == "not measured"


def test_table_names_the_run(tmp_path):
    runs = datasheet.load_run(run_copy(tmp_path), [CONFIG])
    text = datasheet.results_markdown("T1", runs)
    assert "| gain | Open-loop gain | at least 40 dB | 52.5 | 48.25 dB | slow_cold | extracted core, T1 | met |" in text
    assert "- model_agreement: the model is not built yet" in text
    assert "| demo | amp_tail_open | caught by spec:gain: 12.5 dB (at least 40) at tt |" in text


@pytest.mark.parametrize("values, message", [
    ("values_garbled.csv", "'forty-eight' is not a number"),
    ("values_short.csv", "the first line must be"),
])
def test_garbled_values_fail(tmp_path, values, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        rows(run_copy(tmp_path, values))


def test_missing_figure_fails(tmp_path):
    folder = run_copy(tmp_path)
    report = folder / "demo" / "report.json"
    report.write_text(report.read_text().replace('"pending": "no figure: the model is not built yet"',
                                                 '"reason": "none"'))
    with pytest.raises(datasheet.DatasheetError, match="model_agreement has no figure"):
        rows(folder)


def test_missing_report_fails(tmp_path):
    folder = run_copy(tmp_path)
    (folder / "demo" / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="report.json: no such file"):
        rows(folder)


def test_markers(tmp_path):
    begin = datasheet.MARKER.format(tag="results", script="datasheet")
    end = datasheet.MARKER_END.format(tag="results")
    document = tmp_path / "doc.md"
    document.write_text(f"# Doc\n\n{begin}\nold\n{end}\n\nAfter.\n")
    assert datasheet.fill_blocks(document, {"results": "new"}) == f"# Doc\n\n{begin}\nnew\n{end}\n\nAfter.\n"
    document.write_text("# Doc without markers\n")
    with pytest.raises(datasheet.DatasheetError, match="needs exactly one line"):
        datasheet.fill_blocks(document, {"results": "new"})


def test_garbled_run_leaves_documents_alone(tmp_path):
    folder = run_copy(tmp_path, "values_garbled.csv")
    document = tmp_path / "doc.md"
    document.write_text("unchanged\n")
    code = datasheet.main([str(folder), "--run", "T1", "--config", str(CONFIG),
                           "--datasheet", str(document), "--readme", str(document)])
    assert code == 2
    assert document.read_text() == "unchanged\n"


def test_device_area():
    circuits = datasheet.read_subcircuits(CASES / "demo_cell.sp")
    # per unit: 5 um fingers over 2 x 1 um of gate and 3 x 0.9 um of diffusion, and 100 um2 of cap_cmim
    assert datasheet.device_area_um2("demo_cell", circuits) == pytest.approx(2 * (5 * 4.7 + 100) + 40)


def test_model_table_takes_each_corner(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "model_run", folder)
    text = datasheet.model_markdown("T1", folder)
    assert "Model bench, run T1" in text
    assert "| Model against .noise | 3 | 6 | 9 | dB |" in text
    assert "| Op-amp unity-gain frequency | 20 | 40 | 60 | MHz |" in text
    assert "| Park plate buffer offset | 29 | 58 | 87 | mV |" in text


def test_model_table_fails_on_a_missing_or_garbled_log(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "model_run", folder)
    log = folder / "khobridge" / "spec" / "model" / "fast_hot" / "command.log"
    log.write_text(log.read_text().replace("ktc_uv = 12", "ktc_uv = twelve"))
    with pytest.raises(datasheet.DatasheetError, match="is not a number"):
        datasheet.model_markdown("T1", folder)
    log.unlink()
    with pytest.raises(datasheet.DatasheetError, match="command.log"):
        datasheet.model_markdown("T1", folder)
