"""Known answers and failure cases for scripts/spectrum.py (SNDR of a coherent tone in the bitstream)."""
import math
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import spectrum  # noqa: E402

N = 2 ** 17
FS = 250e3
FB = 500.0
A4 = 10 ** (-4 / 20)          # -4 dBFS: amplitude 0.631 in y units
K = 53                        # prime bin nearest 100 Hz: 101.089 Hz
ENBW_BH4 = 2.0044             # noise bandwidth of the periodic 4-term Blackman-Harris window, bins


def tone(k, amplitude, n=N, phase=0.3):
    return amplitude * np.sin(2 * np.pi * k * np.arange(n) / n + phase)


def known_noise(sigma, bins, n=N):
    """Power of white noise of rms sigma summed over `bins` one-sided bins: sigma^2 bins / (N/2)."""
    return sigma ** 2 * bins / (n / 2)


def dsm2(u, a1=0.23, a2=0.3):
    """Ideal second-order loop: x1 += a1 (u - y), x2 += a2 (x1 - y), y = sign(x2) (README)."""
    x1 = x2 = 0.0
    y = np.empty(len(u))
    for i, ui in enumerate(u.tolist()):
        yi = 1.0 if x2 >= 0.0 else -1.0
        y[i] = yi
        x1 += a1 * (ui - yi)
        x2 += a2 * (x1 - yi)
    return y


def write_bits(path, y, form="decision"):
    if form == "decision":
        words = ["1" if v > 0 else "0" for v in y]
    else:
        words = ["+1" if v > 0 else "-1" for v in y]
    path.write_text("\n".join(words) + "\n")
    return path


# --- known answers -----------------------------------------------------------------------------------------

def test_band_edge_and_window():
    assert spectrum.band_edge_bin(N, FS, FB) == 262          # floor(500 * 131072 / 250e3) = floor(262.14)
    assert spectrum.enbw_bins(N) == pytest.approx(ENBW_BH4, abs=1e-4)
    # a coherent tone in the periodic window occupies exactly bins k-3..k+3
    power = spectrum.power_spectrum(tone(K, 1.0))
    assert np.sum(power[K - 3:K + 4]) == pytest.approx(0.5, rel=1e-9)
    assert np.max(np.r_[power[:K - 3], power[K + 4:]]) < 1e-25
    # and spreads over them as the window's coefficients a0..a3 say: in proportion a0^2 at bin k, (a_|m|/2)^2
    # at bin k+m
    a = [0.35875, 0.48829 / 2, 0.14128 / 2, 0.01168 / 2]
    lobe = np.array([a[abs(m)] ** 2 for m in range(-3, 4)])
    assert power[K - 3:K + 4] == pytest.approx(0.5 * lobe / lobe.sum(), rel=1e-6)   # peak bin 0.2495


def test_out_of_band_tone_does_not_leak_into_the_band():
    # a large tone at 10 kHz, off any bin: a rectangular window would leak ~-70 dBFS into the band
    n = np.arange(N)
    y = tone(K, A4) + np.random.default_rng(4).normal(0.0, 3e-4, N)
    blocker = 0.5 * np.sin(2 * np.pi * 5243.37 * n / N)
    assert spectrum.measure(y + blocker, K).sndr_db == pytest.approx(spectrum.measure(y, K).sndr_db, abs=0.1)


def test_sine_plus_noise_wide_band():
    # wide band (10472 noise bins) so that the estimate's own scatter (~0.07 dB) is far inside 0.3 dB
    sigma, fb = 1e-3, 20e3
    y = tone(K, A4) + np.random.default_rng(1).normal(0.0, sigma, N)
    r = spectrum.measure(y, K, fs=FS, fb=fb)
    bins = math.floor(fb * N / FS) - 4 - 9                   # bins 5..10485 without 49..57
    assert r.noise_bins == bins == 10472
    noise = known_noise(sigma, bins)
    assert r.sndr_db == pytest.approx(10 * math.log10((A4 ** 2 / 2) / noise), abs=0.3)   # 60.95 dB
    assert r.signal_dbfs == pytest.approx(-4.0, abs=0.05)
    assert r.noise_dbfs == pytest.approx(10 * math.log10(noise / 0.5), abs=0.3)
    # per bin on the peak scale: 2 sigma^2 / N / (1/2) x ENBW
    assert r.floor_dbfs_bin == pytest.approx(10 * math.log10(4 * sigma ** 2 / N * ENBW_BH4), abs=0.3)


