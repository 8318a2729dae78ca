#!/usr/bin/env python3
"""offset: trim search at 1.8 V 27 C, then the residual offset across supply and temperature, one mismatch
sample a run (command bench; signoff runs it for each corner and sample).

Each measurement is a short transient of integrator 1 (benches/int1_fixture.inc: sc1 + ota1 with bias, refdiv,
clkgen, loaded by sc2 + ota2) with the input shorted (sel = 01) and the decision alternating: after LEAD lead-in
segments of 4 cycles from power-up, one segment's drift of x1 over 2 integrations is 2 a1 (offset + trim). The
offset is referred to the input through the capacitor ratio a1 = CS1/CI1 = 10/44 (finite OTA gain lowers it by
about 1 %, which moves a 2 mV figure by 0.02 mV).
Search (DR-8, scripts/trimcode.tcl): code from the code-0 offset with the design step of 1.25 mV, applied,
measured again, moved by one if the residual exceeds half a step, clamped to +-15. At 1.8 V 27 C the search
runs as a tester runs it, in one power-up: one ngspice session (`ngspice -p`, driven through a pipe) pauses
the transient after each read segment, this bench reads x1, asks trimcode.tcl for the code and writes it to
the trim pins (alter) inside the next segment's reset, then resumes. The code-0 reading follows LEAD lead-in
segments; each later reading follows SETTLE segments at the new code. The four extremes of supply and
temperature are a transient each from power-up at the code found (ngspice sets the temperature once a run).
Every ngspice run of a sample uses the same header, netlist and seed, so they share one mismatch draw; only
.temp and vdd change.
Prints untrimmed_mv (|offset| at code 0, 1.8 V 27 C), trimmed_mv (worst |residual| at 1.62 and 1.98 V, 0 and
70 C), trimmed_nom_mv, trim_code, clamped. Exits non-zero when a simulation fails.
Every run of a sample goes after the last (each code depends on the last reading), the four at the extremes
too: signoff already runs as many sample runs side by side as there are cores. Each runs at a lower priority
(model_params.give_way), so that the top bench, the longest run of CI, keeps its core (doc/ci-time.md).
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_params  # noqa: E402
import trim_post  # noqa: E402
import wrdata  # noqa: E402

A1_NOM = 10.0 / 44.0
STEP_MV = 1.25
NOMINAL = (1.8, 27.0)
EXTREMES = [(1.62, 0.0), (1.62, 70.0), (1.98, 0.0), (1.98, 70.0)]
# lead-in segments of each transient, not read. Two: in a nine-segment scratch run of the code-0 deck (tt, sample 1,
# extracted core) the shorted drift read -1.107, -1.166, -1.171, -1.171 ... -1.174 mV, so the third segment
# (read after two lead-in segments) is within 0.01 mV of the settled drift; an earlier scratch run (doc/ci-time.md)
# was 0.05 mV off after two, against the 2 mV of offset_trimmed
LEAD = 2

BODY = """
.param T=4u tseg={{4*T}}
vain_p ain_p 0 0.9
vain_n ain_n 0 0.9
.include {fixture}
vdp dp 0 pulse(0 {{vdd}} 1.03u 5n 5n {{T-5n}} {{2*T}})
vdn dn 0 pulse({{vdd}} 0 1.03u 5n 5n {{T-5n}} {{2*T}})
virst irst 0 pulse(0 {{vdd}} 2.9u 5n 5n 7.1u {{tseg}})
vs1 sel1 0 0
vs0 sel0 0 {{vdd}}
{trim}* klu: ngspice's KLU sparse solver, for speed only (about a quarter faster on these transients; doc/ci-time.md)
.option reltol=1e-4 klu
.save v(x1p) v(x1n)
* .tran 50n: the step is set by the clock edges (about 8 ns on average); 50 ns against 20 ns between them
* moved a drift by 1.2 uV of x1 (5 uV at the input) in a hand run of a ss_cold sample's decks outside the
* project (doc/design-notes.md, "CI over its 90-minute aim again"); its time saving was not measured cleanly
.tran 50n {{{nseg}*tseg+T}}
{control}.end
"""
# the trim pins: in a transient from power-up, each bit a fixed level; in the session, which writes codes while
# the circuit runs, each bit through 10 kOhm and 1 pF (a 10 ns edge, not a step, when the code changes). Only
# the session has the RC: with it in a transient from power-up at a non-zero code, the operating point's
# iteration overflowed a res_xhigh_po body ("out of range for ^", CI at tt sample 5, 1.62 V 0 C, code 2;
# doc/design-notes.md), and the session starts at code 0, where every pin is at 0 V
TRIM_FIXED = "".join(f"vt{k} trim{k} 0 {{t{k}}}\n" for k in range(4, -1, -1))
TRIM_RC = "".join(f"vt{k} trim{k}s 0 {{t{k}}}\nrt{k} trim{k}s trim{k} 10k\nct{k} trim{k} 0 1p\n"
                  for k in range(4, -1, -1))
CONTROL = """.control
run
let x1d = v(x1p) - v(x1n)
wrdata {out} x1d
.endc
"""
# segments the session lets pass after it writes a code, before it reads again: in a scratch session of tt sample 2
# (code 0, then -2; outside the project) the segment right after the write read 0.3117 mV, the next three
# 0.2873, 0.2843, 0.2858, and a transient from power-up at code -2 0.2898 (the divider's taps settle to the
# trim units' new load over several microseconds)
SETTLE = 1
# the session writes a code this far into the segment that follows a reading: inside its reset (irst is high
# from 2.9 us to 10 us of a segment), after the reading's last instant (T_READ = 2.8 us into that segment)
T_WRITE = 3.5e-6
TSEG = trim_post.SEG * trim_post.T
# an error, an aborted or stalled transient, or a deck line that ngspice ignored (it only warns of that). A
# "singular matrix" warning inside the operating point's gmin stepping is not one: the iteration recovers
# (it is seen on decks whose figures match their neighbours', e.g. tt sample 4 at 1.98 V 0 C)
NGSPICE_FAULT = re.compile(r"^\s*Error|aborted|timestep too small|is not a valid .* line", re.I | re.M)


def tcl(*args):
    res = subprocess.run(["tclsh", os.path.join(ROOT, "scripts", "trimcode.tcl"), *map(str, args)],
                         capture_output=True, text=True)
    if res.returncode != 0:
        raise RuntimeError(f"trimcode {args}: {res.stderr.strip()}")
    return res.stdout.split()


def header_at(header, vdd, temp):
    lines, seen_t, seen_v = [], False, False
    for line in header.splitlines():
        if re.match(r"^\.temp\s", line):
            line, seen_t = f".temp {temp}", True
        elif re.match(r"^\.param\s+vdd\s*=", line):
            line, seen_v = f".param vdd={vdd}", True
        lines.append(line)
    if not (seen_t and seen_v):
        raise RuntimeError("the header has no .temp or no .param vdd line to set")
    return "\n".join(lines)


def bits_of(code, vdd):
    """Trim pin levels (trim4 .. trim0, volts) of a code, from the tester's encoding."""
    return [float(b) * vdd for b in tcl("encode", code)]


