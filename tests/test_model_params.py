"""Tests of scripts/model_params.py: the nominal header of the step run, and integrator 1's figures from segment drifts."""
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


def test_nominal_switches_the_mismatch_draw_off():
    # the step run (a difference of two steps' charge errors) runs the corner's nominal circuit, in the
    # sample's own run folder (nothing is shared between run folders)
    out = mp.nominal(HEAD.format(n=3, mm=1, v=0.9))
    assert ".param MC_MM_SWITCH=0" in out.splitlines()
    assert ".param MC_MM_SWITCH=1" not in out
    assert ".option seed=3" in out          # the rest of the header is kept


def test_nominal_refuses_a_header_without_one_switch_line():
    with pytest.raises(mp.ParamError):
        mp.nominal("vin a 0 1\n")
    with pytest.raises(mp.ParamError):
        mp.nominal(HEAD.format(n=1, mm=1, v=0.9) + ".param MC_MM_SWITCH=1\n")


def test_nothing_is_shared_between_run_folders():
    # the store of simulations shared between run folders is gone: each bench makes its own runs
    for name in ("run_deck_shared", "shared_key", "SHARED_DIR", "project_sources"):
        assert not hasattr(mp, name)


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
    # a synthetic x1: in read segment j of run int1, x1 ramps by (j + 1) mV per cycle from the end of its
    # reset (2.9 us into the segment, when irst falls) to the next segment's (the last read is 2.8 us into it)
    import numpy as np
    n = len(mp.INT1_RUNS["int1"])
    t = np.arange(0.0, (mp.LEAD + n) * mp.TSEG + mp.T, 0.1e-6)
    x1 = np.zeros_like(t)
    for j in range(n):
        t0 = (mp.LEAD + j) * mp.TSEG + 2.9e-6
        m = (t >= t0) & (t < t0 + mp.TSEG)
        x1[m] = (j + 1) * 1e-3 * (t[m] - t0) / mp.T
    d = mp.int1_drifts(list(t), list(x1), "int1")
    names = [s[0] for s in mp.INT1_RUNS["int1"]]
    for j, name in enumerate(names):
        assert d[name] == pytest.approx((j + 1) * 1e-3, rel=1e-6)


# ---- progress of a long run (make sim): the paused transient's "simulated_to" lines read as they come
def test_last_simulated_reads_the_latest_pause():
    assert mp.last_simulated("simulated_to = 1.6e-05\n") == pytest.approx(16e-6)
    # in order of appearance, not the largest
    assert mp.last_simulated("simulated_to = 9e-05\nsimulated_to = 2e-05\n") == pytest.approx(2e-5)
    assert mp.last_simulated("Doing analysis at TEMP = 27.000000\n") is None
    assert mp.last_simulated("") is None


def test_progress_line_known_answer():
    line = mp.progress_line("top", 483e-6, 966e-6, 0.0)
    assert line.startswith("top: simulated 483.0 of 966.0 us (50.0 %) at ")
    assert mp.progress_line("x", 1e-6, None, 0.0).startswith("x: simulated 1.0 us at ")


PAUSED = """1 : condition met: stop  when time > 1.6e-05
doAnalyses: pause requested
run simulation interrupted
simulated_to = 1.6e-05
2 : condition met: stop  when time > 3.2e-05
doAnalyses: pause requested
simulation interrupted
simulated_to = 3.2e-05
done_to = 4e-05
"""


def test_paused_ok_takes_its_own_pauses():
    mp.paused_ok(PAUSED, 40e-6, "d.sp", "d.log")


def test_paused_ok_refuses_an_interruption_that_is_not_a_pause():
    with pytest.raises(mp.ParamError, match="interrupted 3 times for 2 pauses"):
        mp.paused_ok(PAUSED + "simulation interrupted\n", 40e-6, "d.sp", "d.log")


def test_paused_ok_refuses_a_short_or_unfinished_run():
    with pytest.raises(mp.ParamError, match="did not reach"):
        mp.paused_ok(PAUSED, 50e-6, "d.sp", "d.log")
    with pytest.raises(mp.ParamError, match="did not reach"):
        mp.paused_ok(PAUSED.replace("done_to = 4e-05\n", ""), 40e-6, "d.sp", "d.log")


# ---- the block simulations a model run starts: each once, the integrator-1 run first
def test_block_runs_name_each_simulation_once():
    assert len(mp.BLOCK_RUNS) == len(set(mp.BLOCK_RUNS)) == 5
    assert mp.BLOCK_RUNS[:1] == list(mp.INT1_RUNS) == ["int1"]
    assert set(mp.BLOCK_RUNS[1:]) == {"step", "comp", "swing", "noise"}
    # every segment the model reads is in the run once
    names = [s[0] for s in mp.INT1_RUNS["int1"]]
    assert sorted(names) == sorted(set(names)) and len(names) == 8
