"""Tests of benches/top.py's deck: the sequencer named by a path relative to the run folder (ngspice lower-cases
deck lines, so an absolute path with a capital letter would lose it), the transient's end read from the deck, and
the co-simulation deck run from a folder whose path holds capitals."""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import top  # noqa: E402


def test_top_body_names_the_sequencer_relative_to_the_run_folder():
    body = top.top_body()
    assert 'sim_args=["./seq.vvp"]' in body
    assert "$ROOT" not in body
    assert ROOT not in body


def test_t_stop_reads_the_one_tran_line():
    assert top.t_stop(".tran 100n 966u\n") == pytest.approx(966e-6)
    with pytest.raises(RuntimeError):
        top.t_stop("* no transient\n")
    with pytest.raises(RuntimeError):
        top.t_stop(".tran 100n 1m\n.tran 100n 2m\n")


def test_link_vvp_refuses_a_missing_build(tmp_path, monkeypatch):
    monkeypatch.setattr(top, "ROOT", str(tmp_path / "NoBuild"))
    with pytest.raises(RuntimeError, match="not built"):
        top.link_vvp(str(tmp_path))


def test_cosim_deck_runs_from_a_path_with_capitals(tmp_path):
    """benches/seq_cosim.inc as top.py puts it inline, with the sequencer alone (a clock and a held dout), run
    by ngspice in a folder named with capitals: Icarus must start and the sequencer must leave reset. A missing
    tool fails the test (it is never skipped)."""
    for tool in ("ngspice", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    vvp = os.path.join(ROOT, "build", "seq.vvp")
    if not os.path.isfile(vvp):
        pytest.fail("build/seq.vvp is not built (make build)")
    run_dir = tmp_path / "Run Folder" / "With_Capitals"
    run_dir.mkdir(parents=True)
    top.link_vvp(str(run_dir))
    cosim = open(os.path.join(ROOT, "benches", "seq_cosim.inc")).read().replace(top.COSIM_VVP, "./seq.vvp")
    # digital-only stand-ins for the kit buffers (the kit is not needed to show that Icarus starts)
    cosim = "\n".join(l for l in cosim.splitlines() if not l.startswith("xseq_buf"))
    cosim += "\n" + "\n".join(f"r{n} seq_a_{n} {n} 1" for n in ("sel1", "sel0", "irst", "sdo", "sdv", "done"))
    deck = f"""cosim from a folder with capitals
.param vdd=1.8
vddd vddd 0 1.8
vss vss 0 0
vclk clk_seq 0 pulse(0 1.8 2u 5n 5n 2u 4u)
vrst rst_n 0 pwl(0 0 8u 0 8.01u 1.8)
vten test_en 0 pwl(0 0 6u 0 6.01u 1.8)
vwl win_long 0 0
vdout dout 0 0
{cosim}
.tran 100n 120u
.control
run
meas tran irst_fall when v(irst)=0.9 fall=1
echo "irst_fall_us = $&irst_fall"
.endc
.end
"""
    (run_dir / "cosim.sp").write_text(deck)
    res = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=run_dir, capture_output=True, text=True, timeout=120)
    log = res.stdout + res.stderr
    assert res.returncode == 0, log
    assert "Unable to open" not in log, log
    found = [l for l in log.splitlines() if l.startswith("irst_fall_us")]
    assert found, log
    # irst falls 16 cycles after rst_n's release (8 us): the first clock edge after it at 10 us, then 16 x 4 us
    t = float(found[0].split("=")[1])
    assert 70e-6 < t < 80e-6, t
