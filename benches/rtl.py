#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from apafrac import rtlsim, spice  # noqa: E402

CASES = ROOT / "tests" / "cocotb"
LOR_CASES = ["lor_ref_stuck_low", "lor_ref_stuck_high"]
LISTED_MISSES = ["lock_far_dn_first"]  # expected to fail, each with its reason in the case
BUILD_JOBS = 2


def verilator_run(folder, testcase=None):
    # cocotb's runner is imported here because it looks for libpython when loaded
    from cocotb_tools import runner as cocotb_runner

    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    simulator = cocotb_runner.get_runner("verilator")
    build = folder / "verilator"
    simulator.build(
        sources=rtlsim.PLL_LOGIC,
        includes=[rtlsim.TRIM_TABLE.parent],
        hdl_toplevel="pll_logic",
        build_dir=build,
        build_args=["-Wall", "-Wno-fatal"],
        always=True,
        log_file=folder / "build.log",
    )
    results = folder / "results.xml"
    figures = folder / "cases.jsonl"
    for stale in (results, figures):
        if stale.exists():
            stale.unlink()
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    if str(CASES) not in sys.path:
        sys.path.insert(0, str(CASES))
    simulator.test(
        test_module="pll_logic_cases",
        hdl_toplevel="pll_logic",
        build_dir=build,
        test_dir=folder,
        results_xml=str(results),
        testcase=testcase,
        seed=1,
        extra_env={"APAFRAC_RTL_RESULTS": str(figures)},
        log_file=folder / "cases.log",
    )
    return results, figures


def main():
    parser = argparse.ArgumentParser(description="Logic bench: Icarus reset test, then the "
                                     "cocotb cases on Verilator around the loop model.")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = spice.bench_arguments(parser, "rtl", corners=False, kit=False)
    folder = args.run
    started = spice.cpu_seconds()

    try:
        unknowns = rtlsim.reset_unknowns(folder / "icarus")
        results, figures = verilator_run(folder, args.case)
        cases, failures, failed = rtlsim.bench_results(results)
        lor = [case for case in LOR_CASES if not args.case or case in args.case]
        close_us = rtlsim.lor_close_us(figures, lor) if lor else None
        listed = [case for case in LISTED_MISSES if not args.case or case in args.case]
        misses = rtlsim.case_misses(figures, listed)
    except Exception as error:  # a build or simulator that cannot run fails the bench
        print(f"rtl bench failed: {error}", file=sys.stderr)
        return 1

    for name in failed:
        print(f"# missed case: {name}")
    for name, reasons in misses.items():
        state = "still fails" if reasons else "passes now, so its expected failure fails the bench"
        print(f"# listed miss {name} {state}: " + ("; ".join(reasons) or "no failure"))
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    if close_us is not None:
        print(f"lor_close_us = {close_us:.4f}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {spice.cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
