# ----------------------------------------------------------------------
# pdk.py                    kit paths and drawing rule values
# ----------------------------------------------------------------------

import os
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    pass


KITS = ("sky130A",)


# ----------------------------------------------------------------------
# Kit paths
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def magicrc(self) -> Path:
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def combined_lib(self) -> Path:
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def netgen_setup(self) -> Path:
        return self.root / "libs.tech" / "netgen" / f"{self.name}_setup.tcl"


def kit(name: str | None = None) -> Kit:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    name = name or os.environ.get("PDK", "sky130A")
    if name not in KITS:
        raise KitError(f"unknown kit '{name}', Yanbal draws for {', '.join(KITS)}")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit '{name}' not found under {pdk_root}")
    found = kit_files(Kit(name, root))
    missing = [str(path) for path in found if not path.exists()]
    if missing:
        raise KitError(f"kit '{name}' lacks {', '.join(missing)}")
    return Kit(name, root)


def kit_files(chosen: Kit) -> list[Path]:
    return [chosen.magicrc, chosen.combined_lib]


# ----------------------------------------------------------------------
# Drawing rules, um
# ----------------------------------------------------------------------
# Values the generators draw with, each under its rule name in the
# SkyWater periphery rules.

GRID = 0.005

POLY_WIDTH = 0.15                   # poly.1a
POLY_SPACE = 0.21                   # poly.2
POLY_TO_DIFF = 0.075                # poly.4
GATE_EXTENSION = 0.13               # poly.8
LICON = 0.17                        # licon.1
LICON_SPACE = 0.17                  # licon.2
LICON_TO_GATE = 0.055               # licon.11
GATE_TO_LICON_CENTRE = 0.145        # licon.11 with half a contact
DIFF_OVER_LICON = 0.06              # licon.5c
POLY_OVER_LICON = 0.05              # licon.8
POLY_OVER_LICON_END = 0.08          # licon.8a
LI_WIDTH = 0.17                     # li.1
LI_SPACE = 0.17                     # li.3
LI_OVER_LICON_END = 0.08            # li.5
MCON = 0.17                         # ct.1
M1_WIDTH = 0.14                     # m1.1
M1_SPACE = 0.14                     # m1.2
M1_OVER_MCON = 0.03                 # m1.4
M1_OVER_MCON_END = 0.06             # m1.5
VIA1_AREA = 0.26                    # via.1a cut 0.15 with via.4a 0.055
VIA1_OVER_END = 0.03                # via.5a 0.085 less via.4a
M2_WIDTH = 0.14                     # m2.1
M2_SPACE = 0.14                     # m2.2
DIFF_TO_TAP = 0.27                  # difftap.3
TAP_OVER_LICON = 0.12               # licon.7
NPC_APART = 0.47                    # npc.2 0.27 with npc over licon 0.1
MIN_FINGER_WIDTH_UM = 0.42          # smallest model bin of nfet_01v8

# ----------------------------------------------------------------------
# Wells, um
# ----------------------------------------------------------------------

WELL_OVER_DIFFUSION = 0.18          # diff/tap.8
WELL_OVER_TAP = 0.18                # diff/tap.9
NWELL_OUTSIDE_DNWELL = 0.5          # nwell.5a 0.4
NWELL_INSIDE_DNWELL = 1.1           # nwell.5a 1.03

# ----------------------------------------------------------------------
# MIM capacitor and upper metals, um
# ----------------------------------------------------------------------

BOTTOM_OVER_CAP = 0.2               # capm.3 0.14
CAP_OVER_CONTACT = 0.2              # capm.4 0.08
CAP_OVER_TOP = 0.12                 # met4.3 over the capm contact
VIA2_SIDE = 0.3                     # via2.1a 0.28
M2_OVER_VIA2 = 0.09                 # via2.4a 0.085
VIA3_SIDE = 0.32                    # via3.1
VIA4_SIDE = 1.18                    # via4.1
M5_WIDTH = 1.6                      # met5.1
M5_OVER_VIA4 = 0.12                 # met5.3
M5_SPACE = 1.6                      # met5.2
CAP2_OVER_CONTACT = 0.2             # cap2m.4 0.01 with via4.4
CAP2_OVER_TOP = 0.08                # met5.3 0.12 over the cap2m contact
VIA3_OFF_CAP2 = 0.2                 # cap2m.8 0.08 for via3
M3_TO_OTHER_CAP = 1.34              # capm.11
M4_TO_OTHER_CAP2 = 1.34             # cap2m.11
MIMCC_WIDTH = 0.32                  # via3.1 with via3.4, the MiM contact
MIM2CC_WIDTH = 1.18                 # via4.1 with via4.4, the MiM2 contact
CONTACTS_APART = 0.1                # cap2m.8, MiM2 contact off the MiM contact

# ----------------------------------------------------------------------
# Precision poly resistors, um
# ----------------------------------------------------------------------

STRIPE_WIDTH = 0.35                 # P+ poly.1a, the 0p35 devices
HEAD_LENGTH = 2.16                  # licon.1c with li.5, xpc past the body
LENGTH_OFFSET = 0.16                # Magic's extraction, l is the body plus 0.16
