#!/usr/bin/env python3
# ==============================================================================
# model_bench.py    Block runs, model fit and model against transistors
# ==============================================================================
"""Fit the real-number model to block runs and compare it with the transistors.

Run by signoff as the model bench, once a corner, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP and SIGNOFF_VDD set. Only
figures go to standard output; each run's deck and log stay in the run folder.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_strikes import NODES  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELL_MODELS = ["ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"]
MODEL_SOURCES = ["model/mocir_model.sv", "model/bench_clock.sv", "rtl/mocir_seq.sv"]
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.I)

# Leakage fit grid, C
LEAK_GRID = np.geomspace(3.0, 60.0, 80)

# Strike fit grids, seconds
RISE_GRID = np.geomspace(0.3e-9, 60e-9, 14)
FAST_GRID = np.geomspace(15e-9, 3e-6, 22)
SLOW_GRID = np.geomspace(0.3e-6, 20e-6, 18)


class BenchError(Exception):
    """A run or a measurement that could not be completed."""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def inline_deck(path, root, depth=0):
    """Return a deck's lines with $ROOT includes inlined and $ROOT replaced."""
    if depth > 8:
        raise BenchError(f"includes nested too deep at {path}")
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines += inline_deck(Path(root) / match.group(1), root, depth + 1)[1:]
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def parse_figures(text):
    """Return the name = value lines of a run's output as a dict of floats."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def require(figures, names, source):
    """Fail unless every name has a figure."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{source}: no figure for {', '.join(missing)}")
    return figures


