#!/usr/bin/env python3
"""lagoon_dsm's datasheet tables and plots from sign-off runs (product code; tests in tests/test_datasheet.py).

  datasheet.py table VALUES.csv [--config signoff/lagoon.toml]
      A Markdown table of every [[spec]] row of the configuration (the locked rows of the file it includes,
      then the project's own), one line a row: name, what it is (the row's about), the value at each
      corner, the limit, met or not at each corner, and the source. VALUES.csv is the spec/values.csv that
      `signoff run` or `signoff sim` leaves (columns row,where,value,unit,netlist).
      * A row with mismatch samples (where = "tt sample 3") shows at each corner its worst sample, the one
        with the least margin to the limit (for a max row the largest, for a min row the smallest, for a
        row with both the one nearest to, or farthest beyond, either end), and "k of n pass".
      * A corner with no value in the csv reads "not run"; a corner that the row does not name (its
        corners key) reads "-".
      * met: within the limit, ends included. The verdict is signoff's (its table.md); this table only
        compares each value with the row's limit.
      * source: "model" for the model bench's figures and top.model_delta; otherwise the csv's netlist
        column and the bench. signoff writes "schematic" there when any cell of the bench is simulated
        from its schematic, even where others are extracted (ota1_ac: OTA1 extracted, the bias block a
        schematic), so the extracted cells are added from the run folders beside the csv
        (BENCH/POINT/cells.spice, whose "* NAME, extracted by ..." lines name them).
      A missing csv, a garbled line (column count, a non-numeric value, an unknown corner, a unit other
      than the row's, a repeated row and point) or a row of an unsupported kind (statistic) is an error.

  datasheet.py sweep RUNS_DIR
      SNDR against input level on the model at tt: for levels -80..0 dBFS in 4 dB steps, the model binary
      (build/model/Vlagoon_model) in tone mode with the model bench's parameter file and trim code
      (RUNS_DIR/model/spec/model/tt: model.params, command.log), the tone bin, record length and settling
      of benches/model.py, each record measured by scripts/spectrum.py. Writes RUNS_DIR/sndr_level.csv
      (level_dbfs,sndr_db) and the records and logs under RUNS_DIR/sweep/. The -4 dBFS point must
      reproduce the bench's sndr_db (same model, parameters, code and tone) within 0.01 dB, or the sweep
      fails.

  datasheet.py plots RUNS_DIR OUT_DIR [--config signoff/lagoon.toml]
      From the runs of `make datasheet` (RUNS_DIR/BENCH/spec/BENCH/tt for the benches model, trim and
      ota1_ac, and RUNS_DIR/sndr_level.csv) writes OUT_DIR/ds_spectrum.png (the model's bitstream at -4 dBFS,
      drawn by scripts/spectrum.py), ds_sndr_level.png, ds_trim.png (from scripts/trim_post.py's reading of
      trim_x1.txt) and ds_ota1_loop.png (ota1_loop.txt of benches/ota1_ac.sp). Each says in a caption what
      made it. Every input is checked before any plot is drawn; a missing or garbled one is an error.

Exits non-zero, with the reason on stderr, on any error.
"""
import argparse
import csv
import importlib.util
import io
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import spectrum  # noqa: E402
import trim_post  # noqa: E402
import wrdata  # noqa: E402

CONFIG_DEFAULT = "signoff/lagoon.toml"
CSV_HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_FIGURES = ("model.", "top.model_delta")   # figures made by the model: source "model"
ABOUT_CHARS = 90                                # "what it is" is cut at a word past this many characters
LEVELS_DBFS = list(range(-80, 1, 4))            # the sweep's input levels, -80..0 dBFS
SWEEP_CSV = "sndr_level.csv"
SNDR_ROW = "sndr_model"                         # the row whose limit ds_sndr_level.png marks
SWEEP_TOLERANCE_DB = 0.01                       # the sweep's -4 dBFS point against the bench's sndr_db
PNG_INCHES = (6.0, 4.0)                         # at 100 dpi: 600 x 400 pixels
PNG_DPI = 100
CAPTION_CHARS = 110                             # characters a caption line: 7-point text on 600 pixels
CAPTION_LINE_PX = 11                            # pixels a caption line


class DatasheetError(ValueError):
    """An input can't be read or doesn't fit the configuration."""


