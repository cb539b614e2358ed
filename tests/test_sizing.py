# ----------------------------------------------------------------------
# test_sizing.py            sizing model against ngspice and hand values
# ----------------------------------------------------------------------

import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from yanbal import build, inventory, lna, measure, sizing, spice

SPEC = sizing.specification()
FOLDER = build.ROOT / "build" / "test_sizing"
GAIN_TOLERANCE_DB = 1.0
PHASE_TOLERANCE_DEG = 3.0
IBCS_A = 150e-6
LABELS = ("fmin", "fop", "fmax")


@pytest.fixture(scope="module")
def parts() -> dict[str, str]:
    return sizing.views(lna.Core(), FOLDER)


@pytest.fixture(scope="module")
def static(parts) -> tuple[dict[str, float], sizing.Model]:
    core = lna.Core()
    found = sizing.core_run(core, sizing.Bias(core.ibcg_a, IBCS_A), SPEC, "tt", FOLDER / "static",
                            parts)
    values = sizing.characterise(core, found, SPEC, "tt", FOLDER / "static", parts)
    return found, sizing.Model(values, SPEC, compensation_on=core.compensation_on)


def frequency(label: str) -> float:
    return {"fmin": SPEC.fmin, "fop": SPEC.fop, "fmax": SPEC.fmax}[label]


def disagreement(model: sizing.Model, ngspice: dict[str, float], label: str) -> dict[str, float]:
    """Model less ngspice: gains in dB, phase balance in degrees."""
    found = sizing.balance_figures(model, frequency(label))
    phase = measure.phase_imbalance_deg(ngspice[f"phase_p_{label}_deg"],
                                        ngspice[f"phase_n_{label}_deg"])
    return {"gain_p": found["gain_p_db"] - ngspice[f"gain_p_{label}_db"],
            "gain_n": found["gain_n_db"] - ngspice[f"gain_n_{label}_db"],
            "gain_diff": found["gain_diff_db"] - ngspice[f"gain_diff_{label}_db"],
            "phase": found["phase_imb_deg"] - phase}


# ----------------------------------------------------------------------
# Model against ngspice on the extracted parts
# ----------------------------------------------------------------------

@pytest.mark.parametrize("label", LABELS)
def test_model_agrees_with_the_core(static, label):
    ngspice, model = static
    found = disagreement(model, ngspice, label)
    assert abs(found["gain_p"]) < GAIN_TOLERANCE_DB
    assert abs(found["gain_n"]) < GAIN_TOLERANCE_DB
    assert abs(found["gain_diff"]) < GAIN_TOLERANCE_DB
    assert abs(found["phase"]) < PHASE_TOLERANCE_DEG


def test_model_with_gm_halved_misses(static):
    ngspice, model = static
    halved = sizing.Model(model.parts, SPEC, scale={"gm_cg": 0.5},
                          compensation_on=model.compensation_on)
    found = disagreement(halved, ngspice, "fop")
    assert abs(found["gain_p"]) > GAIN_TOLERANCE_DB


def test_model_with_a_plate_lost_misses(static):
    # the coupling array's bottom plate, left out
    ngspice, model = static
    bare = sizing.Model(model.parts, SPEC, scale={"Cb_coupling": 0.0},
                        compensation_on=model.compensation_on)
    assert abs(sizing.figures(bare)["s11_worst_db"] - ngspice["s11_worst_db"]) > 0.3


def test_core_with_loads_swapped_misses(static, parts, tmp_path):
    ngspice, model = static
    core = lna.Core()
    swapped = replace(core, load_cg_units=core.load_cs_units, load_cs_units=core.load_cg_units)
    found = sizing.core_run(swapped, sizing.Bias(core.ibcg_a, IBCS_A), SPEC, "tt", FOLDER / "swapped",
                            sizing.views(swapped, FOLDER))
    assert abs(disagreement(model, found, "fop")["gain_p"]) > GAIN_TOLERANCE_DB


def test_input_match_and_noise_agree_with_the_core(static):
    ngspice, model = static
    found = sizing.figures(model)
    assert found["s11_worst_db"] == pytest.approx(ngspice["s11_worst_db"], abs=0.5)
    assert found["nf_db"] == pytest.approx(ngspice["nf_fop_db"], abs=0.3)


