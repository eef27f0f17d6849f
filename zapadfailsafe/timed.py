"""Step timer of the build and CI"""

import ctypes
import os
import resource
import subprocess
import sys
import time

USAGE = """\
usage: python3 zapadfailsafe/timed.py NAME COMMAND [ARGUMENT ...]
       python3 zapadfailsafe/timed.py --outer NAME COMMAND [ARGUMENT ...]
       python3 zapadfailsafe/timed.py --table STEPS

Runs COMMAND and prints its wall time and core-minutes. The core-minutes are the user and system
time of the command and of every process below it. The step ends when the last of them has ended,
because the timer adopts each process that outlives its parent. With ZAPAD_STEPS naming a file,
the step appends its figures to it, and the steps that the command runs record nothing, so that no
time counts twice. --outer prints the figures of a step whose own steps record theirs, and records
none. --table prints a steps file as a table with the sums.
"""

PR_SET_CHILD_SUBREAPER = 36

FIELDS = ("name", "start", "wall_s", "cpu_s", "status")


class StepError(Exception):
    pass


def run(name, command, steps=None):
    """Run the command, print its figures, record them, and return its exit status."""
    adopt_orphans()
    environment = dict(os.environ)
    if steps:
        del environment["ZAPAD_STEPS"]
    start_wall, start_mono = time.time(), time.monotonic()
    before = cpu_of_children()
    print(f"=== {name}: started", flush=True)
    left = 0
    try:
        process = subprocess.Popen(command, env=environment)
    except OSError as error:
        print(f"error: {name}: can't run {command[0]}: {error.strerror}", file=sys.stderr, flush=True)
        status = 127
    else:
        status, left = wait_for_all(process)
    cpu_s = cpu_of_children() - before
    wall_s = time.monotonic() - start_mono
    outlived = f", {left} processes outlived their parents" if left else ""
    print(f"=== {name}: {wall_s:.0f} s wall, {cpu_s / 60:.2f} core-minutes, exit {status}{outlived}", flush=True)
    if steps:
        with open(steps, "a") as record:
            record.write("\t".join([name.replace("\t", " "), f"{start_wall:.1f}", f"{wall_s:.1f}",
                                    f"{cpu_s:.1f}", str(status)]) + "\n")
    return status


def adopt_orphans():
    """Become the parent of every process below this one whose own parent ends before it, so that
    its CPU time is counted when it is reaped. A process group killed on a time-out leaves such
    orphans."""
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_CHILD_SUBREAPER, 1, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_CHILD_SUBREAPER) failed")


def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def wait_for_all(process):
    """Reap the command and every orphan that it leaves; return its exit status and the count of
    orphans."""
    status, orphans = None, 0
    while True:
        try:
            pid, wait_status = os.wait()
        except ChildProcessError:
            break
        if pid == process.pid:
            process.returncode = os.waitstatus_to_exitcode(wait_status)
            status = process.returncode if process.returncode >= 0 else 128 - process.returncode
        else:
            orphans += 1
    return status, orphans


def read_steps(path):
    """[(name, start, wall_s, cpu_s, status)] of a steps file; a line that doesn't read fails."""
    try:
        text = open(path).read()
    except OSError as error:
        raise StepError(f"can't read the steps file {path}: {error.strerror}") from None
    steps = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("\t")
        try:
            if len(words) != len(FIELDS) or not words[0]:
                raise ValueError
            name, start, wall_s, cpu_s, status = words[0], float(words[1]), float(words[2]), float(words[3]), int(words[4])
            if min(wall_s, cpu_s) < 0:
                raise ValueError
        except ValueError:
            raise StepError(f"{path}:{number}: can't read the step line: {line!r}") from None
        steps.append((name, start, wall_s, cpu_s, status))
    if not steps:
        raise StepError(f"{path}: no step was recorded")
    return steps


def table(steps):
    """The steps in the order they started, with each one's start from the first, and the sums."""
    first = min(start for _, start, _, _, _ in steps)
    width = max(len("all steps"), *(len(name) for name, *_ in steps))
    lines = [f"{'step':<{width}}  {'start s':>7}  {'wall s':>6}  {'core-min':>8}  exit"]
    for name, start, wall_s, cpu_s, status in sorted(steps, key=lambda step: step[1]):
        lines.append(f"{name:<{width}}  {start - first:>7.0f}  {wall_s:>6.0f}  {cpu_s / 60:>8.2f}  {status}")
    end = max(start + wall_s for _, start, wall_s, _, _ in steps)
    lines.append(f"{'all steps':<{width}}  {0:>7.0f}  {end - first:>6.0f}  "
                 f"{sum(cpu_s for *_, cpu_s, _ in steps) / 60:>8.2f}")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "--table":
        try:
            print(table(read_steps(arguments[1])))
        except StepError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    steps = os.environ.get("ZAPAD_STEPS")
    if arguments and arguments[0] == "--outer":
        arguments, steps = arguments[1:], None
    if len(arguments) < 2 or arguments[0].startswith("-"):
        print(USAGE, file=sys.stderr, end="")
        return 2
    return run(arguments[0], arguments[1:], steps)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
