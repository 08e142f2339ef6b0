import math
import os
import re
import subprocess
import tempfile
import time
from pathlib import Path


class SpiceError(Exception):
    pass


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)\s*$")
FAILURE = re.compile(
    r"^\s*(\w+-)?error\b|\bfatal error\b|\bdue to error\b|simulation\(s\) aborted|no such command available",
    re.IGNORECASE,
)

# A failed measure is left to the bench, which prints no figure for it.
MEASURE_FAILURE = re.compile(r"^\s*error:\s*measure\b", re.IGNORECASE)


# The varactor model's charge equation overflows cosh on a rejected Newton step, and the
# product of that overflow with a constant is reported as "A, B out of range for *".
# ngspice prints this, cuts the step and goes on; the bench still checks that the
# transient reached its stop time.
NEWTON_RANGE = re.compile(r"^\s*error:\s*(\S+ out of range for (cosh|exp)|\S+, \S+ out of range for \*)\s*$",
                          re.IGNORECASE)


def _failure(text):
    for line in text.splitlines():
        if FIGURE.match(line) or MEASURE_FAILURE.match(line) or NEWTON_RANGE.match(line):
            continue
        if FAILURE.search(line):
            return line.strip()
    return None


def _wait(process, timeout_s):
    """Exit status and CPU seconds of a child, which is killed after timeout_s."""
    deadline = time.monotonic() + timeout_s
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        remaining = deadline - time.monotonic()
        if remaining <= 0:
            process.kill()
            os.wait4(process.pid, 0)
            process.returncode = -9
            return None, None
        time.sleep(min(0.02, remaining))
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_ngspice(deck, cwd, timeout_s, cpu=None):
    """Run a deck in batch mode and return its standard output.

    The child's own CPU seconds are appended to the list `cpu` where one is given, so that runs
    side by side in threads each know their own time.
    """
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise SpiceError(f"no deck at {deck}")
    if not Path(cwd).is_dir():
        raise SpiceError(f"no run folder at {cwd}")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        try:
            process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=cwd, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=out, stderr=err)
        except FileNotFoundError:
            raise SpiceError("ngspice is not on PATH") from None
        returncode, seconds = _wait(process, timeout_s)
        if returncode is None:
            raise SpiceError(f"{deck.name}: no result after {timeout_s} s")
        out.seek(0)
        err.seek(0)
        stdout = out.read().decode(errors="replace")
        stderr = err.read().decode(errors="replace")
    if cpu is not None:
        cpu.append(seconds)

    failure = _failure(stdout + "\n" + stderr)
    if returncode != 0:
        reason = failure or "no error line"
        raise SpiceError(f"{deck.name}: ngspice exited with {returncode} ({reason})")
    if failure:
        raise SpiceError(f"{deck.name}: {failure}")
    return stdout


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SpiceError(f"figure {name} has no number ({value!r})") from None
        if not math.isfinite(number):
            raise SpiceError(f"figure {name} is {value}")
        values[name] = number
    return values
