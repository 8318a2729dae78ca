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
  - OTA1's sampled white noise (R-3): OTA1's broadband noise is sampled with the integrator at the end of
    each phase 2 and folds into the band. benches/noise.sp gives OTA1's differential output noise over
    1 kHz to 20 MHz (ota_wb_out_uvrms) and the network's noise gain (ota_noise_gain, 1 + (CS1 + Cp)/CI1);
    over the noise gain it is the noise a sample carries at the summing node, which refers to the input
    1:1 like offset, and a white sample sequence puts 1/OSR of its power in band:
    ota_wb_out / noise_gain / sqrt(OSR). (The in-band part below 1 kHz is the 0.5 to 500 Hz term above.)
  - OTA2, referred through integrator 1: its in-band noise (ota2_uvrms) and its sampled white noise
    (ota2_wb_out_uvrms / ota2_noise_gain) act like a noise at integrator 2's input, x1, which the loop refers
    to its input through integrator 1, (1 - z^-1)/a1: first-order shaped. In-band power of white noise of
    rms s shaped so: s^2 (pi^2/3) / OSR^3, over a1^2; the in-band 0.5 to 500 Hz part is at most
    (2 pi 500 Hz / fs) / a1 of its value.
  - the comparator, referred through both integrators ((1 - z^-1)^2 / (a1 a2)): bounded, not estimated;
    a noise of COMP_BOUND_MV rms at its input (twenty times the +-1 mV that benches/comp_tb.sp resolves)
    would put s pi^2/sqrt(5) / OSR^2.5 / (a1 a2) in band. Printed as noise_comp_bound_uvrms; not added.
Prints in_uvrms and its parts. Exits non-zero when a figure is missing, garbled or not finite.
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
A1 = 10.0 / 44.0       # CS1/CI1 (circuits/sc1_core.spice)
A2 = 0.3               # CS2/CI2 (circuits/sc2.spice)
FS = 250e3
FB = 500.0
COMP_BOUND_MV = 20.0   # a deliberately large comparator input noise, mV rms, for the bound
R_TRIM_SRC = 2 * 16 / 18 * 117.8e3  # vtp - vtn source: 2 units || 16 units of 117.8 kOhm (circuits/refdiv.spice)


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


def string_4ktr_uvrms(temp_c: float, r_src: float = R_TRIM_SRC, f_lo: float = 0.5, f_hi: float = 500.0) -> float:
    """Unsampled thermal noise of the divider's vtp - vtn source in a band: sqrt(4 k T R (f_hi - f_lo)), in uV rms.

    Computed by hand because ngspice makes no thermal noise in the kit's res_xhigh_po body (an expression
    resistor; benches/noise.sp: tap_sim_uvrms against tap_lin_uvrms of a plain twin string). It is the figure
    a noisy string would show in .noise; the sampled tap noise (tap_uvrms, kT/C_DEC) already contains the
    string's 4kTR integrated under its decoupling, so the two are not added to each other."""
    t_k = temp_c + 273.15
    if t_k <= 0:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    if not (math.isfinite(r_src) and r_src > 0):
        raise ValueError(f"source resistance {r_src!r} is not a finite positive number")
    if not (0 <= f_lo < f_hi and math.isfinite(f_hi)):
        raise ValueError(f"band {f_lo!r} to {f_hi!r} Hz is not a band")
    return math.sqrt(4.0 * K_BOLTZMANN * t_k * r_src * (f_hi - f_lo)) * 1e6


def sampled_white_uvrms(wb_out_uvrms: float, noise_gain: float, osr: int = OSR) -> float:
    """An OTA's broadband output noise sampled once a cycle, referred to its summing node and into the band:
    wb_out / noise_gain / sqrt(OSR), in uV rms."""
    _positive("broadband output noise", wb_out_uvrms)
    if not math.isfinite(noise_gain) or noise_gain < 1.0:
        raise ValueError(f"noise gain {noise_gain!r} is not a finite number >= 1")
    return wb_out_uvrms / noise_gain / math.sqrt(osr)


