# ----------------------------------------------------------------------
# test_datasheet.py         run folder reader and primitives datasheet
# ----------------------------------------------------------------------

import json
import shutil
import tomllib
from pathlib import Path

import pytest

from yanbal import build, datasheet, inventory, lna
from yanbal.primitives import mirror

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
    for item in inventory.primitives().values():
        figures[f"{item.cell}.area_um2"] = 20.0
        figures[f"{item.cell}.wiring_fF"] = 3.0
    for row in SPECIFICATION:
        if "samples" in row and "statistic" in row:
            values[row["name"]] = {"tt, sigma of 40 samples": 0.125}
        elif "samples" in row:
            values[row["name"]] = {f"tt sample {k}": 0.125 - k / 1000 for k in range(row["samples"])}
        else:
            values[row["name"]] = {"tt": 1.0, "ss_hot": 2.0, "ff_cold": 0.25}
        units[row["name"]] = "u"
    return datasheet.Run("primitives", "0.0", "PASS", figures, values, units, "0" * 12)


def test_primitives_sheet_lists_every_cell_corner_and_spread():
    text = datasheet.primitives(full_run())
    assert text.startswith("..  ----")
    for item in inventory.primitives().values():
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


@pytest.mark.parametrize("values, worst", [
    ([0.5, 4.0, 0.25], 4.0),
    ([4.0, 0.5, 0.25], 4.0),
    ([0.25, 0.5, 4.0], 4.0),
])
def test_worst_sample_of_a_max_row_in_any_order(values, worst):
    row = {"name": "r", "samples": 3, "max": 5}
    found = {f"tt sample {k + 1}": value for k, value in enumerate(values)}
    assert datasheet.worst_sample(row, found) == worst
    assert datasheet.worst_sample({"name": "r", "samples": 3, "min": 0}, found) == 0.25


