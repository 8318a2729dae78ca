"""scripts/drawn_rows.py: reading signoff's values.csv and the schematic-against-extracted table, on files of
known content (no simulation)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import drawn_rows as dr  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


def test_values_known_answer(tmp_path):
    v = dr.read_values(write(tmp_path, "v.csv", HEADER + "int2_a2,tt,0.2984,ratio,schematic\n"
                                                 "int2_a2,ss_cold,0.2987,ratio,schematic\n"))
    assert v[("int2_a2", "tt")] == (0.2984, "ratio")
    assert v[("int2_a2", "ss_cold")] == (0.2987, "ratio")


@pytest.mark.parametrize("text", ["", "name,value\nint2_a2,0.3\n", HEADER + "int2_a2,tt,0x1p-2,ratio,x\n",
                                  HEADER + "int2_a2,tt\n", HEADER + "int2_a2,tt,,ratio,x\n"])
def test_garbled_values_refused(tmp_path, text):
    with pytest.raises(ValueError):
        dr.read_values(write(tmp_path, "v.csv", text))


def test_missing_row_names_the_run():
    with pytest.raises(KeyError, match="int2_a2 at ff_hot.*int2 int2_a2 ff_hot extracted"):
        dr.pick({("int2_a2", "tt"): (0.3, "ratio")}, "int2_a2", "ff_hot", "int2 int2_a2 ff_hot extracted")


def test_table_puts_schematic_and_extracted_in_their_columns(monkeypatch):
    # one block, one row; unequal values so that a swapped column or corner shows
    monkeypatch.setattr(dr, "BLOCKS", [("int2", "int2", "int2_a2", ["int2_a2"])])
    res = {}
    for i, c in enumerate(dr.CORNERS):
        res[("int2", "int2_a2", c, "schematic")] = {("int2_a2", c): (0.299 + i * 0.0001, "ratio")}
        res[("int2", "int2_a2", c, "extracted")] = {("int2_a2", c): (0.295 + i * 0.0001, "ratio")}
    lines = dr.table(res, {"int2": 23886.0})
    assert lines[-1] == "| int2 (23886 um2) | int2_a2 | ratio | 0.299 / 0.2991 / 0.2992 | 0.295 / 0.2951 / 0.2952 |"


def test_table_fails_on_a_hole(monkeypatch):
    monkeypatch.setattr(dr, "BLOCKS", [("int2", "int2", "int2_a2", ["int2_a2"])])
    res = {("int2", "int2_a2", c, n): {("int2_a2", c): (0.3, "ratio")} for c in dr.CORNERS
           for n in ("schematic", "extracted")}
    del res[("int2", "int2_a2", "ss_cold", "extracted")][("int2_a2", "ss_cold")]
    with pytest.raises(KeyError):
        dr.table(res, {"int2": 1.0})


def test_bad_jobs_refused():
    with pytest.raises(SystemExit):
        dr.main(["--jobs", "0"])
