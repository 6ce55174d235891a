# ==============================================================================
# test_worst_sample.py    Tests of the worst mismatch draw's choice
# ==============================================================================

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "worst_sample.py"


def draw(base, seed, figures):
    """A folder laid out as signoff sim writes a mismatch draw."""
    folder = base / f"mismatch_{seed}"
    for sample, text in figures.items():
        run = folder / "spec" / "mismatch" / f"ff_hot_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)
    return folder


def choose(*folders):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, folders)],
                          capture_output=True, text=True)


def test_largest_absolute_difference_wins(tmp_path):
    a = draw(tmp_path, 3, {1: "branch_diff_mv = 2.5\n", 2: "branch_diff_mv = -9.25\n"})
    b = draw(tmp_path, 7, {1: "core_diff_mv = 1\nbranch_diff_mv = 8.0\n", 2: "branch_diff_mv = 0.1\n"})
    proc = choose(a, b)
    assert proc.returncode == 0, proc.stderr
    assert "samples_read = 4" in proc.stdout
    assert "seed = 3" in proc.stdout
    assert "sample_seed = 2" in proc.stdout
    assert "branch_diff_mv = -9.250" in proc.stdout


def test_run_without_figure_fails(tmp_path):
    a = draw(tmp_path, 1, {1: "branch_diff_mv = 2.5\n", 2: "branch_diff_mv = \n"})
    proc = choose(a)
    assert proc.returncode != 0
    assert "no single branch_diff_mv" in proc.stderr


def test_folder_without_runs_fails(tmp_path):
    folder = tmp_path / "mismatch_4"
    folder.mkdir()
    proc = choose(folder)
    assert proc.returncode != 0
    assert "no mismatch run" in proc.stderr


def test_folder_name_without_seed_fails(tmp_path):
    a = draw(tmp_path, 1, {1: "branch_diff_mv = 2.5\n"})
    other = tmp_path / "draw_one"
    a.rename(other)
    proc = choose(other)
    assert proc.returncode != 0
    assert "mismatch_SEED" in proc.stderr
