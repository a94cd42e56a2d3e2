# Guard-banded tester limits

import argparse
import concurrent.futures
import math
import os
import subprocess
import sys

import numpy as np

from flashstart.measure import MeasureError, read_columns, read_figures

CONFIG = "crossings/crossings.toml"
MODEL_CONFIG = "signoff/flashstart.toml"
CORNERS = ["tt", "slow_cold", "fast_hot", "ss_hot", "ff_hot_low", "ff_cold_high", "ss_low_rc", "ff_high_rc"]
LOADS = ["0.0005", "0.01"]
TEST_LOAD = "0.0005"
SETTLE_LOAD = "0.01"
MODEL_SAMPLE_CORNER = "tt"
SAMPLES = 20
STARTUP_SAMPLES = 20
MIN_SAMPLE_GAPS = 10
GAP_SIGMAS = 3.0
OUT = "build/limits"

VOUT_MIN = 1.176
VOUT_MAX = 1.224
SETTLE_MAX_US = 10.0
CLOCK_US = 0.1
TESTER_ACCURACY_MV = 2.0


class LimitsError(ValueError):
    pass


def sequencer_limit(gaps_us, settle_max_us=SETTLE_MAX_US, clock_us=CLOCK_US):
    """Largest count that still proves EN to 2% within the limit.

    The count reads EN to PG at the test's load within one clock, and VOUT
    reaches 2% at 10 mA at most the largest gap after that PG edge.
    """
    gaps = list(gaps_us)
    if not gaps:
        raise LimitsError("no start-up gap to derive LIMIT from")
    worst = max(gaps)
    if worst < 0:
        raise LimitsError(f"VOUT settles {-worst:g} us before PG rises at every corner, which the bench can't show")
    cycles = (settle_max_us - clock_us - worst) / clock_us
    limit = math.floor(cycles + 1e-9)
    if not 0 < limit < 255:
        raise LimitsError(f"LIMIT {limit} lies outside the counter's range")
    return limit


def guarded_gap(gaps_us, sample_gaps_us, sigmas=GAP_SIGMAS):
    """Gap that LIMIT must cover: the largest seen, or the mismatch mean plus sigmas standard deviations if higher."""
    samples = np.asarray(list(sample_gaps_us), dtype=float)
    if samples.size < MIN_SAMPLE_GAPS:
        raise LimitsError(f"{samples.size} mismatch samples gave a gap, at least {MIN_SAMPLE_GAPS} are needed")
    mean = float(np.mean(samples))
    sigma = float(np.std(samples, ddof=1))
    largest = max(list(gaps_us) + list(samples))
    return max(largest, mean + sigmas * sigma), mean, sigma, sigmas


def guard_source(guard):
    """Which term of guarded_gap set the gap, in words."""
    bound, mean, sigma, sigmas = guard
    if bound > mean + sigmas * sigma:
        return "the largest gap seen"
    return f"its mean plus {sigmas:g} sigma over mismatch at the worst corner"


def vout_window(model_error_mv, span_mv, accuracy_mv=TESTER_ACCURACY_MV, low=VOUT_MIN, high=VOUT_MAX):
    """Tester window for VOUT, narrowed on both sides by every guard."""
    for name, value in (("model error", model_error_mv), ("span", span_mv), ("tester accuracy", accuracy_mv)):
        if not value >= 0:
            raise LimitsError(f"{name} {value} mV must not be negative")
    guard = (model_error_mv + span_mv + accuracy_mv) * 1e-3
    if low + guard >= high - guard:
        raise LimitsError("the guard bands close the window")
    return low + guard, high - guard


def pg_never_rose(path, low_v=0.2):
    """EN rose in the start-up run and PG stayed low throughout."""
    table = read_columns(path, ["vpg", "ven"])
    return bool(np.max(table["ven"]) > 0.9 and np.max(table["vpg"]) < low_v)


def settle_gaps(runs):
    """EN to 2% at 10 mA less EN to PG at the test's load, for each case.

    runs maps a case (a corner, or a corner and a sample) to its start-up
    figures at each load; both loads of a sample share its mismatch draw. A
    case whose PG never rose (None) bounds no LIMIT: the count times out and
    the part fails the test.
    """
    gaps = {}
    for case, loads in runs.items():
        if loads is None:
            continue
        missing = [load for load in (TEST_LOAD, SETTLE_LOAD) if load not in loads]
        if missing:
            raise LimitsError(f"{case}: no start-up run at {', '.join(missing)} A")
        gaps[case] = loads[SETTLE_LOAD]["t_settle_us"] - loads[TEST_LOAD]["t_pg_us"]
    return gaps


