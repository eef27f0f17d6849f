# the step timer of the build and CI: wall time, core-minutes and the table of steps

import resource
import subprocess
import sys

import pytest

from zapadfailsafe import ROOT, timed

SCRIPT = ROOT / "zapadfailsafe" / "timed.py"

# a process that burns one second of its own CPU time
BURN = [sys.executable, "-c", "import time\nwhile time.process_time() < 1.0: pass"]


def run_timed(arguments, steps=None, env=None):
    environment = {"PATH": "/usr/bin:/bin"} | ({"ZAPAD_STEPS": str(steps)} if steps else {}) | (env or {})
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                          env=environment)


def test_two_children_count_their_cpu_time_once_each(tmp_path):
    # Two children that burn one second each run side by side, so the step takes about one
    # second of wall time and two of CPU time. The test's own count of its children's CPU time
    # is the second measurement, which also holds the timer's own start-up.
    steps = tmp_path / "steps.tsv"
    shell = f"{' '.join(BURN[:2])} '{BURN[2]}' & {' '.join(BURN[:2])} '{BURN[2]}'; wait"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = run_timed(["two burns", "/bin/sh", "-c", shell], steps)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    outside = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(result.stdout)
    assert result.returncode == 0
    ((name, _, wall_s, cpu_s, status),) = timed.read_steps(steps)
    print(f"timer: {wall_s:.2f} s wall, {cpu_s:.2f} s CPU; the test's count of its children {outside:.2f} s")
    assert (name, status) == ("two burns", 0)
    assert 2.0 <= cpu_s < 2.6
    assert cpu_s <= outside < cpu_s + 0.5
    assert wall_s >= 0.95
    assert f"=== two burns: {wall_s:.0f} s wall, {cpu_s / 60:.2f} core-minutes, exit 0" in result.stdout


def test_orphan_counts_in_its_step(tmp_path):
    # The shell starts a burner and ends at once, as a killed process group leaves its children.
    # The timer adopts the burner, waits for it, and counts its second of CPU time.
    steps = tmp_path / "steps.tsv"
    result = run_timed(["orphan", "/bin/sh", "-c", f"{' '.join(BURN[:2])} '{BURN[2]}' & exit 0"], steps)
    print(result.stdout)
    ((_, _, wall_s, cpu_s, status),) = timed.read_steps(steps)
    assert status == 0
    assert 1.0 <= cpu_s < 1.4 and wall_s >= 0.95
    assert "1 processes outlived their parents" in result.stdout


def test_step_inside_a_recorded_step_records_nothing(tmp_path):
    # signoff's fault build runs make inside the signoff step, whose time already holds it
    steps = tmp_path / "steps.tsv"
    inner = f"{sys.executable} {SCRIPT} inner /bin/true"
    result = run_timed(["outer", "/bin/sh", "-c", inner], steps)
    print(result.stdout)
    assert "=== inner:" in result.stdout
    assert [step[0] for step in timed.read_steps(steps)] == ["outer"]


def test_steps_inside_an_outer_step_record_theirs(tmp_path):
    steps = tmp_path / "steps.tsv"
    inner = f"{sys.executable} {SCRIPT} first /bin/true && {sys.executable} {SCRIPT} second /bin/true"
    assert run_timed(["--outer", "make test", "/bin/sh", "-c", inner], steps).returncode == 0
    assert [step[0] for step in timed.read_steps(steps)] == ["first", "second"]


@pytest.mark.parametrize("command, status", [
    (["/bin/sh", "-c", "exit 3"], 3),
    (["/bin/sh", "-c", "kill -9 $$"], 137),
    (["/nonexistent/nokit-tool"], 127),
])
def test_failing_step_keeps_its_status(command, status, tmp_path):
    steps = tmp_path / "steps.tsv"
    result = run_timed(["failing", *command], steps)
    print(result.stdout, result.stderr)
    assert result.returncode == status
    assert timed.read_steps(steps)[0][4] == status
    assert f"exit {status}" in result.stdout


def test_outer_step_records_nothing_itself(tmp_path):
    steps = tmp_path / "steps.tsv"
    result = run_timed(["--outer", "outer", "/bin/true"], steps)
    assert result.returncode == 0
    assert "=== outer:" in result.stdout
    assert not steps.exists()


@pytest.mark.parametrize("arguments", [[], ["name only"], ["--table"], ["--outer", "name only"]])
def test_wrong_arguments_fail(arguments):
    assert run_timed(arguments).returncode == 2


# the table: steps in the order they started, the span from the first start to the last end,
# and the sum of the CPU time

LINES = ["build\t1000.0\t20.0\t60.0\t0", "pytest\t1010.0\t300.0\t1200.0\t1"]


@pytest.mark.parametrize("order", [LINES, LINES[::-1]])
def test_table_in_either_order(order, tmp_path):
    steps = tmp_path / "steps.tsv"
    steps.write_text("\n".join(order) + "\n")
    text = timed.table(timed.read_steps(steps))
    print(text)
    rows = [line.split() for line in text.splitlines()]
    assert [row[0] for row in rows] == ["step", "build", "pytest", "all"]
    assert rows[2][1:] == ["10", "300", "20.00", "1"]
    assert rows[3][2:] == ["0", "310", "21.00"]


@pytest.mark.parametrize("text, message", [
    ("", "no step was recorded"),
    ("build\t1000.0\t20.0\t60.0\n", "can't read the step line"),
    ("build\t1000.0\ttwenty\t60.0\t0\n", "can't read the step line"),
    ("build\t1000.0\t-1.0\t60.0\t0\n", "can't read the step line"),
    ("\t1000.0\t20.0\t60.0\t0\n", "can't read the step line"),
])
def test_garbled_steps_fail(text, message, tmp_path):
    steps = tmp_path / "steps.tsv"
    steps.write_text(text)
    with pytest.raises(timed.StepError, match=message):
        timed.read_steps(steps)
    result = run_timed(["--table", str(steps)])
    assert result.returncode == 1 and message in result.stderr


def test_missing_steps_file_fails(tmp_path):
    with pytest.raises(timed.StepError, match="can't read the steps file"):
        timed.read_steps(tmp_path / "absent.tsv")