@pytest.mark.parametrize("flipped", [
    pytest.param(False, id="top_on_in", marks=pytest.mark.xfail(strict=True, reason=(
        "miss: the stack's two senses differ by about 0.2 % of the capacitance on IN at fmax, "
        "less than the model's own error against ngspice, so the capacitance cannot tell "
        "the sense here"))),
    pytest.param(True, id="bottom_on_in")])
def test_stacked_coupling_in_either_sense_agrees_with_the_core(flipped):
    core = lna.Core(coupling_kind="stack", coupling_units=10, coupling_flipped=flipped)
    parts = sizing.views(core, FOLDER)
    where = FOLDER / f"stack_{'bottom' if flipped else 'top'}"
    ngspice = sizing.core_run(core, sizing.Bias(core.ibcg_a, IBCS_A), SPEC, "tt", where, parts)
    values = sizing.characterise(core, ngspice, SPEC, "tt", where, parts)
    model = sizing.Model(values, SPEC, compensation_on=core.compensation_on,
                         coupling_flipped=flipped)
    found = sizing.figures(model)
    assert found["s11_worst_db"] == pytest.approx(ngspice["s11_worst_db"], abs=0.5)
    assert found["nf_db"] == pytest.approx(ngspice["nf_fop_db"], abs=0.3)
    zin = complex(ngspice["zin_fmax_re_ohm"], ngspice["zin_fmax_im_ohm"])
    measured_f = (1 / zin).imag / (2 * math.pi * SPEC.fmax)
    assert sizing.input_capacitance_f(model, SPEC.fmax) == pytest.approx(measured_f, rel=0.03)

    # the model of the other sense lies farther from ngspice
    other = sizing.Model(values, SPEC, compensation_on=core.compensation_on,
                         coupling_flipped=not flipped)
    right = abs(sizing.input_capacitance_f(model, SPEC.fmax) - measured_f)
    wrong = abs(sizing.input_capacitance_f(other, SPEC.fmax) - measured_f)
    assert right < wrong


def test_input_capacitance_against_ngspice(static):
    ngspice, model = static
    zin = complex(ngspice["zin_fmax_re_ohm"], ngspice["zin_fmax_im_ohm"])
    measured_f = (1 / zin).imag / (2 * math.pi * SPEC.fmax)
    assert sizing.input_capacitance_f(model, SPEC.fmax) == pytest.approx(measured_f, rel=0.03)


def test_split_adds_up(static):
    _, model = static
    found = sizing.split(model)
    total = sizing.input_capacitance_f(model, SPEC.fmax) * 1e15
    assert found["cs_path_ff"] + found["rest_ff"] == pytest.approx(total)
    assert found["cs_path_ff"] > 0 and found["rest_ff"] > 0
    shares = model.noise(SPEC.fop).shares
    assert found["cs_share"] + found["rest_share"] == pytest.approx(sum(shares.values()))


# ----------------------------------------------------------------------
# Noise shares against ngspice's own breakdown
# ----------------------------------------------------------------------
# ngspice gives the output noise of every device and resistor by its
# instance name, so each part's share is summed from a second run.

INSTANCES = {"m_cg": "xcg", "m_cs": "xcs", "r_load_cg": "xlcg", "r_load_cs": "xlcs",
             "sink": "xsink"}


@pytest.fixture(scope="module")
def breakdown(parts) -> dict[str, float]:
    core = lna.Core()
    return sizing.noise_breakdown(core, sizing.Bias(core.ibcg_a, IBCS_A), SPEC, "tt",
                                  FOLDER / "breakdown", parts)


@pytest.mark.parametrize("share", sorted(INSTANCES))
def test_noise_share_against_ngspice(static, breakdown, share):
    _, model = static
    found = model.noise(SPEC.fop).shares[share]
    measured = sum(value for name, value in breakdown.items()
                   if re.fullmatch(INSTANCES[share] + r"\d*", name))
    assert found == pytest.approx(measured, rel=0.1)


def test_noise_breakdown_adds_up_to_the_nf(static, breakdown):
    ngspice, _ = static
    total = sum(breakdown.values())
    assert 10 * math.log10(1 + total) == pytest.approx(ngspice["nf_fop_db"], abs=0.01)


# ----------------------------------------------------------------------
# Balance against a second run
# ----------------------------------------------------------------------