def worst_case(gaps):
    if not gaps:
        raise LimitsError("no start-up gap to derive LIMIT from")
    return max(gaps.items(), key=lambda item: item[1])


def case_name(case):
    return case if isinstance(case, str) else f"{case[0]} sample {case[1]}"


def command(config, bench, corner, samples, loads=None, out=None, cores=1):
    line = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples), "-j", str(cores)]
    if loads:
        line += ["--at", "iload=" + ",".join(loads)]
    return line + ["--out", os.path.join(OUT, out or f"{bench}.{corner}")]


def simulate(line):
    done = subprocess.run(line, capture_output=True, text=True)
    return line, done.returncode, done.stdout + done.stderr


def run_folder(out, bench, case):
    return os.path.join(OUT, out, "spec", bench, case)


STARTUP_FIGURES = ["t_pg_us", "t_settle_us", "pg_to_settle_us", "vout_pg_pct"]
MODEL_FIGURES = ["vout_model_v", "vout_transistor_v", "error_mv", "offset_mv", "beta", "gain_db", "gm_us",
                 "load_regulation_mv", "line_regulation_mv_per_v", "line_transistor_mv_per_v",
                 "line_error_mv_per_v"]


def startup_runs(out, corner, samples=0):
    runs = {}
    for sample in range(1, samples + 1) if samples else [None]:
        suffix = f"_sample_{sample}" if sample else ""
        case = (corner, sample) if sample else corner
        folders = {load: run_folder(out, "startup", f"{corner}_iload_{load}{suffix}") for load in (TEST_LOAD, SETTLE_LOAD)}
        try:
            runs[case] = {load: read_figures(os.path.join(folder, "post.log"), STARTUP_FIGURES, once=True)
                          for load, folder in folders.items()}
        except MeasureError:
            if not (sample and pg_never_rose(os.path.join(folders[TEST_LOAD], "startup.txt"))):
                raise
            runs[case] = None
    return runs


def collect_models():
    models = {}
    for corner in CORNERS:
        for load in LOADS:
            models[(corner, load)] = read_figures(
                os.path.join(run_folder(f"model.{corner}", "model", f"{corner}_iload_{load}"), "command.log"),
                MODEL_FIGURES, once=True)
    samples = {}
    corner = MODEL_SAMPLE_CORNER
    for load in LOADS:
        samples[load] = [read_figures(
            os.path.join(run_folder(f"model_mismatch.{corner}", "model", f"{corner}_iload_{load}_sample_{k}"),
                         "command.log"), MODEL_FIGURES, once=True) for k in range(1, SAMPLES + 1)]
    return models, samples


def rst_table(header, rows):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}".rstrip() for cell in row[1:]]
    return out + [""]


def write_rtl(path, limit):
    with open(path, "w") as handle:
        handle.write("// Self-test limits\n"
                     "// Generated by flashstart.limits (make limits); do not edit by hand.\n\n"
                     "package ldo_selftest_limits;\n"
                     f"    localparam int LIMIT = {limit};\n"
                     "endpackage\n")


def command_text(line):
    return "``" + " ".join(line) + "``"


def sample_figures(startup, gaps):
    """Gaps and VOUT at PG (0.5 mA) of the mismatch samples whose PG rose."""
    cases = [case for case in gaps if not isinstance(case, str)]
    return [gaps[case] for case in cases], [startup[case][TEST_LOAD]["vout_pg_pct"] for case in cases]


