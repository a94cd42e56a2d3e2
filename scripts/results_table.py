"""Write the README's results table from a sign-off run.

    python3 scripts/results_table.py [--report build/signoff/flashstart] [--readme README.md]

Reads the run's report.json and spec/values.csv and the limits of signoff/flashstart.toml and the
files it includes, and replaces the block between the RESULTS_TABLE markers of the README. Each
row gives, at each corner, the worst figure against the row's limit (the least and the greatest
for a row bounded on both sides), whether it was simulated on the schematic or the extracted
layout, and the row's status in that run. A row the run did not measure says so.
"""

import argparse
import csv
import json
import os
import sys
import tomllib

COMMAND_VIEWS = {
    "model": "model against the extracted core",
    "sequencer": "RTL in Icarus",
    "sequencer_flow": "routed sequencer, sky130hd",
}

BEGIN = "<!-- RESULTS_TABLE begin: written by scripts/results_table.py, do not edit -->"
END = "<!-- RESULTS_TABLE end -->"


def load_rows(config):
    """Rows and corners of a configuration and its includes, in order.

    Returns ({name: {"min", "max", "unit"}}, [corner names]).
    """
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows, corners = {}, []
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        more_rows, more_corners = load_rows(path)
        rows.update(more_rows)
        corners += more_corners
    for spec in data.get("spec", []):
        rows[spec["name"]] = {key: spec.get(key) for key in ("min", "max", "unit", "figure", "about")}
    corners += [corner["name"] for corner in data.get("corner", [])]
    return rows, corners


def drawn_benches(config):
    """Benches whose deck holds a cell that the configuration simulates from its layout.

    Returns {bench name: [drawn cells]}.
    """
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    drawn = [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    benches = {}
    for bench in data.get("bench", []):
        if "deck" not in bench:
            continue
        with open(bench["deck"]) as handle:
            text = handle.read()
        cells = [cell for cell in drawn if cell in text]
        if cells:
            benches[bench["name"]] = cells
    return benches


def load_values(path):
    """values.csv -> {row: {corner: ([values], set(netlists))}}"""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        need = {"row", "where", "value", "netlist"}
        if reader.fieldnames is None or not need <= set(reader.fieldnames):
            raise ValueError(f"{path}: expected the columns {sorted(need)}")
        for line in reader:
            corner = line["where"].split()[0].rstrip(",")
            value = float(line["value"])  # a garbled figure must fail, not be dropped
            cell = values.setdefault(line["row"], {}).setdefault(corner, ([], set()))
            cell[0].append(value)
            cell[1].add(line["netlist"])
    return values


def worst(numbers, low, high):
    """The figure that is worst against the limit; both ends for a two-sided limit."""
    if low is not None and high is not None:
        return min(numbers), max(numbers)
    if high is not None:
        return (max(numbers),)
    if low is not None:
        return (min(numbers),)
    raise ValueError("a row without a limit")


def fmt(number):
    return f"{number:.4g}"


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"≥ {fmt(row['min'])}")
    if row["max"] is not None:
        parts.append(f"≤ {fmt(row['max'])}")
    unit = row["unit"] or ""
    return " and ".join(parts) + (f" {unit}" if unit else "")


def statuses(report):
    """Row status from report.json: met, missed, open (on signoff/pending) or stretch."""
    spec = report["checks"]["spec"]
    result = {}
    for item in spec["items"]:
        if item["status"] == "pass":
            result[item["name"]] = "met"
        elif "pending" in item:
            result[item["name"]] = "missed, on signoff/pending: " + item["pending"]
        else:
            result[item["name"]] = "missed"
    for note in spec.get("notes", []):
        if note.startswith("stretch row "):
            name = note.split()[2].rstrip(",")
            result[name] = "stretch, " + ("met" if ", met on" in note else "missed")
    return result


def table(rows, values, status, corners, drawn=None):
    head = "| row | limit | " + " | ".join(corners) + " | view | status |"
    lines = [head, "|" + "---|" * (len(corners) + 4)]
    for name, row in rows.items():
        if name not in status:
            raise ValueError(f"row {name} is not in the run's report")
        cells, views = [], set()
        for corner in corners:
            if name in values and corner in values[name]:
                numbers, netlists = values[name][corner]
                ends = sorted(set(fmt(v) for v in worst(numbers, row["min"], row["max"])), key=float)
                cells.append(" to ".join(ends))
                views |= netlists
            else:
                cells.append("not run")
        view = ", ".join(sorted(views)) if views else "none"
        bench = (row.get("figure") or "").split(".")[0]
        if views and drawn and bench in drawn:
            view = "extracted " + ", ".join(drawn[bench]) + ", other blocks " + view
        if views and bench in COMMAND_VIEWS:
            view = COMMAND_VIEWS[bench]
        state = status[name]
        if not views and state.startswith("missed, "):
            state = "not built" + state[len("missed"):]
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {view} | {state} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--report", default="build/signoff/flashstart")
    parser.add_argument("--config", default="signoff/flashstart.toml")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--run", required=True, help="the run that made the figures, in words")
    args = parser.parse_args(argv)

    with open(os.path.join(args.report, "report.json")) as handle:
        report = json.load(handle)
    rows, corners = load_rows(args.config)
    if not corners:
        raise ValueError("no corners in the configuration")
    values = load_values(os.path.join(args.report, "spec", "values.csv"))
    body = table(rows, values, statuses(report), corners, drawn_benches(args.config))
    notes = [f"- {note}" for note in report["checks"]["spec"].get("notes", [])
             if not note.startswith("stretch row ")]
    block = "\n".join([BEGIN, "", f"Figures of {args.run}; last line `SIGNOFF {report['verdict']}`.", "",
                       body, "", "Notes of the same run:", ""] + notes + ["", END])

    with open(args.readme) as handle:
        text = handle.read()
    if BEGIN in text and END in text:
        text = text[:text.index(BEGIN)] + block + text[text.index(END) + len(END):]
    elif "RESULTS_TABLE" in text:
        text = text.replace("RESULTS_TABLE", block, 1)
    else:
        raise ValueError(f"{args.readme} has no RESULTS_TABLE marker")
    with open(args.readme, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