# ---- configuration ------------------------------------------------------------------------------------------

class Row:
    """One [[spec]] row."""

    def __init__(self, entry, own):
        self.name = entry["name"]
        self.figure = entry.get("figure", "")
        self.min = entry.get("min")
        self.max = entry.get("max")
        self.unit = entry.get("unit", "")
        self.about = entry.get("about", "")
        self.stretch = bool(entry.get("stretch", False))
        self.corners = entry.get("corners")
        self.samples = entry.get("samples")
        self.statistic = entry.get("statistic")
        self.own = own
        if self.min is None and self.max is None:
            raise DatasheetError(f"row {self.name} has neither min nor max")

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def margin(self, value):
        """How far value lies inside the limit (negative: outside); the lesser of both ends."""
        sides = []
        if self.min is not None:
            sides.append(value - self.min)
        if self.max is not None:
            sides.append(self.max - value)
        return min(sides)

    def passes(self, value):
        return self.margin(value) >= 0


class Config:
    def __init__(self, corners, rows):
        self.corners = corners      # corner names, in the configuration's order
        self.rows = rows            # Row, locked (included) rows first


def _load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as err:
        raise DatasheetError(f"cannot read {path}: {err.strerror}") from err
    except tomllib.TOMLDecodeError as err:
        raise DatasheetError(f"{path}: {err}") from err


def load_config(path):
    """Corners and [[spec]] rows of a configuration and the files it includes (paths from the project root)."""
    top = _load_toml(path)
    includes = top.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    parts = [(_load_toml(os.path.join(ROOT, inc)), False) for inc in includes] + [(top, True)]
    corners, rows = [], []
    for data, own in parts:
        corners += [c["name"] for c in data.get("corner", [])]
        rows += [Row(entry, own) for entry in data.get("spec", [])]
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in it or its includes")
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a [[spec]] name is repeated")
    return Config(corners, rows)


# ---- values.csv ---------------------------------------------------------------------------------------------

def corner_of(where, corners):
    """The corner that a csv 'where' belongs to: 'tt' or 'tt sample 3' -> 'tt'."""
    for corner in corners:
        if where == corner or where.startswith(corner + " "):
            return corner
    raise DatasheetError(f"'{where}' names no corner of the configuration ({', '.join(corners)})")


def read_values(path, config):
    """{row name: {corner: [(where, value, netlist), ...]}} from signoff's values.csv."""
    by_name = {row.name: row for row in config.rows}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as err:
        raise DatasheetError(f"cannot read {path}: {err.strerror}") from err
    if not lines or lines[0] != CSV_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(CSV_HEADER)}")
    values, seen = {}, set()
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(CSV_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} columns, expected {len(CSV_HEADER)}")
        name, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
        if name not in by_name:
            raise DatasheetError(f"{path}:{number}: row {name!r} is not in the configuration")
        if unit != by_name[name].unit:
            raise DatasheetError(f"{path}:{number}: unit {unit!r}, the row's is {by_name[name].unit!r}")
        if not netlist:
            raise DatasheetError(f"{path}:{number}: empty netlist column")
        if (name, where) in seen:
            raise DatasheetError(f"{path}:{number}: {name} at {where} a second time")
        seen.add((name, where))
        corner = corner_of(where, config.corners)
        values.setdefault(name, {}).setdefault(corner, []).append((where, value, netlist))
    return values


def worst(row, points):
    """The point (where, value, ...) with the least margin to the row's limit; the first one on a tie."""
    return min(points, key=lambda point: row.margin(point[1]))


def extracted_cells(csv_dir, bench):
    """Cells that the bench's runs beside the csv simulated as extracted layouts; None if no run folder."""
    folder = os.path.join(csv_dir, bench)
    if not os.path.isdir(folder):
        return None
    found, any_run = set(), False
    for point in sorted(os.listdir(folder)):
        path = os.path.join(folder, point, "cells.spice")
        if os.path.isfile(path):
            any_run = True
            found |= set(read_extracted(path))
    return sorted(found) if any_run else None


def read_extracted(path):
    """Cell names from the '* NAME, extracted by ...' lines of a run's cells.spice."""
    with open(path) as handle:
        return re.findall(r"^\* (\S+), extracted by ", handle.read(), re.M)


# ---- the table ----------------------------------------------------------------------------------------------

