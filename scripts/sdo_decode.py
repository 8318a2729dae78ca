#!/usr/bin/env python3
"""Decode the sequencer's serial counts from sampled sdo/sdv waveforms.

The sequencer (rtl/seq.sv) shifts each 13-bit count out on sdo, MSB first, one bit a cycle, and
holds sdv high for exactly the 13 cycles that carry a count. sdo and sdv change at the sequencer's
clock edge (start of phase 2); a tester reads them half a cycle later (start of phase 1, the
rising edge of its own clock). This script reads them the same way:

* input: a text file as ngspice's wrdata writes it: for each vector a pair of columns (time, value),
  in the order v(sdv) v(sdo) [v(clk_read)]; or one time column and then the values
  (--single-scale, as with 'set wr_singlescale'). A first line of names ('set wr_vecnames') is
  skipped; any other line that is not all numbers is an error;
* threshold: vdd/2 (--vdd, default $SIGNOFF_VDD), or --threshold;
* sampling instants: the rising edges of the clock column (--clock-col, default the third vector),
  or --period and --phase (instants phase + k period);
* at each instant sdv and sdo must be settled: no threshold crossing within +-guard (default a
  quarter of the sampling interval), so that sampling at the edge where they change is an error
  instead of a result that happens to look right;
* framing by sdv alone: a frame is a run of samples with sdv high and must be exactly 13 bits;
  no start cycle is assumed, and a frame still open when the record ends (sdv high at its last
  sample) is an error, since its length is not known.

Prints "name = count" for each frame asked (--frames N, names from --names, default count_1...),
and exits non-zero on a missing or empty file, a garbled line, a frame not 13 bits long or not
closed, a sample taken during a transition, or fewer frames than asked.
"""

import argparse
import os
import sys


class DecodeError(ValueError):
    """The waveform can't be decoded into counts."""


def read_wrdata(path, single_scale=False):
    """(times, [values of vector 1, vector 2, ...]) from a wrdata file."""
    with open(path) as handle:   # a missing file raises FileNotFoundError
        lines = handle.read().split("\n")
    rows = []
    width = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            if not rows and number == 1 and not any(_is_number(word) for word in words):
                continue  # wr_vecnames header
            raise DecodeError(f"{path}:{number}: not a line of numbers: {line.strip()[:80]!r}") from None
        if width is None:
            width = len(row)
            if width < 2 or (not single_scale and width % 2):
                raise DecodeError(f"{path}:{number}: {width} columns, expected pairs of time and value")
        elif len(row) != width:
            raise DecodeError(f"{path}:{number}: {len(row)} columns, the file began with {width}")
        rows.append(row)
    if len(rows) < 2:
        raise DecodeError(f"{path}: fewer than two rows of data")
    times = [row[0] for row in rows]
    if single_scale:
        vectors = [[row[k] for row in rows] for k in range(1, width)]
    else:
        for number, row in enumerate(rows):
            if any(row[k] != row[0] for k in range(2, width, 2)):
                raise DecodeError(f"{path}: row {number + 1}: the time columns differ")
        vectors = [[row[k] for row in rows] for k in range(1, width, 2)]
    for k in range(1, len(times)):
        if times[k] < times[k - 1]:
            raise DecodeError(f"{path}: time goes back at row {k + 1}")
    return times, vectors


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def crossings(times, values, threshold, rising=None):
    """Instants where values cross threshold (linear between samples); rising: True, False or both."""
    found = []
    for k in range(1, len(times)):
        a, b = values[k - 1] - threshold, values[k] - threshold
        if (a < 0 <= b and rising is not False) or (a >= 0 > b and rising is not True):
            found.append(times[k - 1] + (times[k] - times[k - 1]) * a / (a - b))
    return found


def value_at(times, values, t, start=0):
    """Linear interpolation at t; start is a row index at or before t (for speed). Returns (value, row)."""
    k = start
    while k + 1 < len(times) and times[k + 1] < t:
        k += 1
    if k + 1 >= len(times) or times[k + 1] == times[k]:
        return values[k], k
    return values[k] + (values[k + 1] - values[k]) * (t - times[k]) / (times[k + 1] - times[k]), k


def sample_instants(times, clock=None, threshold=None, period=None, phase=None):
    """The read instants within the data: rising edges of clock, or phase + k period."""
    if clock is not None:
        return [t for t in crossings(times, clock, threshold, rising=True)]
    if period is None or phase is None or period <= 0:
        raise DecodeError("give a clock column, or a positive period and a phase")
    instants, k = [], 0
    while phase + k * period <= times[-1]:
        if phase + k * period >= times[0]:
            instants.append(phase + k * period)
        k += 1
    return instants