@pytest.mark.parametrize("row, found, message", [
    ({"name": "r", "samples": 3, "max": 5}, {"tt sample 1": 1.0, "tt sample 2": 2.0}, "2 of its 3"),
    ({"name": "r", "samples": 1, "max": 5}, {"ss_hot sample 1": 1.0}, "0 of its 1"),
    ({"name": "r", "samples": 1}, {"tt sample 1": 1.0}, "no limit"),
    ({"name": "r", "samples": 1, "min": 0, "max": 5}, {"tt sample 1": 1.0}, "two limits"),
])
def test_worst_sample_fails_on_a_short_or_unbounded_row(row, found, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.worst_sample(row, found)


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


# ----------------------------------------------------------------------
# Trim bank plate choice
# ----------------------------------------------------------------------

def test_plate_choice_by_hand():
    tt = {"mim_trim_unit": 10.0, "switch_trim_coff": 5.0, "mim_trim_bottom": 5.0, "mim_trim_top": 20.0}
    choices = datasheet.plate_choice(tt)

    # bottom on the switch: 10 fF in series with 10 fF
    assert choices["bottom"] == {"shunt_ff": 10.0, "residue_ff": 5.0, "step_ff": 5.0, "load_ff": 20.0}

    # top on the switch: 10 fF in series with 25 fF
    assert choices["top"]["residue_ff"] == pytest.approx(250 / 35)
    assert choices["top"]["load_ff"] == 5.0


# ----------------------------------------------------------------------
# DAC codes, span margins and carry fold
# ----------------------------------------------------------------------

SPAN_LIMITS = {row["name"]: {side: row[side] for side in ("min", "max") if side in row}
               for row in SPECIFICATION}


def hand_dac(fixed: int, least: int) -> mirror.Mirror:
    bits = tuple((f"BIT{bit}", least << bit) for bit in range(4))
    return mirror.Mirror(polarity="p", finger_width_um=4.0, length_um=1.0, unit_fingers=2,
                         reference_units=8, groups=(("FIXED", fixed), *bits))


@pytest.mark.parametrize("dac", [inventory.DAC, inventory.DAC_WIDE], ids=["fitted", "wide"])
def test_dac_codes_of_the_signed_off_dacs(dac):
    units = dict(dac.groups)
    unit_ua = datasheet.REFERENCE_UA / dac.reference_units
    codes = datasheet.dac_sizing(dac, 0.02)
    nominal_units = units["FIXED"] + units["BIT3"]
    highest_units = units["FIXED"] + sum(units[f"BIT{bit}"] for bit in range(4))
    assert codes["least_units"] == units["BIT0"]
    assert codes["lsb_ua"] == pytest.approx(units["BIT0"] * unit_ua)
    assert codes["lowest"] == {"code": "0000b", "units": units["FIXED"],
                               "current_ua": pytest.approx(units["FIXED"] * unit_ua)}
    assert codes["nominal"]["code"] == "1000b" and codes["nominal"]["units"] == nominal_units
    assert codes["highest"]["code"] == "1111b" and codes["highest"]["units"] == highest_units
    assert codes["span_low"] == pytest.approx(units["FIXED"] / nominal_units)
    assert codes["span_high"] == pytest.approx(highest_units / nominal_units)
    assert codes["cg_units"] == units["CG"]


def test_fitted_dac_by_unit_count():
    codes = datasheet.dac_sizing(inventory.DAC, 0.02)
    assert [codes[name]["units"] for name in ("lowest", "nominal", "highest")] == [16, 32, 46]
    assert codes["nominal"]["current_ua"] == pytest.approx(200.0)
    assert codes["lsb_ua"] == pytest.approx(12.5)
    assert (codes["top_units"], codes["lower_units"]) == (16, 14)


def test_wide_dac_span_from_its_rows():
    codes = datasheet.dac_sizing(inventory.DAC_WIDE, 0.02)
    span = datasheet.span_margins(codes, SPAN_LIMITS, "mirror_dac_wide")

    # limits from the configuration, reached by unit count
    assert span["low_row"] == "mirror_dac_wide_span_low"
    assert span["low_limit"] == SPAN_LIMITS["mirror_dac_wide_span_low"]["max"] == 0.363
    assert span["high_limit"] == SPAN_LIMITS["mirror_dac_wide_span_high"]["min"] == 1.637
    assert codes["span_low"] < span["low_limit"] and span["low_margin_lsb"] > 0
    assert codes["span_high"] > span["high_limit"] and span["high_margin_lsb"] > 0


def test_fitted_dac_has_no_span_rows():
    codes = datasheet.dac_sizing(inventory.DAC, 0.02)
    with pytest.raises(datasheet.DatasheetError, match="mirror_dac_span_low"):
        datasheet.span_margins(codes, SPAN_LIMITS, "mirror_dac")


def test_dac_codes_by_hand():
    # fixed 9, bits of 4 to 32 units, 6.25 uA a unit
    codes = datasheet.dac_sizing(hand_dac(9, 4), 0.02)
    assert [codes[name]["units"] for name in ("lowest", "nominal", "highest")] == [9, 41, 69]
    assert codes["nominal"]["current_ua"] == pytest.approx(256.25)
    assert codes["highest"]["current_ua"] == pytest.approx(431.25)
    assert codes["lsb_ua"] == pytest.approx(25)
    assert (codes["carry_from"], codes["top_units"], codes["lower_units"]) == ("0111b", 32, 28)

    # 0.371 of 41 units is 15.211 units, 6.211 above code 0000b
    limits = {"hand_span_low": {"max": 0.371}, "hand_span_high": {"min": 1.635}}
    span = datasheet.span_margins(codes, limits, "hand")
    assert span["low_margin_lsb"] == pytest.approx(6.211 / 4)
    assert span["high_margin_lsb"] == pytest.approx((69 - 67.035) / 4)


@pytest.mark.parametrize("least", [1, 2, 4])
def test_dac_fold_of_any_least_bit(least):
    spread = 0.02
    codes = datasheet.dac_sizing(hand_dac(9, least), spread)

    # one unit has sqrt(L) of the BIT0 spread, 15 L units meet at the carry
    unit_spread = spread * least ** 0.5
    assert codes["unit_spread"] == pytest.approx(unit_spread)
    assert codes["carry_spread_units"] == pytest.approx(unit_spread * (15 * least) ** 0.5)
    assert codes["fold_sigmas"] == pytest.approx(least / (unit_spread * (15 * least) ** 0.5))


def test_dac_fold_of_single_unit_bits_is_the_old_estimate():
    spread = 0.025
    codes = datasheet.dac_sizing(hand_dac(16, 1), spread)
    assert codes["span_low"] == pytest.approx(16 / 24)
    assert codes["span_high"] == pytest.approx(31 / 24)
    assert (codes["top_units"], codes["lower_units"]) == (8, 7)
    assert codes["fold_sigmas"] == pytest.approx(1 / (spread * 15 ** 0.5))


@pytest.mark.parametrize("name, side", [("mirror_dac_wide_span_low", "max"),
                                        ("mirror_dac_wide_span_high", "min")])
def test_span_margins_fail_without_a_span_limit(name, side):
    limits = {key: dict(value) for key, value in SPAN_LIMITS.items()}
    del limits[name][side]
    codes = datasheet.dac_sizing(inventory.DAC_WIDE, 0.02)
    with pytest.raises(datasheet.DatasheetError, match=name):
        datasheet.span_margins(codes, limits, "mirror_dac_wide")


def test_dac_sizing_fails_without_bit_groups():
    with pytest.raises(datasheet.DatasheetError, match="bit groups"):
        datasheet.dac_sizing(inventory.MIRRORS["mirror_turn"], 0.02)


def test_dac_benches_are_the_block_dac_then_the_wide_dac():
    assert list(datasheet.DAC_BENCHES) == ["mirror_dac", "mirror_dac_wide"]
    for bench, dac in datasheet.DAC_BENCHES.items():
        assert inventory.MIRRORS[bench].inner is dac
    assert lna.Lna().dac == datasheet.DAC_BENCHES["mirror_dac"]


# ----------------------------------------------------------------------
# DAC measured figures
# ----------------------------------------------------------------------

def dac_entries(nominal, step, ratio, monotonic=0.95, samples=40) -> dict[str, dict]:
    return {"b_nominal": {"figures": nominal}, "b_step": {"figures": step},
            "b_ratio": {"figures": ratio},
            "b_monotonic": {"figures": [monotonic], "samples": samples}}


@pytest.mark.parametrize("nominal, step, ratio", [
    ([0.1, -0.5, 0.3], [0.99, 0.97, 1.01], [0.4, 0.9, 0.2]),
    ([0.3, 0.1, -0.5], [1.01, 0.99, 0.97], [0.9, 0.2, 0.4]),
    ([-0.5, 0.3, 0.1], [0.97, 1.01, 0.99], [0.2, 0.4, 0.9]),
])
def test_dac_measured_takes_the_worst_corner_in_any_order(nominal, step, ratio):
    measured = datasheet.dac_measured(dac_entries(nominal, step, ratio), "b")
    assert measured["nominal_error_pct"] == -0.5
    assert measured["step_least_lsb"] == 0.97
    assert measured["ratio_error_pct"] == 0.9
    assert (measured["monotonic_samples"], measured["samples"]) == (38, 40)


def test_dac_measured_keeps_the_sign_of_a_positive_worst():
    measured = datasheet.dac_measured(dac_entries([-0.2, 0.4, 0.1], [1], [1]), "b")
    assert measured["nominal_error_pct"] == 0.4


@pytest.mark.parametrize("entries, message", [
    ({key: value for key, value in dac_entries([0], [1], [1]).items() if key != "b_step"}, "b_step"),
    (dac_entries([0], [1], [1], samples=None), "count of samples"),
    (dac_entries([0], [1], [1], samples=0), "count of samples"),
    (dac_entries([0], [1], [1], monotonic=1.5), "yield"),
    (dac_entries([0], [1], [1], monotonic=-0.1), "yield"),
])
def test_dac_measured_fails_on_a_missing_or_garbled_row(entries, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.dac_measured(entries, "b")


# ----------------------------------------------------------------------
# End codes of the LNA's calibration
# ----------------------------------------------------------------------

def test_chosen_codes_of_the_lna_rows():
    chosen = datasheet.chosen_codes(inventory.DAC)
    assert (chosen["row"], chosen["bench"]) == ("chosen_dac", "cal")
    assert (chosen["lowest"], chosen["highest"]) == ("0001b", "1110b")
    assert chosen["corners"] == ["ss_hot", "ff_cold"]


CHOSEN_ROW = '[[spec]]\nname = "chosen_dac"\nfigure = "cal.dac_code"\n'


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "other"\nfigure = "cal.dac_code"\nmin = 1\nmax = 14\n', "no row"),
    (CHOSEN_ROW + "min = 1\n", "max None"),
    (CHOSEN_ROW + "min = 1\nmax = 16\n", "max 16"),
    (CHOSEN_ROW + "min = 1.0\nmax = 14\n", "min 1.0"),
    (CHOSEN_ROW + "min = true\nmax = 14\n", "min True"),
    (CHOSEN_ROW + "min = 14\nmax = 1\n", "min above max"),
    ('[[spec]]\nname = "chosen_dac"\nmin = 1\nmax = 14\n', "no bench figure"),
    (CHOSEN_ROW.replace("cal.dac_code", "dac_code") + "min = 1\nmax = 14\n", "no bench figure"),
    ("[[spec]\nname = ", "cannot read"),
    ('[[spec]]\nfigure = "cal.dac_code"\n', "cannot read"),
])
def test_chosen_codes_fail_on_a_missing_or_garbled_row(tmp_path, text, message):
    config = tmp_path / "lna.toml"
    config.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.chosen_codes(inventory.DAC, config)


