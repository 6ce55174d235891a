# ==============================================================================
# test_model_bench.py    Measurements of the model bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


# ------------------------------------------------------------------------------
# Decks and figures
# ------------------------------------------------------------------------------

def test_inline_deck_inlines_and_replaces_root():
    lines = model_bench.inline_deck(CASES / "outer.sp", ROOT)
    assert lines[0] == "Outer deck"
    assert f'input_file="{ROOT}/build/rtl/clock.txt"' in "\n".join(lines)
    assert not any("$ROOT" in line for line in lines)
    assert not any(line.startswith(".include") for line in lines)
    assert "R1 a 0 1k" in lines


def test_inline_deck_missing_include_fails():
    with pytest.raises(OSError):
        model_bench.inline_deck(CASES / "missing.sp", ROOT)


def test_inline_deck_include_loop_fails():
    with pytest.raises(BenchError):
        model_bench.inline_deck(CASES / "loop.sp", ROOT)


def test_parse_figures_reads_only_figure_lines():
    text = "peak_dev_mv = 1.89024\nt_open = 5.1e-07 at= 3\nDoing analysis\nq_open = -3.4E-15\n"
    figures = model_bench.parse_figures(text)
    assert figures == {"peak_dev_mv": 1.89024, "q_open": -3.4e-15}


def test_require_names_the_missing_figure():
    with pytest.raises(BenchError, match="c_hold"):
        model_bench.require({"r_branch": 5e4}, ["r_branch", "c_hold"], "switch")
    assert model_bench.require({"r_branch": 5e4}, ["r_branch"], "switch") == {"r_branch": 5e4}


def test_read_columns_checks_the_count(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    time, (first, second) = model_bench.read_columns(path, 2)
    assert list(time) == [0.0, 1e-9]
    assert list(second) == [2.0, 2.5]
    with pytest.raises(BenchError):
        model_bench.read_columns(path, 3)


def test_read_columns_garbled_file_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 0 2\nstopped here\n")
    with pytest.raises(ValueError):
        model_bench.read_columns(path, 2)


# ------------------------------------------------------------------------------
# Temperature curve
# ------------------------------------------------------------------------------

def test_temperature_fit_recovers_a_known_curve():
    celsius = np.arange(-40.0, 126.0, 5.0)
    dt = celsius - 27.0
    level = 0.6 + 2e-6 * dt - 5e-8 * dt ** 2 + 1e-11 * dt ** 3 + 1.5e-3 * np.exp((celsius - 125) / 12)
    room, linear, square, cube, leak, leak_c, rms = model_bench.temperature_fit(celsius, level)
    assert room == pytest.approx(0.6, abs=20e-6)
    assert linear == pytest.approx(2e-6, rel=0.05)
    assert square == pytest.approx(-5e-8, rel=0.05)
    assert leak == pytest.approx(1.5e-3, rel=0.1)
    assert leak_c == pytest.approx(12, rel=0.1)
    assert rms < 5e-6


def test_temperature_fit_short_or_broken_curve_fails():
    with pytest.raises(BenchError):
        model_bench.temperature_fit([-40, 0, 40], [0.6, 0.6, 0.6])
    celsius = np.arange(-40.0, 126.0, 5.0)
    level = np.full(celsius.size, 0.6)
    level[3] = np.nan
    with pytest.raises(BenchError):
        model_bench.temperature_fit(celsius, level)


def test_box_tc_known_answer():
    celsius = np.array([-40.0, 42.5, 125.0])
    level = np.array([0.6, 0.6033, 0.6])
    # 3.3 mV over 165 C at a mean of 0.6011 V
    assert model_bench.box_tc(celsius, level) == pytest.approx(3.3e-3 / (0.6011 * 165) * 1e6)


# ------------------------------------------------------------------------------
# Strike response
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_fit_strike_recovers_modes_of_either_sign(sign):
    time = np.linspace(0.0, 4.9e-6, 1500)
    error = sign * (0.03 * model_bench.strike_basis(time, 5e-9, 1.0e-6)
                    + 0.004 * model_bench.strike_basis(time, 5e-9, 4e-6))
    a_fast, tau_fast, a_slow, tau_slow, tau_rise, rms = model_bench.fit_strike(time, error)
    assert np.sign(a_fast) == sign
    assert tau_fast == pytest.approx(1.0e-6, rel=0.15)
    assert a_fast == pytest.approx(sign * 0.03, rel=0.15)
    assert rms < 0.3e-3


def test_fit_strike_flat_response_fails():
    time = np.linspace(0.0, 4.9e-6, 1500)
    with pytest.raises(BenchError):
        model_bench.fit_strike(time, np.zeros_like(time))


# ------------------------------------------------------------------------------
# Comparator and crossings
# ------------------------------------------------------------------------------

def test_delay_law_known_answer():
    # fixed 12 ns and 45 mV ns past a 1 mV trip point
    fixed, area = 12.0, 45e-3
    delays = [fixed + area / (od - 1e-3) for od in (5e-3, 20e-3)]
    result = model_bench.delay_law((5e-3, 20e-3), delays, 1e-3)
    assert result == pytest.approx((fixed, area))


def test_delay_law_takes_delays_in_overdrive_order():
    with pytest.raises(BenchError):
        model_bench.delay_law((5e-3, 20e-3), (14.0, 23.0), 1e-3)


def test_delay_law_steps_inside_the_hysteresis_fail():
    with pytest.raises(BenchError):
        model_bench.delay_law((5e-3, 20e-3), (23.0, 14.0), 6e-3)


def test_read_curve_known_points():
    text = "Doing analysis\ncurve -40 0.6034 0.6035\ncurve -35 0.6037 0.6037\n" + "".join(
        f"curve {t} 0.604 0.604\n" for t in range(-30, 10, 5))
    celsius, level = model_bench.read_curve(text)
    assert celsius[:2].tolist() == [-40.0, -35.0]
    assert level[:2].tolist() == [0.6034, 0.6037]


def test_read_curve_short_or_garbled_fails():
    with pytest.raises(BenchError):
        model_bench.read_curve("curve -40 0.6034 0.6035\n")
    garbled = "".join(f"curve {t} 0.604 0.604\n" for t in range(-40, 10, 5)) + "curve 10 nope x\n"
    with pytest.raises(ValueError):
        model_bench.read_curve(garbled)


def test_first_crossing_interpolates_and_finds_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert model_bench.first_crossing(time, signal, 0.25, True) == pytest.approx(1.25)
    assert model_bench.first_crossing(time, signal, 0.25, False) == pytest.approx(3.75)
    assert model_bench.first_crossing(time, signal, 2.0, True) is None
