#!/usr/bin/env python3

import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import trim  # noqa: E402

ROOT = trim.ROOT
MODEL_SOURCES = ("model/cocara_channel.sv", "model/cocara_channel_tb.sv")
CHARGE_FC = 10.0
CHARGE_PULSE_NS = 20.0
OUTPUT_GAIN = 2.0  # gm8/gm9 as designed, so the fitted shaper gain carries any error

# CSA FIT, TIMES AFTER THE CHARGE CENTROID
DECAY_FIRST = 1.0e-6
DECAY_SECOND = 6.0e-6
DRIFT_SHARE = 0.01

# SHAPER FIT
STEP_SETTLE = 0.2e-6
STEP_SPAN = 1.0e-6
COUPLING_WINDOW = (0.1e-6, 0.3e-6)
SETTLE_SPAN = 5.0e-6
SETTLE_SHARE = 0.02
NORMALISED_STEP = 2.0e-3
NORMALISED_END = 14.0
LARGEST_POLE_RATIO = 0.5
SHAPE_TOLERANCE = 0.01


class FitError(Exception):
    pass


# WAVEFORM HELPERS

def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise FitError(f"{moment:.4g} s lies outside the record")
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            share = 0.0 if span == 0 else (moment - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def first_crossing(time, values, level, after):
    for moment in measure.crossings(time, values, level):
        if moment >= after:
            return moment
    raise FitError(f"never rises through {level:.4g}")


def cumulative(time, values):
    total = [0.0]
    for index in range(1, len(time)):
        total.append(total[-1] + 0.5 * (values[index] + values[index - 1]) * (time[index] - time[index - 1]))
    return total


# CSA: STEP, RISE AND DECAY

def csa_fit(time, x, current):
    """Q/Cf gain, closed-loop rise and reset decay of the CSA output after one charge pulse."""
    pulses = measure.charge_pulses(time, current)
    if len(pulses) != 1:
        raise FitError(f"expected one charge pulse, found {len(pulses)}")
    start, _, charge, centroid = pulses[0]
    baseline = measure.mean_over(time, x, start - 1.0e-6, start - 0.05e-6)

    first = value_at(time, x, centroid + DECAY_FIRST) - baseline
    second = value_at(time, x, centroid + DECAY_SECOND) - baseline
    if not first > second > 0:
        raise FitError("the CSA output does not decay after the pulse")
    decay = (DECAY_SECOND - DECAY_FIRST) / math.log(first / second)
    step = first * math.exp(DECAY_FIRST / decay)

    early = measure.mean_over(time, x, time[0], time[0] + 1.0e-6)
    if abs(baseline - early) > DRIFT_SHARE * step:
        raise FitError("the CSA baseline drifts before the pulse")

    # The charge pulse's own 10-90% time is taken out in quadrature.
    output_rise = (first_crossing(time, x, baseline + 0.9 * step, start)
                   - first_crossing(time, x, baseline + 0.1 * step, start))
    charge_total = cumulative(time, current)
    delivered = charge_total[-1]
    charge_rise = (first_crossing(time, charge_total, 0.9 * delivered, start)
                   - first_crossing(time, charge_total, 0.1 * delivered, start))
    rise = math.sqrt(max(output_rise ** 2 - charge_rise ** 2, 0.0)) / math.log(9.0)

    return {"baseline": baseline, "gain_mv_fc": step * 1e3 / charge, "rise_ns": rise * 1e9,
            "decay_us": decay * 1e6, "charge_fc": charge}


# SHAPER: TAU, OUTPUT POLE AND GAIN FROM ITS STEP RESPONSE

def normalised_step(ratio):
    """Peak time, peak and half-rise time of s/(1+s)^3 * 1/(1+s ratio), step input, tau = 1."""
    count = int(NORMALISED_END / NORMALISED_STEP)
    moments = [index * NORMALISED_STEP for index in range(count)]
    response = [moment * moment / 2.0 * math.exp(-moment) for moment in moments]
    if ratio > 0:
        decay = math.exp(-NORMALISED_STEP / ratio)
        carried = ratio / NORMALISED_STEP * (1.0 - decay) - decay
        filtered = [0.0]
        for index in range(1, count):
            filtered.append(decay * filtered[-1] + carried * response[index - 1]
                            + (1.0 - decay - carried) * response[index])
        response = filtered
    top = max(range(count), key=lambda index: response[index])
    peak_time, peak = measure.vertex(moments, response, top)
    half_time = first_crossing(moments, response, 0.5 * peak, 0.0)
    return peak_time, peak, half_time


def pole_ratio(shape):
    """Output pole over tau, from the half-rise time over the peak time."""
    def shape_of(ratio):
        peak_time, _, half_time = normalised_step(ratio)
        return half_time / peak_time

    lowest, highest = shape_of(0.0), shape_of(LARGEST_POLE_RATIO)
    if shape < lowest - SHAPE_TOLERANCE or shape > highest:
        raise FitError(f"step response shape {shape:.4f} is no CR-RC2 with a pole below {LARGEST_POLE_RATIO} tau")
    if shape <= lowest:
        return 0.0
    low, high = 0.0, LARGEST_POLE_RATIO
    for _ in range(30):
        middle = 0.5 * (low + high)
        if shape_of(middle) < shape:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def shaper_fit(time, drive, out, node_a):
    """Tau, output pole, gain and coupling of the shaper from its response to a step at X."""
    # The step is the last rise through the middle of the record's two ends, because the preset
    # edge couples a glitch back into the input.
    first = measure.mean_over(time, drive, time[0], time[0] + 1.0e-6)
    last = measure.mean_over(time, drive, time[-1] - 1.0e-6, time[-1])
    rising = measure.crossings(time, drive, 0.5 * (first + last))
    if last - first < 1.0e-3 or not rising:
        raise FitError("no step at the shaper input")
    edge = rising[-1]
    before = measure.mean_over(time, drive, edge - 1.0e-6, edge - 0.05e-6)
    after = measure.mean_over(time, drive, edge + STEP_SETTLE, edge + STEP_SPAN)
    step = after - before
    centre = first_crossing(time, drive, before + 0.5 * step, edge - 0.05e-6)

    baseline = measure.mean_over(time, out, edge - 1.0e-6, edge - 0.05e-6)
    earlier = measure.mean_over(time, out, edge - SETTLE_SPAN, edge - SETTLE_SPAN + 1.0e-6)
    window = measure.indices_within(time, centre, centre + 6.0e-6)
    if len(window) < 3 or time[-1] < centre + 6.0e-6:
        raise FitError("record too short after the step")
    top = max(window, key=lambda index: out[index])
    peak_time, peak_value = measure.vertex(time, out, top)
    peak = peak_value - baseline
    if peak <= 0 or peak_time <= centre:
        raise FitError("no positive response to the step")
    if abs(baseline - earlier) > SETTLE_SHARE * peak:
        raise FitError("the shaper output has not settled before the step")
    half_time = first_crossing(time, out, baseline + 0.5 * peak, centre)

    ratio = pole_ratio((half_time - centre) / (peak_time - centre))
    norm_time, norm_peak, _ = normalised_step(ratio)
    tau = (peak_time - centre) / norm_time

    a_before = measure.mean_over(time, node_a, edge - 1.0e-6, edge - 0.05e-6)
    a_after = measure.mean_over(time, node_a, centre + COUPLING_WINDOW[0], centre + COUPLING_WINDOW[1])
    coupling = (a_after - a_before) / step
    if not 0 < coupling < 1:
        raise FitError(f"coupling {coupling:.4g} out of range")

    return {"tau_us": tau * 1e6, "output_pole_ns": ratio * tau * 1e9, "gain": peak / (step * norm_peak),
            "coupling": coupling, "step": step, "peak": peak, "tpeak_us": (peak_time - centre) * 1e6}


# MODEL IN ICARUS

def model_peak(parameters, charge_fc):
    folder = Path(trim.environment("SIGNOFF_DIR"))
    binary = folder / "cocara_channel.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), "-s", "cocara_channel_tb"]
                              + sources, capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        raise trim.BenchError(f"model does not compile: {compiled.stderr.strip()}")
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    arguments += [f"+charge_fc={charge_fc:.9g}", f"+pulse_ns={CHARGE_PULSE_NS:.9g}"]
    run = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True, timeout=120)
    (folder / "model.log").write_text(" ".join(arguments) + "\n" + run.stdout + run.stderr)
    values = trim.printed_values(run.stdout)
    if run.returncode != 0 or values.get("failures") != 0 or "peak_mv" not in values:
        raise trim.BenchError(f"model run failed, see {folder / 'model.log'}")
    return values["peak_mv"], values["tpeak_us"]


