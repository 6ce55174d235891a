#!/usr/bin/env python3
# ==============================================================================
# model_records.py    Records that run on the real-number model
# ==============================================================================
"""Records too long for CI, run on the model with parameters fitted here.

curve      one branch over temperature at the run's corner or sample, fitted
           and run through the model (a signoff command bench)
strikes    every strike node and sign at every window code at the run's
           corner (a signoff command bench)
mismatch   1000 mismatch-drawn parameter sets from the curve runs of a
           mismatch draw, each through the model
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench as bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

MISMATCH_DRAW_SEED = 2026
MISMATCH_SETS = 1000
CODES = range(16)


# ------------------------------------------------------------------------------
# Curve
# ------------------------------------------------------------------------------

def curve(environment):
    folder = environment["folder"]
    celsius, level = bench.temperature_block(folder, environment)
    room, linear, square, cube, leak, leak_c, rms = bench.temperature_fit(celsius, level)
    values = {"vout_room": room, "tc_linear": linear, "tc_square": square, "tc_cube": cube,
              "leak_v": leak, "leak_c": leak_c}
    parameters = folder / "model_params.txt"
    bench.write_parameters(parameters, values, {})
    vvp = bench.compile_model(folder, environment["pdk_root"], top="model_sets_tb",
                              extra=["model/model_sets_tb.sv"])
    sets = folder / "nominal_set.txt"
    sets.write_text("0 0 0 0\n")
    output = run_sets(vvp, folder, parameters, sets)
    box = output[0][0]
    print(f"block_tc_box_ppm_per_c = {bench.box_tc(celsius, level):.4f}")
    print(f"model_tc_box_ppm_per_c = {box:.4f}")
    print(f"model_vout_room_v = {room:.6f}")
    print(f"model_vout_cold_v = {np.interp(-40, celsius, level):.6f}")
    print(f"model_vout_hot_v = {np.interp(125, celsius, level):.6f}")
    print(f"model_curve_fit_rms_uv = {rms * 1e6:.3f}")


def run_sets(vvp, folder, parameters, sets):
    """Box TC, branch difference (mV) and VOUT at 27 C of each set, from the model."""
    output = bench.run_vvp(vvp, folder, [f"+params={parameters}", f"+sets={sets}"], "sets.log")
    rows = [line.split()[2:] for line in output.splitlines() if line.startswith("set ")]
    expected = len(Path(sets).read_text().splitlines())
    if len(rows) != expected:
        raise BenchError(f"model gave {len(rows)} sets of {expected}")
    return np.array(rows, dtype=float)


# ------------------------------------------------------------------------------
# Strikes
# ------------------------------------------------------------------------------

def ladder_windows(folder, environment):
    bench.run_deck("ladder_codes", bench.DECKS / "ladder_codes.sp", folder, environment)
    rows = [line.split()[1:4] for line in (folder / "ladder_codes.log").read_text().splitlines()
            if line.startswith("window ")]
    if len(rows) != len(CODES):
        raise BenchError(f"ladder run gave {len(rows)} codes of {len(CODES)}")
    return {int(code): (float(high), float(low)) for code, high, low in rows}


def read_sweep(text, code):
    rows = []
    for line in text.splitlines():
        if line.startswith("strike "):
            fields = line.split()
            rows.append((int(fields[1]), int(fields[2]), int(fields[3]), float(fields[4]),
                         float(fields[5]), float(fields[6]), int(fields[7])))
    if len(rows) != 2 * len(bench.NODES) or "sweep_done = 1" not in text:
        raise BenchError(f"sweep at code {code} gave {len(rows)} strikes")
    return rows


def strikes(environment):
    folder = environment["folder"]
    nodes = list(range(len(bench.NODES)))
    with ThreadPoolExecutor(max_workers=2) as pool:
        windows = pool.submit(ladder_windows, folder, environment)
        values, fits, _ = bench.fit_corner(environment, nodes)
        table = windows.result()
    parameters = folder / "model_params.txt"
    bench.write_parameters(parameters, values, fits)
    with open(parameters, "a") as handle:
        for code, (high, low) in table.items():
            handle.write(f"window {code} {high:.9g} {low:.9g}\n")

    vvp = bench.compile_model(folder, environment["pdk_root"], top="model_sweep_tb",
                              extra=["model/model_sweep_tb.sv"])

    def sweep(code):
        output = bench.run_vvp(vvp, folder, [f"+params={parameters}",
                                             f"+temp={environment['temp']}", f"+code={code}"],
                               f"sweep_{code}.log")
        return read_sweep(output, code)

    with ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as pool:
        rows = [row for result in pool.map(sweep, CODES) for row in result]

    lines = ["code,node,name,sign,peak_mv,detect_ns,close_ns,settled"]
    lines += [f"{code},{node},{bench.NODES[node][0]},{sign},{peak:.4f},{detect:.3f},{close:.3f},"
              f"{settled}" for code, node, sign, peak, detect, close, settled in rows]
    (folder / "strikes.csv").write_text("\n".join(lines) + "\n")

    peaks = np.array([row[3] for row in rows])
    worst = rows[int(np.argmax(peaks))]
    detected = [row[4] for row in rows if row[4] >= 0]
    for code in CODES:
        at_code = [row for row in rows if row[0] == code]
        print(f"model_peak_code_{code}_mv = {max(row[3] for row in at_code):.4f}")
        print(f"model_isolated_code_{code} = {sum(row[4] >= 0 for row in at_code)}")
    print(f"model_worst_peak_mv = {worst[3]:.4f}")
    print(f"model_worst_peak_code = {worst[0]}")
    print(f"model_worst_peak_node = {worst[1]}")
    print(f"model_worst_detect_ns = {max(detected) if detected else -1:.3f}")
    print(f"model_strikes = {len(rows)}")
    print(f"model_unsettled = {sum(1 - row[6] for row in rows)}")


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def sample_curves(folders):
    """Temperature and level of every sample's curve run below the given folders."""
    logs = sorted(log for folder in folders for log in Path(folder).rglob("branch_temp.log"))
    curves = [bench.read_curve(log.read_text()) for log in logs]
    if len(curves) < 10:
        raise BenchError(f"{len(curves)} sample curves found, 10 at least are needed")
    celsius = curves[0][0]
    if any(not np.array_equal(other, celsius) for other, _ in curves):
        raise BenchError("sample curves have different temperatures")
    return celsius, np.array([level for _, level in curves]), logs


