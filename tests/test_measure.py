import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
from waveforms import trapezoid  # noqa: E402

TAU = 0.9e-6
STEP = 10e-9
SUPPLY = 1.8
CODE = 0b101100
VOLTS_PER_FC = 3.3e-3 / (2 * math.exp(-2))


def shaped(t, centroid, charge_fc, tau=TAU):
    age = t - centroid
    if age <= 0:
        return 0.0
    return VOLTS_PER_FC * charge_fc * (age / tau) ** 2 / 2 * math.exp(-age / tau)


def fine_time(stop, marks):
    """A 10 ns grid, with 1 ns steps over each pulse so its edges are resolved."""
    times = set(round(k * STEP, 12) for k in range(int(stop / STEP) + 1))
    for mark in marks:
        times.update(round(mark + k * 1e-9, 12) for k in range(-2, 24))
    return sorted(times)


def channel_table(pulses, release=4e-6, cycles=49, clock_stop=36e-6, stop=None, undershoot=0.0):
    stop = stop or max(start for start, _ in pulses) + 52e-6
    time = fine_time(stop, [start for start, _ in pulses])
    done = release + cycles * 0.5e-6 - 0.25e-6
    table = {name: [] for name in ["time", "v(out)", "vcm", "x", "v(cal_done)", "v(rst_n)", "v(clk)",
                                   "v(vdd)", "i(vsupply)", "i(vq)"]}
    for bit in range(6):
        table[f"v(xdut.d{bit})"] = []
    for t in time:
        out = 0.8
        current = 0.0
        for start, charge in pulses:
            centroid = start + 10e-9
            out += shaped(t, centroid, charge)
            if t > centroid + 12 * TAU:
                out -= undershoot * VOLTS_PER_FC * charge * 0.2707 * math.exp(-(t - centroid - 12 * TAU) / 10e-6)
            current += trapezoid(t, start, charge)
        phase = (t % 0.5e-6) / 0.5e-6
        clock = SUPPLY if (0.5 <= phase and t < clock_stop) else 0.0
        table["time"].append(t)
        table["v(out)"].append(out)
        table["vcm"].append(0.8)
        table["x"].append(0.4 + (0.05 if release < t < done and phase < 0.5 else 0.0))
        table["v(cal_done)"].append(SUPPLY if t > done else 0.0)
        table["v(rst_n)"].append(SUPPLY if t > release else 0.0)
        table["v(clk)"].append(clock)
        table["v(vdd)"].append(SUPPLY)
        table["i(vsupply)"].append(-100e-6)
        table["i(vq)"].append(current)
        for bit in range(6):
            table[f"v(xdut.d{bit})"].append(SUPPLY * ((CODE >> bit) & 1) if t > done else 0.0)
    return table


