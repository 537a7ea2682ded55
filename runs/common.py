"""Shared by the run scripts: the tree's name and the cell instances as the test board places them."""

import functools
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


# what a run reads; the records in runs/ that the scripts write are left out
INPUTS = ("cells", "benches", "layout", "signoff", "sasbiq", "runs/*.py", "runs/*.toml")


def tree():
    """The commit, marked dirty when a file that the runs read differs from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *INPUTS], cwd=ROOT, capture_output=True,
                             text=True, check=True).stdout.strip()
    return f"{commit}-dirty" if changed else commit


def simulate(name, deck, corners, cores=None):
    """Run deck as bench name on top of the sign-off configuration, on the schematic.

    Returns the command line and the text of each corner's ngspice log.
    """
    work = f"build/{name}"
    (ROOT / work).mkdir(parents=True, exist_ok=True)
    (ROOT / work / f"{name}.sp").write_text(deck)
    (ROOT / work / f"{name}.toml").write_text(
        f'include = "signoff/sasbiq.toml"\n[[bench]]\nname = "{name}"\ndeck = "{work}/{name}.sp"\n')
    command = ["signoff", "sim", f"{work}/{name}.toml", name, "--corner", ",".join(corners), "--samples", "0",
               "--schematic", *(["-j", str(cores)] if cores else []), "--out", f"{work}/out"]
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs = {}
    for corner in corners:
        log = ROOT / work / "out" / "spec" / name / corner / "run.log"
        if not log.is_file():
            raise SystemExit(f"{name}: {log.relative_to(ROOT)} is missing")
        logs[corner] = log.read_text()
    return " ".join(command), logs


# each block's shortest bench, and settle, with what it runs
SHORTEST_BENCHES = {
    "ac": "whole filter at the default biases",
    "cccii": "one CCCII at IB = 40, 80 and 160 uA",
    "ddcc": "the DDCC with R1 and its loads",
    "power": "supply power and bias pin headroom",
    "settle": "power-up, burst and quiet at the four bias ends and the default biases",
}

FIGURE_LINE = re.compile(r"(\w+) ([^:]+): (.*)")
FIGURE = re.compile(r"(\w+)=(\S.*)")


def printed_figures(stdout, benches, corners, failures=None):
    """The figures that signoff sim printed, as {(bench, name): {corner: text}}.

    A corner may carry the conditions of an --at list as signoff prints them
    (tt ib1=2e-05 ib2=4e-05). A line that holds no figures stops the script,
    unless failures is a dict, which then takes its text as {(bench, corner): text}.
    """
    figures = {}
    for line in stdout.splitlines():
        found = FIGURE_LINE.fullmatch(line.strip())
        if not found or found[1] not in benches or found[2] not in corners:
            continue
        items = [FIGURE.fullmatch(item) for item in found[3].split(", ")]
        if not all(items):
            if failures is None:
                raise SystemExit(f"cannot read {line!r}")
            failures[(found[1], found[2])] = found[3]
            continue
        for item in items:
            figures.setdefault((found[1], item[1]), {})[found[2]] = item[2]
    return figures


# where each cell sits in the board's sasbiq instance
PLACES = {
    "xdut.xcore.xddcc": "sasbiq_ddcc",
    "xdut.xcore.xcccii1": "sasbiq_cccii",
    "xdut.xcore.xcccii2": "sasbiq_cccii",
    "xdut.xbias": "sasbiq_bias",
}
PARENTS = {"xdut": "sasbiq", "xdut.xcore": "sasbiq_core"}

# terminal count of each kit device the cells use
TERMINALS = {"sky130_fd_pr__res_high_po": 3, "sky130_fd_pr__cap_mim_m3_1": 2}


class Instance:
    def __init__(self, place, name, nodes, model, sizes, top):
        self.place = place
        self.name = name
        self.nodes = nodes
        self.model = model
        self.sizes = sizes
        self.top = top

    @property
    def path(self):
        return f"{self.place}.{self.name.lower()}"

    @property
    def is_mos(self):
        return "fet" in self.model


@functools.cache
def lines(cell):
    return [line.split(";")[0].split() for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines()]


def ports(cell):
    for parts in lines(cell):
        if parts[:2] == [".subckt", cell]:
            return parts[2:]
    raise SystemExit(f"netlist: no .subckt {cell} in cells/{cell}.spice")


def top_net(place, net):
    """The board's name for net of the cell placed at place, for nets that are ports."""
    while place in PLACES or place in PARENTS:
        cell = PLACES.get(place) or PARENTS[place]
        if net not in ports(cell) or place == "xdut":
            break
        parent, _, name = place.rpartition(".")
        connections = next((parts[1:] for parts in lines(PARENTS[parent]) if parts and parts[0].lower() == name),
                           None)
        if connections is None:
            raise SystemExit(f"netlist: no instance {name} in {PARENTS[parent]}")
        net = connections[ports(cell).index(net)]
        place = parent
    return net


def instances():
    found = []
    for place, cell in PLACES.items():
        for parts in lines(cell):
            if not parts or not parts[0].upper().startswith("X"):
                continue
            words = [part for part in parts[1:] if "=" not in part]
            model = words[-1]
            count = 4 if "fet" in model else TERMINALS.get(model)
            if count is None or len(words) != count + 1:
                raise SystemExit(f"netlist: cannot read {parts[0]} in {cell}: {' '.join(parts)}")
            sizes = {key: float(value) for key, value in (part.split("=") for part in parts[1:] if "=" in part)}
            top = [top_net(place, node) for node in words[:-1]]
            found.append(Instance(place, parts[0], words[:-1], model, sizes, top))
    return found
