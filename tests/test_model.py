import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import model  # noqa: E402
import trim  # noqa: E402
from waveforms import trapezoid  # noqa: E402

CASES = ROOT / "tests" / "cases"
PULSE_START = 20e-6


# SYNTHETIC CSA OUTPUT

def csa_record(gain_mv_fc=12.0, rise=30e-9, decay=96e-6, charge_fc=10.0, baseline=0.44, sign=1.0):
    time = sorted(set([round(10e-6 + k * 20e-9, 12) for k in range(900)]
                      + [round(PULSE_START - 2e-9 + k * 1e-9, 12) for k in range(400)]))
    centroid = PULSE_START + 10e-9
    x, current = [], []
    for t in time:
        age = t - centroid
        step = 0.0
        if age > 0:
            step = gain_mv_fc * 1e-3 * charge_fc * (1 - math.exp(-age / rise)) * math.exp(-age / decay)
        x.append(baseline + sign * step)
        current.append(trapezoid(t, PULSE_START, charge_fc))
    return time, x, current


def test_csa_fit_known_answer():
    time, x, current = csa_record()
    fit = model.csa_fit(time, x, current)
    assert fit["gain_mv_fc"] == pytest.approx(12.0, rel=0.01)
    assert fit["decay_us"] == pytest.approx(96.0, rel=0.02)
    assert fit["rise_ns"] == pytest.approx(30.0, rel=0.2)
    assert fit["baseline"] == pytest.approx(0.44, abs=1e-6)


def test_csa_fit_follows_its_inputs():
    time, x, current = csa_record(gain_mv_fc=6.0, rise=60e-9, decay=48e-6)
    fit = model.csa_fit(time, x, current)
    assert fit["gain_mv_fc"] == pytest.approx(6.0, rel=0.01)
    assert fit["decay_us"] == pytest.approx(48.0, rel=0.02)
    assert fit["rise_ns"] == pytest.approx(60.0, rel=0.2)


def test_csa_fit_rejects_a_falling_output():
    time, x, current = csa_record(sign=-1.0)
    with pytest.raises(model.FitError):
        model.csa_fit(time, x, current)


def test_csa_fit_rejects_a_missing_pulse():
    time, x, _ = csa_record()
    with pytest.raises(model.FitError):
        model.csa_fit(time, x, [0.0] * len(time))


def test_csa_fit_rejects_a_drifting_baseline():
    time, x, current = csa_record()
    x = [value + 1e3 * (t - 10e-6) for t, value in zip(time, x)]
    with pytest.raises(model.FitError):
        model.csa_fit(time, x, current)


# SYNTHETIC SHAPER STEP RESPONSE
# Integrated by Runge-Kutta on its own state equations, independent of the fit's recursion.

def shaper_record(tau=0.9e-6, pole=100e-9, gain=1.0123, coupling=0.39, step=0.12, sign=1.0):
    start, edge, interval = 20e-6, 20e-9, 2e-9
    time = [10e-6 + k * interval for k in range(int(18e-6 / interval))]

    def drive(t):
        return step * min(max((t - start) / edge, 0.0), 1.0)

    def slope(t, state):
        lag, first, second, output = state
        u = drive(t)
        derivatives = [(u - lag) / tau, (u - lag - first) / tau, (first - second) / tau]
        target = sign * gain * second
        derivatives.append((target - output) / pole if pole > 0 else 0.0)
        return derivatives

    state = [0.0, 0.0, 0.0, 0.0]
    x, out, node_a = [], [], []
    for index, t in enumerate(time):
        x.append(0.44 + drive(t))
        node_a.append(0.66 + coupling * drive(t))
        out.append(0.8 + (state[3] if pole > 0 else sign * gain * state[2]))
        if index + 1 < len(time):
            h = time[index + 1] - t
            k1 = slope(t, state)
            k2 = slope(t + h / 2, [s + h / 2 * k for s, k in zip(state, k1)])
            k3 = slope(t + h / 2, [s + h / 2 * k for s, k in zip(state, k2)])
            k4 = slope(t + h, [s + h * k for s, k in zip(state, k3)])
            state = [s + h / 6 * (a + 2 * b + 2 * c + d) for s, a, b, c, d in zip(state, k1, k2, k3, k4)]
    return time, x, out, node_a


