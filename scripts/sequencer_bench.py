"""Sequencer testbench and reset test"""

import os
import shutil
import subprocess
import sys

RTL = ["rtl/ldo_selftest_limits.sv", "rtl/ldo_selftest.sv"]
BENCHES = [
    ("tb_ldo_selftest", "tb_ldo_selftest", [],
     ["benches/sequencer/ldo_macro_model.sv", "benches/sequencer/tb_ldo_selftest.sv"]),
    ("reset_edge", "tb_ldo_selftest_reset", [],
     ["benches/sequencer/tb_ldo_selftest_reset.sv"]),
    ("reset_no_edge", "tb_ldo_selftest_reset", ["-Ptb_ldo_selftest_reset.RESET_EDGE=0"],
     ["benches/sequencer/tb_ldo_selftest_reset.sv"]),
]


class BenchError(Exception):
    pass


def progress(text):
    print(f"sequencer: {text}", file=sys.stderr, flush=True)


def parse_log(text):
    """Count the checks of one bench log.

    Returns {"checks", "failed", "unknown"}; raises BenchError on a line it can't read, a missing
    plan or end line, or a count of checks that differs from the plan.
    """
    plan = None
    ended = False
    checks = failed = unknown = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if ended:
            raise BenchError(f"line {number} after the end line: {line!r}")
        if words[0] == "plan" and len(words) == 2 and words[1].isdigit() and plan is None:
            plan = int(words[1])
        elif words[0] == "check" and len(words) >= 3 and words[2] in ("PASS", "FAIL"):
            if plan is None:
                raise BenchError(f"line {number}: check before the plan")
            checks += 1
            failed += words[2] == "FAIL"
        elif words[0] == "unknown" and len(words) == 4:
            unknown += 1
        elif words[0] == "end" and len(words) >= 5 and words[1:5:2] == ["checks", "failed"]:
            summary = dict(zip(words[1::2], words[2::2]))
            if summary.get("checks") != str(checks) or summary.get("failed") != str(failed) \
                    or summary.get("unknown", str(unknown)) != str(unknown):
                raise BenchError(f"line {number}: end line {line!r} disagrees with the lines above")
            ended = True
        else:
            raise BenchError(f"line {number} not understood: {line!r}")

    if plan is None:
        raise BenchError("no plan line")
    if not ended:
        raise BenchError("no end line: the bench stopped early")
    if checks != plan:
        raise BenchError(f"{checks} checks against a plan of {plan}")
    return {"checks": checks, "failed": failed, "unknown": unknown}


def run_bench(name, top, options, files, folder):
    """Compile and run one bench in folder, and return its parsed log."""
    image = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.log")

    # compile
    progress(f"compiling {name}")
    command = ["iverilog", "-g2012", "-o", image, "-s", top] + options + RTL + files
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.compile.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"iverilog failed on {name} (exit {result.returncode})")

    # simulate
    progress(f"running {name}")
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout)
    if result.stderr:
        sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {name} (exit {result.returncode}), log in {log}")

    # read the checks
    summary = parse_log(result.stdout)
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["unknown"] or (words[:1] == ["check"] and words[2:3] == ["FAIL"]):
            progress(line)
    progress(f"{name}: {summary['checks']} checks, {summary['failed']} failed, "
             f"{summary['unknown']} unknown outputs")
    return summary


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "sequencer"))
    os.chdir(root)
    os.makedirs(folder, exist_ok=True)

    # check the tools
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        progress(f"missing tool: {', '.join(missing)}")
        return 2

    failures = 0
    try:
        for name, top, options, files in BENCHES:
            summary = run_bench(name, top, options, files, folder)
            failures += summary["failed"] + summary["unknown"]
    except (BenchError, OSError) as error:
        progress(f"error: {error}")
        return 1

    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
