"""One command bench at a corner as a designer types it: `make states CORNER=ss TEMP=-40`."""
import re
import subprocess
import sys
from pathlib import Path

from ramvsum import corners
from ramvsum.bench import ROOT
from ramvsum.measure import MeasurementError

CONFIG = "signoff/ramvsum.toml"
ROW = re.compile(r"^row (\S+), ([^:]+):")


def pending_rows(path=ROOT / "signoff" / "pending"):
    """Rows of the specification that the project lists as not built yet."""
    rows = set()
    for line in Path(path).read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            rows.add(parts[2])
    return rows


def verdict(output, pending):
    """(passed, notes) from signoff's own lines: a failed run or a missed row fails.

    A row that the bench prints no figure for passes only while the project lists it as pending.
    """
    notes = []
    passed = True
    rows = 0
    for line in output.splitlines():
        if "runs failed" in line or "exited with" in line:
            passed = False
        match = ROW.match(line)
        if not match:
            continue
        rows += 1
        name, status = match.groups()
        if status.startswith("met"):
            continue
        if status.startswith("not measured") and name in pending and "exited with" not in line:
            notes.append(f"row {name} has no figure from this bench yet; it stands in signoff/pending")
            continue
        passed = False
    if rows == 0:
        notes.append("signoff judged no row")
        passed = False
    return passed, notes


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
    out = ROOT / "build" / bench / f"{corner}{suffix}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    for key, value in at.items():
        command += ["--at", f"{key}={value:g}"]
    print(f"{bench}: {name} runs as locked corner {corner}" + "".join(f", {key} {value:g}" for key, value in at.items()))
    print(" ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs = sorted((out / "spec" / bench).glob("*/command.log"))
    for log in logs:
        print(log.read_text(), end="")
    print(done.stdout, end="")
    print(done.stderr, end="", file=sys.stderr)
    if done.returncode == 0:
        return 0
    if not logs:
        print(f"{bench}: the bench left no log", file=sys.stderr)
        return 1
    passed, notes = verdict(done.stdout, pending_rows())
    for note in notes:
        print(note)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
