"""The offset bench's ngspice session (benches/offset.py, Session and offset_of) on small decks with known
answers: a pause that stops where it is told, a code written to the trim pins that reaches them, the segment
read and referred to the input, and failures (a broken deck, a read past the transient's end, no output)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import offset  # noqa: E402
import trim_post as tp  # noqa: E402
import wrdata  # noqa: E402

# trim pins as the bench writes them (vt4 .. vt0 into trim4 .. trim0); x1p follows trim0 through 1 kOhm and
# 1 nF (tau 1 us), x1n follows trim4 the same way
PINS = """* session test deck
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
rp trim0 x1p 1k
cp x1p 0 1n
rn trim4 x1n 1k
cn x1n 0 1n
r3 trim3 0 1k
r2 trim2 0 1k
r1 trim1 0 1k
.tran 10n 40u
.end
"""


def session(tmp_path, text=PINS):
    deck = tmp_path / "t.sp"
    deck.write_text(text)
    return offset.Session(str(deck), str(tmp_path), str(tmp_path / "t.log"))


def test_pause_write_and_resume(tmp_path):
    out = str(tmp_path / "x.txt")
    ses = session(tmp_path)
    ses.run_to(5e-6, out, first=True)
    time, (x1,) = wrdata.read(out, 1)
    # paused just past 5 us, not at the end of the 40 us transient
    assert 5e-6 < time[-1] < 5.2e-6
    assert abs(x1[-1]) < 1e-9
    # code +1: trim0 high (1.8 V), sign bit low -> x1 rises to +1.8 V; code -1 sets the sign bit as well
    ses.write_code(1, 1.8)
    ses.run_to(15e-6, out)
    time, (x1,) = wrdata.read(out, 1)
    assert 15e-6 < time[-1] < 15.2e-6
    assert x1[-1] == pytest.approx(1.8, abs=1e-3)
    ses.write_code(-1, 1.8)
    ses.run_to(25e-6, out)
    time, (x1,) = wrdata.read(out, 1)
    assert x1[-1] == pytest.approx(0.0, abs=1e-3)
    ses.close()


def test_offset_of_reads_the_named_segment(tmp_path):
    # segment 2 drifts by a1 * 1.0 mV an integration, segment 3 by a1 * -2.0 mV: each read by its index
    import test_trim_post
    out = tmp_path / "x1.txt"
    a1 = offset.A1_NOM
    test_trim_post.synth([1.0, -2.0], a1=a1, path=str(out), lead=2)
    assert offset.offset_of(str(out), 2) == pytest.approx(1.0, abs=1e-9)
    assert offset.offset_of(str(out), 3) == pytest.approx(-2.0, abs=1e-9)
    # a segment past the record is an error, not a zero
    with pytest.raises(wrdata.WrdataError):
        offset.offset_of(str(out), 4)


def test_a_broken_deck_fails(tmp_path):
    # a resistor without a value: ngspice only warns that it ignores the line, and the session refuses it
    # as it loads the deck
    with pytest.raises(RuntimeError, match="ngspice failed"):
        session(tmp_path, PINS.replace("rp trim0 x1p 1k", "rp trim0 x1p"))
    # an unknown command in a step fails that step
    ses = session(tmp_path)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        ses.send("alter vt9 dc = 1")


def test_a_pause_past_the_end_fails(tmp_path):
    # the transient ends at 40 us: a pause asked for at 60 us never comes, and the session says so
    out = str(tmp_path / "x.txt")
    ses = session(tmp_path)
    with pytest.raises(RuntimeError, match="before the pause"):
        ses.run_to(60e-6, out, first=True)
    ses.close()
    # nor is the segment there read from what was written
    with pytest.raises(wrdata.WrdataError):
        offset.offset_of(out, int(60e-6 // (tp.SEG * tp.T)))


def test_no_output_fails(tmp_path):
    with pytest.raises(wrdata.WrdataError):
        offset.offset_of(str(tmp_path / "none.txt"), 2)