def fmt(value):
    return f"{value:.5g}"


def limit_text(row):
    """The limit as the configuration writes it (2017.28, not 2017.3)."""
    unit = f" {row.unit}" if row.unit else ""
    fmt = "{:.10g}".format
    if row.min is not None and row.max is not None:
        return f"{fmt(row.min)} .. {fmt(row.max)}{unit}"
    if row.min is not None:
        return f">= {fmt(row.min)}{unit}"
    return f"<= {fmt(row.max)}{unit}"


def shorten(text, limit=ABOUT_CHARS):
    if len(text) <= limit:
        return text
    cut = text.rfind(" ", 0, limit)
    return text[:cut if cut > limit // 2 else limit].rstrip(" ,;:") + " ..."


def corner_cell(row, corner, points):
    """(value text, met text) of one row at one corner."""
    if not points:
        if row.corners is not None and corner not in row.corners:
            return "-", "-"
        return "not run", "-"
    if row.statistic:
        raise DatasheetError(f"row {row.name}: statistic = {row.statistic!r} rows are not tabulated here")
    pick = worst(row, points)
    met = "yes" if row.passes(pick[1]) else "no"
    if len(points) == 1 and points[0][0] == corner:
        return fmt(pick[1]), met
    passing = sum(row.passes(value) for _, value, _ in points)
    return f"{fmt(pick[1])} ({passing} of {len(points)} pass)", met


def source_text(row, corners_points, csv_dir):
    if row.figure.startswith(MODEL_FIGURES):
        return "model"
    words = sorted({netlist for points in corners_points.values() for _, _, netlist in points})
    if not words:
        return f"not run ({row.bench})"
    text = "/".join(words)
    cells = extracted_cells(csv_dir, row.bench)
    if cells is None:
        text += ", extracted cells not known (no run folder)"
    elif cells:
        text += ", " + " and ".join(cells) + " extracted"
    return f"{text} ({row.bench})"


def md(text):
    return text.replace("|", r"\|")


def table(values_path, config):
    """The Markdown table (a list of lines) of every row of the configuration."""
    values = read_values(values_path, config)
    csv_dir = os.path.dirname(os.path.abspath(values_path))
    corners = config.corners
    lines = ["| row | what it is | " + " | ".join(corners) + f" | limit | met ({', '.join(corners)}) | source |",
             "|---" * (len(corners) + 5) + "|"]
    for row in config.rows:
        got = values.get(row.name, {})
        cells = [corner_cell(row, corner, got.get(corner, [])) for corner in corners]
        name = row.name + " (stretch)" * row.stretch + " (own)" * row.own
        lines.append("| " + " | ".join(md(part) for part in [
            name, shorten(row.about or row.figure), *[value for value, _ in cells], limit_text(row),
            ", ".join(met for _, met in cells), source_text(row, got, csv_dir)]) + " |")
    lines += ["",
              "A row with mismatch samples shows its worst sample at each corner (the least margin to the "
              "limit) and how many samples pass. \"not run\": no value in the csv; \"-\": not a corner of "
              "the row. met: the value within the limit, ends included (the verdict is signoff's). "
              "(stretch): a stretch bar; (own): a row of the project's own, the others are locked."]
    return lines


# ---- runs of `make datasheet` -------------------------------------------------------------------------------

def run_folder(runs_dir, bench, corner="tt"):
    """Where `signoff sim ... BENCH --corner CORNER --out RUNS_DIR/BENCH` leaves the run."""
    return os.path.join(runs_dir, bench, "spec", bench, corner)


def need(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"missing input {path}")
    return path


def read_figures(path):
    """'name = number' lines of a run's log."""
    with open(need(path)) as handle:
        return {m.group(1): float(m.group(2))
                for m in re.finditer(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$",
                                     handle.read(), re.M)}


def figure(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path} prints no {name}")
    return figures[name]


def model_bench():
    """benches/model.py, for its tone (bin, length, settling), its model binary and its way of running it."""
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def made_by(run):
    """What a run simulated: its extracted cells (from its cells.spice), the other cells as schematics."""
    cells = sorted(read_extracted(need(os.path.join(run, "cells.spice"))))
    if not cells:
        return "every cell a schematic"
    return " and ".join(cells) + " extracted, the other cells schematics"


# ---- sweep --------------------------------------------------------------------------------------------------

def sweep(runs_dir):
    """Run the model over LEVELS_DBFS; write RUNS_DIR/sndr_level.csv; return [(level, sndr_db)]."""
    bench = model_bench()
    run = run_folder(runs_dir, "model")
    params = need(os.path.join(run, "model.params"))
    log = os.path.join(run, "command.log")
    figs = read_figures(log)
    code = figure(figs, "trim_code", log)
    sndr_bench = figure(figs, "sndr_db", log)
    if code != int(code) or not -15 <= code <= 15:
        raise DatasheetError(f"{log}: trim_code {code} is not a code -15..15")
    k = spectrum.coherent_bin(bench.F_TONE, bench.N_TONE, bench.FS)
    out = os.path.join(runs_dir, "sweep")
    os.makedirs(out, exist_ok=True)
    table_path = os.path.join(runs_dir, SWEEP_CSV)
    if os.path.exists(table_path):
        os.remove(table_path)               # a failed sweep leaves no table from an earlier one
    points = []
    for level in LEVELS_DBFS:
        tag = f"tone_{level:+d}dbfs"
        bits = os.path.join(out, tag + ".txt")
        if os.path.exists(bits):
            os.remove(bits)                 # nor an earlier record under this one's name
        bench.run_model(out, tag, os.path.abspath(params), "+mode=tone", f"+amp_dbfs={level}", f"+bin={k}",
                        f"+n={bench.N_TONE}", f"+settle={bench.SETTLE}", f"+bits={os.path.abspath(bits)}",
                        f"+trim={int(code)}")
        res = spectrum.measure(spectrum.read_bitstream(bits, bench.N_TONE), k, fs=bench.FS,
                               fb=spectrum.FB_DEFAULT)
        points.append((level, res.sndr_db))
        print(f"{level:+4d} dBFS: SNDR {res.sndr_db:.2f} dB")
    at_bench = dict(points).get(bench.AMP_DBFS)
    if at_bench is None:
        raise DatasheetError(f"the levels hold no point at the bench's {bench.AMP_DBFS:g} dBFS")
    if abs(at_bench - sndr_bench) > SWEEP_TOLERANCE_DB:
        raise DatasheetError(f"the sweep's {bench.AMP_DBFS:g} dBFS point reads {at_bench:.3f} dB, the model "
                             f"bench {sndr_bench:.2f} dB ({log}): not the same model, parameters or tone")
    with open(table_path, "w") as handle:
        handle.write("level_dbfs,sndr_db\n")
        handle.writelines(f"{level},{sndr:.3f}\n" for level, sndr in points)
    return points


def read_sweep(path):
    with open(need(path), newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["level_dbfs", "sndr_db"]:
        raise DatasheetError(f"{path}: the first line is not level_dbfs,sndr_db")
    points = []
    for number, fields in enumerate(lines[1:], 2):
        try:
            level, sndr = (float(f) for f in fields)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not two numbers: {','.join(fields)!r}") from None
        points.append((level, sndr))
    if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise DatasheetError(f"{path}: need at least two levels, rising")
    return points


# ---- plots --------------------------------------------------------------------------------------------------

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _caption_lines(text):
    return textwrap.wrap(text, CAPTION_CHARS)


def _caption_px(text):
    """Height in pixels of the strip that the caption takes at the figure's foot."""
    return CAPTION_LINE_PX * len(_caption_lines(text)) + 6


def _caption(fig, text):
    fig.text(0.01, 3 / (fig.get_figheight() * PNG_DPI), "\n".join(_caption_lines(text)), ha="left",
             va="bottom", fontsize=7, color="dimgray", linespacing=1.2)


def _finish(fig, text, path):
    """Lay the axes out above the caption strip, write the caption and the PNG."""
    fig.tight_layout(rect=(0, _caption_px(text) / (fig.get_figheight() * PNG_DPI), 1, 1))
    _caption(fig, text)
    fig.savefig(path)


def plot_spectrum(y, k, bench, caption, path):
    """scripts/spectrum.py draws the spectrum; the caption goes in a strip under its picture, pixel for pixel."""
    plt = _pyplot()
    res = spectrum.measure(y, k, fs=bench.FS, fb=spectrum.FB_DEFAULT)
    buffer = io.BytesIO()
    spectrum.plot(y, res, buffer, fs=bench.FS, fb=spectrum.FB_DEFAULT)
    buffer.seek(0)
    image = plt.imread(buffer, format="png")
    height, width = image.shape[:2]
    strip = _caption_px(caption)
    fig = plt.figure(figsize=(width / PNG_DPI, (height + strip) / PNG_DPI), dpi=PNG_DPI)
    fig.figimage(image, xo=0, yo=strip)
    _caption(fig, caption)
    fig.savefig(path, dpi=PNG_DPI)
    plt.close(fig)
    return res


def plot_sndr_level(points, limit, caption, path, mark_dbfs):
    plt = _pyplot()
    levels = [p[0] for p in points]
    sndr = [p[1] for p in points]
    marked = dict(points).get(mark_dbfs)
    if marked is None:
        raise DatasheetError(f"the sweep has no {mark_dbfs:g} dBFS point")
    fig, ax = plt.subplots(figsize=PNG_INCHES, dpi=PNG_DPI)
    ax.plot(levels, sndr, "o-", ms=3, lw=1, color="tab:blue", label="SNDR, 500 Hz band")
    ax.plot([mark_dbfs], [marked], "s", ms=7, mfc="none", color="tab:red",
            label=f"{mark_dbfs:g} dBFS: {marked:.1f} dB")
    ax.axhline(limit, color="tab:red", lw=0.8, ls="--", label=f"{SNDR_ROW} limit: >= {limit:g} dB")
    ax.set_xlabel("input level (dBFS)")
    ax.set_ylabel("SNDR (dB)")
    ax.set_title("SNDR against input level, model at tt", fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(loc="upper left", fontsize=8)
    _finish(fig, caption, path)
    plt.close(fig)


def plot_trim(signed, minus0, figs, caption, path):
    plt = _pyplot()
    codes = list(range(-15, 16))
    fig, ax = plt.subplots(figsize=PNG_INCHES, dpi=PNG_DPI)
    ax.plot(codes, signed, "o-", ms=3, lw=1, color="tab:blue", label="codes -15..+15 (code 0: +0)")
    ax.plot([0], [minus0], "x", ms=6, color="tab:orange", label=f"code -0 ({figs['zero_split_mv']:+.3f} mV from +0)")
    ax.set_xlabel("signed trim code")
    ax.set_ylabel("input-referred offset (mV)")
    ax.set_title(f"trim transfer at tt: span {figs['span_mv']:.2f} mV, steps "
                 f"{figs['step_min_mv']:.3f} .. {figs['step_max_mv']:.3f} mV", fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(loc="upper left", fontsize=8)
    _finish(fig, caption, path)
    plt.close(fig)


def plot_ota1_loop(freq, mags, phases, figs, caption, path):
    plt = _pyplot()
    fig, (axm, axp) = plt.subplots(2, 1, sharex=True, figsize=PNG_INCHES, dpi=PNG_DPI)
    for n, color, what in ((0, "tab:blue", "phase-1 (sampling) network"),
                           (1, "tab:orange", "phase-2 (integrating) network")):
        fc, pm = figs[n]
        axm.semilogx(freq, [20 * math.log10(m) for m in mags[n]], color=color, lw=1,
                     label=f"{what}: crossover {fc:.2f} MHz, margin {pm:.1f} deg")
        axp.semilogx(freq, phases[n], color=color, lw=1)
        axm.axvline(fc * 1e6, color=color, lw=0.6, ls=":")
        axp.axvline(fc * 1e6, color=color, lw=0.6, ls=":")
    axm.axhline(0, color="gray", lw=0.6)
    axp.axhline(-180, color="gray", lw=0.6)
    axm.set_ylabel("|T| (dB)")
    axp.set_ylabel("phase of T (deg)")
    axp.set_xlabel("frequency (Hz)")
    axm.set_title("OTA1 differential loop gain T, ota1_ac bench at tt", fontsize=10)
    axm.legend(loc="lower left", fontsize=7)
    for ax in (axm, axp):
        ax.grid(True, which="both", lw=0.3)
    _finish(fig, caption, path)
    plt.close(fig)


def plots(runs_dir, out_dir, config_path):
    """Read and check every input, then draw the four PNGs; returns their paths."""
    config = load_config(config_path)
    bench = model_bench()
    # model: the -4 dBFS record and the sweep
    model_run = run_folder(runs_dir, "model")
    model_log = os.path.join(model_run, "command.log")
    model_figs = read_figures(model_log)
    code = int(figure(model_figs, "trim_code", model_log))
    k = spectrum.coherent_bin(bench.F_TONE, bench.N_TONE, bench.FS)
    y = spectrum.read_bitstream(need(os.path.join(model_run, "model_tone.txt")), bench.N_TONE)
    model_made = made_by(model_run)
    points = read_sweep(os.path.join(runs_dir, SWEEP_CSV))
    rows = {row.name: row for row in config.rows}
    if SNDR_ROW not in rows or rows[SNDR_ROW].min is None:
        raise DatasheetError(f"{config_path}: no row {SNDR_ROW} with a min")
    # trim
    trim_run = run_folder(runs_dir, "trim")
    time, (x1,) = wrdata.read(need(os.path.join(trim_run, "trim_x1.txt")), 1)
    drifts = trim_post.segment_drifts(time, x1)
    _, signed, minus0 = trim_post.code_offsets(drifts)
    trim_figs = trim_post.figures(drifts)
    trim_made = made_by(trim_run)
    # OTA1's loops
    ota_run = run_folder(runs_dir, "ota1_ac")
    freq, (m1, m2, p1, p2) = wrdata.read(need(os.path.join(ota_run, "ota1_loop.txt")), 4)
    ota_log = os.path.join(ota_run, "run.log")
    ota_figs = read_figures(ota_log)
    loop_figs = [(figure(ota_figs, f"fc{n}_mhz", ota_log), figure(ota_figs, f"pm{n}_deg", ota_log)) for n in (1, 2)]
    if min(m1 + m2) <= 0:
        raise DatasheetError(f"{ota_run}/ota1_loop.txt: a loop gain magnitude is not positive")
    ota_made = made_by(ota_run)

    os.makedirs(out_dir, exist_ok=True)
    paths = [os.path.join(out_dir, name) for name in
             ("ds_spectrum.png", "ds_sndr_level.png", "ds_trim.png", "ds_ota1_loop.png")]
    model_words = (f"model (model/, Verilator) at tt: parameters from the model bench's block simulations "
                   f"({model_made}), trim code {code:+d}")
    plot_spectrum(y, k, bench, f"{model_words}; make datasheet", paths[0])
    plot_sndr_level(points, rows[SNDR_ROW].min,
                    f"{model_words}; tone {k * bench.FS / bench.N_TONE:.1f} Hz, {bench.N_TONE} decisions a level; "
                    f"datasheet.py sweep", paths[1], bench.AMP_DBFS)
    plot_trim(signed, minus0, trim_figs, f"trim bench (benches/trim.sp), tt: {trim_made}", paths[2])
    plot_ota1_loop(freq, (m1, m2), (p1, p2), loop_figs,
                   f"ota1_ac bench (benches/ota1_ac.sp), tt: {ota_made}", paths[3])
    return paths


# ---- command line -------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)
    p_table = sub.add_parser("table", help="Markdown table of every [[spec]] row from a values.csv")
    p_table.add_argument("values")
    p_table.add_argument("--config", default=CONFIG_DEFAULT)
    p_sweep = sub.add_parser("sweep", help="SNDR against input level on the model at tt")
    p_sweep.add_argument("runs_dir")
    p_plots = sub.add_parser("plots", help="the datasheet's PNGs from the runs of make datasheet")
    p_plots.add_argument("runs_dir")
    p_plots.add_argument("out_dir")
    p_plots.add_argument("--config", default=CONFIG_DEFAULT)
    args = parser.parse_args(argv)
    try:
        if args.command == "table":
            print("\n".join(table(args.values, load_config(args.config))))
        elif args.command == "sweep":
            sweep(args.runs_dir)
            print(f"wrote {os.path.join(args.runs_dir, SWEEP_CSV)}")
        else:
            for path in plots(args.runs_dir, args.out_dir, args.config):
                print(f"wrote {path}")
    # ValueError covers DatasheetError, SpectrumError, WrdataError and trim_post's; RuntimeError the model
    # bench's ModelError; SubprocessError a model run's time-out
    except (ValueError, RuntimeError, OSError, subprocess.SubprocessError) as err:
        print(f"datasheet.py: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
