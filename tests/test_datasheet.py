"""Known answers and failure cases for scripts/datasheet.py (the datasheet's table and plots)."""
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "ds_config.toml"
VALUES = CASES / "ds_values.csv"


def config():
    return datasheet.load_config(str(CONFIG))


def rows_of(lines):
    """{row name: [cells]} of the table's body (name column without its marks)."""
    out = {}
    for line in lines:
        if line.startswith("| ") and not line.startswith("| row |"):
            cells = [c.strip() for c in line.strip("|").split(" | ")]
            out[cells[0].split(" (")[0]] = cells
    return out


def copy_values(tmp_path, lines=None):
    text = VALUES.read_text().splitlines()
    if lines is not None:
        text = [text[0]] + lines(text[1:])
    path = tmp_path / "values.csv"
    path.write_text("\n".join(text) + "\n")
    return path


# --- configuration ------------------------------------------------------------------------------------------

def test_config_reads_include_then_own_rows():
    cfg = config()
    assert cfg.corners == ["tt", "ss_cold", "ff_hot"]
    names = [row.name for row in cfg.rows]
    assert names[:7] == ["gain", "power", "power_stretch", "offset", "margin", "count", "agreement"]
    assert names[7:] == ["xpole", "idd"]
    assert [row.own for row in cfg.rows] == [False] * 7 + [True] * 2


# --- worst sample -------------------------------------------------------------------------------------------

def test_worst_of_a_max_row_both_orders():
    row = datasheet.Row({"name": "r", "max": 2.0}, False)
    a, b = ("tt sample 1", 0.5), ("tt sample 2", 2.5)
    assert datasheet.worst(row, [a, b]) == b
    assert datasheet.worst(row, [b, a]) == b


def test_worst_of_a_min_row_both_orders():
    row = datasheet.Row({"name": "r", "min": 45.0}, False)
    a, b = ("tt sample 1", 60.0), ("tt sample 2", 44.0)
    assert datasheet.worst(row, [a, b]) == b
    assert datasheet.worst(row, [b, a]) == b


def test_worst_of_a_two_ended_row_is_the_least_margin():
    row = datasheet.Row({"name": "r", "min": 2040, "max": 2056}, False)
    low, high = ("s1", 2041.0), ("s2", 2055.5)       # margins 1 and 0.5: the high one is nearer its end
    assert datasheet.worst(row, [low, high]) == high
    assert datasheet.worst(row, [high, low]) == high
    out, mid = ("s1", 2039.0), ("s2", 2048.0)        # outside the lower end
    assert datasheet.worst(row, [mid, out]) == out
    assert datasheet.worst(row, [out, mid]) == out


def test_table_worst_samples_in_both_orders(tmp_path):
    for order in (lambda lines: lines, lambda lines: lines[::-1]):
        rows = rows_of(datasheet.table(str(copy_values(tmp_path, order)), config()))
        # columns: name, about, tt, ss_cold, ff_hot, limit, met, source
        assert rows["offset"][2:5] == ["2.5 (2 of 3 pass)", "1.9 (3 of 3 pass)", "not run"]
        assert rows["offset"][6] == "no, yes, -"
        assert rows["margin"][2:4] == ["44 (2 of 3 pass)", "70 (3 of 3 pass)"]
        assert rows["margin"][6] == "no, yes, -"
        assert rows["count"][2:4] == ["2055.5 (2 of 2 pass)", "2039 (1 of 2 pass)"]
        assert rows["count"][6] == "yes, no, -"


# --- the table's other columns ------------------------------------------------------------------------------

def test_table_values_limits_and_marks(tmp_path):
    rows = rows_of(datasheet.table(str(copy_values(tmp_path)), config()))
    assert rows["gain"][2:7] == ["51.5", "39.5", "52", ">= 40 dB", "yes, no, yes"]
    # a row named at tt only: "-" elsewhere, not "not run"
    assert rows["power"][2:7] == ["8.99", "-", "-", "<= 10 uW", "yes, -, -"]
    assert rows["power_stretch"][0] == "power_stretch (stretch)"
    assert rows["power_stretch"][6] == "no, -, -"
    assert rows["count"][5] == "2040 .. 2056 counts"
    assert rows["xpole"][0] == "xpole (own)"
    assert rows["xpole"][1].endswith(" ...") and len(rows["xpole"][1]) <= datasheet.ABOUT_CHARS + 4


def test_row_missing_from_the_csv_is_not_run(tmp_path):
    rows = rows_of(datasheet.table(str(copy_values(tmp_path)), config()))
    assert rows["idd"][2:5] == ["not run", "not run", "not run"]
    assert rows["idd"][6] == "-, -, -"
    assert rows["idd"][7] == "not run (amp)"
    # and a row dropped from the csv reads the same, never a number
    path = copy_values(tmp_path, lambda lines: [line for line in lines if not line.startswith("gain,")])
    rows = rows_of(datasheet.table(str(path), config()))
    assert rows["gain"][2:5] == ["not run", "not run", "not run"]


