import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


def run_deck(directory, deck, raw_name, ascii=False, **params):
    """Run a deck from tests/cases with the given .param values, return its raw file."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)

    text = (CASES / deck).read_text()
    if ascii:
        assert "set filetype=binary" in text
        text = text.replace("set filetype=binary", "set filetype=ascii")
    (directory / "deck.cir").write_text(text)
    (directory / "params.spice").write_text(
        ".param " + " ".join(f"{name}={value}" for name, value in params.items()) + "\n")

    output = directory / "out.raw"
    output.unlink(missing_ok=True)
    result = subprocess.run([ngspice, "-b", "deck.cir"], cwd=directory, capture_output=True, text=True)
    if result.returncode or not output.is_file():
        pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
    return output.replace(directory / raw_name)


def vector_type(name):
    if name in ("time", "frequency"):
        return name
    if name.startswith(("onoise", "inoise")):
        return "voltage-density"
    return "voltage" if name.startswith("v(") else "notype"


def write_raw(path, plotname, vectors, ascii=False):
    """Write one plot in ngspice's raw format, the first vector being the scale."""
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    complex_data = any(np.iscomplexobj(column) for column in columns)
    points = len(columns[0])
    header = [
        "Title: sasbiq test data",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ] + [f"\t{index}\t{name}\t{vector_type(name)}" for index, name in enumerate(names)]

    table = np.column_stack([column.astype(complex if complex_data else float) for column in columns])
    if not ascii:
        body = (table.view(float) if complex_data else table).astype("<f8").tobytes()
        Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
        return Path(path)

    def text(value):
        return f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value:.15e}"
    rows = []
    for point, row in enumerate(table):
        rows.append(f" {point}\t" + "\n\t".join(text(value) for value in row) + "\n")
    Path(path).write_text("\n".join(header) + "\nValues:\n" + "\n".join(rows))
    return Path(path)


def biquad(freq, f0, q):
    """Low-pass, band-pass and high-pass responses of an ideal biquad."""
    s = 1j * np.asarray(freq) / f0
    denominator = s * s + s / q + 1
    return 1 / denominator, (s / q) / denominator, s * s / denominator


def write_bandpass(path, f0, q, points=50, decades=(2, 10), **extra):
    freq = np.logspace(decades[0], decades[1], (decades[1] - decades[0]) * points + 1)
    vin = np.full(freq.shape, 1 + 0j)
    vectors = {"frequency": freq.astype(complex), **{name: make(freq) for name, make in extra.items()},
               "v(bp)": biquad(freq, f0, q)[1], "v(vin)": vin}
    return write_raw(path, "AC Analysis", vectors)


def run_cli(bench, directory, *options):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    where = ["--dir", str(directory)] if directory else []
    return subprocess.run([sys.executable, "-m", "sasbiq.measure", bench, *where, *options],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        values[name] = float(value)
    return values