def branch_deviations(celsius, levels):
    """Offset at 27 C and slope of each sample's curve against the mean curve."""
    mean = levels.mean(axis=0)
    offsets = []
    for level in levels:
        slope, offset = np.polyfit(celsius - 27.0, level - mean, 1)
        offsets.append((offset, slope))
    return mean, np.array(offsets)


def mismatch(folders, output):
    celsius, levels, logs = sample_curves(folders)
    mean, deviations = branch_deviations(celsius, levels)
    covariance = np.cov(deviations, rowvar=False)
    generator = np.random.default_rng(MISMATCH_DRAW_SEED)
    draws_a = generator.multivariate_normal([0.0, 0.0], covariance, MISMATCH_SETS)
    draws_b = generator.multivariate_normal([0.0, 0.0], covariance, MISMATCH_SETS)

    output = output.resolve()
    output.mkdir(parents=True, exist_ok=True)
    room, linear, square, cube, leak, leak_c, _ = bench.temperature_fit(celsius, mean)
    parameters = output / "model_params.txt"
    bench.write_parameters(parameters, {"vout_room": room, "tc_linear": linear,
                                        "tc_square": square, "tc_cube": cube, "leak_v": leak,
                                        "leak_c": leak_c}, {})
    sets = output / "sets.txt"
    sets.write_text("".join(f"{a[0]:.9g} {a[1]:.9g} {b[0]:.9g} {b[1]:.9g}\n"
                            for a, b in zip(draws_a, draws_b)))
    vvp = bench.compile_model(output, os.environ.get("PDK_ROOT", "/opt/pdk"),
                              top="model_sets_tb", extra=["model/model_sets_tb.sv"])
    result = run_sets(vvp, output, parameters, sets)
    box, difference, vout = result[:, 0], result[:, 1], result[:, 2]

    print(f"samples = {len(logs)}")
    print(f"sample_offset_sigma_mv = {np.std(deviations[:, 0], ddof=1) * 1e3:.4f}")
    print(f"sample_slope_sigma_uv_per_c = {np.std(deviations[:, 1], ddof=1) * 1e6:.4f}")
    print(f"sets = {len(box)}")
    print(f"model_box_mean_ppm_per_c = {box.mean():.4f}")
    print(f"model_box_sigma_ppm_per_c = {box.std(ddof=1):.4f}")
    print(f"model_box_worst_ppm_per_c = {box.max():.4f}")
    print(f"model_box_over_50 = {int(np.sum(box > 50))}")
    print(f"model_branch_diff_sigma_mv = {difference.std(ddof=1):.4f}")
    print(f"model_vout_sigma_mv = {vout.std(ddof=1) * 1e3:.4f}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("record", choices=["curve", "strikes", "mismatch"])
    parser.add_argument("folders", nargs="*", type=Path,
                        help="mismatch: the curve runs' folders")
    parser.add_argument("-o", "--output", type=Path, default=Path("build/records/model_mismatch"))
    args = parser.parse_args()
    try:
        if args.record == "mismatch":
            mismatch(args.folders, args.output)
            return
        environment = bench.corner_environment()
        environment["folder"].mkdir(parents=True, exist_ok=True)
        bench.write_spiceinit(environment["folder"], environment["pdk_root"])
        if args.record == "curve":
            curve(environment)
        else:
            strikes(environment)
    except (BenchError, OSError, ValueError) as error:
        sys.exit(f"model_records: {error}")


if __name__ == "__main__":
    main()
