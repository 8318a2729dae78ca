"""Known answers for the external-input gain (scripts/input_post.py)."""
import pytest

import input_post as ip
import trim_post as tp
import wrdata
from test_trim_post import synth


def drifts_for(gain_by_pair, off_mv=0.7, half=450.0):
    offs = [off_mv + half, off_mv - half]
    for k, u in enumerate(ip.U_EXT):
        offs.append(off_mv + gain_by_pair[k // 2] * u * 1e3)
    return offs


def run(offs):
    t, x = synth(offs, lead=ip.LEAD)
    return ip.figures(tp.segment_drifts(t, x, ip.NSEG, lead=ip.LEAD))


def test_right_path():
    f = run(drifts_for([1.0, 1.0, 1.0]))
    assert f["gain"] == pytest.approx(1.0, abs=1e-9)
    assert f["gain_err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_half_b_left_on_vcm_and_swapped_pins():
    assert run(drifts_for([0.5, 0.5, 0.5]))["gain_err_pct"] == pytest.approx(50.0, abs=1e-6)
    f = run(drifts_for([-1.0, -1.0, -1.0]))
    assert f["gain"] == pytest.approx(-1.0, abs=1e-9)
    assert f["gain_err_pct"] == pytest.approx(200.0, abs=1e-6)


def test_worst_pair_both_orders():
    assert run(drifts_for([1.03, 1.0, 0.99]))["gain"] == pytest.approx(1.03, abs=1e-9)
    assert run(drifts_for([0.99, 1.0, 1.03]))["gain"] == pytest.approx(1.03, abs=1e-9)
    assert run(drifts_for([1.01, 0.96, 1.0]))["gain"] == pytest.approx(0.96, abs=1e-9)


def test_bad_inputs(tmp_path):
    with pytest.raises(ValueError):
        ip.figures([0.0] * (ip.NSEG - 1))
    offs = drifts_for([1.0, 1.0, 1.0])
    offs[0], offs[1] = offs[1], offs[0]
    with pytest.raises(ValueError):
        run(offs)
    with pytest.raises(wrdata.WrdataError):
        ip.main(["input_post", str(tmp_path / "none.txt")])
