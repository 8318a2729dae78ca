#!/usr/bin/env python3
"""top: the whole modulator on transistors from power-up and reset, and beside it the model from the same reset
(command bench; signoff runs it once a corner).

1. The transistor run: benches/top.sp (its header says what it drives and prints) through $SIGNOFF_HEADER and
   $SIGNOFF_NETLIST, with benches/seq_cosim.inc put inline and $ROOT set to the project's root, as signoff
   does for a deck. Counts are read from sdo framed by sdv alone at the tester's edge (scripts/top_post.py).
2. At the same time, the block simulations for the model at the same corner (scripts/model_params.py), then
   the model (build/model/Vlagoon_model, model/ with rtl/seq.sv) in test mode from the same reset: 64-cycle
   windows, trim code 0 (the code the transistor run has on its pins).
Prints the deck's figures (power_analog_uw, power_digital_uw, power_ref_uw, vcm_exc_mv, vcmi_exc_mv, x1_peak_mv),
count_m, count_s, count_p, count_err (worst |count - 16/32/48|), model_count_m/s/p and model_delta (worst
|model count - transistor count| of the three windows). Exits non-zero when a simulation or a reading fails.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
import model_params  # noqa: E402
import top_post  # noqa: E402

DECK_FIGURES = ("power_analog_uw", "power_digital_uw", "power_ref_uw", "vcm_exc_mv", "vcmi_exc_mv", "x1_peak_mv")


COSIM_VVP = "$ROOT/build/seq.vvp"


def link_vvp(run_dir):
    """Link the compiled sequencer into the run folder as seq.vvp (ngspice lower-cases deck lines, so the deck
    names it by a path relative to the run folder, never by the clone's absolute path)."""
    src = os.path.join(ROOT, "build", "seq.vvp")
    if not os.path.isfile(src):
        raise RuntimeError(f"{src} is not built (make build)")
    dst = os.path.join(run_dir, "seq.vvp")
    if os.path.lexists(dst):
        os.remove(dst)
    os.symlink(src, dst)


def top_body():
    """benches/top.sp without its title and .end, the co-simulation include put inline, the sequencer named
    ./seq.vvp (link_vvp puts it in the run folder, where ngspice runs)."""
    body = model_params.deck_body("benches/top.sp")
    cosim = open(os.path.join(ROOT, "benches", "seq_cosim.inc")).read()
    if cosim.count(COSIM_VVP) != 1:
        raise RuntimeError(f"benches/seq_cosim.inc does not name {COSIM_VVP} once")
    cosim = cosim.replace(COSIM_VVP, "./seq.vvp")
    if "$ROOT" in cosim:
        raise RuntimeError("benches/seq_cosim.inc names $ROOT other than for the sequencer")
    body, n = re.subn(r"^\.include\s+benches/seq_cosim\.inc\s*$", lambda m: cosim, body, flags=re.M)
    if n != 1:
        raise RuntimeError("benches/top.sp does not include benches/seq_cosim.inc once")
    return body


def t_stop(body):
    """The transient's end (s) from the deck's one .tran line."""
    found = re.findall(r"^\.tran\s+\S+\s+(\S+)", body, flags=re.M)
    if len(found) != 1:
        raise RuntimeError(f"benches/top.sp has {len(found)} .tran lines, not one")
    return model_params.spice_number(found[0])


def transistor_run(run_dir, header, netlist, vdd):
    link_vvp(run_dir)
    body = top_body()
    # progress.txt: a line at least every 30 s of how far the transient has gone (make sim prints it)
    text = model_params.run_deck("top", body, run_dir, header, netlist,
                                 progress=os.path.join(run_dir, "progress.txt"), t_stop=t_stop(body))
    figs = {}
    for name in DECK_FIGURES:
        figs[name] = model_params.figure(text, name)
    counts = top_post.read_counts(os.path.join(run_dir, "top_sdo.txt"), vdd)
    return figs, counts


def model_run(run_dir):
    params = os.path.join(run_dir, "model.params")
    # one block simulation at a time beside the transistor run, at a lower priority (model_params.give_way):
    # the bench holds two processes at most and its transistor run keeps its core (doc/ci-time.md)
    if model_params.main([params, "--jobs", "1"]) != 0:
        raise RuntimeError("the block simulations for the model's parameters failed")
    fig = model.run_model(run_dir, "top_reset", params, "+mode=test", "+win_long=0", "+trim=0")
    return model.counts(fig, "test")


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header = open(os.environ["SIGNOFF_HEADER"]).read()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            tr = pool.submit(transistor_run, run_dir, header, netlist, vdd)
            mo = pool.submit(model_run, run_dir)
            figs, counts = tr.result()
            mcounts = mo.result()
    except Exception as err:  # any failure of either run voids the bench
        print(f"top: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    for name in DECK_FIGURES:
        print(f"{name} = {figs[name]:.6g}")
    for name, c in zip(top_post.NAMES, counts):
        print(f"{name} = {c}")
    print(f"count_err = {top_post.count_err(counts)}")
    for name, c in zip(top_post.NAMES, mcounts):
        print(f"model_{name} = {c}")
    print(f"model_delta = {max(abs(a - b) for a, b in zip(counts, mcounts))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
