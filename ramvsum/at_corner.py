"""One command bench at a corner as a designer types it: `make states CORNER=ss TEMP=-40`."""
import subprocess
import sys
from pathlib import Path

from ramvsum import corners
from ramvsum.bench import ROOT
from ramvsum.measure import MeasurementError

CONFIG = "signoff/ramvsum.toml"
# `make table` is the states bench, with the phase table it writes copied out of signoff's run folder;
# `make sparams` is a bench of its own configuration, with its Touchstone files copied out and read back
TABLE_FILES = ("table.txt", "frames.txt")
SPARAMS_CONFIG = "benches/whole/sparams.toml"
SPARAMS_FILES = tuple(f"state{state:02d}.s2p" for state in range(16))
# what each name runs: (configuration, bench, files copied out of its run folder)
RUNS = {"table": (CONFIG, "states", TABLE_FILES), "sparams": (SPARAMS_CONFIG, "sparams", SPARAMS_FILES)}


def copy_out(run, bench, names, out):
    """The named files from the bench's one run folder into `out`; a missing or empty file fails."""
    folders = sorted(path.parent for path in Path(run).glob(f"spec/{bench}/*/{names[0]}"))
    if len(folders) != 1:
        raise MeasurementError(f"{len(folders)} {bench} runs wrote {names[0]} under {run}, not one")
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        source = folders[0] / name
        if not source.is_file() or not source.read_text().strip():
            raise MeasurementError(f"the {bench} run wrote no {name}")
        (out / name).write_text(source.read_text())
    return [out / name for name in names]


def show(bench, written, label):
    """Print what was copied out: the table as text, the Touchstone files as the band's figures."""
    if bench == "sparams":
        from ramvsum import touchstone

        touchstone.report([touchstone.read(path) for path in written], label)
        print(f"Touchstone files in {written[0].parent.relative_to(ROOT)}")
        return
    for path in written:
        print(f"== {path.relative_to(ROOT)}")
        print(path.read_text(), end="")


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
    config, simulated, names = RUNS.get(bench, (CONFIG, bench, ()))
    out = ROOT / "build" / bench / f"{corner}{suffix}"
    run = out / "run" if names else out
    command = ["signoff", "sim", config, simulated, "--corner", corner, "--samples", "0", "--out", str(run)]
    for key, value in at.items():
        command += ["--at", f"{key}={value:g}"]
    print(f"{bench}: {name} runs as locked corner {corner}" + "".join(f", {key} {value:g}" for key, value in at.items()))
    print(" ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for log in sorted((run / "spec" / simulated).glob("*/command.log")):
        print(log.read_text(), end="")
    print(done.stdout, end="")
    print(done.stderr, end="", file=sys.stderr)
    if names and done.returncode == 0:
        try:
            show(bench, copy_out(run, simulated, names, out), corner + suffix)
        except MeasurementError as error:
            print(f"{bench}: {error}", file=sys.stderr)
            return 1
    return done.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