def write_doc(path, startup, sample_corner, gaps, guard, limit, models, samples, windows, guards, jobs):
    worst, worst_gap = worst_case(gaps)
    bound, mean, sigma, factor = guard
    sample_gaps, sample_vout = sample_figures(startup, gaps)
    title = "Tester limits"
    out = [title, "=" * len(title), "",
           "This page is written by ``make limits`` (flashstart/limits.py) and is not edited by hand.",
           "The start-up and model figures come from ``signoff sim`` at the three sign-off corners and the",
           "five crossings of crossings/crossings.toml, with the extracted regulation core and the",
           "schematic of the other blocks, with nominal devices and over fixed-seed mismatch samples.",
           f"The run folders are under {OUT}/.", ""]

    out += ["Sequencer LIMIT", "---------------", "",
            f"The self-test counts EN to the synchronised PG at the test's load of {float(TEST_LOAD) * 1e3:g} mA,",
            f"within one clock. The specification's row is EN to VOUT within 2% at {float(SETTLE_LOAD) * 1e3:g} mA.",
            "The gap below is EN to 2% at 10 mA less EN to PG at 0.5 mA, so a count of at most LIMIT proves",
            f"EN to 2% within {SETTLE_MAX_US:g} us at every corner, crossing and mismatch sample below. The",
            "start-up bench loads VOUT with a resistor, which draws a little less than 0.5 mA below",
            "regulation and so gives PG slightly early and the gap slightly long.", "",
            f"The gap G that LIMIT covers is the larger of the largest gap below ({worst_gap:.3f} us, at",
            f"{case_name(worst)}) and the guard over the {len(sample_gaps)} mismatch samples at {sample_corner}: their",
            f"mean ({mean:.3f} us) plus {factor:g} times their standard deviation ({sigma:.3f} us), the statistic",
            f"of the specification's accuracy row. G is {bound:.3f} us.", "",
            f"   LIMIT = floor(({SETTLE_MAX_US:g} us - {CLOCK_US:g} us - {bound:.3f} us) / {CLOCK_US:g} us) = {limit}",
            ""]
    rows = [[case_name(case), f"{loads[TEST_LOAD]['t_pg_us']:.3f}", f"{loads[TEST_LOAD]['vout_pg_pct']:.2f}",
             f"{loads[SETTLE_LOAD]['t_settle_us']:.3f}", f"{loads[SETTLE_LOAD]['t_pg_us']:.3f}",
             f"{loads[SETTLE_LOAD]['vout_pg_pct']:.2f}", f"{gaps[case]:.3f}"]
            for case, loads in startup.items() if isinstance(case, str)]
    rows.append([f"{sample_corner}, {len(sample_gaps)} mismatch samples", "",
                 f"{min(sample_vout):.2f} to {max(sample_vout):.2f}", "", "", "",
                 f"{min(sample_gaps):.3f} to {max(sample_gaps):.3f}"])
    silent = [case_name(case) for case, loads in startup.items() if loads is None]
    out += rst_table(["case", "EN to PG, 0.5 mA (us)", "VOUT at PG, 0.5 mA (%)", "EN to 2%, 10 mA (us)",
                      "EN to PG, 10 mA (us)", "VOUT at PG, 10 mA (%)", "gap (us)"], rows)
    out += ["VOUT at PG is the output when PG rises, as a share of 1.2 V.", ""]
    if silent:
        out += [f"PG never rose at {float(TEST_LOAD) * 1e3:g} mA in {', '.join(silent)}, although VOUT regulated,",
                "so the self-test times out and fails such a part. These cases bound no LIMIT.", ""]
    out += [f"Commands: {command_text(command(CONFIG, 'startup', CORNERS[0], 0, [TEST_LOAD, SETTLE_LOAD]))} and the",
            "same for each corner; the mismatch samples at the corner with the largest nominal gap:",
            f"{command_text(command(CONFIG, 'startup', sample_corner, STARTUP_SAMPLES, [TEST_LOAD, SETTLE_LOAD], 'startup_mismatch', jobs))}.",
            ""]

    out += ["VOUT window", "-----------", "",
            f"The window is the specification's {VOUT_MIN:g} to {VOUT_MAX:g} V narrowed on each side by the",
            "model's largest error against the transistor loop, the span of the model's VOUT over the",
            "corners (the drift that a test at one temperature and supply can't see), and a tester",
            f"accuracy of {TESTER_ACCURACY_MV:g} mV.", ""]
    rows = []
    for load in LOADS:
        low, high = windows[load]
        error, span = guards[load]
        rows.append([f"{float(load) * 1e3:g} mA", f"{error:.4f}", f"{span:.3f}", f"{TESTER_ACCURACY_MV:g}",
                     f"{low:.4f}", f"{high:.4f}"])
    out += rst_table(["load", "model error (mV)", "span (mV)", "tester (mV)", "low (V)", "high (V)"], rows)
    out += ["The model's parameters and its VOUT against the transistor loop at each corner. Load",
            "regulation is the model's VOUT at 10 mA less that at 0.5 mA. Line regulation is the change of",
            "VOUT from VIN 1.45 to 1.95 V at the load of the line, from the model and from the transistor",
            "loop of bench dc at both VIN ends.", ""]
    rows = [[corner, f"{float(load) * 1e3:g}", f"{m['vout_model_v']:.5f}", f"{m['vout_transistor_v']:.5f}",
             f"{m['error_mv']:.4f}", f"{m['offset_mv']:.3f}", f"{m['gain_db']:.1f}", f"{m['gm_us']:.1f}",
             f"{m['load_regulation_mv']:.3f}", f"{m['line_regulation_mv_per_v']:.3f}",
             f"{m['line_transistor_mv_per_v']:.3f}"]
            for (corner, load), m in models.items()]
    out += rst_table(["corner", "load (mA)", "VOUT model (V)", "VOUT transistors (V)", "error (mV)",
                      "offset (mV)", "gain (dB)", "Gm (uS)", "load regulation (mV)",
                      "line regulation, model (mV/V)", "line regulation, transistors (mV/V)"], rows)
    out += [f"Commands: {command_text(command(CONFIG, 'model', CORNERS[0], 0))} and the same for each corner.", ""]

    out += ["Mismatch", "--------", "",
            f"The model against the transistor loop in {SAMPLES} fixed-seed mismatch samples at",
            f"{MODEL_SAMPLE_CORNER}, the runs of the row model_agreement_mismatch. The model's block benches",
            "open the same netlist as the loop, so each sample's offset and divider ratio are those of",
            "the loop it is compared with. The specification's accuracy row is judged on the transistors,",
            "not on these figures.", ""]
    rows = []
    for load, runs in samples.items():
        offset = np.array([r["offset_mv"] for r in runs])
        vout = np.array([r["vout_model_v"] for r in runs])
        error = np.array([r["error_mv"] for r in runs])
        rows.append([f"{float(load) * 1e3:g}", f"{np.mean(offset):.3f}", f"{np.std(offset, ddof=1):.3f}",
                     f"{offset.min():.3f} to {offset.max():.3f}", f"{np.mean(vout):.5f}",
                     f"{3e3 * np.std(vout, ddof=1):.2f}", f"{error.max():.4f}"])
    out += rst_table(["load (mA)", "offset mean (mV)", "offset sigma (mV)", "offset range (mV)", "VOUT mean (V)",
                      "VOUT 3 sigma (mV)", "largest error (mV)"], rows)
    out += [f"Command: {command_text(command(MODEL_CONFIG, 'model', MODEL_SAMPLE_CORNER, SAMPLES, out='model_mismatch.' + MODEL_SAMPLE_CORNER, cores=jobs))}.", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(out))


