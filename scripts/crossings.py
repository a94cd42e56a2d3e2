"""Block benches at the crossings"""

import argparse
import concurrent.futures
import os
import subprocess
import sys

CONFIG = "crossings/crossings.toml"
BENCHES = ["bias", "dc", "loop", "psrr", "startup", "load_step", "sink", "iq", "pgood", "sequencing"]
CORNERS = {
    "ss_hot": "slow and hot: ss, 85 C, VIN 1.45 V, VAUX 3.0 V, passives high",
    "ff_hot_low": "fast and hot at low supply: ff, 85 C, VIN 1.45 V, VAUX 3.0 V, passives low",
    "ff_cold_high": "fast and cold at high supply: ff, -40 C, VIN 1.95 V, VAUX 3.6 V, passives low",
    "ss_low_rc": "slow transistors, low passives: ss, -40 C, VIN 1.45 V, VAUX 3.0 V",
    "ff_high_rc": "fast transistors, high passives: ff, 85 C, VIN 1.95 V, VAUX 3.6 V",
}


def command(bench, corner):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
            "--out", os.path.join("build", "crossings", f"{bench}.{corner}")]


def run(bench, corner):
    done = subprocess.run(command(bench, corner), capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if line.strip()]
    if done.returncode != 0:
        lines += [f"exit code {done.returncode}"] + done.stderr.strip().splitlines()[-5:]
    return bench, corner, lines


def write(path, results):
    title = "Crossings"
    out = [title, "=" * len(title), "",
           "This file is written by ``make crossings`` (scripts/crossings.py) and is not edited by hand.",
           "Each block's shortest bench ran once at each crossing corner of crossings/crossings.toml,",
           "with nominal devices, by the command shown: ldo_core from its extracted layout and the",
           "other blocks from their schematics, as in signoff/flashstart.toml. The lines are",
           "what ``signoff sim`` printed: the bench's figures, then each row's verdict at that corner.",
           "Where a row missed or the run failed, the exit code of ``signoff sim`` follows, with the",
           "end of its error output.", ""]
    out += ["Corners", "-------", ""]
    out += [f"``{name}``\n   {text}" for name, text in CORNERS.items()]
    out.append("")
    for bench in BENCHES:
        out += [bench, "-" * len(bench), ""]
        for corner in CORNERS:
            lines = results[(bench, corner)]
            out += [f"``{' '.join(command(bench, corner))}``", "", "::", ""]
            out += [f"   {line}" for line in lines] or ["   (no output)"]
            out.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(out))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--output", default="doc/crossings.rst")
    args = parser.parse_args(argv)

    # run every bench at every crossing
    results = {}
    cases = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run, bench, corner) for bench, corner in cases]
        for future in concurrent.futures.as_completed(futures):
            bench, corner, lines = future.result()
            results[(bench, corner)] = lines
            failed = any(line.startswith("exit code") for line in lines)
            print(f"crossings: {bench} at {corner} {'exit code not 0' if failed else 'done'}", flush=True)

    write(args.output, results)
    print(f"crossings: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
