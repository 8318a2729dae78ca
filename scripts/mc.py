#!/usr/bin/env python3
"""Mismatch Monte Carlo of the offset trim (outside CI; make mc).

Runs the offset bench (benches/offset.py: trim search at 1.8 V 27 C, residual across 1.62/1.98 V and
0/70 C) through `signoff sim signoff/lagoon.toml offset --corner tt --samples N`: signoff runs it once a
mismatch sample, sample k with ngspice seed k (fixed; --seed S draws another set, seeds S*10000 + k).
Reads each sample's untrimmed_mv and trimmed_mv from the out folder's spec/values.csv (rows
offset_untrimmed and offset_trimmed, where "tt sample K"), and the trim code from the sample's
command.log; writes doc/mc.md (yield against trimmed_mv <= 2 mV, mean, sigma and worst of both figures,
every failing sample) and doc/mc_offset.png (histograms of both).

    python3 scripts/mc.py [--samples 50] [--jobs 3] [--seed S] [--out build/mc] [--table-only] [--partial]
                          [--more OUT2 ...]

--table-only reads an earlier run. --partial reads the samples that finished from their command.log when
values.csv is missing (a run cut short), and says so in the document. --more adds the samples of other
out folders (other draws, run with --seed) to the same statistics; sample numbers are the ngspice seeds.
Exits non-zero when the figures are missing or garbled, never because a sample missed: misses are the
document's content.
"""
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/lagoon.toml"
LIMIT_MV = 2.0          # offset_trimmed row of signoff/lagoon.limits.toml
ROWS = {"offset_untrimmed": "untrimmed_mv", "offset_trimmed": "trimmed_mv"}
WHERE = re.compile(r"^tt sample (\d+)$")


class ReadError(Exception):
    """The run's figures are missing or garbled."""


def read_values(path):
    """{sample: {"untrimmed_mv": v, "trimmed_mv": v}} from spec/values.csv."""
    try:
        with open(path, newline="") as f:
            rows = list(csv.reader(f))
    except OSError as e:
        raise ReadError(f"{path}: {e.strerror}") from e
    if not rows or rows[0][:4] != ["row", "where", "value", "unit"]:
        raise ReadError(f"{path}: not a values.csv")
    samples = {}
    for n, r in enumerate(rows[1:], 2):
        if len(r) < 4:
            raise ReadError(f"{path}:{n}: {len(r)} fields")
        if r[0] not in ROWS:
            continue
        m = WHERE.match(r[1])
        if not m:
            raise ReadError(f"{path}:{n}: where {r[1]!r} is not 'tt sample K'")
        if r[3] != "mV":
            raise ReadError(f"{path}:{n}: unit {r[3]!r}, expected mV")
        try:
            v = float(r[2])
        except ValueError as e:
            raise ReadError(f"{path}:{n}: value {r[2]!r} is not a number") from e
        if not math.isfinite(v):
            raise ReadError(f"{path}:{n}: value {r[2]!r}")
        samples.setdefault(int(m.group(1)), {})[ROWS[r[0]]] = v
    if not samples:
        raise ReadError(f"{path}: no offset figures")
    return samples


def read_log(path):
    """Figures 'name = number' that benches/offset.py printed in a sample's command.log."""
    try:
        with open(path, errors="replace") as f:
            text = f.read()
    except OSError as e:
        raise ReadError(f"{path}: {e.strerror}") from e
    figs = {}
    for m in re.finditer(r"^(untrimmed_mv|trimmed_mv|trimmed_nom_mv|trim_code|clamped) = (\S+)$", text, re.M):
        try:
            figs[m.group(1)] = float(m.group(2))
        except ValueError as e:
            raise ReadError(f"{path}: {m.group(0)!r}") from e
    return figs


def sample_dirs(out):
    """{sample: folder} of spec/offset/tt_sample_K."""
    base = os.path.join(out, "spec", "offset")
    found = {}
    if os.path.isdir(base):
        for d in os.listdir(base):
            m = re.match(r"^tt_sample_(\d+)$", d)
            if m:
                found[int(m.group(1))] = os.path.join(base, d)
    return found


