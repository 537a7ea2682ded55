"""Result table of the last signoff run, written into README.md."""

import argparse
import csv
import datetime
import json
import subprocess
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BEGIN = "<!-- results: written by python3 -m sasbiq.results -->"
END = "<!-- end of results -->"


def rows(config):
    """The [[spec]] rows of config, those of its included limits first."""
    config = Path(config)
    include = tomllib.loads(config.read_text()).get("include")
    specs = []
    for path in ((Path(include),) if include else ()) + (config,):
        specs += tomllib.loads(path.read_text()).get("spec", [])
    return specs


def limit(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f">= {spec['min']:g}{unit}"
    return f"<= {spec['max']:g}{unit}"


def holds(spec, value):
    return spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf"))


def unmeasured(report, measured):
    """Rows that the run could not measure in full, with the run's own reason."""
    items = json.loads(report.read_text())["checks"]["spec"]["items"]
    return {item["name"]: " ".join(item["text"].split(" see ")[0].split()).rstrip(";")
            for item in items if item["status"] == "error" or item["name"] not in measured}


def point(where):
    """The corner and the --at condition of a values.csv where: ("tt", "ib2=1.25e-05") for "tt ib2=1.25e-05"."""
    corner, _, condition = where.partition(" ")
    return corner, condition


def view(runs, bench, where):
    """sch or ext, from the cells that the run of bench at where simulated.

    signoff marks a run with any schematic cell as schematic, so a run of the
    extracted core with the schematic bias block is read from its netlist. The
    ddcc bench holds the DDCC's own extraction and no core, which is ext too.
    """
    if "sample" in where:
        where = where.split(",")[0] + "_sample_1"

    # signoff names the folder of a point given with --at as tt_ib2_1.25e-05 for "tt ib2=1.25e-05"
    folder = where.replace(" ", "_").replace("=", "_")
    cells = runs / bench / folder / "cells.spice"
    if not cells.is_file():
        sys.exit(f"results: {cells} is missing")
    return "ext" if ", extracted by Magic" in cells.read_text() else "sch"


def read_rows(values_csv, config):
    """The lines of a run's values.csv as dicts, with netlist set to ext or sch from its run folders."""
    values_csv = Path(values_csv)
    benches = {spec["name"]: spec["figure"].split(".")[0] for spec in rows(config)}
    found = []
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in benches:
                sys.exit(f"results: {values_csv} has row {record['row']}, which {config} does not list")
            found.append(dict(record, netlist=view(values_csv.parent, benches[record["row"]], record["where"])))
    return found


def read_values(values_csv, config):
    """[((row, where), (value, view))] from a run's values.csv and its run folders."""
    return [((record["row"], record["where"]), (float(record["value"]), record["netlist"]))
            for record in read_rows(values_csv, config)]


def read_record(path):
    """A committed record of runs/: its figures as read_values gives them, and the run that made it."""
    lines = Path(path).read_text().splitlines()
    header = {}
    for line in lines:
        if line.startswith("# ") and ": " in line:
            key, text = line[2:].split(": ", 1)
            header.setdefault(key, text)
    if "command" not in header or "tree" not in header:
        sys.exit(f"results: {path} names no command or tree")
    body = [line for line in lines if not line.startswith("#")]
    values = []
    for record in csv.DictReader(body):
        try:
            values.append(((record["row"], record["where"]), (float(record["value"]), record["netlist"])))
        except (KeyError, TypeError, ValueError):
            sys.exit(f"results: {path} has an unreadable line {record}")
    if not values:
        sys.exit(f"results: {path} holds no figures")
    return values, f"`{header['command']}` on the tree {header['tree']} ({path})"


def cell(spec, values, where):
    if where != "mismatch" and where not in spec.get("corners", CORNERS):
        return ""
    found = [item for key, item in values if key[0] == spec["name"]
             and (point(key[1])[0] == where or (where == "mismatch" and "sample" in key[1]))]
    if not found:
        return ""
    tags = sorted({tag for _, tag in found})
    text = " / ".join(f"{value:.4g}" for value, _ in found) + f" {'+'.join(tags)}"
    met = all(holds(spec, value) for value, _ in found)
    return text if met else f"{text}, *missed*"


def table(config, values_csv, report, label, schematic=None):
    """The whole run's figures per row and corner, and beside them a
    schematic run's where one is given."""
    values = read_values(values_csv, config)
    errors = unmeasured(report, {key[0] for key, _ in values})
    compared, compared_label = read_record(schematic) if schematic else ([], "")

    intro = f"Figures of {label}."
    if schematic:
        intro += f" Beside them, where it ran, {compared_label}."
    lines = [intro + " sch marks a schematic simulation and ext an extracted layout (the core, or in the "
             "ddcc bench the DDCC alone), a miss is marked *missed*, and a blank cell gave no figure in that run.", "",
             "| row | limit | " + " | ".join(CORNERS) + " | mismatch |",
             "|---|---|" + "---|" * (len(CORNERS) + 1)]
    for spec in rows(config):
        cells = []
        for where in CORNERS + ("mismatch",):
            text = cell(spec, values, where)
            other = cell(spec, compared, where)
            cells.append(f"{text}<br>{other}" if text and other else text or other)
        stretch = " (stretch)" if spec.get("stretch") else ""
        lines.append(f"| {spec['name']}{stretch} | {limit(spec)} | " + " | ".join(cells) + " |")
    if errors:
        lines += ["", "Rows that the run could not measure in full, with its reason; their cells above are blank:", ""]
        lines += [f"- {name}: {reason}" for name, reason in errors.items()]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", type=Path, metavar="RECORD", default=Path("runs/schematic_sasbiq.csv"),
                        help="the record of a schematic run (make record_schematic), shown beside the whole run")
    args = parser.parse_args()
    config = Path("signoff/sasbiq.toml")
    values_csv = Path("build/signoff/sasbiq/spec/values.csv")
    report = Path("build/signoff/sasbiq/report.json")
    for needed in (values_csv, report, args.schematic):
        if not needed.is_file():
            sys.exit(f"results: {needed} is missing; run signoff run {config} first")
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                            check=True).stdout.strip()
    day = datetime.date.fromtimestamp(values_csv.stat().st_mtime).isoformat()
    label = f"`signoff run {config}` on the tree {commit}, {day}"

    readme = Path("README.md")
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("results: README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    readme.write_text(f"{head}{BEGIN}\n{table(config, values_csv, report, label, args.schematic)}\n{END}{tail}")


if __name__ == "__main__":
    main()