def test_sine_plus_noise_product_band():
    # the product's band holds 249 noise bins: one record scatters ~0.4 dB, so 32 records are averaged
    sigma = 3e-4
    rng = np.random.default_rng(7)
    noise_lin, signal_db = [], []
    for _ in range(32):
        r = spectrum.measure(tone(K, A4) + rng.normal(0.0, sigma, N), K)
        assert r.band_bin == 262 and r.noise_bins == 249
        noise_lin.append(10 ** (r.noise_dbfs / 10) * 0.5)
        signal_db.append(r.signal_dbfs)
    noise = known_noise(sigma, 249)
    sndr = 10 * math.log10((A4 ** 2 / 2) / np.mean(noise_lin))
    assert sndr == pytest.approx(10 * math.log10((A4 ** 2 / 2) / noise), abs=0.3)          # 87.65 dB
    assert np.mean(signal_db) == pytest.approx(-4.0, abs=0.05)


def test_third_harmonic_counts_as_distortion():
    h3 = tone(3 * K, A4 * 10 ** (-70 / 20), phase=1.1)                          # bin 159, inside the band
    r = spectrum.measure(tone(K, A4) + h3, K)
    assert r.sndr_db == pytest.approx(70.0, abs=0.01)
    # with noise as well: 10 log10(S / (N + H))
    sigma = 3e-4
    y = tone(K, A4) + h3 + np.random.default_rng(3).normal(0.0, sigma, N)
    s = A4 ** 2 / 2
    expect = 10 * math.log10(s / (known_noise(sigma, 249) + s * 1e-7))          # 69.93 dB
    assert spectrum.measure(y, K).sndr_db == pytest.approx(expect, abs=0.3)


def test_harmonic_above_the_band_is_not_counted():
    k = 101                                                                      # 3rd at bin 303 > 262
    r = spectrum.measure(tone(k, A4) + tone(3 * k, A4 * 10 ** (-70 / 20)), k)
    assert r.sndr_db > 150.0


def test_wrong_bin_is_not_the_same_sndr():
    y = tone(K, A4) + np.random.default_rng(5).normal(0.0, 3e-4, N)
    right = spectrum.measure(y, K)
    wrong = spectrum.measure(y, K + 10)
    assert right.signal_dbfs == pytest.approx(-4.0, abs=0.05)
    assert right.tone_hz == pytest.approx(K * FS / N)                            # 101.089 Hz
    assert right.sndr_db > 80.0
    assert wrong.sndr_db < 0.0 and wrong.signal_dbfs < -60.0


def test_signal_dbfs_scales_with_amplitude():
    # a factor of 2 in amplitude reads 6.02 dB; full scale reads 0 dBFS
    assert spectrum.measure(tone(K, 1.0) + tone(3 * K, 1e-4), K).signal_dbfs == pytest.approx(0.0, abs=1e-6)
    assert spectrum.measure(tone(K, 0.5) + tone(3 * K, 1e-4), K).signal_dbfs == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("a1, a2, least", [(0.23, 0.3, 90.0), (0.5, 0.5, 90.0)])
def test_ideal_second_order_loop(a1, a2, least):
    # -4 dBFS at 101 Hz, OSR 250: 93.5 dB with the project's coefficients, 97.6 dB with 0.5 / 0.5
    y = dsm2(tone(K, A4), a1, a2)
    r = spectrum.measure(y, K)
    assert r.sndr_db > least
    assert r.signal_dbfs == pytest.approx(-4.0, abs=0.05)


# --- bitstream files and the command line ------------------------------------------------------------------

def test_read_maps_one_to_plus_and_zero_to_minus(tmp_path):
    for words, expect in ((["1", "0", "0"], [1, -1, -1]), (["0", "1", "1"], [-1, 1, 1]),
                          (["+1", "-1", "-1"], [1, -1, -1]), (["-1", "1", "+1"], [-1, 1, 1])):
        path = tmp_path / "bits.txt"
        path.write_text("\n".join(words) + "\n")
        assert spectrum.read_bitstream(path, 3).tolist() == expect


def test_positive_input_gives_positive_mean(tmp_path):
    # the loop's output mean follows its DC input: +0.4 in, +0.4 out once read back from a 1/0 file
    y = dsm2(np.full(4096, 0.4))
    path = write_bits(tmp_path / "dc.txt", y)
    assert np.mean(spectrum.read_bitstream(path, 4096)) == pytest.approx(0.4, abs=0.01)


