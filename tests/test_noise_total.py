"""Known answers and failure cases for scripts/noise_total.py (the noise arithmetic of DR-5)."""
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import noise_total  # noqa: E402


def test_ktc_known_answer_300k():
    # 4 k T / (2 pF * 250) at 300 K = 3.3137e-11 V^2 -> 5.7565 uV rms
    assert noise_total.ktc_uvrms(26.85) == pytest.approx(5.7565, rel=1e-4)


def test_ktc_scales_with_temperature_and_capacitance():
    # catches a wrong factor (kT/C instead of 4kT/C is a factor 2 in rms) and a Kelvin slip
    assert noise_total.ktc_uvrms(26.85, cs=0.5e-12) == pytest.approx(2 * 5.7565, rel=1e-4)
    assert noise_total.ktc_uvrms(0.0) == pytest.approx(5.7565 * math.sqrt(273.15 / 300.0), rel=1e-4)


def test_total_known_answer():
    # OTA 30 uV, kT/C at 300 K (5.7565 uV), tap 10 uV: sqrt(900 + 33.137 + 100) = 32.143 uV
    ktc = noise_total.ktc_uvrms(26.85)
    assert noise_total.total_uvrms(30.0, ktc, 10.0) == pytest.approx(32.1425, abs=1e-3)
    # the OTA noise refers 1:1: referring it through (CS1+CI1+Cp)/CS1 = 5.5 would give ~165 uV
    assert noise_total.total_uvrms(30.0, ktc, 10.0) < 35.0


def test_tap_known_answer_300k():
    # full trim code 187.5 fF over CS1 2 pF = 0.09375, times sqrt(4kT/(2 pF * 250)) = 5.7565 uV -> 0.53967 uV
    assert noise_total.tap_uvrms(26.85) == pytest.approx(0.53967, rel=1e-4)


def test_tap_scales_with_trim_and_decoupling():
    # twice the trim capacitance doubles it; a quarter of the decoupling doubles it (kT/C, not kT/C^2)
    assert noise_total.tap_uvrms(26.85, c_trim=375e-15) == pytest.approx(2 * 0.53967, rel=1e-4)
    assert noise_total.tap_uvrms(26.85, c_dec=0.5e-12) == pytest.approx(2 * 0.53967, rel=1e-4)
    with pytest.raises(ValueError):
        noise_total.tap_uvrms(-300.0)


def test_string_4ktr_known_answer_300k():
    # 4 k T R B at 300 K, 209.42 kOhm (2 || 16 units of 117.8 kOhm), 0.5 to 500 Hz:
    # 1.65678e-20 x 209422 x 499.5 = 1.73311e-12 V^2 -> 1.31648 uV rms
    assert noise_total.R_TRIM_SRC == pytest.approx(209422.2, rel=1e-6)
    assert noise_total.string_4ktr_uvrms(26.85) == pytest.approx(1.31648, rel=1e-4)


def test_string_4ktr_scales_and_refuses():
    # four times R or four times the band doubles it; a band of nothing or a negative R is refused
    assert noise_total.string_4ktr_uvrms(26.85, r_src=4 * 209422.2) == pytest.approx(2 * 1.31648, rel=1e-4)
    assert noise_total.string_4ktr_uvrms(26.85, f_lo=0.0, f_hi=4 * 499.5) == pytest.approx(2 * 1.31648, rel=1e-4)
    for bad in (dict(r_src=-1.0), dict(r_src=float("nan")), dict(f_lo=500.0, f_hi=500.0)):
        with pytest.raises(ValueError):
            noise_total.string_4ktr_uvrms(26.85, **bad)
    with pytest.raises(ValueError):
        noise_total.string_4ktr_uvrms(-300.0)


def test_total_order_does_not_matter():
    assert noise_total.total_uvrms(10.0, 30.0, 5.0) == pytest.approx(noise_total.total_uvrms(30.0, 10.0, 5.0))


def test_reads_the_deck_line():
    log = "noise: something\nota_uvrms = 22.3041\nNote: done\n"
    assert noise_total.read_ota_uvrms(log) == pytest.approx(22.3041)


@pytest.mark.parametrize("log", [
    "",                                   # missing
    "ota_uvrms = \n",                     # empty value
    "ota_uvrms = 2x.3\n",                 # garbled
    "ota_uvrms = nan\n",                  # not finite
    "ota_uvrms = -3\n",                   # negative
    "ota_uvrms = 1\nota_uvrms = 2\n",     # two answers
])
def test_bad_logs_fail(log):
    with pytest.raises(ValueError):
        noise_total.read_ota_uvrms(log)


def run_script(tmp_path, log_text, temp="27"):
    (tmp_path / "run.log").write_text(log_text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP=temp)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "noise_total.py")],
                          env=env, capture_output=True, text=True, cwd=ROOT)


FULL_LOG = ("ota_uvrms = 30\nota_wb_out_uvrms = 393.5\nota_noise_gain = 1.256\nota2_uvrms = 40\n"
            "ota2_wb_out_uvrms = 1000\nota2_noise_gain = 1.33\ntap_sim_uvrms = 0.4\n")