def test_sources(tmp_path):
    path = copy_values(tmp_path)
    rows = rows_of(datasheet.table(str(path), config()))
    assert rows["count"][7] == "model"
    assert rows["agreement"][7] == "model"          # top.model_delta: the model's, though the top bench prints it
    assert rows["power"][7] == "schematic, extracted cells not known (no run folder) (top)"
    # signoff writes "schematic" for a bench with any schematic cell: the run folder names the extracted ones
    run = tmp_path / "amp" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* The cells of bench amp\n* ota1, extracted by Magic\n.subckt ota1 a b\n"
                                     ".ends ota1\n* bias\n.subckt bias a\n.ends bias\n")
    (tmp_path / "top" / "tt").mkdir(parents=True)
    (tmp_path / "top" / "tt" / "cells.spice").write_text("* The cells of bench top\n* bias\n")
    rows = rows_of(datasheet.table(str(path), config()))
    assert rows["gain"][7] == "schematic, ota1 extracted (amp)"
    assert rows["power"][7] == "schematic (top)"


# --- inputs that must fail ----------------------------------------------------------------------------------

def test_missing_csv_fails(tmp_path, capsys):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table(str(tmp_path / "nothing.csv"), config())
    assert datasheet.main(["table", str(tmp_path / "nothing.csv"), "--config", str(CONFIG)]) == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("case, words", [("ds_bad_columns.csv", "4 columns"), ("ds_bad_value.csv", "not a number")])
def test_garbled_line_fails(case, words, capsys):
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.table(str(CASES / case), config())
    assert datasheet.main(["table", str(CASES / case), "--config", str(CONFIG)]) == 1
    assert ":3:" in capsys.readouterr().err                  # the line is named


@pytest.mark.parametrize("bad, words", [
    ("gain,tt,51.5,mV,schematic", "unit"),                   # another row's unit: another configuration
    ("gain,hot,51.5,dB,schematic", "no corner"),
    ("nothing,tt,1,dB,schematic", "not in the configuration"),
    ("gain,tt,nan,dB,schematic", "not finite"),
    ("gain,tt,,dB,schematic", "not a number"),
])
def test_foreign_lines_fail(tmp_path, bad, words):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + bad + "\n")
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.table(str(path), config())


def test_repeated_point_and_wrong_header_fail(tmp_path):
    path = copy_values(tmp_path, lambda lines: lines + [lines[0]])
    with pytest.raises(datasheet.DatasheetError, match="second time"):
        datasheet.table(str(path), config())
    path.write_text("row,where,value,unit\ngain,tt,51.5,dB\n")
    with pytest.raises(datasheet.DatasheetError, match="first line"):
        datasheet.table(str(path), config())


def test_table_command_prints(capsys):
    assert datasheet.main(["table", str(VALUES), "--config", str(CONFIG)]) == 0
    out = capsys.readouterr().out
    assert out.startswith("| row | what it is | tt | ss_cold | ff_hot |")


# --- plots and sweep inputs ---------------------------------------------------------------------------------

def test_plots_without_runs_fail_and_draw_nothing(tmp_path, capsys):
    out = tmp_path / "png"
    assert datasheet.main(["plots", str(tmp_path), str(out)]) == 1
    assert "missing input" in capsys.readouterr().err
    assert not out.exists()


def test_sweep_without_the_model_run_fails(tmp_path, capsys):
    assert datasheet.main(["sweep", str(tmp_path)]) == 1
    assert "model.params" in capsys.readouterr().err
    assert not (tmp_path / datasheet.SWEEP_CSV).exists()


def test_read_sweep(tmp_path):
    path = tmp_path / "s.csv"
    path.write_text("level_dbfs,sndr_db\n-8,70.1\n-4,74.5\n0,40.2\n")
    assert datasheet.read_sweep(str(path)) == [(-8.0, 70.1), (-4.0, 74.5), (0.0, 40.2)]
    for bad in ("level_dbfs,sndr_db\n-8,70.1\n-4,x\n", "level_dbfs,sndr_db\n-4,70.1\n-8,74.5\n",
                "level,sndr\n-8,70.1\n-4,74.5\n", "level_dbfs,sndr_db\n-8,70.1,1\n-4,74.5\n"):
        path.write_text(bad)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.read_sweep(str(path))


