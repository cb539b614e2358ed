# ----------------------------------------------------------------------
# test_datasheet.py         run folder reader and primitives datasheet
# ----------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from yanbal import build, datasheet

CASE = Path(__file__).parent / "cases" / "datasheet" / "run"


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def test_load_reads_figures_and_values(run_folder):
    run = datasheet.load(run_folder)
    assert run.config == "primitives" and run.verdict == "PASS"
    assert run.figures["nfet_a.wiring_fF"] == 2.5
    assert run.values["nfet_unit_id"] == {"tt": 3.5, "ss_hot": 4.5, "ff_cold": 2.5}
    assert run.units["nfet_unit_id"] == "uA"
    assert len(run.fingerprint) == 12


@pytest.mark.parametrize("name", ["report.json", "spec/values.csv"])
def test_load_fails_on_a_missing_file(run_folder, name):
    (run_folder / name).unlink()
    with pytest.raises(datasheet.DatasheetError, match="lacks"):
        datasheet.load(run_folder)


def test_load_fails_on_a_garbled_report(run_folder):
    (run_folder / "report.json").write_text('{"name": "primitives", "figures": ')
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.load(run_folder)


def test_load_fails_on_a_report_without_figures(run_folder):
    report = json.loads((run_folder / "report.json").read_text())
    del report["figures"]
    (run_folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.load(run_folder)


@pytest.mark.parametrize("text", [
    "row,where,value,unit\nnfet_unit_id,tt,3.5x,uA\n",
    "row,where,value,unit\nnfet_unit_id,tt,nan,uA\n",
    "row,where,value,unit\nnfet_unit_id,,3.5,uA\n",
    "row,where,unit\nnfet_unit_id,tt,uA\n",
    ""])
def test_load_fails_on_garbled_values(run_folder, text):
    (run_folder / "spec" / "values.csv").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load(run_folder)


def test_primitives_sheet_fails_on_a_missing_figure(run_folder):
    with pytest.raises(datasheet.DatasheetError, match="no figure"):
        datasheet.primitives(datasheet.load(run_folder))


def full_run() -> datasheet.Run:
    figures, values, units = {}, {}, {}
    for item in build.primitives().values():
        figures[f"{item.cell}.area_um2"] = 20.0
        figures[f"{item.cell}.wiring_fF"] = 3.0
    for names in datasheet.BENCH_ROWS.values():
        for name in names:
            values[name] = {"tt": 1.0, "ss_hot": 2.0, "ff_cold": 0.25}
            units[name] = "u"
    return datasheet.Run("primitives", "0.0", "PASS", figures, values, units, "0" * 12)


def test_primitives_sheet_lists_every_cell_and_corner():
    text = datasheet.primitives(full_run())
    assert text.startswith("..  ----")
    for item in build.primitives().values():
        assert f"``{item.cell}``" in text
    assert text.count("     - 0.25\n") == sum(map(len, datasheet.BENCH_ROWS.values()))
    assert "≤ 3316" in text


def test_primitives_sheet_fails_on_a_missing_corner():
    run = full_run()
    del run.values["switch_trim_ron"]["ss_hot"]
    with pytest.raises(datasheet.DatasheetError, match="ss_hot"):
        datasheet.primitives(run)
