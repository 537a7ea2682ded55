"""Longer sweeps of the extracted core, one record in runs/ each.

    python3 runs/sweeps.py {responses,f0,q,thd,noise,mismatch,all} [-j CORES]
    python3 runs/sweeps.py model

model fills in the model columns of runs/f0_ib1.csv, runs/q_ib2.csv and
runs/noise_spectrum.csv from sasbiq.model, and keeps their transistor columns.
"""

import argparse
import csv
import importlib
import io
import itertools
import math
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sasbiq import measure  # noqa: E402
from sasbiq.raw import RawFileError, read_raw  # noqa: E402

sys.path.insert(0, str(ROOT / "runs"))
from common import printed_figures, tree  # noqa: E402

CONFIG = "signoff/sasbiq.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
DEFAULTS = {"ib1": 80e-6, "ib2": 40e-6}
NETLIST = "extracted core (sasbiq_core from make layout, parasitics c), bias block schematic"
EXTRACTED = "* sasbiq_core, extracted by Magic"
MODEL_MISSING = "not run, sasbiq.model could not be imported"

TUNING_IB1 = (20e-6, 40e-6, 60e-6, 80e-6, 100e-6, 120e-6, 140e-6, 160e-6)
DAMPING_IB2 = (12.5e-6, 25e-6, 40e-6, 70e-6, 100e-6)
THD_AMPLITUDES = (0.05, 0.1, 0.15, 0.2, 0.3, 0.4)
THD_FREQUENCY = 1e6
THD_COLUMNS = {"lp_thd_db": "thd_db", "bp_thd_db": "bp_thd_db", "hp_thd_db": "hp_thd_db"}
RESPONSE_GRID = (1e5, 1e9, 20)
NOISE_GRID = (1e3, 100e6, 10)
NOISE_AGREEMENT = 0.01
OUTPUTS = ("v(lp)", "v(bp)", "v(hp)")

# Seconds of one sample of each bench at tt with three runs side by side,
# timed before the count was chosen (7 and 14 s with one run alone). SAMPLES
# of both at -j 3 then take about 28 minutes, which leaves a quarter of the
# 40-minute budget for a shared machine.
SAMPLES = 200
SAMPLE_SECONDS = {"ac": 8.0, "offset": 17.0}
BUDGET_MINUTES = 40
SIGNOFF_SAMPLES = 30

# The ac bench's deck with an op in place of its analysis, so that its lp
# level can be set against the offset bench's at the same seeds.
DRAW_SAMPLES = 3
DRAW_TOLERANCE_MV = 0.1
DRAW_CONTROL = """.control
set num_threads=1
op
let lp_op_mv = (v(lp) - v(vcm)) * 1e3
echo "lp_op_mv = $&lp_op_mv"
.endc"""

RECORDS = {
    "responses": "runs/responses.csv",
    "f0": "runs/f0_ib1.csv",
    "q": "runs/q_ib2.csv",
    "thd": "runs/thd_amplitude.csv",
    "noise": "runs/noise_spectrum.csv",
    "mismatch": "runs/mismatch_tt.csv",
}


class SweepError(Exception):
    pass


ERRORS = (SweepError, measure.MeasureError, RawFileError, ValueError)


def reason(error):
    return "failed: " + (" ".join(str(error).split()) or type(error).__name__)


# where signoff puts a run

def label(corner, conditions=()):
    """The corner and --at values of one run as signoff prints them (tt ib1=2e-05 ib2=4e-05)."""
    return " ".join([corner, *(f"{name}={float(value)}" for name, value in sorted(dict(conditions).items()))])


def folder_name(where, sample=None):
    return re.sub(r"[^\w.+-]", "_", where + (f" sample {sample}" if sample else ""))


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{what} = {text} is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{what} = {text} is not finite")
    return value


