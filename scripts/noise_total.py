#!/usr/bin/env python3
"""Input-referred noise of lagoon_dsm, 0.5 Hz to 500 Hz (an estimate; architecture.md "Noise", DR-5).

Adds in power:
  - OTA1's own input-referred noise under its phase-2 load, from .noise (benches/noise.sp prints
    "ota_uvrms = X" into $SIGNOFF_DIR/run.log), referred 1:1 (low-frequency OTA noise refers like offset);
  - the sampled kT/C of the input capacitor, 4 k T / (CS1 * OSR), CS1 = 2 pF, OSR = 250, T from
    SIGNOFF_TEMP (Celsius);
  - the divider taps' noise, by hand: the trim DAC samples the taps, so their noise folds from far beyond
    fs/2 into the band, which .noise (continuous time) does not show (benches/noise.sp runs refdiv through
    .noise and prints tap_sim_uvrms, the unsampled vtp - vtn noise in the band: a check that the kit's
    res_high_po string makes noise). vcm and vcmi reach the integrator as common mode only; the
    trim taps vtp and vtn reach it differentially through the trim DAC. Each is a string tap decoupled by
    C_DEC = 2 pF, so it carries kT/C_DEC of noise spread far beyond fs/2 (222 kOhm x 2 pF: 360 kHz); the trim
    units sample it twice a cycle on both sides, which puts a differential charge of C_trim x (two
    independent samples of vtn - vtp) on the summing nodes: input-referred variance C_trim^2 4kT/C_DEC / CS1^2
    a cycle, white, of which 1/OSR is in band. At full code (15 units of 12.5 fF a side):
    (C_trim/CS1) sqrt(4 k T / (C_DEC OSR)) = 0.094 x 5.76 uV = 0.54 uV at 300 K.
Prints in_uvrms and its parts. Exits non-zero when the OTA figure is missing, garbled or not finite.
"""
import math
import os
import re
import sys

K_BOLTZMANN = 1.380649e-23
CS1 = 2e-12
OSR = 250
C_DEC = 2e-12          # decoupling of each divider tap (circuits/refdiv.spice)
C_TRIM = 15 * 12.5e-15  # trim DAC at full code, a side (circuits/sc1.spice)


def ktc_uvrms(temp_c: float, cs: float = CS1, osr: int = OSR) -> float:
    """Sampled kT/C of a differential sampling pair, in-band: sqrt(4 k T / (C OSR)), in uV rms."""
    t_k = temp_c + 273.15
    if t_k <= 0:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    return math.sqrt(4.0 * K_BOLTZMANN * t_k / (cs * osr)) * 1e6


def tap_uvrms(temp_c: float, c_trim: float = C_TRIM, c_dec: float = C_DEC, cs: float = CS1,
              osr: int = OSR) -> float:
    """In-band noise of the trim taps through the trim DAC, input-referred: (C_trim/CS1) sqrt(4kT/(C_dec OSR))."""
    t_k = temp_c + 273.15
    if t_k <= 0:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    return c_trim / cs * math.sqrt(4.0 * K_BOLTZMANN * t_k / (c_dec * osr)) * 1e6


def total_uvrms(ota: float, ktc: float, tap: float) -> float:
    """Sum in power of independent noise sources, each in uV rms."""
    for name, v in (("ota", ota), ("ktc", ktc), ("tap", tap)):
        if not math.isfinite(v) or v < 0:
            raise ValueError(f"{name} noise {v!r} is not a finite non-negative number")
    return math.sqrt(ota * ota + ktc * ktc + tap * tap)


def read_ota_uvrms(log_text: str) -> float:
    """The one 'ota_uvrms = X' line of the noise deck's log."""
    found = re.findall(r"^ota_uvrms\s*=\s*(\S+)\s*$", log_text, flags=re.M)
    if len(found) != 1:
        raise ValueError(f"expected one 'ota_uvrms = X' line, found {len(found)}")
    value = float(found[0])  # raises on a garbled number
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"ota_uvrms {found[0]!r} is not a finite positive number")
    return value


def main() -> int:
    run_dir = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not run_dir or temp is None:
        print("noise_total: SIGNOFF_DIR and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 2
    try:
        with open(os.path.join(run_dir, "run.log"), encoding="utf-8", errors="replace") as f:
            ota = read_ota_uvrms(f.read())
        ktc = ktc_uvrms(float(temp))
        tap = tap_uvrms(float(temp))
        total = total_uvrms(ota, ktc, tap)
    except (OSError, ValueError) as err:
        print(f"noise_total: {err}", file=sys.stderr)
        return 1
    print(f"noise_ktc_uvrms = {ktc:.4f}")
    print(f"noise_tap_uvrms = {tap:.4f}")
    print(f"in_uvrms = {total:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
