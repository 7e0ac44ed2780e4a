#!/usr/bin/env python3
"""Markdown results table of one `signoff run` of the converter, for the README and the datasheet.

Usage: results_table.py BUILD_SIGNOFF_FOLDER    (for example build/signoff/sound_step of a CI run)
Figures come from the run's spec/values.csv and each row's status from its spec/table.md.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "slow_cold", "fast_hot"]
# rows with more values than this at a corner show their range
MOST_LISTED = 16
MODEL_ROWS = {"model_inl", "model_dnl", "model_seam", "model_seam_untrimmed", "model_noise", "model_sndr"}


def rows():
    found = []
    for path in (ROOT / "signoff/sound_step.limits.toml", ROOT / "signoff/sound_step.toml"):
        found += tomllib.loads(path.read_text()).get("spec", [])
    return found


def limit(row):
    parts = []
    if "min" in row and "max" in row and row["min"] == -row["max"]:
        return f"±{row['max']:g}"
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return ", ".join(parts)


def source(name):
    if name == "model_agreement":
        return "transistors and model"
    if name in MODEL_ROWS:
        return "model"
    if name.startswith("flow_"):
        return "routed layout"
    if name.startswith("logic_"):
        return "RTL"
    return "transistors"


def number(value):
    value = float(value)
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.0f}"


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    folder = Path(sys.argv[1]) / "spec"
    values, statuses = {}, {}
    with open(folder / "values.csv", newline="") as handle:
        for item in csv.DictReader(handle):
            values.setdefault(item["row"], []).append((item["where"], item["value"], item["unit"]))
    for line in (folder / "table.md").read_text().splitlines()[2:]:
        # a description may hold an escaped "|"
        cells = [cell.strip().replace("\x00", "|") for cell in line.replace("\\|", "\x00").strip().strip("|").split("|")]
        if len(cells) == 8:
            statuses[cells[0]] = cells[7]
    print("| Row | Limit | Unit | tt | slow_cold | fast_hot | Source | Status |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows():
        name = row["name"]
        seen = values.get(name, [])
        unit = next((item[2] for item in seen if item[2]), row.get("unit", ""))
        columns = []
        for corner in CORNERS:
            here = [(where, value) for where, value, _ in seen if where.split()[0] == corner]
            if len(here) == 1 and here[0][0] == corner:
                columns.append(number(here[0][1]))
            elif len(here) > MOST_LISTED:
                numbers = [float(value) for _, value in here]
                samples = {where.split(" ", 1)[1] for where, _ in here if " " in where}
                columns.append(f"{number(min(numbers))} to {number(max(numbers))} ({len(numbers)} values, "
                               f"{len(samples)} samples)")
            else:
                columns.append(", ".join(f"{number(value)} ({where.split(' ', 1)[1]})" if " " in where else number(value)
                                         for where, value in here))
        status = statuses.get(row.get("about", ""), "")
        status = re.sub(r" on the schematic", "", status)
        label = name + (" (own)" if row in own else "")
        print(f"| {label} | {limit(row)} | {unit} | {' | '.join(columns)} | {source(name)} | {status} |")


own = tomllib.loads((ROOT / "signoff/sound_step.toml").read_text()).get("spec", [])

if __name__ == "__main__":
    main()
