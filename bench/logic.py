"""Control logic: Icarus reset test and the cocotb bench around the model."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from runner import RTL, ResultError, case_results, reset_unknowns  # noqa: E402

RESET_TB = ROOT / "tests" / "logic" / "reset_tb.sv"
RESET_CHECKS = 405
BUILD_S = 60
RESET_S = 60
COCOTB_S = 240


class BenchError(Exception):
    pass


def run(command, log, timeout_s, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise BenchError("%s timed out after %d s" % (command[0], timeout_s))
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError("%s exited with %d, see %s" % (" ".join(map(str, command)), done.returncode, log))
    return done.stdout


def reset_test(work):
    image = work / "reset.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(RESET_TB)], work / "reset_build.log", BUILD_S, work)
    text = run(["vvp", "-n", str(image)], work / "reset.log", RESET_S, work)
    return reset_unknowns(text, RESET_CHECKS)


def cocotb_bench(work):
    folder = work / "cocotb"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir()
    run([sys.executable, str(ROOT / "tests" / "logic" / "runner.py"), str(folder)],
        work / "cocotb.log", COCOTB_S, work)
    results = folder / "results.xml"
    if not results.is_file():
        raise BenchError("cocotb wrote no results file")
    return case_results(results.read_text())


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError("missing tool: %s" % tool)
        try:
            import cocotb  # noqa: F401
            import cocotb_tools.runner  # noqa: F401
        except ImportError as error:
            raise BenchError("cocotb is not installed: %s" % error)

        unknowns = reset_test(work)
        results = cocotb_bench(work)
    except (BenchError, ResultError, OSError) as error:
        print("logic bench: %s" % error, file=sys.stderr)
        return 1

    for name, passed in results.items():
        print("case %s: %s" % (name, "pass" if passed else "FAIL"))
    print("failures = %d" % sum(1 for passed in results.values() if not passed))
    print("reset_unknowns = %d" % unknowns)
    return 0


if __name__ == "__main__":
    sys.exit(main())
