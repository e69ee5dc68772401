"""Hand calculation of a self-cascode mirror's gain error, from operating-point
parameters (the unit-mirror study, section 5).

The output side's bottom device (gds1) sits under the top device (gm3, gmb3, gds3);
the two drains differ by dV = Vout - Vin. The output conductance of the stack is

    g_out = gds3 gds1 / (gm3 + gmb3 + gds3 + gds1)

and the gain error is g_out dV / I, in %.
"""
import re

NEEDED = ("iin", "iout", "vin", "vout", "gds1", "gm3", "gmb3", "gds3")


class HandCalcError(ValueError):
    pass


def parse_values(text):
    """'name = number' lines -> dict; every NEEDED name must be there exactly once."""
    vals = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$", line)
        if not m or m.group(1) not in NEEDED:
            continue
        name, raw = m.groups()
        if name in vals:
            raise HandCalcError(f"{name} printed twice")
        try:
            vals[name] = float(raw)
        except ValueError:
            raise HandCalcError(f"{name}: unparsed value {raw!r}") from None
    missing = [n for n in NEEDED if n not in vals]
    if missing:
        raise HandCalcError(f"missing from the run's output: {', '.join(missing)}")
    return vals


def gain_err_pct(v):
    """Hand-calculated gain error (%) of the self-cascode mirror at the operating point."""
    if v["iin"] <= 0:
        raise HandCalcError(f"input current {v['iin']} A is not positive")
    den = v["gm3"] + v["gmb3"] + v["gds3"] + v["gds1"]
    if den <= 0:
        raise HandCalcError("the top device's conductances do not add up to a positive sum")
    g_out = v["gds3"] * v["gds1"] / den
    return 100.0 * g_out * (v["vout"] - v["vin"]) / v["iin"]


def simulated_err_pct(v):
    return 100.0 * (v["iout"] / v["iin"] - 1.0)


def agree(hand, sim, rel=0.3):
    """Same sign, and within rel of each other (a factor of 2 or a swapped sign fails)."""
    if hand == 0 or sim == 0 or (hand > 0) != (sim > 0):
        return False
    return abs(hand / sim - 1.0) <= rel
