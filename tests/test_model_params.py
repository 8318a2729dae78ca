"""Tests of scripts/model_params.py's key for the mismatch-free step run that the samples of a corner share."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import model_params as mp  # noqa: E402

HEAD = """* tt sample {n}
.param MC_MM_SWITCH={mm}
.param MC_PR_SWITCH=0
.include /kit/models.spice
.option seed={n}
.temp 27
.param vdd=1.8
.include /runs/model/tt_sample_{n}/cells.spice
vin a 0 {v}
.tran 20n 1u
"""
NET = ".subckt ota1 a b\nr1 a b 1k\n.ends\n"
SRC = {"benches/int1_fixture.inc": "* fixture\n", "circuits/sc1.spice": "* sc1\n"}


def key(n=1, mm=0, v=0.9, net=NET, src=SRC):
    return mp.shared_key(HEAD.format(n=n, mm=mm, v=v), net, src)


def test_samples_of_a_corner_share_the_key():
    # only the comment line, the seed and the run folder's netlist path differ between samples
    assert key(n=1) == key(n=2) == key(n=3)
    # the netlist's comment lines name the bench (model, top); the cells are the same
    assert key(net="* The cells of bench model\n" + NET) == key(net="* The cells of bench top\n" + NET)


def test_the_circuit_or_stimulus_changes_the_key():
    base = key()
    assert key(v=0.91) != base                                    # the deck's own text
    assert key(net=NET.replace("1k", "2k")) != base               # the netlist (a planted fault's copy)
    assert key(src={**SRC, "circuits/sc1.spice": "* sc1 swapped\n"}) != base   # an include file
    assert key(src={**SRC, "circuits/extra.spice": ""}) != base    # one more include file
    assert key(net=NET + ".subckt buf a b\nr1 a b 1\n.ends\n") != base   # one more cell


def test_mismatch_free():
    assert mp.mismatch_free(HEAD.format(n=1, mm=0, v=0.9))
    assert not mp.mismatch_free(HEAD.format(n=1, mm=1, v=0.9))
    assert not mp.mismatch_free(HEAD.format(n=1, mm=0, v=0.9).replace("MC_PR_SWITCH=0", "MC_PR_SWITCH=1"))
    assert not mp.mismatch_free("vin a 0 1\n")


def test_a_mismatch_draw_is_never_shared():
    with pytest.raises(mp.ParamError):
        key(mm=1)
    with pytest.raises(mp.ParamError):
        mp.shared_key(HEAD.format(n=1, mm=0, v=0.9).replace("MC_PR_SWITCH=0", "MC_PR_SWITCH=1"), NET, SRC)
    with pytest.raises(mp.ParamError):
        mp.shared_key("vin a 0 1\n.tran 1n 1u\n", NET, SRC)        # no switch lines at all


# ---- integrator 1's figures from segment drifts (volts per integration)
A1 = 0.22       # a1'
VFS = 0.9


def drifts(off=1e-3, up=0.45, um=-0.45, g=1.0, step=1.25e-3):
    """Drifts a circuit with these figures gives: a1' (v_in + off + trim - y VFS)."""
    return {
        "half_p": A1 * (up + off), "half_m": A1 * (um + off), "ext": A1 * (g * 0.45 + off),
        "short": A1 * off, "trim_p": A1 * (off + 15 * step), "trim_m": A1 * (off - 15 * step),
        "dac_hi": A1 * (off - VFS), "dac_lo": A1 * (off + VFS),
    }


def test_int1_figures_known_answer():
    f = mp.int1_figures(drifts(off=1e-3, up=0.452, um=-0.449, g=0.998, step=1.3e-3), VFS)
    assert f["a1_meas"] == pytest.approx(A1, rel=1e-9)
    assert f["off1"] == pytest.approx(1e-3, rel=1e-9)
    assert f["u_half_p"] == pytest.approx(0.452, rel=1e-9)
    assert f["u_half_m"] == pytest.approx(-0.449, rel=1e-9)
    assert f["g_in"] == pytest.approx(0.998, rel=1e-9)
    assert f["trim_step"] == pytest.approx(1.3e-3, rel=1e-9)


def test_int1_figures_signs():
    # a negative offset and a trim DAC that steps the other way are read with their signs
    f = mp.int1_figures(drifts(off=-2e-3, step=-1.2e-3), VFS)
    assert f["off1"] == pytest.approx(-2e-3, rel=1e-9)
    assert f["trim_step"] == pytest.approx(-1.2e-3, rel=1e-9)


def test_int1_figures_refuse_a_reversed_path():
    d = drifts()
    d["dac_hi"], d["dac_lo"] = d["dac_lo"], d["dac_hi"]            # decision path reversed
    with pytest.raises(mp.ParamError):
        mp.int1_figures(d, VFS)
    d = drifts()
    d["half_p"], d["half_m"] = d["half_m"], d["half_p"]            # half references swapped
    with pytest.raises(mp.ParamError):
        mp.int1_figures(d, VFS)
    d = drifts()
    del d["short"]                                                 # a segment not read
    with pytest.raises(KeyError):
        mp.int1_figures(d, VFS)


def test_int1_drifts_reads_each_segment_after_the_lead():
    # a synthetic x1: in read segment j of run int1b, x1 ramps by (j + 1) mV per cycle from the end of its
    # reset (2.9 us into the segment, when irst falls) to the next segment's (the last read is 2.8 us into it)
    import numpy as np
    t = np.arange(0.0, (mp.LEAD + 4) * mp.TSEG + mp.T, 0.1e-6)
    x1 = np.zeros_like(t)
    for j in range(4):
        t0 = (mp.LEAD + j) * mp.TSEG + 2.9e-6
        m = (t >= t0) & (t < t0 + mp.TSEG)
        x1[m] = (j + 1) * 1e-3 * (t[m] - t0) / mp.T
    d = mp.int1_drifts(list(t), list(x1), "int1b")
    names = [s[0] for s in mp.INT1_RUNS["int1b"]]
    for j, name in enumerate(names):
        assert d[name] == pytest.approx((j + 1) * 1e-3, rel=1e-6)
