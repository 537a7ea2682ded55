"""The datasheet, doc/datasheet.md and its plots, from the records in runs/."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator, NullLocator  # noqa: E402

from .measure import THD_F0_LEVELS  # noqa: E402
from .results import CORNERS, holds, limit, point, rows as spec_rows  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_IB1 = 80.0
DEFAULT_IB2 = 40.0
PLOT_BYTES = 150_000
DPI = 100
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
THD_LOW_HZ = 1e6
THD_OUTPUTS = ("lp", "bp", "hp")

# the columns of each record, keys (what a row is at) before figures
SWEEPS = {
    "responses": (("corner", "freq_hz"), ("lp_db", "bp_db", "hp_db")),
    "f0_ib1": (("corner", "ib1_ua", "ib2_ua"), ("f0_mhz", "q", "model_f0_mhz", "model_q")),
    "q_ib2": (("corner", "ib1_ua", "ib2_ua"), ("f0_mhz", "q", "model_f0_mhz", "model_q")),
    "thd_amplitude": (("corner", "freq_hz", "amp_vpp"), tuple(f"{name}_thd_db" for name in THD_OUTPUTS)),
    "noise_spectrum": (("corner", "freq_hz"), ("vn_nv_rthz", "model_nv_rthz")),
    "mismatch_tt": (("sample",), ("f0_mhz", "lp_offset_mv")),
}
SIGNOFF_COLUMNS = ("row", "where", "value", "unit", "netlist")
NEEDED_NOTES = ("written by", "command", "tree", "netlist")
NOTE_LINE = re.compile(r"# ([a-z][a-z0-9 _]*): (\S.*)")


class DatasheetError(Exception):
    pass


@dataclass
class Record:
    path: Path
    label: str
    notes: dict
    rows: list = field(default_factory=list)

    def note(self, key):
        return " ".join(self.notes[key])

    @property
    def source(self):
        return f"{self.label} (written by `{self.note('written by')}`, tree {self.note('tree')})"

    @property
    def failed(self):
        return [row for row in self.rows if row.get("status", "ok") != "ok"]


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def read_record(path, label, columns, keys=(), figures=()):
    """A record's comment notes and rows; any line it cannot read is an error."""
    if not path.is_file():
        raise DatasheetError(f"{label} is missing, so the datasheet cannot be made")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise DatasheetError(f"{label}:1: a record begins with a '# ' title line")

    # comment lines
    notes = {}
    number_of_comments = 1
    for line in lines[1:]:
        if not line.startswith("#"):
            break
        if not line.startswith("# ") or not line[2:].strip():
            raise DatasheetError(f"{label}:{number_of_comments + 1}: cannot read comment line {line!r}, "
                                 f"which should begin with '# ' and say something")
        found = NOTE_LINE.fullmatch(line.rstrip())
        if found:
            notes.setdefault(found[1], []).append(found[2])
        number_of_comments += 1
    needed = NEEDED_NOTES + (("model",) if any(name.startswith("model_") for name in columns) else ())
    missing = [key for key in needed if key not in notes]
    if missing:
        raise DatasheetError(f"{label}: no '# {missing[0]}:' line among its comments")

    # header
    header_at = number_of_comments
    if header_at >= len(lines):
        raise DatasheetError(f"{label}: no header line after the comments")
    if lines[header_at].strip() != ",".join(columns):
        raise DatasheetError(f"{label}:{header_at + 1}: header {lines[header_at]!r}, expected {','.join(columns)!r}")
    record = Record(path, label, notes)

    # rows
    seen = {}
    for index, line in enumerate(lines[header_at + 1:], start=header_at + 2):
        where = f"{label}:{index}"
        cells = next(csv.reader([line])) if line.strip() else []
        if len(cells) != len(columns):
            raise DatasheetError(f"{where}: {len(cells)} fields where the header has {len(columns)}: {line!r}")
        row = dict(zip(columns, cells))
        if "status" in row:
            read_status(row, keys, figures, where)
            point = tuple(row[key] for key in keys)
            if row["status"] == "ok" and point in seen:
                raise DatasheetError(f"{where}: the same point as line {seen[point]}")
            seen[point] = index
        record.rows.append(row)
    if not record.rows:
        raise DatasheetError(f"{label}: the record has a header and no rows")
    return record


