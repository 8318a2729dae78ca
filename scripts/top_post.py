#!/usr/bin/env python3
"""Counts of a run from reset, read from sdo framed by sdv alone (product code; tests in tests/test_top_post.py).

Post script of the whole-modulator bench (benches/top.sp, file top_sdo.txt) and of the sequencer's
co-simulation bench (benches/seq_cosim_tb.sp, file seq_cosim_sdo.txt). Each writes, with ngspice's
wrdata, the columns  time v(sdv)  time v(sdo)  time v(clock)  where the clock rises at the start of
phase 1, half a cycle after the sequencer's edge: a tester's read instants (scripts/sdo_decode.py).

The sequencer runs minus half, shorted and plus half; over 64-cycle windows the ideal counts are 16, 32
and 48 (the co-simulation bench's dout pattern gives exactly these). Prints count_m, count_s, count_p
and ERR_NAME = the worst |count - ideal| (default count_err). Exits non-zero, printing no figure, on a
missing or garbled file, a frame that is not 13 bits, a wrong read edge or fewer than three frames.

    python3 scripts/top_post.py [FILE] [--vdd V] [--err-name NAME]

FILE defaults to top_sdo.txt; a relative FILE is taken in the run's folder $SIGNOFF_DIR when it is
set (signoff starts post scripts in the project's root). --vdd defaults to $SIGNOFF_VDD.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sdo_decode  # noqa: E402

IDEAL = (16, 32, 48)
NAMES = ("count_m", "count_s", "count_p")


def count_err(counts, ideal=IDEAL):
    """Worst |count - ideal| over the windows; the lists must be equally long."""
    if len(counts) != len(ideal):
        raise ValueError(f"expected {len(ideal)} counts, got {len(counts)}")
    return max(abs(c - i) for c, i in zip(counts, ideal))


def read_counts(path, vdd):
    """The first three counts of a wrdata file (sdv, sdo, read clock), framed by sdv alone."""
    return sdo_decode.decode_file(path, vdd=vdd, clock_col=3, frames=len(IDEAL))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("file", nargs="?", default="top_sdo.txt",
                        help="wrdata file: v(sdv) v(sdo) v(read clock); relative to $SIGNOFF_DIR if set")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V (default $SIGNOFF_VDD)")
    parser.add_argument("--err-name", default="count_err", help="name of the error figure")
    args = parser.parse_args(argv)
    vdd = args.vdd
    if vdd is None and os.environ.get("SIGNOFF_VDD"):
        vdd = float(os.environ["SIGNOFF_VDD"])
    if vdd is None:
        print("top_post: no supply given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 2
    path = args.file
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        counts = read_counts(path, vdd)
    except (OSError, sdo_decode.DecodeError) as error:
        print(f"top_post: {error}", file=sys.stderr)
        return 1
    for name, count in zip(NAMES, counts):
        print(f"{name} = {count}")
    print(f"{args.err_name} = {count_err(counts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