def write_table(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def figures(rows):
    return dict(rows)


# KNOWN ANSWERS

def test_main_known_answers():
    table = channel_table([(45e-6, 1), (110e-6, 10), (180e-6, 60)])
    result = figures(measure.main_figures(table, SUPPLY))
    assert result["tpeak_us"] == pytest.approx(1.8, abs=0.005)
    assert result["gain_mv_fc"] == pytest.approx(3.3, rel=0.005)
    assert result["pulses_ok"] == 3
    assert result["cal_cycles"] == 49
    assert result["power_uw"] == pytest.approx(180.0, rel=1e-3)
    assert result["x_cal_pp_mv"] == pytest.approx(50.0, rel=1e-3)
    assert result["cal_code"] == CODE


def test_code_bit_at_no_level_fails():
    table = channel_table([(45e-6, 1), (110e-6, 10), (180e-6, 60)])
    table["v(xdut.d3)"][-1] = 0.9
    with pytest.raises(measure.MeasureError):
        measure.main_figures(table, SUPPLY)


def test_peaking_time_scales_with_tau():
    table = channel_table([(45e-6, 10)], stop=60e-6)
    table["v(out)"] = [0.8 + shaped(t, 45e-6 + 10e-9, 10, tau=2 * TAU) for t in table["time"]]
    response = measure.pulse_response(table["time"], table["v(out)"],
                                      measure.charge_pulses(table["time"], table["i(vq)"])[0])
    assert response["tpeak_us"] == pytest.approx(3.6, abs=0.01)


def test_charge_and_centroid():
    table = channel_table([(45e-6, 10)], stop=60e-6)
    (start, _, charge, centroid), = measure.charge_pulses(table["time"], table["i(vq)"])
    assert charge == pytest.approx(10.0, rel=2e-3)
    assert centroid == pytest.approx(45e-6 + 10e-9, abs=0.5e-9)


def test_undershoot_sign_and_size():
    table = channel_table([(45e-6, 1), (110e-6, 10), (180e-6, 60)], undershoot=0.05)
    assert figures(measure.main_figures(table, SUPPLY))["undershoot_pct"] == pytest.approx(5.0, abs=0.3)


def test_gain_outside_window_is_not_ok():
    table = channel_table([(45e-6, 1), (110e-6, 10), (180e-6, 60)])
    table["v(out)"] = [0.8 + 2 * (value - 0.8) for value in table["v(out)"]]
    result = figures(measure.main_figures(table, SUPPLY))
    assert result["gain_mv_fc"] == pytest.approx(6.6, rel=0.005)
    assert result["pulses_ok"] == 0


def test_startup_counts_from_reset_release():
    table = channel_table([(45e-6, 1), (110e-6, 10), (180e-6, 60)])
    for index, t in enumerate(table["time"]):
        if t < 20e-6:
            table["v(out)"][index] += 0.01
    result = figures(measure.main_figures(table, SUPPLY))
    assert result["startup_us"] == pytest.approx(28.25 - 4.0, abs=0.02)


def test_rest_level_sign_and_size():
    table = channel_table([(45e-6, 10)], stop=52e-6)
    table["vcm"] = [0.75] * len(table["time"])
    result = figures(measure.pulse_figures(table, SUPPLY))
    assert result["rest_mv"] == pytest.approx(50.0, abs=0.01)
    assert result["rest_abs_mv"] == pytest.approx(50.0, abs=0.01)
    table["vcm"] = [0.85] * len(table["time"])
    result = figures(measure.pulse_figures(table, SUPPLY))
    assert result["rest_mv"] == pytest.approx(-50.0, abs=0.01)
    assert result["rest_abs_mv"] == pytest.approx(50.0, abs=0.01)


def test_pulse_bench_reads_the_code():
    table = channel_table([(45e-6, 10)], stop=52e-6)
    assert figures(measure.pulse_figures(table, SUPPLY))["cal_code"] == CODE


def test_pulse_bench_without_vcm_fails():
    table = channel_table([(45e-6, 10)], stop=52e-6)
    del table["vcm"]
    with pytest.raises(measure.MeasureError):
        measure.pulse_figures(table, SUPPLY)


def test_reset_edge_direction():
    table = channel_table([(45e-6, 10)], stop=60e-6)
    table["v(rst_n)"] = [SUPPLY - value for value in table["v(rst_n)"]]
    with pytest.raises(measure.MeasureError):
        measure.pulse_figures(table, SUPPLY)


# RELEASED CHANNEL

def test_released_known_answers():
    result = figures(measure.released_figures(channel_table([(5e-6, 10), (17e-6, 60)], stop=70e-6)))
    assert result["pulses_ok"] == 2
    assert result["tpeak_us"] == pytest.approx(1.8, abs=0.005)
    assert result["gain_mv_fc"] == pytest.approx(3.3, rel=0.005)
    assert result["gain_large_mv_fc"] == pytest.approx(3.3, rel=0.005)
    assert result["undershoot_pct"] == pytest.approx(0.0, abs=0.05)


def test_released_undershoot_is_the_large_pulse():
    table = channel_table([(5e-6, 10), (80e-6, 60)], stop=140e-6, undershoot=0.05)
    assert figures(measure.released_figures(table))["undershoot_pct"] == pytest.approx(5.0, abs=0.3)


def test_released_small_pulse_in_either_order():
    table = channel_table([(5e-6, 60), (70e-6, 10)], stop=130e-6)
    table["v(out)"] = [0.8 + 2 * (value - 0.8) if t > 60e-6 else value
                       for t, value in zip(table["time"], table["v(out)"])]
    result = figures(measure.released_figures(table))
    assert result["gain_mv_fc"] == pytest.approx(6.6, rel=0.005)
    assert result["gain_large_mv_fc"] == pytest.approx(3.3, rel=0.005)
    assert result["pulses_ok"] == 1


def test_released_needs_two_pulses():
    with pytest.raises(measure.MeasureError):
        measure.released_figures(channel_table([(5e-6, 10)], stop=60e-6))
    table = channel_table([(5e-6, 10), (17e-6, 60)], stop=70e-6)
    del table["i(vq)"]
    with pytest.raises(measure.MeasureError):
        measure.released_figures(table)


# WORST OF SEVERAL, IN BOTH ORDERS

def test_inl_worst_point_either_end():
    charges = [1, 5, 10, 20, 30, 40, 50, 60]
    straight = [0.2 * q for q in charges]
    low = list(straight)
    low[0] += 0.3
    high = list(straight)
    high[-1] -= 0.3
    assert measure.inl_pct(charges, low) > 1.0
    assert measure.inl_pct(charges, high) > 1.0
    assert measure.inl_pct(charges, straight) == pytest.approx(0.0, abs=1e-9)
    assert measure.inl_pct(list(reversed(charges)), list(reversed(low))) == pytest.approx(
        measure.inl_pct(charges, low))


def test_inl_known_answer():
    charges = [0, 10, 20]
    peaks = [0.0, 1.1, 2.0]
    # line through the points is 0.1 q + 1/30; residuals -1/30, +2/30, -1/30
    assert measure.inl_pct(charges, peaks) == pytest.approx(100 * (2 / 30) / 2.0, rel=1e-9)


def test_nearest_pulse_in_either_order():
    pulses = [(0, 0, 1.0, 0), (0, 0, 10.2, 0), (0, 0, 60.0, 0)]
    assert measure.nearest(pulses, 10.0)[2] == 10.2
    assert measure.nearest(list(reversed(pulses)), 10.0)[2] == 10.2


def test_undershoot_takes_the_lowest_point():
    time = [k * 1e-6 for k in range(60)]
    dip_early = [0.0] * 60
    dip_early[10] = -0.01
    dip_early[40] = -0.002
    dip_late = [0.0] * 60
    dip_late[10] = -0.002
    dip_late[40] = -0.01
    response = {"peak_time": 2e-6, "baseline": 0.0, "amplitude": 0.1}
    pulse = (0.0, 0.0, 10.0, 0.0)
    assert measure.undershoot_pct(time, dip_early, pulse, response) == pytest.approx(10.0)
    assert measure.undershoot_pct(time, dip_late, pulse, response) == pytest.approx(10.0)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.dat")


@pytest.mark.parametrize("case", ["garbled_main.dat", "short_row.dat"])
def test_garbled_table_fails(case):
    with pytest.raises(measure.MeasureError):
        measure.read_table(ROOT / "tests" / "cases" / case)


def test_missing_vector_fails():
    table = channel_table([(45e-6, 1), (110e-6, 10), (180e-6, 60)])
    del table["v(cal_done)"]
    with pytest.raises(measure.MeasureError):
        measure.main_figures(table, SUPPLY)


def test_calibration_never_done_fails():
    table = channel_table([(45e-6, 1), (110e-6, 10), (180e-6, 60)])
    table["v(cal_done)"] = [0.0] * len(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.main_figures(table, SUPPLY)


def test_command_line_prints_nothing_on_failure(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "measure.py"), "main", "--vdd", "1.8",
                             str(ROOT / "tests" / "cases" / "garbled_main.dat")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_line_known_answer(tmp_path):
    path = tmp_path / "pulse.dat"
    write_table(path, channel_table([(45e-6, 10)], stop=52e-6))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "measure.py"), "pulse", "--vdd", "1.8",
                             str(path)], capture_output=True, text=True, check=True)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["tpeak_us"]) == pytest.approx(1.8, abs=0.005)
    assert float(printed["cal_cycles"]) == 49
