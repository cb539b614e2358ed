# ----------------------------------------------------------------------
# lna.py                    balun LNA parameters and netlist
# ----------------------------------------------------------------------

from dataclasses import asdict, dataclass, replace

from yanbal import build, spice
from yanbal.primitives import mim, module_of, nfet, resistor, ring

PORTS = ["VDD", "VSS", "IN", "OUTP", "OUTN", "IBCG", "IBCS"]
CELL = "yanbal_lna_core"


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------
# Sizes count units of the primitives: bodies of short-finger RF nfets
# (1.5 um fingers), 1 um high_po units, 10 um MIM units for the coupling
# and decoupling, 2 um MIM units for the phase compensation. The
# compensation units stand in one row, so that each adds the same
# plate and wiring. The defaults are the choices of python -m
# yanbal.sizing.

OUTPUTS = ("OUTP", "OUTN")
BIAS_UNIT_A = 6.25e-6               # PMOS mirror unit, 50 uA into 8 units


@dataclass(frozen=True)
class Core:
    cg_fingers: int = 80
    cg_bodies: int = 1
    cs_fingers: int = 50
    cs_bodies: int = 2
    cascode_bodies: int = 0
    cg_replica_fingers: int = 16
    cs_replica_fingers: int = 6
    load_cg_units: int = 6
    load_cs_units: int = 11
    sink_units: int = 5
    sink_replica_series: int = 1
    cg_bias_units: int = 35
    bias_units: int = 4
    coupling_units: int = 20
    decoupling_units: int = 20
    compensation_units: int = 12
    compensation_on: str = "OUTN"

    def __post_init__(self):
        for name, value in asdict(self).items():
            if name == "compensation_on":
                continue
            least = 0 if name == "cascode_bodies" else 1
            if not isinstance(value, int) or isinstance(value, bool) or value < least:
                raise ValueError(f"{name} is {value}, a whole number of at least {least} is needed")
        if self.compensation_on not in OUTPUTS:
            raise ValueError(f"compensation_on is '{self.compensation_on}', not one of "
                             f"{', '.join(OUTPUTS)}")
        body(self.cg_fingers, "cg_fingers")
        body(self.cs_fingers, "cs_fingers")
        for name in ("cg_replica_fingers", "cs_replica_fingers"):
            if getattr(self, name) % 2:
                raise ValueError(f"{name} is {getattr(self, name)}, a replica needs an even count")
        fingers = self.cg_fingers * self.cg_bodies
        if fingers % self.cg_replica_fingers or fingers // self.cg_replica_fingers != self.cg_ratio:
            raise ValueError(f"cg_replica_fingers {self.cg_replica_fingers} must divide the "
                             f"{fingers} fingers of m_cg as the sink divides its replica, "
                             f"{self.cg_ratio} times")

    @property
    def cg_body(self) -> nfet.Nfet:
        return body(self.cg_fingers, "cg_fingers")

    @property
    def cs_body(self) -> nfet.Nfet:
        return body(self.cs_fingers, "cs_fingers")

    @property
    def cg_ratio(self) -> int:
        """m_cg over its replica, and the sink over the replica's resistor."""
        return self.sink_units * self.sink_replica_series

    @property
    def ibcg_a(self) -> float:
        """The current into the CG replica."""
        return self.cg_bias_units * BIAS_UNIT_A

    @property
    def cs_ratio(self) -> float:
        return self.cs_fingers * self.cs_bodies / self.cs_replica_fingers

    def parts(self) -> dict[str, object]:
        """Every part as the block places it, RF devices and passives in p-tap rings."""
        unit = dict(kind="high", length_um=1.0, series=1)
        return {
            "cg_body":      tapped(self.cg_body, "B"),
            "cs_body":      tapped(self.cs_body, "B"),
            "cg_replica":   replica(self.cg_replica_fingers),
            "cs_replica":   replica(self.cs_replica_fingers),
            "load_cg":      tapped(resistor.ResistorArray(parallel=self.load_cg_units, **unit)),
            "load_cs":      tapped(resistor.ResistorArray(parallel=self.load_cs_units, **unit)),
            "sink":         tapped(resistor.ResistorArray(parallel=self.sink_units, **unit)),
            "sink_replica": tapped(resistor.ResistorArray(kind="high", length_um=1.0,
                                                          series=self.sink_replica_series,
                                                          parallel=1)),
            "bias_cs":      tapped(resistor.ResistorArray(kind="high", length_um=1.0,
                                                          series=self.bias_units, parallel=1)),
            "bias_cg":      build.RESISTORS["resistor_bias"],
            "coupling":     tapped(capacitor(self.coupling_units, 10.0)),
            "decoupling":   tapped(capacitor(self.decoupling_units, 10.0)),
            "compensation": tapped(capacitor(self.compensation_units, 2.0, row=True)),
        }

    def settings(self) -> dict:
        return asdict(self)


def body(fingers: int, name: str = "fingers") -> nfet.Nfet:
    """An RF body of the short-finger device at a finger count."""
    short = build.NFETS["nfet_rf_short"]
    if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError(f"{name} is {fingers}, an even whole number of at least 2 is needed")
    return replace(short, fingers=fingers)


def replica(fingers: int) -> nfet.Nfet:
    short = build.NFETS["nfet_rf_short"]
    return nfet.Nfet(finger_width_um=short.finger_width_um, length_um=short.length_um,
                     fingers=fingers, dummies=1, bus_width_um=0.4)


def capacitor(units: int, side_um: float, row: bool = False) -> mim.MimArray:
    """One group of units in the squarest grid of whole rows, or in one row."""
    rows = 1 if row else max(count for count in range(1, units + 1)
                             if units % count == 0 and count * count <= units)
    return mim.MimArray(width_um=side_um, length_um=side_um, rows=rows, columns=units // rows,
                        groups=(("C", units),))


def tapped(inner, tie: str = "VSS") -> ring.Ring:
    """A part in a closed p-tap ring joined to VSS."""
    return ring.Ring(kind="ptap", inner=inner, tie=tie, port="VSS")


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def netlist(core: Core, views: dict[str, str] | None = None) -> str:
    """The core with the schematic of each part, or its view from views by cell."""
    parts = core.parts()
    cells = {name: part.cell for name, part in parts.items()}
    subcircuits = {}
    for part in parts.values():
        if views is not None:
            subcircuits.setdefault(part.cell, views[part.cell])
        else:
            subcircuits.setdefault(part.cell, module_of(part).netlist(part))
    return spice.render("lna.sp.j2", core=core, cell=CELL, ports=PORTS, cells=cells,
                              subcircuits=list(subcircuits.values()), generator="yanbal.lna")
