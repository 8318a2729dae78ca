#!/usr/bin/env python3
"""offset: trim search at 1.8 V 27 C, then the residual offset across supply and temperature, one mismatch
sample a run (command bench; signoff runs it for each corner and sample).

Each measurement is a short transient of integrator 1 (benches/int1_fixture.inc: sc1 + ota1 with bias, refdiv,
clkgen, loaded by sc2 + ota2) with the input shorted (sel = 01) and the decision alternating: after LEAD lead-in
segments of 4 cycles from power-up, one segment's drift of x1 over 2 integrations is 2 a1 (offset + trim). The
offset is referred to the input through the capacitor ratio a1 = CS1/CI1 = 10/44 (finite OTA gain lowers it by
about 1 %, which moves a 2 mV figure by 0.02 mV).
Search (DR-8, scripts/trimcode.tcl): code from the code-0 offset with the design step of 1.25 mV, applied,
measured again, moved by one if the residual exceeds half a step, clamped to +-15. Every ngspice run of a
sample uses the same header, netlist and seed, so they share one mismatch draw; only .temp and vdd change.
Prints untrimmed_mv (|offset| at code 0, 1.8 V 27 C), trimmed_mv (worst |residual| at 1.62 and 1.98 V, 0 and
70 C), trimmed_nom_mv, trim_code, clamped. Exits non-zero when a simulation fails.
Every transient runs after the last (each code depends on the last reading), the four at the extremes too:
signoff already runs as many sample runs side by side as there are cores. Each runs at a lower priority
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
vt4 trim4 0 {t4}
vt3 trim3 0 {t3}
vt2 trim2 0 {t2}
vt1 trim1 0 {t1}
vt0 trim0 0 {t0}
* klu: ngspice's KLU sparse solver, for speed only (about a quarter faster on these transients; doc/ci-time.md)
.option reltol=1e-4 klu
.save v(x1p) v(x1n)
* .tran 50n: the step is set by the clock edges (about 8 ns on average); 50 ns against 20 ns between them
* moved a drift by 1.2 uV of x1 (5 uV at the input) in a hand run of a ss_cold sample's decks outside the
* project (doc/design-notes.md, "CI over its 90-minute aim again"); its time saving was not measured cleanly
.tran 50n {{{nseg}*tseg+T}}
.control
run
let x1d = v(x1p) - v(x1n)
wrdata {out} x1d
.endc
.end
"""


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


def measure(tag, header, netlist, run_dir, code, vdd, temp):
    """Input-referred offset (mV) at a code, supply and temperature."""
    bits = [float(b) * vdd for b in tcl("encode", code)]
    out = os.path.join(run_dir, f"x1_{tag}.txt")
    deck = os.path.join(run_dir, f"offset_{tag}.sp")
    with open(deck, "w") as fh:
        fh.write(f"* offset {tag}: code {code}, {vdd} V, {temp} C\n")
        fh.write(header_at(header, vdd, temp) + "\n")
        # paths relative to the run folder (where ngspice runs) or to the project (signoff's sourcepath): no
        # absolute path in a deck
        fh.write(f".include {os.path.relpath(netlist, run_dir)}\n")
        fh.write(BODY.format(fixture="benches/int1_fixture.inc",
                             t4=bits[0], t3=bits[1], t2=bits[2], t1=bits[3], t0=bits[4],
                             nseg=LEAD + 1, out=os.path.basename(out)))
    if os.path.exists(out):
        os.remove(out)
    log = os.path.join(run_dir, f"offset_{tag}.log")
    with open(log, "w") as fh:
        res = subprocess.run(["ngspice", "-b", deck], stdout=fh, stderr=subprocess.STDOUT, cwd=run_dir,
                             preexec_fn=model_params.give_way)
    text = open(log).read()
    if res.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|aborted", text, re.I | re.M):
        raise RuntimeError(f"ngspice failed on {deck}; see {log}")
    time, (x1,) = wrdata.read(out, 1)
    drift = trim_post.segment_drifts(time, x1, 1, lead=LEAD)[0]
    off = drift / A1_NOM * 1e3
    print(f"# {tag}: code {code}, {vdd} V, {temp} C: offset {off:.4f} mV", flush=True)
    return off


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header = open(os.environ["SIGNOFF_HEADER"]).read()
    netlist = os.environ["SIGNOFF_NETLIST"]
    off0 = measure("code0", header, netlist, run_dir, 0, *NOMINAL)
    code, clamped = map(int, tcl("code_from_offset", f"{off0:.6f}", STEP_MV))
    res = measure("first", header, netlist, run_dir, code, *NOMINAL)
    code2, clamped = map(int, tcl("adjust", code, f"{res:.6f}", STEP_MV))
    if code2 != code:
        code = code2
        res = measure("closed", header, netlist, run_dir, code, *NOMINAL)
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
