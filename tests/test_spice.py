# ----------------------------------------------------------------------
# test_spice.py             deck templates, runner and figure parser
# ----------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import jinja2
import pytest
from spicelib.simulators import ngspice_simulator

from yanbal import spice

CASES = Path(__file__).parent / "cases" / "spice"

PLAIN_SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
set num_threads=1
"""

NFET_DECK = """\
nfet drain current at one bias
{header}

Vdrain  drain  0  dc 0.9
Vgate   gate   0  dc 0.9
XM1     drain  gate  0  0  sky130_fd_pr__nfet_01v8  w=5 l=0.15

.options klu
.control
op
let id_ua = -i(vdrain) * 1e6
print id_ua
.endc
.end
"""


# ----------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------

def test_environment_is_strict_and_searches_in_order():
    found = spice.environment()
    assert found is spice.environment()
    folders = [Path(folder) for folder in found.loader.searchpath]
    assert [folder.name for folder in folders] == ["primitives", "yanbal", "benches"]
    assert folders[2].parent == folders[1].parent
    with pytest.raises(jinja2.UndefinedError):
        found.from_string("{{ cload_ff }}").render()


# ----------------------------------------------------------------------
# Corners and model header
# ----------------------------------------------------------------------

FULL_NAMES  = ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold",
               "sf_hot", "fs_cold", "fs_hot"]
SHORT_NAMES = ["tt", "ss_hot", "ff_cold"]


def included(text: str) -> list[Path]:
    return [Path(line.split("\"")[1]) for line in text.splitlines() if line.startswith(".include")]


def test_full_form_names_its_eleven_corners():
    assert list(spice.corners()) == FULL_NAMES
    assert list(spice.corners(spice.SHORT_FORM)) == SHORT_NAMES
    primitives = spice.REPOSITORY / "signoff" / "primitives.limits.toml"
    assert list(spice.corners(primitives)) == SHORT_NAMES


def test_header_of_ss_hot_loads_high_passives():
    text = spice.header("ss_hot", path=spice.SHORT_FORM)
    names = [path.name for path in included(text)]
    for name in ["parameters_fet_ss.spice", "parameters_res_high.spice",
                 "parameters_cap_high.spice", "res_high__cap_high.spice",
                 "res_high__cap_high__lin.spice"]:
        assert name in names
    assert not [name for name in names if "nom" in name or "typical" in name]
    assert not any(line.lstrip().lower().startswith(".lib") for line in text.splitlines())
    assert text.splitlines()[-2:] == [".temp 125", ".param vdd=1.8"]


def test_header_of_tt_keeps_passives_nominal():
    names = [path.name for path in included(spice.header("tt"))]
    assert "parameters_res_nom.spice" in names and "parameters_cap_nom.spice" in names
    assert "res_typical__cap_typical.spice" in names


def test_header_with_a_seed_switches_mismatch_on():
    drawn = spice.header("tt", seed=7).splitlines()
    plain = spice.header("tt").splitlines()
    assert ".param MC_MM_SWITCH=1" in drawn and ".option seed=7" in drawn
    assert ".param MC_MM_SWITCH=0" in plain
    assert not any(line.startswith(".option seed") for line in plain)


@pytest.mark.parametrize("name", FULL_NAMES)
def test_header_includes_only_files_of_the_kit(name):
    paths = included(spice.header(name))
    assert len(paths) == 13
    missing = [str(path) for path in paths if not path.is_file()]
    assert not missing


def test_header_rejects_an_unknown_corner():
    with pytest.raises(spice.SpiceError, match="no corner 'typical'"):
        spice.header("typical")


@pytest.mark.parametrize("case, message", [
    ("garbled.limits.toml", "cannot read the corners"),
    ("empty.limits.toml", "cannot read the corners"),
    ("no_corner.limits.toml", "no corner"),
    ("unknown_process.limits.toml", "process 'xx'"),
    ("unknown_res.limits.toml", "cannot read the corners"),
])
def test_corners_reject_a_bad_limits_file(case, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.corners(CASES / case)


CROSSING_NAMES = ["ss_hot_rcl", "ss_cold_rcl", "ff_hot_rch", "ff_cold_rch", "ff_hot_lv", "ss_hot_lv"]


def test_crossings_add_their_corners_to_the_short_form():
    assert list(spice.corners(spice.CROSSINGS)) == SHORT_NAMES + CROSSING_NAMES
    assert spice.corners(spice.CROSSINGS)["tt"] == spice.corners(spice.SHORT_FORM)["tt"]


@pytest.mark.parametrize("name, vdd, process, passives", [
    ("ss_hot_lv", 1.71, "ss", "high"), ("ff_hot_lv", 1.71, "ff", "low"),
    ("ss_hot_rcl", 1.8, "ss", "low"), ("ff_hot_rch", 1.8, "ff", "high")])
def test_crossing_corners_keep_their_supply_and_passives(name, vdd, process, passives):
    chosen = spice.corner(name)
    assert (chosen.vdd, chosen.process, chosen.res, chosen.cap) == (vdd, process, passives, passives)
    assert spice.header(name).splitlines()[-1] == f".param vdd={vdd:g}"


def test_corner_at_another_temperature_keeps_the_rest():
    chosen = spice.corner("ss_hot_lv@27")
    assert chosen.temp_c == 27 and chosen.vdd == 1.71 and chosen.name == "ss_hot_lv@27"
    assert chosen.params == spice.corner("ss_hot_lv").params
    assert spice.header("ff_cold@-40.5").splitlines()[-2] == ".temp -40.5"


@pytest.mark.parametrize("name", ["tt@", "tt@warm", "tt@nan", "nokit@27"])
def test_corner_refuses_a_garbled_temperature_or_name(name):
    with pytest.raises(spice.SpiceError, match="no temperature|no corner"):
        spice.corner(name)


@pytest.mark.parametrize("case, message", [
    ("include_loop.toml", "includes itself"), ("corner_twice.toml", "tt is given twice"),
    ("missing_include.toml", "absent.limits.toml")])
def test_corners_reject_a_bad_configuration(case, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.corners(CASES / case)


def test_corners_reject_a_missing_limits_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing.limits.toml"):
        spice.header("tt", path=tmp_path / "missing.limits.toml")


def test_header_fails_on_a_kit_without_its_models(tmp_path, monkeypatch):
    kit = spice.pdk.kit()
    for path in spice.pdk.kit_files(kit):
        stub = tmp_path / kit.name / path.relative_to(kit.root)
        stub.parent.mkdir(parents=True, exist_ok=True)
        stub.write_text("* stub\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="no model file"):
        spice.header("tt")


# ----------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------

def test_parse_reads_print_echo_and_meas_lines():
    text = (
        "id_ua = 1.234560e+01\n"
        "gm_ms               =  2.000000e+00\n"
        "v_avg               =  8.727900e-01 from=  2.000000e-09 to=  8.010000e-09\n"
        "v_max               =  9.958335e-01 at=  1.700000e-08\n"
        "op1.gain = -3\n"
        "Circuit: nfet drain current\n"
        "id_ua = 1.234560e+01\n"
    )
    assert spice.parse(text, ["id_ua", "gm_ms"]) == {
        "id_ua": 12.3456, "gm_ms": 2.0, "v_avg": 0.87279, "v_max": 0.9958335, "op1.gain": -3.0,
    }


def test_parse_ignores_ngspice_reports():
    text = (
        "Reference value =  0.00000e+00\n"
        "No. of Data Rows : 1\n"
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "Total analysis time (seconds) = 0.000291837\n"
        "Total DRAM available = 24103.809 MB.\n"
        "Stack = 0 bytes.\n"
        "gain_db = 1.5\n"
    )
    assert spice.parse(text) == {"gain_db": 1.5}


@pytest.mark.parametrize("line", ["x = nan", "x = inf", "x = 1.2.3", "x =", "x = 1.0e+00,-2.0e-01"])
def test_parse_rejects_a_garbled_value(line):
    with pytest.raises(spice.SpiceError, match="x ="):
        spice.parse(f"id_ua = 1\n{line}\n")


def test_parse_rejects_a_missing_figure():
    with pytest.raises(spice.SpiceError, match="gm_ms"):
        spice.parse("id_ua = 1\n", ["id_ua", "gm_ms"])


def test_parse_rejects_an_empty_text():
    with pytest.raises(spice.SpiceError, match="id_ua"):
        spice.parse("", ["id_ua"])


def test_parse_rejects_unequal_repeats():
    with pytest.raises(spice.SpiceError, match="id_ua"):
        spice.parse("id_ua = 1\nid_ua = 2\n")


# ----------------------------------------------------------------------
# Runner failures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("unknown_model", "could not find a valid modelname"),
    ("dropped_line", "instance line, ignored"),
    ("missing_include", "Could not find include file"),
    ("failed_meas", "t_cross_s when v(b)=5 cross=1 failed"),
    ("missing_vector", "gain_db is not available"),
    ("dot_meas", "No .measure possible"),
])
def test_run_raises_on_ngspice_errors(tmp_path, case, message):
    deck = (CASES / f"{case}.sp").read_text()
    with pytest.raises(spice.SpiceError, match=re.escape(message)):
        spice.run(deck, tmp_path)


def test_run_raises_on_timeout(tmp_path):
    deck = (CASES / "long_loop.sp").read_text()
    with pytest.raises(spice.SpiceError, match="ran past"):
        spice.run(deck, tmp_path, timeout_s=1)


def test_run_asks_spicelib_for_hsa(tmp_path, monkeypatch):
    commands = []
    monkeypatch.setattr(ngspice_simulator, "run_function",
                        lambda command, **options: commands.append(command) or 0)
    spice.run("empty\n.end\n", tmp_path)
    assert commands[0][1:3] == ["-D", "ngbehavior=hsa"]
    assert not any("kiltpsa" in part for part in commands[0])


def test_run_raises_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run("empty\n.end\n", tmp_path / "run")


# ----------------------------------------------------------------------
# Runner against plain ngspice
# ----------------------------------------------------------------------

def test_run_matches_plain_ngspice(tmp_path):
    assert PLAIN_SPICEINIT.splitlines() == spice.SPICEINIT
    deck = NFET_DECK.format(header=spice.header("tt"))

    # through spicelib
    output = spice.run(deck, tmp_path / "spicelib")
    assert "Compatibility modes selected: hs a" in output
    through = spice.parse(output, ["id_ua"])["id_ua"]

    # plain batch run
    plain_folder = tmp_path / "plain"
    plain_folder.mkdir()
    (plain_folder / ".spiceinit").write_text(PLAIN_SPICEINIT)
    (plain_folder / "nfet.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "nfet.sp"], cwd=plain_folder, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    plain = spice.parse(done.stdout, ["id_ua"])["id_ua"]

    assert 100 < through < 10_000
    assert through == pytest.approx(plain, rel=1e-3)
