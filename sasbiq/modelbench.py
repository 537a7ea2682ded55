"""Model bench: block benches at one corner, the model built from them, and the whole filter beside it."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model
from .measure import MeasureError, bandpass
from .raw import RawFileError, read_raw

ROOT = Path(__file__).resolve().parents[1]
CCCII_CURRENTS = ("12.5", "20", "40", "80", "100", "160")
COMPARED_IB2 = ("12.5", "40", "100")
FIGURE = re.compile(r"^\s*(\w[\w.-]*) = (\S+)\s*$")
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)


class BenchError(Exception):
    pass


# decks on the sign-off netlist

def subcircuits(netlist):
    return {line.split()[1].lower() for line in Path(netlist).read_text().splitlines()
            if line.lower().startswith(".subckt")}


def expand(path, cells):
    """A deck's body with its includes read in, less the cells that the sign-off netlist already holds."""
    lines = []
    for line in Path(path).read_text().splitlines():
        found = INCLUDE.match(line)
        if not found:
            lines.append(line)
            continue
        included = Path(found[1].replace("$ROOT", str(ROOT)))
        if not included.is_file():
            raise BenchError(f"{path}: include {found[1]} is missing")
        defined = subcircuits(included)
        if defined and defined <= cells:
            continue
        lines += expand(included, cells)
    return lines


def compose(deck, header, netlist):
    title, *body = expand(ROOT / deck, subcircuits(netlist))
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, ""])


def simulate(name, deck, header, netlist, folder, done=None):
    """Run one deck in folder and return the figures that it printed."""
    (folder / f"{name}.sp").write_text(compose(deck, header, netlist))
    result = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = folder / f"{name}.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice exit {result.returncode}" + (f", {errors[0].strip()}" if errors else ""))
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                raise BenchError(f"{name}: cannot read {line.strip()!r}") from None
    if done and figures.get(done) != 1:
        raise BenchError(f"{name}: the deck did not finish, see {log}")
    return figures


def spectrum(path):
    try:
        raw = read_raw(path, ("frequency", "onoise_spectrum"))
    except RawFileError as error:
        raise BenchError(str(error)) from None
    return np.real(raw.scale), np.real(raw.vector("onoise_spectrum"))


# wiring of the drawn core

def wiring(netlist):
    """Capacitance from each model node to the core's own nets in the core's netlist.

    Capacitance to a block's inner nets is left out. The DDCC's block bench
    simulates its own extraction, which holds its share, and the CCCII's
    follower sources track Y, so what couples to them carries little current.
    """
    totals = dict.fromkeys(model.WIRE_NETS, 0.0)
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "sasbiq_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC" and len(words) >= 4:
            try:
                value = float(words[3])
            except ValueError:
                raise BenchError(f"netlist: cannot read the capacitor {line.strip()!r}") from None
            for net, other in ((words[1], words[2]), (words[2], words[1])):
                if net in totals and not other.startswith(("xddcc_", "xcccii1_", "xcccii2_")):
                    totals[net] += value
    return totals


# parameter record

def figures_record(cccii, ddcc, passives, environment):
    return {
        "corner": environment["SIGNOFF_CORNER"],
        "temp": float(environment["SIGNOFF_TEMP"]),
        "vdd": float(environment["SIGNOFF_VDD"]),
        "cccii": {current: {"y_level": cccii[f"y_level_{current}"],
                            "shifts": {shift: {key: cccii[f"{key}_{current}_{shift}"] for key in model.CCCII_KEYS}
                                       for shift in model.SHIFTS}}
                  for current in CCCII_CURRENTS},
        "ddcc": {key: ddcc[key] for key in model.DDCC_KEYS},
        "passives": {key: passives[key] for key in model.PASSIVE_KEYS},
    }


def parameters(header, netlist, folder, environment):
    cccii = simulate("cccii", "benches/model_cccii.sp", header, netlist, folder, "cccii_done")
    ddcc = simulate("ddcc", "benches/model_ddcc.sp", header, netlist, folder, "ddcc_done")
    passives = simulate("passives", "benches/model_passives.sp", header, netlist, folder, "passives_done")

    freq, x_noise = spectrum(folder / "ddcc_x_noise.raw")
    try:
        record = figures_record(cccii, ddcc, passives, environment)
    except KeyError as error:
        raise BenchError(f"a block bench printed no {error.args[0]}") from None
    record.update({
        "wiring": wiring(netlist),
        "noise": {"freq_hz": freq.tolist(), "ddcc_x": x_noise.tolist(),
                  "ddcc_zp": spectrum(folder / "ddcc_zp_noise.raw")[1].tolist(), "cccii_zp": {}, "cccii_zn": {}},
    })
    for current in CCCII_CURRENTS:
        for side in ("zp", "zn"):
            other, values = spectrum(folder / f"cccii_{side}_noise_{current}.raw")
            if other.shape != freq.shape or not np.allclose(other, freq):
                raise BenchError(f"cccii {side} noise at {current} uA is on another frequency grid")
            record["noise"][f"cccii_{side}"][current] = values.tolist()
    return model.check_record(record, "model bench")


def main():
    try:
        environment = {key: os.environ[key] for key in
                       ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
                        "SIGNOFF_VDD")}
    except KeyError as error:
        print(f"model bench: {error.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 1
    folder = Path(environment["SIGNOFF_DIR"])
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    try:
        record = parameters(header, netlist, folder, environment)
        (folder / "params.json").write_text(json.dumps(record, indent=1) + "\n")

        simulate("qtune", "benches/qtune.sp", header, netlist, folder)
        errors = []
        lines = []
        for bias in COMPARED_IB2:
            try:
                f0, q, _ = bandpass(read_raw(folder / f"qtune_{bias}.raw", ("v(bp)", "v(vin)")))
            except (MeasureError, RawFileError) as error:
                raise BenchError(f"filter at IB2 = {bias} uA: {error}") from None
            predicted_f0, predicted_q, _ = model.Filter(record, model.DEFAULT_IB1, float(bias) * 1e-6).f0_q()
            errors.append(abs(predicted_f0 / f0 - 1) * 100)
            tag = bias.replace(".", "p")
            lines += [f"f0_model_{tag}_mhz = {predicted_f0 / 1e6:.5g}", f"f0_filter_{tag}_mhz = {f0 / 1e6:.5g}",
                      f"q_model_{tag} = {predicted_q:.5g}", f"q_filter_{tag} = {q:.5g}"]
    except (BenchError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"f0_error_pct = {max(errors):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
