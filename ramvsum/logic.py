"""Runs the phase table's self-checking bench and its reset test in Icarus and prints their figures.

    python -m ramvsum.logic [--rtl rtl/phase_table.sv] [--work FOLDER]

Each bench is compiled with the module under test and run once. The command exits non-zero, printing no
figure of that bench, if a compile or a run fails or a bench's figure line is missing.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

# Relative to the project's root, where signoff starts the command: a fault's patched copy is tested there.
BENCHES = Path("benches/logic")
RTL = Path("rtl/phase_table.sv")

# Both benches finish in seconds; the limit only stops a hung vvp.
TIMEOUT_S = 300


class LogicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    source: str
    figure: str
    # lines the bench prints about its own stimulus, with the least value that shows it ran
    activity: tuple = ()


BENCH_LIST = (
    Bench("phase_table_tb.sv", "failures",
          (("checks", 10000), ("miso_ones", 100), ("word_changes", 100), ("commits", 100))),
    Bench("reset_tb.sv", "reset_unknown_bits", (("reset_checked_bits", 100),)),
)


def tools():
    # the iverilog on PATH is the current one; its own vvp must run what it compiles
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise LogicError("iverilog is not on PATH")
    runtime = Path(compiler).with_name("vvp")
    if not runtime.is_file():
        raise LogicError(f"no vvp beside {compiler}")
    return compiler, str(runtime)


def read_values(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*) = (-?\d+)\s*", line)
        if match:
            values[match.group(1)] = int(match.group(2))
    return values


def run_bench(bench, rtl, work, benches):
    compiler, runtime = tools()
    name = Path(bench.source).stem
    compiled = work / f"{name}.vvp"
    log = work / f"{name}.log"
    command = [compiler, "-g2012", "-o", str(compiled), str(benches / bench.source), str(rtl)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise LogicError(f"{name}: iverilog failed\n{result.stdout}{result.stderr}")
    result = subprocess.run([runtime, "-n", str(compiled)], capture_output=True, text=True, timeout=TIMEOUT_S,
                            cwd=work)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{name}: vvp exited with {result.returncode}, see {log}")
    values = read_values(result.stdout)
    if bench.figure not in values:
        raise LogicError(f"{name}: no '{bench.figure} = N' line, see {log}")
    for key, least in bench.activity:
        if values.get(key, 0) < least:
            raise LogicError(f"{name}: {key} = {values.get(key)} (at least {least} expected): the stimulus did not run")
    return values, result.stdout


def run(rtl=RTL, work=None, benches=BENCHES, bench_list=None, folder="build/logic"):
    """The figures of every bench on one module, as a dict; raises LogicError on any failed step."""
    bench_list = BENCH_LIST if bench_list is None else bench_list
    work = Path(work) if work is not None else Path(os.environ.get("SIGNOFF_DIR", folder))
    work.mkdir(parents=True, exist_ok=True)
    rtl = Path(rtl).resolve()
    benches = Path(benches).resolve()
    if not rtl.is_file():
        raise LogicError(f"no module {rtl}")
    figures = {}
    for bench in bench_list:
        values, _ = run_bench(bench, rtl, work, benches)
        figures.update(values)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ramvsum.logic")
    parser.add_argument("--rtl", default=str(RTL), help="the phase_table module under test")
    parser.add_argument("--work", default=None, help="folder for the compiled benches and their logs")
    args = parser.parse_args(argv)
    try:
        figures = run(args.rtl, args.work)
    except (LogicError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"phase_table_tb: {figures['checks']} comparisons against the model")
    print(f"reset_tb: {figures['reset_checked_bits']} output bits checked after reset")
    print(f"failures = {figures['failures']}")
    print(f"reset_unknown_bits = {figures['reset_unknown_bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