def collect(out, expected, partial=False):
    """Per-sample records and notes. A sample with no figure counts as failing (no_figure)."""
    notes = []
    dirs = sample_dirs(out)
    try:
        samples = read_values(os.path.join(out, "spec", "values.csv"))
    except ReadError as e:
        if not partial:
            raise
        notes.append(f"values.csv unread ({e}); figures taken from each finished sample's command.log")
        samples = {}
        for k, d in dirs.items():
            try:
                figs = read_log(os.path.join(d, "command.log"))
            except ReadError:
                continue
            if "untrimmed_mv" in figs and "trimmed_mv" in figs:
                samples[k] = {"untrimmed_mv": figs["untrimmed_mv"], "trimmed_mv": figs["trimmed_mv"]}
        if not samples:
            raise ReadError(f"{out}: no sample finished")
        asked = f", of {len(expected)} asked" if expected else ""
        notes.append(f"the run was cut short: {len(samples)} samples finished{asked}; "
                     "the unfinished ones are left out of the yield")
        expected = []
    recs = []
    keys = sorted(set(samples) | set(expected or []))
    for k in keys:
        s = dict(samples.get(k, {}))
        s["sample"] = k
        if k in dirs:
            try:
                figs = read_log(os.path.join(dirs[k], "command.log"))
                s["trim_code"] = figs.get("trim_code")
                s["clamped"] = figs.get("clamped")
            except ReadError:
                pass
        s["no_figure"] = "trimmed_mv" not in s or "untrimmed_mv" not in s
        recs.append(s)
    return recs, notes


def stats(values):
    n = len(values)
    if n == 0:
        return None
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1)) if n > 1 else 0.0
    return {"n": n, "mean": mean, "sigma": sigma, "worst": max(values)}


def summary(recs, limit=LIMIT_MV):
    """Yield and statistics; a sample with no figure fails."""
    ok = [r for r in recs if not r["no_figure"] and r["trimmed_mv"] <= limit]
    fail = [r for r in recs if r["no_figure"] or r["trimmed_mv"] > limit]
    got = [r for r in recs if not r["no_figure"]]
    return {"n": len(recs), "pass": len(ok), "fail": fail, "yield": len(ok) / len(recs) if recs else 0.0,
            "untrimmed": stats([r["untrimmed_mv"] for r in got]),
            "trimmed": stats([r["trimmed_mv"] for r in got])}


def fmt_code(v):
    return "" if v is None else f"{int(v):+d}"


def document(recs, s, notes, when, png):
    out = ["# Offset trim over mismatch (outside CI)", "",
           f"Generated by scripts/mc.py (`make mc`); do not edit by hand: rerun it. Written {when}.", "",
           f"The offset bench (benches/offset.py) through `signoff sim {CONFIG} offset --corner tt "
           f"--samples N`: {s['n']} mismatch samples of the schematic at tt, each numbered by its ngspice seed "
           "(signoff gives sample k the seed k, or S*10000 + k with --seed S). "
           "Each sample finds its trim code at 1.8 V 27 C; trimmed_mv is the worst |residual| at "
           "1.62 and 1.98 V, 0 and 70 C; untrimmed_mv is |offset| at code 0, 1.8 V 27 C. Limit: trimmed_mv <= "
           f"{LIMIT_MV:g} mV (offset_trimmed).", ""]
    out += [f"Yield: {s['pass']} of {s['n']} samples ({100 * s['yield']:.1f} %) meet trimmed_mv <= {LIMIT_MV:g} mV.",
            "", "| figure | samples | mean | sigma | worst |", "|---|---|---|---|---|"]
    for name in ("untrimmed", "trimmed"):
        st = s[name]
        if st:
            out.append(f"| {name}_mv | {st['n']} | {st['mean']:.3f} mV | {st['sigma']:.3f} mV | {st['worst']:.3f} mV |")
        else:
            out.append(f"| {name}_mv | 0 | | | |")
    out += ["", "## Failing samples", ""]
    if s["fail"]:
        out += ["| sample | untrimmed_mv | trimmed_mv | trim code | clamped |", "|---|---|---|---|---|"]
        for r in s["fail"]:
            if r["no_figure"]:
                out.append(f"| {r['sample']} | | no figure (the run failed) | | |")
            else:
                out.append(f"| {r['sample']} | {r['untrimmed_mv']:.3f} | {r['trimmed_mv']:.3f} | "
                           f"{fmt_code(r.get('trim_code'))} | {'' if r.get('clamped') is None else int(r['clamped'])} |")
    else:
        out.append("None.")
    if notes:
        out += ["", "## Notes", ""] + [f"- {n}" for n in notes]
    out += ["", f"![offset histogram]({os.path.basename(png)})", "", "## Every sample", "",
            "| sample | untrimmed_mv | trimmed_mv | trim code |", "|---|---|---|---|"]
    for r in recs:
        if r["no_figure"]:
            out.append(f"| {r['sample']} | | | |")
        else:
            out.append(f"| {r['sample']} | {r['untrimmed_mv']:.3f} | {r['trimmed_mv']:.3f} | "
                       f"{fmt_code(r.get('trim_code'))} |")
    return "\n".join(out) + "\n"


