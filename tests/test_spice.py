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

.control
op
let id_ua = -i(vdrain) * 1e6
print id_ua
.endc
.end
"""


# ----------------------------------------------------------------------
# Templates and kit header
# ----------------------------------------------------------------------

def test_environment_is_strict_and_searches_in_order():
    found = spice.environment()
    assert found is spice.environment()
    folders = [Path(folder) for folder in found.loader.searchpath]
    assert [folder.name for folder in folders] == ["primitives", "yanbal", "benches"]
    assert folders[2].parent == folders[1].parent
    with pytest.raises(jinja2.UndefinedError):
        found.from_string("{{ cload_ff }}").render()


def test_kit_header_loads_a_corner():
    lines = spice.kit_header("ss").splitlines()
    assert len(lines) == 2
    assert lines[1].startswith(".lib \"") and lines[1].endswith("\" ss")
    assert Path(lines[1].split("\"")[1]).is_file()


def test_kit_header_with_a_seed_loads_mismatch():
    lines = spice.kit_header("ss", seed=7).splitlines()
    assert lines[1].endswith("\" ss_mm") and lines[2] == ".option seed=7"
    assert "_mm" not in spice.kit_header("ss")


def test_kit_header_rejects_an_unknown_corner():
    with pytest.raises(ValueError):
        spice.kit_header("typical")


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
    deck = NFET_DECK.format(header=spice.kit_header("tt"))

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
