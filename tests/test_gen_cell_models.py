# ==============================================================================
# test_gen_cell_models.py    Tests of the timing-free cell model writer
# ==============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_cell_models  # noqa: E402

CASE = ROOT / "tests" / "cases" / "cells_small.v"


def test_specify_removed_and_pins_assigned():
    text, modules, blocks, assigned = gen_cell_models.strip_timing(CASE.read_text())
    assert (modules, blocks, assigned) == (2, 2, 1)
    assert "specify" not in text
    assert "assign delayed_D = D;" in text
    assert "assign delayed_CLK = CLK;" in text
    assert "ff_udp (Q, notifier, delayed_CLK, delayed_D);" in text
    assert "not (Y, A);" in text


def test_pin_not_swapped():
    text, *_ = gen_cell_models.strip_timing(CASE.read_text())
    assert "assign delayed_D = CLK;" not in text
    assert "assign delayed_CLK = D;" not in text


def test_unclosed_specify_fails():
    garbled = CASE.read_text().replace("\tendspecify\n", "", 1)
    with pytest.raises(ValueError):
        gen_cell_models.strip_timing(garbled)


def test_no_module_fails():
    with pytest.raises(ValueError):
        gen_cell_models.strip_timing("// nothing here\n")


def test_missing_library_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "gen_cell_models.py"),
         str(tmp_path / "absent.v"), "-o", str(tmp_path / "out.v")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.v").exists()
