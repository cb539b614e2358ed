# ----------------------------------------------------------------------
# switch.py                 NMOS switch cell on a control port
# ----------------------------------------------------------------------

from dataclasses import asdict, dataclass

from yanbal import magic
from yanbal.primitives import nfet

PORTS = {"D": "D", "G": "CTRL", "S": "S", "B": "VSS"}
BENCH = "switch.sp.j2"


@dataclass(frozen=True)
class Switch:
    finger_width_um: float = 2.0
    length_um: float = 0.15
    fingers: int = 4
    dummies: int = 1
    bus_width_um: float = 0.4

    def __post_init__(self):
        # Build the device once, so that the Nfet's own checks refuse an
        # illegal size here rather than when a view is written.
        self.device

    @property
    def cell(self) -> str:
        return (f"yanbal_switch_w{nfet.token(self.finger_width_um)}_l{nfet.token(self.length_um)}"
                f"_f{self.fingers}_d{self.dummies}")

    @property
    def ports(self) -> list[str]:
        return [PORTS[name] for name in ("D", "S", "G", "B")]

    @property
    def device(self) -> nfet.Nfet:
        return nfet.Nfet(self.finger_width_um, self.length_um, self.fingers, self.dummies,
                         self.bus_width_um, name=self.cell)

    def settings(self) -> dict:
        return asdict(self)


# ----------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------

def netlist(switch: Switch) -> str:
    return nfet.netlist(switch.device, PORTS, order=switch.ports,
                        generator="yanbal.primitives.switch")


def draw(switch: Switch) -> magic.Layout:
    return nfet.draw(switch.device, PORTS, switch.ports)


def layout_tcl(switch: Switch) -> str:
    return draw(switch).tcl()
