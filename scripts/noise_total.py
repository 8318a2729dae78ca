#!/usr/bin/env python3
"""Input-referred noise of lagoon_dsm, 0.5 Hz to 500 Hz (an estimate; architecture.md "Noise", DR-5).

Adds in power:
  - OTA1's own input-referred noise under its phase-2 load, from .noise (benches/noise.sp prints
    "ota_uvrms = X" into $SIGNOFF_DIR/run.log), referred 1:1 (low-frequency OTA noise refers like offset);
  - the sampled kT/C of the input capacitor, 4 k T / (CS1 * OSR), CS1 = 2 pF, OSR = 250, T from
    SIGNOFF_TEMP (Celsius);
  - the reference-tap noise, an estimate of at most 10 uV rms (the kit's poly resistor is silent in .noise).
Prints in_uvrms and its parts. Exits non-zero when the OTA figure is missing, garbled or not finite.
"""
import math
import os
import re
import sys

K_BOLTZMANN = 1.380649e-23
CS1 = 2e-12
OSR = 250
TAP_UVRMS = 10.0  # estimate, stated as such


def ktc_uvrms(temp_c: float, cs: float = CS1, osr: int = OSR) -> float:
    """Sampled kT/C of a differential sampling pair, in-band: sqrt(4 k T / (C OSR)), in uV rms."""
    t_k = temp_c + 273.15
    if t_k <= 0:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    return math.sqrt(4.0 * K_BOLTZMANN * t_k / (cs * osr)) * 1e6


def total_uvrms(ota: float, ktc: float, tap: float = TAP_UVRMS) -> float:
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
        total = total_uvrms(ota, ktc)
    except (OSError, ValueError) as err:
        print(f"noise_total: {err}", file=sys.stderr)
        return 1
    print(f"noise_ktc_uvrms = {ktc:.4f}")
    print(f"noise_tap_uvrms = {TAP_UVRMS:.4f}")
    print(f"in_uvrms = {total:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
