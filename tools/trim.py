#!/usr/bin/env python3
"""Command benches that calibrate the channel, then analyse the front end at the code found."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
INL_CHARGES_FC = (1, 5, 10, 20, 30, 40, 50, 60)
PSRR_FREQUENCY = "260 kHz"
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
DEVICE_NOISE = re.compile(r"^onoise_total(?:\.m|_r)\.(\S+)\.([^.\s]+) = (\S+)$")
# Lines that split one device's noise into its sources
NOISE_SOURCES = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}

# Noise groups, first match wins. A unit OTA of the shaper is named by its instance.
NOISE_GROUPS = (
    ("CSA input", r"^xdut\.xcsa\.xm1$"),
    ("CSA reset", r"^xdut\.xcsa\.x(mr|md|mnr|mk|cc|mpr|mrep|mpre|mpx|mip|min|msw|msd|cp|rp)"),
    ("CSA bias lines", r"^xdut\.xcsa\."),
    ("bias block, vcm and va", r"^xdut\.xbias\."),
    ("A bias", r"^xdut\.xshaper\.x(mlr|mnr|mrd|msg|mr|msa)"),
    ("capsim", r"^xdut\.xshaper\.xc2\."),
    ("unit {unit}", r"^xdut\.xshaper\.(?:xgain\.)?(?P<unit>(?!xgain\.)x[a-z0-9]+)\.x[^.]+$"),
    ("shaper mirror legs", r"^xdut\.xshaper\."),
    ("DAC", r"^xdut\.xdac\."),
    ("other {block}", r"^xdut\.(?P<block>[^.]+)"),
)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def printed_values(text):
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def inlined(path):
    """A project file with its project includes read in, and $ROOT resolved."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            lines.extend(inlined(ROOT / words[1][len("$ROOT/"):]))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def run_deck(name, deck, params):
    """Write a deck with the corner's header and cells, run it, and return what it printed."""
    folder = Path(environment("SIGNOFF_DIR"))
    lines = inlined(ROOT / deck)
    body = "\n".join(lines[1:])
    settings = "\n".join(f".param {key}={value}" for key, value in params.items())
    text = (f"{lines[0]}\n.include {environment('SIGNOFF_HEADER')}\n"
            f".include {environment('SIGNOFF_NETLIST')}\n{settings}\n{body}\n")
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=1800)
    output = (folder / f"{name}.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*(Error|error):", output, re.MULTILINE):
        raise BenchError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return folder, printed_values(output)


def code_from(values):
    """The code that the calibration deck printed, once it printed its finish time too."""
    if "code" not in values or "done_at" not in values:
        raise BenchError("calibration did not finish")
    code = int(round(values["code"]))
    if not 0 <= code <= 63 or code != values["code"]:
        raise BenchError(f"code {values['code']} is not a 6-bit code")
    return code


def calibrated_code():
    _, values = run_deck("calibrate", "benches/calibrate.sp", {})
    return code_from(values)


def enc_electrons(noise_volts, amplitude_volts, charge_fc):
    """Output noise over the output step of one electron."""
    if noise_volts <= 0 or amplitude_volts <= 0 or charge_fc <= 0:
        raise BenchError("noise, amplitude and charge must be positive")
    return noise_volts / (amplitude_volts / charge_fc * measure.ELECTRON_FC)


def rejection_db(supply_gain):
    if supply_gain is None or supply_gain <= 0:
        raise BenchError(f"no supply gain at {PSRR_FREQUENCY}")
    return -20.0 * math.log10(supply_gain)


def at_code(code, **settings):
    """Parameters of the fixed-code fixture, quiet unless a setting says otherwise."""
    # tpulse is tied to the end time of pulse_at_code.sp
    params = {"code": code, "vdd_ac": 0, "iq_ac": 0, "charge_fc": 0, "tpulse": "40u",
              "supply_start": 0, "preset_level": "{vdd}"}
    params.update(settings)
    return params


