"""Run each block's shortest bench, and settle, at the crossing corners.

The corners are those of runs/crossings.toml, which adds them to the sign-off
configuration. Writes runs/crossings.md.

    python3 runs/crossings.py [-j CORES]
"""

import argparse
import csv
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sasbiq.results import holds, limit, rows as spec_rows  # noqa: E402

sys.path.insert(0, str(ROOT / "runs"))
from common import SHORTEST_BENCHES as BENCHES, printed_figures, tree  # noqa: E402

CONFIG = "runs/crossings.toml"


def main():
    parser = argparse.ArgumentParser(prog="python3 runs/crossings.py", description=__doc__)
    parser.add_argument("-j", dest="cores", default="2")
    args = parser.parse_args()

    os.chdir(ROOT)
    corners = tomllib.loads((ROOT / CONFIG).read_text())["corner"]
    names = [corner["name"] for corner in corners]
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(names), "--samples", "0",
               "-j", args.cores, "--out", "build/crossings"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    failures = {}
    figures = printed_figures(result.stdout, BENCHES, names, failures)

    missing = [(bench, corner) for bench in BENCHES for corner in names
               if not any(key[0] == bench and corner in values for key, values in figures.items())]
    text = [
        "# Crossing corners",
        "",
        f"Written by `python3 runs/crossings.py`, which ran `{' '.join(command)}` on the extracted core, with the "
        f"bias block and the cccii bench's CCCII schematic, of the tree {tree()} "
        f"(exit status {result.returncode}). The corners are those of runs/crossings.toml:",
        "",
        "| corner | process | vdd (V) | temp (C) | res and cap |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                    f"{corner.get('res', 'typical')} |")
    text += ["", "Benches: " + ", ".join(f"{bench} ({about})" for bench, about in BENCHES.items()) + ".", ""]
    if missing:
        text += ["Runs that printed no figures, so the bench failed there, with what signoff printed:", ""]
        text += [f"- {bench} at {corner}" + (f": {failures[(bench, corner)]}" if (bench, corner) in failures else "")
                 for bench, corner in missing]
        text.append("")

    row_values = {}
    with open(ROOT / "build" / "crossings" / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            row_values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    text += ["## Rows", "",
             "Every row of the sign-off configuration whose bench ran, at these corners, from the run's values.csv. "
             "f0_typical and power are bound to tt alone in the specification and are printed for reference only, "
             "and a row read at several points gives them in the order of its at list.",
             "", "| row | limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for spec in spec_rows(ROOT / "signoff" / "sasbiq.toml"):
        if spec["name"] not in row_values:
            continue
        cells = []
        for corner in names:
            # a row with an at list holds one value per point, under "corner point"
            found = [value for where, value in row_values[spec["name"]].items()
                     if where == corner or where.startswith(corner + " ")]
            text_values = " / ".join(f"{value:.4g}" for value in found)
            missed = not all(holds(spec, value) for value in found)
            cells.append(text_values + (", *missed*" if found and missed else ""))
        text.append(f"| {spec['name']} | {limit(spec)} | " + " | ".join(cells) + " |")

    text += ["", "## Figures", "", "| figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for (bench, name), values in figures.items():
        text.append(f"| {bench}.{name} | " + " | ".join(values.get(c, "") for c in names) + " |")
    text.append("")
    (ROOT / "runs" / "crossings.md").write_text("\n".join(text))
    print("\n".join(text))
    if missing:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
