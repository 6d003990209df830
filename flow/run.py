#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
PLATFORM = "sky130hd"
DESIGN = "inucap_logic"


def read_figures(report_log, route_metrics, drc_count):
    text = report_log.read_text()
    unchecked = re.findall(r"(?m)^Warning: There (?:is|are) .*$", text)
    if unchecked:
        raise ValueError(f"{report_log}: check_setup found {'; '.join(unchecked)}")
    figures = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"(?m)^{kind}_slack_ns (slow|fast) (\S+)$", text)
        corners = {corner for corner, _ in found}
        if corners != {"slow", "fast"} or len(found) != 2:
            raise ValueError(f"{report_log}: no {kind} slack for both corners")
        worst = min(float(value) for _, value in found)
        # OpenSTA gives a huge slack when no path is timed
        if abs(worst) > 1000:
            raise ValueError(f"{report_log}: {kind} slack of {worst} ns, so no path was timed")
        figures[f"{kind}_slack_ns"] = worst
    for name in ("cells", "area_um2"):
        found = re.findall(rf"(?m)^{name} (\S+)$", text)
        if len(found) != 1:
            raise ValueError(f"{report_log}: no single {name} line")
        figures[name] = float(found[0])

    metrics = json.loads(route_metrics.read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise ValueError(f"{route_metrics}: no count of routing violations")
    routing = int(metrics["detailedroute__route__drc_errors"])
    count = drc_count.read_text().split()
    if len(count) != 1 or not count[0].isdigit():
        raise ValueError(f"{drc_count}: not a count of DRC violations")
    figures["routing_violations"] = routing
    figures["drc_violations"] = int(count[0])
    figures["violations"] = routing + int(count[0])
    return figures


def run(command, log, **options):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, **options)
    if done.returncode:
        raise RuntimeError(f"{' '.join(map(str, command))} exited {done.returncode}, see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise RuntimeError("FLOW_HOME is not set")
    runs = ROOT / "build/flow"
    runs.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="run-", dir=runs))

    # the platform's DRC deck asks for four threads, and its config.mk names the deck, so the copy is
    # given on the command line
    deck = Path(flow_home) / f"platforms/{PLATFORM}/drc/{PLATFORM}.lydrc"
    copy = work / f"{PLATFORM}.lydrc"
    text, found = re.subn(r"(?m)^threads\(\d+\)", "threads(1)", deck.read_text())
    if found != 1:
        raise ValueError(f"{deck}: no single threads() line")
    copy.write_text(text)

    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
            f"INUCAP_ROOT={ROOT}", "NUM_CORES=1", f"KLAYOUT_DRC_FILE={copy}"]
    start = time.monotonic()
    run(make + ["finish"], work / "flow.log")
    run(make + ["drc"], work / "drc.log")
    flow_seconds = time.monotonic() - start

    # the flow's own session, with its corners, reads the routed layout and its extraction again
    run(make + ["run", f"RUN_SCRIPT={FLOW / 'report.tcl'}", "RUN_LOG_NAME_STEM=report"], work / "report.log")

    figures = read_figures(work / "report.log", work / f"logs/{PLATFORM}/{DESIGN}/base/5_2_route.json",
                           work / f"reports/{PLATFORM}/{DESIGN}/base/6_drc_count.rpt")
    print(f"note: run folder {work.relative_to(ROOT)}, flow and DRC {flow_seconds:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
