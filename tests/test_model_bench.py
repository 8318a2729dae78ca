"""The model bench's trim span in counts (benches/model.py, trim_counts) on the model (build/model/Vlagoon_model,
which `make unit` builds first) with parameter files of known answer."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model as bench  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
# design values (OTA gain 350) with off1 = +5 mV: codes +15 and -15 move the input-referred offset by
# +-18.75 mV, so the shorted 4096-cycle count moves by 2048 x 37.5 mV / 0.9 V x 350/351 = 85.1 between them
SPAN = 2048 * 37.5 / 900 * 350 / 351


def test_trim_span_positive_for_the_design_sign(tmp_path):
    span = bench.trim_counts(str(tmp_path), os.path.join(CASES, "model_off5mv.params"))
    assert abs(span - SPAN) <= 1.0


def test_trim_span_negative_for_a_reversed_dac(tmp_path):
    params = tmp_path / "reversed.params"
    params.write_text(open(os.path.join(CASES, "model_off5mv.params")).read() + "trim_step = -1.25e-3\n")
    span = bench.trim_counts(str(tmp_path), str(params))
    assert abs(span + SPAN) <= 1.0


def test_trim_span_fails_without_parameters(tmp_path):
    with pytest.raises(bench.ModelError):
        bench.trim_counts(str(tmp_path), str(tmp_path / "none.params"))
