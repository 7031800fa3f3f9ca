"""The `flow` bench: the phase table through the stock OpenROAD flow on sky130hd, timed and checked after routing."""
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from ramvsum.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "phase_table.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
DESIGN = "phase_table"
PLATFORM = "sky130hd"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish", "drc")
STAGE_OUTPUTS = {
    "synth": "results/1_synth.odb",
    "floorplan": "results/2_floorplan.odb",
    "place": "results/3_place.odb",
    "cts": "results/4_cts.odb",
    "route": "results/5_route.odb",
    "finish": "results/6_final.odb",
    "drc": "reports/6_drc.lyrdb",
}
THREADS = 4
PERIOD_NS = 20.0
# the table alone holds 160 register bits; a block that synthesis emptied has far fewer
MIN_REGISTERS = 160

LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
RULES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/openlane"
CORNERS = {
    "slow": (LIBERTY / "sky130_fd_sc_hd__ss_100C_1v60.lib", RULES / "rules.openrcx.sky130A.max.calibre"),
    "fast": (LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib", RULES / "rules.openrcx.sky130A.min.calibre"),
}
STA_KEYS = ("registers", "clocked_registers", "unannotated_drivers", "setup_slack_ns", "hold_slack_ns", "antenna_nets")


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text(errors="replace")


def parse_sta(text, corner):
    """Figures of one corner's OpenSTA log, checked against a block that is not there or not timed."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith("sta "):
            continue
        fields = line.split()
        if len(fields) >= 2 and fields[1] == "error":
            raise MeasurementError(f"STA at {corner}: {line}")
        if fields[:3] == ["sta", "unannotated", "driver"]:
            continue
        if len(fields) != 4 or fields[1] != corner or fields[2] not in STA_KEYS:
            raise MeasurementError(f"STA at {corner}: unparsed line {line!r}")
        if fields[2] in figures:
            raise MeasurementError(f"STA at {corner}: {fields[2]} printed twice")
        try:
            value = float(fields[3])
        except ValueError:
            raise MeasurementError(f"STA at {corner}: {line!r} has no number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"STA at {corner}: {fields[2]} is not finite")
        figures[fields[2]] = value
    missing = [key for key in STA_KEYS if key not in figures]
    if missing:
        raise MeasurementError(f"STA at {corner}: no {', '.join(missing)}")
    if figures["registers"] < MIN_REGISTERS:
        raise MeasurementError(f"STA at {corner}: {figures['registers']:.0f} registers, fewer than {MIN_REGISTERS}")
    if figures["clocked_registers"] != figures["registers"]:
        raise MeasurementError(f"STA at {corner}: only {figures['clocked_registers']:.0f} of "
                               f"{figures['registers']:.0f} registers are clocked by sclk")
    if figures["unannotated_drivers"] > 0:
        raise MeasurementError(f"STA at {corner}: {figures['unannotated_drivers']:.0f} drivers have no parasitics")
    # an unconstrained or empty design reports an infinite slack, which OpenSTA prints as a huge number
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[key]) >= PERIOD_NS:
            raise MeasurementError(f"STA at {corner}: {key} = {figures[key]} is no path's slack")
    antenna = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    if not antenna or int(antenna[-1]) != figures["antenna_nets"]:
        raise MeasurementError(f"STA at {corner}: the antenna check's own count is missing or differs")
    return figures


def parse_route_drc(text, route_log):
    """Violations in the detailed router's report, which must agree with the router's last count in its log."""
    count = 0
    boxes = 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif stripped.startswith("bbox = "):
            boxes += 1
        elif not stripped.startswith("srcs:"):
            raise MeasurementError(f"router report: unparsed line {line!r}")
    if boxes != count:
        raise MeasurementError(f"router report: {count} violations but {boxes} boxes")
    logged = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not logged:
        raise MeasurementError("route log: no final violation count")
    if int(logged[-1]) != count:
        raise MeasurementError(f"router report holds {count} violations, its log {logged[-1]}")
    return count


def parse_lyrdb(text):
    """Items of KLayout's DRC report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasurementError(f"DRC database does not parse: {error}") from None
    if root.tag != "report-database":
        raise MeasurementError(f"DRC database has root {root.tag!r}")
    if root.find("categories") is None or not len(root.find("categories")):
        raise MeasurementError("DRC database lists no rules, so the deck did not run")
    items = root.find("items")
    if items is None:
        raise MeasurementError("DRC database has no items element")
    return sum(1 for item in items if item.tag == "item")


def worse(corners):
    """The least setup and hold slack over the corners, with the corner each came from."""
    if not corners:
        raise MeasurementError("no corner was timed")
    result = {}
    for key in ("setup_slack_ns", "hold_slack_ns"):
        corner = min(corners, key=lambda name: corners[name][key])
        result[key] = (corners[corner][key], corner)
    return result


def run_stages(work, log):
    make = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"FLOW_HOME={os.environ['FLOW_HOME']}",
            f"WORK_HOME={work}", f"DESIGN_CONFIG={CONFIG}"]
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(THREADS), TERM=os.environ.get("TERM") or "xterm")
    start = time.monotonic()
    for stage in STAGES:
        stage_log = log / f"{stage}.log"
        with open(stage_log, "w") as output:
            done = subprocess.run(make + [stage], cwd=ROOT, env=environment, stdout=output, stderr=subprocess.STDOUT)
        made = work / STAGE_OUTPUTS[stage].replace("/", f"/{PLATFORM}/{DESIGN}/base/", 1)
        if done.returncode != 0 or not made.is_file():
            tail = stage_log.read_text(errors="replace").splitlines()[-20:]
            raise MeasurementError(f"stage {stage} failed (exit {done.returncode}); {stage_log}:\n" + "\n".join(tail))
        print(f"stage {stage} done at {time.monotonic() - start:.0f} s")