def replace_block(path, name, lines):
    begin, end = f".. {name} begin", f".. {name} end"
    with open(path) as handle:
        text = handle.read()
    if begin not in text or end not in text:
        raise LimitsError(f"{path} has no {name} markers")
    start = text.index(begin)
    stop = text.index(end) + len(end)
    block = [f"{begin}: written by make limits (flashstart/limits.py), do not edit", ""] + lines + ["", end]
    with open(path, "w") as handle:
        handle.write(text[:start] + "\n".join(block) + text[stop:])


def datasheet_blocks(gaps, guard, limit, models, samples, windows):
    """The model's figures and the tester limits, for the datasheet."""
    bound, mean, sigma, factor = guard
    tester = [f"The limits come from ``make limits``, which runs the start-up bench and the model at the",
              "three sign-off corners, the five crossings and over mismatch, and writes doc/tester_limits.rst.", ""]
    rows = [[f"VOUT at {float(load) * 1e3:g} mA", f"{windows[load][0]:.4f}", f"{windows[load][1]:.4f}", "V",
             "the specification's window less the model's error, the model's span over the corners and "
             f"{TESTER_ACCURACY_MV:g} mV of tester accuracy on each side"] for load in LOADS]
    rows.append(["count", "", str(limit), "cycles",
                 f"{SETTLE_MAX_US:g} us less one clock, less the gap from PG rising at "
                 f"{float(TEST_LOAD) * 1e3:g} mA to VOUT within 2% at {float(SETTLE_LOAD) * 1e3:g} mA "
                 f"({bound:.3f} us, {guard_source(guard)}); it is LIMIT of the sequencer"])
    rows.append(["pass", "1", "", "", "PG held through the sink window, count at most LIMIT, no time-out"])
    tester += rst_table(["measurement", "low", "high", "unit", "derivation"], rows)
    tester += [f"Count with {float(TEST_LOAD) * 1e3:g} mA on VOUT, so that the sink's step is the specified 0.5 to",
               "10 mA step. A count within LIMIT then proves EN to 2% at 10 mA within 10 us at the corners and",
               f"crossings that the start-up bench covers, and over mismatch to {GAP_SIGMAS:g} sigma of the gap's spread, because",
               "the count reads EN to PG within one cycle and VOUT settles at most that gap after PG."]

    model_lines = rst_table(
        ["corner", "VOUT at 0.5 mA (V)", "VOUT at 10 mA (V)", "load regulation (mV)",
         "line regulation, model (mV/V)", "line regulation, transistors (mV/V)", "model error (mV)"],
        [[corner, f"{models[(corner, LOADS[0])]['vout_model_v']:.5f}", f"{models[(corner, LOADS[1])]['vout_model_v']:.5f}",
          f"{models[(corner, LOADS[1])]['load_regulation_mv']:.3f}",
          f"{models[(corner, LOADS[1])]['line_regulation_mv_per_v']:.3f}",
          f"{models[(corner, LOADS[1])]['line_transistor_mv_per_v']:.3f}",
          f"{max(models[(corner, load)]['error_mv'] for load in LOADS):.4f}"] for corner in CORNERS])
    model_lines += ["Line regulation is given at 10 mA. Over 20 fixed-seed mismatch samples at tt, the model",
                    "follows each sample's offset and divider ratio, and its VOUT spreads by the 3-sigma",
                    "figures below; the accuracy row above is judged on the transistors instead.", ""]
    model_lines += rst_table(
        ["load (mA)", "offset sigma (mV)", "VOUT 3 sigma (mV)", "largest model error (mV)"],
        [[f"{float(load) * 1e3:g}", f"{np.std([r['offset_mv'] for r in runs], ddof=1):.3f}",
          f"{3e3 * np.std([r['vout_model_v'] for r in runs], ddof=1):.2f}",
          f"{max(r['error_mv'] for r in runs):.4f}"] for load, runs in samples.items()])
    return model_lines, tester


