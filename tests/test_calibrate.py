# ----------------------------------------------------------------------
# test_calibrate.py         LNA bench commands and their inputs
# ----------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from yanbal import build, calibrate, lna, measure, spice

FIXTURES = Path(__file__).parent / "fixtures" / "calibrate"
NETLIST = build.ROOT / "netlists" / "lna.spice"


@pytest.fixture
def environment(tmp_path) -> dict[str, str]:
    chosen = calibrate.standalone("tt", NETLIST.read_text(), tmp_path)
    found = {"SIGNOFF_CORNER": chosen.corner, "SIGNOFF_DIR": str(chosen.folder),
             "SIGNOFF_HEADER": str(chosen.header), "SIGNOFF_NETLIST": str(chosen.netlist)}
    found.update({f"SIGNOFF_{name.upper()}": repr(value) for name, value in chosen.params.items()})
    return found


# ----------------------------------------------------------------------
# Setting from signoff
# ----------------------------------------------------------------------

def test_setting_reads_the_corner_parameters(environment):
    found = calibrate.setting(environment)
    assert found.param("fop") == 2.4e9 and found.param("rsrc") == 50.0
    assert found.param("cload") == pytest.approx(100e-15)


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_FOP", "SIGNOFF_CLOAD"])
def test_setting_fails_on_a_missing_variable(environment, name):
    del environment[name]
    with pytest.raises(calibrate.BenchError, match=name):
        calibrate.setting(environment)


@pytest.mark.parametrize("name, value", [("SIGNOFF_RSRC", "fifty"), ("SIGNOFF_RSRC", "-50"),
                                         ("SIGNOFF_CLOAD", "nan"), ("SIGNOFF_FOP", "0")])
def test_setting_fails_on_a_garbled_parameter(environment, name, value):
    environment[name] = value
    with pytest.raises(calibrate.BenchError, match=name):
        calibrate.setting(environment)


def test_setting_fails_on_a_band_upside_down(environment):
    environment["SIGNOFF_FMIN"], environment["SIGNOFF_FMAX"] = "2.5e9", "0.5e9"
    with pytest.raises(calibrate.BenchError, match="fmin"):
        calibrate.setting(environment)


def test_setting_fails_with_fop_just_past_the_band(environment):
    environment["SIGNOFF_FOP"] = "2.5000001e9"
    with pytest.raises(calibrate.BenchError, match="fop"):
        calibrate.setting(environment)
    environment["SIGNOFF_FOP"] = "2.5e9"
    assert calibrate.setting(environment).param("fop") == 2.5e9


def test_setting_fails_on_a_missing_netlist(environment, tmp_path):
    environment["SIGNOFF_NETLIST"] = str(tmp_path / "nosuchfile.spice")
    with pytest.raises(calibrate.BenchError, match="netlist"):
        calibrate.setting(environment)


# ----------------------------------------------------------------------
# Grid and decks
# ----------------------------------------------------------------------

def test_band_points_by_hand():
    assert calibrate.band_points(0.5e9, 2.5e9) == 21
    assert calibrate.band_points(0.5e9, 0.6e9) == 2


@pytest.mark.parametrize("fmax", [2.55e9, 0.5e9, 0.4e9])
def test_band_points_refuse_a_band_off_the_grid(fmax):
    with pytest.raises(calibrate.BenchError):
        calibrate.band_points(0.5e9, fmax)


def test_deck_sets_the_default_codes(environment):
    text = calibrate.deck("ac", calibrate.setting(environment))
    assert "Vdac3   dac3   0      dc {vdd}" in text
    assert "Vdac0   dac0   0      dc 0" in text
    assert "Vptrim2 ptrim2 0      dc {vdd}" in text
    assert "Vptrim0 ptrim0 0      dc 0" in text


def test_deck_takes_the_frequencies_from_the_corner(environment):
    environment["SIGNOFF_FOP"] = "1.5e9"
    text = calibrate.deck("noise", calibrate.setting(environment))
    assert "ac lin 1 1500000000.0 1500000000.0" in text
    assert "2.4e9" not in text and "2400000000" not in text


