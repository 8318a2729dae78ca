#!/usr/bin/env python3
"""The drawn blocks' rows on the schematic and on the extracted layout, side by side: doc/drawn.md.

Run (outside CI; `make drawn`):  python3 scripts/drawn_rows.py [--jobs N] [--out build/drawn] [--doc doc/drawn.md]

For every drawn block, each bench that holds its rows is run with `signoff sim CONFIG BENCH --corner C` twice
at each of the three corners: once as signoff/*.toml has it (the drawn cells extracted, capacitance only) and
once with --schematic (every cell its schematic netlist). Each run has its own folder under --out; the figures
are read from that run's spec/values.csv. The areas come from the GDS that `make layout` builds (bounding box
of the top cell, read with KLayout's module through $PYTHON_EXE). A run that fails or a row that is missing from
its values.csv stops the script with the run named: no table is written with a hole in it.
"""
import argparse
import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

CORNERS = ["tt", "ss_cold", "ff_hot"]

# (block, configuration, bench, [rows]); the rows are those the bench's configuration judges
BLOCKS = [
    ("int1", "core", "core_a1", ["core_a1"]),
    ("int1", "lagoon", "ota1_ac", ["ota1_gain", "ota1_ugb", "ota1_pm", "ota1_cm_pm", "ota1_xpole"]),
    ("int1", "lagoon", "trim", ["trim_span", "trim_step_min", "trim_step_max"]),
    ("int2", "int2", "int2_a2", ["int2_a2"]),
    ("int2", "lagoon", "ota2_ac", ["ota2_gain", "ota2_ugb", "ota2_pm", "ota2_cm_pm", "ota2_xpole", "ota2_idd"]),
    ("comp", "comp", "comp_cell", ["comp_cell_errors", "comp_cell_decide"]),
    ("comp", "lagoon", "comp_tb", ["comp_errors", "comp_decide", "comp_ivddd"]),
    ("clkgen", "clkgen", "clkgen_nov", ["clkgen_nonoverlap"]),
    ("clkgen", "lagoon", "clkgen_tb", ["clk_nonoverlap_min", "clk_bottom_plate", "clk_ivddd"]),
]
GDS = {"int1": "build/layout/int1.gds", "int2": "build/layout/int2.gds", "comp": "build/layout/comp.gds",
       "clkgen": "build/layout/clkgen.gds"}


def read_values(path):
    """{(row, where): (value, unit)} from a signoff values.csv; a garbled or empty file is an error"""
    with open(path, newline="") as fh:
        rows = list(csv.reader(fh))
    if not rows or rows[0][:4] != ["row", "where", "value", "unit"]:
        raise ValueError("%s: not a signoff values.csv (header %r)" % (path, rows[0] if rows else None))
    out = {}
    for r in rows[1:]:
        if len(r) < 4:
            raise ValueError("%s: short line %r" % (path, r))
        try:
            out[(r[0], r[1])] = (float(r[2]), r[3])
        except ValueError:
            raise ValueError("%s: value %r of row %s is not a number" % (path, r[2], r[0]))
    return out


def pick(values, row, corner, where):
    """the value of row at corner in one run's values; missing is an error naming the run"""
    if (row, corner) not in values:
        raise KeyError("row %s at %s is missing from %s" % (row, corner, where))
    return values[(row, corner)]


def fmt(v):
    return "%.4g" % v


def table(results, areas):
    """markdown lines: one row per (block, row), schematic and extracted at the three corners.
    results[(cfg, bench, corner, netlist)] = values dict; netlist in ("schematic", "extracted")"""
    lines = ["| block (area) | row | unit | schematic tt / ss_cold / ff_hot | extracted tt / ss_cold / ff_hot |",
             "|---|---|---|---|---|"]
    for block, cfg, bench, rows in BLOCKS:
        for row in rows:
            cols, unit = [], ""
            for net in ("schematic", "extracted"):
                vs = []
                for c in CORNERS:
                    v, unit = pick(results[(cfg, bench, c, net)], row, c, "%s %s %s %s" % (cfg, bench, c, net))
                    vs.append(fmt(v))
                cols.append(" / ".join(vs))
            lines.append("| %s (%.0f um2) | %s | %s | %s | %s |" % (block, areas[block], row, unit, cols[0], cols[1]))
    return lines


def area(gds):
    py = os.environ.get("PYTHON_EXE", "python3")
    code = ("import sys, klayout.db as db; l = db.Layout(); l.read(sys.argv[1]); b = l.top_cell().dbbox(); "
            "print(b.width() * b.height())")
    out = subprocess.run([py, "-c", code, gds], capture_output=True, text=True)
    if out.returncode != 0:
        raise RuntimeError("area of %s: %s" % (gds, out.stderr.strip()))
    return float(out.stdout)


def run(job, outdir):
    cfg, bench, corner, net = job
    folder = os.path.join(outdir, "%s_%s_%s_%s" % (cfg, bench, corner, net))
    cmd = ["signoff", "sim", "signoff/%s.toml" % cfg, bench, "--corner", corner, "-j", "1", "--out", folder]
    if net == "schematic":
        cmd.append("--schematic")
    p = subprocess.run(cmd, capture_output=True, text=True)
    with open(folder + ".log", "w") as fh:
        fh.write(p.stdout + p.stderr)
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.exists(path):
        raise RuntimeError("%s: no values.csv (exit %d; log %s.log)" % (" ".join(cmd), p.returncode, folder))
    return job, read_values(path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--out", default="build/drawn")
    ap.add_argument("--doc", default="doc/drawn.md")
    a = ap.parse_args(argv)
    if a.jobs < 1:
        ap.error("--jobs must be at least 1, not %d" % a.jobs)
    areas = {b: area(p) for b, p in GDS.items()}
    jobs = [(cfg, bench, c, net) for _, cfg, bench, _ in BLOCKS for c in CORNERS
            for net in ("schematic", "extracted")]
    os.makedirs(a.out, exist_ok=True)
    results = {}
    with ThreadPoolExecutor(a.jobs) as ex:
        for job, vals in ex.map(lambda j: run(j, a.out), jobs):
            results[job] = vals
    lines = ["# The drawn blocks' rows: schematic and extracted", "",
             "Generated by scripts/drawn_rows.py (`make drawn`, outside CI): each bench run with `signoff sim` at",
             "each corner twice, with the drawn cells extracted (capacitance only) and with --schematic; areas from",
             "the GDS that `make layout` builds. The limits are signoff/*.toml's. Do not edit by hand.", ""]
    lines += table(results, areas)
    with open(a.doc, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    print("wrote %s (%d runs)" % (a.doc, len(jobs)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, KeyError, ValueError, OSError) as e:
        print("drawn_rows: %s" % e, file=sys.stderr)
        sys.exit(1)
