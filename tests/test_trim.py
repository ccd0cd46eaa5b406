import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import trim  # noqa: E402


# PRINTED FIGURES

def test_printed_values_reads_ngspice_prints():
    text = "Doing analysis\nonoise_total = 1.649378e-03\ncode = 3.800000e+01\nnot = a number\n"
    assert trim.printed_values(text) == {"onoise_total": 1.649378e-03, "code": 38.0}


def test_printed_values_skips_garbled_lines():
    assert trim.printed_values("code = 3.8e+01 V\n= 5\nsupply_gain 0.01\n") == {}


# CALIBRATED CODE

def test_code_known_answer():
    assert trim.code_from({"code": 38.0, "done_at": 31.75e-6}) == 38


@pytest.mark.parametrize("values", [{"code": 38.0}, {"done_at": 3e-5}, {"code": 64.0, "done_at": 3e-5},
                                    {"code": -1.0, "done_at": 3e-5}, {"code": 37.5, "done_at": 3e-5}])
def test_code_without_a_finished_search_fails(values):
    with pytest.raises(trim.BenchError):
        trim.code_from(values)


# ENC AND SUPPLY REJECTION

def test_enc_known_answer():
    # 1 mV rms over 3.3 mV/fC is 0.303 fC, or 1891 electrons
    assert trim.enc_electrons(1e-3, 33e-3, 10.0) == pytest.approx(1891.4, rel=1e-3)


def test_enc_scales_the_right_way():
    base = trim.enc_electrons(1e-3, 33e-3, 10.0)
    assert trim.enc_electrons(2e-3, 33e-3, 10.0) == pytest.approx(2 * base)
    assert trim.enc_electrons(1e-3, 66e-3, 10.0) == pytest.approx(base / 2)


@pytest.mark.parametrize("arguments", [(0.0, 33e-3, 10.0), (1e-3, -33e-3, 10.0), (1e-3, 33e-3, 0.0)])
def test_enc_rejects_bad_inputs(arguments):
    with pytest.raises(trim.BenchError):
        trim.enc_electrons(*arguments)


def test_rejection_known_answer_and_sign():
    assert trim.rejection_db(0.01) == pytest.approx(40.0)
    assert trim.rejection_db(2.0) == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("gain", [None, 0.0, -0.01])
def test_rejection_without_a_gain_fails(gain):
    with pytest.raises(trim.BenchError):
        trim.rejection_db(gain)


def test_deck_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(trim.BenchError):
        trim.run_deck("calibrate", "benches/calibrate.sp", {})