@pytest.mark.parametrize("codes", [(16, 4), (-1, 4), (8, 8)])
def test_deck_refuses_a_code_past_its_bits(environment, codes):
    with pytest.raises(calibrate.BenchError):
        calibrate.deck("ac", calibrate.setting(environment), *codes)


def test_deck_refuses_an_unknown_bench(environment):
    with pytest.raises(calibrate.BenchError, match="iip3"):
        calibrate.deck("iip3", calibrate.setting(environment))


def test_lines_print_every_value_of_a_list():
    assert calibrate.lines({"s11_db": [-12.0, -11.5], "nf_db": 4.25}) == [
        "s11_db = -12", "s11_db = -11.5", "nf_db = 4.25"]


def test_gated_fingers_of_schematic_and_extracted_views():
    text = NETLIST.read_text()
    found = calibrate.gated(text, lna.Lna().parts()["cs_replica"].cell)
    assert found == [f"xm{index}" for index in range(1, 7)]
    extracted = (FIXTURES / "replica_extracted.spice").read_text()
    assert calibrate.gated(extracted, "yanbal_nfet_w1p5_l0p15_f6_d1") == [
        "x0", "x1", "x3", "x5", "x6", "x7"]
    with pytest.raises(calibrate.BenchError):
        calibrate.gated(text, "nosuchcell")


# ----------------------------------------------------------------------
# Benches on the schematic
# ----------------------------------------------------------------------

@pytest.mark.parametrize("bench", calibrate.BENCHES)
def test_bench_prints_finite_figures(environment, bench):
    found = calibrate.simulate(bench, calibrate.setting(environment))
    values = [value for entry in found.values()
              for value in (entry if isinstance(entry, list) else [entry])]
    assert values and all(math.isfinite(value) for value in values)


def test_s11_judges_every_point_of_the_band(environment):
    found = calibrate.simulate("s11", calibrate.setting(environment))
    assert len(found["s11_db"]) == 21
    assert found["s11_worst_db"] == max(found["s11_db"])


def test_bench_gain_against_its_own_table(environment):
    chosen = calibrate.setting(environment)
    found = calibrate.simulate("ac", chosen)
    table = measure.read_table(chosen.folder / "ac" / "ac.txt", ["v(outp)", "v(outn)"])
    outp, outn = table["v(outp)"][0], table["v(outn)"][0]
    assert found["gain_diff_db"] == pytest.approx(20 * math.log10(abs(outp - outn) / 0.5))


def test_bench_fails_on_a_truncated_table(environment, monkeypatch):
    real = spice.run

    def truncated(deck, folder, name="deck", timeout_s=600):
        output = real(deck, folder, name, timeout_s)
        path = Path(folder) / f"{name}.txt"
        path.write_text("\n".join(path.read_text().splitlines()[:5]) + "\n")
        return output

    monkeypatch.setattr(spice, "run", truncated)
    with pytest.raises(measure.MeasureError, match="s11.txt"):
        calibrate.simulate("s11", calibrate.setting(environment))


def test_bench_fails_on_a_garbled_supply(environment, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **values: "supply_ma = garbled\n")
    with pytest.raises(spice.SpiceError, match="supply_ma"):
        calibrate.simulate("ac", calibrate.setting(environment))


def test_bench_fails_when_ngspice_prints_nothing(environment, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **values: "")
    with pytest.raises(spice.SpiceError, match="supply_ma"):
        calibrate.simulate("noise", calibrate.setting(environment))


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_refuses_an_unknown_bench(capsys):
    assert calibrate.main(["nokit"]) == 2
    assert calibrate.main([]) == 2


def test_command_fails_without_signoff_variables(monkeypatch, capsys):
    for name in list(calibrate.os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    assert calibrate.main(["ac"]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_command_prints_name_value_lines(environment, monkeypatch, capsys):
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert calibrate.main(["noise"]) == 0
    printed = capsys.readouterr().out.split()
    assert printed[:2] == ["nf_db", "="] and math.isfinite(float(printed[2]))
