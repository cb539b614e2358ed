# ----------------------------------------------------------------------
# test_sizing.py            sizing model against ngspice and hand values
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from yanbal import lna, measure, sizing, spice

SPEC = sizing.specification()
GAIN_TOLERANCE_DB = 1.0
PHASE_TOLERANCE_DEG = 3.0
LABELS = ("fmin", "fop", "fmax")


@pytest.fixture(scope="module")
def static(tmp_path_factory) -> sizing.Point:
    return sizing.evaluate(lna.Core(), sizing.BIAS, SPEC, "tt", tmp_path_factory.mktemp("static"))


def frequency(label: str) -> float:
    return {"fmin": SPEC.fmin, "fop": SPEC.fop, "fmax": SPEC.fmax}[label]


def disagreement(model: sizing.Model, ngspice: dict[str, float], label: str) -> dict[str, float]:
    """Model less ngspice: gains in dB, phase balance in degrees."""
    found = sizing.balance(model, frequency(label))
    phase = spice_phase_imbalance(ngspice, label)
    return {"gain_p": found["gain_p_db"] - ngspice[f"gain_p_{label}_db"],
            "gain_n": found["gain_n_db"] - ngspice[f"gain_n_{label}_db"],
            "gain_diff": found["gain_diff_db"] - ngspice[f"gain_diff_{label}_db"],
            "phase": found["phase_imb_deg"] - phase}


def spice_phase_imbalance(ngspice: dict[str, float], label: str) -> float:
    return measure.phase_imbalance_deg(ngspice[f"phase_p_{label}_deg"],
                                       ngspice[f"phase_n_{label}_deg"])


# ----------------------------------------------------------------------
# Static case against ngspice
# ----------------------------------------------------------------------

@pytest.mark.parametrize("label", LABELS)
def test_model_agrees_with_the_core(static, label):
    found = disagreement(static.model, static.ngspice, label)
    assert abs(found["gain_p"]) < GAIN_TOLERANCE_DB
    assert abs(found["gain_n"]) < GAIN_TOLERANCE_DB
    assert abs(found["gain_diff"]) < GAIN_TOLERANCE_DB
    assert abs(found["phase"]) < PHASE_TOLERANCE_DEG


def test_model_with_gm_halved_misses(static):
    halved = sizing.Model(static.parts, SPEC, scale={"gm_cg": 0.5})
    found = disagreement(halved, static.ngspice, "fop")
    assert abs(found["gain_p"]) > GAIN_TOLERANCE_DB
    assert abs(found["gain_n"]) > GAIN_TOLERANCE_DB


def test_core_with_loads_swapped_misses(static, tmp_path):
    core = lna.Core()
    swapped = sizing.revise(core, load_cg_units=core.load_cs_units, load_cs_units=core.load_cg_units)
    ngspice = sizing.core_run(swapped, sizing.BIAS, SPEC, "tt", tmp_path)
    found = disagreement(static.model, ngspice, "fop")

    # the CS load of twice the resistance drives m_cs into its triode region
    assert abs(found["gain_p"]) > GAIN_TOLERANCE_DB
    assert abs(found["phase"]) > PHASE_TOLERANCE_DEG


def test_input_match_and_noise_agree_with_the_core(static):
    assert static.sympy["s11_worst_db"] == pytest.approx(static.ngspice["s11_worst_db"], abs=0.5)
    assert static.sympy["nf_db"] == pytest.approx(static.ngspice["nf_fop_db"], abs=0.3)


# ----------------------------------------------------------------------
# Figures against hand values
# ----------------------------------------------------------------------

def test_sink_share_by_hand(static):
    # the sink's current and the source's enter IN alike
    share = static.model.noise(SPEC.fop).shares["sink"]
    expected = static.parts.temp_k / sizing.SOURCE_K * SPEC.rsrc / static.parts.resistance["sink"]
    assert share == pytest.approx(expected, rel=1e-6)


def test_closed_forms_without_output_conductance():
    forms = sizing.closed_forms()
    gm, gmb, rsink, rcg, rcs = 0.016, 0.002, 400.0, 400.0, 150.0
    values = {"gm_cg": gm, "gmb_cg": gmb, "gds_cg": 0, "gds_cs": 0, "Rsink": rsink,
              "Rcg": rcg, "Rcs": rcs, "Rs": 50.0}

    def value(name: str) -> float:
        form = forms[name]
        return float(form.subs({symbol: values[symbol.name] for symbol in form.free_symbols}))

    assert value("rin") == pytest.approx(1 / (gm + gmb + 1 / rsink))
    assert value("gm_cs_balance") == pytest.approx((gm + gmb) * rcg / rcs)
    assert value("gm_cs_cancel") == pytest.approx(rcg / rcs * (1 / 50.0 + 1 / rsink))


def test_trim_unit_by_hand():
    # 10 fF behind 10 fF of shunt steps by 5 fF
    assert sizing.trim_unit_ff(5.0, 4.0, 6.0) == pytest.approx(10.0)


# ----------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.5, 2.0), (2.0, 0.5)])
def test_least_margin_in_either_order(first, second):
    table = {"ss_hot": {"nf": first}, "ff_cold": {"nf": second}}
    corner, margin = sizing.least_margin(table, "nf")
    assert margin == 0.5
    assert corner == ("ss_hot" if first < second else "ff_cold")


def test_least_margin_of_nothing_fails():
    with pytest.raises(sizing.SizingError):
        sizing.least_margin({}, "nf")


