# ----------------------------------------------------------------------
# test_datasheet.py         run folder reader and primitives datasheet
# ----------------------------------------------------------------------

import json
import shutil
import tomllib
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


SPECIFICATION = tomllib.loads((build.ROOT / "signoff" / "primitives.toml").read_text())["spec"]


def full_run() -> datasheet.Run:
    figures, values, units = {}, {}, {}
    for item in build.primitives().values():
        figures[f"{item.cell}.area_um2"] = 20.0
        figures[f"{item.cell}.wiring_fF"] = 3.0
    for row in SPECIFICATION:
        if "samples" in row:
            values[row["name"]] = {"tt, sigma of 40 samples": 0.125}
        else:
            values[row["name"]] = {"tt": 1.0, "ss_hot": 2.0, "ff_cold": 0.25}
        units[row["name"]] = "u"
    return datasheet.Run("primitives", "0.0", "PASS", figures, values, units, "0" * 12)


def test_primitives_sheet_lists_every_cell_corner_and_spread():
    text = datasheet.primitives(full_run())
    assert text.startswith("..  ----")
    for item in build.primitives().values():
        assert f"``{item.cell}``" in text
    corner_rows = [row for row in SPECIFICATION if "samples" not in row]
    spread_rows = [row for row in SPECIFICATION if "samples" in row]
    assert text.count("     - 0.25\n") == len(corner_rows)
    assert text.count("     - 0.125\n") == len(spread_rows) > 0
    assert "≤ 3316" in text and "≤ 5" in text


def test_primitives_sheet_fails_on_a_missing_corner():
    run = full_run()
    del run.values["switch_trim_ron"]["ss_hot"]
    with pytest.raises(datasheet.DatasheetError, match="ss_hot"):
        datasheet.primitives(run)


def test_primitives_sheet_fails_on_a_missing_spread():
    run = full_run()
    run.values["mirror_dac_monotonic"] = {"ss_hot, mean of 40 samples": 1.0}
    with pytest.raises(datasheet.DatasheetError, match="mirror_dac_monotonic"):
        datasheet.primitives(run)


def test_primitives_sheet_fails_on_a_missing_row():
    run = full_run()
    del run.values["mirror_turn_ratio"]
    with pytest.raises(datasheet.DatasheetError, match="mirror_turn_ratio"):
        datasheet.primitives(run)


# ----------------------------------------------------------------------
# Gate resistance hand values
# ----------------------------------------------------------------------

def test_gate_resistance_hand_values():
    gate = datasheet.gate_resistance("nfet_rf", 22.0)

    # 48.2 ohm/sq over 5/0.15 squares, 24 fingers
    assert gate["finger_ohm"] == pytest.approx(1606.7, rel=1e-3)
    assert gate["distributed_ohm"] == pytest.approx(5.579, rel=1e-3)
    assert gate["lumped_ohm"] == pytest.approx(3 * gate["distributed_ohm"])
    assert gate["extracted_ohm"] == 22.0