def logged_figure(path, name):
    """The one value that a run printed as 'name = number' in its log."""
    if not path.is_file():
        raise SweepError(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: no such file")
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"))
    if len(found) != 1:
        raise SweepError(f"{path.name} of {path.parent.name} prints {name} {len(found)} times")
    return number(found[0], name)


def mismatch_seed(deck):
    """The seed of a run's deck, which must have the kit's mismatch models on."""
    text = deck.read_text(errors="replace")
    seeds = re.findall(r"(?m)^\.option seed=(\d+)\b", text)
    switches = re.findall(r"(?m)^\.param MC_MM_SWITCH=(\S+)", text)
    if len(seeds) != 1:
        raise SweepError(f"{deck.parent.name}: {len(seeds)} .option seed lines in run.sp")
    if not switches or any(switch != "1" for switch in switches):
        raise SweepError(f"{deck.parent.name}: run.sp has MC_MM_SWITCH={','.join(switches) or 'unset'}, not 1")
    return int(seeds[0])


def source_level(deck):
    """The AC magnitude of the signal source vsig in a run's deck."""
    found = re.findall(r"(?im)^vsig\s.*\bac\s+(\S+)\s*$", deck.read_text(errors="replace"))
    if len(found) != 1:
        raise SweepError(f"{deck.parent.name}: run.sp has {len(found)} vsig lines with an ac magnitude")
    level = abs(number(found[0], "vsig ac"))
    if level == 0:
        raise SweepError(f"{deck.parent.name}: vsig has no AC magnitude")
    return level


class SignoffRun:
    """One signoff sim of the extracted core into build/sweeps/NAME."""

    def __init__(self, name, benches, corners, conditions, cores, samples=0, config=CONFIG):
        self.benches, self.corners, self.samples = benches, corners, samples
        self.out = ROOT / "build" / "sweeps" / name
        sweeps = {key: list(value) if isinstance(value, (list, tuple)) else [value]
                  for key, value in sorted(conditions.items())}
        at = [word for key, values in sweeps.items()
              for word in ("--at", f"{key}=" + ",".join(str(float(value)) for value in values))]
        self.command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "--samples", str(samples),
                        *at, "-j", str(cores), "--out", f"build/sweeps/{name}"]
        self.wheres = [label(corner, zip(sweeps, values))
                       for corner in corners for values in itertools.product(*sweeps.values())]

    @property
    def line(self):
        return " ".join(self.command)

    def run(self):
        print(f"$ {self.line}", flush=True)
        start = time.monotonic()
        result = subprocess.run(self.command, cwd=ROOT, capture_output=True, text=True)
        self.minutes = (time.monotonic() - start) / 60
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        return self.read(result.stdout)

    def read(self, stdout):
        self.failures = {}
        wheres = self.wheres + [f"{where} mismatch" for where in self.wheres] * bool(self.samples)
        self.figures = printed_figures(stdout, self.benches, wheres, self.failures)
        return self

    def figure(self, bench, name, where):
        if (bench, where) in self.failures:
            raise SweepError(self.failures[(bench, where)])
        text = self.figures.get((bench, name), {}).get(where)
        if text is None:
            raise SweepError(f"signoff sim printed no {name} for {bench} at {where}")
        return number(text, name)

    def folder(self, bench, where, sample=None):
        folder = self.out / "spec" / bench / folder_name(where, sample)
        if not folder.is_dir():
            raise SweepError(f"{folder.relative_to(ROOT)}: no such run folder")
        netlist = folder / "cells.spice"
        if not netlist.is_file() or EXTRACTED not in netlist.read_text(errors="replace"):
            raise SweepError(f"{folder.name}: cells.spice does not hold the extracted core")
        return folder


# decimation

def decade_grid(low, high, per_decade):
    count = round(math.log10(high / low) * per_decade)
    if count < 1 or not math.isclose(low * 10 ** (count / per_decade), high, rel_tol=1e-9):
        raise ValueError(f"{low:g} to {high:g} Hz is not a whole number of steps at {per_decade} a decade")
    return low * 10.0 ** (np.arange(count + 1) / per_decade)


def decimate(freq, values, grid):
    """values at the grid frequencies, interpolated in log f.

    ngspice ends a sweep at 999999999.99998 Hz for 1 GHz, so a grid end within
    1e-9 of the sweep's own end is taken as that end.
    """
    grid = np.where(np.isclose(grid, freq[0], rtol=1e-9, atol=0), freq[0], grid)
    grid = np.where(np.isclose(grid, freq[-1], rtol=1e-9, atol=0), freq[-1], grid)
    return np.array([measure.at_frequency(freq, values, frequency) for frequency in grid])


