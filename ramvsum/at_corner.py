"""One command bench at a corner as a designer types it: `make states CORNER=ss TEMP=-40`."""
import subprocess
import sys
from pathlib import Path

from ramvsum import corners
from ramvsum.bench import ROOT
from ramvsum.measure import MeasurementError

CONFIG = "signoff/ramvsum.toml"
# `make table` is the states bench, with the phase table it writes copied out of signoff's run folder
TABLE_FILES = ("table.txt", "frames.txt")


def copy_table(run, out):
    """The model's phase table and its frames from the states run folder into `out`; a missing file fails."""
    folders = sorted(path.parent for path in Path(run).glob("spec/states/*/table.txt"))
    if len(folders) != 1:
        raise MeasurementError(f"{len(folders)} states runs wrote a phase table under {run}, not one")
    out.mkdir(parents=True, exist_ok=True)
    for name in TABLE_FILES:
        source = folders[0] / name
        if not source.is_file() or not source.read_text().strip():
            raise MeasurementError(f"the states run wrote no {name}")
        (out / name).write_text(source.read_text())
    return [out / name for name in TABLE_FILES]


def main(argv):
    if len(argv) < 2:
        print("usage: python -m ramvsum.at_corner BENCH CORNER [TEMP] [VDD]", file=sys.stderr)
        return 2
    bench, name = argv[0], argv[1]
    temp = argv[2] if len(argv) > 2 else None
    vdd = argv[3] if len(argv) > 3 else None
    try:
        corner, at = corners.resolve(name, temp, vdd)
    except MeasurementError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 2
    suffix = "".join(f"_{key}{value:g}" for key, value in at.items())
    simulated = "states" if bench == "table" else bench
    out = ROOT / "build" / bench / f"{corner}{suffix}"
    run = out / "run" if bench == "table" else out
    command = ["signoff", "sim", CONFIG, simulated, "--corner", corner, "--samples", "0", "--out", str(run)]
    for key, value in at.items():
        command += ["--at", f"{key}={value:g}"]
    print(f"{bench}: {name} runs as locked corner {corner}" + "".join(f", {key} {value:g}" for key, value in at.items()))
    print(" ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for log in sorted((run / "spec" / simulated).glob("*/command.log")):
        print(log.read_text(), end="")
    print(done.stdout, end="")
    print(done.stderr, end="", file=sys.stderr)
    if bench == "table" and done.returncode == 0:
        try:
            written = copy_table(run, out)
        except MeasurementError as error:
            print(f"table: {error}", file=sys.stderr)
            return 1
        for path in written:
            print(f"== {path.relative_to(ROOT)}")
            print(path.read_text(), end="")
    return done.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
