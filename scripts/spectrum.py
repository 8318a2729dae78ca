#!/usr/bin/env python3
"""Spectrum and SNDR of lagoon_dsm's bitstream for a coherent input tone.

Input: a bitstream file, one sample a line: "1" or "0" (a comparator decision; 1 means y = +1, 0 means
y = -1), or "+1" / "-1". A file uses one of the two forms ("1" belongs to both); a file that mixes "0"
with "+1"/"-1", any other line (a blank one included), an empty file or a sample count other than the
expected N is an error.

Method:
* y is windowed by the 4-term Blackman-Harris window (scipy.signal.windows.blackmanharris), N points,
  periodic form (sym=False): its DFT has exactly 7 non-zero terms, so a tone that sits exactly on bin k
  (f_in = k fs / N, k coprime to N) puts all of its power in bins k-3..k+3, and a DC offset all of its
  power in bins 0..3;
* power per bin, one-sided: P[m] = 2 |X[m]|^2 / (N sum(w^2)). With this scaling a sine of amplitude A
  sums to A^2 / 2 over its bins, and white noise of variance sigma^2 gives 2 sigma^2 / N a bin;
* signal = the sum of bins k-W..k+W, W = 4 (the Blackman-Harris main lobe is +-4 bins wide; the
  periodic window's tone occupies +-3, so W = 4 keeps one bin of margin);
* noise + distortion = the sum of every other bin from DCW+1 up to the band edge bin floor(fb N / fs),
  DCW = 4 (bins 0..4 hold DC and the window's leakage of it). No extrapolation is made for the bins
  left out (0..DCW and the tone's 2W+1): with N = 2^17, fs = 250 kHz, fb = 500 Hz the band edge is bin
  262 and 249 bins are summed;
* SNDR = signal / (noise + distortion). Signal and noise are both sums over bins, so the window's noise
  bandwidth cancels;
* signal_dbfs = signal power over the power of a full-scale sine (amplitude 1 in y units, power 1/2);
  noise_dbfs = the summed in-band noise + distortion on the same scale (signal_dbfs - sndr_db);
  floor_dbfs_bin = the mean in-band noise + distortion a bin on the plot's scale, on which a sine of
  amplitude A reads 20 log10(A) at its peak bin: a bin's value there is P[m] / (1/2) x ENBW, ENBW the
  window's noise bandwidth in bins (2.004 for the periodic 4-term Blackman-Harris window).

coherent_bin() picks the tone's bin for a wanted frequency: the prime (or, with prime=False, the odd
number coprime to N) nearest to f N / fs, the lower one on a tie, so that the N samples of the tone hold
no shorter repeating pattern.

Command line:
  spectrum.py FILE --bin K [--n N] [--fs 250e3] [--fb 500] [--plot out.png]
prints sndr_db, signal_dbfs, noise_dbfs, floor_dbfs_bin and tone_hz as "name = value" lines, and with
--plot draws the spectrum (dBFS on the peak-bin scale against log frequency, band edge marked). Exits
non-zero, with the reason on stderr, on a missing, empty, garbled or short file or a bin that does not
fit in the band.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.signal import windows

N_DEFAULT = 2 ** 17      # samples a record in the product's measurement
FS_DEFAULT = 250e3       # clock, Hz
FB_DEFAULT = 500.0       # signal band edge, Hz (OSR = fs / (2 fb) = 250)
W_SIGNAL = 4             # signal bins each side of the tone: the Blackman-Harris main lobe half-width
DC_BINS = 4              # bins 0..DC_BINS left out: DC and its window leakage (bins 0..3)
FS_POWER = 0.5           # power of a full-scale sine, amplitude 1 in y units

_DECISION = {"1": 1.0, "0": -1.0}
_SIGNED = {"+1": 1.0, "-1": -1.0, "1": 1.0}


class SpectrumError(ValueError):
    """The record can't be measured."""


