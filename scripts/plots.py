#!/usr/bin/env python3
# ==============================================================================
# plots.py    Datasheet plots from a sign-off run's files
# ==============================================================================
"""Draw the datasheet's curves from the files a signoff run leaves.

The tc and psrr benches write their curves, and the model bench its
transistor strike and the model's trace, into each run's folder.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
STYLE = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
SIZE = (5.0, 3.2)


def run_file(run, bench, corner, name):
    """File NAME of BENCH at CORNER in the run folder."""
    path = Path(run) / "spec" / bench / corner / name
    if not path.is_file():
        sys.exit(f"plots: no {path}")
    return path


def temperature(run, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = np.loadtxt(run_file(run, "tc", corner, "tc_curve.dat"))
        axis.plot(data[:, 0], data[:, 1] * 1e3, STYLE[corner], label=corner)
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("VOUT (mV)")
    axis.set_title("VOUT against temperature, extracted core")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(output / "vout_temperature.png", dpi=100)


def psrr(run, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = np.loadtxt(run_file(run, "psrr", corner, "psrr_curve.dat"))
        axis.semilogx(data[:, 0], data[:, 1], STYLE[corner], label=corner)
    axis.axvline(1e4, color="grey", linewidth=0.8)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSRR of VOUT (dB)")
    axis.set_title("Supply rejection from VDDA")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(output / "psrr.png", dpi=100)


def strike(run, output, corner="tt"):
    transistor = np.loadtxt(run_file(run, "model", corner, "full_strike.dat"))
    model = np.loadtxt(run_file(run, "model", corner, "model_trace.txt"))
    time = transistor[:, 0] * 1e6
    level = np.interp(0.49, time, transistor[:, 1])
    core_level = np.interp(0.49, time, transistor[:, 3])
    model_level = np.interp(490.0, model[:, 0], model[:, 1])
    branch_level = np.interp(490.0, model[:, 0], model[:, 2])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), sharex=True)
    top.plot(time, (transistor[:, 3] - core_level) * 1e3, label="core output, transistors")
    top.plot(model[:, 0] * 1e-3, (model[:, 2] - branch_level) * 1e3, "--",
             label="branch A, model")
    top.set_ylabel("Struck branch (mV)")
    top.legend(fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.plot(time, (transistor[:, 1] - level) * 1e3, label="transistors")
    bottom.plot(model[:, 0] * 1e-3, (model[:, 1] - model_level) * 1e3, "--", label="model")
    bottom.set_ylabel("VOUT change (mV)")
    bottom.set_xlabel("Time (us)")
    bottom.set_xlim(0.3, 5.0)
    bottom.legend(fontsize=8)
    bottom.grid(True, alpha=0.3)
    top.set_title(f"200 fC on branch A's core output at 0.5 us, {corner}")
    figure.tight_layout()
    figure.savefig(output / "strike.png", dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff run folder, such as build/signoff/mocir")
    parser.add_argument("-o", "--output", type=Path, default=Path("doc/plots"))
    args = parser.parse_args()
    args.output.mkdir(parents=True, exist_ok=True)
    temperature(args.run, args.output)
    psrr(args.run, args.output)
    strike(args.run, args.output)


if __name__ == "__main__":
    main()