def responses_of(folder, grid):
    """Gain in dB of lp, bp and hp against the signal source, one column each."""
    raw = read_raw(folder / "ac.raw", OUTPUTS)
    freq = measure.sweep(raw)
    level = source_level(folder / "run.sp")
    return np.column_stack([decimate(freq, measure.db(raw.vector(name) / level), grid) for name in OUTPUTS])


def noise_density(folder, grid):
    """Band-pass output noise density in V/sqrt(Hz) at the grid frequencies."""
    raw = read_raw(folder / "noise.raw", ("onoise_spectrum",))
    freq = measure.sweep(raw)
    density = np.abs(raw.vector("onoise_spectrum"))
    if np.any(density <= 0):
        raise measure.MeasureError(f"{folder.name}: onoise_spectrum is zero somewhere")
    return np.exp(decimate(freq, np.log(density), grid))


def band_noise_uv(freq, density):
    return math.sqrt(measure.band_power(freq, density ** 2)) * 1e6


def check_agreement(integrated, printed, tolerance=NOISE_AGREEMENT):
    if abs(integrated / printed - 1) > tolerance:
        raise SweepError(f"the rows integrate to {integrated:.5g} uV, {100 * (integrated / printed - 1):+.2f} % "
                         f"off the noise bench's vn_uv = {printed:.5g} uV")


def statistics_text(f0_values, offsets):
    """Mean, sigma and sigma/mean of f0, and the offset's mean and mean plus and minus three sigma."""
    f0_mean, f0_sigma = statistics.fmean(f0_values), statistics.stdev(f0_values)
    offset_mean, offset_sigma = statistics.fmean(offsets), statistics.stdev(offsets)
    return (f"f0 mean {f0_mean:.4f} MHz, sigma {f0_sigma:.4f} MHz, sigma/mean {f0_sigma / f0_mean:.4f}. "
            f"lp offset mean {offset_mean:.2f} mV, mean - 3 sigma {offset_mean - 3 * offset_sigma:.2f} mV, "
            f"mean + 3 sigma {offset_mean + 3 * offset_sigma:.2f} mV")


def reported_failures(run, bench, where):
    """How many of a bench's samples signoff voided, from its printed mismatch line, or None where unreadable."""
    group = f"{where} mismatch"
    text = run.failures.get((bench, group))
    if text is None:
        return 0 if any(key[0] == bench and group in values for key, values in run.figures.items()) else None
    found = re.match(r"(\d+) of \d+ runs failed", text)
    return int(found[1]) if found else None


# model columns

def load_model():
    try:
        return importlib.import_module("sasbiq.model")
    except ModuleNotFoundError as error:
        if error.name != "sasbiq.model":
            raise
        return None


def model_note(model, tree_name):
    if not model:
        return MODEL_MISSING
    trees = sorted({str(model.load_params(corner).get("tree", "unknown")) for corner in model.CORNERS})
    return (f"sasbiq.model of tree {tree_name}, from runs/params/CORNER.json "
            f"(block benches of tree {', '.join(trees)})")


def model_tuning(model, corner, ib1, ib2):
    if model is None:
        return ["", ""]
    try:
        predicted = model.predict(corner, ib1, ib2)
        return [f"{predicted['f0_mhz']:.5g}", f"{predicted['q']:.5g}"]
    except (model.ModelError, KeyError, TypeError) as error:
        raise SweepError(f"model: {error}") from None


def model_band_noise(model, corner):
    if model is None:
        return ""
    try:
        return f", model {model.predict(corner, *DEFAULTS.values())['noise_uv']:.1f} uV"
    except (model.ModelError, KeyError, TypeError) as error:
        raise SweepError(f"model: {error}") from None


def model_noise(model, corner, freq):
    if model is None:
        return [""] * len(freq)
    try:
        density = np.asarray(model.noise_spectrum(corner, *DEFAULTS.values(), np.asarray(freq)), dtype=float)
    except (model.ModelError, TypeError) as error:
        raise SweepError(f"model: {error}") from None
    if density.shape != np.shape(freq) or not np.all(np.isfinite(density)):
        raise SweepError(f"model: noise_spectrum gave {density.shape} values, not {len(freq)} finite ones")
    return [f"{value * 1e9:.4g}" for value in density]


# records

def hz(value):
    return f"{value:.6g}"


