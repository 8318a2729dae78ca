#!/usr/bin/env python3
"""model_params: the real-number model's parameters from block simulations at the run's corner and sample.

Used by the command benches model (benches/model.py) and top (benches/top.py): each runs it in its own run
folder ($SIGNOFF_DIR), on the netlist signoff gives it ($SIGNOFF_NETLIST: the drawn core's leaves ota1 and
sc1_core extracted, the other blocks schematic) with the corner's header ($SIGNOFF_HEADER: models, corner,
temperature, supply, mismatch seed). Every figure the model takes comes from one of five ngspice runs made
here (side by side, --jobs at a time), or from the capacitors of that netlist:

  int1    integrator 1 (benches/int1_fixture.inc: sc1 + ota1 with bias, refdiv, clkgen, loaded by sc2 + ota2)
          in segments of 4 cycles (2 reset, 2 integrations, as benches/input.sp): the drift of x1 per
          integration is a1' (v_in + off1 + trim - y VFS). With the decision held at +1 and then at -1 the
          drifts give a1' VFS; with it alternating, the DAC cancels and the drift is a1' (v_in + off1 + trim):
          shorted (off1), plus and minus half (u_half_p, u_half_m), the preamp at +0.45 V (g_in), code +15
          and -15 (trim_step). Every input is referred through the same measured a1' as the DAC, so the
          model's u / VFS is the circuit's. One run of 1 lead-in and 8 read segments (int1).
  swing   OTA1 and OTA2 each in the DC fixture of benches/ota1_swing.sp (a linearisation: large-feedback
          fixture, SC-CMFB stand-in), swept over +-1.5 V differential: the incremental gain A(vout) (tables
          ota1_av, ota2_av) and the swing, where A falls to a tenth of its centre value (DR-2).
  step    benches/ota1_step.sp as it is: step_error_pct, the charge error of a 0.33 V step (DR-3): settle1.
          This one run has the sample's mismatch switched off (MC_MM_SWITCH = 0: the corner's nominal
          circuit): the bench reads a difference of two steps' charge errors at the summing node, of which
          a sample's input offset (a mV against an 11 mV step) would make 10 %. Every run folder makes its
          own, as it makes every other simulation: nothing is shared between run folders or kept for later.
  noise   benches/noise.sp as it is, summed by scripts/noise_total.py (OTA1 .noise in band and its sampled
          white noise, OTA2 referred through integrator 1, kT/C, taps; an estimate):
          noise1 = in_uvrms sqrt(OSR), a white draw a sample whose in-band part is in_uvrms.
  comp    the comparator as benches/comp_fixture.inc holds it, its input a staircase of 1 mV steps up from
          -16 to +16 mV and down again: comp_off (the mid-point of the two switching thresholds) and
          comp_hyst (their distance).
  netlist a1 = CS1/CI1 and a2 = CS2/CI2 from the capacitors of sc1_core and sc2_core (MIM units through the
          kit's own capacitance per size, read from a run; wiring capacitors between the same nets added);
          cp1, cp2 = the summing node's other capacitance over CI: wiring capacitors on the summing and
          top-plate nets plus the OTA input pair's gate (2/3 Cox W L, Cox 8.3 fF/um2), an estimate.

Usage: python3 scripts/model_params.py OUT.params [--jobs N]   (environment as signoff gives a command)
Writes OUT.params (lagoon_params' `name = value` lines, each with its source) and prints each figure as
`# name = value`. Exits non-zero when a simulation fails or a figure can't be read.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import noise_total  # noqa: E402
import wrdata  # noqa: E402

T = 4e-6                 # clock period, s
SEG = 4                  # cycles a segment: 2 reset, 2 integrations
TSEG = SEG * T
T_READ = 2.8e-6          # end of phase 1 inside a cycle (the bench clock rises at 1 us, falls at 3 us)
LEAD = 1                 # lead-in segment of the int1 run, not read. Against two (hand runs at tt outside the
                         # project, doc/design-notes.md): off1 moved by 0.1 uV, a1' by 8 ppm, the half
                         # references by 12 ppm; the offset-sensitive segments (short, trim_p, trim_m) are
                         # read last, in the sixth to eighth segments after the lead-in
EXT_V = 0.45             # the preamp's differential input in the ext segment, V
TRIM_END = 15            # trim codes +-15 in the trim segments
OSR = 250
COX = 8.3e-3             # F/m2, 1.8 V devices (4.15 nm oxide), for the input pair's gate estimate

# segments after the lead-in: (name, sel1 sel0, trim code, decision: alt | high | low, preamp V), in one run
# (one lead-in for all eight: fewer simulated microseconds than two runs side by side, doc/ci-time.md)
INT1_RUNS = {
    "int1": [
        ("half_p", "10", 0, "alt", 0.0),
        ("half_m", "11", 0, "alt", 0.0),
        ("ext", "00", 0, "alt", EXT_V),
        ("dac_hi", "01", 0, "high", 0.0),
        ("dac_lo", "01", 0, "low", 0.0),
        ("short", "01", 0, "alt", 0.0),
        ("trim_p", "01", TRIM_END, "alt", 0.0),
        ("trim_m", "01", -TRIM_END, "alt", 0.0),
    ],
}


# every block simulation of a model run, longest first (the order they are started in)
BLOCK_RUNS = list(INT1_RUNS) + ["step", "comp", "swing", "noise"]


class ParamError(RuntimeError):
    pass


# ------------------------------------------------------------------ running ngspice
def nominal(header):
    """The header with the mismatch draw switched off (the corner's nominal devices)."""
    out, n = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", ".param MC_MM_SWITCH=0", header, flags=re.M)
    if n != 1:
        raise ParamError("the header has no single .param MC_MM_SWITCH line")
    return out


def run_deck(name, body, run_dir, header, netlist, progress=None, t_stop=None):
    """Write header + netlist + body as NAME.sp in run_dir, run ngspice there, return the log's text.
    With progress (a file path) and t_stop (the transient's end, s), the deck is one that pauses its transient
    with stop/resume and prints "simulated_to = TIME" at each pause and "done_to = TIME" at its end
    (benches/top.sp): those lines are read as they come, a line "NAME: simulated X of Y us" is appended to
    the progress file at least every PROGRESS_S seconds of wall time, each "simulation interrupted" must be
    one of those pauses, and the run must reach t_stop."""
    deck = os.path.join(run_dir, f"mp_{name}.sp")
    with open(deck, "w") as fh:
        fh.write(f"* model_params {name}: block simulation for the model\n")
        fh.write(header.rstrip() + "\n")
        fh.write(f".include {os.path.relpath(netlist, run_dir)}\n")   # no absolute path in a deck
        fh.write(body.rstrip() + "\n.end\n")
    log = os.path.join(run_dir, f"mp_{name}.log")
    with open(log, "w") as fh:
        if progress is None:
            res = subprocess.run(["ngspice", "-b", deck], stdout=fh, stderr=subprocess.STDOUT, cwd=run_dir,
                                 preexec_fn=give_way)
            rc = res.returncode
        else:
            # stdbuf -oL: ngspice's stdout into a pipe is block-buffered, which would hold the lines back
            rc = run_with_progress(["stdbuf", "-oL", "ngspice", "-b", deck], run_dir, fh, progress, name, t_stop)
    text = open(log, errors="replace").read()
    failed = r"^\s*Error|aborted|failed" if progress else r"^\s*Error|simulation interrupted|aborted|failed"
    if rc != 0 or re.search(failed, text, re.I | re.M):
        raise ParamError(f"ngspice failed on {deck}; see {log}")
    if progress is not None:
        paused_ok(text, t_stop, deck, log)
    return text


GIVE_WAY_NICE = 5


def give_way():
    """Run in a block simulation's child process before ngspice starts: a lower scheduling priority (nice +5),
    so that where CI's benches hold more processes than there are cores, the top bench's transistor run (the
    longest run of CI, started with progress lines and not lowered) keeps its core. No result changes."""
    os.nice(GIVE_WAY_NICE)


PROGRESS_S = 30.0
SIMULATED_TO = re.compile(r"^simulated_to = (\S+)\s*$", re.M)


def paused_ok(text, t_stop, deck, log):
    """A paused run's log: every interruption is one of its own pauses, and the transient reached t_stop."""
    pauses = len(re.findall(r"condition met: stop", text))
    interrupted = len(re.findall(r"simulation interrupted", text))
    if interrupted != pauses:
        raise ParamError(f"ngspice interrupted {interrupted} times for {pauses} pauses on {deck}; see {log}")
    done = re.findall(r"^done_to = (\S+)\s*$", text, re.M)
    if len(done) != 1 or not t_stop or float(done[0]) < t_stop * (1 - 1e-6):
        raise ParamError(f"the transient of {deck} did not reach {t_stop} s; see {log}")


def progress_line(name, t_sim, t_stop, now):
    """One progress line: 'NAME: simulated 123.4 of 966.0 us (12.8 %) at 13:04:05'."""
    pct = f" ({100.0 * t_sim / t_stop:.1f} %)" if t_stop else ""
    stop = f" of {t_stop * 1e6:.1f}" if t_stop else ""
    return f"{name}: simulated {t_sim * 1e6:.1f}{stop} us{pct} at {time.strftime('%H:%M:%S', time.localtime(now))}"


def last_simulated(text):
    """The last simulated time a paused run has printed ("simulated_to = TIME"), or None."""
    found = SIMULATED_TO.findall(text)
    return float(found[-1]) if found else None


def run_with_progress(cmd, run_dir, log_fh, progress, name, t_stop):
    """Run cmd with its output into log_fh, line by line, appending progress lines to the file `progress`."""
    proc = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, cwd=run_dir, text=True,
                            errors="replace")
    t_sim = 0.0
    with open(progress, "a") as pf:
        pf.write(progress_line(name, 0.0, t_stop, time.time()) + " (started)\n")
        pf.flush()
        last = time.time()
        for line in proc.stdout:
            log_fh.write(line)
            t = last_simulated(line)
            if t is not None:
                t_sim = t
                now = time.time()
                if now - last >= PROGRESS_S:
                    pf.write(progress_line(name, t_sim, t_stop, now) + "\n")
                    pf.flush()
                    last = now
        rc = proc.wait()
        pf.write(progress_line(name, t_sim, t_stop, time.time()) + f" (ngspice ended, rc {rc})\n")
    log_fh.flush()
    return rc


