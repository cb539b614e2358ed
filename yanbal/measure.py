# ----------------------------------------------------------------------
# measure.py                figures of merit from simulated values
# ----------------------------------------------------------------------

import math


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------
# Balance
# ----------------------------------------------------------------------

def wrap_deg(angle_deg: float) -> float:
    """Into (-180, 180]."""
    if not math.isfinite(angle_deg):
        raise MeasureError(f"angle {angle_deg} is not a number")
    wrapped = (angle_deg + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else wrapped


def phase_imbalance_deg(outp_deg: float, outn_deg: float) -> float:
    """|wrap(OUTP - OUTN - 180)|, wrapped before the magnitude is taken."""
    return abs(wrap_deg(outp_deg - outn_deg - 180.0))


# ----------------------------------------------------------------------
# FoM1
# ----------------------------------------------------------------------

def fom1(gain_db: float, bandwidth_ghz: float, nf_db: float, power_mw: float) -> float:
    """Gain (amplitude) x BW (GHz) / ((F - 1) x Pdc (mW))."""
    values = {"gain_db": gain_db, "bandwidth_ghz": bandwidth_ghz, "nf_db": nf_db,
              "power_mw": power_mw}
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name} {value!r} is not a finite number")
    if nf_db <= 0:
        raise MeasureError(f"nf_db {nf_db} leaves no excess noise, F - 1 must be positive")
    if bandwidth_ghz <= 0:
        raise MeasureError(f"bandwidth_ghz {bandwidth_ghz} must be positive")
    if power_mw <= 0:
        raise MeasureError(f"power_mw {power_mw} must be positive")
    gain = 10 ** (gain_db / 20)
    excess = 10 ** (nf_db / 10) - 1
    return gain * bandwidth_ghz / (excess * power_mw)