def write_deck(tag, header, netlist, run_dir, code, vdd, temp, nseg, control, trim=TRIM_FIXED):
    bits = bits_of(code, vdd)
    deck = os.path.join(run_dir, f"offset_{tag}.sp")
    with open(deck, "w") as fh:
        fh.write(f"* offset {tag}: code {code}, {vdd} V, {temp} C\n")
        fh.write(header_at(header, vdd, temp) + "\n")
        # paths relative to the run folder (where ngspice runs) or to the project (signoff's sourcepath): no
        # absolute path in a deck
        fh.write(f".include {os.path.relpath(netlist, run_dir)}\n")
        levels = dict(t4=bits[0], t3=bits[1], t2=bits[2], t1=bits[3], t0=bits[4])
        fh.write(BODY.format(fixture="benches/int1_fixture.inc", trim=trim.format(**levels),
                             nseg=nseg, control=control))
    return deck


def offset_of(out, seg):
    """Input-referred offset (mV) from the drift of x1 in segment `seg` (from 0) of a wrdata file."""
    time, (x1,) = wrdata.read(out, 1)
    drift = trim_post.segment_drifts(time, x1, 1, lead=seg)[0]
    return drift / A1_NOM * 1e3


def measure(tag, header, netlist, run_dir, code, vdd, temp):
    """Input-referred offset (mV) at a code, supply and temperature: one transient from power-up."""
    out = os.path.join(run_dir, f"x1_{tag}.txt")
    deck = write_deck(tag, header, netlist, run_dir, code, vdd, temp, LEAD + 1,
                      CONTROL.format(out=os.path.basename(out)))
    if os.path.exists(out):
        os.remove(out)
    log = os.path.join(run_dir, f"offset_{tag}.log")
    with open(log, "w") as fh:
        res = subprocess.run(["ngspice", "-b", deck], stdout=fh, stderr=subprocess.STDOUT, cwd=run_dir,
                             preexec_fn=model_params.give_way)
    text = open(log).read()
    if res.returncode != 0 or "simulation interrupted" in text or NGSPICE_FAULT.search(text):
        raise RuntimeError(f"ngspice failed on {deck}; see {log}")
    off = offset_of(out, LEAD)
    print(f"# {tag}: code {code}, {vdd} V, {temp} C: offset {off:.4f} mV", flush=True)
    return off


