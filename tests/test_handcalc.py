import pytest

from conftest import run_ngspice
from sutmirrorlib import describe, handcalc, netlist

GOOD = {"iin": 1e-6, "iout": 1.0013e-6, "vin": 0.62, "vout": 0.76, "gds1": 1.6e-6,
        "gm3": 2.5e-5, "gmb3": 5.6e-6, "gds3": 1.8e-7}


def run_deck(tmp_path):
    cells = "".join(netlist.subckt(describe.load_cell(c, "sky130")) for c in ("unit_nmirror", "unit_pmirror"))
    return run_ngspice(tmp_path, "unit_nmirror_tt.sp", cells, "sky130A")


def test_hand_against_ngspice(tmp_path):
    v = handcalc.parse_values(run_deck(tmp_path))
    hand = handcalc.gain_err_pct(v)
    sim = handcalc.simulated_err_pct(v)
    print(f"hand {hand:.4f} %, ngspice {sim:.4f} %")
    assert handcalc.agree(hand, sim), f"hand {hand:.4f} % against ngspice {sim:.4f} %"


def test_factor_of_two_and_sign_fail():
    assert handcalc.agree(0.125, 0.133)
    assert not handcalc.agree(0.125, 0.25)      # a factor of 2
    assert not handcalc.agree(0.25, 0.125)      # and the other way round
    assert not handcalc.agree(0.125, -0.133)    # a swapped sign
    assert not handcalc.agree(0.125, 0.125 / 1.31)   # just past the 30 % band
    assert handcalc.agree(0.125, 0.125 / 1.29)


def test_drain_difference_sets_sign():
    v = dict(GOOD)
    assert handcalc.gain_err_pct(v) > 0
    v["vin"], v["vout"] = v["vout"], v["vin"]
    assert handcalc.gain_err_pct(v) < 0


def test_missing_value_fails():
    text = "\n".join(f"{k} = {v}" for k, v in GOOD.items() if k != "gds3")
    with pytest.raises(handcalc.HandCalcError, match="missing.*gds3"):
        handcalc.parse_values(text)


def test_garbled_value_fails():
    text = "\n".join(f"{k} = {v}" for k, v in GOOD.items()).replace("gm3 = 2.5e-05", "gm3 = 2.5e-0x")
    with pytest.raises(handcalc.HandCalcError, match="unparsed"):
        handcalc.parse_values(text)


def test_zero_current_fails():
    v = dict(GOOD, iin=0.0)
    with pytest.raises(handcalc.HandCalcError, match="not positive"):
        handcalc.gain_err_pct(v)
