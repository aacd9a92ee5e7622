#!/usr/bin/env python3
# Sequencer through the OpenROAD flow

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

from flow_reports import ReportError, check_timing_setup, route_violations, slacks  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"


def stop(text):
    print(f"flow: {text}", file=sys.stderr)
    sys.exit(1)


def main():
    # check the tools
    for tool in ("openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            stop(f"{tool} is missing")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        stop("FLOW_HOME does not hold the OpenROAD flow")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    # start from an empty folder
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build").resolve() / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"

    # Run single-threaded with a short TMPDIR, because Yosys's abc hangs under a long one.
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES="1", PDK_ROOT=pdk_root, TERM="xterm")
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    print(f"flow: running the flow in {work}", flush=True)
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {usage.ru_utime + usage.ru_stime:.0f} CPU seconds", flush=True)
    if result.returncode != 0:
        stop(f"the flow exited with {result.returncode}; see {log}")

    # read the flow's reports
    logs = work / "logs" / "sky130hd" / "sequencer" / "base"
    reports = work / "reports" / "sky130hd" / "sequencer" / "base"
    results = work / "results" / "sky130hd" / "sequencer" / "base"
    try:
        check_timing_setup((logs / "6_report.log").read_text(), (results / "6_final.sdc").read_text())
        setup, hold = slacks((logs / "6_report.json").read_text())
        violations = route_violations((logs / "5_2_route.json").read_text(),
                                      (reports / "5_route_drc.rpt").read_text())
    except (OSError, ReportError) as error:
        stop(str(error))

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
