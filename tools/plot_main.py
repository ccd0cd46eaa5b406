#!/usr/bin/env python3
"""Plot of the main bench: output, CSA output and calibration done."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(source, target):
    table = measure.read_table(source)
    time = [moment * 1e6 for moment in measure.column(table, "time")]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 6), dpi=80)
    for axis, name, label in zip(axes, ["v(out)", "x", "v(cal_done)"], ["out (V)", "X (V)", "cal_done (V)"]):
        axis.plot(time, measure.column(table, name), linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title("main bench, tt, schematic: power-up, calibration, 1, 10 and 60 fC")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_main.py MAIN_DAT PNG", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2])
    except measure.MeasureError as error:
        print(f"plot_main: {error}", file=sys.stderr)
        sys.exit(1)
