import re

NEEDED = ("iin", "iout", "vin", "vout", "gds1", "gm3", "gmb3", "gds3")


class HandCalcError(ValueError):
    pass


def parse_values(text):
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


# self-cascode output stack: g_out = gds3 gds1 / (gm3 + gmb3 + gds3 + gds1), error = g_out dV / I
# (the unit-mirror study, section 5)
def gain_err_pct(v):
    if v["iin"] <= 0:
        raise HandCalcError(f"input current {v['iin']} A is not positive")
    den = v["gm3"] + v["gmb3"] + v["gds3"] + v["gds1"]
    if den <= 0:
        raise HandCalcError("the top device's conductances do not add up to a positive sum")
    g_out = v["gds3"] * v["gds1"] / den
    return 100.0 * g_out * (v["vout"] - v["vin"]) / v["iin"]


def simulated_err_pct(v):
    return 100.0 * (v["iout"] / v["iin"] - 1.0)


# same sign and within rel, so a factor of 2 or a swapped sign fails
def agree(hand, sim, rel=0.3):
    if hand == 0 or sim == 0 or (hand > 0) != (sim > 0):
        return False
    return abs(hand / sim - 1.0) <= rel
