import math
import sys

import numpy as np

path, tag, t_mid = sys.argv[1], sys.argv[2], float(sys.argv[3])
names = ["10n->100n", "100n->1u", "1u->100n", "900n->1u"]
data = np.loadtxt(path, skiprows=1)
t = data[:, 0]

# one column per output branch
for k in range(1, data.shape[1]):
    i = data[:, k]
    i0 = np.interp(t_mid - 0.1e-6, t, i)
    i1 = i[-1]
    stp = i1 - i0
    y = (i - i0) / stp                      # 0 before, 1 at the end
    after = t >= t_mid
    os_pct = (y[after].max() - 1) * 100

    # A crossing counts only when the current passes from below the final value - 0.1 % of the
    # step to above the final value + 0.1 % of the step, or back.
    st = 0
    crossings = 0
    for v in y[after]:
        s = 1 if v > 1.001 else (-1 if v < 0.999 else 0)
        if s and st and s != st:
            crossings += 1
        if s:
            st = s

    # 1 % settling from the midpoint
    out = np.abs(y - 1) > 0.01
    idx = np.nonzero(out & after)[0]
    t_set = (t[idx[-1] + 1] - t_mid) if len(idx) else 0.0

    # damping ratio of a pure second-order step with this overshoot
    if os_pct >= 100:
        zs = "n/a (overshoot >= 100 %, large signal)"
    elif os_pct > 0.01:
        lo = math.log(os_pct / 100)
        zeta = -lo / math.sqrt(math.pi ** 2 + lo ** 2)
        zs = f"{zeta:.2f}"
    else:
        zs = ">=1 (no overshoot)"

    print(f"{tag} step {names[k-1]}: i0={i0*1e9:.2f} nA i1={i1*1e9:.2f} nA step={stp*1e9:.2f} nA "
          f"band=+-{abs(stp)*1e7:.3f} nA window_us={(t[-1]-t_mid)*1e6:.1f} overshoot_pct={os_pct:.2f} "
          f"crossings={crossings} settle_1pct_us={t_set*1e6:.3f} zeta_from_overshoot={zs}")
