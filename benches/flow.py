# Nanrail trim logic through the stock flow

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "nanrail_trim_sar"
PLATFORM = "sky130hd"
CORES = 2
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "sta", "klayout")

# The flow's `make lvs` fails as installed, so the run ends with finish and the KLayout DRC.
TARGETS = ("finish", "drc")

DRT_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations =(.*)$", re.M)
ANTENNA_LINE = re.compile(r"^\[INFO ANT-0002\] Found(.*)net violations\.?\s*$", re.M)
SLACK_LINE = re.compile(r"^worst slack (max|min)(.*)$", re.M)
CELLS_LINE = re.compile(r"^cells(.*)$", re.M)
STA_PROBLEM = re.compile(r"^(Error|Warning)\b.*$", re.M)
COUNT = re.compile(r"\d+")

CELL_COUNT_METRIC = "finish__design__instance__count__stdcell"
AREA_METRIC = "finish__design__instance__area__stdcell"

STA_SCRIPT = """{libraries}
read_verilog {netlist}
link_design {design}
read_spef {spef}
read_sdc {sdc}

# Time the built tree
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay min_max -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "cells [llength [get_cells *]]"
"""


class FlowError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def count(text, what):
    value = text.strip().rstrip(".").strip()
    if not COUNT.fullmatch(value):
        raise FlowError(f"{what}: cannot read a count from {text.strip()!r}")
    return int(value)


def number(text, what):
    try:
        value = float(text.strip())
    except ValueError:
        raise FlowError(f"{what}: cannot read a number from {text.strip()!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text.strip()} is not a finite number")
    return value


def route_violations(log_text):
    """Violations left by detailed routing and by the antenna check after it."""
    routes = list(DRT_LINE.finditer(log_text))
    if not routes:
        raise FlowError("route log: no detailed-route violation count")
    last_route = routes[-1]
    antennas = [line for line in ANTENNA_LINE.finditer(log_text) if line.start() > last_route.start()]
    if not antennas:
        raise FlowError("route log: no antenna check after detailed routing")
    return count(last_route.group(1), "route log"), count(antennas[-1].group(1), "antenna check")


def drc_violations(report_text):
    """Items in a KLayout report database."""
    try:
        database = ElementTree.fromstring(report_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report: not XML ({error})") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError("DRC report: no report-database with items")
    return len(items.findall("item"))


def slacks(sta_text):
    """Worst setup and hold slack of one OpenSTA session."""
    problems = [line.group(0) for line in STA_PROBLEM.finditer(sta_text)]
    if problems:
        raise FlowError("OpenSTA: " + "; ".join(problems))
    found = {}
    for line in SLACK_LINE.finditer(sta_text):
        check = "setup" if line.group(1) == "max" else "hold"
        if check in found:
            raise FlowError(f"OpenSTA: two {check} slacks")
        found[check] = number(line.group(2), f"OpenSTA {check} slack")
    missing = {"setup", "hold"} - set(found)
    if missing:
        raise FlowError(f"OpenSTA: no {' or '.join(sorted(missing))} slack")
    return found


def cell_count(sta_text):
    lines = CELLS_LINE.findall(sta_text)
    if len(lines) != 1:
        raise FlowError("OpenSTA: no single cell count")
    return count(lines[0], "OpenSTA cell count")


def worst_slack(found):
    return min(found["setup"], found["hold"])


def design_area(metrics_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics: not JSON ({error})") from None
    if not isinstance(metrics, dict) or AREA_METRIC not in metrics:
        raise FlowError(f"final metrics: no {AREA_METRIC}")
    value = metrics[AREA_METRIC]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise FlowError(f"final metrics: {AREA_METRIC} is {value!r}")
    return float(value)


def printed_variable(make_text, name):
    """Paths that ORFS's print-NAME target gives."""
    lines = re.findall(rf"^{re.escape(name)}:(.*)$", make_text, re.M)
    if len(lines) != 1 or not lines[0].split():
        raise FlowError(f"flow configuration: no {name}")
    return lines[0].split()


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def run(command, log, where):
    progress(f"flow: {' '.join(str(part) for part in command)}")
    with open(log, "w") as output:
        finished = subprocess.run([str(part) for part in command], cwd=where, stdout=output,
                                  stderr=subprocess.STDOUT)
    if finished.returncode != 0:
        tail = read(log).splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {finished.returncode}, see {log}:\n" + "\n".join(tail))
    return read(log)


def setup(environ):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tools: {', '.join(missing)}")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no stock flow at {flow_home}")
    folder = Path(environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    return flow_home, folder


def one_thread_deck(flow_home, folder):
    # Copy the platform's DRC deck with one thread, as it asks for four.
    deck = flow_home / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc"
    text, changes = re.subn(r"^threads\(\d+\)", "threads(1)", read(deck), flags=re.M)
    if changes != 1:
        raise FlowError(f"{deck}: no single threads() line to set")
    copy = folder / f"{PLATFORM}.lydrc"
    copy.write_text(text)
    return copy


def flow(flow_home, folder):
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
            f"KLAYOUT_DRC_FILE={one_thread_deck(flow_home, folder)}"]

    # Ask the flow for its corner Liberty
    printed = run(make + [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS], folder / "libraries.log", folder)
    liberty = {corner: printed_variable(printed, f"{corner.upper()}_LIB_FILES") for corner in CORNERS}

    # Run synthesis to finish, then DRC
    for target in TARGETS:
        run(make + [target], folder / f"make_{target}.log", folder)

    base = (PLATFORM, DESIGN, "base")
    return liberty, work / "results" / Path(*base), work / "logs" / Path(*base), work / "reports" / Path(*base)


def timing(liberty, results, folder):
    # The flow extracts one nominal SPEF, which both corners read.
    found = {}
    for corner in CORNERS:
        script = folder / f"sta_{corner}.tcl"
        for path in (results / "6_final.v", results / "6_final.spef"):
            read(path)
        libraries = "\n".join(f"read_liberty {path}" for path in liberty[corner])
        script.write_text(STA_SCRIPT.format(libraries=libraries, netlist=results / "6_final.v", design=DESIGN,
                                            spef=results / "6_final.spef", sdc=SDC))
        output = run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", script], folder / f"sta_{corner}.log",
                     folder)
        found[corner] = (slacks(output), cell_count(output))
    return found


def main():
    started = time.monotonic()
    try:
        flow_home, folder = setup(os.environ)
        folder.mkdir(parents=True, exist_ok=True)
        liberty, results, logs, reports = flow(flow_home, folder)

        # Read routing and DRC
        routed, antennas = route_violations(read(logs / "5_2_route.log"))
        drc = drc_violations(read(reports / "6_drc.lyrdb"))
        area = design_area(read(logs / "6_report.json"))

        # Time each corner alone
        found = timing(liberty, results, folder)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

    figures = {
        "route_violations": routed + antennas + drc,
        "slack_slow_ns": worst_slack(found["slow"][0]),
        "slack_fast_ns": worst_slack(found["fast"][0]),
        "detailed_route_violations": routed,
        "antenna_violations": antennas,
        "drc_violations": drc,
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = found[corner][0]["setup"]
        figures[f"hold_slack_{corner}_ns"] = found[corner][0]["hold"]
    figures["cells"] = found["slow"][1]
    figures["area_um2"] = area
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}", flush=True)
    progress(f"flow: done in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