@dataclass
class Result:
    sndr_db: float          # signal over in-band noise + distortion
    signal_dbfs: float      # tone power over a full-scale sine's power
    noise_dbfs: float       # summed in-band noise + distortion over a full-scale sine's power
    floor_dbfs_bin: float   # mean in-band noise + distortion a bin, peak-bin scale (as plotted)
    tone_hz: float          # k fs / N
    band_bin: int           # floor(fb N / fs)
    noise_bins: int         # bins summed as noise + distortion


def read_bitstream(path, n):
    """y (+1/-1 floats, length n) from a bitstream file; SpectrumError on anything else."""
    with open(path) as handle:   # a missing file raises FileNotFoundError
        lines = handle.read().splitlines()
    if not lines:
        raise SpectrumError(f"{path}: empty file")
    y = np.empty(len(lines))
    seen_zero = seen_signed = False
    for number, line in enumerate(lines, 1):
        word = line.strip()
        if word in _DECISION:
            y[number - 1] = _DECISION[word]
            seen_zero |= word == "0"
        elif word in _SIGNED:
            y[number - 1] = _SIGNED[word]
            seen_signed = True
        else:
            raise SpectrumError(f"{path}:{number}: not a sample (1/0 or +1/-1): {line[:40]!r}")
        if seen_zero and seen_signed:
            raise SpectrumError(f"{path}:{number}: the file mixes 0 with +1/-1")
    if len(y) != n:
        raise SpectrumError(f"{path}: {len(y)} samples, expected {n}")
    return y


def window(n):
    """The periodic 4-term Blackman-Harris window, n points."""
    return windows.blackmanharris(n, sym=False)


def enbw_bins(n):
    """The window's equivalent noise bandwidth in bins: N sum(w^2) / sum(w)^2."""
    w = window(n)
    return n * float(np.sum(w * w)) / float(np.sum(w)) ** 2


def power_spectrum(y):
    """One-sided power a bin, P[0..N/2]: a sine of amplitude A sums to A^2/2 over its bins."""
    y = np.asarray(y, dtype=float)
    n = len(y)
    w = window(n)
    spectrum = np.fft.rfft(w * y)
    power = 2.0 * np.abs(spectrum) ** 2 / (n * float(np.sum(w * w)))
    power[0] /= 2.0              # DC has no negative-frequency twin
    if n % 2 == 0:
        power[-1] /= 2.0         # nor has fs/2
    return power


def band_edge_bin(n, fs, fb):
    """The highest bin inside the band: floor(fb N / fs)."""
    return int(math.floor(fb * n / fs))


def measure(y, k, fs=FS_DEFAULT, fb=FB_DEFAULT, w=W_SIGNAL, dcw=DC_BINS):
    """SNDR, signal and noise of record y for a tone on bin k (see the module's Method)."""
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or len(y) < 16 or len(y) % 2:
        raise SpectrumError(f"record of shape {y.shape}: need one even-length row of at least 16 samples")
    if not np.all(np.isfinite(y)):
        raise SpectrumError("record holds a non-finite sample")
    if np.all(y == y[0]):
        raise SpectrumError("record is constant: no tone, no noise (a stuck output?)")
    n = len(y)
    if not (fs > 0 and fb > 0 and fb < fs / 2):
        raise SpectrumError(f"need 0 < fb < fs/2, got fs = {fs}, fb = {fb}")
    if int(k) != k or int(w) != w or int(dcw) != dcw or w < 0 or dcw < 0:
        raise SpectrumError(f"bin {k}, W {w}, DCW {dcw}: need whole numbers, W and DCW >= 0")
    k, w, dcw = int(k), int(w), int(dcw)
    edge = band_edge_bin(n, fs, fb)
    if k - w <= dcw or k + w > edge:
        raise SpectrumError(f"tone bins {k - w}..{k + w} must lie in bins {dcw + 1}..{edge} (the band)")
    power = power_spectrum(y)
    signal = float(np.sum(power[k - w:k + w + 1]))
    band = np.arange(dcw + 1, edge + 1)
    noise_idx = band[np.abs(band - k) > w]
    noise = float(np.sum(power[noise_idx]))
    if noise <= 0.0:
        raise SpectrumError("no power in band outside the tone: SNDR not measurable")
    if signal <= 0.0:
        raise SpectrumError("no power in the tone's bins")
    floor_bin = noise / len(noise_idx) / FS_POWER * enbw_bins(n)
    return Result(
        sndr_db=10.0 * math.log10(signal / noise),
        signal_dbfs=10.0 * math.log10(signal / FS_POWER),
        noise_dbfs=10.0 * math.log10(noise / FS_POWER),
        floor_dbfs_bin=10.0 * math.log10(floor_bin),
        tone_hz=k * fs / n,
        band_bin=edge,
        noise_bins=len(noise_idx),
    )