def test_command_line_on_a_loop_bitstream(tmp_path, capsys):
    y = dsm2(tone(K, A4))
    expect = spectrum.measure(y, K)
    for form in ("decision", "signed"):
        path = write_bits(tmp_path / f"{form}.txt", y, form)
        assert spectrum.main([str(path), "--bin", str(K)]) == 0
        out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(out["sndr_db"]) == pytest.approx(expect.sndr_db, abs=1e-3)
        assert float(out["signal_dbfs"]) == pytest.approx(-4.0, abs=0.05)
        assert float(out["tone_hz"]) == pytest.approx(101.089, abs=1e-3)


def test_script_runs_and_plots(tmp_path):
    path = write_bits(tmp_path / "bits.txt", dsm2(tone(K, A4)))
    png = tmp_path / "spectrum.png"
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "spectrum.py"), str(path), "--bin", str(K),
                          "--plot", str(png)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "sndr_db = " in run.stdout
    head = png.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", head[16:24]) == (600, 400)


# --- failures ----------------------------------------------------------------------------------------------

def _bad_files(tmp_path):
    good = ["1", "0"] * (N // 2)
    cases = {
        "digit 2": good[:100] + ["2"] + good[101:],
        "word": good[:100] + ["abc"] + good[101:],
        "blank line": good[:100] + [""] + good[101:],
        "mixed forms": good[:100] + ["+1"] + good[101:],
        "short": good[:-1],
        "long": good + ["1"],
        "empty": [],
    }
    paths = {}
    for name, words in cases.items():
        path = tmp_path / (name.replace(" ", "_") + ".txt")
        path.write_text("\n".join(words) + ("\n" if words else ""))
        paths[name] = path
    return paths


def test_bad_files_raise(tmp_path):
    for name, path in _bad_files(tmp_path).items():
        with pytest.raises(spectrum.SpectrumError):
            spectrum.read_bitstream(path, N)
    with pytest.raises(FileNotFoundError):
        spectrum.read_bitstream(tmp_path / "missing.txt", N)


def test_bad_files_fail_on_the_command_line(tmp_path, capsys):
    paths = _bad_files(tmp_path)
    paths["missing"] = tmp_path / "missing.txt"
    for name, path in paths.items():
        assert spectrum.main([str(path), "--bin", str(K)]) != 0, name
        captured = capsys.readouterr()
        assert "sndr_db" not in captured.out and "spectrum.py:" in captured.err, name


def test_bins_outside_the_band_or_a_dead_record_fail():
    y = tone(K, A4) + np.random.default_rng(2).normal(0.0, 1e-3, N)
    for k in (4, 8, 259, 300):        # tone bins must lie in 5..262 with +-4 bins
        with pytest.raises(spectrum.SpectrumError):
            spectrum.measure(y, k)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.measure(np.ones(N), K)          # a stuck output has no tone to measure
    with pytest.raises(spectrum.SpectrumError):
        spectrum.measure(y[:-1], K)              # odd length
    with pytest.raises(spectrum.SpectrumError):
        spectrum.measure(np.r_[y[:-1], np.nan], K)


# --- coherent bin ------------------------------------------------------------------------------------------

def f(target, n=N, fs=FS):
    """The frequency whose exact bin is `target`."""
    return target * fs / n


def test_coherent_bin_nearest_prime_either_side():
    assert spectrum.coherent_bin(100.0) == 53                  # 52.43 -> 53
    assert spectrum.coherent_bin(f(55.5)) == 53                # 53 is 2.5 away, 59 is 3.5
    assert spectrum.coherent_bin(f(56.5)) == 59                # 59 is 2.5 away, 53 is 3.5
    assert spectrum.coherent_bin(f(56.0)) == 53                # a tie: the lower one


def test_coherent_bin_odd_coprime():
    assert spectrum.coherent_bin(f(51.6), prime=False) == 51   # odd, coprime to 2^17, not prime
    assert spectrum.coherent_bin(f(51.6)) == 53                # the prime choice differs
    # N = 3000: 51 shares 3 with N; 49 and 53 are both 2 away, the lower one wins
    assert spectrum.coherent_bin(f(51.0, 3000, 3000.0), n=3000, fs=3000.0, prime=False) == 49
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent_bin(0.0)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent_bin(FS / 2)
