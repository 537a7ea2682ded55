"""Copy the figures of the last whole signoff run into runs/signoff_CONFIG.csv,
or run the same benches on every cell's schematic into runs/schematic_sasbiq.csv.

    python3 runs/record_signoff.py [--from build/signoff] [CONFIG ...]
    python3 runs/record_signoff.py --schematic [-j CORES]
"""

import argparse
import csv
import datetime
import hashlib
import io
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sasbiq.results import read_rows, rows as spec_rows, unmeasured  # noqa: E402

sys.path.insert(0, str(ROOT / "runs"))
from common import tree  # noqa: E402

CONFIGS = ("sasbiq", "sasbiq_core")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SCHEMATIC_OUT = "build/schematic"
COLUMNS = ("row", "where", "value", "unit", "netlist")
HISTORY = 300

NETLIST = ("ext is the extracted core (sasbiq_core from make layout, parasitics c) with the bias block schematic, "
           "or in the ddcc bench the DDCC's own extraction, "
           "sch is every cell's schematic, row by row as the cells.spice of each bench's run folder shows")


class RecordError(Exception):
    pass


def whole_run(folder):
    """report.json of a run folder that holds a whole signoff run, or RecordError."""
    report_path = folder / "report.json"
    values = folder / "spec" / "values.csv"
    if not report_path.is_file():
        raise RecordError(f"{report_path} is missing")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{report_path} is not JSON: {error}") from None
    if not report.get("verdict"):
        raise RecordError(f"{report_path} gives no verdict, so the run did not finish")
    if report["verdict"] == "PARTIAL" or report.get("not_run", ["(no not_run list)"]):
        skipped = ", ".join(report.get("not_run", [])) or "(no not_run list)"
        raise RecordError(f"{report_path} is of a partial run (verdict {report['verdict']}, not run: {skipped})")
    if "spec" not in report.get("checks", {}):
        raise RecordError(f"{report_path} has no spec check")
    if not values.is_file():
        raise RecordError(f"{values} is missing")
    return report


def git(checkout, *arguments):
    return subprocess.run(["git", "-C", str(checkout), *arguments], capture_output=True, text=True)


def table(rows):
    """The record's rows under its header line, as CSV."""
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        writer.writerow([row[column] for column in COLUMNS])
    return text.getvalue()


def run_tree(folder, report):
    """Which commit the run was of, and how that is known, as far as its input hashes and start time tell."""
    started = (folder / ".signoff") if (folder / ".signoff").is_file() else folder / "report.json"
    start = datetime.datetime.fromtimestamp(started.stat().st_mtime, datetime.timezone.utc)
    tracked = {path: digest for path, digest in report.get("inputs", {}).items() if not path.startswith("build/")}
    found = git(folder, "rev-parse", "--show-toplevel")
    if found.returncode or not tracked:
        return "unknown", "the run folder is in no git checkout, or report.json hashes no tracked file"
    checkout = Path(found.stdout.strip())
    history = git(checkout, "log", "--first-parent", f"--max-count={HISTORY}", "--format=%h %ct", "HEAD")
    if history.returncode:
        return "unknown", f"git log failed in the checkout that ran it ({history.stderr.strip()})"

    digests = {}

    def matches(commit):
        listing = git(checkout, "ls-tree", commit, "--", *tracked)
        blobs = {line.split("\t")[1]: line.split()[2] for line in listing.stdout.splitlines()}
        for path, digest in tracked.items():
            if path not in blobs:
                return False
            if blobs[path] not in digests:
                content = subprocess.run(["git", "-C", str(checkout), "cat-file", "blob", blobs[path]],
                                         capture_output=True, check=True).stdout
                digests[blobs[path]] = hashlib.sha256(content).hexdigest()
            if digests[blobs[path]] != digest:
                return False
        return True

    # the newest commit made before the run began, then back while the files stay the same
    commits = [line.split() for line in history.stdout.splitlines()]
    before = [commit for commit, when in commits if int(when) <= start.timestamp()]
    newest = next((commit for commit in before if matches(commit)), None)
    if newest is None:
        return "unknown", (f"no commit of the checkout made before the run began ({start:%Y-%m-%d %H:%M} UTC) "
                           f"has every file that report.json hashes")
    oldest = newest
    for commit in before[before.index(newest) + 1:]:
        if not matches(commit):
            break
        oldest = commit
    same = f", and so do those of every commit back to {oldest}" if oldest != newest else ""
    return newest, (f"the newest commit made before the run began ({start:%Y-%m-%d %H:%M} UTC) whose files match "
                    f"every input hash in report.json{same}. report.json hashes the GDS that make layout drew, "
                    f"not the layout scripts")


