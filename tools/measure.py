#!/usr/bin/env python3
"""Figures of the channel benches, read from ngspice wrdata tables."""

import argparse
import math
import sys

ELECTRON_FC = 1.602176634e-4  # one electron in fC

# Windows that a pulse must meet to count in pulses_ok
GAIN_WINDOW_MV_FC = (2.805, 3.795)
TPEAK_WINDOW_US = (1.692, 1.908)

BASELINE_SPAN = 1.0e-6
PEAK_SPAN = 6.0e-6
UNDERSHOOT_SPAN = 50.0e-6
PULSE_THRESHOLD = 0.002
STARTUP_BAND = 1.0e-3


class MeasureError(Exception):
    pass


# TABLES

def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: header is not a wrdata header")
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"missing vector {name}")
    return table[name]


# WAVEFORM PRIMITIVES

def crossings(time, values, level, rising=True):
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def mean_over(time, values, start, stop):
    """Time-weighted mean, trapezoidal, over [start, stop]."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        value_left = values[index - 1] + (values[index] - values[index - 1]) * (left - time[index - 1]) / span
        value_right = values[index - 1] + (values[index] - values[index - 1]) * (right - time[index - 1]) / span
        area += 0.5 * (value_left + value_right) * (right - left)
    if time[0] > start or time[-1] < stop:
        raise MeasureError("averaging window outside the record")
    return area / (stop - start)


def indices_within(time, start, stop):
    return [index for index, moment in enumerate(time) if start <= moment <= stop]


def vertex(time, values, index):
    """Peak time and value through the sample and its two neighbours."""
    if index == 0 or index == len(time) - 1:
        return time[index], values[index]
    t0, t1, t2 = time[index - 1:index + 2]
    v0, v1, v2 = values[index - 1:index + 2]
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
    b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
    if a >= 0:
        return t1, v1
    peak_time = -b / (2 * a)
    if not t0 <= peak_time <= t2:
        return t1, v1
    c = v1 - a * t1 * t1 - b * t1
    return peak_time, a * peak_time * peak_time + b * peak_time + c


# CHARGE PULSES

def charge_pulses(time, current):
    """Each injected pulse as (start, stop, charge in fC, centroid)."""
    largest = max(abs(value) for value in current)
    if largest == 0:
        return []
    threshold = PULSE_THRESHOLD * largest
    pulses = []
    start = None
    for index, value in enumerate(current):
        if abs(value) > threshold and start is None:
            start = max(index - 1, 0)
        elif abs(value) <= threshold and start is not None:
            pulses.append((start, index))
            start = None
    if start is not None:
        raise MeasureError("record ends inside a charge pulse")
    found = []
    for first, last in pulses:
        charge = moment = 0.0
        for index in range(first + 1, last + 1):
            span = time[index] - time[index - 1]
            average = 0.5 * (current[index] + current[index - 1])
            charge += average * span
            moment += 0.5 * (current[index] * time[index] + current[index - 1] * time[index - 1]) * span
        if charge <= 0:
            raise MeasureError("a charge pulse of the wrong sign")
        found.append((time[first], time[last], charge * 1e15, moment / charge))
    return found


def pulse_response(time, out, pulse):
    start, _, charge, centroid = pulse
    baseline = mean_over(time, out, start - BASELINE_SPAN, start - 0.05e-6)
    window = indices_within(time, start, start + PEAK_SPAN)
    if len(window) < 3 or time[-1] < start + PEAK_SPAN:
        raise MeasureError("record too short after a pulse")
    top = max(window, key=lambda index: out[index])
    peak_time, peak_value = vertex(time, out, top)
    amplitude = peak_value - baseline
    if amplitude <= 0:
        raise MeasureError("no positive pulse at the output")
    return {
        "charge_fc": charge,
        "baseline": baseline,
        "amplitude": amplitude,
        "gain_mv_fc": amplitude * 1e3 / charge,
        "tpeak_us": (peak_time - centroid) * 1e6,
        "peak_time": peak_time,
    }


def undershoot_pct(time, out, pulse, response):
    stop = pulse[0] + UNDERSHOOT_SPAN
    if time[-1] < stop:
        raise MeasureError("record too short for the undershoot")
    window = indices_within(time, response["peak_time"], stop)
    lowest = min(out[index] for index in window)
    return (response["baseline"] - lowest) / response["amplitude"] * 100.0


def in_windows(response):
    gain_low, gain_high = GAIN_WINDOW_MV_FC
    tpeak_low, tpeak_high = TPEAK_WINDOW_US
    return gain_low <= response["gain_mv_fc"] <= gain_high and tpeak_low <= response["tpeak_us"] <= tpeak_high


def nearest(pulses, charge):
    return min(pulses, key=lambda pulse: abs(pulse[2] - charge))


# CALIBRATION AND START-UP

def calibration(table, supply):
    time = column(table, "time")
    level = 0.5 * supply
    release = crossings(time, column(table, "v(rst_n)"), level)
    if not release:
        raise MeasureError("reset is never released")
    done = crossings(time, column(table, "v(cal_done)"), level)
    done = [moment for moment in done if moment > release[0]]
    if not done:
        raise MeasureError("calibration never finishes")
    edges = crossings(time, column(table, "v(clk)"), level)
    cycles = sum(1 for edge in edges if release[0] < edge <= done[0])
    return release[0], done[0], cycles, edges


def final_code(table, supply):
    """The calibrated code from the logic-level code lines at the end of the record."""
    code = 0
    for bit in range(6):
        level = column(table, f"v(xdut.d{bit})")[-1]
        if 0.2 * supply < level < 0.8 * supply:
            raise MeasureError(f"code bit {bit} is at no logic level")
        code += (level > 0.5 * supply) << bit
    return code


def startup_us(time, out, release, done, first_pulse):
    final = mean_over(time, out, first_pulse - BASELINE_SPAN, first_pulse - 0.05e-6)
    settled = release
    for moment, value in zip(time, out):
        if release <= moment < first_pulse and abs(value - final) > STARTUP_BAND:
            settled = moment
    return (max(settled, done) - release) * 1e6


def power_uw(table, edges, first_pulse):
    time = column(table, "time")
    start = edges[-1] + 1.0e-6
    stop = first_pulse - 0.5e-6
    if stop - start < 1.0e-6:
        raise MeasureError("no quiet window with the clock stopped")
    supply = column(table, "v(vdd)")
    current = column(table, "i(vsupply)")
    product = [abs(volts * amperes) for volts, amperes in zip(supply, current)]
    return mean_over(time, product, start, stop) * 1e6


# BENCHES

def main_figures(table, supply):
    time = column(table, "time")
    out = column(table, "v(out)")
    pulses = charge_pulses(time, column(table, "i(vq)"))
    if len(pulses) != 3:
        raise MeasureError(f"expected 3 charge pulses, found {len(pulses)}")
    release, done, cycles, edges = calibration(table, supply)
    first = pulses[0][0]
    if done >= first:
        raise MeasureError("calibration ends after the first pulse")
    responses = [pulse_response(time, out, pulse) for pulse in pulses]
    middle = responses[pulses.index(nearest(pulses, 10.0))]
    largest = max(pulses, key=lambda pulse: pulse[2])
    x = column(table, "x")
    during = [x[index] for index in indices_within(time, release, done)]
    return [
        ("pulses_ok", sum(1 for response in responses if in_windows(response))),
        ("tpeak_us", middle["tpeak_us"]),
        ("gain_mv_fc", middle["gain_mv_fc"]),
        ("undershoot_pct", undershoot_pct(time, out, largest, responses[pulses.index(largest)])),
        ("cal_cycles", cycles),
        ("startup_us", startup_us(time, out, release, done, first)),
        ("power_uw", power_uw(table, edges, first)),
        ("x_cal_pp_mv", (max(during) - min(during)) * 1e3),
        ("cal_code", final_code(table, supply)),
    ] + [(f"gain_{round(r['charge_fc'])}fc_mv_fc", r["gain_mv_fc"]) for r in responses] \
      + [(f"tpeak_{round(r['charge_fc'])}fc_us", r["tpeak_us"]) for r in responses]


def pulse_figures(table, supply):
    time = column(table, "time")
    pulses = charge_pulses(time, column(table, "i(vq)"))
    if len(pulses) != 1:
        raise MeasureError(f"expected 1 charge pulse, found {len(pulses)}")
    _, done, cycles, _ = calibration(table, supply)
    if done >= pulses[0][0]:
        raise MeasureError("calibration ends after the pulse")
    response = pulse_response(time, column(table, "v(out)"), pulses[0])
    rest = rest_mv(time, column(table, "v(out)"), column(table, "vcm"), pulses[0])
    return [("tpeak_us", response["tpeak_us"]), ("gain_mv_fc", response["gain_mv_fc"]), ("cal_cycles", cycles),
            ("cal_code", final_code(table, supply)), ("rest_mv", rest), ("rest_abs_mv", abs(rest))]


def released_figures(table):
    """A 10 fC and a 60 fC pulse from the released channel's operating point."""
    time = column(table, "time")
    out = column(table, "v(out)")
    pulses = charge_pulses(time, column(table, "i(vq)"))
    if len(pulses) != 2:
        raise MeasureError(f"expected 2 charge pulses, found {len(pulses)}")
    small, large = sorted(pulses, key=lambda pulse: pulse[2])
    responses = {pulse: pulse_response(time, out, pulse) for pulse in pulses}
    return [
        ("pulses_ok", sum(1 for response in responses.values() if in_windows(response))),
        ("tpeak_us", responses[small]["tpeak_us"]),
        ("gain_mv_fc", responses[small]["gain_mv_fc"]),
        ("undershoot_pct", undershoot_pct(time, out, large, responses[large])),
        ("tpeak_large_us", responses[large]["tpeak_us"]),
        ("gain_large_mv_fc", responses[large]["gain_mv_fc"]),
    ]