def read_status(row, keys, figures, where):
    status = row["status"]
    if status != "ok" and not (status.startswith("failed: ") and status[8:].strip()):
        raise DatasheetError(f"{where}: status {status!r} is neither 'ok' nor 'failed: <reason>'")
    failed = status != "ok"
    for name in keys + figures:
        text = row[name]
        if failed and not text:
            row[name] = None
            continue
        if failed and name in figures:
            raise DatasheetError(f"{where}: a failed row leaves {name} empty, not {text!r}")
        if not text:
            raise DatasheetError(f"{where}: {name} is empty on a row whose status is ok")
        if name == "corner":
            if text not in CORNERS:
                raise DatasheetError(f"{where}: {text!r} is not a locked corner")
        elif name == "sample":
            if not text.isdigit():
                raise DatasheetError(f"{where}: sample {text!r} is not a whole number")
            row[name] = int(text)
        else:
            row[name] = number(text, f"{where}, {name}")


def read_signoff(path, label):
    record = read_record(path, label, SIGNOFF_COLUMNS)
    for index, row in enumerate(record.rows):
        where = f"{label}, row {index + 1}"
        if not row["row"] or not row["where"]:
            raise DatasheetError(f"{where}: row and where must not be empty")
        if row["netlist"] not in ("ext", "sch"):
            raise DatasheetError(f"{where}: netlist {row['netlist']!r} is neither ext nor sch")
        row["value"] = number(row["value"], where)
    return record


def read_records(runs, runs_label):
    records = {}
    for name, (keys, figures) in SWEEPS.items():
        columns = keys + figures + ("status",)
        records[name] = read_record(runs / f"{name}.csv", f"{runs_label}/{name}.csv", columns, keys, figures)
    for name in ("signoff_sasbiq", "signoff_sasbiq_core"):
        records[name] = read_signoff(runs / f"{name}.csv", f"{runs_label}/{name}.csv")
    return records


def spread(values, corners):
    """Least, typical (tt) and greatest of {corner: value} over corners."""
    present = [values[corner] for corner in corners if corner in values]
    if not present:
        return None, None, None
    return min(present), values.get("tt"), max(present)


def figure(value):
    return "" if value is None else f"{value:.4g}"


def signed(value):
    text = f"{value:+.2f}"
    return "0.00" if text in ("+0.00", "-0.00") else text


def bare_limit(spec):
    return limit(dict(spec, unit=""))


def row_line(spec, record, corners, reasons):
    """One line of the electrical characteristics."""
    found = [row for row in record.rows if row["row"] == spec["name"]]
    name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
    if not found:
        reason = reasons.get(spec["name"], "the run gave no figure")
        cells = [name, spec["about"], "", "", "", bare_limit(spec), spec.get("unit", ""), "",
                 f"not measured: {reason}"]
        return "| " + " | ".join(cells) + " |"

    netlist = "+".join(sorted({row["netlist"] for row in found}))
    values = [row["value"] for row in found]
    met = all(holds(spec, value) for value in values)
    status = "met" if met else ("missed (stretch row)" if spec.get("stretch") else "**missed**")
    at_corners = {row["where"]: row["value"] for row in found if row["where"] in CORNERS}

    # a row read at several biases, where signoff names each point as "tt ib2=1.25e-05"
    at_points = {}
    for row in found:
        corner, condition = point(row["where"])
        if corner in CORNERS and "=" in condition:
            at_points.setdefault(corner, {})[condition] = row["value"]

    wanted = spec.get("corners", corners)
    if at_corners:
        least, typical, greatest = spread(at_corners, wanted)
        typical = figure(typical)
        absent = [corner for corner in wanted if corner not in at_corners]
    elif at_points:
        least, greatest = min(values), max(values)
        typical = " / ".join(figure(value) for value in at_points.get("tt", {}).values())
        conditions = list(dict.fromkeys(condition for points in at_points.values() for condition in points))
        status += f", at {' and '.join(conditions)} at each corner"
        absent = [corner for corner in wanted if corner not in at_points]
    else:
        least, typical, greatest = min(values), "", max(values)
        status += f", {'; '.join(sorted({row['where'] for row in found}))}"
        absent = []
    if absent:
        status += f", no figure at {', '.join(absent)}"
    if (at_corners or at_points) and len(wanted) == 1:
        status += f", at {wanted[0]} alone"
    cells = [name, spec["about"], figure(least), typical, figure(greatest), bare_limit(spec),
             spec.get("unit", ""), netlist, status]
    return "| " + " | ".join(cells) + " |"