def ua(value):
    return f"{value * 1e6:g}"


def write_record(key, title, cores, runs, header, rows, notes=(), model=False, tree_name=""):
    lines = [f"# {title}",
             f"# written by: make sweep_{key} (python3 runs/sweeps.py {key} -j {cores})",
             *(f"# command: {run.line}" for run in runs),
             f"# tree: {tree_name}",
             f"# netlist: {NETLIST}"]
    if model is not False:
        lines.append(f"# model: {model_note(model, tree_name)}")
    lines.append(f"# wall time: {sum(run.minutes for run in runs):.1f} min")
    lines += [f"# {note}" for note in notes]
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(header)
    writer.writerows(rows)
    (ROOT / RECORDS[key]).write_text("\n".join(lines) + "\n" + text.getvalue())
    failed = [row for row in rows if row[-1] != "ok"]
    print(f"{RECORDS[key]}: {len(rows)} rows, {len(failed)} failed")
    return not failed


def read_record(path):
    """Comment lines, header and rows of a record."""
    if not path.is_file():
        raise SweepError(f"{path.name}: no such record")
    lines = path.read_text().splitlines()
    comments = list(itertools.takewhile(lambda line: line.startswith("# "), lines))
    table = list(csv.reader(lines[len(comments):]))
    if not table or not table[0] or table[0][-1] != "status":
        raise SweepError(f"{path.name}: no header line ending in status after the comments")
    if any(len(row) != len(table[0]) for row in table[1:]):
        raise SweepError(f"{path.name}: a row does not have the header's {len(table[0])} cells")
    return comments, table[0], table[1:]


# the records

def responses(cores, tree_name):
    run = SignoffRun("responses", ["ac"], CORNERS, DEFAULTS, cores).run()
    grid = decade_grid(*RESPONSE_GRID)
    rows = []
    for corner in CORNERS:
        where = label(corner, DEFAULTS)
        try:
            run.figure("ac", "f0_mhz", where)
            gains = responses_of(run.folder("ac", where), grid)
        except ERRORS as error:
            rows += [[corner, hz(frequency), "", "", "", reason(error)] for frequency in grid]
            continue
        rows += [[corner, hz(frequency), *(f"{gain:.3f}" for gain in row), "ok"] for frequency, row in zip(grid, gains)]
    notes = ["Each output is taken against the signal source vsig (its AC magnitude read from each run.sp), "
             "which drives vin through the board's 1 kOhm, at IB1 = 80 uA and IB2 = 40 uA."]
    return write_record("responses", "Gain of lp, bp and hp against the signal source at every locked corner",
                        cores, [run], ["corner", "freq_hz", "lp_db", "bp_db", "hp_db", "status"], rows,
                        notes, tree_name=tree_name)


def tuning(key, swept, values, fixed, cores, tree_name, model):
    conditions = {swept: values, **fixed}
    run = SignoffRun(key, ["ac"], CORNERS, conditions, cores).run()
    rows = []
    for corner in CORNERS:
        for value in values:
            biases = {swept: value, **fixed}
            where = label(corner, biases)
            try:
                figures = [f"{run.figure('ac', name, where):.5g}" for name in ("f0_mhz", "q")]
                figures += model_tuning(model, corner, biases["ib1"], biases["ib2"])
                rows.append([corner, ua(biases["ib1"]), ua(biases["ib2"]), *figures, "ok"])
            except ERRORS as error:
                rows.append([corner, ua(biases["ib1"]), ua(biases["ib2"]), "", "", "", "", reason(error)])
    return run, rows


TUNING_HEADER = ["corner", "ib1_ua", "ib2_ua", "f0_mhz", "q", "model_f0_mhz", "model_q", "status"]


def f0(cores, tree_name):
    model = load_model()
    run, rows = tuning("f0", "ib1", TUNING_IB1, {"ib2": DEFAULTS["ib2"]}, cores, tree_name, model)
    ok = write_record("f0", "Band-pass f0 and Q against IB1 at IB2 = 40 uA, every locked corner", cores, [run],
                      TUNING_HEADER, rows, model=model, tree_name=tree_name)
    return ok and model_ran(model)