def record(name, source, config, command):
    folder = source / name
    report = whole_run(folder)
    values = folder / "spec" / "values.csv"
    rows = read_rows(values, config)
    # report.json lists the configuration's own checks among its items, such as its corners
    names = [spec["name"] for spec in spec_rows(config)]
    missing = {row: reason for row, reason in unmeasured(folder / "report.json", {row["row"] for row in rows}).items()
               if row in names}
    written = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime, datetime.timezone.utc)

    text = io.StringIO()
    text.write(f"# Figures of the last whole signoff run of {config}\n")
    text.write(f"# written by: make record_signoff ({command})\n")
    text.write(f"# command: signoff run {config}\n")
    commit, basis = run_tree(folder, report)
    text.write(f"# tree: {commit}\n")
    text.write(f"# tree check: {basis}\n")
    text.write(f"# verdict: {report['verdict']}, report.json of {written:%Y-%m-%d %H:%M} UTC, "
               f"recorded on the tree {tree()}\n")
    text.write(f"# netlist: {NETLIST}\n")
    for row, reason in missing.items():
        text.write(f"# not measured: {row}, {reason}\n")
    return text.getvalue() + table(rows)


def schematic_run(cores):
    """Every bench of signoff/sasbiq.toml that a row reads, on the schematic at the locked corners."""
    config = "signoff/sasbiq.toml"
    benches = sorted({spec["figure"].split(".")[0] for spec in spec_rows(config)
                      if not spec.get("samples")})
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(CORNERS), "--schematic",
               "--samples", "0", "-j", str(cores), "--out", SCHEMATIC_OUT]
    started = tree()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    values = ROOT / SCHEMATIC_OUT / "spec" / "values.csv"
    if not values.is_file():
        raise RecordError(f"{' '.join(command)} wrote no values.csv (exit {result.returncode}): "
                          f"{result.stderr.strip()[-300:]}")
    rows = read_rows(values, config)
    found = {row["row"] for row in rows}
    missing = [spec["name"] for spec in spec_rows(config) if spec["name"] not in found and not spec.get("samples")]

    text = io.StringIO()
    text.write(f"# Figures of every bench of {config} on the schematic, at the locked corners\n")
    text.write("# written by: make record_schematic (python3 runs/record_signoff.py --schematic)\n")
    text.write(f"# command: {' '.join(command)}\n")
    text.write(f"# tree: {started}\n")
    text.write(f"# exit: {result.returncode} (1 where a row is missed at some corner), "
               f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC\n")
    text.write("# netlist: sch is every cell's schematic, as the cells.spice of each bench's run folder shows\n")
    for row in missing:
        text.write(f"# not measured: {row}\n")
    return text.getvalue() + table(rows)


def main():
    parser = argparse.ArgumentParser(prog="python3 runs/record_signoff.py", description=__doc__.splitlines()[0])
    parser.add_argument("configs", nargs="*", metavar="CONFIG", help="sasbiq, sasbiq_core or both (the default)")
    parser.add_argument("--from", dest="source", type=Path, default=Path("build/signoff"),
                        help="the folder that holds the run folders of signoff run")
    parser.add_argument("--runs", type=Path, default=ROOT / "runs", help="where the records go")
    parser.add_argument("--schematic", action="store_true",
                        help="run the benches on the schematic and record them, in place of a whole run")
    parser.add_argument("-j", dest="cores", default="4", help="signoff sim's parallel runs, with --schematic")
    args = parser.parse_args()
    if args.schematic:
        if args.configs:
            parser.error("--schematic records signoff/sasbiq.toml alone and takes no CONFIG")
        os.chdir(ROOT)
        try:
            text = schematic_run(args.cores)
        except RecordError as error:
            print(f"record_signoff: schematic: {error}; nothing is recorded", file=sys.stderr)
            return 1
        path = args.runs.resolve() / "schematic_sasbiq.csv"
        path.write_text(text)
        print(f"record_signoff: wrote {path}")
        return 0
    configs = args.configs or CONFIGS
    for name in configs:
        if name not in CONFIGS:
            parser.error(f"{name} is not one of {', '.join(CONFIGS)}")
    source, runs = args.source.resolve(), args.runs.resolve()
    os.chdir(ROOT)

    command = " ".join(["python3 runs/record_signoff.py", *sys.argv[1:]])
    records = {}
    for name in configs:
        try:
            records[name] = record(name, source, f"signoff/{name}.toml", command)
        except RecordError as error:
            print(f"record_signoff: {name}: {error}; nothing is recorded", file=sys.stderr)
            return 1
    for name, text in records.items():
        path = runs / f"signoff_{name}.csv"
        path.write_text(text)
        print(f"record_signoff: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
