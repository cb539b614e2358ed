# ----------------------------------------------------------------------
# test_readme.py            the README's custom-size example runs
# ----------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

README = Path(__file__).resolve().parent.parent / "README.md"


def example() -> str:
    section = README.read_text().split("## 4. Drawing a custom size", 1)
    assert len(section) == 2, "README lacks its custom-size section"
    blocks = re.findall(r"```python\n(.*?)```", section[1], re.DOTALL)
    assert len(blocks) == 1, "the custom-size section holds one Python block"
    return blocks[0]


def test_readme_example_writes_netlist_and_layout(tmp_path):
    done = subprocess.run([sys.executable, "-c", example()], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    written = sorted(path.name for path in (tmp_path / "custom").iterdir()
                     if path.suffix in (".spice", ".mag"))
    cell = "yanbal_nmirror_w1_l0p5_f2_r2_o1_3_d1"
    assert written == [f"{cell}.mag", f"{cell}.spice"]
    netlist = (tmp_path / "custom" / f"{cell}.spice").read_text()
    assert len(re.findall(r"^XOUTB_\d+_\d+ OUTB REF VSS VSS ", netlist, re.MULTILINE)) == 6


def test_readme_example_with_an_illegal_size_writes_nothing(tmp_path):
    broken = example().replace("unit_fingers=2", "unit_fingers=3")
    done = subprocess.run([sys.executable, "-c", broken], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode != 0
    assert "unit_fingers" in done.stderr
    assert not (tmp_path / "custom").exists()