def q(cores, tree_name):
    model = load_model()
    run, rows = tuning("q", "ib2", DAMPING_IB2, {"ib1": DEFAULTS["ib1"]}, cores, tree_name, model)
    ok = write_record("q", "Band-pass f0 and Q against IB2 at IB1 = 80 uA, every locked corner", cores, [run],
                      TUNING_HEADER, rows, model=model, tree_name=tree_name)
    return ok and model_ran(model)


def model_ran(model):
    if model is None:
        print(f"model columns {MODEL_MISSING}", file=sys.stderr)
    return model is not None


def thd(cores, tree_name):
    tt = label("tt", DEFAULTS)
    ac_run = SignoffRun("thd_f0", ["ac"], ["tt"], DEFAULTS, cores).run()
    notes = []
    try:
        center = round(ac_run.figure("ac", "f0_mhz", tt) * 1e3) * 1e3
        notes.append(f"tt band-pass f0 from the ac run above: {center:.0f} Hz, rounded to 1 kHz.")
        frequencies = [THD_FREQUENCY, center]
    except ERRORS as error:
        center, missing = None, reason(error)
        notes.append(f"tt band-pass f0 from the ac run above: none ({missing}).")
        frequencies = [THD_FREQUENCY]

    run = SignoffRun("thd", ["thd"], ["tt"], {"amp": THD_AMPLITUDES, "freq": frequencies, **DEFAULTS}, cores).run()
    empty = [""] * len(THD_COLUMNS)
    rows = []
    for frequency in [THD_FREQUENCY, center]:
        for amplitude in THD_AMPLITUDES:
            if frequency is None:
                rows.append(["tt", "", f"{amplitude:g}", *empty, missing])
                continue
            where = label("tt", {"amp": amplitude, "freq": frequency, **DEFAULTS})
            try:
                figures = [f"{run.figure('thd', name, where):.5g}" for name in THD_COLUMNS.values()]
                rows.append(["tt", hz(frequency), f"{amplitude:g}", *figures, "ok"])
            except ERRORS as error:
                rows.append(["tt", hz(frequency), f"{amplitude:g}", *empty, reason(error)])
    notes.append("Default biases, IB1 = 80 uA and IB2 = 40 uA. amp_vpp is the source's peak-to-peak amplitude.")
    notes.append("lp_thd_db is the thd bench's thd_db, the figure of row thd at 200 mVpp and 1 MHz. A row fails "
                 "as a whole when any of its three outputs has no figure.")
    return write_record("thd", "THD of lp, bp and hp against input amplitude at tt", cores, [ac_run, run],
                        ["corner", "freq_hz", "amp_vpp", *THD_COLUMNS, "status"], rows, notes, tree_name=tree_name)


def noise(cores, tree_name):
    model = load_model()
    run = SignoffRun("noise", ["noise"], CORNERS, DEFAULTS, cores).run()
    grid = decade_grid(*NOISE_GRID)
    rows, notes = [], []
    for corner in CORNERS:
        where = label(corner, DEFAULTS)
        try:
            printed = run.figure("noise", "vn_uv", where)
            density = noise_density(run.folder("noise", where), grid)
            integrated = band_noise_uv(grid, density)
            check_agreement(integrated, printed)
            modelled = model_noise(model, corner, grid)
            modelled_band = model_band_noise(model, corner)
        except ERRORS as error:
            rows += [[corner, hz(frequency), "", "", reason(error)] for frequency in grid]
            notes.append(f"{corner}: {reason(error)}")
            continue
        rows += [[corner, hz(frequency), f"{value * 1e9:.4g}", other, "ok"]
                 for frequency, value, other in zip(grid, density, modelled)]
        notes.append(f"{corner}: {integrated:.1f} uVrms from 1 kHz to 100 MHz over the rows below, "
                     f"against vn_uv = {printed:.5g} uV from the noise bench ({100 * (integrated / printed - 1):+.2f} %)"
                     f"{modelled_band}")
    notes.insert(0, f"Default biases. Each corner's rows must integrate to within {NOISE_AGREEMENT:.0%} "
                    "of the noise bench's own figure.")
    ok = write_record("noise", "Band-pass output noise density from .noise, tt and every locked corner", cores, [run],
                      ["corner", "freq_hz", "vn_nv_rthz", "model_nv_rthz", "status"], rows, notes, model, tree_name)
    return ok and model_ran(model)


