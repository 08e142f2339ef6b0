import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = ROOT / "rtl" / "rastank_ctrl.sv"
TOP = "rastank_ctrl"
CASES = ("lock_from_reset", "dr3_fired_every_edge", "r3_16_quiet_count", "dr5_divider_delay",
         "dr5_temperature_ramp", "dr7_count_error_at_bracket", "dr8_rail_and_timeout", "dr8_upper_mode",
         "dr10_relock_trim", "band_search_out_of_codes", "count_watch", "forced_controls")


class ResultError(Exception):
    pass


def case_results(xml_text, expected=CASES):
    """{case: passed} from a cocotb results file; every expected case must be there exactly once."""
    try:
        tree = ElementTree.fromstring(xml_text)
    except ElementTree.ParseError as error:
        raise ResultError("results file does not parse: %s" % error)
    results = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if name in results:
            raise ResultError("case %s reported twice" % name)
        bad = case.find("failure") is not None or case.find("error") is not None or case.find("skipped") is not None
        results[name] = not bad
    missing = [name for name in expected if name not in results]
    if missing:
        raise ResultError("cases missing from the results: %s" % ", ".join(missing))
    extra = [name for name in results if name not in expected]
    if extra:
        raise ResultError("cases not in the list: %s" % ", ".join(extra))
    return results


def reset_unknowns(log_text, checks_wanted):
    """The reset testbench's count of unknown output bits, once its checks have all run."""
    checks = re.findall(r"^checks = (\d+)\s*$", log_text, re.M)
    found = re.findall(r"^reset_unknowns = (\d+)\s*$", log_text, re.M)
    if len(checks) != 1 or int(checks[0]) != checks_wanted:
        raise ResultError("reset testbench ran %s checks, wanted %d" % (checks or "no", checks_wanted))
    if len(found) != 1:
        raise ResultError("reset testbench printed %d reset_unknowns lines" % len(found))
    return int(found[0])


def run_cocotb(work, cases=None):
    from cocotb_tools.runner import get_runner
    work = Path(work).resolve()
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=work / "build", timescale=("1ns", "1ps"),
                 always=True)
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[name] = "1"
    os.environ["PYTHONDONTWRITEBYTECODE"] = "1"
    # the runner hands its own sys.path to the simulator's Python
    for folder in (str(HERE), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    return runner.test(test_module="ctrl_cases", hdl_toplevel=TOP, build_dir=work / "build",
                       test_dir=work, results_xml=str(work / "results.xml"), seed=1,
                       testcase=list(cases) if cases else None)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work")
    parser.add_argument("--case", action="append")
    args = parser.parse_args()
    Path(args.work).mkdir(parents=True, exist_ok=True)
    print(run_cocotb(args.work, args.case))


if __name__ == "__main__":
    sys.exit(main())