def test_script_prints_total(tmp_path):
    # OTA 30 uV; sampled white 393.5 / 1.256 / sqrt(250) = 19.8146 uV; OTA2 referred 2.6825 uV (below);
    # kT/C 5.7565 uV, taps 0.53967 uV at 300 K: sqrt(900 + 392.62 + 7.1960 + 33.137 + 0.29124) = 36.5136 uV
    res = run_script(tmp_path, FULL_LOG, temp="26.85")
    assert res.returncode == 0, res.stderr
    assert "noise_ota_sampled_uvrms = 19.8146" in res.stdout
    assert "noise_ota2_referred_uvrms = 2.6825" in res.stdout
    assert "noise_tap_uvrms = 0.5397" in res.stdout
    assert "noise_comp_bound_uvrms = 1.3102" in res.stdout
    assert "in_uvrms = 36.5136" in res.stdout


@pytest.mark.parametrize("drop", ["ota_wb_out_uvrms", "ota_noise_gain", "ota2_uvrms", "ota2_wb_out_uvrms",
                                  "ota2_noise_gain"])
def test_script_fails_without_a_part(tmp_path, drop):
    log = "".join(l + "\n" for l in FULL_LOG.splitlines() if not l.startswith(drop + " "))
    res = run_script(tmp_path, log)
    assert res.returncode != 0
    assert "in_uvrms" not in res.stdout


# ---- OTA1's sampled white noise (R-3): the review's case at tt, 393.5 uV at the output, noise gain 1.256
def test_sampled_white_known_answer():
    # 393.5 / 1.256 = 313.3 uV a sample at the summing node; / sqrt(250) = 19.81 uV in band
    assert noise_total.sampled_white_uvrms(393.5, 1.256) == pytest.approx(19.8146, rel=1e-4)


def test_sampled_white_catches_a_factor():
    base = noise_total.sampled_white_uvrms(393.5, 1.256)
    # OSR in power, not in amplitude: a quarter of the OSR doubles it (sqrt), not quadruples it
    assert noise_total.sampled_white_uvrms(393.5, 1.256, osr=62.5) == pytest.approx(2 * base, rel=1e-6)
    # divided by the noise gain, not multiplied: a larger noise gain gives less, in both orders
    assert noise_total.sampled_white_uvrms(393.5, 2.0) < noise_total.sampled_white_uvrms(393.5, 1.0)
    assert noise_total.sampled_white_uvrms(393.5, 1.0) == pytest.approx(2.0 * noise_total.sampled_white_uvrms(393.5, 2.0))


@pytest.mark.parametrize("wb, ng", [(0.0, 1.256), (-5.0, 1.256), (float("nan"), 1.256), (393.5, 0.5),
                                    (393.5, float("inf"))])
def test_sampled_white_refuses_garbled_parts(wb, ng):
    with pytest.raises(ValueError):
        noise_total.sampled_white_uvrms(wb, ng)


def test_ota2_referred_known_answer():
    # s = 1000/1.33 = 751.88 uV; white part s (pi/sqrt 3) / 250^1.5 / (10/44) = 1.5180 uV; in-band part
    # 40 uV x (2 pi 500 / 250k) / (10/44) = 2.2117 uV; together 2.6825 uV
    assert noise_total.ota2_referred_uvrms(40.0, 1000.0, 1.33) == pytest.approx(2.6825, rel=1e-4)
    # first-order shaping: OSR^1.5 on the white part (a quarter of the OSR: 8 times the white part)
    w = noise_total.ota2_referred_uvrms(1e-9, 1000.0, 1.33)
    assert noise_total.ota2_referred_uvrms(1e-9, 1000.0, 1.33, osr=62.5) == pytest.approx(8 * w, rel=1e-6)


def test_comp_bound_known_answer():
    # 20 mV x pi^2/sqrt(5) / 250^2.5 / (10/44 x 0.3) = 1.3102 uV; second-order: OSR^2.5
    assert noise_total.comp_bound_uvrms() == pytest.approx(1.3102, rel=1e-4)
    assert noise_total.comp_bound_uvrms(osr=125) == pytest.approx(1.3102 * 2 ** 2.5, rel=1e-4)


def test_total_takes_any_number_of_parts():
    assert noise_total.total_uvrms(3.0, 4.0) == pytest.approx(5.0)
    assert noise_total.total_uvrms(3.0, 4.0, 12.0) == pytest.approx(13.0)
    with pytest.raises(ValueError):
        noise_total.total_uvrms()


def test_script_fails_on_missing_log(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "nowhere"), SIGNOFF_TEMP="27")
    res = subprocess.run([sys.executable, str(ROOT / "scripts" / "noise_total.py")],
                         env=env, capture_output=True, text=True, cwd=ROOT)
    assert res.returncode != 0
    assert "in_uvrms" not in res.stdout


def test_script_fails_on_garbled_log(tmp_path):
    res = run_script(tmp_path, "noise check failed: a contribution is silent\n")
    assert res.returncode != 0
    assert "in_uvrms" not in res.stdout