def deck_body(path):
    """A plain deck of the project without its title line and .end (signoff's header replaces nothing in it)."""
    lines = open(os.path.join(ROOT, path)).read().splitlines()[1:]
    return "\n".join(l for l in lines if not re.match(r"^\s*\.end\s*$", l, re.I))


def figure(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise ParamError(f"expected one '{name} = X' line, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise ParamError(f"{name} is not finite: {found[0]}")
    return value


# ------------------------------------------------------------------ int1: segment drifts
def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def int1_body(vdd, name):
    """Integrator 1 in segments (run `name` of INT1_RUNS); sel, trim and the preamp change inside each reset,
    3.5 us into a segment. The run writes x1 to mp_NAME_x1.txt."""
    segs = [("lead", "01", 0, "alt", 0.0)] * LEAD + INT1_RUNS[name]
    nseg = len(segs)
    t_end = nseg * TSEG + T

    def stepped(values, delay=3.5e-6, edge=5e-9):
        pts = [(0.0, values[0])]
        for j in range(1, nseg):
            if values[j] != values[j - 1]:
                t = j * TSEG + delay
                pts += [(t, values[j - 1]), (t + edge, values[j])]
        return pwl(pts)

    lines = [".param T=4u", ".include benches/int1_fixture.inc"]
    # irst: high 2.9 us .. 10 us of each segment (two reset cycles), as benches/input.sp
    lines.append(f"virst irst 0 pulse(0 {{vdd}} 2.9u 5n 5n 7.1u {TSEG:.9g})")
    sel1 = [vdd if s[1][0] == "1" else 0.0 for s in segs]
    sel0 = [vdd if s[1][1] == "1" else 0.0 for s in segs]
    lines.append(f"vs1 sel1 0 {stepped(sel1)}")
    lines.append(f"vs0 sel0 0 {stepped(sel0)}")
    for bit in range(5):
        vals = []
        for s in segs:
            code = s[2]
            mag = abs(code)
            b = (1 if code < 0 else 0) if bit == 4 else (mag >> bit) & 1
            vals.append(vdd * b)
        lines.append(f"vt{bit} trim{bit} 0 {stepped(vals)}")
    # preamp: differential EXT_V around 0.9 V, 1 us edges, changing 3 us into the segment
    vp = [0.9 + s[4] / 2 for s in segs]
    vn = [0.9 - s[4] / 2 for s in segs]
    lines.append(f"vain_p ain_p 0 {stepped(vp, 3e-6, 1e-6)}")
    lines.append(f"vain_n ain_n 0 {stepped(vn, 3e-6, 1e-6)}")
    # decision: cycle k spans 1.03 us + 4k us; alternating (high in even cycles) unless the segment holds it
    ncyc = nseg * SEG + 1
    level = []
    for k in range(ncyc):
        j, c = divmod(k, SEG)
        mode = segs[j][3] if j < nseg else "alt"
        if mode == "high" and c >= 2:
            level.append(1)
        elif mode == "low" and c >= 2:
            level.append(0)
        else:
            level.append(1 if k % 2 == 0 else 0)
    pts_p, pts_n = [(0.0, 0.0)], [(0.0, vdd)]
    prev = 0
    for k, lv in enumerate(level):
        t = 1.03e-6 + k * T
        if lv != prev:
            pts_p += [(t, vdd * prev), (t + 5e-9, vdd * lv)]
            pts_n += [(t, vdd * (1 - prev)), (t + 5e-9, vdd * (1 - lv))]
            prev = lv
    lines.append(f"vdp dp 0 {pwl(pts_p)}")
    lines.append(f"vdn dn 0 {pwl(pts_n)}")
    lines += [
        "* reltol 1e-4 as benches/input.sp (a step of x1 is a fraction of a mV on 0.2 V swings)",
        ".option reltol=1e-4 klu",
        ".save v(x1p) v(x1n)",
        "* .tran 50n: the step is set by the clock edges; against 20 ns, off1 moved by 0.7 uV and a1' by 1 ppm",
        f".tran 50n {t_end:.9g}",
        ".control",
        "run",
        "let x1d = v(x1p) - v(x1n)",
        f"wrdata mp_{name}_x1.txt x1d",
        ".endc",
    ]
    return "\n".join(lines)


def int1_drifts(time, x1, name):
    """Drift of x1 per integration (V) of each read segment of int1 run `name`, by segment name."""
    drift = {}
    for j, seg in enumerate(INT1_RUNS[name]):
        t0 = (LEAD + j) * TSEG
        base = wrdata.sample(time, x1, t0 + 2 * T + T_READ)
        end = wrdata.sample(time, x1, t0 + 4 * T + T_READ)
        drift[seg[0]] = (end - base) / 2
    return drift


def int1_figures(drift, vfs):
    """Segment drifts per integration (V, by segment name) -> a1', off1, u_half_p, u_half_m, g_in, trim_step."""
    a1m = (drift["dac_lo"] - drift["dac_hi"]) / (2 * vfs)
    if not a1m > 0:
        raise ParamError(f"the DAC step has the wrong sign or none (a1' = {a1m}): decision path reversed or dead")
    off1 = drift["short"] / a1m
    out = {
        "a1_meas": a1m,
        "off1": off1,
        "u_half_p": drift["half_p"] / a1m - off1,
        "u_half_m": drift["half_m"] / a1m - off1,
        "g_in": (drift["ext"] / a1m - off1) / EXT_V,
        "trim_step": (drift["trim_p"] - drift["trim_m"]) / a1m / (2 * TRIM_END),
    }
    if not out["u_half_p"] > 0 > out["u_half_m"]:
        raise ParamError(f"half references out of order: +{out['u_half_p']} / {out['u_half_m']} V")
    return out


# ------------------------------------------------------------------ swing: A(vout) of both OTAs
# one OTA in the DC fixture of benches/ota1_swing.sp: suffix S, subcircuit OTA, bias node IB
SWING_FIXTURE = """rvcm{S} vcm{S} vcms 10k
xd{S} ip{S} in{S} op{S} on{S} vcm{S} {IB} p1 p2 p3 p4 vdda 0 {OTA}
bfp{S} fp{S} 0 v = {{vcmi}} + 0.5*(v(on{S})-v(op{S})+v(vset))
bfn{S} fn{S} 0 v = {{vcmi}} + 0.5*(v(op{S})-v(on{S})-v(vset))
rfp{S} fp{S} ip{S} 1e12
rfn{S} fn{S} in{S} 1e12
rgp{S} ip{S} vcmis 1e12
rgn{S} in{S} vcmis 1e12
bfx{S} fx{S} 0 v = v({IB}) + 0.5*(v(op{S})+v(on{S})) - v(vcm{S})
rfx{S} fx{S} xd{S}.cmfb 10meg"""

SWING_BODY = """
.param vcmi=0.6 vcmo=0.9 tpu=0
vdda vdda 0 {vdd}
vhi hi 0 {vdd}
vcmis vcmis 0 {vcmi}
vcms vcms 0 {vcmo}
vset vset 0 0
.include benches/bias_fixture.inc
xb ibias ib1 ib2 vdda 0 bias
rc1 p1 0 1k
rc2 p2 hi 1k
rc3 p3 hi 1k
rc4 p4 0 1k
* OTA1 and OTA2 each in the DC fixture of benches/ota1_swing.sp (phase 2 held; the SC-CMFB stand-in)
{fixtures}
* MIM units of the two sizes the integrators use, for the capacitance per unit at this corner
xcu9 cu9 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcu2 cu2 0 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
vcu9 cu9 0 0
vcu2 cu2 0 0
.options reltol=1e-6 vntol=1e-10 abstol=1e-16 gmin=1e-15
.nodeset v(op)=0.9 v(on)=0.9 v(ip)=0.6 v(in)=0.6 v(xd.x1)=0.45 v(xd.x2)=0.45 v(xd.c)=0.45
.nodeset v(op2)=0.9 v(on2)=0.9 v(ip2)=0.6 v(in2)=0.6 v(xd2.x1)=0.45 v(xd2.x2)=0.45 v(xd2.c)=0.45
.control
op
echo cu9_f = $&@c.xcu9.c1[capacitance]
echo cu2_f = $&@c.xcu2.c1[capacitance]
dc vset -1.5 1.5 0.025
let vo1 = v(op)-v(on)
let a1 = deriv(vo1)/deriv(v(ip)-v(in))
let vo2 = v(op2)-v(on2)
let a2 = deriv(vo2)/deriv(v(ip2)-v(in2))
wrdata mp_swing.txt vo1 a1 vo2 a2
.endc
"""


def gain_table(vout, gain, grid=0.1):
    """(vout, A) every `grid` volts inside the swing, and the swing: the lesser |vout| on the two sides at
    which A, walking out from the centre of the sweep, first falls under a tenth of its centre value.
    vout and gain are in sweep order (vset rising)."""
    n = len(vout)
    if n < 10 or not (vout[0] < 0 < vout[-1]):
        raise ParamError("the swing sweep does not reach both sides of zero")
    i0 = min(range(n), key=lambda i: abs(vout[i]))
    a0 = gain[i0]
    if not a0 > 10:
        raise ParamError(f"OTA gain at the centre is {a0}")
    ihi = next((i for i in range(i0, n) if gain[i] < a0 / 10), n - 1)
    ilo = next((i for i in range(i0, -1, -1) if gain[i] < a0 / 10), 0)
    swing = min(vout[ihi], -vout[ilo])
    v, a = vout[ilo:ihi + 1], gain[ilo:ihi + 1]
    if any(y <= x for x, y in zip(v, v[1:])):
        raise ParamError("vout does not rise with the set point inside the swing")
    table = [(k * grid, float(np.interp(k * grid, v, a))) for k in range(-int(swing / grid), int(swing / grid) + 1)]
    return table, swing, a0


# ------------------------------------------------------------------ comp: offset and hysteresis
COMP_STEPS_MV = list(range(-16, 17)) + list(range(16, -17, -1))


def comp_body():
    """benches/comp_fixture.inc with its input replaced by the staircase; one decision a cycle."""
    src = open(os.path.join(ROOT, "benches", "comp_fixture.inc")).read().splitlines()
    keep, skip = [], False
    for line in src:
        if line.startswith(".save"):
            break
        if re.match(r"^(vsp|vsn)\s", line):
            skip = True
            continue
        if skip and line.startswith("+"):
            continue
        skip = False
        keep.append(line)
    # input of decision k (k >= 1) applied from 3.5 us + 4 (k - 1) us, as the fixture does
    pp, pn = [(0.0, 0.9)], [(0.0, 0.9)]
    for k, mv in enumerate(COMP_STEPS_MV, 1):
        t = 3.5e-6 + 4e-6 * (k - 1)
        prevp, prevn = pp[-1][1], pn[-1][1]
        pp += [(t, prevp), (t + 10e-9, 0.9 + mv * 1e-3 / 2)]
        pn += [(t, prevn), (t + 10e-9, 0.9 - mv * 1e-3 / 2)]
    keep.append(f"vsp sp 0 {pwl(pp)}")
    keep.append(f"vsn sn 0 {pwl(pn)}")
    t_end = 3.5e-6 + 4e-6 * len(COMP_STEPS_MV) + 2e-6
    keep += [".options reltol=1e-4 klu", ".save v(phc) v(dp) v(dn) v(sp) v(sn)", f".tran 100n {t_end:.9g}",
             ".control", "run", "wrdata mp_comp.txt v(phc) v(dp) v(dn)", ".endc"]
    return "\n".join(keep)


def comp_figures(time, phc, dp, dn, vdd):
    """Decisions at each phc rise (read 1 us later) against the staircase -> (offset V, hysteresis V)."""
    rises = [time[i] for i in range(1, len(time)) if phc[i - 1] < vdd / 2 <= phc[i]]
    # decision k at the first phc rise after its input was applied (3.5 us + 4 (k - 1) us)
    decisions = []
    for k, mv in enumerate(COMP_STEPS_MV, 1):
        t_in = 3.5e-6 + 4e-6 * (k - 1)
        t = next((r for r in rises if r > t_in + 0.1e-6), None)
        if t is None or t > t_in + 4e-6:
            raise ParamError(f"no phc rise for comparator decision {k}")
        d = wrdata.sample(time, dp, t + 1e-6) - wrdata.sample(time, dn, t + 1e-6)
        if abs(d) < 0.5 * vdd:
            raise ParamError(f"comparator decision {k} not full swing ({d:.3f} V)")
        decisions.append((mv, d > 0))
    n = len(COMP_STEPS_MV) // 2
    up, down = decisions[:n], decisions[n:]
    if up[0][1] or not up[-1][1] or not down[0][1] or down[-1][1]:
        raise ParamError("the comparator does not switch within +-16 mV")
    th_up = next(mv for mv, hi in up if hi) - 0.5       # first high on the way up: threshold between
    th_dn = next(mv for mv, hi in down if not hi) + 0.5  # first low on the way down
    return (th_up + th_dn) / 2 * 1e-3, (th_up - th_dn) * 1e-3


# ------------------------------------------------------------------ netlist capacitors
def subckt(netlist_text, name):
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)^\.ends", netlist_text, re.I | re.M | re.S)
    if not m:
        raise ParamError(f"no subcircuit {name} in the netlist")
    text = re.sub(r"\n\+", " ", m.group(1))
    return text.splitlines()


def mim_c(w, l, cu9, cu2):
    """Capacitance of a MIM of w x l um from the two unit sizes read at this corner: C = ca (w+dw)(l+dw)."""
    # sqrt(C) = sqrt(ca) (s + dw) for a square s: two sizes give sqrt(ca) and dw
    r9, r2 = math.sqrt(cu9), math.sqrt(cu2)
    sca = (r9 - r2) / (9.85 - 2.35)
    dw = r9 / sca - 9.85
    return sca * sca * (w + dw) * (l + dw)


def caps(lines, cu9, cu2):
    """[(n1, n2, C)] of a subcircuit's MIM devices and plain capacitors."""
    out = []
    for line in lines:
        f = line.split()
        if not f:
            continue
        if "sky130_fd_pr__cap_mim_m3_1" in f:
            kw = dict(x.lower().split("=", 1) for x in f if "=" in x)
            out.append((f[1], f[2], mim_c(float(kw["w"]), float(kw["l"]), cu9, cu2), "mim"))
        elif f[0][0] in "cC" and len(f) >= 4:
            out.append((f[1], f[2], spice_number(f[3]), "wire"))
    return out


def spice_number(s):
    m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)", s)
    if not m:
        raise ParamError(f"not a number: {s}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    suf = m.group(2).lower()[:1]
    if suf not in scale:
        raise ParamError(f"unknown suffix in {s}")
    return float(m.group(1)) * scale[suf]


def between(clist, a, b, kind=None):
    return sum(c for n1, n2, c, k in clist if {n1, n2} == {a, b} and (kind is None or k == kind))


def on_net(clist, nets, exclude):
    return sum(c for n1, n2, c, k in clist if k == "wire" and (n1 in nets) != (n2 in nets)
               and not ({n1, n2} & exclude))


def gate_cap(lines, ports):
    """2/3 Cox W L of the MOSFETs whose gate is one of `ports` (the input pair)."""
    total = 0.0
    for line in lines:
        f = line.split()
        if len(f) > 5 and "fet" in line and f[2] in ports:
            kw = dict(x.lower().split("=", 1) for x in f if "=" in x)
            total += 2 / 3 * COX * float(kw["w"]) * 1e-6 * float(kw["l"]) * 1e-6
    return total


def ratios(netlist_text, cu9, cu2):
    """a1, cp1 (sc1_core, ota1) and a2, cp2 (sc2_core, ota2), per side p."""
    s1 = caps(subckt(netlist_text, "sc1_core"), cu9, cu2)
    ci1 = between(s1, "sump", "outp")
    cs1 = sum(c for n1, n2, c, k in s1 if "tp_p" in (n1, n2) and re.match(r"bp[ab]?_p$", n2 if n1 == "tp_p" else n1))
    s2 = caps(subckt(netlist_text, "sc2_core"), cu9, cu2)
    ci2 = between(s2, "sump", "outp")
    cs2 = sum(c for n1, n2, c, k in s2 if "tp_p" in (n1, n2) and re.match(r"bp[ab]?_p$", n2 if n1 == "tp_p" else n1))
    if not (ci1 > 0 and cs1 > 0 and ci2 > 0 and cs2 > 0):
        raise ParamError(f"integrator capacitors not found: CS1 {cs1} CI1 {ci1} CS2 {cs2} CI2 {ci2}")
    g1 = gate_cap(subckt(netlist_text, "ota1"), {"inp", "inn"}) / 2
    g2 = gate_cap(subckt(netlist_text, "ota2"), {"inp", "inn"}) / 2
    cp1 = on_net(s1, {"sump", "tp_p"}, {"outp"}) + g1
    cp2 = on_net(s2, {"sump", "tp_p"}, {"outp"}) + g2
    return {"a1": cs1 / ci1, "cp1": cp1 / ci1, "a2": cs2 / ci2, "cp2": cp2 / ci2,
            "cs1_f": cs1, "ci1_f": ci1, "cs2_f": cs2, "ci2_f": ci2}


# ------------------------------------------------------------------ all together
def measure(run_dir, header, netlist, vdd, vfs, temp, jobs):
    bodies = {name: int1_body(vdd, name) for name in INT1_RUNS}
    bodies.update({
        "step": deck_body("benches/ota1_step.sp"),
        "swing": SWING_BODY.replace("{fixtures}", "\n".join(
            SWING_FIXTURE.format(S=sfx, IB=ib, OTA=ota) for sfx, ib, ota in (("", "ib1", "ota1"), ("2", "ib2", "ota2")))),
        "noise": deck_body("benches/noise.sp"),
        "comp": comp_body(),
    })
    if sorted(bodies) != sorted(BLOCK_RUNS):
        raise ParamError(f"block simulations {sorted(bodies)} are not {sorted(BLOCK_RUNS)}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {}
        for k in BLOCK_RUNS:
            head = nominal(header) if k == "step" else header
            futs[k] = pool.submit(run_deck, k, bodies[k], run_dir, head, netlist)
        logs = {k: f.result() for k, f in futs.items()}
    p = {}
    drift = {}
    for name in INT1_RUNS:
        time, (x1,) = wrdata.read(os.path.join(run_dir, f"mp_{name}_x1.txt"), 1)
        drift.update(int1_drifts(time, x1, name))
    p.update(int1_figures(drift, vfs))
    _, (vo1, av1, vo2, av2) = wrdata.read(os.path.join(run_dir, "mp_swing.txt"), 4)
    t1, p["swing1"], p["ota1_a0"] = gain_table(vo1, av1)
    t2, p["swing2"], p["ota2_a0"] = gain_table(vo2, av2)
    cu9, cu2 = figure(logs["swing"], "cu9_f"), figure(logs["swing"], "cu2_f")
    p["settle1"] = figure(logs["step"], "step_error_pct") / 100
    noise = noise_total.parts_from_log(logs["noise"], temp)
    total = noise["total"]
    p["noise_uvrms"] = total
    p["noise_ota_sampled_uvrms"] = noise["ota_sampled"]
    p["noise1"] = total * 1e-6 * math.sqrt(OSR)
    tc, (phc, dp, dn) = wrdata.read(os.path.join(run_dir, "mp_comp.txt"), 3)
    p["comp_off"], p["comp_hyst"] = comp_figures(tc, phc, dp, dn, vdd)
    p.update(ratios(open(netlist).read(), cu9, cu2))
    return p, t1, t2


def write_params(path, p, t1, t2, vfs, corner):
    src = {
        "vfs": "the bench references, vrefp - vrefn",
        "a1": f"CS1/CI1 from the netlist's capacitors ({p['cs1_f']*1e12:.4f} / {p['ci1_f']*1e12:.4f} pF a side); "
              f"measured a1' = {p['a1_meas']:.5f}",
        "cp1": "summing-node wiring and OTA1 input gate over CI1 (estimate)",
        "a2": f"CS2/CI2 from the netlist's capacitors ({p['cs2_f']*1e12:.4f} / {p['ci2_f']*1e12:.4f} pF a side)",
        "cp2": "summing-node wiring and OTA2 input gate over CI2 (estimate)",
        "swing1": "OTA1's |vout| where A falls to a tenth (swing run)",
        "swing2": "OTA2's |vout| where A falls to a tenth (swing run)",
        "u_half_p": "plus half through the DAC's a1' (int1 run)",
        "u_half_m": "minus half through the DAC's a1' (int1 run)",
        "g_in": "preamp at +0.45 V through sel = 00 (int1 run)",
        "off1": "shorted input, code 0 (int1 run)",
        "trim_step": "codes +15 and -15 (int1 run), V a code",
        "comp_off": "comparator staircase (comp run)",
        "comp_hyst": "comparator staircase (comp run)",
        "noise1": f"in_uvrms {p['noise_uvrms']:.2f} uV x sqrt(OSR) (noise run, an estimate; white)",
        "settle1": "ota1_step's step_error_pct / 100 (step run, mismatch off)",
        "dref1": "the reference step of ota1_step, V",
    }
    vals = dict(p)
    vals["vfs"] = vfs
    vals["dref1"] = 0.33
    with open(path, "w") as fh:
        fh.write(f"# lagoon_params, written by scripts/model_params.py at corner {corner} from block simulations\n")
        for k in ["vfs", "a1", "cp1", "a2", "cp2", "swing1", "swing2", "u_half_p", "u_half_m", "g_in", "off1",
                  "trim_step", "comp_off", "comp_hyst", "noise1", "settle1", "dref1"]:
            fh.write(f"{k} = {vals[k]:.9g}   # {src[k]}\n")
        for v, a in t1:
            fh.write(f"ota1_av = {v:.4f} {a:.6g}\n")
        for v, a in t2:
            fh.write(f"ota2_av = {v:.4f} {a:.6g}\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out")
    ap.add_argument("--jobs", type=int, default=1)
    args = ap.parse_args(argv)
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        header = open(os.environ["SIGNOFF_HEADER"]).read()
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        vfs = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    except (KeyError, ValueError, OSError) as err:
        print(f"model_params: environment of a signoff command missing or garbled: {err}", file=sys.stderr)
        return 2
    try:
        p, t1, t2 = measure(run_dir, header, netlist, vdd, vfs, temp, args.jobs)
        write_params(args.out, p, t1, t2, vfs, os.environ.get("SIGNOFF_CORNER", "?"))
    except (ParamError, wrdata.WrdataError, ValueError, KeyError) as err:
        print(f"model_params: {err}", file=sys.stderr)
        return 1
    for k, v in sorted(p.items()):
        print(f"# {k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
