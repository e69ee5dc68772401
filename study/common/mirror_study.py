import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np


class NotSettled(ValueError):
    pass


# VECTORS

def load(path):
    with open(path) as f:
        header = f.readline().lower().split()
        data = np.atleast_2d(np.loadtxt(f))
    return {name: data[:, j] for j, name in enumerate(header)}, data[:, 0]


# A band under a millionth of the largest current is below what the decks resolve (reltol 1e-4 to
# 1e-5), so such a step is refused like a zero one.
MIN_BAND = 1e-6


def settle(t, i, step_mid, initial_at, interpolate=False, final=None, hold=0.0):
    """Time from step_mid until i last leaves +-1 % of its own step around the final value.

    The final value is the last sample unless one is given. With interpolate the band crossing is
    placed linearly between the last sample outside and the next one, otherwise at the next sample.
    With hold, the waveform must stay in the band for at least that fraction of the record after
    step_mid.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != i.shape:
        raise ValueError(f"time and current do not match: {t.shape} samples against {i.shape}")
    if len(t) < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise ValueError("the waveform needs at least two finite samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase from sample to sample")
    if t[-1] <= step_mid:
        raise ValueError(f"the record ends at {t[-1]:.4g} s, before the step at {step_mid:.4g} s")
    if not t[0] <= initial_at <= step_mid:
        raise ValueError(f"the initial value is read at {initial_at:.4g} s, outside the record before the "
                         f"step ({t[0]:.4g} to {step_mid:.4g} s)")

    fin = i[-1] if final is None else final
    ini = np.interp(initial_at, t, i)
    band = 0.01 * abs(fin - ini)
    if not band > MIN_BAND * max(np.max(np.abs(i)), abs(fin)):
        raise ValueError(f"no step: initial value {ini:.6g}, final value {fin:.6g}, too close to define "
                         "a 1 % band")

    dev = np.abs(i - fin) - band
    out = np.where((dev > 0) & (t > step_mid))[0]
    if not len(out):
        return 0.0, ini, fin, band
    k = out[-1]

    # A waveform that reaches the band only at its last sample has not been seen to stay there,
    # so it is refused like one that ends outside.
    if k >= len(t) - 2:
        where = "is still outside" if k == len(t) - 1 else "enters only at"
        raise NotSettled(f"the waveform {where} the 1 % band ({fin:.4g} +- {band:.3g}) at its last "
                         f"sample, {t[-1]:.4g} s")

    if interpolate:
        tc = t[k] + (t[k + 1] - t[k]) * dev[k] / (dev[k] - dev[k + 1])
    else:
        tc = t[k + 1]

    # The last sample is taken as final, so a waveform still drifting at the end of the record can
    # look settled. A short hold in the band is refused for that reason.
    if t[-1] - tc < hold * (t[-1] - step_mid):
        raise NotSettled(f"the waveform enters the 1 % band ({fin:.4g} +- {band:.3g}) {tc - step_mid:.4g} s "
                         f"after the step and holds it for {t[-1] - tc:.4g} s, less than {hold:.0%} of the "
                         f"{t[-1] - step_mid:.4g} s recorded after the step")
    return tc - step_mid, ini, fin, band


def knee(v, i, fit, slope_at, below_fit_only=False):
    """Lowest output voltage from which Iout stays within 1 % of the saturation line fitted over fit."""
    sel = (v >= fit[0]) & (v <= fit[1])
    k, c = np.polyfit(v[sel], i[sel], 1)
    line = k * v + c
    low = i < 0.99 * line
    if below_fit_only:
        low &= v < fit[0]
    bad = np.where(low)[0]
    if len(bad) and bad[-1] == len(v) - 1:
        raise ValueError(f"Iout is still below its saturation line at the end of the sweep, {v[-1]:.3g} V")
    vk = v[bad[-1] + 1] if len(bad) else v[0]
    return vk, k / np.polyval([k, c], slope_at)   # knee, slope in 1/V at slope_at


def knee_at_load(v, i, v_load):
    """Lowest output voltage from which Iout stays within 1 % of Iout at v_load, up to v_load.

    v is the output voltage from the device's own rail, rising; the crossing is interpolated.
    """
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.ndim != 1 or v.shape != i.shape or len(v) < 2 or np.any(np.diff(v) <= 0):
        raise ValueError("the output sweep needs rising voltages, one current each")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError("the output sweep holds a value that is not a number")
    if not v[0] <= v_load <= v[-1]:
        raise ValueError(f"the load's voltage {v_load:.4g} V is outside the sweep, {v[0]:.4g} to {v[-1]:.4g} V")
    ref = np.interp(v_load, v, i)
    if ref == 0:
        raise ValueError(f"no output current at the load's voltage, {v_load:.4g} V")
    keep = v < v_load
    v = np.append(v[keep], v_load)
    dev = np.append(np.abs(i[keep] / ref - 1), 0.0) - 0.01
    out = np.where(dev > 0)[0]
    if not len(out):
        raise ValueError(f"Iout is within 1 % of its value at {v_load:.4g} V down to the sweep's start, "
                         f"{v[0]:.4g} V, so the knee is below the sweep")
    k = out[-1]
    return v[k] + (v[k + 1] - v[k]) * dev[k] / (dev[k] - dev[k + 1])


def ngspice_version():
    text = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    found = re.search(r"ngspice-\d+(?:\.\d+)*", text)
    if not found:
        raise SystemExit("ngspice --version did not print a version")
    return found.group(0)


# STUDY FOLDER

@dataclass
class Study:
    folder: str
    kit: str              # kit folder under PDK_ROOT
    kit_files: tuple      # files the decks load, relative to PDK_ROOT
    decks: tuple          # deck names, {PDK_ROOT} substituted when staged
    includes: tuple
    device_name: str      # regex with one group, the device name in cells.spice
    length_unit: str      # suffix of w= and l= in cells.spice
    rail_device: str      # rail-side device of one side
    avt: dict             # V um per polarity

    @property
    def run(self):
        return os.path.join(self.folder, "run", "study")

    @property
    def work(self):
        return os.path.join(self.run, "work")

    def pdk_root(self):
        root = os.environ.get("PDK_ROOT", "")
        if not root:
            raise SystemExit(f"PDK_ROOT is not set: set it to the folder that holds {self.kit}")
        for f in self.kit_files:
            if not os.path.isfile(os.path.join(root, f)):
                raise SystemExit(f"no {self.kit} under PDK_ROOT={root} (missing {f})")
        return root

    def stage(self, root):
        shutil.rmtree(self.run, ignore_errors=True)
        os.makedirs(self.work)
        for deck in self.decks:
            with open(os.path.join(self.folder, deck)) as f:
                text = f.read()
            with open(os.path.join(self.run, deck), "w") as f:
                f.write(text.replace("{PDK_ROOT}", root))
        for inc in self.includes:
            shutil.copy(os.path.join(self.folder, inc), self.run)

    def simulate(self, jobs):
        env = dict(os.environ, OMP_NUM_THREADS="1")

        def ngspice(deck):
            log = os.path.splitext(deck)[0] + ".log"
            with open(os.path.join(self.work, log), "w") as f:
                rc = subprocess.call(["ngspice", "-b", deck], cwd=self.run, env=env,
                                     stdout=f, stderr=subprocess.STDOUT)
            return deck, log, rc

        with ThreadPoolExecutor(jobs) as pool:
            for deck, log, rc in pool.map(ngspice, self.decks):
                if rc != 0:
                    raise SystemExit(f"ngspice {deck} failed, see run/study/work/{log}")

    def clean(self):
        shutil.rmtree(self.run)
        try:
            os.rmdir(os.path.dirname(self.run))     # run/ stays while the probe deck uses it
        except OSError:
            pass

    # CELLS

    def devices(self, cell):
        with open(os.path.join(self.folder, "cells.spice")) as f:
            text = f.read()
        body = re.search(rf"\.subckt {cell} .*?\.ends", text, re.S)
        if not body:
            raise SystemExit(f"no subcircuit {cell} in cells.spice")
        unit = self.length_unit
        line_re = re.compile(rf"X{self.device_name}\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+"
                             rf"w=(\S+){unit}\s+l=(\S+){unit}.*?\bm=(\S+)")
        devs = []
        for line in body.group(0).splitlines():
            m = line_re.match(line)
            if m:   # (name, source, w, l, multiplier)
                devs.append((m.group(1), m.group(4), float(m.group(5)), float(m.group(6)), float(m.group(7))))
        return devs

    def area_sigma(self, cell, pol):
        devs = self.devices(cell)
        area = sum(w * l * k for _, _, w, l, k in devs)
        rail = "VSS" if pol == "n" else "VDD"
        # Count only the rail-side device of one side, because the top device of the self-cascode
        # enters the mismatch with weight 1/(1+m).
        a1 = sum(w * l * k for name, s, w, l, k in devs if name == self.rail_device and s == rail)
        n, ut = 1.3, 0.02585
        sig = np.sqrt(2) * self.avt[pol] / np.sqrt(a1) / (n * ut)     # weak inversion, 27 C: upper bound
        return area, a1, sig, int(sum(k for *_, k in devs))