def rest_mv(time, out, vcm, pulse):
    """Where out rests against vcm just before a pulse."""
    start = pulse[0] - BASELINE_SPAN
    stop = pulse[0] - 0.05e-6
    return (mean_over(time, out, start, stop) - mean_over(time, vcm, start, stop)) * 1e3


def inl_pct(charges, peaks):
    """Worst residual from the least-squares line, of the largest peak."""
    if len(charges) != len(peaks) or len(charges) < 3:
        raise MeasureError("too few points for a line")
    count = len(charges)
    mean_q = sum(charges) / count
    mean_p = sum(peaks) / count
    spread = sum((q - mean_q) ** 2 for q in charges)
    if spread == 0:
        raise MeasureError("every point has the same charge")
    slope = sum((q - mean_q) * (p - mean_p) for q, p in zip(charges, peaks)) / spread
    offset = mean_p - slope * mean_q
    worst = max(abs(p - (offset + slope * q)) for q, p in zip(charges, peaks))
    top = peaks[charges.index(max(charges))]
    if top <= 0:
        raise MeasureError("largest peak is not positive")
    return worst / top * 100.0


def inl_figures(tables, supply):
    charges, peaks = [], []
    for table in tables:
        time = column(table, "time")
        pulses = charge_pulses(time, column(table, "i(vq)"))
        if len(pulses) != 1:
            raise MeasureError(f"expected 1 charge pulse, found {len(pulses)}")
        response = pulse_response(time, column(table, "v(out)"), pulses[0])
        charges.append(response["charge_fc"])
        peaks.append(response["amplitude"])
    return [("inl_pct", inl_pct(charges, peaks))]


def run(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["main", "pulse", "inl"])
    parser.add_argument("tables", nargs="+")
    parser.add_argument("--vdd", type=float, required=True)
    arguments = parser.parse_args(argv)
    tables = [read_table(path) for path in arguments.tables]
    if arguments.bench == "inl":
        figures = inl_figures(tables, arguments.vdd)
    elif len(tables) != 1:
        raise MeasureError("one table expected")
    elif arguments.bench == "main":
        figures = main_figures(tables[0], arguments.vdd)
    else:
        figures = pulse_figures(tables[0], arguments.vdd)
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        run(sys.argv[1:])
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
