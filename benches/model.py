#!/usr/bin/env python3
"""model: block simulations at the run's corner and sample, then the real-number model (command bench).

1. scripts/model_params.py simulates the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (integrator 1 in
   segments, both OTAs' A(vout), integrator 1's large step, the noise estimate, the comparator) and writes the
   model's parameter file, model.params, in the run's folder.
2. Trim as a wafer tester does it, on the model (build/model/Vlagoon_model, model/ and rtl/seq.sv): the test
   with 4096-cycle windows at code 0; the shorted count -> offset -> code through the Tcl procedure
   (scripts/trimcode.tcl: offset_from_count, code_from_offset at the design step of 1.25 mV); the test again at
   that code, and one closing step (adjust) with its own test when the residual exceeds half a step (DR-8).
   The last test's counts give short_count and half_span_count (plus-half count less minus-half count).
   The test at codes +15 and -15 gives trim_counts: the shorted count at +15 less that at -15, the trim DAC's
   whole span as the tester's count shows it (signed: a DAC that subtracts where it should add gives minus).
3. A coherent tone at -4 dBFS, 2^17 decisions after 2048 settling cycles, at the trimmed code; its spectrum
   (scripts/spectrum.py: Blackman-Harris window, 500 Hz band) gives sndr_db.
Prints sndr_db, short_count, half_span_count, trim_code, trim_counts, x1_peak_v (integrator 1's largest |x1| in the tone
run, DR-2) and the model's parameters as comments. Exits non-zero when a simulation, the model or a reading
fails.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_params  # noqa: E402
import spectrum  # noqa: E402

MODEL = os.path.join(ROOT, "build", "model", "Vlagoon_model")
STEP_MV = 1.25          # the trim procedure's design step (DR-8), as benches/offset.py uses it
N_TONE = 1 << 17
SETTLE = 2048
AMP_DBFS = -4.0
F_TONE = 117.0          # Hz: a coherent bin near it, well inside the 500 Hz band (third harmonic in band)
FS = 250e3


class ModelError(RuntimeError):
    pass


def tcl(*args):
    res = subprocess.run(["tclsh", os.path.join(ROOT, "scripts", "trimcode.tcl"), *map(str, args)],
                         capture_output=True, text=True)
    if res.returncode != 0:
        raise ModelError(f"trimcode {args}: {res.stderr.strip()}")
    return res.stdout.split()


def run_model(run_dir, tag, params, *plusargs):
    """Run the model; return its printed figures {name: value}."""
    if not os.access(MODEL, os.X_OK):
        raise ModelError(f"{MODEL} is not built (make build)")
    cmd = [MODEL, f"+params={params}", *plusargs]
    log = os.path.join(run_dir, f"model_{tag}.log")
    with open(log, "w") as fh:
        fh.write(" ".join(cmd) + "\n")
        fh.flush()
        res = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=run_dir, timeout=600)
    text = open(log).read()
    if res.returncode != 0 or re.search(r"%(Error|Fatal)|FATAL", text):
        raise ModelError(f"the model failed ({tag}); see {log}")
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M)}


def counts(fig, tag):
    try:
        return int(fig["count_m"]), int(fig["count_s"]), int(fig["count_p"])
    except KeyError as err:
        raise ModelError(f"the model's {tag} run printed no {err}") from err


def trim_search(run_dir, params):
    """Closed trim search of DR-8 on the model's 4096-cycle shorted count; returns (code, counts, clamped)."""
    c = counts(run_model(run_dir, "trim_code0", params, "+mode=test", "+win_long=1", "+trim=0"), "code-0")
    off = float(tcl("offset_from_count", c[1], 4096)[0])
    code, clamped = map(int, tcl("code_from_offset", f"{off:.6f}", STEP_MV))
    c = counts(run_model(run_dir, "trim_first", params, "+mode=test", "+win_long=1", f"+trim={code}"), "first")
    res = float(tcl("offset_from_count", c[1], 4096)[0])
    code2, clamped = map(int, tcl("adjust", code, f"{res:.6f}", STEP_MV))
    if code2 != code:
        code = code2
        c = counts(run_model(run_dir, "trim_closed", params, "+mode=test", "+win_long=1", f"+trim={code}"),
                   "closed")
    print(f"# trim: code-0 offset {off:.3f} mV, code {code}, residual of the first code {res:.3f} mV")
    return code, c, clamped


def trim_counts(run_dir, params):
    """The shorted 4096-cycle count at code +15 less that at -15 (signed; positive for a DAC that adds
    offset with a positive code, as the trim procedure takes it)."""
    c = [counts(run_model(run_dir, f"trim_end{end:+d}", params, "+mode=test", "+win_long=1", f"+trim={end}"),
                f"code {end:+d}")[1] for end in (15, -15)]
    return c[0] - c[1]


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    params = os.path.join(run_dir, "model.params")
    try:
        # all five block simulations side by side, at a lower priority (model_params.give_way): a run then waits
        # for its longest block simulation alone where cores are free, and gives way to the top bench where
        # they are not (doc/ci-time.md)
        if model_params.main([params, "--jobs", str(len(model_params.BLOCK_RUNS))]) != 0:
            raise ModelError("the block simulations for the model's parameters failed")
        code, (cm, cs, cp), clamped = trim_search(run_dir, params)
        span = trim_counts(run_dir, params)
        k = spectrum.coherent_bin(F_TONE, N_TONE, FS)
        bits = os.path.join(run_dir, "model_tone.txt")
        fig = run_model(run_dir, "tone", params, "+mode=tone", f"+amp_dbfs={AMP_DBFS}", f"+bin={k}",
                        f"+n={N_TONE}", f"+settle={SETTLE}", f"+bits={bits}", f"+trim={code}")
        res = spectrum.measure(spectrum.read_bitstream(bits, N_TONE), k, fs=FS, fb=500.0)
    except (ModelError, spectrum.SpectrumError, OSError, subprocess.TimeoutExpired) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    print(f"# tone: bin {k} of {N_TONE} ({k * FS / N_TONE:.2f} Hz), signal {res.signal_dbfs:.2f} dBFS")
    print(f"sndr_db = {res.sndr_db:.2f}")
    print(f"short_count = {cs}")
    print(f"half_span_count = {cp - cm}")
    print(f"trim_code = {code}")
    print(f"trim_clamped = {clamped}")
    print(f"trim_counts = {span}")
    print(f"x1_peak_v = {fig['x1_peak_v']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
