#!/usr/bin/env python3
"""Output noise estimate at the sign-off corners"""

import argparse
import concurrent.futures
import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from flashstart import measure, noise  # noqa: E402

CONFIG = "noise/noise.toml"
CORNERS = ["tt", "slow_cold", "fast_hot"]
LOADS = [("0.0005", "0.5 mA"), ("0.01", "10 mA")]
DECK_FIGURES = ["vout_noise", "noise_rms_uv"]
POST_FIGURES = ["noise_10k_nv", "noise_100k_nv", "noise_1m_nv", "rms_positive_uv",
                "negative_share_ppm", "divider_share_10k_pct"]
RESISTOR_FIGURES = ["res_ohm", "temp_c", "noise_ratio"]
SCHEMATIC_CORE = "build/core/ldo_core.spice"
BLOCKS = {"xcore": "ldo_core", "xbias": "ldo_bias", "xpgood": "ldo_pgood", "xtest": "ldo_test",
          "bench": "bench resistors"}
ROLES = {
    "xea.xm11": "folding current sources",
    "xea.xm9": "input pair",
    "xpass.xr1": "divider",
    "xea.xm17": "load mirror",
    "xea.xm5": "NMOS cascodes and their bias",
    "xea.xm1": "bias mirror",
}


def command(corner):
    return ["signoff", "sim", CONFIG, "noise", "res_noise", "--corner", corner, "--samples", "0",
            "-j", "1", "--out", os.path.join("build", "noise", corner)]


def run(corner):
    print(f"noise: running {corner}", file=sys.stderr, flush=True)
    done = subprocess.run(command(corner), capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if line.strip()]
    tail = done.stderr.strip().splitlines()[-5:] if done.returncode != 0 else []
    return corner, done.returncode, lines, tail


def case_folder(corner, bench, load=None):
    case = corner if load is None else f"{corner}_iload_{load}"
    return os.path.join("build", "noise", corner, "spec", bench, case)


def figures(path, names, problems):
    try:
        return measure.read_figures(path, names)
    except measure.MeasureError as error:
        problems.append(str(error))
        return {}


def cell(values, name, digits=3):
    return f"{values[name]:.{digits}g}" if name in values else "missing"


def sizes_of(text):
    found = {}
    for word in text.split():
        key, _, value = word.partition("=")
        try:
            found[key] = float(value)
        except ValueError:
            continue
    return found


def schematic_names(model, sizes, cells):
    """Schematic instances of ldo_core with the model and sizes of an extracted device."""
    wanted = sizes_of(sizes)
    names = []
    for block, instance_path in (("ldo_ea", "xea"), ("ldo_pass", "xpass")):
        for instance, (target, text) in cells.get(block, {}).items():
            have = sizes_of(text)
            if target != model or set(have) - {"nf"} != set(wanted) - {"nf"}:
                continue
            if have.get("nf", 1) != wanted.get("nf", 1):
                continue
            if all(abs(have[key] - wanted[key]) <= 0.01 * wanted[key] for key in wanted if key != "nf"):
                names.append(f"{instance_path}.{instance}")
    return names


def group_name(names):
    if len(names) > 4:
        return f"{names[0]} to {names[-1]}, {len(names)} instances"
    return ", ".join(names)


def contributors(problems):
    """Shares of the output power at 10 kHz, tt and 10 mA, summed over schematic instances."""
    path = os.path.join(case_folder("tt", "noise", "0.01"), "noise_shares.txt")
    try:
        with open(path) as handle:
            rows = [line.split(maxsplit=3) for line in handle.read().splitlines() if line.strip()]
        with open(SCHEMATIC_CORE) as handle:
            cells = noise.subckt_instances(handle.read())
    except OSError as error:
        problems.append(f"cannot read the contributors: {error}")
        return [], []
    groups = {}
    blocks = {}
    for row in rows:
        try:
            device, share, model = row[0], float(row[1]), row[2]
        except (IndexError, ValueError):
            problems.append(f"{path}: unreadable line {' '.join(row)}")
            continue
        sizes = row[3] if len(row) > 3 else ""
        block = device.removeprefix("xdut.xtop.").split(".")[0] if device.startswith("xdut.") else "bench"
        blocks[block] = blocks.get(block, 0.0) + share
        if model == "outside":
            key = (device.removeprefix("xdut.xtop.").split(".")[0], "", "")
        else:
            names = schematic_names(model, sizes, cells)
            key = (group_name(names) or device, model.removeprefix("sky130_fd_pr__"), sizes)
        groups[key] = groups.get(key, 0.0) + share
    ranked = sorted(groups.items(), key=lambda item: -item[1])
    top = [[name, ROLES.get(name.split(",")[0].split(" ")[0], ""), model, sizes, f"{share * 100:.3g}"]
           for (name, model, sizes), share in ranked[:8]]
    by_block = [[BLOCKS.get(block, block), f"{share * 100:.3g}"]
                for block, share in sorted(blocks.items(), key=lambda item: -item[1])]
    return top, by_block


