"""Datasheet's electrical characteristics from a sign-off run"""

import argparse
import json
import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import results_table  # noqa: E402

BEGIN = ".. CHARACTERISTICS begin: written by scripts/datasheet_tables.py, do not edit"
END = ".. CHARACTERISTICS end"


def fmt(number):
    return f"{number:.4g}"


def spread(numbers):
    """Least, median and greatest, shown once where they agree."""
    low, middle, high = min(numbers), statistics.median(numbers), max(numbers)
    shown = [fmt(low), fmt(middle), fmt(high)]
    if len(set(shown)) == 1:
        return shown[0]
    return " / ".join(shown)


def view_of(name, row, values, drawn):
    bench = (row.get("figure") or "").split(".")[0]
    if bench in results_table.COMMAND_VIEWS:
        return results_table.COMMAND_VIEWS[bench]
    views = set()
    for numbers_and_views in values.get(name, {}).values():
        views |= numbers_and_views[1]
    if not views:
        return "none"
    if bench in drawn:
        return "extracted " + ", ".join(drawn[bench]) + ", other blocks schematic"
    return ", ".join(sorted(views))


def table(rows, values, status, corners, drawn):
    head = ["row", "conditions"] + corners + ["limit", "view", "status"]
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: auto", ""]
    body = []
    for name, row in rows.items():
        if name not in status:
            raise ValueError(f"row {name} is not in the run's report")
        cells = []
        for corner in corners:
            if name in values and corner in values[name]:
                cells.append(spread(values[name][corner][0]))
            else:
                cells.append("not run")
        state = status[name]
        if name not in values and state.startswith("missed, "):
            state = "not built" + state[len("missed"):]
        body.append([name, row.get("about") or ""] + cells
                    + [results_table.limit_text(row), view_of(name, row, values, drawn), state])
    for line in [head] + body:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}" for cell in line[1:]]
    return lines


def load_run(report_dir, config):
    with open(os.path.join(report_dir, "report.json")) as handle:
        report = json.load(handle)
    rows, corners = results_table.load_rows(config)
    if not corners:
        raise ValueError(f"no corners in {config}")
    values = results_table.load_values(os.path.join(report_dir, "spec", "values.csv"))
    return report, rows, corners, values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--report", default="build/signoff/flashstart")
    parser.add_argument("--config", default="signoff/flashstart.toml")
    parser.add_argument("--core-report", default="build/signoff/ldo_core")
    parser.add_argument("--core-config", default="signoff/ldo_core.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    parser.add_argument("--run", required=True, help="the run that made the figures, in words")
    args = parser.parse_args(argv)

    # main configuration, then the drawn core on its own
    report, rows, corners, values = load_run(args.report, args.config)
    block = [BEGIN, "", f"Figures of {args.run}; its last line was ``SIGNOFF {report['verdict']}``.", ""]
    block += table(rows, values, results_table.statuses(report), corners,
                   results_table.drawn_benches(args.config))
    core_report, core_rows, core_corners, core_values = load_run(args.core_report, args.core_config)
    block += ["", "The drawn regulation core on its own, extracted, in the same run "
              f"(``signoff run {args.core_config}``, last line ``SIGNOFF {core_report['verdict']}``):", ""]
    core_drawn = {bench: ["ldo_core"] for bench in results_table.drawn_benches(args.core_config)}
    block += table(core_rows, core_values, results_table.statuses(core_report), core_corners,
                   core_drawn)
    block += ["", END]

    with open(args.datasheet) as handle:
        text = handle.read()
    if BEGIN not in text or END not in text:
        raise ValueError(f"{args.datasheet} has no CHARACTERISTICS markers")
    text = text[:text.index(BEGIN)] + "\n".join(block) + text[text.index(END) + len(END):]
    with open(args.datasheet, "w") as handle:
        handle.write(text)
    print(f"datasheet_tables: wrote {len(rows) + len(core_rows)} rows into {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