def test_balance_against_the_core(parts):
    core = lna.Core()
    found = sizing.balance(core, core.ibcg_a, SPEC, "tt", FOLDER / "balance", parts)
    check = sizing.core_run(core, sizing.Bias(core.ibcg_a, found.ibcs_a), SPEC, "tt",
                            FOLDER / "balance", parts)
    assert check["gain_p_fop_db"] - check["gain_n_fop_db"] == pytest.approx(0.0, abs=0.05)
    phase = measure.wrap_deg(check["phase_p_fop_deg"] - check["phase_n_fop_deg"] - 180.0)
    assert phase == pytest.approx(found.phase_deg, abs=0.2)


def test_band_against_the_core(parts):
    # The gain imbalance falls as IBCS rises, so the band's ends read
    # +0.1 and -0.1 dB in a second run.
    core = lna.Core()
    found = sizing.balance(core, core.ibcg_a, SPEC, "tt", FOLDER / "band", parts)
    ends = sizing.band(list(found.currents_a), list(found.gain_imb_db))
    for name, current, expected in zip(("low", "high"), ends, (0.1, -0.1)):
        check = sizing.core_run(core, sizing.Bias(core.ibcg_a, current), SPEC, "tt",
                                FOLDER / "band" / name, parts)
        assert check["gain_p_fop_db"] - check["gain_n_fop_db"] == pytest.approx(expected, abs=0.02)


def test_phase_slope_against_the_core(static, parts):
    # five more compensation units, in ngspice and in the model
    ngspice, model = static
    core = lna.Core()
    loaded = replace(core, compensation_units=core.compensation_units + 5)
    found = sizing.core_run(loaded, sizing.Bias(core.ibcg_a, IBCS_A), SPEC, "tt", FOLDER / "slope",
                            sizing.views(loaded, FOLDER))
    moved = (measure.wrap_deg(found["phase_p_fop_deg"] - found["phase_n_fop_deg"] - 180)
             - measure.wrap_deg(ngspice["phase_p_fop_deg"] - ngspice["phase_n_fop_deg"] - 180))
    unit_f = model.parts.passives["compensation"].series_f / core.compensation_units
    predicted = sizing.phase_per_farad(model, core.compensation_on) * 5 * unit_f
    assert moved == pytest.approx(predicted, rel=0.2)


# ----------------------------------------------------------------------
# Figures against hand values
# ----------------------------------------------------------------------

def test_sink_share_by_hand(static):
    # the sink's current and the source's enter IN alike
    _, model = static
    share = model.noise(SPEC.fop).shares["sink"]
    sink = model.parts.passives["sink"]
    expected = model.parts.temp_k / sizing.SOURCE_K * SPEC.rsrc * sink.series_s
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


def test_rin_of_the_model_by_hand(static):
    # at fmin the input resistance follows the closed form within a few ohm
    _, model = static
    values = model.mid_band()
    form = sizing.closed_forms()["rin"]
    expected = float(form.subs({symbol: values[symbol.name] for symbol in form.free_symbols}))
    zin = model.response(SPEC.fmin)["zin"]
    assert zin.real == pytest.approx(expected, rel=0.1)


def test_kit_mim_constants_match_the_model():
    text = (Path(spice.pdk.kit().root) / "libs.tech" / "combined" / "continuous"
            / "parameters_cap_nom.spice").read_text()

    def parameter(name: str) -> float:
        found = re.search(rf"^\.param {name} = {{([0-9.]+(?:e[-+]?[0-9]+)?)", text, re.MULTILINE)
        assert found, f"the kit has no {name}"
        return float(found.group(1))

    assert parameter("sw_cap_mim_ca") == pytest.approx(sizing.MIM_FF_PER_UM2 * 1e-15)
    assert parameter("sw_cap_mim_dw") == pytest.approx(sizing.MIM_DELTA_UM * 1e-6)


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

def test_corner_at_room_temperature_keeps_its_passives():
    found = sizing.corner_of("ss_hot@27")
    assert (found.process, found.res, found.cap, found.temp_c) == ("ss", "high", "high", 27.0)
    assert sizing.corner_of("ff_cold").temp_c == -40.0


@pytest.mark.parametrize("name", ["typical", "tt@warm", "nokit@27"])
def test_unknown_corner_fails(name):
    with pytest.raises(sizing.SizingError):
        sizing.corner_of(name)


def test_full_form_has_eleven_corners():
    assert len(sizing.full_form()) == 11 and sizing.full_form()[0] == "tt"


def test_crossing_corner_keeps_its_supply():
    found = sizing.corner_of("ss_hot_lv@27")
    assert (found.process, found.res, found.vdd, found.temp_c) == ("ss", "high", 1.71, 27.0)