def characteristics(config, record, corners):
    reasons = {}
    for text in record.notes.get("not measured", []):
        row, _, reason = text.partition(", ")
        reasons[row] = reason
    lines = ["| row | parameter | min | typ (tt) | max | limit | unit | netlist | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    lines += [row_line(spec, record, corners, reasons) for spec in spec_rows(config)]
    return lines


def statistics(values):
    """Count, mean and sample sigma, or DatasheetError with fewer than two values."""
    count = len(values)
    if count < 2:
        raise DatasheetError(f"{count} usable mismatch samples, too few for a sigma")
    mean = sum(values) / count
    return count, mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))


def mismatch_table(record):
    usable = [row for row in record.rows if row["status"] == "ok"]
    lines = ["| figure | samples | mean | sigma | sigma/mean | mean - 3 sigma | mean + 3 sigma |",
             "|---|---|---|---|---|---|---|"]
    for column, label in (("f0_mhz", "f0 (MHz)"), ("lp_offset_mv", "lp offset (mV)")):
        count, mean, sigma = statistics([row[column] for row in usable])
        relative = f"{sigma / abs(mean):.4g}" if column == "f0_mhz" else ""
        lines.append(f"| {label} | {count} | {mean:.4g} | {sigma:.4g} | {relative} | {mean - 3 * sigma:.4g} | "
                     f"{mean + 3 * sigma:.4g} |")
    return lines


def failure_list(record, keys):
    lines = []
    for row in record.failed:
        at = ", ".join(f"{key} {row[key]:g}" if isinstance(row[key], float) else f"{key} {row[key]}"
                       for key in keys if row[key] is not None)
        lines.append(f"- {at or 'no point given'}: {row['status']}")
    return lines


# plots

def save(fig, path, problems):
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    check_size(path, problems)


def check_size(path, problems):
    size = path.stat().st_size
    if size > PLOT_BYTES:
        problems.append(f"{path} is {size / 1000:.0f} kB, over the {PLOT_BYTES / 1000:.0f} kB that a plot may take")


def by_corner(record, x, y):
    series = {}
    for row in record.rows:
        if row["status"] == "ok":
            series.setdefault(row["corner"], []).append((row[x], row[y]))
    return {corner: sorted(series[corner]) for corner in CORNERS if corner in series}


def corner_style(corner):
    return {"linewidth": 2.2 if corner == "tt" else 1.2, "color": f"C{CORNERS.index(corner)}"}


def plot_responses(record, path, problems):
    fig, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 7.5))
    for axis, column, name in zip(axes, ("lp_db", "bp_db", "hp_db"), ("lp", "bp", "hp")):
        for corner, points in by_corner(record, "freq_hz", column).items():
            axis.semilogx(*zip(*points), label=corner, **corner_style(corner))
        axis.set_ylabel(f"{name} (dB)")
        axis.set_ylim(-80, 10)
        axis.grid(True, which="both", alpha=0.3)
    axes[1].legend(ncol=5, fontsize=8, loc="lower center")
    axes[-1].set_xlabel("frequency (Hz)")
    fig.suptitle(f"Responses at IB1 = {DEFAULT_IB1:g} uA, IB2 = {DEFAULT_IB2:g} uA")
    fig.tight_layout()
    save(fig, path, problems)


def log_ticks(low, high):
    """Round tick values between low and high, about eight of them, for a logarithmic axis."""
    for steps in ((1, 1.5, 2, 3, 4, 5, 6, 8), (1, 2, 3, 5), (1, 2, 5), (1,)):
        ticks = [step * 10.0 ** decade for decade in range(math.floor(math.log10(low)), math.ceil(math.log10(high)) + 1)
                 for step in steps if low <= step * 10.0 ** decade <= high]
        if len(ticks) <= 9:
            break
    return ticks, [f"{tick:g}" for tick in ticks]


def plot_tuning(record, path, x, y, xlabel, ylabel, title, problems):
    fig, axis = plt.subplots(figsize=(7, 4.5))
    for corner, points in by_corner(record, x, y).items():
        axis.plot(*zip(*points), "o-", label=f"{corner}, transistors", markersize=4, **corner_style(corner))
    for corner, points in by_corner(record, x, f"model_{y}").items():
        axis.plot(*zip(*points), "--", label=f"{corner}, model", color=corner_style(corner)["color"], linewidth=1)
    # both axes logarithmic, so that a power law reads as a line
    axis.set_xscale("log")
    axis.set_yscale("log")
    steps = sorted({row[x] for row in record.rows if row[x] is not None})
    axis.set_xticks(steps, [f"{step:g}" for step in steps])
    axis.xaxis.set_minor_locator(NullLocator())
    axis.set_yticks(*log_ticks(*axis.get_ylim()))
    axis.yaxis.set_minor_locator(NullLocator())
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(ncol=2, fontsize=7)
    fig.tight_layout()
    save(fig, path, problems)


