"""Sequencer through the stock OpenROAD flow"""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flashstart import flow_reports  # noqa: E402

CONFIG = ROOT / "flow" / "ldo_selftest" / "config.mk"
TIMING = ROOT / "flow" / "ldo_selftest" / "timing.tcl"
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
FLOW_FOLDERS = ["logs", "objects", "reports", "results"]
VARIABLES = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE"]


class FlowError(Exception):
    pass


def progress(message):
    print(f"sequencer_flow: {message}", file=sys.stderr, flush=True)


def flow_environment():
    # Keep a calling make's flags and levels away from the flow's own make.
    environment = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    return environment


def run_logged(argv, log, cwd, environment):
    with open(log, "a", encoding="utf-8") as handle:
        handle.write(f"\n$ {' '.join(map(str, argv))}\n")
        handle.flush()
        try:
            result = subprocess.run(argv, cwd=cwd, env=environment, stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"{argv[0]} can't run: {error}") from error
    if result.returncode != 0:
        with open(log, encoding="utf-8", errors="replace") as handle:
            tail = handle.readlines()[-20:]
        sys.stderr.write("".join(tail))
        raise FlowError(f"{' '.join(map(str, argv[-1:]))} exited with {result.returncode}; log {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        return run(args)
    except (FlowError, flow_reports.ReportError) as error:
        progress(f"FAILED: {error}")
        return 1


def run(args):
    flow_home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home}) holds no OpenROAD-flow-scripts Makefile")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")

    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    log.write_text("")
    environment = flow_environment()
    make = ["make", "-f", f"{flow_home}/Makefile", f"FLOW_HOME={flow_home}", f"WORK_HOME={work}",
            f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={args.cores}"]

    # start from an empty run folder, so that no stale step is reused
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    # run the flow step by step
    start = time.monotonic()
    for step in STEPS:
        progress(f"{step} ...")
        step_start = time.monotonic()
        run_logged(make + [step], log, work, environment)
        progress(f"{step} done in {time.monotonic() - step_start:.0f} s")

    # ask the flow where it wrote its results
    printed = subprocess.run(make + ["-s"] + [f"print-{name}" for name in VARIABLES + ["SLOW_LIB_FILES", "FAST_LIB_FILES"]],
                             cwd=work, env=environment, capture_output=True, text=True)
    if printed.returncode != 0:
        raise FlowError(f"the flow's print targets exited with {printed.returncode}")
    corners = flow_reports.make_variables(printed.stdout, ["CORNERS"])["CORNERS"].split()
    if corners != ["slow", "fast"]:
        raise FlowError(f"CORNERS is '{' '.join(corners)}', not 'slow fast'")
    names = VARIABLES + [f"{corner.upper()}_LIB_FILES" for corner in corners]
    flow = flow_reports.make_variables(printed.stdout, names)
    results = Path(flow["RESULTS_DIR"])
    reports = Path(flow["REPORTS_DIR"])
    logs = Path(flow["LOG_DIR"])
    for path in (results / "6_final.odb", results / "6_final.spef"):
        if not path.is_file():
            raise FlowError(f"{path} missing")

    # time the routed block at one corner at a time
    timing_logs = {}
    for corner in corners:
        liberty = flow[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"{corner} corner has {len(liberty)} Liberty files, the timing script takes one")
        progress(f"timing at the {corner} corner ...")
        corner_log = work / f"timing_{corner}.log"
        corner_log.write_text("")
        environment.update(FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                           FLOW_SDC=flow["SDC_FILE"], FLOW_LIBERTY=liberty[0], FLOW_CORNER=corner)
        run_logged(["openroad", "-no_init", "-no_splash", "-threads", str(args.cores), "-exit", str(TIMING)],
                   corner_log, work, environment)
        timing_logs[corner] = flow_reports.read_text(corner_log)
        setup, hold = flow_reports.corner_slacks(timing_logs[corner])
        progress(f"{corner}: setup {setup:.3f} ns, hold {hold:.3f} ns")
    setup, hold = flow_reports.worst_slacks(timing_logs)

    # count what the route left
    count = flow_reports.violations(
        flow_reports.read_text(reports / "5_route_drc.rpt", empty_ok=True),
        flow_reports.read_text(logs / "5_2_route.log"),
        flow_reports.read_text(logs / "6_report.json"),
    )
    progress(f"finished in {time.monotonic() - start:.0f} s")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
