#!/usr/bin/env python3
"""Writes the README's results table from a signoff run's spec/values.csv."""
import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

BEGIN = "<!-- results table: written by doc/results.py, do not edit by hand -->"
END = "<!-- end of results table -->"
CORNERS = ("tt", "slow", "fast")

# Rows whose figures the link model makes, from block runs of the schematic at the corner
MODEL_BENCHES = {"model"}

# Benches that no die corner bears on, whose rows are held at tt
NO_CORNERS = {"chan", "logic"}


def number(text):
    value = float(text)
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def worst(row, values):
    if "min" in row and "max" not in row:
        return min(values)
    return max(values)


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def view(bench, netlists):
    if bench in MODEL_BENCHES:
        return "model"
    if bench == "chan":
        return "channel model"
    if bench == "logic":
        return "logic on the model"
    return "/".join(sorted(netlists))


def table(limits, values_csv, run):
    rows = limits["spec"]
    found = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            found[record["row"]][corner].append(float(record["value"]))
            netlists[record["row"]].add(record["netlist"])

    known = {row["name"] for row in rows}
    unknown = sorted(set(found) - known)
    if unknown:
        sys.exit(f"values.csv names rows the limits do not hold: {', '.join(unknown)}")

    lines = [BEGIN, "",
             f"Figures from {run}. A blank cell is a corner the row was not measured at.", "",
             "| Row | Limit | Unit | tt | slow | fast | Status | View | Bench |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        cells = []
        every = []
        for corner in CORNERS:
            values = found[row["name"]].get(corner)
            cells.append(number(worst(row, values)) if values else "")
            every += values or []
        expected = row.get("corners", ["tt"] if bench in NO_CORNERS else list(CORNERS))
        missing = [corner for corner in expected if corner not in found[row["name"]]]
        if not every:
            status = "not measured"
        elif "min" not in row and "max" not in row:
            status = "measured"
        elif not all(holds(row, value) for value in every):
            status = "missed"
        elif missing:
            status = "not measured at " + ", ".join(missing)
        else:
            status = "met"
        stretch = " (stretch)" if row.get("stretch") else ""
        shown = view(bench, netlists[row["name"]]) if found[row["name"]] else "not measured"
        lines.append(f"| {row['name']}{stretch} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {status} | {shown} | {bench} |")
    lines += ["", END]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="words naming the run, for the table's heading")
    parser.add_argument("--config", default="signoff/sucal.toml",
                        help="the configuration; its included limits come first, then its own rows")
    parser.add_argument("--readme", default="README.md")
    arguments = parser.parse_args()

    with open(arguments.config, "rb") as handle:
        config = tomllib.load(handle)
    included = config.get("include", [])
    limits = {"spec": []}
    for path in [included] if isinstance(included, str) else included:
        with open(path, "rb") as handle:
            limits["spec"] += tomllib.load(handle).get("spec", [])
    limits["spec"] += config.get("spec", [])
    text = Path(arguments.readme).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit(f"{arguments.readme} must hold the table's markers once each")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    Path(arguments.readme).write_text(head + table(limits, arguments.values, arguments.run) + tail)


if __name__ == "__main__":
    main()
