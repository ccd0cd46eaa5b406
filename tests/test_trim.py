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


# NOISE GROUPS

NOISE_PRINT = """onoise_total = 5.000000e-04
onoise_total.m.xdut.xcsa.xm1.msky130_fd_pr__nfet_01v8_lvt = 3.000000e-04
onoise_total.m.xdut.xcsa.xm1.msky130_fd_pr__nfet_01v8_lvt.id = 2.900000e-04
onoise_total.m.xdut.xcsa.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf = 7.681146e-05
onoise_total.m.xdut.xshaper.xin.xmp1.msky130_fd_pr__pfet_01v8_lvt = 3.000000e-04
onoise_total.m.xdut.xshaper.xin.xmp2.msky130_fd_pr__pfet_01v8_lvt = 2.000000e-04
onoise_total_r.xdut.xbias.xr0.rbody = 1.000000e-04
onoise_total_r.xdut.xbias.xr0.rbody_thermal = 1.000000e-04
onoise_total_r.xdut.xbias.xr0.rhead = 0.000000e+00
inoise_total.m.xdut.xcsa.xm1.msky130_fd_pr__nfet_01v8_lvt = 9.000000e+00
"""


def test_device_noise_skips_sources_and_input_referred_lines():
    devices = trim.device_noise(NOISE_PRINT)
    assert devices == pytest.approx({"xdut.xcsa.xm1": 3e-4, "xdut.xshaper.xin.xmp1": 3e-4,
                                     "xdut.xshaper.xin.xmp2": 2e-4, "xdut.xbias.xr0": 1e-4})


def test_noise_groups_known_answer():
    devices = trim.device_noise(NOISE_PRINT)
    total = (3e-4 ** 2 + 3e-4 ** 2 + 2e-4 ** 2 + 1e-4 ** 2) ** 0.5
    groups = dict(trim.noise_groups(devices, total))
    assert groups["CSA input"] == pytest.approx(3e-4)
    assert groups["unit xin"] == pytest.approx((3e-4 ** 2 + 2e-4 ** 2) ** 0.5)
    assert groups["bias block, vcm and va"] == pytest.approx(1e-4)


def test_noise_groups_largest_first_in_either_order():
    small_first = {"xdut.xdac.xmu_tune_b0": 1e-5, "xdut.xshaper.xc2.xfol.xmsa": 4e-4}
    large_first = dict(reversed(list(small_first.items())))
    total = (1e-5 ** 2 + 4e-4 ** 2) ** 0.5
    for devices in (small_first, large_first):
        assert [group for group, _ in trim.noise_groups(devices, total)] == ["capsim", "DAC"]


def test_noise_group_names_units_and_mirror_legs():
    assert trim.noise_group("xdut.xshaper.xgain.x8a.xmp1") == "unit x8a"
    assert trim.noise_group("xdut.xshaper.xgain.xml8a1") == "shaper mirror legs"
    assert trim.noise_group("xdut.xshaper.xterm.xmsa") == "unit xterm"


@pytest.mark.parametrize("total", [0.0, 1e-3])
def test_noise_groups_that_miss_the_total_fail(total):
    with pytest.raises(trim.BenchError):
        trim.noise_groups(trim.device_noise(NOISE_PRINT), total)


def test_noise_groups_without_devices_fail():
    with pytest.raises(trim.BenchError):
        trim.noise_groups(trim.device_noise("onoise_total = 5e-4\ngarbled line\n"), 5e-4)
