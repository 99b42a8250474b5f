# ------------------------------------------------------------------------------
# run.py  Build and run the logic's cocotb tests on Icarus
# ------------------------------------------------------------------------------
"""Runs every logic test module against its top level with a fixed seed and
prints one line a module and the totals. Exits non-zero when a test fails,
when a module runs no test, or when a build or run fails: a test that cannot
run is a failure, never a skip."""
import os
import shutil
import sys
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BUILD = ROOT / "build" / "logic"
SEED = 20240611

# (test module, top level, tests expected)
SUITES = [
    ("test_igain_pick", "igain_pick", 2),
    ("test_trim_calc", "trim_calc", 3),
    ("test_band_search", "band_search", 3),
    ("test_os_trim", "os_trim", 1),
    ("test_lock_detect", "lock_detect", 3),
    ("test_apb", "clvf_ctrl", 3),
    ("test_reset", "clvf_ctrl", 1),
    ("test_top", "clvf_ctrl", 8),
]


def main(argv):
    only = set(argv[1:])
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        print("logic tests: iverilog or vvp not on PATH")
        return 1
    if not RTL:
        print("logic tests: no rtl/*.sv")
        return 1
    runner = get_runner("icarus")
    total = failed = 0
    broken = []
    for module, top, expected in SUITES:
        if only and module not in only:
            continue
        build_dir = BUILD / top
        try:
            runner.build(sources=RTL, hdl_toplevel=top, build_dir=build_dir, always=True,
                         timescale=("1ps", "1ps"), build_args=["-g2012"])
            xml = runner.test(test_module=module, hdl_toplevel=top, build_dir=build_dir,
                              test_dir=HERE, seed=SEED, timescale=("1ps", "1ps"),
                              results_xml=str(BUILD / f"{module}.xml"),
                              extra_env={"PYTHONPATH": os.pathsep.join(
                                  [str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")])})
            tests, fails = get_results(Path(xml))
        except Exception as exc:  # a build or run that fails is a failure
            print(f"{module}: could not run: {exc}")
            broken.append(module)
            continue
        if tests != expected:
            print(f"{module}: {tests} tests ran, {expected} expected")
            broken.append(module)
        total += tests
        failed += fails
        print(f"{module}: {tests - fails} passed, {fails} failed")
    print(f"logic tests = {total}")
    print(f"logic failures = {failed + len(broken)}")
    return 1 if (failed or broken or total == 0) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