def mismatch(cores, tree_name):
    run = SignoffRun("mismatch", ["ac", "offset"], ["tt"], DEFAULTS, cores, samples=SAMPLES).run()
    where = label("tt", DEFAULTS)
    figures = {"ac": ("post.log", "f0_mhz"), "offset": ("run.log", "lp_offset_mv")}
    rows, lacking = [], {bench: set() for bench in figures}
    for sample in range(1, SAMPLES + 1):
        values = []
        for bench, (log, name) in figures.items():
            try:
                folder = run.folder(bench, where, sample)
                seed = mismatch_seed(folder / "run.sp")
                if seed != sample:
                    raise SweepError(f"{bench} sample {sample} ran with seed {seed}")
                values.append(logged_figure(folder / log, name))
            except ERRORS as error:
                lacking[bench].add(sample)
                values.append(reason(error))
        if all(isinstance(value, float) for value in values):
            rows.append([str(sample), f"{values[0]:.6g}", f"{values[1]:.6g}", "ok"])
        else:
            rows.append([str(sample), "", "", next(value for value in values if isinstance(value, str))])

    # signoff counts the runs that it voided, and a log that still holds its figure must not hide one
    for bench in figures:
        count = reported_failures(run, bench, where)
        if count != len(lacking[bench]):
            told = "no readable mismatch line" if count is None else f"{count} failed runs"
            note = f"failed: signoff sim printed {told} for {bench}, the run folders lack {len(lacking[bench])} figures"
            rows = [[row[0], "", "", note] for row in rows]

    runs = [run]
    offsets = {int(row[0]): float(row[2]) for row in rows if row[-1] == "ok"}
    try:
        draws, largest = draw_check(cores, where, offsets)
        runs.append(draws)
        drawn = (f"The second command runs the ac deck with an op in place of its analysis at seeds 1 to {DRAW_SAMPLES}, "
                 f"and its lp level differs from the offset bench's by at most {largest * 1e3:.2g} uV at the same seeds.")
    except ERRORS as error:
        rows = [[row[0], "", "", reason(error)] for row in rows]
        drawn = f"The draw check of the second command failed ({error})."

    estimate = SAMPLES * sum(SAMPLE_SECONDS.values()) / 3 / 60
    notes = [
        f"Default biases. {SAMPLES} samples, because one sample of ac took {SAMPLE_SECONDS['ac']:g} s and one of "
        f"offset {SAMPLE_SECONDS['offset']:g} s with three runs side by side, so {SAMPLES} of both at -j 3 come to "
        f"about {estimate:.0f} min and leave room inside about {BUDGET_MINUTES} min on a shared machine. "
        f"This run took {run.minutes:.1f} min at -j {cores}.",
        f"signoff numbers the samples from 1 and runs sample k with .option seed=k and the kit's mismatch models "
        f"(MC_MM_SWITCH=1) in both benches, which place the same board and cells. The script reads both from each "
        f"sample's run.sp (build/sweeps/mismatch/spec/BENCH/{folder_name(where, 'K')}), so each row's f0 and offset "
        f"are one draw. Samples 1 to {SIGNOFF_SAMPLES} are the draws of the sign-off run.",
        drawn,
    ]
    good = [(int(row[0]), float(row[1]), float(row[2])) for row in rows if row[-1] == "ok"]
    first = [sample for sample in good if sample[0] <= SIGNOFF_SAMPLES]
    for which, chosen in ((f"{len(good)} samples", good), (f"samples 1 to {SIGNOFF_SAMPLES} alone", first)):
        if len(chosen) < 2:
            notes.append(f"{which}: fewer than 2 good samples, no statistics")
            continue
        notes.append(f"{which}: " + statistics_text([sample[1] for sample in chosen], [sample[2] for sample in chosen]))
    return write_record("mismatch", "Band-pass f0 and low-pass offset over fixed-seed mismatch samples at tt", cores,
                        runs, ["sample", "f0_mhz", "lp_offset_mv", "status"], rows, notes, tree_name=tree_name)