# ----------------------------------------------------------------------
# Bias chain of the spread
# ----------------------------------------------------------------------

def test_chain_gain_at_the_default_code():
    # a mismatch sample of the turnaround and DAC at 1000b lies within a
    # few percent of its unit ratio, and only BIT3's switch is driven
    gain = sizing.chain_gain("tt", 1, FOLDER / "chain")
    assert gain == pytest.approx(1.0, abs=0.06)
    deck = (FOLDER / "chain" / "chain_tt_seed1" / "chain.sp").read_text()
    drives = dict(re.findall(r"^Vctrl_(bit\d)\s+\S+\s+0\s+dc (\S+)$", deck, re.MULTILINE))
    assert drives == {"bit0": "0", "bit1": "0", "bit2": "0", "bit3": "1.8"}
    assert deck.count(inventory.GATE_SWITCHES["gate_switch"].cell) >= 4


def test_chain_gain_fails_on_a_missing_current(monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **values: "fixed_a = 5e-05\n")
    with pytest.raises(spice.SpiceError, match="bit0_a"):
        sizing.chain_gain("tt", 1, FOLDER / "chain_missing")


# ----------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------

def test_characterise_fails_on_a_missing_figure(static, parts, monkeypatch):
    ngspice, _ = static
    real = spice.parse

    def without_gm(text, expected=None):
        found = real(text, expected)
        found.pop("cg_g_dg", None)
        return found

    monkeypatch.setattr(spice, "parse", without_gm)
    with pytest.raises(sizing.SizingError, match="cg_g_dg"):
        sizing.characterise(lna.Core(), ngspice, SPEC, "tt", FOLDER / "missing", parts)


def test_core_run_fails_on_a_garbled_operating_point(monkeypatch, parts):
    monkeypatch.setattr(spice, "run", lambda *args, **values: "idd_ma = 5.2\nin_v = garbled\n")
    with pytest.raises(spice.SpiceError, match="in_v"):
        sizing.core_run(lna.Core(), sizing.Bias(1e-4, IBCS_A), SPEC, "tt", FOLDER / "garbled", parts)


def test_balance_fails_without_a_crossing(monkeypatch, parts):
    printed = "\n".join(f"gain_imb_db_{index} = 3.0\nphase_deg_{index} = 180.0"
                        for index in range(sizing.COARSE_STEPS))
    monkeypatch.setattr(spice, "run", lambda *args, **values: printed)
    with pytest.raises(sizing.SizingError, match="keeps its sign"):
        sizing.balance(lna.Core(), 1e-4, SPEC, "tt", FOLDER / "no_crossing", parts)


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
    text = (build.ROOT / "doc" / "sizing.rst").read_text()
    assert text.startswith("..  ----")
    for name, value in lna.Core().settings().items():
        assert f"   * - {name}\n     - {value}\n" in text


# ----------------------------------------------------------------------
# Trim bank and the block's fixed compensation
# ----------------------------------------------------------------------

def test_bank_steps_against_the_signed_off_unit(tmp_path):
    # Seven units between all off and all on, each stepping by Cu^2/(Cu + Coff + plate)
    # with the primitives' tt figures: 20.95 fF, 7.49 fF and 11.08 fF.
    folder = FOLDER / "bank"
    low = sizing.bank_ff(3.0, 0, SPEC, folder)
    high = sizing.bank_ff(3.0, 7, SPEC, folder)
    unit, shunt = 20.95, 7.49 + 11.08
    assert high - low == pytest.approx(7 * unit * unit / (unit + shunt), rel=0.25)
    middle = sizing.bank_ff(3.0, 4, SPEC, folder)
    assert low < middle < high


def test_block_fixed_units_by_hand():
    # twelve 2 um units of 2 * 2.3^2 fF less a bank of 116.0 fF leave one unit and a half
    final = sizing.Candidate("twelve", lna.Core(compensation_units=12))
    unit = sizing.compensation_unit_ff()
    assert unit == pytest.approx(10.58)
    assert sizing.block_fixed_units(final, 12 * unit - 1.4 * unit) == 1
    assert sizing.block_fixed_units(final, 12 * unit - 1.6 * unit) == 2

    # a bank of more than the core's compensation still leaves the one unit drawn
    assert sizing.block_fixed_units(final, 13 * unit) == 1