def ota2_referred_uvrms(inband_uvrms: float, wb_out_uvrms: float, noise_gain: float, a1: float = A1,
                        osr: int = OSR, fs: float = FS, fb: float = FB) -> float:
    """OTA2's noise referred to the modulator's input through integrator 1 ((1 - z^-1)/a1, first-order shaped):
    its sampled white noise s = wb_out/noise_gain, in band s sqrt(pi^2/3) / OSR^1.5 / a1; its in-band part
    at most (2 pi fb/fs)/a1 of itself. Sum in power, uV rms."""
    _positive("OTA2 in-band noise", inband_uvrms)
    s = sampled_white_uvrms(wb_out_uvrms, noise_gain, osr=1)   # checks both; the sample's rms, unfolded
    white = s * math.pi / math.sqrt(3.0) / osr ** 1.5 / a1
    low = inband_uvrms * 2.0 * math.pi * fb / fs / a1
    return math.hypot(white, low)


def comp_bound_uvrms(sigma_mv: float = COMP_BOUND_MV, a1: float = A1, a2: float = A2, osr: int = OSR) -> float:
    """Bound of the comparator's noise referred to the input through both integrators ((1 - z^-1)^2/(a1 a2),
    second-order shaped): sigma pi^2/sqrt(5) / OSR^2.5 / (a1 a2), uV rms."""
    _positive("comparator noise", sigma_mv)
    return sigma_mv * 1e3 * math.pi ** 2 / math.sqrt(5.0) / osr ** 2.5 / (a1 * a2)


def _positive(name: str, v: float) -> None:
    if not math.isfinite(v) or v <= 0:
        raise ValueError(f"{name} {v!r} is not a finite positive number")


def total_uvrms(*parts: float) -> float:
    """Sum in power of independent noise sources, each in uV rms."""
    if not parts:
        raise ValueError("no noise parts to add")
    for i, v in enumerate(parts):
        if not math.isfinite(v) or v < 0:
            raise ValueError(f"noise part {i} {v!r} is not a finite non-negative number")
    return math.sqrt(sum(v * v for v in parts))


def read_figure(log_text: str, name: str) -> float:
    """The one 'NAME = X' line of the noise deck's log, a finite positive number."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log_text, flags=re.M)
    if len(found) != 1:
        raise ValueError(f"expected one '{name} = X' line, found {len(found)}")
    value = float(found[0])  # raises on a garbled number
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} {found[0]!r} is not a finite positive number")
    return value


def read_ota_uvrms(log_text: str) -> float:
    """The one 'ota_uvrms = X' line of the noise deck's log."""
    return read_figure(log_text, "ota_uvrms")


def parts_from_log(log_text: str, temp_c: float) -> dict:
    """Every part of the estimate from the noise deck's log and the temperature, in uV rms, and the total."""
    p = {
        "ota": read_ota_uvrms(log_text),
        "ota_sampled": sampled_white_uvrms(read_figure(log_text, "ota_wb_out_uvrms"),
                                           read_figure(log_text, "ota_noise_gain")),
        "ota2": ota2_referred_uvrms(read_figure(log_text, "ota2_uvrms"), read_figure(log_text, "ota2_wb_out_uvrms"),
                                    read_figure(log_text, "ota2_noise_gain")),
        "ktc": ktc_uvrms(temp_c),
        "tap": tap_uvrms(temp_c),
    }
    p["total"] = total_uvrms(p["ota"], p["ota_sampled"], p["ota2"], p["ktc"], p["tap"])
    p["comp_bound"] = comp_bound_uvrms()
    # the string's 4kTR in band, unsampled (by hand: the kit's res_xhigh_po body is silent in .noise); its
    # sampled part is the tap term above, so it is printed beside the estimate, not added to it
    p["string_4ktr"] = string_4ktr_uvrms(temp_c)
    return p


def main() -> int:
    run_dir = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not run_dir or temp is None:
        print("noise_total: SIGNOFF_DIR and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 2
    try:
        with open(os.path.join(run_dir, "run.log"), encoding="utf-8", errors="replace") as f:
            p = parts_from_log(f.read(), float(temp))
    except (OSError, ValueError) as err:
        print(f"noise_total: {err}", file=sys.stderr)
        return 1
    print(f"noise_ota_sampled_uvrms = {p['ota_sampled']:.4f}")
    print(f"noise_ota2_referred_uvrms = {p['ota2']:.4f}")
    print(f"noise_ktc_uvrms = {p['ktc']:.4f}")
    print(f"noise_tap_uvrms = {p['tap']:.4f}")
    print(f"noise_comp_bound_uvrms = {p['comp_bound']:.4f}")
    print(f"noise_string_4ktr_uvrms = {p['string_4ktr']:.4f}")
    print(f"in_uvrms = {p['total']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