def histogram(recs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    got = [r for r in recs if not r["no_figure"]]
    un = [r["untrimmed_mv"] for r in got]
    tr = [r["trimmed_mv"] for r in got]
    # the axis spans the untrimmed spread; a trimmed outlier beyond it (a failing sample) is drawn in the
    # last bin and counted in the legend
    top = max(un + [2 * LIMIT_MV]) * 1.05
    bins = [top * i / 30 for i in range(31)]
    beyond = sum(v > top for v in tr)
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.hist(un, bins=bins, alpha=0.6, label="untrimmed |offset|, 1.8 V 27 C")
    ax.hist([min(v, bins[-1] * 0.999) for v in tr], bins=bins, alpha=0.8,
            label="trimmed, worst of 1.62/1.98 V, 0/70 C" + (f" ({beyond} beyond the axis, in the last bin)"
                                                            if beyond else ""))
    ax.axvline(LIMIT_MV, color="k", linestyle="--", linewidth=1, label=f"limit {LIMIT_MV:g} mV (trimmed)")
    ax.set_xlabel("input-referred offset (mV)")
    ax.set_ylabel("samples")
    ax.set_title(f"lagoon_dsm offset over {len(got)} mismatch samples, tt (schematic)", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--samples", type=int, default=50)
    ap.add_argument("--jobs", type=int, default=3, help="ngspice runs at once (default 3)")
    ap.add_argument("--seed", type=int, default=None, help="another draw of samples (signoff sim --seed)")
    ap.add_argument("--out", default="build/mc")
    ap.add_argument("--doc", default="doc/mc.md")
    ap.add_argument("--png", default="doc/mc_offset.png")
    ap.add_argument("--table-only", action="store_true", help="simulate nothing; read an earlier run")
    ap.add_argument("--partial", action="store_true", help="read a run cut short from its samples' logs")
    ap.add_argument("--more", action="append", default=[], help="another out folder (another draw) to add")
    a = ap.parse_args(argv)
    os.chdir(ROOT)
    if not a.table_only:
        cmd = ["signoff", "sim", CONFIG, "offset", "--corner", "tt", "--samples", str(a.samples),
               "-j", str(a.jobs), "--out", a.out]
        if a.seed is not None:
            cmd += ["--seed", str(a.seed)]
        print("mc: " + " ".join(cmd), flush=True)
        subprocess.run(cmd)
    base = 0 if a.seed is None else a.seed * 10000
    recs, notes = [], []
    for n, out in enumerate([a.out] + a.more):
        try:
            r, nt = collect(out, [base + k for k in range(1, a.samples + 1)] if n == 0 else [], a.partial)
        except ReadError as e:
            print(f"mc: {e}", file=sys.stderr)
            if n == 0:
                return 1
            notes.append(f"{out}: left out: {e}")
            continue
        recs += r
        notes += [f"{out}: {x}" for x in nt]
    if len({r["sample"] for r in recs}) != len(recs):
        print("mc: the same sample appears in two out folders", file=sys.stderr)
        return 1
    s = summary(recs)
    missing = sum(r["no_figure"] for r in recs)
    if missing:
        notes.append(f"{missing} of {len(recs)} samples have no figure and count as failing")
    with open(a.doc, "w") as f:
        f.write(document(recs, s, notes, time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), a.png))
    histogram(recs, a.png)
    print(f"mc: yield {s['pass']}/{s['n']}; wrote {a.doc} and {a.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