def run_all(lines, jobs, reuse):
    """Run each command whose folder is not there yet (all of them without reuse).

    signoff sim exits 1 after a missed row too, with its runs written, so a
    failed command is reported and its figures are read like the others: a
    run that gave none fails there.
    """
    if reuse:
        lines = [line for line in lines if not os.path.isdir(line[-1])]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for line, code, text in pool.map(simulate, lines):
            print(f"limits: {' '.join(line[3:6])} {'done' if code == 0 else f'exit code {code}'}", flush=True)
            if code != 0:
                print(text[-2000:], file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="guard-banded tester limits from the model and the start-up bench")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="keep the runs already in build/limits, run only those missing")
    parser.add_argument("--doc", default="doc/tester_limits.rst")
    parser.add_argument("--rtl", default="rtl/ldo_selftest_limits.sv")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    args = parser.parse_args(argv)

    try:
        # start-up at both loads and the model at every corner, the model over mismatch
        lines = [command(CONFIG, "startup", corner, 0, [TEST_LOAD, SETTLE_LOAD]) for corner in CORNERS]
        lines += [command(CONFIG, "model", corner, 0) for corner in CORNERS]
        run_all(lines, args.jobs, args.reuse)
        run_all([command(MODEL_CONFIG, "model", MODEL_SAMPLE_CORNER, SAMPLES, out=f"model_mismatch.{MODEL_SAMPLE_CORNER}",
                         cores=args.jobs)], 1, args.reuse)
        startup = {}
        for corner in CORNERS:
            startup.update(startup_runs(f"startup.{corner}", corner))

        # start-up over mismatch where the nominal gap is largest
        sample_corner = worst_case(settle_gaps(startup))[0]
        run_all([command(CONFIG, "startup", sample_corner, STARTUP_SAMPLES, [TEST_LOAD, SETTLE_LOAD], "startup_mismatch",
                         args.jobs)], 1, args.reuse)
        startup.update(startup_runs("startup_mismatch", sample_corner, STARTUP_SAMPLES))

        # derive the limits
        gaps = settle_gaps(startup)
        guard = guarded_gap([gap for case, gap in gaps.items() if isinstance(case, str)],
                            sample_figures(startup, gaps)[0])
        limit = sequencer_limit([guard[0]])
        models, samples = collect_models()
        windows, guards = {}, {}
        for load in LOADS:
            error = max([m["error_mv"] for (c, l), m in models.items() if l == load]
                        + [r["error_mv"] for r in samples[load]])
            vouts = [m["vout_model_v"] for (c, l), m in models.items() if l == load]
            span = (max(vouts) - min(vouts)) * 1e3
            guards[load] = (error, span)
            windows[load] = vout_window(error, span)

        write_rtl(args.rtl, limit)
        write_doc(args.doc, startup, sample_corner, gaps, guard, limit, models, samples, windows, guards, args.jobs)
        model_lines, tester = datasheet_blocks(gaps, guard, limit, models, samples, windows)
        replace_block(args.datasheet, "MODEL", model_lines)
        replace_block(args.datasheet, "TESTER", tester)
    except (LimitsError, MeasureError) as error:
        print(f"limits: {error}", file=sys.stderr)
        return 1
    print(f"limits: LIMIT = {limit}, wrote {args.rtl}, {args.doc} and the datasheet's limits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
