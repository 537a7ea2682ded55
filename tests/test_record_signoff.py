import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VALUES = """row,where,value,unit,netlist
f0,tt,9.45,MHz,schematic
f0,ss_cold,7.65,MHz,schematic
cccii_headroom,tt,139.6,mV,schematic
ddcc_headroom,tt,103.7,mV,schematic
passband_q,tt ib2=1.25e-05,0.46,dB,schematic
lp_offset,"tt, 3sigma of 30 samples",-50.8,mV,schematic
lp_offset,"tt, 3sigma of 30 samples",52.2,mV,schematic
"""
EXTRACTED = "* sasbiq_core, extracted by Magic\n"


def run_folder(top, verdict="OPEN", not_run=()):
    """A made-up run: ac holds the extracted core, ddcc the extracted DDCC and cccii the schematic."""
    folder = top / "sasbiq"
    for bench, where, text in (("ac", "tt", EXTRACTED), ("ac", "ss_cold", EXTRACTED),
                               ("ac", "tt_sample_1", EXTRACTED),
                               ("ac", "tt_ib2_1.25e-05", EXTRACTED), ("offset", "tt_sample_1", EXTRACTED),
                               ("ddcc", "tt", "* sasbiq_ddcc, extracted by Magic\n"),
                               ("cccii", "tt", "* sasbiq_cccii\n")):
        (folder / "spec" / bench / where).mkdir(parents=True, exist_ok=True)
        (folder / "spec" / bench / where / "cells.spice").write_text(text)
    (folder / "spec" / "values.csv").write_text(VALUES)
    report = {"name": "sasbiq", "not_run": list(not_run),
              "checks": {"spec": {"items": [{"name": "f0", "status": "pass", "text": "9.45 MHz"},
                                            {"name": "model_f0", "status": "error",
                                             "text": "there is no [[bench]] named model yet"}]}}}
    if verdict:
        report["verdict"] = verdict
    (folder / "report.json").write_text(json.dumps(report))
    return top


def record(source, runs):
    runs.mkdir(exist_ok=True)
    return subprocess.run([sys.executable, "runs/record_signoff.py", "--from", str(source), "--runs", str(runs),
                           "sasbiq"], cwd=ROOT, capture_output=True, text=True)


def test_whole_run_is_recorded_with_its_netlists(tmp_path):
    result = record(run_folder(tmp_path / "build"), tmp_path / "runs")
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "runs" / "signoff_sasbiq.csv").read_text().splitlines()
    comments = [line for line in lines if line.startswith("# ")]
    assert comments[2] == "# command: signoff run signoff/sasbiq.toml"
    assert comments[3] == "# tree: unknown"
    assert comments[4].startswith("# tree check: the run folder is in no git checkout")
    assert "# not measured: model_f0, there is no [[bench]] named model yet" in comments
    assert lines[len(comments):] == [
        "row,where,value,unit,netlist",
        "f0,tt,9.45,MHz,ext",
        "f0,ss_cold,7.65,MHz,ext",
        "cccii_headroom,tt,139.6,mV,sch",
        "ddcc_headroom,tt,103.7,mV,ext",
        "passband_q,tt ib2=1.25e-05,0.46,dB,ext",
        'lp_offset,"tt, 3sigma of 30 samples",-50.8,mV,ext',
        'lp_offset,"tt, 3sigma of 30 samples",52.2,mV,ext',
    ]


@pytest.mark.parametrize("verdict, not_run, reason", [
    (None, (), "gives no verdict"),
    ("PARTIAL", ("spec", "faults"), "partial run"),
    ("PASS", ("spec",), "partial run"),
])
def test_unfinished_run_is_refused(tmp_path, verdict, not_run, reason):
    result = record(run_folder(tmp_path / "build", verdict, not_run), tmp_path / "runs")
    assert result.returncode == 1
    assert reason in result.stderr
    assert not (tmp_path / "runs" / "signoff_sasbiq.csv").exists()


def test_missing_run_folder_is_refused(tmp_path):
    result = record(tmp_path / "nothing", tmp_path / "runs")
    assert result.returncode == 1
    assert "report.json is missing" in result.stderr


SCHEMATIC_RECORD = """# Figures of every bench of signoff/sasbiq.toml on the schematic, at the locked corners
# command: signoff sim signoff/sasbiq.toml ac --corner tt --schematic --samples 0
# tree: 1234567
row,where,value,unit,netlist
f0,tt,9.58,MHz,sch
passband_q,tt ib2=1.25e-05,0.44,dB,sch
"""


def test_schematic_record_is_read_with_its_run(tmp_path):
    from sasbiq.results import read_record
    path = tmp_path / "schematic_sasbiq.csv"
    path.write_text(SCHEMATIC_RECORD)
    values, label = read_record(path)
    assert values == [(("f0", "tt"), (9.58, "sch")), (("passband_q", "tt ib2=1.25e-05"), (0.44, "sch"))]
    assert "on the tree 1234567" in label and "--schematic" in label


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("# tree: 1234567\n", ""),
    lambda text: text.replace("9.58", "nine"),
    lambda text: text.split("row,")[0],
])
def test_schematic_record_without_tree_or_figures_is_refused(tmp_path, edit):
    from sasbiq.results import read_record
    path = tmp_path / "schematic_sasbiq.csv"
    path.write_text(edit(SCHEMATIC_RECORD))
    with pytest.raises(SystemExit):
        read_record(path)


def test_schematic_record_takes_no_config(tmp_path):
    result = subprocess.run([sys.executable, "runs/record_signoff.py", "--schematic", "sasbiq"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "takes no CONFIG" in result.stderr
