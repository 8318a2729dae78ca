"""Known answers for the trim DAC figures (scripts/trim_post.py)."""
import pytest

import trim_post as tp
import wrdata


def synth(offsets_mv, a1=0.227, path=None, lead=tp.LEAD):
    """x1 waveform whose segments drift by a1 * offset: reads land exactly where trim_post samples."""
    t, x = [0.0], [0.0]
    for j, off in enumerate(offsets_mv):
        t0 = (lead + j) * tp.SEG * tp.T
        base = 0.01 * (j % 3)          # the reset leaves a different start each segment
        t += [t0 + tp.N_RST * tp.T + tp.T_READ, t0 + (tp.N_RST + tp.N_INT) * tp.T + tp.T_READ]
        x += [base, base + tp.N_INT * a1 * off * 1e-3]
    t.append(t[-1] + tp.T)
    x.append(x[-1])
    if path:
        with open(path, "w") as fh:
            for a, b in zip(t, x):
                fh.write(f" {a:.12e} {b:.12e}\n")
    return t, x


def ladder(step_pos=1.25, step_neg=1.25, off0=0.4):
    plus = [off0 + step_pos * m for m in range(16)]
    minus = [off0 - step_neg * m for m in range(16)]
    return [off0 + 450.0, off0 - 450.0] + plus + minus


def test_known_ladder():
    t, x = synth(ladder())
    f = tp.figures(tp.segment_drifts(t, x))
    assert f["span_mv"] == pytest.approx(18.75, abs=1e-6)
    assert f["step_min_mv"] == pytest.approx(1.25, abs=1e-6)
    assert f["step_max_mv"] == pytest.approx(1.25, abs=1e-6)
    assert f["offset0_mv"] == pytest.approx(0.4, abs=1e-6)
    assert f["a1"] == pytest.approx(0.227, rel=1e-9)


def test_gain_cancels_but_half_reference_scales():
    # a different a1 gives the same input-referred figures; a half reference of half the size doubles them
    t, x = synth(ladder(), a1=0.11)
    assert tp.figures(tp.segment_drifts(t, x))["step_max_mv"] == pytest.approx(1.25, abs=1e-6)
    lad = ladder()
    lad[0], lad[1] = 0.4 + 225.0, 0.4 - 225.0
    t, x = synth(lad)
    assert tp.figures(tp.segment_drifts(t, x))["step_max_mv"] == pytest.approx(2.5, abs=1e-6)


def test_lesser_end_both_orders():
    t, x = synth(ladder(step_pos=1.25, step_neg=1.0))
    f = tp.figures(tp.segment_drifts(t, x))
    assert f["span_mv"] == pytest.approx(15.0, abs=1e-6)
    assert f["step_min_mv"] == pytest.approx(1.0, abs=1e-6)
    t, x = synth(ladder(step_pos=1.0, step_neg=1.25))
    f = tp.figures(tp.segment_drifts(t, x))
    assert f["span_mv"] == pytest.approx(15.0, abs=1e-6)
    assert f["step_max_mv"] == pytest.approx(1.25, abs=1e-6)


def test_worst_step_either_end():
    for where in (1, 14):
        lad = ladder()
        for m in range(where, 16):
            lad[2 + m] += 0.6             # one step of 1.85 mV between +where-1 and +where
        t, x = synth(lad)
        f = tp.figures(tp.segment_drifts(t, x))
        assert f["step_max_mv"] == pytest.approx(1.85, abs=1e-6)
        assert f["step_min_mv"] == pytest.approx(1.25, abs=1e-6)


def test_reversed_dac_is_not_monotonic():
    t, x = synth(ladder(step_pos=-1.25, step_neg=-1.25))
    f = tp.figures(tp.segment_drifts(t, x))
    assert f["step_min_mv"] == pytest.approx(-1.25, abs=1e-6)
    assert f["span_mv"] < 0


def test_swapped_half_reference_fails():
    lad = ladder()
    lad[0], lad[1] = lad[1], lad[0]
    t, x = synth(lad)
    with pytest.raises(ValueError):
        tp.figures(tp.segment_drifts(t, x))


def test_file_round_trip_and_bad_inputs(tmp_path, monkeypatch, capsys):
    p = tmp_path / "trim_x1.txt"
    synth(ladder(), path=str(p))
    assert tp.main(["trim_post", str(p)]) == 0
    assert "span_mv = 18.75" in capsys.readouterr().out
    with pytest.raises(wrdata.WrdataError):
        tp.main(["trim_post", str(tmp_path / "missing.txt")])
    bad = tmp_path / "bad.txt"
    lines = p.read_text().splitlines()
    lines[5] = lines[5].replace("e", "#", 1)
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(wrdata.WrdataError):
        tp.main(["trim_post", str(bad)])
    short = tmp_path / "short.txt"
    short.write_text("\n".join(p.read_text().splitlines()[:20]) + "\n")
    with pytest.raises(wrdata.WrdataError):
        tp.main(["trim_post", str(short)])
    with pytest.raises(ValueError):
        tp.figures([0.0] * 33)
