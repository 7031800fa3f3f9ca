"""`make datasheet`: runs the sign-off benches once more and writes doc/datasheet.md and its plots from them.

The runs go to build/datasheet/. doc/datasheet.md, doc/datasheet_states.png and doc/datasheet_sparams.png are
generated files: edit this module, not them.
"""
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from ramvsum import touchstone
from ramvsum.bench import L_COIL, Q_COIL, R_REFERENCE, ROOT
from ramvsum.crossings import commit
from ramvsum.measure import MeasurementError

OUT = ROOT / "build" / "datasheet"
DOC = ROOT / "doc" / "datasheet.md"
STATES_PNG = ROOT / "doc" / "datasheet_states.png"
SPARAMS_PNG = ROOT / "doc" / "datasheet_sparams.png"
CONFIG = ROOT / "signoff" / "ramvsum.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ss_hot_lowrc")
WHOLE_BENCHES = ("states", "power", "p1db", "tran", "stability")
COIL_VALUES = ("4.95n", "5.5n", "6.05n")
SPARAMS_CORNER = "tt"

# each run: its folder under build/datasheet, and the command
DRAWN = ("core", "buffer", "dac5", "bias")
RUNS = {
    **{cell: ["signoff", "run", f"signoff/{cell}.toml"] for cell in DRAWN},
    "extracted": ["signoff", "sim", "signoff/ramvsum.toml", *WHOLE_BENCHES, "logic", "flow",
                  "--out", str(OUT / "extracted")],
    "schematic": ["signoff", "sim", "signoff/ramvsum.toml", *WHOLE_BENCHES, "--schematic", "--samples", "0",
                  "--out", str(OUT / "schematic")],
    "coil": ["signoff", "sim", "signoff/core.toml", "core", "--at", "lcoil=" + ",".join(COIL_VALUES),
             "--out", str(OUT / "coil")],
    "sparams": [str(ROOT / ".venv/bin/python"), "-m", "ramvsum.at_corner", "sparams", SPARAMS_CORNER],
}

STATE_LINE = re.compile(r"^\s+(\d+)\s+(\d+)\s+(\d+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)$")


def run_all(out=print):
    OUT.mkdir(parents=True, exist_ok=True)
    # the runs name the commit they ran on, which the write step reports
    (OUT / "commit.txt").write_text(commit() + "\n")
    for name, command in RUNS.items():
        out(f"datasheet: {' '.join(command)}")
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (OUT / f"{name}.log").write_text(done.stdout + done.stderr)
        # a missed row is a datasheet entry; a run that leaves no figures fails below
        out(f"datasheet: {name} exited with {done.returncode}")


def spec_rows(path=CONFIG):
    """The configuration's [[spec]] rows, its included files first."""
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    includes = config.get("include", [])
    rows = []
    for include in [includes] if isinstance(includes, str) else includes:
        rows += spec_rows(ROOT / include)
    return rows + config.get("spec", [])


def read_values(path):
    """{row: [(where, value, unit)]} from signoff's values.csv; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no figures at {path}")
    values = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                values.setdefault(record["row"], []).append((record["where"], float(record["value"]), record["unit"]))
            except (KeyError, TypeError, ValueError) as error:
                raise MeasurementError(f"{path}: unreadable line {record}") from error
    return values


def worst(row, entries, corner):
    """The worst figure of a row at one corner, its mismatch samples and --at points included, or None."""
    found = [value for where, value, _ in entries if where == corner or where.startswith(corner + " ")]
    if not found:
        return None
    return max(found) if "max" in row else min(found)


def met(row, value):
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


# S-parameters and noise figure to 0.1 dB, other gains and errors to 0.01 dB or degree
TENTHS = ("s11", "s22", "nf")
DECIMALS = {"dB": 2, "deg": 2, "dBm": 1, "mW": 1, "ohm": 2, "ns": 2, "V": 3}


def rounded(row, value):
    """A figure as the field writes it: the row's unit sets the decimals, and counts are whole."""
    name = row["name"]
    if any(name == key or name.startswith(key + "_") for key in TENTHS):
        decimals = 1
    else:
        decimals = DECIMALS.get(row.get("unit", ""), 0)
    return f"{value:.{decimals}f}"