def draw_check(cores, where, offsets):
    """Run the ac bench's netlist to its operating point at the first seeds, and compare its lp level with offsets."""
    bench = ROOT / "build" / "sweeps" / "draws_bench"
    bench.mkdir(parents=True, exist_ok=True)
    deck, count = re.subn(r"(?ms)^\.control\b.*?^\.endc\b", lambda _: DRAW_CONTROL, (ROOT / "benches" / "ac.sp").read_text())
    if count != 1:
        raise SweepError(f"benches/ac.sp has {count} .control sections, expected one")
    (bench / "draws.sp").write_text(deck)
    (bench / "draws.toml").write_text('include = "signoff/sasbiq.toml"\n[[bench]]\nname = "draws"\n'
                                      'deck = "build/sweeps/draws_bench/draws.sp"\n')
    run = SignoffRun("draws", ["draws"], ["tt"], DEFAULTS, cores, DRAW_SAMPLES, "build/sweeps/draws_bench/draws.toml").run()
    found = []
    for sample in range(1, DRAW_SAMPLES + 1):
        folder = run.folder("draws", where, sample)
        if mismatch_seed(folder / "run.sp") != sample:
            raise SweepError(f"draw check sample {sample} ran with another seed")
        level = logged_figure(folder / "run.log", "lp_op_mv")
        if sample not in offsets:
            raise SweepError(f"draw check: offset sample {sample} has no figure")
        if abs(level - offsets[sample]) > DRAW_TOLERANCE_MV:
            raise SweepError(f"draw check: sample {sample} gives lp {level:.4g} mV at the ac netlist's operating point "
                             f"and {offsets[sample]:.4g} mV in the offset bench, so the benches drew apart")
        found.append(abs(level - offsets[sample]))
    return run, max(found)


def on_grid(frequency, grid):
    """The grid frequency that a record's six-digit frequency stands for, or the frequency itself."""
    nearest = grid[np.argmin(np.abs(np.log(grid / frequency)))]
    return nearest if math.isclose(nearest, frequency, rel_tol=1e-5) else frequency


def refill_models():
    """Model columns of the tuning and noise records, from the model as it stands."""
    model = load_model()
    if model is None:
        print(f"model: {MODEL_MISSING}", file=sys.stderr)
        return False
    tree_name = tree()
    updated = {}
    try:
        for key in ("f0", "q", "noise"):
            comments, header, rows = read_record(ROOT / RECORDS[key])
            if key == "noise":
                for corner in dict.fromkeys(row[0] for row in rows if row[-1] == "ok"):
                    chosen = [row for row in rows if row[0] == corner and row[-1] == "ok"]
                    freq = [on_grid(float(row[1]), decade_grid(*NOISE_GRID)) for row in chosen]
                    for row, value in zip(chosen, model_noise(model, corner, freq)):
                        row[3] = value
            else:
                for row in rows:
                    if row[-1] == "ok":
                        row[5:7] = model_tuning(model, row[0], float(row[1]) * 1e-6, float(row[2]) * 1e-6)
            note = f"# model: {model_note(model, tree_name)}"
            comments = [note if line.startswith("# model: ") else line for line in comments]
            updated[key] = (comments, header, rows)
    except ERRORS as error:
        print(f"model: {error}; no record was changed", file=sys.stderr)
        return False
    for key, (comments, header, rows) in updated.items():
        text = io.StringIO()
        csv.writer(text, lineterminator="\n").writerows([header, *rows])
        (ROOT / RECORDS[key]).write_text("\n".join(comments) + "\n" + text.getvalue())
        print(f"{RECORDS[key]}: model columns from tree {tree_name}")
    return True


SWEEPS = {"responses": responses, "f0": f0, "q": q, "thd": thd, "noise": noise, "mismatch": mismatch}


def main():
    parser = argparse.ArgumentParser(prog="python3 runs/sweeps.py", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("record", choices=[*SWEEPS, "all", "model"])
    parser.add_argument("-j", dest="cores", type=int, default=3, choices=(1, 2, 3))
    args = parser.parse_args()

    if args.record == "model":
        return 0 if refill_models() else 1
    tree_name = tree()
    chosen = list(SWEEPS) if args.record == "all" else [args.record]
    results = {name: SWEEPS[name](args.cores, tree_name) for name in chosen}
    failed = [name for name, ok in results.items() if not ok]
    if failed:
        print(f"sweeps: {', '.join(failed)} left failed rows or empty model columns", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