def device_noise(text):
    """Each device's integrated output noise, in V rms, from `print all` of the noise2 plot."""
    squares = {}
    for line in text.splitlines():
        match = DEVICE_NOISE.match(line.strip())
        if not match:
            continue
        path, element, volts = match.group(1).lower(), match.group(2).lower(), float(match.group(3))
        if element in NOISE_SOURCES or element.endswith(("_1overf", "_thermal")):
            continue
        squares[path] = squares.get(path, 0.0) + volts * volts
    return {path: math.sqrt(value) for path, value in squares.items()}


def noise_group(device):
    for label, pattern in NOISE_GROUPS:
        match = re.match(pattern, device)
        if match:
            return label.format(**match.groupdict())
    return "outside the front end"


def noise_groups(devices, total):
    """Devices summed in quadrature by group, largest first; they must add up to the total."""
    if not devices or total <= 0:
        raise BenchError("no per-device noise")
    squares = {}
    for device, volts in devices.items():
        group = noise_group(device)
        squares[group] = squares.get(group, 0.0) + volts * volts
    if abs(math.sqrt(sum(squares.values())) / total - 1) > 0.02:
        raise BenchError("the devices' noise does not add up to the total")
    return sorted(((group, math.sqrt(value)) for group, value in squares.items() if value > 0),
                  key=lambda item: -item[1])


def pulse_amplitude(code, charge_fc, tag):
    folder, _ = run_deck(f"pulse_{tag}", "benches/pulse_at_code.sp", at_code(code, charge_fc=charge_fc))
    table = measure.read_table(folder / "pulse.dat")
    time = measure.column(table, "time")
    pulses = measure.charge_pulses(time, measure.column(table, "i(vq)"))
    if len(pulses) != 1:
        raise BenchError(f"expected one charge pulse, found {len(pulses)}")
    return measure.pulse_response(time, measure.column(table, "v(out)"), pulses[0])


def noise_figures():
    code = calibrated_code()
    response = pulse_amplitude(code, 10, "10fc")
    folder, values = run_deck("noise", "benches/noise_at_code.sp", at_code(code, iq_ac=1))
    if "onoise_total" not in values:
        raise BenchError("no integrated output noise")
    total = values["onoise_total"]

    def enc(volts):
        return enc_electrons(volts, response["amplitude"], response["charge_fc"])

    groups = noise_groups(device_noise((folder / "noise.log").read_text()), total)
    lines = [f"{'group':<28} {'ENC, e- rms':>12}"]
    lines += [f"{group:<28} {enc(volts):12.1f}" for group, volts in groups]
    lines.append(f"{'total':<28} {enc(total):12.1f}")
    (folder / "noise_groups.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return [("cal_code", code), ("enc_e", enc(total))]


def psrr_figures():
    code = calibrated_code()
    _, values = run_deck("psrr", "benches/psrr_at_code.sp", at_code(code, vdd_ac=1))
    return [("cal_code", code), ("rejection_db", rejection_db(values.get("supply_gain")))]


def inl_figures():
    code = calibrated_code()
    charges, peaks = [], []
    for charge in INL_CHARGES_FC:
        response = pulse_amplitude(code, charge, f"{charge}fc")
        charges.append(response["charge_fc"])
        peaks.append(response["amplitude"])
    return [("cal_code", code), ("inl_pct", measure.inl_pct(charges, peaks))]


def released_figures():
    code = calibrated_code()
    # Supply up and every preset line low from the operating point on; the times fit released_at_code.sp
    settings = at_code(code, charge_fc=10, tpulse="5u", tpulse_large="17u", supply_start="{vdd}",
                       preset_level=0)
    folder, _ = run_deck("released", "benches/released_at_code.sp", settings)
    return [("cal_code", code)] + measure.released_figures(measure.read_table(folder / "released.dat"))


BENCHES = {"noise": noise_figures, "psrr": psrr_figures, "inl": inl_figures, "released": released_figures}


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: trim.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        sys.exit(2)
    try:
        for figure, value in BENCHES[sys.argv[1]]():
            print(f"{figure} = {value:.6g}")
    except (BenchError, measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