def spec_of(config, name):
    found = [spec for spec in spec_rows(config) if spec["name"] == name]
    if len(found) != 1:
        raise DatasheetError(f"{config} and its limits hold {len(found)} rows named {name}, expected one")
    return found[0]


def thd_points(record, at_f0):
    """{amplitude in mVpp: row} of the ok rows at tt, at 1 MHz or at the tt f0, and that frequency."""
    rows = [row for row in record.rows if row["status"] == "ok" and row["corner"] == "tt"
            and (row["freq_hz"] != THD_LOW_HZ) == at_f0]
    frequencies = sorted({row["freq_hz"] for row in rows})
    if len(frequencies) != 1:
        where = "besides 1 MHz" if at_f0 else "at 1 MHz"
        raise DatasheetError(f"{record.label}: {len(frequencies)} frequencies with figures at tt {where}, "
                             f"expected one")
    return {row["amp_vpp"] * 1000: row for row in rows}, frequencies[0]


def plot_thd(record, path, spec, problems):
    points, _ = thd_points(record, at_f0=False)
    fig, axis = plt.subplots(figsize=(7, 4.5))
    amplitudes = sorted(points)
    axis.plot(amplitudes, [points[amplitude]["lp_thd_db"] for amplitude in amplitudes], "o-", label="lp, 1 MHz")
    axis.axhline(spec["max"], color="k", linestyle=":", linewidth=1,
                 label=f"{spec['max']:g} dB of row {spec['name']}, at 200 mVpp")
    axis.set_xlabel("input amplitude (mVpp)")
    axis.set_ylabel("lp THD (dB)")
    axis.set_title(f"Low-pass THD at 1 MHz, tt, IB1 = {DEFAULT_IB1:g} uA, IB2 = {DEFAULT_IB2:g} uA")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    save(fig, path, problems)


def plot_thd_f0(record, path, spec, problems):
    points, frequency = thd_points(record, at_f0=True)
    bound = int(THD_F0_LEVELS[0])
    fig, axis = plt.subplots(figsize=(7, 4.5))
    amplitudes = sorted(points)
    for index, name in enumerate(THD_OUTPUTS):
        axis.plot(amplitudes, [points[amplitude][f"{name}_thd_db"] for amplitude in amplitudes], "o-",
                  label=name, color=f"C{index}")
    axis.axhline(spec["max"], color="k", linestyle=":", linewidth=1,
                 label=f"{spec['max']:g} dB of row {spec['name']}, worse of lp and bp")
    axis.axvline(bound, color="k", linestyle="--", linewidth=0.8, alpha=0.5, label=f"{bound} mVpp, where it binds")
    axis.set_xlabel("input amplitude (mVpp)")
    axis.set_ylabel("THD (dB)")
    axis.set_title(f"THD at the tt f0 of {frequency / 1e6:.4g} MHz, IB1 = {DEFAULT_IB1:g} uA, "
                   f"IB2 = {DEFAULT_IB2:g} uA")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    save(fig, path, problems)


def plot_noise(record, path, problems):
    fig, axis = plt.subplots(figsize=(7, 4.5))
    for corner, points in by_corner(record, "freq_hz", "vn_nv_rthz").items():
        axis.loglog(*zip(*points), label=f"{corner}, transistors", **corner_style(corner))
    for corner, points in by_corner(record, "freq_hz", "model_nv_rthz").items():
        axis.loglog(*zip(*points), "--", label=f"{corner}, model", color=corner_style(corner)["color"], linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("bp noise (nV/sqrt(Hz))")
    axis.set_title(f"Band-pass output noise, IB1 = {DEFAULT_IB1:g} uA, IB2 = {DEFAULT_IB2:g} uA")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(ncol=2, fontsize=7)
    fig.tight_layout()
    save(fig, path, problems)


def plot_mismatch(record, path, problems):
    usable = [row for row in record.rows if row["status"] == "ok"]
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.8))
    for axis, column, label in zip(axes, ("f0_mhz", "lp_offset_mv"), ("f0 (MHz)", "lp offset (mV)")):
        values = [row[column] for row in usable]
        count, mean, sigma = statistics(values)
        axis.hist(values, bins=12, color="C0", edgecolor="white")
        axis.set_xlabel(label)
        axis.set_ylabel("samples")
        axis.yaxis.set_major_locator(MaxNLocator(integer=True))
        axis.set_title(f"mean {mean:.4g}, sigma {sigma:.3g}", fontsize=9)
        axis.grid(True, alpha=0.3)
    axes[1].axvline(-30, color="k", linestyle=":", linewidth=1)
    axes[1].axvline(30, color="k", linestyle=":", linewidth=1)
    fig.suptitle(f"Mismatch at tt, {len(usable)} samples")
    fig.tight_layout()
    save(fig, path, problems)


