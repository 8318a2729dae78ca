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


def test_script_prints_total(tmp_path):
    # OTA 30 uV, kT/C 5.7565 uV, taps 0.53967 uV at 300 K: sqrt(900 + 33.137 + 0.29124) = 30.5520 uV
    res = run_script(tmp_path, "ota_uvrms = 30\n", temp="26.85")
    assert res.returncode == 0
    assert "noise_tap_uvrms = 0.5397" in res.stdout
    assert "in_uvrms = 30.552" in res.stdout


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