def decode(times, sdv, sdo, instants, threshold, bits=13, guard=None):
    """The counts, MSB first, framed by sdv alone."""
    if len(instants) < 2:
        raise DecodeError("fewer than two sampling instants")
    if guard is None:
        spacing = sorted(b - a for a, b in zip(instants, instants[1:]))
        guard = spacing[len(spacing) // 2] / 4
    changes = sorted(crossings(times, sdv, threshold) + crossings(times, sdo, threshold))
    counts, frame, row, near = [], [], 0, 0
    for t in instants:
        while near < len(changes) and changes[near] < t - guard:
            near += 1
        if near < len(changes) and changes[near] <= t + guard:
            raise DecodeError(f"sdv or sdo crosses the threshold at {changes[near]:.6g} s, within "
                              f"{guard:.3g} s of the sampling instant {t:.6g} s: wrong sampling edge?")
        valid, row = value_at(times, sdv, t, row)
        bit, _ = value_at(times, sdo, t, row)
        if valid >= threshold:
            frame.append(1 if bit >= threshold else 0)
        elif frame:
            counts.append(_close(frame, bits, t))
            frame = []
    if frame:
        raise DecodeError(f"sdv is still high at the last sampling instant {instants[-1]:.6g} s after "
                          f"{len(frame)} bits: the record ends inside a frame")
    return counts


def _close(frame, bits, t):
    if len(frame) != bits:
        raise DecodeError(f"a frame of {len(frame)} bits ending near {t:.6g} s; a count has {bits}")
    value = 0
    for bit in frame:
        value = 2 * value + bit
    return value


def decode_file(path, vdd=None, threshold=None, clock_col=3, period=None, phase=None,
                frames=None, bits=13, single_scale=False, guard=None):
    """Counts from a wrdata file; at least `frames` of them if given (the first `frames` are returned)."""
    if threshold is None:
        if vdd is None:
            raise DecodeError("give vdd or a threshold")
        threshold = vdd / 2
    times, vectors = read_wrdata(path, single_scale)
    if len(vectors) < 2:
        raise DecodeError(f"{path}: needs the vectors sdv and sdo")
    clock = None
    if period is None:
        if clock_col < 1 or clock_col > len(vectors):
            raise DecodeError(f"{path}: no vector {clock_col} for the read clock")
        clock = vectors[clock_col - 1]
    instants = sample_instants(times, clock, threshold, period, phase)
    counts = decode(times, vectors[0], vectors[1], instants, threshold, bits, guard)
    if frames is not None:
        if len(counts) < frames:
            raise DecodeError(f"{path}: {len(counts)} frames, {frames} asked")
        counts = counts[:frames]
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("file", help="wrdata file: v(sdv) v(sdo) [v(clk_read)]")
    parser.add_argument("--vdd", type=float, default=None, help="supply; threshold vdd/2 (default $SIGNOFF_VDD)")
    parser.add_argument("--threshold", type=float, default=None, help="logic threshold in volts")
    parser.add_argument("--clock-col", type=int, default=3, help="vector (1-based) whose rising edges are the read instants")
    parser.add_argument("--period", type=float, default=None, help="read period in s (instead of a clock column)")
    parser.add_argument("--phase", type=float, default=None, help="first read instant in s")
    parser.add_argument("--frames", type=int, default=None, help="counts expected (fewer is an error)")
    parser.add_argument("--names", nargs="+", default=None, help="figure names, one per frame")
    parser.add_argument("--bits", type=int, default=13)
    parser.add_argument("--single-scale", action="store_true", help="one time column (wr_singlescale)")
    args = parser.parse_args(argv)
    vdd = args.vdd
    if vdd is None and args.threshold is None and os.environ.get("SIGNOFF_VDD"):
        vdd = float(os.environ["SIGNOFF_VDD"])
    frames = args.frames if args.frames is not None else (len(args.names) if args.names else None)
    try:
        counts = decode_file(args.file, vdd, args.threshold, args.clock_col, args.period, args.phase,
                             frames, args.bits, args.single_scale)
    except (OSError, DecodeError) as error:
        print(f"sdo_decode: {error}", file=sys.stderr)
        return 1
    names = args.names or [f"count_{k + 1}" for k in range(len(counts))]
    if len(names) < len(counts):
        names += [f"count_{k + 1}" for k in range(len(names), len(counts))]
    for name, count in zip(names, counts):
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
