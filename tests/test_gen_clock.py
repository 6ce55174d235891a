# ==============================================================================
# test_gen_clock.py    Tests of the bench clock edge file writer
# ==============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_clock  # noqa: E402


def test_edges_follow_the_analog_clock():
    pairs = gen_clock.edges(0.2)
    assert pairs[:5] == [(0.0, 0), (10.25, 1), (41.5, 0), (72.75, 1), (104.0, 0)]
    rises = [time for time, level in pairs if level == 1]
    assert all(abs((b - a) - 62.5) < 1e-9 for a, b in zip(rises, rises[1:]))
    assert len(rises) == 4


def test_high_phase_is_first_half():
    pairs = gen_clock.edges(1.0)
    for (rise, high), (fall, low) in zip(pairs[1::2], pairs[2::2]):
        assert (high, low) == (1, 0)
        assert fall - rise == pytest.approx(31.25)


def test_held_clock_has_no_edge():
    assert gen_clock.edges(5.0, held=True) == [(0.0, 0)]


def test_render_form():
    text = gen_clock.render([(0.0, 0), (10.25, 1)])
    assert text.splitlines()[1:] == ["0.0000ns 0s", "10.2500ns 1s"]


@pytest.mark.parametrize("length", ["0", "-3", "abc"])
def test_bad_length_fails(tmp_path, length):
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "gen_clock.py"),
         "--length-us", length, "-o", str(tmp_path / "clock.txt")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "clock.txt").exists()