def cell(row, extracted, schematic):
    def show(value):
        if value is None:
            return "-"
        return rounded(row, value) + ("" if met(row, value) else " (missed)")
    return f"{show(extracted)} / {show(schematic)}"


def rows_table(rows, extracted, schematic, stretch):
    lines = ["| row | limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for row in rows:
        if bool(row.get("stretch")) != stretch:
            continue
        cells = []
        for corner in CORNERS:
            a = worst(row, extracted.get(row["name"], []), corner)
            b = worst(row, schematic.get(row["name"], []), corner)
            cells.append(cell(row, a, b))
        lines.append(f"| {row.get('about', row['name'])} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return lines


def states_of(log):
    """(state, wi, wq, gain dB, relative phase deg) of the 16 confirmed states in one states command log."""
    rows = []
    lines = Path(log).read_text().splitlines()
    start = next((k for k, line in enumerate(lines) if line.startswith(" state   wi  wq   gain dB")), None)
    if start is None:
        raise MeasurementError(f"{log} holds no table of states")
    for line in lines[start + 1:start + 17]:
        match = STATE_LINE.match(line)
        if not match:
            raise MeasurementError(f"{log}: unreadable state line '{line}'")
        state, wi, wq, gain, phase = match.groups()[:5]
        rows.append((int(state), int(wi), int(wq), float(gain), float(phase)))
    if [row[0] for row in rows] != list(range(16)):
        raise MeasurementError(f"{log} does not hold states 0 to 15")
    return rows


def plot_states(tables, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (phase_axis, gain_axis) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    for corner, rows in tables.items():
        states = [row[0] for row in rows]
        phase_axis.plot(states, [row[4] - 6 * row[0] for row in rows], marker="o", markersize=3, label=corner)
        gain_axis.plot(states, [row[3] for row in rows], marker="o", markersize=3, label=corner)
    phase_axis.set(xlabel="state", ylabel="phase error (deg)", title="phase minus 6 k degrees")
    gain_axis.set(xlabel="state", ylabel="S21 (dB)", title="gain at 2.3 GHz")
    for axis in (phase_axis, gain_axis):
        axis.grid(True, alpha=0.3)
    gain_axis.legend(fontsize=7)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_sparams(networks, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (s21_axis, s11_axis) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    for state, network in enumerate(networks):
        f = network.f / 1e9
        s21_axis.plot(f, touchstone.db(network.s[:, 1, 0]), linewidth=0.8)
        s11_axis.plot(f, touchstone.db(network.s[:, 0, 0]), linewidth=0.8)
    for axis in (s21_axis, s11_axis):
        axis.axvspan(touchstone.BAND[0] / 1e9, touchstone.BAND[1] / 1e9, color="grey", alpha=0.15)
        axis.grid(True, alpha=0.3)
        axis.set_xlabel("frequency (GHz)")
    s21_axis.set(ylabel="S21 (dB)", title="S21, 16 states")
    s11_axis.set(ylabel="S11 (dB)", title="S11, 16 states")
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def pending_items(path=ROOT / "signoff" / "pending"):
    items = []
    for line in Path(path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            items.append((key, reason.strip()))
    return items


def write(out=print):
    revision = (OUT / "commit.txt").read_text().strip()
    run_name = f"`make datasheet` on commit {revision}"
    rows = spec_rows()
    extracted = read_values(OUT / "extracted" / "spec" / "values.csv")
    schematic = read_values(OUT / "schematic" / "spec" / "values.csv")
    coil = read_values(OUT / "coil" / "spec" / "values.csv")
    import json

    drawn_lines = []
    for drawn in DRAWN:
        report = json.loads((ROOT / "build" / "signoff" / drawn / "report.json").read_text())
        drawn_lines.append(f"| {drawn} | {report['figures'][f'{drawn}.area_um2']:,.0f} um2 | {report['verdict']} |")

    tables = {corner: states_of(OUT / "extracted" / "spec" / "states" / corner / "command.log") for corner in CORNERS}
    plot_states(tables, STATES_PNG, f"every cell extracted, five corners ({run_name.replace('`', '')})")
    networks = [touchstone.read(ROOT / "build" / "sparams" / SPARAMS_CORNER / f"state{k:02d}.s2p") for k in range(16)]
    plot_sparams(networks, SPARAMS_PNG, f"{SPARAMS_CORNER}, every cell extracted ({run_name.replace('`', '')})")
    _, s11, s22 = touchstone.figures(networks)

    coil_lines = []
    for value in COIL_VALUES:
        found = [v for where, v, _ in coil.get("core_s11", []) if f"lcoil={value}" in where.replace(" ", "")]
        if not found:
            raise MeasurementError(f"no core_s11 figure at lcoil={value}")
        coil_lines.append(f"| {value}H | {max(found):.1f} dB |")

    corners = {}
    with open(ROOT / "signoff" / "ramvsum.limits.toml", "rb") as stream:
        for corner in tomllib.load(stream)["corner"]:
            corners[corner["name"]] = corner
    vdds = [corner["vdd"] for corner in corners.values()]
    temps = [corner["temp"] for corner in corners.values()]

    text = [
        "# ramvsum datasheet",
        "",
        f"Generated by `ramvsum/datasheet.py` ({run_name}); edit the generator, not this file.",
        "",
        "ramvsum is a 2.3 GHz active vector-sum phase shifter for one element of a phased-array receiver, on SKY130",
        "at 1.8 V. A 4-bit phase code selects one of 16 states from 0 to 90 degrees in steps of 6 degrees at nearly",
        "constant gain. An RC-CR network splits the input into I and Q, two current-steering VGAs sum into one load,",
        "and a source follower drives 50 ohm. Two 5-bit DACs set the VGAs' weights from a 16-entry table of word",
        "pairs, written over a serial port and selected by the code.",
        "",
        "## Ports",
        "",
        "| port | direction | function |",
        "|---|---|---|",
        "| rfin | in | RF input, through the off-chip coil from 50 ohm |",
        "| rfout | out | RF output into 50 ohm (source follower with a back-termination) |",
        "| ibias | in | 100 uA reference current for the bias block |",
        "| idac | in | 20 uA reference current for both DACs |",
        "| sclk, cs_n, mosi | in | serial port, mode 0, 16-bit frames MSB first, sclk up to 50 MHz |",
        "| miso | out | read-back of the addressed entry, low while cs_n is high |",
        "| rst_n | in | asynchronous reset, clears the table (both VGAs off) |",
        "| code[3:0] | in | phase state, selects the table entry |",
        "| wi[4:0], wq[4:0] | inside | the selected entry, from the phase table to the I and Q DACs |",
        "",
        "A frame is `[15]` read (1) or write (0), `[14:11]` address, `[10]` 0, `[9:5]` wi, `[4:0]` wq. A write",
        "commits on the 16th rising sclk edge; a read returns the entry on miso in the last ten bits of the frame.",
        "",
        "## Pads",
        "",
        "| pad | carries | on-die decoupling |",
        "|---|---|---|",
        "| vdd | the summing load, both DACs, bias | 51 pF to vss |",
        "| vdd_dump | the current both VGAs steer away from the load | 58 pF to vss |",
        "| vss | CS sources, decoupling, DACs, bias, substrate | |",
        "| vss_in | the RC-CR network's shunt elements and the deep n-well under it | |",
        "| vdd_buf | the output buffer | 10.9 pF to vss_buf |",
        "| vss_buf | the output buffer's return, with the 50 ohm load current | |",
        "",
        "Each pad needs its own bond wire (about 1 nH, 0.1 ohm on the supplies) or down-bond (0.25 nH, 0.03 ohm on",
        "the grounds), as in every whole-circuit bench.",
        "",
        "## Operating conditions",
        "",
        f"Supply {min(vdds):g} to {max(vdds):g} V, temperature {min(temps):g} to {max(temps):g} C, the sky130A",
        "process corners below. The corners are:",
        "",
        "| corner | process | supply | temperature | resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in corners.values():
        passives = corner.get("res", "typical")
        text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {passives} |")
    text += [
        "",
        "A table is searched for one temperature, supply and pair of reference currents, and is not shown to hold the",
        "rows elsewhere. A table searched at 27 C and 1.8 V and kept fails the RMS phase error row at the slow corner",
        "with high passives at -40 C and 1.71 V, so the host must search and write the table again when the temperature",
        "or the supply moves.",
        "",
        "## Input coil",
        "",
        f"The input needs one off-chip series coil of {L_COIL * 1e9:g} nH (Q about {Q_COIL:g} at 2.3 GHz) from the",
        "50 ohm source to rfin. The worst S11 over 2.2 to 2.4 GHz, both steering ends and the five corners, from the",
        "core's own S11 bench:",
        "",
        "| coil | worst S11 |",
        "|---|---|",
        *coil_lines,
        "",
        "## Layout",
        "",
        "Every analog cell is drawn and extracted (capacitance only), and every row below runs on the extracted",
        "cells. The core holds the network, both VGAs, the load and the decoupling. Each cell's own configuration",
        "(`signoff run signoff/CELL.toml`: DRC, LVS, extraction and the cell's own row) ended as shown.",
        "",
        "| cell | area | verdict |",
        "|---|---|---|",
        *drawn_lines,
        "",
        "![core layout](core.png)",
        "",
        "![buffer, dac5 and bias](cells.png)",
        "",
        "## Specification",
        "",
        "Each cell is the worst figure at that corner on the extracted cells, then on the schematic cells (no wire",
        "or plate estimates), with the mismatch samples in the extracted column only. A dash is a row not judged",
        f"there. Runs: {run_name}, `signoff sim signoff/ramvsum.toml` with and without `--schematic`.",
        "",
        *rows_table(rows, extracted, schematic, stretch=False),
        "",
        "Stretch rows, which gate nothing:",
        "",
        *rows_table(rows, extracted, schematic, stretch=True),
        "",
        "## States",
        "",
        "![states](datasheet_states.png)",
        "",
        "Phase error and gain of the 16 confirmed states with every cell extracted, at each corner, the table searched at",
        f"that corner with ibias and idac each beside {R_REFERENCE / 1e6:g} Mohm from the supply, as in every"
        " whole-circuit bench.",
        "",
        "| state | " + " | ".join(f"{corner} wi, wq" for corner in CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    for state in range(16):
        text.append(f"| {state} | " + " | ".join(f"{tables[c][state][1]}, {tables[c][state][2]}" for c in CORNERS) + " |")
    text += [
        "",
        "## S-parameters",
        "",
        "![S-parameters](datasheet_sparams.png)",
        "",
        f"S21 and S11 of the 16 states at {SPARAMS_CORNER} from ngspice's `.sp` analysis of the whole circuit",
        f"(`make sparams CORNER={SPARAMS_CORNER}`), the band shaded. Worst in band: S11 {s11.value_db:.1f} dB",
        f"(state {s11.state}), S22 {s22.value_db:.1f} dB (state {s22.state}). The output is matched by a 24.6 ohm",
        "back-termination after the follower's DC block. Below the band S21 dips near 1.35 GHz in every state, at a",
        "resonance of the package leads with the die's decoupling.",
        "",
        "## Open items",
        "",
        "Every item below stands in `signoff/pending` with its figure and reason:",
        "",
        "| item | figure and reason |",
        "|---|---|",
    ]
    text += [f"| {key} | {reason} |" for key, reason in pending_items()]
    DOC.write_text("\n".join(text) + "\n")
    out(f"datasheet: wrote {DOC.relative_to(ROOT)}, {STATES_PNG.relative_to(ROOT)}, {SPARAMS_PNG.relative_to(ROOT)}")


def main(argv):
    try:
        if "--no-run" not in argv:
            run_all()
        write()
    except (MeasurementError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
