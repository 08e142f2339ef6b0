import math
import os
import re
import subprocess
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


# The varactor model's charge equation overflows cosh on a rejected Newton step.
# ngspice prints this, cuts the step and goes on; the bench still checks that the
# transient reached its stop time.
NEWTON_RANGE = re.compile(r"^\s*error:\s*\S+ out of range for (cosh|exp)\s*$", re.IGNORECASE)


def _failure(text):
    for line in text.splitlines():
        if FIGURE.match(line) or MEASURE_FAILURE.match(line) or NEWTON_RANGE.match(line):
            continue
        if FAILURE.search(line):
            return line.strip()
    return None


def run_ngspice(deck, cwd, timeout_s):
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise SpiceError(f"no deck at {deck}")
    if not Path(cwd).is_dir():
        raise SpiceError(f"no run folder at {cwd}")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", str(deck)],
            cwd=cwd,
            env=environment,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            errors="replace",
            timeout=timeout_s,
        )
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck.name}: no result after {timeout_s} s") from None
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None

    failure = _failure(result.stdout + "\n" + result.stderr)
    if result.returncode != 0:
        reason = failure or "no error line"
        raise SpiceError(f"{deck.name}: ngspice exited with {result.returncode} ({reason})")
    if failure:
        raise SpiceError(f"{deck.name}: {failure}")
    return result.stdout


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
