"""Prints the datasheet's table of electrical characteristics from a sign-off run.

    python doc/plots/spec_table.py VALUES_CSV > table.md

VALUES_CSV is spec/values.csv of `signoff run signoff/bagstack.toml`. Each cell is the value at
that corner, or the least and greatest where the corner has several (mismatch samples, supplies).
"""
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CONFIGS = ("signoff/bagstack.limits.toml", "signoff/bagstack.toml")


def rows():
    found = []
    for config in CONFIGS:
        with open(ROOT / config, "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    return found


def limit(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "min" in row:
        return f">= {row['min']:g} {unit}"
    return f"<= {row['max']:g} {unit}"


def cell(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def main(path):
    values = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    with open(path) as handle:
        for record in csv.DictReader(handle):
            try:
                number = float(record["value"])
            except ValueError:
                sys.exit(f"{path}: unreadable value {record['value']!r} in row {record['row']}")
            values[record["row"]][record["where"].split()[0]].append(number)
            netlists[record["row"]].add(record["netlist"])
    if not values:
        sys.exit(f"{path}: no rows")

    print("| row | figure | limit | " + " | ".join(CORNERS) + " | netlist |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in rows():
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        measured = values.get(row["name"])
        cells = [cell(measured.get(corner, [])) if measured else "" for corner in CORNERS]
        source = ", ".join(sorted(netlists[row["name"]])) or "not run"
        print(f"| {name} | {row['figure']} | {limit(row)} | " + " | ".join(cells) + f" | {source} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
