"""Result table of the last signoff run, written into README.md."""

import csv
import datetime
import json
import subprocess
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
NETLIST = {"schematic": "sch", "extracted": "ext"}
BEGIN = "<!-- results: written by python3 -m sasbiq.results -->"
END = "<!-- end of results -->"


def rows(config):
    specs = []
    for path in (Path(tomllib.loads(config.read_text())["include"]), config):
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


def table(config, values_csv, report, label):
    with open(values_csv, newline="") as handle:
        values = [((record["row"], record["where"]), (float(record["value"]), record["netlist"]))
                  for record in csv.DictReader(handle)]
    errors = unmeasured(report, {key[0] for key, _ in values})

    lines = [f"Figures of {label}. sch marks a schematic simulation, a miss is marked *missed*, "
             "and a blank cell gave no figure in that run.", "",
             "| row | limit | " + " | ".join(CORNERS) + " | mismatch |",
             "|---|---|" + "---|" * (len(CORNERS) + 1)]
    for spec in rows(config):
        cells = []
        for where in CORNERS + ("mismatch",):
            found = [item for key, item in values if key[0] == spec["name"]
                     and (key[1] == where or (where == "mismatch" and "sample" in key[1]))]
            if not found:
                cells.append("")
                continue
            netlist = NETLIST.get(found[0][1], found[0][1])
            text = " / ".join(f"{value:.4g}" for value, _ in found) + f" {netlist}"
            met = all(holds(spec, value) for value, _ in found)
            cells.append(text if met else f"{text}, *missed*")
        stretch = " (stretch)" if spec.get("stretch") else ""
        lines.append(f"| {spec['name']}{stretch} | {limit(spec)} | " + " | ".join(cells) + " |")
    if errors:
        lines += ["", "Rows that the run could not measure in full, with its reason; their cells above are blank:", ""]
        lines += [f"- {name}: {reason}" for name, reason in errors.items()]
    return "\n".join(lines)


def main():
    config = Path("signoff/sasbiq.toml")
    values_csv = Path("build/signoff/sasbiq/spec/values.csv")
    report = Path("build/signoff/sasbiq/report.json")
    for needed in (values_csv, report):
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
    readme.write_text(f"{head}{BEGIN}\n{table(config, values_csv, report, label)}\n{END}{tail}")


if __name__ == "__main__":
    main()
