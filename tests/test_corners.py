# ----------------------------------------------------------------------
# test_corners.py           poly resistor and MIM values per corner
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from yanbal import pdk, spice

CASES = Path(__file__).parent / "cases" / "corners"

CORNERS   = ["tt", "ss_hot", "ff_cold"]
TOLERANCE = 1e-3

# units under test
RES_WIDTH_UM     = 0.35
RES_LENGTH_UM    = 10.0
RES_BIAS_V       = 0.1
MIM_SIDE_UM      = 10.0
MIM_FREQUENCY_HZ = 1e6

# sky130_fd_pr__res_high_po in the kit's models_resistors.spice
BODY_DW_UM      = -0.001
NARROW_UM       = 0.0672
NARROW_BELOW_UM = 0.69
LENGTH_ADDED_UM = 0.247
HEAD_ADDED_UM   = 0.1558
BODY_TNOM_C     = 30.0

MODEL_TEXT = {
    "models_resistors.spice": [
        "rbody_dw = {-0.001+sw_polycd*2e6}",
        "weff = {w+rbody_dw-0.0672*max(0.69-w,0)+2*sw_polycd}",
        "leff = {l+0.247}",
        "rhead r0 rb rhead_model w = {weff+0.1558} l = 1",
        "rbody rb r1 rbody_model w = {weff} l = {leff}",
        "+ rsh = {rhead_ps*sw_poly_head_res*(",
        "+ rsh = {sw_sky130_fd_pr__res_high_po_rs*(",
        "+ tc1 = {tc1sky130_fd_pr__res_generic_pobody} tc2 = {tc2sky130_fd_pr__res_generic_pobody}"
        " tnom = 30",
    ],
    "models_capacitors.spice": [
        ".param  wc = {w+sw_cap_mim_dw*1e6}",
        "+ lc = {l+sw_cap_mim_dw*1e6}",
        "+ carea = {sw_cap_mim_ca*wc*lc*(",
        "c1 c0  c1 c = {carea}",
    ],
}

