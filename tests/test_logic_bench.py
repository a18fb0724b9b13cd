import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def figures(folder, reset_log, loop_log):
    if reset_log is not None:
        (folder / "reset.log").write_text(reset_log)
    if loop_log is not None:
        (folder / "loop.log").write_text(loop_log)
    return subprocess.run(
        ["make", "-s", "--no-print-directory", "-f", "rtl/logic.mk", "logic-figures", f"LOGIC_BUILD={folder}"],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_reset_and_bench_failures_add_and_keep_their_names(tmp_path):
    run = figures(tmp_path, "reset_samples = 604\nreset_unknowns = 2\nreset_failures = 3\n",
                  "FAIL a case\nbench_failures = 40\nbench_cases = 13\n")
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["reset_unknowns = 2", "failures = 43", "cases = 13"]


def test_each_figure_comes_from_its_own_log(tmp_path):
    run = figures(tmp_path, "reset_unknowns = 0\nreset_failures = 0\n", "bench_failures = 5\nbench_cases = 7\n")
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["reset_unknowns = 0", "failures = 5", "cases = 7"]


def test_a_bench_cut_short_fails(tmp_path):
    run = figures(tmp_path, "reset_unknowns = 0\nreset_failures = 0\n", "FAIL a case\nbench_failures = 1\n")
    assert run.returncode != 0
    assert "bench_cases" in run.stderr
    assert "cases =" not in run.stdout


def test_a_missing_log_fails(tmp_path):
    run = figures(tmp_path, None, "bench_failures = 0\nbench_cases = 13\n")
    assert run.returncode != 0
    assert "reset_unknowns" in run.stderr


def test_a_garbled_or_repeated_figure_fails(tmp_path):
    run = figures(tmp_path, "reset_unknowns = none\nreset_failures = 0\n", "bench_failures = 0\nbench_cases = 13\n")
    assert run.returncode != 0
    run = figures(tmp_path, "reset_unknowns = 0\nreset_failures = 0\n",
                  "bench_failures = 0\nbench_failures = 2\nbench_cases = 13\n")
    assert run.returncode != 0
