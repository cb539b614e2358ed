# ----------------------------------------------------------------------
# test_readme.py            the README's custom-size example runs
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"


def example() -> str:
    section = README.read_text().split("## 4. Drawing a custom size", 1)
    assert len(section) == 2, "README lacks its custom-size section"
    blocks = re.findall(r"```python\n(.*?)```", section[1], re.DOTALL)
    assert len(blocks) == 1, "the custom-size section holds one Python block"
    return blocks[0]


def run(code: str, folder: Path) -> subprocess.CompletedProcess:
    # this checkout, whatever copy of yanbal pip installed last
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-c", code], cwd=folder, capture_output=True,
                          text=True, timeout=300, env=environment)


def test_readme_example_writes_netlist_and_layout(tmp_path):
    done = run(example(), tmp_path)
    assert done.returncode == 0, done.stderr
    written = sorted(path.name for path in (tmp_path / "custom").iterdir()
                     if path.suffix in (".spice", ".mag"))
    cell = "yanbal_nmirror_w1_l0p5_f2_r2_o1_3_d1"
    bank = "yanbal_mim_w3_l3_g1x3_u1_2"
    assert written == sorted([f"{cell}.mag", f"{cell}.spice", f"{bank}.mag", f"{bank}.spice"])
    netlist = (tmp_path / "custom" / f"{cell}.spice").read_text()
    assert len(re.findall(r"^XOUTB_\d+_\d+ OUTB REF VSS VSS ", netlist, re.MULTILINE)) == 6
    netlist = (tmp_path / "custom" / f"{bank}.spice").read_text()
    assert len(re.findall(r"^XB_\d+ B_TOP B_BOTTOM sky130_fd_pr__cap_mim_m3_1 ", netlist,
                          re.MULTILINE)) == 2


@pytest.mark.parametrize("legal, illegal, parameter", [
    ("unit_fingers=2", "unit_fingers=3", "unit_fingers"),
    ("width_um=3.0", "width_um=1.5", "width_um"),
])
def test_readme_example_with_an_illegal_size_writes_nothing(tmp_path, legal, illegal, parameter):
    broken = example().replace(legal, illegal)
    assert broken != example()
    done = run(broken, tmp_path)
    assert done.returncode != 0
    assert parameter in done.stderr
    assert not (tmp_path / "custom").exists()
