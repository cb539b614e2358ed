# ----------------------------------------------------------------------
# lna.py                    balun LNA parameters and netlist
# ----------------------------------------------------------------------

from dataclasses import asdict, dataclass

from yanbal import build, spice
from yanbal.primitives import mim, module_of, nfet, resistor

PORTS = ["VDD", "VSS", "IN", "OUTP", "OUTN", "IBCG", "IBCS"]
CELL = "yanbal_lna_core"


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------
# Sizes count units of the signed-off primitives: bodies of the
# short-finger RF nfet, 1 um high_po units, 10 um MIM units for the
# coupling and decoupling, 2 um MIM units on the leading output. The
# defaults are the choices of python -m yanbal.sizing.

@dataclass(frozen=True)
class Core:
    cg_bodies: int = 1
    cs_bodies: int = 2
    cg_replica_fingers: int = 16
    cs_replica_fingers: int = 10
    load_cg_units: int = 7
    load_cs_units: int = 15
    sink_units: int = 5
    bias_units: int = 4
    coupling_units: int = 20
    decoupling_units: int = 20
    compensation_units: int = 13

    def __post_init__(self):
        for name, value in asdict(self).items():
            if not isinstance(value, int) or value < 1:
                raise ValueError(f"{name} is {value}, at least 1 is needed")
        body = build.NFETS["nfet_rf_short"].fingers * self.cg_bodies
        if body % self.cg_replica_fingers or body // self.cg_replica_fingers != self.sink_units:
            raise ValueError(f"cg_replica_fingers {self.cg_replica_fingers} must divide the "
                             f"{body} fingers of m_cg as sink_units {self.sink_units} divide the sink")

    @property
    def body(self) -> nfet.Nfet:
        return build.NFETS["nfet_rf_short"]

    @property
    def cg_ratio(self) -> int:
        """m_cg over its replica, and the sink over the replica's resistor."""
        return self.sink_units

    @property
    def cs_ratio(self) -> float:
        return self.body.fingers * self.cs_bodies / self.cs_replica_fingers

    def parts(self) -> dict[str, object]:
        unit = dict(kind="high", length_um=1.0, series=1)
        return {
            "body":         self.body,
            "cg_replica":   replica(self.cg_replica_fingers),
            "cs_replica":   replica(self.cs_replica_fingers),
            "load_cg":      resistor.ResistorArray(parallel=self.load_cg_units, **unit),
            "load_cs":      resistor.ResistorArray(parallel=self.load_cs_units, **unit),
            "sink":         resistor.ResistorArray(parallel=self.sink_units, **unit),
            "sink_replica": resistor.ResistorArray(parallel=1, **unit),
            "bias_cs":      resistor.ResistorArray(kind="high", length_um=1.0, series=self.bias_units,
                                                   parallel=1),
            "bias_cg":      build.RESISTORS["resistor_bias"].inner,
            "coupling":     capacitor(self.coupling_units, 10.0, "coupling"),
            "decoupling":   capacitor(self.decoupling_units, 10.0, "decoupling"),
            "compensation": capacitor(self.compensation_units, 2.0, "compensation"),
        }

    def settings(self) -> dict:
        return asdict(self)


def replica(fingers: int) -> nfet.Nfet:
    body = build.NFETS["nfet_rf_short"]
    return nfet.Nfet(finger_width_um=body.finger_width_um, length_um=body.length_um,
                     fingers=fingers, dummies=1, bus_width_um=0.4)


def capacitor(units: int, side_um: float, role: str) -> mim.MimArray:
    """One group of units in the squarest grid of whole rows."""
    rows = max(row for row in range(1, units + 1) if units % row == 0 and row * row <= units)
    return mim.MimArray(width_um=side_um, length_um=side_um, rows=rows, columns=units // rows,
                        groups=(("C", units),), name=f"yanbal_lna_{role}_{units}")


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def netlist(core: Core) -> str:
    parts = core.parts()
    cells = {name: part.cell for name, part in parts.items()}
    subcircuits = {}
    for part in parts.values():
        subcircuits.setdefault(part.cell, module_of(part).netlist(part))
    return spice.render("lna.sp.j2", core=core, cell=CELL, ports=PORTS, cells=cells,
                              subcircuits=list(subcircuits.values()), generator="yanbal.lna")