def _is_prime(k):
    if k < 2:
        return False
    if k % 2 == 0:
        return k == 2
    d = 3
    while d * d <= k:
        if k % d == 0:
            return False
        d += 2
    return True


def coherent_bin(f_want, n=N_DEFAULT, fs=FS_DEFAULT, prime=True):
    """The bin nearest f_want N / fs that is prime (prime=True) or odd and coprime to N; lower on a tie."""
    if not (0 < f_want < fs / 2):
        raise SpectrumError(f"wanted frequency {f_want} Hz is not inside 0..fs/2 = {fs / 2} Hz")
    target = f_want * n / fs
    ok = _is_prime if prime else (lambda m: m % 2 == 1 and math.gcd(m, n) == 1)
    for m in sorted(range(1, n // 2), key=lambda m: (abs(m - target), m)):   # nearest first, lower on a tie
        if ok(m):
            return m
    raise SpectrumError(f"no {'prime' if prime else 'coprime'} bin below N/2 = {n // 2}")


def plot(y, result, path, fs=FS_DEFAULT, fb=FB_DEFAULT):
    """The spectrum, dBFS on the peak-bin scale against log frequency, band edge marked; ~600x400 PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    n = len(y)
    power = power_spectrum(y)
    scale = enbw_bins(n) / FS_POWER
    freq = np.arange(len(power)) * fs / n
    with np.errstate(divide="ignore"):
        dbfs = 10.0 * np.log10(power[1:] * scale)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.semilogx(freq[1:], dbfs, lw=0.5, color="tab:blue")
    ax.axvline(fb, color="tab:red", lw=0.8, ls="--", label=f"band edge {fb:g} Hz")
    ax.hlines(result.floor_dbfs_bin, freq[1], fb, color="tab:gray", lw=0.8, ls=":",
              label=f"in-band mean noise + distortion {result.floor_dbfs_bin:.1f} dBFS/bin")
    ax.set_xlim(freq[1], fs / 2)
    ax.set_ylim(max(np.min(dbfs[np.isfinite(dbfs)]), -200) - 5, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS (peak-bin scale)")
    ax.set_title(f"tone {result.tone_hz:.1f} Hz at {result.signal_dbfs:.2f} dBFS: "
                 f"SNDR {result.sndr_db:.1f} dB, N = {n}", fontsize=9)
    ax.legend(loc="lower right", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file", help="bitstream, one sample a line: 1/0 or +1/-1")
    parser.add_argument("--bin", type=int, required=True, help="the tone's bin k (f_in = k fs / N)")
    parser.add_argument("--n", type=int, default=N_DEFAULT, help="expected sample count (default 2^17)")
    parser.add_argument("--fs", type=float, default=FS_DEFAULT, help="clock in Hz (default 250e3)")
    parser.add_argument("--fb", type=float, default=FB_DEFAULT, help="band edge in Hz (default 500)")
    parser.add_argument("--plot", help="also draw the spectrum into this PNG")
    args = parser.parse_args(argv)
    try:
        y = read_bitstream(args.file, args.n)
        result = measure(y, args.bin, fs=args.fs, fb=args.fb)
        if args.plot:
            plot(y, result, args.plot, fs=args.fs, fb=args.fb)
    except (OSError, SpectrumError) as err:
        print(f"spectrum.py: {err}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"signal_dbfs = {result.signal_dbfs:.3f}")
    print(f"noise_dbfs = {result.noise_dbfs:.3f}")
    print(f"floor_dbfs_bin = {result.floor_dbfs_bin:.3f}")
    print(f"tone_hz = {result.tone_hz:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