def spice_options():
    with open(ROOT / "signoff" / "mocir.toml", "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def write_spiceinit(folder, pdk_root):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(name, deck, folder, environment, replace=None):
    """Write DECK in FOLDER as NAME.sp around the corner's header and cells, run it."""
    body = inline_deck(deck, ROOT)
    for key, value in (replace or {}).items():
        body = [line.replace(key, value) for line in body]
    text = [body[0],
            f".include {environment['header']}",
            f".option {spice_options()}",
            f".include {environment['netlist']}",
            f".include {environment['pdk_root']}/{STDCELL}",
            *body[1:]]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    output = log.read_text()
    if status != 0:
        raise BenchError(f"{name}: ngspice exited {status}, see {log}")
    if re.search(r"^\s*Error|timestep too small", output, re.M):
        raise BenchError(f"{name}: ngspice reported an error, see {log}")
    return parse_figures(output)


def read_columns(path, count):
    """Read a wrdata file of COUNT vectors as time and one column a vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise BenchError(f"{path}: {data.shape[1]} columns against {2 * count}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def temperature_fit(celsius, level, room=27.0):
    """Fit the level curve: a cubic in (T - room) and the hot end's leakage.

    level = room_level + linear dT + square dT^2 + cube dT^3 + leak e^((T - 125) / leak_c)
    Returns (room_level, linear, square, cube, leak, leak_c, rms).
    """
    celsius = np.asarray(celsius, float)
    level = np.asarray(level, float)
    if celsius.size < 8 or celsius.size != level.size or not np.all(np.isfinite(level)):
        raise BenchError("temperature curve too short or not finite")
    offset = celsius - room
    best = None
    for leak_c in LEAK_GRID:
        basis = np.column_stack([np.ones_like(offset), offset, offset ** 2, offset ** 3,
                                 np.exp((celsius - 125.0) / leak_c)])
        terms, *_ = np.linalg.lstsq(basis, level, rcond=None)
        residual = float(np.sqrt(np.mean((basis @ terms - level) ** 2)))
        if best is None or residual < best[-1]:
            best = (*[float(term) for term in terms], float(leak_c), residual)
    return best


def box_tc(celsius, level):
    """Box temperature coefficient in ppm/C over the curve's range."""
    level = np.asarray(level, float)
    span = float(np.max(celsius) - np.min(celsius))
    return (level.max() - level.min()) / (level.mean() * span) * 1e6


def strike_basis(time, rise, mode):
    return np.exp(-time / mode) - np.exp(-time / rise)


def fit_strike(time, error):
    """Fit error(t) after a strike at t = 0 with a rise and two decaying modes.

    error = a_fast (e^-t/tau_fast - e^-t/tau_rise) + a_slow (e^-t/tau_slow - e^-t/tau_rise)
    Returns (a_fast, tau_fast, a_slow, tau_slow, tau_rise, rms).
    """
    time = np.asarray(time, float)
    error = np.asarray(error, float)
    if time.size < 50 or time.size != error.size or not np.all(np.isfinite(error)):
        raise BenchError("strike response too short or not finite")
    if np.max(np.abs(error)) == 0.0:
        raise BenchError("strike response is flat")

    def search(rises, fasts, slows, best):
        for rise in rises:
            for fast in fasts[fasts > 2 * rise]:
                fast_column = strike_basis(time, rise, fast)
                for slow in slows[slows > 2 * fast]:
                    basis = np.column_stack([fast_column, strike_basis(time, rise, slow)])
                    amplitudes, *_ = np.linalg.lstsq(basis, error, rcond=None)
                    residual = float(np.sqrt(np.mean((basis @ amplitudes - error) ** 2)))
                    if best is None or residual < best[-1]:
                        best = (float(amplitudes[0]), float(fast), float(amplitudes[1]),
                                float(slow), float(rise), residual)
        return best

    # Coarse grid, then a finer one about its best point
    best = search(RISE_GRID, FAST_GRID, SLOW_GRID, None)
    _, fast, _, slow, rise, _ = best
    return search(np.geomspace(rise / 1.6, rise * 1.6, 9), np.geomspace(fast / 1.4, fast * 1.4, 11),
                  np.geomspace(slow / 1.4, slow * 1.4, 11), best)


def first_crossing(time, signal, level, rising, start=0.0):
    """Time at which SIGNAL first crosses LEVEL upwards (or downwards) after START."""
    above = signal > level
    index = np.nonzero((time > start)[1:] & ((above[1:] & ~above[:-1]) if rising
                                             else (~above[1:] & above[:-1])))[0]
    if index.size == 0:
        return None
    i = index[0]
    fraction = (level - signal[i]) / (signal[i + 1] - signal[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def delay_law(overdrives, delays, trip):
    """Fixed delay and integrated overdrive of a comparator from two steps.

    A step of overdrive od past a trip point at trip flips the output after
    delay = fixed + area / (od - trip), the preamp integrating (od - trip)
    up to area (in V ns). Returns (fixed_ns, area_vns).
    """
    (small, large), (slow, fast) = overdrives, delays
    drive_small, drive_large = small - trip, large - trip
    if min(drive_small, drive_large) <= 0 or drive_small == drive_large:
        raise BenchError("comparator steps do not clear the trip point")
    area = (slow - fast) / (1.0 / drive_small - 1.0 / drive_large)
    fixed = fast - area / drive_large
    if area < 0 or fixed < 0:
        raise BenchError(f"comparator delays {slow} and {fast} ns fit no delay law")
    return fixed, area


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def block_node(path):
    """Path of a strike node in the one-branch block decks."""
    return (path.replace("nbias_{b}", "nbias").replace("vbuf_{b}", "vbuf")
            .replace("x{b}.", "xa."))


def read_curve(text):
    """Temperature and level of each 'curve T vbuf vinit' line of a run's output."""
    points = [line.split()[1:3] for line in text.splitlines() if line.startswith("curve ")]
    if len(points) < 8:
        raise BenchError(f"temperature curve has {len(points)} points")
    curve = np.array(points, dtype=float)
    return curve[:, 0], curve[:, 1]


def temperature_block(folder, environment):
    run_deck("branch_temp", DECKS / "branch_temp.sp", folder, environment)
    return read_curve((folder / "branch_temp.log").read_text())


def switch_block(folder, environment):
    figures = run_deck("switch", DECKS / "switch.sp", folder, environment)
    return require(figures, ["r_branch", "drive_ns", "c_hold", "q_open", "q_close"], "switch")


def comparator_block(folder, environment):
    """Trip points and the delay law of the window comparator."""
    figures = require(run_deck("comparator", DECKS / "comparator.sp", folder, environment),
                      ["trip_up", "trip_down", "small_rise_ns", "small_fall_ns",
                       "large_rise_ns", "large_fall_ns"], "comparator")
    trip_up, trip_down = figures["trip_up"], figures["trip_down"]
    if not trip_down < trip_up:
        raise BenchError(f"comparator trips at {trip_up} V up and {trip_down} V down")
    rise = delay_law((5e-3, 20e-3), (figures["small_rise_ns"], figures["large_rise_ns"]), trip_up)
    fall = delay_law((5e-3, 20e-3), (figures["small_fall_ns"], figures["large_fall_ns"]),
                     -trip_down)
    return {
        "trip_up": trip_up,
        "trip_down": trip_down,
        "compare_ns": 0.5 * (rise[0] + fall[0]),
        "compare_area_vns": 0.5 * (rise[1] + fall[1]),
        "large_rise_ns": figures["large_rise_ns"],
    }


def strike_block(folder, environment, node_index, charge_fc):
    """One branch struck at one node, raised at 0.3 us and lowered at 5.3 us."""
    name, path = NODES[node_index]
    run = f"strike_{name}"
    figures = run_deck(run, DECKS / "branch_strike.sp", folder, environment,
                       {"@NODE@": block_node(path), "@CHARGE@": f"{charge_fc}f",
                        "branch_strike.dat": f"{run}.dat"})
    if figures.get("complete") != 1.0:
        raise BenchError(f"{run}: the transient ended early")
    time, columns = read_columns(folder / f"{run}.dat", 5)
    return time, dict(zip(["vbuf", "vout", "vinit", "hi_ref", "lo_ref"], columns))


def strike_parameters(time, wave, span=4.9e-6):
    """Strike fits of both signs, and the window at the operating point."""
    t_up, t_down = 0.3e-6, 5.3e-6
    result = {}
    fits = []
    for sign, start in enumerate([t_up, t_down]):
        base = float(np.interp(start - 10e-9, time, wave["vbuf"]))
        window = (time >= start) & (time <= start + span)
        grid = np.linspace(0.0, span, 1500)
        error = np.interp(start + grid, time[window], wave["vbuf"][window]) - base
        fits.append(fit_strike(grid, error))
    result["fits"] = fits

    settle = time < t_up - 10e-9
    result["window_hi"] = float(np.mean((wave["hi_ref"] - wave["vbuf"])[settle][-20:]))
    result["window_lo"] = float(np.mean((wave["vbuf"] - wave["lo_ref"])[settle][-20:]))
    return result


def transistor_strike(folder, environment):
    """Peak deviation and detection time of the whole circuit's strike at 0.5 us."""
    figures = run_deck("full_strike", DECKS / "full_strike.sp", folder, environment)
    require(figures, ["peak_dev_mv"], "full_strike (run stopped or strike unsettled)")
    time, (_, _, enable) = read_columns(folder / "full_strike.dat", 3)
    opened = first_crossing(time, enable, 0.5 * float(np.max(enable)), False, 0.5e-6)
    if opened is None:
        raise BenchError("full_strike: the struck gate never opened")
    figures["detect_ns"] = (opened - 0.5e-6) * 1e9
    return figures


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def write_parameters(path, values, strikes):
    lines = ["# Fitted by scripts/model_bench.py from this corner's block runs"]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    for (node, sign), fit in strikes.items():
        a_fast, tau_fast, a_slow, tau_slow, tau_rise = fit[:5]
        lines.append(f"strike {node} {sign} {a_fast:.9g} {tau_fast:.9g} {a_slow:.9g} "
                     f"{tau_slow:.9g} {tau_rise:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder, pdk_root, top="model_tb", extra=()):
    cells = ROOT / "build" / "rtl" / "sg13g2_cells.v"
    if not cells.exists():
        raise BenchError(f"missing {cells}; run make logic")
    output = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output),
               *[str(ROOT / source) for source in MODEL_SOURCES], *[str(ROOT / s) for s in extra],
               *[f"{pdk_root}/{model}" for model in CELL_MODELS], str(cells)]
    status = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if status.returncode != 0:
        raise BenchError(f"iverilog failed: {status.stderr.strip()}")
    return output


def run_vvp(vvp, folder, arguments, log="model.log"):
    """Run a compiled model bench in FOLDER and return its standard output."""
    status = subprocess.run(["vvp", "-n", str(vvp), *arguments], cwd=folder,
                            capture_output=True, text=True)
    (folder / log).write_text(status.stdout + status.stderr)
    if status.returncode != 0 or re.search(r"FATAL|ERROR", status.stdout + status.stderr):
        raise BenchError(f"model run failed, see {folder / log}")
    return status.stdout


def run_model(vvp, folder, arguments):
    return parse_figures(run_vvp(vvp, folder, arguments))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def corner_environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vddd": float(os.environ.get("SIGNOFF_VDDD", os.environ["SIGNOFF_VDD"])),
            "pdk_root": os.environ.get("PDK_ROOT", "/opt/pdk"),
        }
    except KeyError as error:
        raise BenchError(f"missing environment variable {error}") from None


def fit_corner(environment, nodes, charge_fc=200.0):
    """Run the block decks side by side and return the model parameters."""
    folder = environment["folder"]
    with ThreadPoolExecutor(max_workers=len(nodes) + 3) as pool:
        temperature = pool.submit(temperature_block, folder, environment)
        switch = pool.submit(switch_block, folder, environment)
        comparator = pool.submit(comparator_block, folder, environment)
        strikes = {node: pool.submit(strike_block, folder, environment, node, charge_fc)
                   for node in nodes}
        celsius, vbuf = temperature.result()
        switch_figures = switch.result()
        comparator_figures = comparator.result()
        struck = {node: future.result() for node, future in strikes.items()}

    room, linear, square, cube, leak, leak_c, _ = temperature_fit(celsius, vbuf)
    values = {
        "vout_room": room,
        "tc_linear": linear,
        "tc_square": square,
        "tc_cube": cube,
        "leak_v": leak,
        "leak_c": leak_c,
        "r_branch": switch_figures["r_branch"],
        "c_hold": switch_figures["c_hold"],
        "q_open": switch_figures["q_open"],
        "q_close": switch_figures["q_close"],
        "drive_ns": switch_figures["drive_ns"],
        "strike_fc": charge_fc,
    }
    strikes = {}
    timing = []
    for node, (time, wave) in struck.items():
        result = strike_parameters(time, wave)
        for sign, fit in enumerate(result["fits"]):
            strikes[(node, sign)] = fit
        timing.append(result)
    first = timing[0]
    values.update({
        "window_hi_step": first["window_hi"] / 8,
        "window_lo_step": first["window_lo"] / 8,
        "trip_up": comparator_figures["trip_up"],
        "trip_down": comparator_figures["trip_down"],
        "compare_ns": comparator_figures["compare_ns"],
        "compare_area_vns": comparator_figures["compare_area_vns"],
    })
    return values, strikes, (celsius, vbuf)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nodes", default="0",
                        help="strike nodes to fit, by index in gen_strikes.py, or 'all'")
    parser.add_argument("--no-transistors", action="store_true",
                        help="fit and run the model only, for records")
    args = parser.parse_args()

    try:
        environment = corner_environment()
        folder = environment["folder"]
        folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(folder, environment["pdk_root"])
        nodes = list(range(len(NODES))) if args.nodes == "all" else \
            [int(node) for node in args.nodes.split(",")]

        with ThreadPoolExecutor(max_workers=1) as pool:
            transistors = None if args.no_transistors else \
                pool.submit(transistor_strike, folder, environment)
            values, strikes, curve = fit_corner(environment, nodes)
            parameters = folder / "model_params.txt"
            write_parameters(parameters, values, strikes)
            vvp = compile_model(folder, environment["pdk_root"], extra=["model/model_tb.sv"])
            model = run_model(vvp, folder, [f"+params={parameters}", f"+temp={environment['temp']}",
                                            "+branch=0", "+node=0", "+sign=0", "+code=7",
                                            f"+trace={folder / 'model_trace.txt'}"])
            full = transistors.result() if transistors else None
    except (BenchError, OSError, ValueError) as error:
        sys.exit(f"model_bench: {error}")

    try:
        require(model, ["model_peak_dev_mv", "model_tc_box_ppm_per_c", "model_detect_ns",
                        "model_vout_v"], "model")
    except BenchError as error:
        sys.exit(f"model_bench: {error}")

    vinit_fit = strikes[(nodes[0], 0)]
    print(f"model_peak_dev_mv = {model['model_peak_dev_mv']:.4f}")
    print(f"model_detect_ns = {model['model_detect_ns']:.3f}")
    if "model_reclose_ns" in model:
        print(f"model_reclose_ns = {model['model_reclose_ns']:.3f}")
    print(f"model_tc_box_ppm_per_c = {model['model_tc_box_ppm_per_c']:.4f}")
    print(f"model_vout_v = {model['model_vout_v']:.6f}")
    print(f"block_tc_box_ppm_per_c = {box_tc(*curve):.4f}")
    print(f"block_window_hi_mv = {values['window_hi_step'] * 8e3:.4f}")
    print(f"block_window_lo_mv = {values['window_lo_step'] * 8e3:.4f}")
    print(f"block_compare_ns = {values['compare_ns']:.3f}")
    print(f"block_compare_area_mv_ns = {values['compare_area_vns'] * 1e3:.3f}")
    print(f"block_trip_up_mv = {values['trip_up'] * 1e3:.4f}")
    print(f"block_trip_down_mv = {values['trip_down'] * 1e3:.4f}")
    print(f"block_drive_ns = {values['drive_ns']:.3f}")
    print(f"block_r_branch_kohm = {values['r_branch'] / 1e3:.4f}")
    print(f"block_c_hold_pf = {values['c_hold'] * 1e12:.4f}")
    print(f"block_q_open_fc = {values['q_open'] * 1e15:.4f}")
    print(f"block_q_close_fc = {values['q_close'] * 1e15:.4f}")
    print(f"block_strike_fit_rms_mv = {vinit_fit[5] * 1e3:.4f}")
    if full is not None:
        transistor = full["peak_dev_mv"]
        print(f"transistor_peak_dev_mv = {transistor:.4f}")
        print(f"transistor_detect_ns = {full['detect_ns']:.3f}")
        print(f"strike_error_mv = {abs(model['model_peak_dev_mv'] - transistor):.4f}")


if __name__ == "__main__":
    main()