class Session:
    """One ngspice in pipe mode on a deck without .control: each step sends commands, then an echo of a mark,
    and reads ngspice's output up to that mark (all of it kept in the log). Any error, an ngspice that ends,
    or a pause that did not reach its time is a failure."""

    def __init__(self, deck, run_dir, log):
        self.deck, self.log_path = deck, log
        self.log = open(log, "w")
        # stdbuf -oL: ngspice's stdout into a pipe is block-buffered, which would hold the mark back
        self.proc = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p"], stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=run_dir,
                                     preexec_fn=model_params.give_way)
        self.marks = 0
        self.send(f"source {os.path.basename(deck)}")

    def send(self, *commands):
        self.marks += 1
        mark = f"offset_session_mark_{self.marks}"
        try:
            self.proc.stdin.write("".join(c + "\n" for c in commands) + f"echo {mark}\n")
            self.proc.stdin.flush()
        except BrokenPipeError as exc:
            raise RuntimeError(f"ngspice ended during {self.deck}; see {self.log_path}") from exc
        chunk = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                raise RuntimeError(f"ngspice ended during {self.deck}; see {self.log_path}")
            self.log.write(line)
            if line.strip() == mark:
                break
            chunk.append(line)
        text = "".join(chunk)
        if NGSPICE_FAULT.search(text):
            self.log.flush()
            raise RuntimeError(f"ngspice failed on {self.deck}; see {self.log_path}")
        return text

    def run_to(self, t, out, first=False):
        """Run (or resume) the transient until it passes t, then write x1 so far to `out`."""
        if os.path.exists(out):
            os.remove(out)
        self.send("delete all", f"stop when time > {t:.9g}", "run" if first else "resume",
                  "let x1d = v(x1p) - v(x1n)", f"wrdata {os.path.basename(out)} x1d")
        time, _ = wrdata.read(out, 1)
        if not time[-1] > t:
            raise RuntimeError(f"the transient of {self.deck} ended at {time[-1]:.4g} s, before the pause at "
                               f"{t:.4g} s; see {self.log_path}")

    def write_code(self, code, vdd):
        bits = bits_of(code, vdd)
        self.send(*(f"alter vt{4 - k} dc = {b:.6g}" for k, b in enumerate(bits)))

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            pass
        rest = self.proc.stdout.read()
        self.log.write(rest)
        self.log.close()
        rc = self.proc.wait()
        if rc != 0 or NGSPICE_FAULT.search(rest):
            raise RuntimeError(f"ngspice failed on {self.deck} (exit {rc}); see {self.log_path}")


def nominal_search(header, netlist, run_dir):
    """The closed search at 1.8 V 27 C in one power-up: (code-0 offset, code, residual, clamped)."""
    vdd, temp = NOMINAL
    # code 0 read, then at most two codes written, each read after SETTLE segments
    deck = write_deck("nominal", header, netlist, run_dir, 0, vdd, temp, LEAD + 1 + 2 * (SETTLE + 1), "",
                      trim=TRIM_RC)
    out = os.path.join(run_dir, "x1_nominal.txt")
    ses = Session(deck, run_dir, os.path.join(run_dir, "offset_nominal.log"))
    seg = LEAD

    def read(tag, code, written):
        nonlocal seg
        if written:
            seg += SETTLE
        # past the reading's last instant, to the instant the next code is written
        ses.run_to((seg + 1) * TSEG + T_WRITE, out, first=(seg == LEAD))
        off = offset_of(out, seg)
        print(f"# {tag}: code {code}, {vdd} V, {temp} C, segment {seg} of one power-up: offset {off:.4f} mV",
              flush=True)
        seg += 1
        return off

    off0 = read("code0", 0, False)
    code, clamped = map(int, tcl("code_from_offset", f"{off0:.6f}", STEP_MV))
    ses.write_code(code, vdd)
    res = read("first", code, True)
    code2, clamped = map(int, tcl("adjust", code, f"{res:.6f}", STEP_MV))
    if code2 != code:
        code = code2
        ses.write_code(code, vdd)
        res = read("closed", code, True)
    ses.close()
    return off0, code, res, clamped


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header = open(os.environ["SIGNOFF_HEADER"]).read()
    netlist = os.environ["SIGNOFF_NETLIST"]
    off0, code, res, clamped = nominal_search(header, netlist, run_dir)
    residuals = [measure(f"{vdd}V_{temp:g}C", header, netlist, run_dir, code, vdd, temp) for vdd, temp in EXTREMES]
    worst = max(abs(r) for r in residuals)
    print(f"untrimmed_mv = {abs(off0):.4f}")
    print(f"trimmed_nom_mv = {abs(res):.4f}")
    print(f"trimmed_mv = {worst:.4f}")
    print(f"trim_code = {code}")
    print(f"clamped = {clamped}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
