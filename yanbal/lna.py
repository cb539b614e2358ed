# ----------------------------------------------------------------------
# lna.py                    balun LNA parameters and netlist
# ----------------------------------------------------------------------

from dataclasses import asdict, dataclass, replace

from yanbal import inventory, spice
from yanbal.primitives import gate_switch, mim, mimstack, mirror, module_of, nfet, resistor, ring

PORTS = ["VDD", "VSS", "IN", "OUTP", "OUTN", "IBCG", "IBCS"]
CELL = "yanbal_lna_core"
BLOCK_PORTS = ["VDD", "VSS", "IN", "OUTP", "OUTN", "IBIAS",
               "DAC0", "DAC1", "DAC2", "DAC3", "PTRIM0", "PTRIM1", "PTRIM2"]
BLOCK_CELL = "lna"


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------
# Sizes count units of the primitives: bodies of short-finger RF nfets
# (1.5 um fingers), 1 um high_po units, 10 um MIM units for the coupling
# (cap_mim_m3_1, cap_mim_m3_2 or the two stacked) and the decoupling,
# 2 um MIM units for the phase compensation. The
# compensation units stand in one row, so that each adds the same
# plate and wiring. The defaults are the choices of python -m
# yanbal.sizing.

OUTPUTS = ("OUTP", "OUTN")
COUPLING_KINDS = ("mim1", "mim2", "stack")      # cap_mim_m3_1, cap_mim_m3_2, both stacked
IBIAS_A = 50e-6                     # reference into the block
REFERENCE_UNITS = 8                 # PMOS diode of the bias chain
BIAS_UNIT_A = IBIAS_A / REFERENCE_UNITS
DAC_BITS = 4
TRIM_BITS = 3
DEFAULT_DAC_CODE = 0b1000
DEFAULT_TRIM_CODE = 0b100

# Senses that the code search bisects on, OUTP the CG side: a higher DAC
# code raises the CS gain, so OUTP less OUTN in dB falls, and a higher
# trim code adds compensation, so OUTP's lag behind the opposite of OUTN
# shrinks and the signed phase imbalance rises.
GAIN_FALLS_WITH_DAC = True
PHASE_RISES_WITH_TRIM = True


@dataclass(frozen=True)
class Core:
    cg_fingers: int = 80
    cg_bodies: int = 1
    cs_fingers: int = 50
    cs_bodies: int = 2
    cascode_bodies: int = 0
    cg_replica_fingers: int = 10
    cs_replica_fingers: int = 6
    load_cg_units: int = 6
    load_cs_units: int = 11
    sink_units: int = 4
    sink_replica_series: int = 2
    cg_bias_units: int = 26
    bias_units: int = 4
    coupling_units: int = 20
    coupling_kind: str = "mim2"
    coupling_flipped: bool = False              # C_BOTTOM on IN
    decoupling_units: int = 20
    compensation_units: int = 10
    compensation_on: str = "OUTN"

    def __post_init__(self):
        for name, value in asdict(self).items():
            if name in ("compensation_on", "coupling_kind", "coupling_flipped"):
                continue
            least = 0 if name == "cascode_bodies" else 1
            if not isinstance(value, int) or isinstance(value, bool) or value < least:
                raise ValueError(f"{name} is {value}, a whole number of at least {least} is needed")
        if self.coupling_kind not in COUPLING_KINDS:
            raise ValueError(f"coupling_kind is '{self.coupling_kind}', not one of "
                             f"{', '.join(COUPLING_KINDS)}")
        if not isinstance(self.coupling_flipped, bool):
            raise ValueError(f"coupling_flipped is {self.coupling_flipped!r}, not True or False")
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
            "bias_cg":      inventory.RESISTORS["resistor_bias"],
            "coupling":     tapped(coupling(self.coupling_kind, self.coupling_units)),
            "decoupling":   tapped(capacitor(self.decoupling_units, 10.0)),
            "compensation": tapped(capacitor(self.compensation_units, 2.0, row=True)),
        }

    def settings(self) -> dict:
        return asdict(self)


