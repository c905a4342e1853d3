"""The benches' HBM source against the waveform limits of ANSI/ESDA/JEDEC JS-001
(Human Body Model (HBM) - Component Level, waveform specification table, at
1000 V). The standard itself was not read: the limits used are those in
ziguard.benches.hbm_source.JS001_1KV, as a tester maker's published HBM
parameters summarise the table (short: Ips 0.67 A +/- 10 %, rise 2-10 ns, decay
150 +/- 20 ns, ringing < 15 %; 500 Ohm: Ipr 375-550 mA, rise 5-25 ns)."""
import math

import numpy as np
import pytest

from ziguard.benches import hbm_source as hs
from ziguard.benches.common import BenchError

SRC = hs.SOURCE


@pytest.fixture(scope="module")
def figs(tmp_path_factory):
    root = tmp_path_factory.mktemp("hbmsrc")
    return {"short": hs.characterise(1e-3, 1000.0, root), "500": hs.characterise(500.0, 1000.0, root)}


@pytest.mark.flow
def test_short_meets_js001(figs):
    assert hs.js001_failures(figs["short"], "short") == []


@pytest.mark.flow
def test_500ohm_meets_js001(figs):
    assert hs.js001_failures(figs["500"], "500") == []


@pytest.mark.flow
def test_peak_against_closed_form(figs):
    # Series RLC (strays left out) in closed form, and V / R_total: each within
    # 10 % or 15 %, so a factor of 2 or a wrong load is caught.
    for load, r in (("short", SRC.r_ohm), ("500", SRC.r_ohm + 500.0)):
        ipk = figs[load]["ipk_a"]
        assert ipk == pytest.approx(hs.rlc_peak(1000.0, r, SRC.l_h, SRC.c_f), rel=0.10)
        assert ipk == pytest.approx(1000.0 / r, rel=0.15)
        # ngspice's own meas max agrees with the numpy peak of the written waveform
        assert figs[load]["ipk_meas_a"] == pytest.approx(ipk, rel=1e-3)


@pytest.mark.flow
def test_decay_against_rc(figs):
    # After the peak the pulse decays with tau = R_total * C (150 ns, 200 ns).
    assert figs["short"]["t_decay_s"] == pytest.approx(SRC.r_ohm * SRC.c_f, rel=0.10)
    assert figs["500"]["t_decay_s"] == pytest.approx((SRC.r_ohm + 500) * SRC.c_f, rel=0.10)
    # rise of the series L/R (2.2 L/R for 10-90 %) bounds the simulated rise from above
    assert figs["short"]["t_rise_s"] < 2.2 * SRC.l_h / SRC.r_ohm * 1.05
    assert figs["short"]["t_rise_s"] > 0.5 * 2.2 * SRC.l_h / SRC.r_ohm


# ---- the limit check itself: just past each limit, each side, fails ------------
GOOD_SHORT = {"v": 1000.0, "ipk_a": 0.66, "t_rise_s": 6e-9, "t_decay_s": 150e-9, "i_min_a": 0.0}
GOOD_500 = {"v": 1000.0, "ipk_a": 0.45, "t_rise_s": 12e-9, "i_min_a": 0.0}


def test_good_figures_pass():
    assert hs.js001_failures(GOOD_SHORT, "short") == []
    assert hs.js001_failures(GOOD_500, "500") == []


@pytest.mark.parametrize("load,good", [("short", GOOD_SHORT), ("500", GOOD_500)])
def test_just_past_each_limit_fails(load, good):
    for key, (lo, hi) in hs.JS001_1KV[load].items():
        if key == "ringing":
            f = dict(good, i_min_a=-(hi * 1.01) * good["ipk_a"])
            assert hs.js001_failures(f, load), "ringing past 15 % passed"
            continue
        for x in (lo * 0.99, hi * 1.01):
            f = dict(good, **{key: x})
            assert hs.js001_failures(f, load), f"{key}={x} passed"
        for x in (lo * 1.01, hi * 0.99):
            f = dict(good, **{key: x})
            assert hs.js001_failures(f, load) == [], f"{key}={x} failed"


def test_missing_or_nan_figure_fails():
    f = dict(GOOD_SHORT)
    del f["t_decay_s"]
    assert hs.js001_failures(f, "short")
    assert hs.js001_failures(dict(GOOD_SHORT, t_rise_s=float("nan")), "short")


def test_peak_current_limit_scales_with_voltage():
    f = dict(GOOD_SHORT, v=2000.0)          # 0.66 A at 2 kV is half the needed peak
    assert hs.js001_failures(f, "short")


# ---- waveform figures on made-up waveforms ----------------------------------------
def _pulse(t, tr=5e-9, td=150e-9):
    return (1 - np.exp(-t / tr)) * np.exp(-t / td)


def test_rise_and_decay_on_known_pulse():
    t = np.linspace(0, 1e-6, 200001)
    i = _pulse(t)
    ipk, tpk = hs.peak(t, i)
    assert ipk == pytest.approx(i.max())
    # reference crossings by brute force on the same samples
    k10 = np.argmax(i >= 0.1 * ipk)
    k90 = np.argmax(i >= 0.9 * ipk)
    assert hs.rise_time(t, i) == pytest.approx(t[k90] - t[k10], abs=2e-11)
    after = np.nonzero(i[np.argmax(i):] >= math.exp(-1) * ipk)[0][-1] + np.argmax(i)
    assert hs.decay_time(t, i) == pytest.approx(t[after] - tpk, abs=2e-11)


def test_peak_is_max_not_min_in_both_orders():
    t = np.linspace(0, 1, 5)
    assert hs.peak(t, [0, 2.0, -3.0, 1.0, 0])[0] == 2.0
    assert hs.peak(t, [0, -3.0, 2.0, 1.0, 0])[0] == 2.0
    assert hs.peak(t, [0, 1.0, 3.0, 2.0, 0])[0] == 3.0
    assert hs.peak(t, [0, 3.0, 1.0, 2.0, 0])[0] == 3.0


def test_swapped_edge_is_not_a_rise():
    # a falling-only waveform has no rising edge before its peak
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(BenchError):
        hs.rise_time(t, np.exp(-t / 150e-9))
    # a pulse that never decays has no decay time
    with pytest.raises(BenchError):
        hs.decay_time(t, 1 - np.exp(-t / 5e-9))
    # the rise time of a slow edge is longer than that of a fast one (sense)
    tf = hs.rise_time(t, _pulse(t, 2e-9))
    ts = hs.rise_time(t, _pulse(t, 20e-9))
    assert ts > 3 * tf


def test_garbled_waveforms_raise():
    with pytest.raises(BenchError):
        hs.peak([0, 1], [0, 1])
    with pytest.raises(BenchError):
        hs.peak([0, 1, 2], [0, -1, 0])        # no positive peak
    with pytest.raises(BenchError):
        hs.peak([0, 1, 2, 3], [0, 1, 0])      # ragged


def test_closed_form_matches_small_numeric_integration():
    # the closed form against a plain time-stepped RLC, so the formula itself is checked
    r, l, c, v = 1500.0, 7.5e-6, 100e-12, 1000.0
    dt = 1e-11
    q, i, best = c * v, 0.0, 0.0
    for _ in range(20000):
        di = (q / c - r * i) / l
        i += di * dt
        q -= i * dt
        best = max(best, i)
    assert hs.rlc_peak(v, r, l, c) == pytest.approx(best, rel=0.01)
