"""Runs the four-quadrant phase table's self-checking bench and its reset test in Icarus and prints their figures.

    python -m ramvsum.logic4q [--rtl rtl/phase_table4q.sv] [--work FOLDER]

Compiling, running and reading a bench are those of ramvsum.logic; only the benches and their figures differ.
"""
import argparse
import subprocess
import sys
from pathlib import Path

from ramvsum import logic
from ramvsum.logic import BENCHES, Bench, LogicError

RTL = Path("rtl/phase_table4q.sv")

BENCH_LIST = (
    Bench("phase_table4q_tb.sv", "failures",
          (("checks", 100000), ("miso_ones", 1000), ("word_changes", 1000), ("sign_changes", 500),
           ("commits", 500))),
    Bench("reset4q_tb.sv", "reset_unknown_bits", (("reset_checked_bits", 1000),)),
)


def run(rtl=RTL, work=None, benches=BENCHES):
    """The figures of both benches on one module, as a dict; raises LogicError on any failed step."""
    return logic.run(rtl, work, benches, BENCH_LIST, "build/logic4q")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ramvsum.logic4q")
    parser.add_argument("--rtl", default=str(RTL), help="the phase_table4q module under test")
    parser.add_argument("--work", default=None, help="folder for the compiled benches and their logs")
    args = parser.parse_args(argv)
    try:
        figures = run(args.rtl, args.work)
    except (LogicError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic4q: {error}", file=sys.stderr)
        return 1
    print(f"phase_table4q_tb: {figures['checks']} comparisons against the model")
    print(f"reset4q_tb: {figures['reset_checked_bits']} output bits checked after reset")
    print(f"failures = {figures['failures']}")
    print(f"reset_unknown_bits = {figures['reset_unknown_bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
