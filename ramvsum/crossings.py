"""`make crossings`: block benches and states once at each crossing, written to doc/crossings.md."""
import re
import subprocess
import sys
import tomllib

from ramvsum.bench import ROOT

# block benches on the schematic leaves, whole-circuit benches on the extracted core
RUNS = (("crossings/blocks.toml", ("frontend", "output", "dac5", "bias")),
        ("crossings/ramvsum.toml", ("states", "stability")))
BENCHES = tuple(bench for _, benches in RUNS for bench in benches)
CORNERS = "crossings/corners.toml"
DOC = ROOT / "doc" / "crossings.md"
SUMMARY = re.compile(r"^(\w+) ([^\s:]+)(?: [^:]*)?: (.*)$")


def crossing_corners(path=ROOT / CORNERS):
    with open(path, "rb") as stream:
        return tomllib.load(stream)["corner"]


def parse(output, benches=BENCHES):
    """{bench: (figures or None, failure text)} and the row lines, from what signoff sim printed."""
    results = {}
    rows = []
    for line in output.splitlines():
        if line.startswith("row "):
            rows.append(line)
            continue
        match = SUMMARY.match(line)
        if not match or match.group(1) not in benches:
            continue
        bench, text = match.group(1), match.group(3)
        pairs = [item.split("=", 1) for item in text.split(", ")]
        if all(len(pair) == 2 and re.fullmatch(r"\w+", pair[0]) for pair in pairs):
            results[bench] = (dict(pairs), "")
        else:
            results[bench] = (None, text)
    return results, rows


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def run(corner):
    output = ""
    for config, benches in RUNS:
        out = ROOT / "build" / "crossings" / corner / config.split("/")[-1].removesuffix(".toml")
        command = ["signoff", "sim", config, *benches, "--corner", corner, "--samples", "0", "--out", str(out)]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output += done.stdout + done.stderr
    return output


def write(sections, revision):
    names = list(sections)
    lines = [
        "# Crossings",
        "",
        "Written by `make crossings` (`ramvsum/crossings.py`), which runs each block bench, `states` and `stability`",
        "once with `signoff sim` at the crossings that the specification's ranges allow beyond the locked corners, on",
        f"commit {revision}: the block benches on the schematic leaves, the whole-circuit benches on the extracted",
        "core. Figures are as the benches printed them; the row lines are signoff's.",
        "",
        "| crossing | devices, supply, temperature, passives |",
        "|---|---|",
    ] + [f"| {name} | {sections[name][0]} |" for name in names] + [""]
    for bench in BENCHES:
        lines += [f"## {bench}", "", "| figure | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
        results = [sections[name][1].get(bench, (None, "no result printed")) for name in names]
        failures = [f"{name}: FAILED, {failure}" for name, (figures, failure) in zip(names, results) if figures is None]
        figure_names = list(dict.fromkeys(key for figures, _ in results if figures for key in figures))
        for figure in figure_names:
            cells = [figures.get(figure, "") if figures else "failed" for figures, _ in results]
            lines.append(f"| {figure} | " + " | ".join(cells) + " |")
        lines += [""] + [f"- {failure}" for failure in failures] + ([""] if failures else [])
    lines += ["## Rows", ""]
    for name in names:
        lines += [f"- {row}" for row in sections[name][2]]
    DOC.write_text("\n".join(lines) + "\n")


def main():
    revision = commit()
    sections = {}
    failed = False
    for corner in crossing_corners():
        output = run(corner["name"])
        results, rows = parse(output)
        failed |= any(figures is None for figures, _ in results.values()) or len(results) < len(BENCHES)
        settings = (f"{corner['process']} devices, {corner['vdd']} V, {corner['temp']} C, "
                    f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}")
        sections[corner["name"]] = (settings, results, rows)
        print(output, end="")
    write(sections, revision)
    print(f"written {DOC.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