def test_read_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("# trim: code-0 offset 3.2 mV\nsndr_db = 75.43\ntrim_code = -3\nfc1  =  2.264189e+06\n"
                    "note = high\n")
    assert datasheet.read_figures(str(path)) == {"sndr_db": 75.43, "trim_code": -3.0, "fc1": 2.264189e6}


def fake_runs(root):
    """A RUNS_DIR as make datasheet leaves it, from synthetic records; returns the input files."""
    import numpy as np
    import trim_post as tp

    bench = datasheet.model_bench()
    model = root / "model" / "spec" / "model" / "tt"
    trim = root / "trim" / "spec" / "trim" / "tt"
    ota = root / "ota1_ac" / "spec" / "ota1_ac" / "tt"
    for run in (model, trim, ota):
        run.mkdir(parents=True)
        (run / "cells.spice").write_text("* The cells\n* ota1, extracted by Magic\n* bias\n")
    k = datasheet.spectrum.coherent_bin(bench.F_TONE, bench.N_TONE, bench.FS)
    n = np.arange(bench.N_TONE)
    rng = np.random.default_rng(1)
    y = np.sign(0.63 * np.sin(2 * np.pi * k * n / bench.N_TONE) + rng.uniform(-1, 1, bench.N_TONE))
    (model / "model_tone.txt").write_text("\n".join("1" if v > 0 else "0" for v in y) + "\n")
    (model / "command.log").write_text("sndr_db = 20.00\ntrim_code = -2\n")
    (root / datasheet.SWEEP_CSV).write_text("level_dbfs,sndr_db\n-8,60\n-4,64\n0,30\n")
    # trim: segments drifting by a1 * offset, 1.25 mV a code (as tests/test_trim_post.py builds them)
    offsets = [450.4, -449.6] + [0.4 + 1.25 * m for m in range(16)] + [0.4 - 1.25 * m for m in range(16)]
    lines = [" 0 0"]
    for j, off in enumerate(offsets):
        t0 = (tp.LEAD + j) * tp.SEG * tp.T
        lines += [f" {t0 + tp.N_RST * tp.T + tp.T_READ:.12e} 0",
                  f" {t0 + (tp.N_RST + tp.N_INT) * tp.T + tp.T_READ:.12e} {tp.N_INT * 0.227 * off * 1e-3:.12e}"]
    lines.append(f" {(tp.LEAD + len(offsets) + 1) * tp.SEG * tp.T:.12e} 0")
    (trim / "trim_x1.txt").write_text("\n".join(lines) + "\n")
    loop = []
    for f in (1.0, 1e3, 1e6, 1e9):
        t = 300 / (1 + 1j * f / 3e3)
        loop.append(f" {f} {abs(t)} {f} {abs(t) / 2} {f} -45 {f} -50")
    (ota / "ota1_loop.txt").write_text("\n".join(loop) + "\n")
    (ota / "run.log").write_text("fc1_mhz = 0.9\nfc2_mhz = 0.45\npm1_deg = 90\npm2_deg = 91\n")
    return [model / "model_tone.txt", model / "command.log", model / "cells.spice", root / datasheet.SWEEP_CSV,
            trim / "trim_x1.txt", trim / "cells.spice", ota / "ota1_loop.txt", ota / "run.log",
            ota / "cells.spice"]


def test_plots_from_a_runs_dir_and_each_missing_input(tmp_path):
    runs = tmp_path / "runs"
    inputs = fake_runs(runs)
    out = tmp_path / "png"
    assert datasheet.main(["plots", str(runs), str(out)]) == 0
    import matplotlib.image
    for name in ("ds_spectrum.png", "ds_sndr_level.png", "ds_trim.png", "ds_ota1_loop.png"):
        height, width = matplotlib.image.imread(out / name).shape[:2]
        assert width == 600 and 400 <= height <= 440, name
    shutil.rmtree(out)
    for path in inputs:
        kept = path.read_bytes()
        os.remove(path)
        assert datasheet.main(["plots", str(runs), str(out)]) == 1, path
        assert not out.exists(), path
        path.write_bytes(kept)


def test_trim_curve_reads_the_codes_in_order(tmp_path):
    inputs = fake_runs(tmp_path)
    time, (x1,) = datasheet.wrdata.read(str(inputs[4]), 1)
    _, signed, minus0 = datasheet.trim_post.code_offsets(datasheet.trim_post.segment_drifts(time, x1))
    assert signed[0] == pytest.approx(0.4 - 1.25 * 15, abs=1e-6)     # code -15
    assert signed[15] == pytest.approx(0.4, abs=1e-6)                # code 0 (+0)
    assert signed[30] == pytest.approx(0.4 + 1.25 * 15, abs=1e-6)    # code +15
    assert minus0 == pytest.approx(0.4, abs=1e-6)
