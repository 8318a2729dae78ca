"""Tests of scripts/sdo_decode.py on synthetic waveforms written as ngspice's wrdata writes them."""

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("sdo_decode", ROOT / "scripts" / "sdo_decode.py")
sdo_decode = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sdo_decode)

T = 4e-6          # cycle
VDD = 1.8
EDGE = 5e-9       # output edges
DELAY = 12e-9     # sequencer edge to sdo/sdv
T0 = 20e-6        # first sequencer edge


def _pwl(levels, starts, edge, vdd):
    """Breakpoints of a 0/1 sequence whose level k starts to change at starts[k]."""
    points = [(0.0, vdd * levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points += [(starts[k], vdd * levels[k - 1]), (starts[k] + edge, vdd * levels[k])]
    return points


def cycles_for(counts, gap=20, bits=13, lengths=None):
    """Per-cycle sdv and sdo levels: gap idle cycles, then each count MSB first, sdo 0 outside frames."""
    sdv, sdo = [0] * gap, [0] * gap
    for i, count in enumerate(counts):
        n = lengths[i] if lengths else bits
        frame = [(count >> (bits - 1 - b)) & 1 for b in range(bits)][:n]
        sdv += [1] * n + [0] * gap
        sdo += frame + [0] * gap
    return sdv, sdo


def write_wave(path, sdv, sdo, sdv_delay=DELAY, sdo_delay=DELAY, invert_clock=False, header=False,
               single_scale=False):
    """sdv/sdo change after the sequencer's edges T0 + k T; the read clock rises half a cycle later."""
    n = len(sdv)
    edges = [T0 + k * T for k in range(n)]
    v_points = _pwl(sdv, [e + sdv_delay for e in edges], EDGE, VDD)
    o_points = _pwl(sdo, [e + sdo_delay for e in edges], EDGE, VDD)
    clock = []
    for e in edges:   # low at the sequencer's edge, high from mid-cycle
        clock += [(e + T / 2, 0.0), (e + T / 2 + 10e-9, VDD), (e + T, VDD), (e + T + 10e-9, 0.0)]
    if invert_clock:
        clock = [(t, VDD - v) for t, v in clock]
    grid = sorted({0.0, edges[-1] + T} | {t for t, _ in v_points + o_points + clock}
                  | {e + f * T for e in edges for f in (0.25, 0.75)})
    columns = []
    for points in (v_points, o_points, clock):
        times, values = zip(*sorted(points))
        columns.append(np.interp(grid, times, values))
    with open(path, "w") as out:
        if header:
            out.write(" ".join(["time", "v(sdv)", "time", "v(sdo)", "time", "v(clk_read)"]) + "\n")
        for k, t in enumerate(grid):
            if single_scale:
                row = [t] + [c[k] for c in columns]
            else:
                row = [x for c in columns for x in (t, c[k])]
            out.write("".join(f" {x:.10e} " for x in row) + "\n")
    return path


def test_known_answers(tmp_path):
    sdv, sdo = cycles_for([16, 32, 48])
    path = write_wave(tmp_path / "w.txt", sdv, sdo)
    assert sdo_decode.decode_file(path, vdd=VDD, frames=3) == [16, 32, 48]


def test_cli_prints_named_figures(tmp_path, capsys):
    sdv, sdo = cycles_for([16, 32, 48])
    path = write_wave(tmp_path / "w.txt", sdv, sdo)
    assert sdo_decode.main([str(path), "--vdd", "1.8", "--names", "count_m", "count_s", "count_p"]) == 0
    assert capsys.readouterr().out.split("\n")[:3] == ["count_m = 16", "count_s = 32", "count_p = 48"]


def test_one_bit_early_would_halve(tmp_path):
    # sdv lags sdo by a few ns: a reader that took its frame one sample early would read a leading 0
    # and the first 12 bits, 8/16/24; framing by sdv at the read instants must give 16/32/48.
    sdv, sdo = cycles_for([16, 32, 48])
    path = write_wave(tmp_path / "w.txt", sdv, sdo, sdv_delay=DELAY + 3e-9)
    times, (v, o, clk) = sdo_decode.read_wrdata(path)
    instants = sdo_decode.sample_instants(times, clk, VDD / 2)
    bits_v = [sdo_decode.value_at(times, v, t)[0] > VDD / 2 for t in instants]
    bits_o = [sdo_decode.value_at(times, o, t)[0] > VDD / 2 for t in instants]
    early = []
    for k in range(1, len(instants)):
        if bits_v[k] and not bits_v[k - 1]:
            frame = bits_o[k - 1:k + 12]
            early.append(int("".join("1" if b else "0" for b in frame), 2))
    assert early == [8, 16, 24]
    assert sdo_decode.decode(times, v, o, instants, VDD / 2) == [16, 32, 48]


def test_period_and_phase(tmp_path):
    sdv, sdo = cycles_for([5, 4095, 8191])
    path = write_wave(tmp_path / "w.txt", sdv, sdo)
    assert sdo_decode.decode_file(path, vdd=VDD, period=T, phase=T0 + T / 2, frames=3) == [5, 4095, 8191]


def test_wrong_edge_is_an_error(tmp_path):
    sdv, sdo = cycles_for([16, 32, 48])
    path = write_wave(tmp_path / "w.txt", sdv, sdo)
    with pytest.raises(sdo_decode.DecodeError, match="wrong sampling edge"):
        sdo_decode.decode_file(path, vdd=VDD, period=T, phase=T0, frames=3)
    inverted = write_wave(tmp_path / "inv.txt", sdv, sdo, invert_clock=True)
    with pytest.raises(sdo_decode.DecodeError, match="wrong sampling edge"):
        sdo_decode.decode_file(inverted, vdd=VDD, frames=3)
    assert sdo_decode.main([str(inverted), "--vdd", "1.8", "--frames", "3"]) != 0


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        sdo_decode.decode_file(tmp_path / "none.txt", vdd=VDD)
    assert sdo_decode.main([str(tmp_path / "none.txt"), "--vdd", "1.8"]) == 1


@pytest.mark.parametrize("bad", ["word", "columns", "times"])
def test_garbled_line(tmp_path, bad):
    sdv, sdo = cycles_for([16, 32, 48])
    path = write_wave(tmp_path / "w.txt", sdv, sdo)
    lines = path.read_text().split("\n")
    words = lines[40].split()
    if bad == "word":
        words[3] = "1.2e-0x"
    elif bad == "columns":
        words = words[:-1]
    else:
        words[2] = "9.9e-3"
    lines[40] = " ".join(words)
    path.write_text("\n".join(lines))
    with pytest.raises(sdo_decode.DecodeError):
        sdo_decode.decode_file(path, vdd=VDD, frames=3)
    assert sdo_decode.main([str(path), "--vdd", "1.8", "--frames", "3"]) == 1


def test_short_frame(tmp_path):
    sdv, sdo = cycles_for([16, 32, 48], lengths=[13, 12, 13])
    path = write_wave(tmp_path / "w.txt", sdv, sdo)
    with pytest.raises(sdo_decode.DecodeError, match="12 bits"):
        sdo_decode.decode_file(path, vdd=VDD, frames=3)


def test_fewer_frames_than_asked(tmp_path):
    sdv, sdo = cycles_for([16, 32])
    path = write_wave(tmp_path / "w.txt", sdv, sdo)
    with pytest.raises(sdo_decode.DecodeError, match="2 frames, 3 asked"):
        sdo_decode.decode_file(path, vdd=VDD, frames=3)
    assert sdo_decode.main([str(path), "--vdd", "1.8", "--names", "a", "b", "c"]) == 1


def test_header_and_single_scale(tmp_path):
    sdv, sdo = cycles_for([1, 4096, 100])
    named = write_wave(tmp_path / "h.txt", sdv, sdo, header=True)
    assert sdo_decode.decode_file(named, vdd=VDD, frames=3) == [1, 4096, 100]
    single = write_wave(tmp_path / "s.txt", sdv, sdo, single_scale=True)
    assert sdo_decode.decode_file(single, vdd=VDD, frames=3, single_scale=True) == [1, 4096, 100]


@pytest.mark.parametrize("gap", [19, 21])
def test_start_one_cycle_early_or_late(tmp_path, gap):
    # no start cycle is assumed: the same counts one cycle earlier or later decode the same
    sdv, sdo = cycles_for([16, 32, 48], gap=gap)
    path = write_wave(tmp_path / "w.txt", sdv, sdo)
    assert sdo_decode.decode_file(path, vdd=VDD, frames=3) == [16, 32, 48]


def test_swapped_columns_fail(tmp_path):
    # sdo read as sdv: 16, 32 and 48 make frames of 1, 1 and 2 bits
    sdv, sdo = cycles_for([16, 32, 48])
    path = write_wave(tmp_path / "w.txt", sdo, sdv)
    with pytest.raises(sdo_decode.DecodeError, match="a frame of 1 bits"):
        sdo_decode.decode_file(path, vdd=VDD, frames=3)


def test_empty_file(tmp_path):
    (tmp_path / "e.txt").write_text("")
    with pytest.raises(sdo_decode.DecodeError, match="fewer than two rows"):
        sdo_decode.decode_file(tmp_path / "e.txt", vdd=VDD)
    assert sdo_decode.main([str(tmp_path / "e.txt"), "--vdd", "1.8"]) == 1


def test_record_ending_inside_a_frame(tmp_path):
    # the third frame is cut by the end of the record after all 13 bits: its length is unknown
    sdv, sdo = cycles_for([16, 32, 48], gap=20)
    sdv, sdo = sdv[:-20], sdo[:-20]
    path = write_wave(tmp_path / "w.txt", sdv, sdo)
    with pytest.raises(sdo_decode.DecodeError, match="ends inside a frame"):
        sdo_decode.decode_file(path, vdd=VDD, frames=3)
