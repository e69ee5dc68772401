import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from common.mirror_study import settle

NAMES = ["10n->100n", "100n->1u", "1u->100n", "900n->1u"]
T_BEFORE = 0.1e-6               # initial value read this long before the step midpoint
HOLD = 0.5                      # share of the window after the step that must stay in the band


def fail(message):
    raise SystemExit(f"settle.py: {message}")


def read_table(path):
    try:
        with open(path) as f:
            header = f.readline().split()
            rows = [line for line in f if line.strip()]
        if not rows:
            fail(f"{path} holds no samples")
        data = np.atleast_2d(np.loadtxt(rows))
    except (OSError, ValueError) as err:
        fail(f"cannot read {path}: {err}")
    if len(header) != data.shape[1] or data.shape[1] != 1 + len(NAMES):
        fail(f"{path} has {len(header)} names and {data.shape[1]} columns, expected time and "
             f"{len(NAMES)} currents ({', '.join(NAMES)})")
    return data


def damping(os_pct):
    if os_pct >= 100:
        return "n/a (overshoot >= 100 %, large signal)"
    if os_pct > 0.01:
        lo = math.log(os_pct / 100)
        return f"{-lo / math.sqrt(math.pi ** 2 + lo ** 2):.2f}"
    return ">=1 (no overshoot)"


def main(argv):
    if len(argv) != 4:
        fail("usage: settle.py TABLE TAG T_MID")
    path, tag = argv[1], argv[2]
    try:
        t_mid = float(argv[3])
    except ValueError:
        fail(f"step midpoint {argv[3]!r} is not a number")

    data = read_table(path)
    t = data[:, 0]

    # one column per output branch
    lines = []
    for name, i in zip(NAMES, data[:, 1:].T):
        try:
            t_set, i0, i1, band = settle(t, i, t_mid, t_mid - T_BEFORE, hold=HOLD)
        except ValueError as err:
            fail(f"{path}, step {name}: {err}")
        stp = i1 - i0
        y = (i - i0) / stp                      # 0 before, 1 at the end
        after = t >= t_mid
        os_pct = (y[after].max() - 1) * 100

        # A crossing counts only when the current passes from below the final value - 0.1 % of the
        # step to above the final value + 0.1 % of the step, or back.
        state = 0
        crossings = 0
        for v in y[after]:
            s = 1 if v > 1.001 else (-1 if v < 0.999 else 0)
            if s and state and s != state:
                crossings += 1
            if s:
                state = s

        lines.append(f"{tag} step {name}: i0={i0*1e9:.2f} nA i1={i1*1e9:.2f} nA step={stp*1e9:.2f} nA "
                     f"band=+-{band*1e9:.3f} nA window_us={(t[-1]-t_mid)*1e6:.1f} overshoot_pct={os_pct:.2f} "
                     f"crossings={crossings} settle_1pct_us={t_set*1e6:.3f} zeta_from_overshoot={damping(os_pct)}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
