"""Integrator 1's gain through the external input, from benches/input.sp (product code; tests in
tests/test_input_post.py).

Segments (after LEAD lead-in ones): plus half, minus half, then the preamp at the differential
inputs U_EXT. The half reference gives a1 x 0.9 V; each pair of opposite preamp inputs gives a1 x gain x 2u.
gain is the pair's gain farthest from 1 (with its sign), gain_err_pct = 100 |gain - 1|.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim_post  # noqa: E402
import wrdata  # noqa: E402

U_EXT = [0.45, -0.45, 0.2, -0.2, 0.05, -0.05]   # volts differential, in segment order
NSEG = 2 + len(U_EXT)
LEAD = 2          # lead-in segments of benches/input.sp, not read


def figures(drifts):
    if len(drifts) != NSEG:
        raise ValueError(f"expected {NSEG} segment drifts, got {len(drifts)}")
    a1_half = (drifts[0] - drifts[1]) / trim_post.HALF_SPAN_V
    if not a1_half > 0:
        raise ValueError(f"plus half does not exceed minus half (a1 = {a1_half})")
    gains = []
    for k in range(0, len(U_EXT), 2):
        up, un = U_EXT[k], U_EXT[k + 1]
        dp, dn = drifts[2 + k], drifts[3 + k]
        gains.append((dp - dn) / (up - un) / a1_half)
    worst = max(gains, key=lambda g: abs(g - 1.0))
    return {"gain": worst, "gain_err_pct": 100.0 * abs(worst - 1.0), "a1": a1_half}


def main(argv):
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(run_dir, "input_x1.txt")
    time, (x1,) = wrdata.read(path, 1)
    fig = figures(trim_post.segment_drifts(time, x1, NSEG, lead=LEAD))
    for key in ("gain", "gain_err_pct", "a1"):
        print(f"{key} = {fig[key]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