DEVICES = f"""
Vres    top    0  dc {RES_BIAS_V}
Xres    top    0  0  sky130_fd_pr__res_high_po_0p35  l={RES_LENGTH_UM}
Vmim    plate  0  dc 0  ac 1
Xmim    plate  0  sky130_fd_pr__cap_mim_m3_1  w={MIM_SIDE_UM} l={MIM_SIDE_UM}

.options klu
.control
op
let r_ohm = -{RES_BIAS_V} / i(vres)
print r_ohm
ac lin 1 {MIM_FREQUENCY_HZ} {MIM_FREQUENCY_HZ}
let c_ff = imag(-i(vmim)) / (2 * pi * {MIM_FREQUENCY_HZ}) * 1e15
print c_ff
.endc
.end
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"


# ----------------------------------------------------------------------
# Kit parameters
# ----------------------------------------------------------------------

def continuous() -> Path:
    return pdk.kit().combined_lib.parent / "continuous"


def only(found: list, name: str, path: Path):
    if len(found) != 1:
        raise KeyError(f"{path.name} defines {name} {len(found)} times in the expected form")
    return found[0]


def corner_parameter(path: Path, name: str) -> float:
    """A parameter at corner_factor 1, without process spread."""
    found = re.findall(rf"^\.param {name} = \{{({NUMBER})\+corner_factor\*({NUMBER})\}}",
                       path.read_text(), re.MULTILINE)
    offset, step = only(found, name, path)
    return float(offset) + float(step)


def model_parameter(path: Path, name: str) -> float:
    found = re.findall(rf"^[.+a-z ]*\b{name}\s*=\s*({NUMBER})\s*$", path.read_text(),
                       re.MULTILINE)
    return float(only(found, name, path))


# ----------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------

def hand_resistance_ohm(chosen: spice.Corner) -> float:
    fet = continuous() / f"parameters_fet_{chosen.process}.spice"
    res = continuous() / f"parameters_res_{chosen.res}.spice"
    models = continuous() / "models_resistors.spice"
    polycd_m = corner_parameter(fet, "sw_polycd")
    body_sheet_ohm = corner_parameter(res, "sw_sky130_fd_pr__res_high_po_rs")
    head_factor = corner_parameter(res, "sw_poly_head_res")
    head_sheet_ohm = model_parameter(models, "rhead_ps")
    tc1 = model_parameter(models, "tc1sky130_fd_pr__res_generic_pobody")
    tc2 = model_parameter(models, "tc2sky130_fd_pr__res_generic_pobody")

    # The model adds 2 sw_polycd in metres to a width in microns, a
    # 1e-8 um term; the hand value keeps it as the kit writes it.
    width_um = (RES_WIDTH_UM + BODY_DW_UM + polycd_m * 2e6
                - NARROW_UM * max(NARROW_BELOW_UM - RES_WIDTH_UM, 0) + 2 * polycd_m)
    length_um = RES_LENGTH_UM + LENGTH_ADDED_UM

    # body with tc1 and tc2 about 30 C, one head without them
    rise_c = chosen.temp_c - BODY_TNOM_C
    body_ohm = body_sheet_ohm * length_um / width_um * (1 + tc1 * rise_c + tc2 * rise_c ** 2)
    head_ohm = head_sheet_ohm * head_factor / (width_um + HEAD_ADDED_UM)
    return body_ohm + head_ohm


def hand_capacitance_ff(chosen: spice.Corner) -> float:
    cap = continuous() / f"parameters_cap_{chosen.cap}.spice"
    area_f_per_um2 = corner_parameter(cap, "sw_cap_mim_ca")
    edge_m = corner_parameter(cap, "sw_cap_mim_dw")
    side_um = MIM_SIDE_UM + edge_m * 1e6
    return area_f_per_um2 * side_um ** 2 * 1e15


def measure(header: str, folder: Path) -> dict[str, float]:
    deck = "\n".join(["res_high_po and cap_mim_m3_1 units", header, DEVICES])
    return spice.parse(spice.run(deck, folder, "units"), ["r_ohm", "c_ff"])


@pytest.fixture(scope="module")
def measured(tmp_path_factory) -> dict[str, dict[str, float]]:
    folder = tmp_path_factory.mktemp("corners")
    return {name: measure(spice.header(name), folder / name) for name in CORNERS}


# ----------------------------------------------------------------------
# Hand model against the kit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("file_name", sorted(MODEL_TEXT))
def test_hand_model_copies_the_kit_model(file_name):
    text = (continuous() / file_name).read_text()
    missing = [line for line in MODEL_TEXT[file_name] if line not in text]
    assert not missing


def test_kit_parameters_of_ss_hot():
    chosen = spice.corner("ss_hot")
    res = continuous() / f"parameters_res_{chosen.res}.spice"
    assert corner_parameter(res, "sw_sky130_fd_pr__res_high_po_rs") == pytest.approx(370)
    assert corner_parameter(res, "sw_poly_head_res") == pytest.approx(1.125)
    assert corner_parameter(continuous() / "parameters_fet_ss.spice",
                            "sw_polycd") == pytest.approx(5.5e-9)


@pytest.mark.parametrize("name", ["sw_cap_mim_ca", "sw_cap_mim_dw", "sw_poly_head_res",
                                  "sw_polycd"])
def test_garbled_or_missing_corner_parameter_fails(name):
    with pytest.raises(KeyError, match=name):
        corner_parameter(CASES / "garbled_parameters.spice", name)


@pytest.mark.parametrize("name", ["tc1sky130_fd_pr__res_generic_pobody", "rhead_ps"])
def test_garbled_or_missing_model_parameter_fails(name):
    with pytest.raises(KeyError, match=name):
        model_parameter(CASES / "garbled_parameters.spice", name)


# ----------------------------------------------------------------------
# Simulated against hand values
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", CORNERS)
def test_resistor_unit_against_hand_value(measured, name):
    hand_ohm = hand_resistance_ohm(spice.corner(name))
    assert measured[name]["r_ohm"] == pytest.approx(hand_ohm, rel=TOLERANCE)


@pytest.mark.parametrize("name", CORNERS)
def test_mim_unit_against_hand_value(measured, name):
    hand_ff = hand_capacitance_ff(spice.corner(name))
    assert measured[name]["c_ff"] == pytest.approx(hand_ff, rel=TOLERANCE)


@pytest.mark.parametrize("figure", ["r_ohm", "c_ff"])
def test_values_high_at_ss_hot_and_low_at_ff_cold(measured, figure):
    assert measured["ss_hot"][figure] > measured["tt"][figure] > measured["ff_cold"][figure]


def test_hand_values_high_at_ss_hot_and_low_at_ff_cold():
    chosen = [spice.corner(name) for name in ["ss_hot", "tt", "ff_cold"]]
    resistances = [hand_resistance_ohm(item) for item in chosen]
    capacitances = [hand_capacitance_ff(item) for item in chosen]
    assert resistances == sorted(resistances, reverse=True)
    assert capacitances == sorted(capacitances, reverse=True)


# ----------------------------------------------------------------------
# Combined library sections
# ----------------------------------------------------------------------
# The kit's .lib ss and .lib ff keep resistors and capacitors nominal,
# so their values match a nominal-passive hand value and miss the
# specification's corner by far more than the tolerance.

@pytest.mark.parametrize("section, name", [("ss", "ss_hot"), ("ff", "ff_cold")])
def test_combined_section_misses_the_corner(tmp_path, section, name):
    chosen = spice.corner(name)
    header = "\n".join([f".lib \"{pdk.kit().combined_lib}\" {section}",
                        f".temp {chosen.temp_c:g}"])
    found = measure(header, tmp_path)
    nominal = spice.Corner(name=f"{section} section", process=chosen.process,
                           temp_c=chosen.temp_c)

    # nominal passives
    assert found["r_ohm"] == pytest.approx(hand_resistance_ohm(nominal), rel=TOLERANCE)
    assert found["c_ff"] == pytest.approx(hand_capacitance_ff(nominal), rel=TOLERANCE)

    # miss of the corner
    resistance_miss = abs(found["r_ohm"] / hand_resistance_ohm(chosen) - 1)
    capacitance_miss = abs(found["c_ff"] / hand_capacitance_ff(chosen) - 1)
    assert resistance_miss > 10 * TOLERANCE
    assert capacitance_miss > 10 * TOLERANCE