def body(fingers: int, name: str = "fingers") -> nfet.Nfet:
    """An RF body of the short-finger device at a finger count."""
    short = inventory.NFETS["nfet_rf_short"]
    if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError(f"{name} is {fingers}, an even whole number of at least 2 is needed")
    return replace(short, fingers=fingers)


def replica(fingers: int) -> nfet.Nfet:
    short = inventory.NFETS["nfet_rf_short"]
    return nfet.Nfet(finger_width_um=short.finger_width_um, length_um=short.length_um,
                     fingers=fingers, dummies=1, bus_width_um=0.4)


def squarest_rows(units: int) -> int:
    """Rows of the squarest grid of whole rows that holds units."""
    return max(count for count in range(1, units + 1)
               if units % count == 0 and count * count <= units)


def capacitor(units: int, side_um: float, row: bool = False) -> mim.MimArray:
    """One group of units in the squarest grid of whole rows, or in one row."""
    rows = 1 if row else squarest_rows(units)
    return mim.MimArray(width_um=side_um, length_um=side_um, rows=rows, columns=units // rows,
                        groups=(("C", units),))


def coupling(kind: str, units: int) -> mim.MimArray | mimstack.StackArray:
    """The coupling array of 10 um units of one kind, in the squarest grid of whole rows."""
    if kind == "mim1":
        return capacitor(units, 10.0)
    rows = squarest_rows(units)
    return mimstack.StackArray(kind=kind, width_um=10.0, length_um=10.0, rows=rows,
                               columns=units // rows)


def tapped(inner, tie: str = "VSS") -> ring.Ring:
    """A part in a closed p-tap ring joined to VSS."""
    return ring.Ring(kind="ptap", inner=inner, tie=tie, port="VSS")


# ----------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------
# The core biased from one reference: IBIAS into an NMOS diode, turned
# around into the PMOS diode of the DAC mirror, whose groups feed the CS
# replica (a fixed group and four bits) and the CG replica. A DAC bit is
# switched at its gates: its gate switch joins the bit's gate line to the
# mirror line, or holds it at VDD, and carries no DC current, so no
# switch sits in the path of the replica's current. Each trim unit has
# its own switch cell, so every switch carries the same capacitance and
# the steps stay equal. The trim bank hangs on the output of the core's
# compensation, beside its fixed part.
#
# The DAC and the trim are fitted to the codes that calibration chooses
# over the short form's samples and the crossings at 27 C: the DAC's top
# sits below the CS gain peak, and the trim's unit is sized from the
# phases of the samples and the crossings together. The core draws at
# least one compensation unit, so the block keeps one 2 um unit beside
# the bank.

FIXED_COMPENSATION_UNITS = 1


@dataclass(frozen=True)
class Lna:
    core: Core = Core(compensation_units=FIXED_COMPENSATION_UNITS)
    dac_fixed_units: int = 16
    dac_lsb_units: int = 2
    trim_side_um: float = 3.4
    counter_units: int = 1          # 2 um units on the lagging output
    dac_switch: gate_switch.GateSwitch = inventory.GATE_SWITCHES["gate_switch"]

    def __post_init__(self):
        if not isinstance(self.core, Core):
            raise ValueError(f"core is {self.core!r}, not a Core")
        for name in ("dac_fixed_units", "dac_lsb_units", "counter_units"):
            value = getattr(self, name)
            least = 0 if name == "counter_units" else 1
            if not isinstance(value, int) or isinstance(value, bool) or value < least:
                raise ValueError(f"{name} is {value}, a whole number of at least {least} is needed")
        if self.core.cascode_bodies:
            raise ValueError(f"core: cascode_bodies is {self.core.cascode_bodies}, the block "
                             "biases no cascode")
        try:
            self.dac
        except ValueError as error:
            raise ValueError(f"dac_fixed_units {self.dac_fixed_units}, dac_lsb_units "
                             f"{self.dac_lsb_units}: {error}") from error
        if not isinstance(self.dac_switch, gate_switch.GateSwitch):
            raise ValueError(f"dac_switch is {self.dac_switch!r}, not a GateSwitch")
        if not isinstance(self.trim_side_um, (int, float)) or isinstance(self.trim_side_um, bool):
            raise ValueError(f"trim_side_um is {self.trim_side_um!r}, not a length")
        try:
            self.trim_bank
        except ValueError as error:
            raise ValueError(f"trim_side_um: {error}") from error

    @property
    def dac(self) -> mirror.Mirror:
        bits = tuple((f"BIT{bit}", self.dac_lsb_units << bit) for bit in range(DAC_BITS))
        return mirror.Mirror(polarity="p", finger_width_um=4.0, length_um=1.0, unit_fingers=2,
                             reference_units=REFERENCE_UNITS,
                             groups=(("FIXED", self.dac_fixed_units), *bits,
                                     ("CG", self.core.cg_bias_units)),
                             gated=tuple(name for name, _ in bits))

    @property
    def trim_bank(self) -> mim.MimArray:
        groups = tuple((f"BIT{bit}", 1 << bit) for bit in range(TRIM_BITS))
        return mim.MimArray(width_um=self.trim_side_um, length_um=self.trim_side_um, rows=1,
                            columns=(1 << TRIM_BITS) - 1, groups=groups)

    def cs_current_a(self, code: int) -> float:
        """The CS replica's current at a DAC code, from unit ratios."""
        if not isinstance(code, int) or not 0 <= code < 1 << DAC_BITS:
            raise ValueError(f"code is {code!r}, not a DAC code of {DAC_BITS} bits")
        return BIAS_UNIT_A * (self.dac_fixed_units + self.dac_lsb_units * code)

    @property
    def lsb_a(self) -> float:
        """The nominal DAC step into the CS replica."""
        return self.cs_current_a(1) - self.cs_current_a(0)

    @property
    def cg_current_a(self) -> float:
        return self.core.ibcg_a

    @property
    def counter_on(self) -> str:
        """The output opposite the compensation and the trim bank."""
        return next(output for output in OUTPUTS if output != self.core.compensation_on)

    def parts(self) -> dict[str, object]:
        return {
            **self.core.parts(),
            "turnaround":  inventory.MIRRORS["mirror_turn"],
            "dac":         ring.Ring(kind="ntap", inner=self.dac, tie="VDD", port="VDD"),
            "dac_switch":  self.dac_switch,
            "trim":        tapped(self.trim_bank),
            "trim_switch": tapped(inventory.SWITCHES["switch_trim"]),
            **({"counter": tapped(capacitor(self.counter_units, 2.0, row=True))}
               if self.counter_units else {}),
        }

    def settings(self) -> dict:
        return {"core": self.core.settings(), "dac_fixed_units": self.dac_fixed_units,
                "dac_lsb_units": self.dac_lsb_units, "trim_side_um": self.trim_side_um,
                "counter_units": self.counter_units,
                "dac_switch": self.dac_switch.settings()}


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def netlist(design: Core | Lna, views: dict[str, str] | None = None) -> str:
    """The core or the block with the schematic of each part, or its view from views by cell."""
    parts = design.parts()
    cells = {name: part.cell for name, part in parts.items()}
    subcircuits = {}
    for part in parts.values():
        if views is not None:
            subcircuits.setdefault(part.cell, views[part.cell])
        else:
            subcircuits.setdefault(part.cell, module_of(part).netlist(part))
    block = design if isinstance(design, Lna) else None
    core = design.core if block else design
    return spice.render("lna.sp.j2", core=core, block=block,
                        cell=BLOCK_CELL if block else CELL, ports=BLOCK_PORTS if block else PORTS,
                        cells=cells, subcircuits=list(subcircuits.values()),
                        dac_bits=DAC_BITS, trim_bits=TRIM_BITS, generator="yanbal.lna")