def time_corner(work, corner, folder):
    liberty, rules = CORNERS[corner]
    results = work / "results" / PLATFORM / DESIGN / "base"
    environment = dict(os.environ, FLOW_CORNER=corner, FLOW_ODB=str(results / "6_final.odb"),
                       FLOW_LIBERTY=str(liberty), FLOW_RULES=str(rules), FLOW_SDC=str(SDC), TMPDIR="/tmp")
    log = folder / f"sta_{corner}.log"
    with open(log, "w") as output:
        done = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(STA_SCRIPT)], cwd=folder,
                              env=environment, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasurementError(f"STA at {corner} exited {done.returncode}; see {log}")
    return parse_sta(text, corner)


def main():
    if not os.environ.get("FLOW_HOME"):
        print("flow: FLOW_HOME is unset", file=sys.stderr)
        return 1
    # each run gets a fresh folder of its own, so that a fault's run never meets another's results
    label = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "manual")).resolve()
    parts = label.relative_to(ROOT / "build").parts if label.is_relative_to(ROOT / "build") else label.parts[-4:]
    work = ROOT / "build" / "flow" / "_".join(parts)
    shutil.rmtree(work, ignore_errors=True)
    logs = work / "bench"
    logs.mkdir(parents=True)
    try:
        run_stages(work, logs)
        corners = {corner: time_corner(work, corner, logs) for corner in CORNERS}
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        route = parse_route_drc(read_report(reports / "5_route_drc.rpt"),
                                read_report(work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"))
        drc = parse_lyrdb(read_report(reports / "6_drc.lyrdb"))
        slack = worse(corners)
    except MeasurementError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    antenna = max(int(figures["antenna_nets"]) for figures in corners.values())
    for corner, figures in corners.items():
        print(f"{corner}: setup {figures['setup_slack_ns']:.3f} ns, hold {figures['hold_slack_ns']:.3f} ns, "
              f"{figures['registers']:.0f} registers")
    print(f"router {route}, antenna {antenna}, KLayout DRC {drc}; work folder {work}")
    print(f"worst setup at {slack['setup_slack_ns'][1]}, worst hold at {slack['hold_slack_ns'][1]}")
    print(f"setup_slack_ns = {slack['setup_slack_ns'][0]:.4f}")
    print(f"hold_slack_ns = {slack['hold_slack_ns'][0]:.4f}")
    print(f"violations = {route + antenna + drc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
