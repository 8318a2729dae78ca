"""Known answers for the counts read from a run's sdo/sdv (scripts/top_post.py).

The waveforms are written as ngspice's wrdata writes them: time v(sdv) time v(sdo) time v(clk), the
sequencer's outputs changing 10 ns after its edge at the start of phase 2 (clk falling, 3 us + k T) with
5 ns edges, and the read clock clk rising at the start of phase 1 (1 us + k T).
"""
import pytest

import top_post

T = 4e-6
VDD = 1.8


def bits_for(counts, lead=10, gap=10, lengths=None):
    """Per-cycle (sdv, sdo) levels: lead idle cycles, then each count MSB first, gap idle cycles after each."""
    levels = [(0, 0)] * lead
    for i, c in enumerate(counts):
        n = lengths[i] if lengths else 13
        levels += [(1, (c >> (12 - k)) & 1) for k in range(13)][:n] + [(0, 0)] * gap
    return levels + [(0, 0)] * 3


def wave(path, counts, lead=10, lengths=None, swap=False, invert_clock=False):
    levels = bits_for(counts, lead, lengths=lengths)
    rows = []
    for k in range(len(levels)):
        prev = levels[k - 1] if k else (0, 0)
        edge = 3e-6 + k * T                     # the sequencer's edge that starts cycle k
        for t, lv in ((k * T, prev), (k * T + 1e-6 - 5e-9, prev), (k * T + 1e-6 + 5e-9, prev),
                      (edge - 5e-9, prev), (edge + 5e-9, prev), (edge + 10e-9, prev),
                      (edge + 15e-9, levels[k]), (edge + 0.5e-6, levels[k])):
            clk = 1.0 if (k * T + 1e-6) <= t < (k * T + 3e-6) else 0.0
            if invert_clock:
                clk = 1.0 - clk
            sdv, sdo = lv
            if swap:
                sdv, sdo = sdo, sdv
            rows.append((t, VDD * sdv, VDD * sdo, VDD * clk))
    rows.sort()
    with open(path, "w") as fh:
        for t, sdv, sdo, clk in rows:
            fh.write(f" {t:.8e}  {sdv:.8e}  {t:.8e}  {sdo:.8e}  {t:.8e}  {clk:.8e} \n")
    return str(path)


def run(argv, capsys):
    code = top_post.main(argv)
    return code, capsys.readouterr().out


def test_count_err_known():
    assert top_post.count_err([16, 32, 48]) == 0
    assert top_post.count_err([17, 30, 48]) == 2
    assert top_post.count_err([8, 16, 24]) == 24      # every count read one bit early (halved)


def test_count_err_worst_both_orders():
    assert top_post.count_err([19, 32, 47]) == 3
    assert top_post.count_err([15, 32, 51]) == 3


def test_count_err_garbled():
    with pytest.raises(ValueError):
        top_post.count_err([16, 32])


def test_decode_from_waveform(tmp_path, capsys):
    p = wave(tmp_path / "top_sdo.txt", [16, 32, 48])
    code, out = run([p, "--vdd", "1.8"], capsys)
    assert code == 0
    assert out.split("\n")[:4] == ["count_m = 16", "count_s = 32", "count_p = 48", "count_err = 0"]


def test_error_and_its_name(tmp_path, capsys):
    p = wave(tmp_path / "w.txt", [17, 32, 45])
    code, out = run([p, "--vdd", "1.8", "--err-name", "cosim_count_err"], capsys)
    assert code == 0
    assert "count_m = 17" in out and "count_p = 45" in out and "cosim_count_err = 3" in out


@pytest.mark.parametrize("lead", [9, 11])
def test_start_one_cycle_early_or_late(tmp_path, capsys, lead):
    p = wave(tmp_path / "w.txt", [16, 32, 48], lead=lead)
    code, out = run([p, "--vdd", "1.8"], capsys)
    assert code == 0 and "count_m = 16" in out and "count_s = 32" in out and "count_err = 0" in out


def test_run_folder_and_supply_from_environment(tmp_path, monkeypatch, capsys):
    wave(tmp_path / "top_sdo.txt", [16, 32, 48])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    code, out = run([], capsys)
    assert code == 0 and "count_err = 0" in out


@pytest.mark.parametrize("fault", ["swap", "invert_clock", "short_frame", "two_frames"])
def test_bad_waveform_fails_without_figures(tmp_path, capsys, fault):
    kwargs = {"swap": {"swap": True}, "invert_clock": {"invert_clock": True},
              "short_frame": {"lengths": [13, 12, 13]}, "two_frames": {}}[fault]
    counts = [16, 32] if fault == "two_frames" else [16, 32, 48]
    p = wave(tmp_path / "w.txt", counts, **kwargs)
    code, out = run([p, "--vdd", "1.8"], capsys)
    assert code == 1 and out == ""


def test_missing_and_empty_file_fail(tmp_path, capsys):
    assert run([str(tmp_path / "none.txt"), "--vdd", "1.8"], capsys) == (1, "")
    (tmp_path / "empty.txt").write_text("")
    assert run([str(tmp_path / "empty.txt"), "--vdd", "1.8"], capsys) == (1, "")


def test_no_supply(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    p = wave(tmp_path / "w.txt", [16, 32, 48])
    assert run([p], capsys) == (2, "")