def test_margin_just_past_each_limit(static):
    point = static
    just_past = {"gain_diff_fop_db": SPEC.gain_diff_min_db - 0.01, "nf_fop_db": SPEC.nf_max_db + 0.01,
                 "s11_worst_db": SPEC.s11_max_db + 0.01, "idd_ma": SPEC.supply_max_ma + 0.01}
    failing = sizing.Point(point.corner, {**point.ngspice, **just_past}, point.parts, point.model,
                           point.sympy)
    found = sizing.margins(failing, SPEC, "ngspice")
    assert all(found[row] < 0 for row in sizing.ROWS)


def test_margins_of_an_unknown_source_fail(static):
    with pytest.raises(sizing.SizingError):
        sizing.margins(static, SPEC, "nosuchsource")


# ----------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------

def test_characterise_fails_on_a_missing_figure(static, monkeypatch, tmp_path):
    real = spice.parse

    def without_gm(text, expected=None):
        found = real(text, expected)
        found.pop("cg_gm", None)
        return found

    monkeypatch.setattr(spice, "parse", without_gm)
    with pytest.raises(sizing.SizingError, match="cg_gm"):
        sizing.characterise(lna.Core(), static.ngspice, SPEC, "tt", tmp_path)


def test_core_run_fails_on_a_garbled_operating_point(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda *args, **values: "idd_ma = 5.2\nin_v = garbled\n")
    with pytest.raises(spice.SpiceError, match="in_v"):
        sizing.core_run(lna.Core(), sizing.BIAS, SPEC, "tt", tmp_path)


@pytest.mark.parametrize("text", ["", "kind = 'analog'\n", "[[corner]]\nname = 'tt'\n"])
def test_specification_fails_on_a_garbled_file(tmp_path, text):
    path = tmp_path / "lna.limits.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError):
        sizing.specification(path)


def test_specification_fails_on_a_missing_file(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.specification(tmp_path / "nosuchfile.toml")


def test_primitive_figures_fail_without_a_run(tmp_path):
    with pytest.raises(sizing.SizingError, match="primitives"):
        sizing.primitive_figures(tmp_path / "report.json")


def test_core_refuses_a_replica_that_does_not_divide_m_cg():
    with pytest.raises(ValueError, match="cg_replica_fingers"):
        lna.Core(cg_replica_fingers=12)


# ----------------------------------------------------------------------
# Recorded choices
# ----------------------------------------------------------------------

def test_sizing_report_records_the_core_in_use():
    text = (Path(__file__).resolve().parent.parent / "doc" / "sizing.rst").read_text()
    assert text.startswith("..  ----")
    for name, value in lna.Core().settings().items():
        assert f"   * - {name}\n     - {value}\n" in text
    assert f"     - {sizing.BIAS.ibcg_a * 1e6:.2f} µA\n" in text


def test_kit_mim_constants_match_the_model():
    text = (Path(spice.pdk.kit().root) / "libs.tech" / "combined" / "continuous"
            / "parameters_cap_nom.spice").read_text()

    def parameter(name: str) -> float:
        found = re.search(rf"^\.param {name} = {{([0-9.]+(?:e[-+]?[0-9]+)?)", text, re.MULTILINE)
        assert found, f"the kit has no {name}"
        return float(found.group(1))

    assert parameter("sw_cap_mim_ca") == pytest.approx(sizing.MIM_FF_PER_UM2 * 1e-15)
    assert parameter("sw_cap_mim_dw") == pytest.approx(sizing.MIM_DELTA_UM * 1e-6)


def test_phase_slope_against_the_core(static, tmp_path):
    # five more compensation units on OUTN, in ngspice and in the model
    core = lna.Core()
    loaded = sizing.revise(core, compensation_units=core.compensation_units + 5)
    ngspice = sizing.core_run(loaded, sizing.BIAS, SPEC, "tt", tmp_path)
    moved = (measure.wrap_deg(ngspice["phase_p_fop_deg"] - ngspice["phase_n_fop_deg"] - 180)
             - measure.wrap_deg(static.ngspice["phase_p_fop_deg"] - static.ngspice["phase_n_fop_deg"]
                                - 180))
    unit_f = static.parts.capacitance["compensation"] / core.compensation_units
    predicted = sizing.phase_per_farad(static, SPEC) * 5 * unit_f
    assert moved == pytest.approx(predicted, rel=0.2)


# ----------------------------------------------------------------------
# Search steps
# ----------------------------------------------------------------------

@pytest.mark.parametrize("start", [3, 12])
def test_walk_finds_the_least_from_either_side(monkeypatch, tmp_path, start):
    # a figure least at 7 compensation units
    def fake(core, bias, spec, corner, folder, gate_resistance_ohm=0.0):
        return sizing.Point(corner, {}, None, None,
                            {"phase_imb_deg": abs(core.compensation_units - 7) + 0.5})

    monkeypatch.setattr(sizing, "evaluate", fake)
    core, point = sizing.walk(lna.Core(), "compensation_units", start, "phase_imb_deg",
                              sizing.BIAS, SPEC, tmp_path)
    assert core.compensation_units == 7
    assert point.sympy["phase_imb_deg"] == 0.5


def test_walk_without_a_least_fails(monkeypatch, tmp_path):
    def falling(core, bias, spec, corner, folder, gate_resistance_ohm=0.0):
        return sizing.Point(corner, {}, None, None, {"gain_imb_db": -core.load_cs_units})

    monkeypatch.setattr(sizing, "evaluate", falling)
    with pytest.raises(sizing.SizingError, match="load_cs_units"):
        sizing.walk(lna.Core(), "load_cs_units", 5, "gain_imb_db", sizing.BIAS, SPEC, tmp_path,
                    steps=4)
