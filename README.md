# Yanbal

Yanbal is a Python 3.11 library of SKY130 layout primitives and the RF
receive blocks built from them. Release 0.1 holds the primitives and an
inductorless single-input, differential-output balun LNA for 0.5 to 2.5 GHz.
The LNA's input IN is the source of its common-gate device and carries that
device's DC bias, so the 50 Ω source must drive it through an external
series DC block (1 µF in the project's benches); without the block the bias
collapses and the LNA fails its S11 and supply rows.
Release 0.2 adds a 3-bit switched attenuator behind the LNA and a bias cell
on sky130_fd_pr__pnp_05v5. Python writes every netlist from Jinja2 templates
and every layout as Magic Tcl, and each block is signed off after extraction
over corners and mismatch.

## 1. Commands

The commands below are run from the root of the repository.

| command | what it does |
|---|---|
| `make signoff` | builds every netlist, layout and bench from source, then runs `signoff run` on each configuration of the short form in `signoff/` |
| `make test` | runs the project's tests with pytest |
| `make rules` | reads the codes that calibration chose in the last `make signoff` run of `signoff/lna.toml` and judges the default code against their median, with `signoff/pending` for a rule not met yet |
| `make characterise` | runs the full form of the LNA, `signoff/lna_full.toml`, with all 11 corners and 40 mismatch samples at each extreme corner, outside CI (17 minutes on eight cores for the schematic, the first run) |
| `make crossings` | runs `signoff/lna_crossings.toml`, the short form and the six crossings of supply, process and passives, on the view that `signoff/lna.toml` names, outside CI |
| `make dac` | writes `doc/dac.rst`, the CS bias DAC at all 16 codes at each process at 27 °C, at every −40 °C corner and at 1.71 V, with the least step of each, outside CI |
| `make budget` | writes `doc/budget.rst`, the CPU time of every stage of the LNA's sign-off on the block of extracted parts with KLU and with the default solver, the two-tone settings against a 5 ps reference, and the whole `.ci/run` projected on 2 cores for the layout, outside CI (about 30 minutes for the two-tone study with eight workers and 45 minutes for the stages alone); `CI_RUN`, `CI_COMMIT` and `CI_DATE` name a saved `.ci/run` output and its run |
| `make sizing` | runs the primitives' sign-off that it reads, then the LNA sizing on a core of extracted primitives, and writes its report, outside CI (14 minutes with eight workers for the run that wrote the report, with the parts already extracted by earlier runs in its build folder) |

Each installs the package first (`pip install -e '.[test]'`). `.ci/run` runs
`make test`, `make signoff` and `make rules` in turn and prints
`signoff/pending`.

## 2. Tools

The project needs the tools below on PATH and the sky130A kit under
`$PDK_ROOT`.

| tool | used for |
|---|---|
| ngspice 45 | benches and characterisation |
| Magic 8.3 | layout from Tcl, extraction |
| Netgen | layout against schematic |
| KLayout Python module | reading the GDS that Magic writes |
| `signoff` | the project's sign-off: DRC, LVS, extraction, specification, rebuilt views and faults |

## 3. Sign-off

A block is signed off only when the last line of `signoff run` reads
SIGNOFF PASS. SIGNOFF OPEN means that every failure is a row of
`signoff/pending`, which lists what is not built or not met yet, and is not
a sign-off. The locked limits under `signoff/*.limits.toml` are copies of the
specification and are not edited here.

## 4. Drawing a custom size

Every primitive takes any legal size from Python, not only the signed-off
ones. The example below writes the netlists and the Magic layouts of an
NMOS mirror with a reference of two units and outputs of one and three
units, and of a MIM array of 3 µm units with groups of one and two units. A
size outside the kit's rules raises a ValueError that names the parameter,
before any file is written.

```python
from pathlib import Path

from yanbal import magic
from yanbal.primitives import mim, mirror

custom = mirror.Mirror(polarity="n", finger_width_um=1.0, length_um=0.5, unit_fingers=2,
                       reference_units=2, groups=(("OUTA", 1), ("OUTB", 3)))
bank = mim.MimArray(width_um=3.0, length_um=3.0, rows=1, columns=3,
                    groups=(("A", 1), ("B", 2)))
folder = Path("custom")
folder.mkdir(exist_ok=True)
(folder / f"{custom.cell}.spice").write_text(mirror.netlist(custom))
magic.draw(mirror.draw(custom), folder)
(folder / f"{bank.cell}.spice").write_text(mim.netlist(bank))
magic.draw(mim.draw(bank), folder)
```