# COMMAND BENCH

def csa_parameters():
    folder, _ = trim.run_deck("csa_params", "benches/csa_params.sp", {})
    table = measure.read_table(folder / "csa.dat")
    time = measure.column(table, "time")
    return csa_fit(time, measure.column(table, "v(x)"), measure.column(table, "i(vq)"))


def shaper_parameters(code, csa):
    step = csa["gain_mv_fc"] * 1e-3 * CHARGE_FC
    folder, _ = trim.run_deck("shaper_params", "benches/shaper_params.sp",
                              {"code": code, "xbase": f"{csa['baseline']:.6g}", "xstep": f"{step:.6g}"})
    table = measure.read_table(folder / "shaper.dat")
    time = measure.column(table, "time")
    return shaper_fit(time, measure.column(table, "v(x)"), measure.column(table, "v(out)"),
                      measure.column(table, "v(xdut.a)"))


def model_figures():
    with ThreadPoolExecutor(max_workers=2) as pool:
        csa_job = pool.submit(csa_parameters)
        code_job = pool.submit(trim.calibrated_code)
        csa, code = csa_job.result(), code_job.result()
        shaper_job = pool.submit(shaper_parameters, code, csa)
        pulse_job = pool.submit(trim.pulse_amplitude, code, CHARGE_FC, "10fc")
        shaper, transistors = shaper_job.result(), pulse_job.result()

    parameters = {
        "csa_gain_mv_fc": csa["gain_mv_fc"],
        "csa_rise_ns": csa["rise_ns"],
        "csa_decay_us": csa["decay_us"],
        "coupling": shaper["coupling"],
        "ladder_gain": shaper["gain"] / (shaper["coupling"] * OUTPUT_GAIN),
        "tau_us": shaper["tau_us"],
        "output_gain": OUTPUT_GAIN,
        "output_pole_ns": shaper["output_pole_ns"],
    }
    peak_mv, tpeak_us = model_peak(parameters, CHARGE_FC)
    schematic_mv = transistors["amplitude"] * 1e3
    figures = [("cal_code", code)] + [(f"schematic_{name}", value) for name, value in parameters.items()]
    figures += [("schematic_shaper_gain", shaper["gain"]), ("model_peak_mv", peak_mv), ("model_tpeak_us", tpeak_us),
                ("schematic_peak_mv", schematic_mv), ("schematic_tpeak_us", transistors["tpeak_us"]),
                ("gain_mv_fc", peak_mv / CHARGE_FC),
                ("err_pct", 100.0 * abs(peak_mv - schematic_mv) / schematic_mv)]
    return figures


if __name__ == "__main__":
    try:
        figures = model_figures()
    except (trim.BenchError, measure.MeasureError, FitError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    for figure, value in figures:
        print(f"{figure} = {value:.6g}")
