"""Trim DAC figures from benches/trim.sp (product code; tests in tests/test_trim_post.py).

The deck writes x1 = v(x1p) - v(x1n) of integrator 1 (wrdata trim_x1.txt). Segment j lasts SEG = 4
cycles: N_RST = 2 reset cycles, then N_INT = 2 integrations with the decision alternating (+ then -, the
same order in every segment, since the decision's period of 2 cycles divides the segment), so the
reference charge cancels and x1 moves by N_INT * a1 * (offset + trim). x1 is read at the end of phase 1
(T_READ after the cycle's start) just after the reset and again after the N_INT integrations. (With
3-cycle segments the order of the two steps flipped from one segment to the next, and the OTA's gain,
which differs between an up step and a down step, put a false 0.75 mV into every other code.)
After LEAD lead-in segments, segment LEAD is plus half (+0.45 V) and LEAD+1 minus half (-0.45 V), whose
difference is a1 * 0.9 V and refers every drift to the input; then raw codes 0..31 (+0..+15, -0..-15).

Figures (mV, input-referred): span_mv = the lesser of the two ends (code +15 and code -15 from code 0);
step_min_mv = least step between adjacent codes signed in the code's direction (negative = not monotonic);
step_max_mv = largest step; plus offset0_mv, zero_split_mv (code -0 less code +0) and a1.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402

T = 4e-6          # clock period
SEG = 4           # cycles a segment
N_RST = 2         # reset cycles a segment
N_INT = 2         # integrations a segment
T_READ = 2.8e-6   # read instant inside a cycle: end of phase 1 (clock rises at 1 us, falls at 3 us)
HALF_SPAN_V = 0.9  # plus half less minus half, volts differential
LEAD = 3          # lead-in segments, not read
NSEG = 34         # segments read: two half references, 32 raw codes


def segment_drifts(time, x1, nseg=NSEG, lead=LEAD):
    """Drift of x1 per integration, volts, for each segment after `lead` lead-in segments."""
    out = []
    for j in range(nseg):
        t0 = (lead + j) * SEG * T
        base = wrdata.sample(time, x1, t0 + N_RST * T + T_READ)
        end = wrdata.sample(time, x1, t0 + (N_RST + N_INT) * T + T_READ)
        out.append((end - base) / N_INT)
    return out


def code_offsets(drifts):
    """From the 34 segment drifts (volts per integration: plus half, minus half, raw 0..31): a1, the
    input-referred offset in mV at each signed code -15..+15 (code 0 is raw +0), and at raw code -0."""
    if len(drifts) != NSEG:
        raise ValueError(f"expected {NSEG} segment drifts, got {len(drifts)}")
    a1 = (drifts[0] - drifts[1]) / HALF_SPAN_V
    if not a1 > 0:
        raise ValueError(f"plus half does not exceed minus half (a1 = {a1}): input path reversed or dead")
    off = [d / a1 * 1e3 for d in drifts[2:]]      # mV, input-referred, raw codes 0..31
    plus = off[0:16]                               # codes +0..+15
    minus = off[16:32]                             # codes -0..-15
    signed = [minus[m] for m in range(15, 0, -1)] + plus   # codes -15..-1, 0..15
    return a1, signed, minus[0]


def figures(drifts):
    """Trim figures from the 34 segment drifts (volts per integration): plus half, minus half, raw 0..31."""
    a1, signed, minus0 = code_offsets(drifts)
    plus = signed[15:]                             # codes +0..+15
    minus = [minus0] + signed[14::-1]              # codes -0..-15
    steps = [b - a for a, b in zip(signed, signed[1:])]
    return {
        "span_mv": min(plus[15] - plus[0], plus[0] - minus[15]),
        "step_min_mv": min(steps),
        "step_max_mv": max(steps),
        "offset0_mv": plus[0],
        "zero_split_mv": minus[0] - plus[0],
        "a1": a1,
    }


def main(argv):
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(run_dir, "trim_x1.txt")
    time, (x1,) = wrdata.read(path, 1)
    fig = figures(segment_drifts(time, x1))
    for key in ("span_mv", "step_min_mv", "step_max_mv", "offset0_mv", "zero_split_mv", "a1"):
        print(f"{key} = {fig[key]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