def test_normalised_step_is_the_textbook_cr_rc2():
    peak_time, peak, _ = model.normalised_step(0.0)
    assert peak_time == pytest.approx(2.0, rel=1e-3)
    assert peak == pytest.approx(2 * math.exp(-2), rel=1e-4)


def test_shaper_fit_known_answer():
    time, x, out, node_a = shaper_record()
    fit = model.shaper_fit(time, x, out, node_a)
    assert fit["tau_us"] == pytest.approx(0.9, rel=0.005)
    assert fit["gain"] == pytest.approx(1.0123, rel=0.005)
    assert fit["output_pole_ns"] == pytest.approx(100.0, rel=0.1)
    assert fit["coupling"] == pytest.approx(0.39, rel=0.005)


def test_shaper_fit_without_output_pole():
    time, x, out, node_a = shaper_record(tau=1.2e-6, pole=0.0, gain=0.5)
    fit = model.shaper_fit(time, x, out, node_a)
    assert fit["tau_us"] == pytest.approx(1.2, rel=0.005)
    assert fit["gain"] == pytest.approx(0.5, rel=0.005)
    assert fit["output_pole_ns"] < 15.0


def test_shaper_fit_rejects_an_inverted_output():
    time, x, out, node_a = shaper_record(sign=-1.0)
    with pytest.raises(model.FitError):
        model.shaper_fit(time, x, out, node_a)


def test_shaper_fit_rejects_a_missing_step():
    time, _, out, node_a = shaper_record()
    with pytest.raises(model.FitError):
        model.shaper_fit(time, [0.44] * len(time), out, node_a)


def test_shaper_fit_rejects_an_unsettled_baseline():
    time, x, out, node_a = shaper_record()
    out = [value + 0.02 * math.exp(-(t - 10e-6) / 3e-6) for t, value in zip(time, out)]
    with pytest.raises(model.FitError):
        model.shaper_fit(time, x, out, node_a)


def test_shaper_fit_rejects_a_short_record():
    time, x, out, node_a = shaper_record()
    stop = next(index for index, t in enumerate(time) if t > 22e-6)
    with pytest.raises(model.FitError):
        model.shaper_fit(time[:stop], x[:stop], out[:stop], node_a[:stop])


def test_shaper_table_must_be_readable():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "model_garbled_shaper.dat")


# MODEL IN ICARUS

NOMINAL = {"csa_gain_mv_fc": 12.0, "csa_rise_ns": 0.0, "csa_decay_us": 1e9, "coupling": 0.39,
           "ladder_gain": 1.298, "tau_us": 0.9, "output_gain": 2.0, "output_pole_ns": 0.0}


def test_model_matches_the_closed_form(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    peak_mv, tpeak_us = model.model_peak(NOMINAL, 10.0)
    assert peak_mv == pytest.approx(12.0 * 10 * 0.39 * 1.298 * 2 * 2 * math.exp(-2), rel=0.002)
    assert tpeak_us == pytest.approx(1.8, abs=0.01)


def test_model_is_linear_and_sees_its_poles(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ten, _ = model.model_peak(NOMINAL, 10.0)
    twenty, _ = model.model_peak(NOMINAL, 20.0)
    assert twenty == pytest.approx(2 * ten, rel=1e-5)
    slowed = dict(NOMINAL, csa_rise_ns=30.0, csa_decay_us=96.0, output_pole_ns=100.0)
    peak_mv, tpeak_us = model.model_peak(slowed, 10.0)
    assert 0.95 * ten < peak_mv < ten
    assert 1.85 < tpeak_us < 2.0


def test_model_run_fails_on_a_reversed_coupling(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(trim.BenchError):
        model.model_peak(dict(NOMINAL, coupling=-0.39), 10.0)


def test_model_run_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(trim.BenchError):
        model.model_peak(NOMINAL, 10.0)


def test_bench_exits_nonzero_outside_signoff():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "model.py")], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin:/usr/local/bin"}, timeout=60)
    assert result.returncode != 0
    assert "=" not in result.stdout
