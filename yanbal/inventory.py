# ----------------------------------------------------------------------
# inventory.py              signed-off primitive sizes of the library
# ----------------------------------------------------------------------

from yanbal.primitives import gate_switch, mim, mimstack, mirror, nfet, resistor, ring, switch


# ----------------------------------------------------------------------
# Signed-off primitive sizes
# ----------------------------------------------------------------------
# The mirror unit, the 5 um body of the first RF devices and its
# successor of short fingers, then the switch of the phase-trim bank and
# the gate switch of a DAC bit, the NMOS turnaround mirror, the PMOS DAC
# of the block with its bits switched at their gates and the group that
# feeds the CG replica, the wide DAC that it replaced, the MIM arrays
# and the poly resistor arrays.

NFETS = {
    "nfet_unit":     nfet.Nfet(finger_width_um=1.0, length_um=0.5,  fingers=2,  dummies=1, bus_width_um=0.4),
    "nfet_rf":       nfet.Nfet(finger_width_um=5.0, length_um=0.15, fingers=24, dummies=2, bus_width_um=0.8),
    "nfet_rf_short": nfet.Nfet(finger_width_um=1.5, length_um=0.15, fingers=80, dummies=2, bus_width_um=0.8,
                               gate_row_um=0.8),
}
SWITCHES = {
    "switch_trim":   switch.Switch(finger_width_um=2.0, length_um=0.15, fingers=4, dummies=1),
}
GATE_SWITCHES = {
    "gate_switch":   gate_switch.GateSwitch(finger_width_um=0.5, length_um=0.15, fingers=2, dummies=1),
}
DAC = mirror.Mirror(polarity="p", finger_width_um=4.0, length_um=1.0, unit_fingers=2,
                    reference_units=8,
                    groups=(("FIXED", 16), ("BIT0", 2), ("BIT1", 4), ("BIT2", 8), ("BIT3", 16),
                            ("CG", 26)),
                    gated=("BIT0", "BIT1", "BIT2", "BIT3"))

# The DAC before its range was fitted to the codes in use, twice the
# LSB and a top past the CS gain peak
DAC_WIDE = mirror.Mirror(polarity="p", finger_width_um=4.0, length_um=1.0, unit_fingers=2,
                         reference_units=8,
                         groups=(("FIXED", 10), ("BIT0", 4), ("BIT1", 8), ("BIT2", 16), ("BIT3", 32),
                                 ("CG", 26)),
                         gated=("BIT0", "BIT1", "BIT2", "BIT3"))
MIRRORS = {
    "mirror_turn":     mirror.Mirror(polarity="n", finger_width_um=2.0, length_um=1.0, unit_fingers=2,
                                     reference_units=4, groups=(("OUT", 4),)),
    "mirror_dac":      ring.Ring(kind="ntap", inner=DAC, tie="VDD", port="VDD"),
    "mirror_dac_wide": ring.Ring(kind="ntap", inner=DAC_WIDE, tie="VDD", port="VDD"),
}

# MIM arrays: the phase-trim bank of binary groups and a coupling array
# of the size class of the CS input capacitor
MIMS = {
    "mim_trim":      ring.Ring(kind="ptap", tie="VSS", port="VSS",
                               inner=mim.MimArray(width_um=3.0, length_um=3.0, rows=1, columns=7,
                                                  groups=(("BIT0", 1), ("BIT1", 2), ("BIT2", 4)))),
    "mim_coupling":  ring.Ring(kind="ptap", tie="VSS", port="VSS",
                               inner=mim.MimArray(width_um=10.0, length_um=10.0, rows=4, columns=5,
                                                  groups=(("C", 20),))),
}

# Coupling arrays of the same 4.3 pF with less plate to VSS: stacked
# cap_mim_m3_1 and cap_mim_m3_2 sites, and cap_mim_m3_2 units alone
COUPLINGS = {
    "mim_stack":     ring.Ring(kind="ptap", tie="VSS", port="VSS",
                               inner=mimstack.StackArray(kind="stack", width_um=10.0, length_um=10.0,
                                                         rows=2, columns=5)),
    "mim2_coupling": ring.Ring(kind="ptap", tie="VSS", port="VSS",
                               inner=mimstack.StackArray(kind="mim2", width_um=10.0, length_um=10.0,
                                                         rows=4, columns=5)),
}

# Benches of the three coupling arrays, all on one deck template
COUPLING_BENCHES = {
    "coupling_mim1":  MIMS["mim_coupling"],
    "coupling_mim2":  COUPLINGS["mim2_coupling"],
    "coupling_stack": COUPLINGS["mim_stack"],
}

# Poly resistor arrays: a high_po load and an xhigh_po bias resistor
RESISTORS = {
    "resistor_load": ring.Ring(kind="ptap", tie="VSS", port="VSS",
                               inner=resistor.ResistorArray(kind="high", length_um=1.0, series=1,
                                                            parallel=4)),
    "resistor_bias": ring.Ring(kind="ptap", tie="VSS", port="VSS",
                               inner=resistor.ResistorArray(kind="xhigh", length_um=2.0, series=4,
                                                            parallel=1)),
}

# Rings judged by DRC and LVS alone
RINGS = {
    "ring_nfet_rf":       ring.Ring(kind="ptap", inner=NFETS["nfet_rf"], tie="B", port="VSS"),
    "ring_nfet_rf_short": ring.Ring(kind="ptap", inner=NFETS["nfet_rf_short"], tie="B", port="VSS"),
    "ring_switch_trim":   ring.Ring(kind="dnw", inner=SWITCHES["switch_trim"], tie="VSS", port="BODY"),
}


def benched() -> dict[str, object]:
    return {**NFETS, **SWITCHES, **GATE_SWITCHES, **MIRRORS, **MIMS, **RESISTORS}


def primitives() -> dict[str, object]:
    return {**benched(), **COUPLINGS, **RINGS}