def negative_generators(corner, load, problems):
    path = os.path.join(case_folder(corner, "noise", load), "noise_negative.txt")
    try:
        with open(path) as handle:
            return [line.strip() for line in handle if line.strip()]
    except OSError as error:
        problems.append(f"cannot read {path}: {error}")
        return None


def grid(header, rows):
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(text).ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return out + [rule, ""]


def write(path, runs, problems):
    title = "Output noise"
    out = [title, "=" * len(title), "",
           "This file is written by ``make noise`` (scripts/noise_report.py) and is not edited by hand.",
           "You can rerun the target to refresh it.", ""]

    # estimate and setup
    out += [
        "The output noise of flashstart-ldo is an estimate from ngspice's small-signal ``.noise``",
        "analysis, linearised about the settled loop with EN high, the test sink off and the mux open.",
        "ngspice has no periodic noise analysis and its devices are silent in transient, so nothing",
        "here comes from a transient run. ldo_core is simulated from its extracted layout and the",
        "other blocks from their schematics, as in sign-off.",
        "",
        "The testbench is benches/noise.sp, run through noise/noise.toml, which includes",
        "signoff/flashstart.toml and adds the noise benches and their rows. VIN carries the input",
        "source of the analysis and VOUT is the output, with 500 pF of cap_mim_m3_1 and a constant",
        "load of 0.5 or 10 mA. The 100 ohm source resistor of the reference is made silent, so the",
        "figures are the macro's own noise with an ideal 0.6 V reference. The sweep runs from 10 Hz",
        "to 1 MHz at 20 points a decade, and the rms figure is integrated over that band. The sparse",
        "solver is forced because KLU gives wrong ``.noise`` results.",
        "",
        "Gmin and source stepping fail on the boost detector's clamps, so ngspice finds the operating",
        "point by its transient fallback. Every run prints VOUT, PG and bias_ok at that point, and",
        "the rows noise_state_vout, noise_state_pg and noise_state_bias_ok hold them.",
        "",
    ]

    # results
    out += ["Results", "-------", "",
            "Output spectral density in nV/sqrt(Hz), rms noise from 10 Hz to 1 MHz in uV, and the share",
            "of the output noise power at 10 kHz that comes from the res_high_po divider.", ""]
    rows = []
    for corner in CORNERS:
        for load, label in LOADS:
            folder = case_folder(corner, "noise", load)
            deck = figures(os.path.join(folder, "run.log"), DECK_FIGURES, problems)
            post = figures(os.path.join(folder, "post.log"), POST_FIGURES, problems)
            rows.append([corner, label, cell(deck, "vout_noise", 5), cell(post, "noise_10k_nv"),
                         cell(post, "noise_100k_nv"), cell(post, "noise_1m_nv"), cell(deck, "noise_rms_uv"),
                         cell(post, "divider_share_10k_pct")])
    out += grid(["corner", "load", "VOUT (V)", "10 kHz", "100 kHz", "1 MHz", "rms (uV)", "divider (%)"], rows)

    # contributors
    out += ["Contributors", "------------", "",
            "The largest contributors to the output noise power at 10 kHz, tt and 10 mA. Each extracted",
            "device of ldo_core is named by the schematic instances of the same model and size, and",
            "their shares are summed. Devices of the other blocks are summed by block.", ""]
    rows, by_block = contributors(problems)
    out += grid(["instances", "role", "model", "size", "share (%)"], rows) if rows else ["(none read)", ""]
    out += ["The same power summed by block:", ""]
    out += grid(["block", "share (%)"], by_block) if by_block else ["(none read)", ""]

    # negative generators
    out += ["Fully-on switches", "-----------------", "",
            "The kit's nfet_g5v0d10v5 model gives a fully-on device a negative channel thermal noise,",
            "which ngspice adds to the total and prints as nan for that generator. Such a switch in the",
            "noise path would make the estimate read low. The amplifier's enable switches are off while",
            "EN is high. Two NMOS switches that are fully on in regulation touch the loop: the",
            "comparator's tap switch xpgood.xm48 on the pg_fall tap of the divider, and xpass.xm3, which",
            "holds the gate of the off pull-down xpass.xm4.",
            "",
            "The estimate keeps ngspice's total. For each run, the first table gives the largest share",
            "of the output power that the negative generators remove over the sweep and the rms with",
            "them set to zero, and the second lists the devices that the model makes negative. The row",
            "noise_negative_share holds that share under 1000 ppm, so a negative generator in the noise",
            "path fails the run.", ""]
    rows = []
    for corner in CORNERS:
        for load, label in LOADS:
            post = figures(os.path.join(case_folder(corner, "noise", load), "post.log"), POST_FIGURES, problems)
            names = negative_generators(corner, load, problems)
            count = "missing" if names is None else str(len(names))
            rows.append([corner, label, count, cell(post, "negative_share_ppm"), cell(post, "rms_positive_uv")])
    out += grid(["corner", "load", "negative generators", "share removed (ppm)", "rms without them (uV)"], rows)
    where = {}
    for corner in CORNERS:
        for load, label in LOADS:
            for name in negative_generators(corner, load, problems) or []:
                device = noise.device_of(name).split(".msky130")[0].removeprefix("xdut.xtop.")
                where.setdefault(device, []).append(f"{corner} {label}")
    if where:
        runs_all = len(CORNERS) * len(LOADS)
        ordered = sorted(where, key=lambda name: (name.split(".")[0], int("0" + "".join(filter(str.isdigit, name)))))
        rows = [[device, "every run" if len(where[device]) == runs_all else ", ".join(where[device])]
                for device in ordered]
        out += grid(["device", "negative in"], rows)

    # resistor check
    out += ["Poly resistor noise", "-------------------", "",
            "benches/res_noise.sp feeds one divider unit (res_high_po_1p41, L = 4.221 um) from a current",
            "source and compares its ``.noise`` output power with 4kTR at the simulated temperature. The",
            "row res_noise_ratio holds the ratio within 0.98 to 1.02.", ""]
    rows = []
    for corner in CORNERS:
        values = figures(os.path.join(case_folder(corner, "res_noise"), "run.log"), RESISTOR_FIGURES, problems)
        rows.append([corner, cell(values, "temp_c"), cell(values, "res_ohm", 5), cell(values, "noise_ratio", 4)])
    out += grid(["corner", "temperature (C)", "resistance (ohm)", "ratio"], rows)

    # commands and their output
    out += ["Runs", "----", "",
            "Each corner was run by the command shown. The lines are what ``signoff sim`` printed: each",
            "run's figures, then each row's verdict. A non-zero exit code follows with the end of the",
            "error output.", ""]
    for corner in CORNERS:
        code, lines, tail = runs[corner]
        out += [f"``{' '.join(command(corner))}``", "", "::", ""]
        out += [f"   {line}" for line in lines] or ["   (no output)"]
        if code != 0:
            out += [f"   exit code {code}"] + [f"   {line}" for line in tail]
        out.append("")

    if problems:
        out += ["Failures", "--------", "", "These figures or files could not be read:", ""]
        out += [f"- {problem}" for problem in sorted(set(problems))]
        out.append("")

    with open(path, "w") as handle:
        handle.write("\n".join(out))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output", default="doc/noise.rst")
    args = parser.parse_args(argv)

    # run every corner
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run, corner) for corner in CORNERS]
        for future in concurrent.futures.as_completed(futures):
            corner, code, lines, tail = future.result()
            runs[corner] = (code, lines, tail)
            print(f"noise: {corner} {'done' if code == 0 else f'exit code {code}'}", file=sys.stderr, flush=True)

    # write the report, failures included
    problems = []
    write(args.output, runs, problems)
    print(f"noise: wrote {args.output}", file=sys.stderr)
    failed = [corner for corner in CORNERS if runs[corner][0] != 0]
    if failed or problems:
        print(f"noise: failed at {', '.join(failed) or 'no corner'}, {len(set(problems))} unread items",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