def test_chosen_codes_fail_on_a_missing_config(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.chosen_codes(inventory.DAC, tmp_path / "lna.toml")


# ----------------------------------------------------------------------
# DAC sections of the sheet
# ----------------------------------------------------------------------

def test_primitives_sheet_takes_both_dacs_from_build_and_the_limits_from_the_rows():
    text = datasheet.primitives(full_run())
    words = " ".join(text.split())
    for dac in (inventory.DAC, inventory.DAC_WIDE):
        units = dict(dac.groups)
        unit_ua = datasheet.REFERENCE_UA / dac.reference_units
        highest = units["FIXED"] + sum(units[f"BIT{bit}"] for bit in range(4))
        for count in (units["FIXED"], units["FIXED"] + units["BIT3"], highest):
            assert f"     - {count}, {count * unit_ua:g}\n" in text
        assert f"a fixed group of {units['FIXED']} units" in words
        assert f"one LSB is {units['BIT0']} units, {units['BIT0'] * unit_ua:g} µA" in words
    assert f"``{inventory.MIRRORS['mirror_dac'].cell}``" in words
    assert f"``{inventory.MIRRORS['mirror_dac_wide'].cell}``" in words

    # span rows of the wide DAC alone
    assert f"at or below {SPAN_LIMITS['mirror_dac_wide_span_low']['max']:g} of code 1000b" in words
    assert f"must reach {SPAN_LIMITS['mirror_dac_wide_span_high']['min']:g} of it" in words
    assert "``mirror_dac_wide_span_low`` and ``mirror_dac_wide_span_high``" in words
    assert "``mirror_dac_span_" not in text

    # fitted DAC from its own rows, span from the LNA's calibration
    assert "``mirror_dac_nominal`` holds this current within ±3 % of its unit count" in words
    assert "requires a yield of at least 0.95" in words
    assert "at ss_hot and ff_cold between 0001b and 1110b" in words


def test_primitives_sheet_gives_the_worst_dac_corner():
    run = full_run()
    run.values["mirror_dac_nominal"] = {"tt": 0.1, "ss_hot": 0.3, "ff_cold": -2.5}
    run.values["mirror_dac_step"] = {"tt": 0.9, "ss_hot": 0.75, "ff_cold": 0.8}
    run.values["mirror_dac_monotonic"] = {"tt, mean of 40 samples": 0.975}
    words = " ".join(datasheet.primitives(run).split())
    assert "its worst corner reads -2.500 %" in words
    assert "The least step over the corners is 0.750 LSB" in words
    assert "rise in turn in 39 of the 40 mismatch samples" in words


def test_primitives_sheet_fails_without_the_lna_end_code_row(tmp_path):
    config = tmp_path / "lna.toml"
    config.write_text('[[spec]]\nname = "other"\n')
    with pytest.raises(datasheet.DatasheetError, match="chosen_dac"):
        datasheet.primitives(full_run(), lna_config=config)