# the document

DESCRIPTION = """\
sasbiq is a continuous-time biquad filter for SKY130 with low-pass (lp), band-pass (bp) and high-pass (hp) voltage \
outputs, all three taken at once from one high-impedance input. Its pole frequency f0 sits near 10 MHz. One bias \
current (IB1) tunes f0 and a second one (IB2) sets Q, which suits the signal channel of an impedance or lock-in \
analyser. Band-pass f0 is read where the phase of bp against vin falls through zero. At low Q the band-pass peak \
lies above that point and moves further with IB2. Inside, a DDCC and two CCCIIs drive the grounded MIM capacitors \
C1 and C2 and the res_high_po resistors R1 and R2, in the current-conveyor universal biquad of Siripongdee and \
Mekhum ("A Design of Electronically Tunable Voltage-mode Universal Filter with High Input Impedance", section \
II.C). The block diagram and the transfer functions of the three outputs are in the [README]({readme}#sasbiq)."""

PINS = """\
| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vin | input | signal input, a gate only, biased at vdd/2 |
| vcm | input | mid-rail reference at vdd/2, driven through a source resistance. The characteristics hold with vcm \
driven through at most 50 Ohm. A higher source resistance moves f0 and Q |
| ib1 | input | bias current into the pin from a source at vdd, tunes f0. The pin sits at least 0.3 V below vdd |
| ib2 | input | bias current into the pin from a source at vdd, sets Q. The pin sits at least 0.3 V below vdd |
| lp, bp, hp | output | low-pass, band-pass and high-pass outputs for a capacitive next-stage load. hp has a \
source resistance of about 205 Ohm (Ra parallel to Rb) well above f0, rising toward Rb (1.36 kOhm) near and below \
f0. lp and hp rest near vcm. bp rests above vcm by CCCII1's X-to-Y offset, which the cccii bench prints at \
IB = 80 uA as offset80_mv (X minus Y, so negative) |"""

CONDITIONS = """\
| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.71 | 1.8 | 1.89 | V |
| temperature | -40 | 27 | 85 | C |
| IB1 | 20 | 80 | 160 | uA |
| IB2 | 12.5 | 40 | 100 | uA |
| load on lp and on bp |  |  | 0.5 | pF |
| load on hp |  |  | 0.25 | pF |
| vcm source resistance |  | 50 | 50 | Ohm |"""


def corner_table(limits):
    lines = ["| corner | process | vdd (V) | temperature (C) | res and cap |", "|---|---|---|---|---|"]
    for corner in tomllib.loads(Path(limits).read_text())["corner"]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     f"{corner.get('res', 'typical')} |")
    return lines


def core_corners(core_config):
    return tuple(corner["name"] for corner in tomllib.loads(Path(core_config).read_text())["corner"])


def model_tables(model, records, problems):
    """The model's figures beside the transistors' at the default biases, and its error budget."""
    signoff, sweep = records["signoff_sasbiq"], records["q_ib2"]
    transistors = {(row["row"], row["where"]): row["value"] for row in signoff.rows}
    bias = (DEFAULT_IB1 / 1e6, DEFAULT_IB2 / 1e6)
    try:
        predicted = {corner: model.predict(corner, *bias) for corner in CORNERS}
        params = {corner: model.load_params(corner) for corner in CORNERS}
        budgets = {corner: model.error_budget(corner, *bias) for corner in CORNERS}
    except ValueError as error:
        raise DatasheetError(f"sasbiq.model: {error}") from None

    lines = ["| corner | f0 model (MHz) | f0 transistors (MHz) | f0 error (%) | Q model | Q transistors | "
             "noise model (uV) | noise transistors (uV) |", "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        f0 = transistors.get(("f0", corner))
        noise = transistors.get(("noise", corner))
        default = [row for row in sweep.rows if row["corner"] == corner and row["ib1_ua"] == DEFAULT_IB1
                   and row["ib2_ua"] == DEFAULT_IB2]
        q = default[0]["q"] if default and default[0]["status"] == "ok" else None
        for name, value, label in (("f0", f0, signoff.label), ("noise", noise, signoff.label),
                                   ("Q at the default biases", q, sweep.label)):
            if value is None:
                problems.append(f"{label} has no transistor figure of {name} at {corner}, "
                                f"which the model table needs")
        figures = predicted[corner]
        error = signed(100 * (figures["f0_mhz"] - f0) / f0) if f0 else ""
        lines.append(f"| {corner} | {figure(figures['f0_mhz'])} | {figure(f0)} | {error} | {figure(figures['q'])} | "
                     f"{figure(q)} | {figure(figures['noise_uv'])} | {figure(noise)} |")

    # where the block parameters come from, once when every corner agrees
    origins = {(record["generated"], record["command"], record["tree"], record["netlist"])
               for record in params.values()}
    if len(origins) == 1:
        generated, command, tree, netlist = origins.pop()
        origin = (f"The block parameters of every corner were written {generated}, which ran `{command}` on the "
                  f"tree {tree}. Their netlist: {netlist}.")
    else:
        origin = "The block parameters were written as follows: " + "; ".join(
            f"{corner} {record['generated']}, `{record['command']}` on the tree {record['tree']}, "
            f"netlist {record['netlist']}" for corner, record in params.items()) + "."

    # error budget: shares from tt, and each term's own shift from tt at every other corner
    others = [corner for corner in CORNERS if corner != "tt"]
    budget_lines = []
    for key, name in (("f0", "f0"), ("q", "Q")):
        budget_lines += [f"| term | share of the {name} spread (%) | "
                         + " | ".join(f"{name} shift at {corner} (%)" for corner in others) + " |",
                         "|---|---|" + "---|" * len(others)]
        for index, term in enumerate(budgets["tt"]):
            shifts = [budgets[corner][index][f"{key}_shift_pct"] for corner in others]
            budget_lines.append(f"| {term['term']} | {term[key + '_pct']:.3g} | "
                                + " | ".join(signed(shift) for shift in shifts) + " |")
        budget_lines.append("")
    spreads = {key: max(figures[key] for figures in predicted.values())
               / min(figures[key] for figures in predicted.values()) - 1 for key in ("f0_mhz", "q")}
    return lines, origin, budget_lines, spreads


def link(path, document):
    return os.path.relpath(Path(path).resolve(), Path(document).resolve().parent)


def provenance(record):
    text = f"From {record.source}. Netlist: {record.note('netlist')}."
    if "model" in record.notes:
        text += f" Model columns: {record.note('model')}."
    return text


def thd_run(record):
    """The command of the record's thd run."""
    found = [command for command in record.notes["command"] if re.match(r"signoff sim \S+ thd\b", command)]
    if len(found) != 1:
        raise DatasheetError(f"{record.label}: {len(found)} '# command:' lines run the thd bench, expected one")
    return found[0]


def thd_f0_section(record, spec, config, image, document):
    points, frequency = thd_points(record, at_f0=True)
    bound, printed = THD_F0_LEVELS
    lines = ["### Distortion at f0", "",
             f"The THD of each output at {frequency / 1e6:.4g} MHz, the band-pass f0 that the ac run of "
             f"{record.label} found at tt (rounded to 1 kHz), against the input amplitude. The figures come from "
             f"`{thd_run(record)}` on the tree {record.note('tree')}. Netlist: {record.note('netlist')}. "
             f"Row {spec['name']} of {config} holds the worse of lp and bp at {bound} mVpp to {spec['max']:g} dB or "
             f"less, at the f0 of every locked corner. Its bench prints hp and the {printed} mVpp figures as well, "
             "and binds neither. The row's own figures over the corners are in the electrical characteristics "
             "above.", "",
             "| input (mVpp) | " + " | ".join(f"{name} THD (dB)" for name in THD_OUTPUTS) + " |",
             "|---|" + "---|" * len(THD_OUTPUTS)]
    for amplitude in sorted(points):
        lines.append(f"| {amplitude:g} | "
                     + " | ".join(figure(points[amplitude][f"{name}_thd_db"]) for name in THD_OUTPUTS) + " |")
    return lines + ["", f"![Distortion at f0]({link(image, document)})", ""]


def failed_points(record, keys, needs, leaving="the plot leaves"):
    if not record.failed:
        return []
    needs.append(f"{record.label} has {len(record.failed)} failed rows, which the plot needs "
                 f"(the datasheet lists them)")
    return [f"These points of {record.label} failed, so {leaving} them out:", "", *failure_list(record, keys), ""]


def plot_section(title, text, record, keys, image, document, needs, failures=True):
    """A plot's heading, caption and the failed points that it leaves out."""
    lines = [f"### {title}", "", f"{text} {provenance(record)}", "", f"![{title}]({link(image, document)})", ""]
    return lines + (failed_points(record, keys, needs) if failures else [])


def build(runs, document, images, layout_plot, config, core_config, model, runs_label="runs"):
    """Write the datasheet and its plots, and return the problems that must fail the command."""
    records = read_records(Path(runs), runs_label)
    document, images, layout_plot = Path(document), Path(images), Path(layout_plot)
    if not layout_plot.is_file():
        raise DatasheetError(f"{layout_plot} is missing; make layout_plot writes it")
    if not layout_plot.read_bytes().startswith(PNG_SIGNATURE):
        raise DatasheetError(f"{layout_plot} is not a PNG file")
    limits = tomllib.loads(Path(config).read_text())["include"]
    problems = []
    model_lines, origin, budget_lines, spreads = model_tables(model, records, problems)
    signoff, core, mismatch = records["signoff_sasbiq"], records["signoff_sasbiq_core"], records["mismatch_tt"]

    # plots
    paths = {name: images / f"datasheet_{name}.png"
             for name in ("responses", "f0_ib1", "q_ib2", "thd", "thd_f0", "noise", "mismatch")}
    plot_responses(records["responses"], paths["responses"], problems)
    plot_tuning(records["f0_ib1"], paths["f0_ib1"], "ib1_ua", "f0_mhz", "IB1 (uA)", "band-pass f0 (MHz)",
                f"f0 against IB1 at IB2 = {DEFAULT_IB2:g} uA", problems)
    plot_tuning(records["q_ib2"], paths["q_ib2"], "ib2_ua", "q", "IB2 (uA)", "Q",
                f"Q against IB2 at IB1 = {DEFAULT_IB1:g} uA", problems)
    thd_spec, thd_f0_spec = spec_of(config, "thd"), spec_of(config, "thd_f0")
    plot_thd(records["thd_amplitude"], paths["thd"], thd_spec, problems)
    plot_thd_f0(records["thd_amplitude"], paths["thd_f0"], thd_f0_spec, problems)
    plot_noise(records["noise_spectrum"], paths["noise"], problems)
    plot_mismatch(mismatch, paths["mismatch"], problems)
    check_size(layout_plot, problems)

    # description, pins and conditions
    text = ["# sasbiq datasheet", "",
            f"This file is generated by `make datasheet` (`python3 -m sasbiq.datasheet`) from the records in "
            f"{runs_label}/, and every table and plot names the record that it comes from. Each record names the "
            "command and the tree that made it. Edit the generator or remake the records, not this file.", "",
            DESCRIPTION.format(readme=link(ROOT / "README.md", document)), "",
            "## Pins", "", PINS, "",
            "## Operating conditions", "",
            "The characteristics hold over these conditions. The loads and the vcm source resistance are those "
            "of the test board, which also drives vin and vcm from vdd/2.", "", CONDITIONS, "",
            f"Every figure is simulated at the locked corners of {limits}:", "", *corner_table(limits), ""]

    # sign-off rows
    text += ["## Electrical characteristics", "",
             f"Every row of {limits} and of {config}. {provenance(signoff)} The minimum and maximum are taken "
             "over the row's own corners, and the typical figure is that of tt. A stretch row is printed and "
             "gates nothing.", "",
             *characteristics(config, signoff, CORNERS), "",
             "### Mismatch", "",
             "The rows lp_offset and f0_sigma above are the sign-off's statistics of its own mismatch samples "
             "at tt. The table below gives those of the mismatch samples of the histogram further down. "
             f"{provenance(mismatch)}", "", *mismatch_table(mismatch), ""]
    if mismatch.failed:
        text += [f"These samples of {mismatch.label} failed, so the statistics leave them out:", "",
                 *failure_list(mismatch, ("sample",)), ""]
    text += ["### Drawn core", "",
             f"The one row of {core_config}, which signs off the drawn core alone. {provenance(core)}", "",
             *characteristics(core_config, core, core_corners(core_config)), ""]

    # plots
    needs = []
    text += ["## Typical performance", ""]
    text += plot_section("Responses", "Magnitude of each output against the signal source at every locked "
                         "corner, tt drawn thicker.", records["responses"], ("corner", "freq_hz"),
                         paths["responses"], document, needs)
    text += plot_section("f0 tuning", "Band-pass f0 against IB1, transistors as points and the model dashed.",
                         records["f0_ib1"], ("corner", "ib1_ua", "ib2_ua"), paths["f0_ib1"], document, needs)
    text += plot_section("Q tuning", "Q against IB2, transistors as points and the model dashed.",
                         records["q_ib2"], ("corner", "ib1_ua", "ib2_ua"), paths["q_ib2"], document, needs)
    text += plot_section("Distortion", "Low-pass THD against the input amplitude at 1 MHz and tt. The dotted line "
                         "is the limit of row thd, which holds at 200 mVpp. The same record gives all three outputs "
                         "at the tt f0 in the next section.",
                         records["thd_amplitude"], ("corner", "freq_hz", "amp_vpp"), paths["thd"], document, needs,
                         failures=False)
    text += thd_f0_section(records["thd_amplitude"], thd_f0_spec, config, paths["thd_f0"], document)
    text += failed_points(records["thd_amplitude"], ("corner", "freq_hz", "amp_vpp"), needs,
                          "both plots and the table leave")
    text += plot_section("Noise", "Band-pass output noise density from .noise, transistors solid and the model "
                         "dashed.", records["noise_spectrum"], ("corner", "freq_hz"), paths["noise"], document,
                         needs)
    text += plot_section("Mismatch histograms", "f0 and the lp offset against vcm over the mismatch samples at "
                         "tt. The dotted lines are the 30 mV of row lp_offset.", mismatch, ("sample",),
                         paths["mismatch"], document, needs)
    text += ["### Layout", "",
             f"The drawn core, plotted from its GDS by `make layout_plot` into {layout_plot}, which is committed "
             "and not remade by `make datasheet`.", "",
             f"![sasbiq_core layout]({link(layout_plot, document)})", ""]

    # model
    text += ["## Model", "",
             "The Python model (sasbiq.model) predicts f0, Q and the band-pass noise from block parameters that "
             "`make params` records for each corner in runs/params/CORNER.json, with no filter simulation. "
             f"{origin} Below, the model's figures at IB1 = {DEFAULT_IB1:g} uA and IB2 = {DEFAULT_IB2:g} uA "
             "stand beside the transistors'. The transistors' f0 and noise are the sign-off's, from "
             f"{signoff.source}, and their Q is that of {records['q_ib2'].source} at the same biases.", "",
             *model_lines, "",
             f"The model puts the spread of f0 over the locked corners at {100 * spreads['f0_mhz']:.1f} % and "
             f"that of Q at {100 * spreads['q']:.1f} % (greatest over least) at the default biases. The error "
             "budget moves each of the model's terms alone from its tt value to that of a corner. A term's share "
             "is the part of the spread between the corners of greatest and least f0 (or Q) that it makes, and "
             "its shift is how far it moves f0 (or Q) from tt at each corner. The interaction is what the terms "
             "make together beyond the sum of their own shifts. Every figure in the budget is the model's.", "",
             *budget_lines]

    document.parent.mkdir(parents=True, exist_ok=True)
    document.write_text("\n".join(text))
    return problems + needs


def main(argv=None, model=None):
    parser = argparse.ArgumentParser(prog="python3 -m sasbiq.datasheet",
                                     description="Write the datasheet and its plots from the records in runs/.")
    parser.add_argument("--runs", type=Path, default=Path("runs"))
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--images", type=Path, default=Path("doc/img"))
    parser.add_argument("--layout-plot", type=Path, default=Path("doc/img/sasbiq_core.png"))
    parser.add_argument("--config", type=Path, default=Path("signoff/sasbiq.toml"))
    parser.add_argument("--core-config", type=Path, default=Path("signoff/sasbiq_core.toml"))
    args = parser.parse_args(argv)

    try:
        if model is None:
            try:
                from . import model
            except ImportError as error:
                raise DatasheetError(f"sasbiq.model cannot be imported: {error}") from None
        problems = build(args.runs, args.out, args.images, args.layout_plot, args.config, args.core_config, model,
                         str(args.runs))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"datasheet: {problem}", file=sys.stderr)
    if problems:
        print(f"datasheet: wrote {args.out}, but it fails on the {len(problems)} problems above", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.out} and its plots in {args.images}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
