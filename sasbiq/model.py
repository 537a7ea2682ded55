"""Behavioural model of the sasbiq filter, built from block parameters at one corner."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, band_power, center_frequency, quality_factor

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "runs" / "params"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

IB1_RANGE = (20e-6, 160e-6)
IB2_RANGE = (12.5e-6, 100e-6)
DEFAULT_IB1 = 80e-6
DEFAULT_IB2 = 40e-6

BOLTZMANN = 1.380649e-23
PROBE_HZ = 1e7
NOISE_BAND = (1e3, 100e6)

# design: unit counts and bias ratios as the cells draw them
C1_UNITS = 8
C2_UNITS = 8
RA_UNITS = 4
RB_UNITS = 4
R2_UNITS = 4
CCCII1_RATIO = 1.0
CCCII2_RATIO = 1.0

# test board: next-stage loads and the input's source resistance
BOARD = {"lp_f": 0.5e-12, "bp_f": 0.5e-12, "hp_f": 0.25e-12, "source_ohm": 1e3}

CCCII_KEYS = ("rx_ohm", "beta_p", "beta_n", "gx_phase", "zp_phase", "zn_phase", "cy_f", "gzp_s", "czp_f",
              "gzn_s", "czn_f")
DDCC_KEYS = ("gain_y1", "phase_y1", "cy1_f", "gain_y2", "phase_y2", "cy2_f", "gain_y3", "phase_y3", "cy3_f",
             "gain_zp", "phase_zp", "gain_zn", "phase_zn", "gzp_s", "czp_f")
PASSIVE_KEYS = ("c_unit_f", "ra_unit_ohm", "rb_unit_ohm", "r2_unit_ohm")
WIRE_NETS = ("bp", "lp", "qn", "x", "hp")
SHIFTS = ("-30", "0", "30")

# error budget terms, each a group of record entries swapped from tt to the corner
TERMS = {
    "MIM capacitance": ("passives", ("c_unit_f",)),
    "res_high_po sheet": ("passives", ("ra_unit_ohm", "rb_unit_ohm", "r2_unit_ohm")),
    "CCCII k (Rx)": ("cccii", ("rx_ohm",)),
    "Z-node capacitance and conductance": ("nodes", None),
    "current gains": ("gains", None),
    "phase at f0": ("phases", None),
}


class ModelError(ValueError):
    pass


# parameter record

def check_record(record, where="record"):
    """Refuse a record that lacks an entry or holds a value that is not a finite number."""
    def number(value, name):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{where}: {name} is not a finite number ({value!r})")
        return float(value)

    def positive(value, name):
        if number(value, name) <= 0:
            raise ModelError(f"{where}: {name} must be positive ({value!r})")

    try:
        for key in ("corner", "temp", "vdd", "cccii", "ddcc", "passives", "wiring", "noise"):
            if key not in record:
                raise ModelError(f"{where}: no {key}")
        if record["corner"] not in CORNERS:
            raise ModelError(f"{where}: unknown corner {record['corner']!r}")
        number(record["temp"], "temp")
        positive(record["vdd"], "vdd")

        currents = sorted(float(current) for current in record["cccii"])
        if len(currents) < 2:
            raise ModelError(f"{where}: the CCCII needs figures at two currents or more")
        for current, entry in record["cccii"].items():
            number(entry["y_level"], f"cccii {current} y_level")
            if sorted(entry["shifts"], key=float) != list(SHIFTS):
                raise ModelError(f"{where}: cccii {current} is not taken at Y shifts {', '.join(SHIFTS)} mV")
            for shift, figures in entry["shifts"].items():
                for key in CCCII_KEYS:
                    if key not in figures:
                        raise ModelError(f"{where}: no cccii {current} {shift} {key}")
                    number(figures[key], f"cccii {current} {shift} {key}")
                positive(figures["rx_ohm"], f"cccii {current} {shift} rx_ohm")
        for key in DDCC_KEYS:
            if key not in record["ddcc"]:
                raise ModelError(f"{where}: no ddcc {key}")
            number(record["ddcc"][key], f"ddcc {key}")
        for key in PASSIVE_KEYS:
            if key not in record["passives"]:
                raise ModelError(f"{where}: no passives {key}")
            positive(record["passives"][key], f"passives {key}")
        for net in WIRE_NETS:
            if net not in record["wiring"]:
                raise ModelError(f"{where}: no wiring {net}")
            if number(record["wiring"][net], f"wiring {net}") < 0:
                raise ModelError(f"{where}: wiring {net} is negative")

        noise = record["noise"]
        freq = np.asarray(noise["freq_hz"], dtype=float)
        if freq.ndim != 1 or len(freq) < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
            raise ModelError(f"{where}: noise frequencies are not positive and increasing")
        spectra = [("ddcc x", noise["ddcc_x"]), ("ddcc zp", noise["ddcc_zp"])]
        for current in record["cccii"]:
            spectra += [(f"cccii {current} zp", noise["cccii_zp"][current]),
                        (f"cccii {current} zn", noise["cccii_zn"][current])]
        for name, spectrum in spectra:
            values = np.asarray(spectrum, dtype=float)
            if values.shape != freq.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
                raise ModelError(f"{where}: noise spectrum {name} is damaged")
    except (KeyError, TypeError, AttributeError) as error:
        raise ModelError(f"{where}: damaged record ({error!r})") from None
    return record


def load_params(corner, folder=PARAMS):
    if corner not in CORNERS:
        raise ModelError(f"unknown corner {corner!r}, the locked corners are {', '.join(CORNERS)}")
    path = Path(folder) / f"{corner}.json"
    if not path.is_file():
        raise ModelError(f"{path} is missing; make params writes it")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a JSON record ({error})") from None
    check_record(record, str(path))
    if record["corner"] != corner:
        raise ModelError(f"{path} holds corner {record['corner']}")
    return record


# CCCII X resistance, Rx = 1/sqrt(k IB)

def fit_k(currents, rx):
    """k at each bias current, from Rx there."""
    currents = np.asarray(currents, dtype=float)
    rx = np.asarray(rx, dtype=float)
    return 1 / (rx ** 2 * currents)


def at_shift(values, shift_mv):
    """A figure at a Y shift, from the quadratic through the three recorded shifts."""
    points = [float(shift) for shift in SHIFTS]
    if not points[0] <= shift_mv <= points[-1]:
        raise ModelError(f"Y shift {shift_mv:.1f} mV is outside the recorded {points[0]:g} to {points[-1]:g} mV")
    return float(np.polyval(np.polyfit(points, values, 2), shift_mv))


def recorded_currents(record):
    """The CCCII table's keys in order of current, and the currents in amperes."""
    keys = sorted(record["cccii"], key=float)
    return keys, np.array([float(key) for key in keys]) * 1e-6


def y_level(record, current):
    """Y level at which a CCCII at this bias carries no X current."""
    keys, currents = recorded_currents(record)
    return float(np.interp(math.log(current), np.log(currents), [record["cccii"][key]["y_level"] for key in keys]))


def conveyor(record, current, shift_mv=0.0):
    """CCCII figures at a bias current and a Y shift, k and the rest interpolated in log IB."""
    table = record["cccii"]
    keys, currents = recorded_currents(record)
    if not currents[0] * (1 - 1e-9) <= current <= currents[-1] * (1 + 1e-9):
        raise ModelError(f"CCCII current {current * 1e6:.4g} uA is outside the recorded "
                         f"{currents[0] * 1e6:.4g} to {currents[-1] * 1e6:.4g} uA")
    where = math.log(current)
    logs = np.log(currents)

    def shifted(key, name):
        return at_shift([table[key]["shifts"][shift][name] for shift in SHIFTS], shift_mv)

    figures = {name: float(np.interp(where, logs, [shifted(key, name) for key in keys])) for name in CCCII_KEYS}

    # k from Rx at no X current, then the shift as a ratio on it
    k = fit_k(currents, [table[key]["shifts"]["0"]["rx_ohm"] for key in keys])
    ratio = np.interp(where, logs, [shifted(key, "rx_ohm") / table[key]["shifts"]["0"]["rx_ohm"] for key in keys])
    figures["k"] = float(math.exp(np.interp(where, logs, np.log(k))))
    figures["rx_ohm"] = float(ratio) / math.sqrt(figures["k"] * current)
    figures["shift_mv"] = shift_mv
    return figures


def noise_at(record, spectrum, freq):
    table = np.asarray(spectrum, dtype=float)
    grid = np.log(np.asarray(record["noise"]["freq_hz"], dtype=float))
    return np.exp(np.interp(np.log(freq), grid, np.log(np.maximum(table, 1e-30))))


def conveyor_noise(record, name, current, freq):
    """Z current noise density of a CCCII, interpolated in log IB between recorded currents."""
    keys, currents = recorded_currents(record)
    upper = int(np.clip(np.searchsorted(currents, current), 1, len(keys) - 1))
    lower = upper - 1
    weight = math.log(current / currents[lower]) / math.log(currents[upper] / currents[lower])
    low = noise_at(record, record["noise"][name][keys[lower]], freq)
    high = noise_at(record, record["noise"][name][keys[upper]], freq)
    return np.exp((1 - weight) * np.log(low) + weight * np.log(high))


# the filter

class Filter:
    """Small-signal filter from a parameter record, at IB1 and IB2."""

    def __init__(self, record, ib1=DEFAULT_IB1, ib2=DEFAULT_IB2, board=BOARD):
        check_bias(ib1, ib2)
        self.record = record
        self.board = board
        self.ib1 = ib1
        self.ib2 = ib2
        passives = record["passives"]
        ddcc = record["ddcc"]
        wiring = record["wiring"]
        # CCCII1's loop holds bp at its own zero-current Y level, and CCCII2 reads it from there
        self.cccii1 = conveyor(record, CCCII1_RATIO * ib1)
        shift = 1e3 * (y_level(record, CCCII1_RATIO * ib1) - y_level(record, CCCII2_RATIO * ib2))
        self.cccii2 = conveyor(record, CCCII2_RATIO * ib2, shift)

        # passives from their units
        self.c1 = C1_UNITS * passives["c_unit_f"]
        self.c2 = C2_UNITS * passives["c_unit_f"]
        self.ra = passives["ra_unit_ohm"] / RA_UNITS
        self.rb = passives["rb_unit_ohm"] / RB_UNITS
        self.r1 = self.ra + self.rb
        self.r2 = passives["r2_unit_ohm"] / R2_UNITS
        self.rx1 = self.cccii1["rx_ohm"]
        self.rx2 = self.cccii2["rx_ohm"]

        # node capacitance and conductance that add to C1, C2 and R2
        self.c_bp = (board["bp_f"] + wiring["bp"] + ddcc["czp_f"] + self.cccii1["cy_f"] + self.cccii2["cy_f"])
        self.g_bp = ddcc["gzp_s"]
        self.c_lp = board["lp_f"] + wiring["lp"] + self.cccii1["czp_f"] + ddcc["cy2_f"]
        self.g_lp = self.cccii1["gzp_s"]
        self.c_qn = wiring["qn"] + self.cccii2["czn_f"] + ddcc["cy3_f"]
        self.g_qn = self.cccii2["gzn_s"]
        self.c_x = wiring["x"]
        self.c_hp = board["hp_f"] + wiring["hp"]

        # conveyor gains, the phase at 10 MHz taken as a delay
        self.gains = {
            "y1": (ddcc["gain_y1"], ddcc["phase_y1"]),
            "y2": (ddcc["gain_y2"], ddcc["phase_y2"]),
            "y3": (ddcc["gain_y3"], ddcc["phase_y3"]),
            "zp": (ddcc["gain_zp"], ddcc["phase_zp"]),
            "x1": (1.0, self.cccii1["gx_phase"]),
            "p1": (self.cccii1["beta_p"], self.cccii1["zp_phase"]),
            "x2": (1.0, self.cccii2["gx_phase"]),
            "n2": (self.cccii2["beta_n"], self.cccii2["zn_phase"]),
        }

    # ideal equations of the source paper
    def ideal_w0(self):
        return 1 / math.sqrt(self.c1 * self.c2 * self.r1 * self.rx1)

    def ideal_q(self):
        return self.rx2 / self.r2 * math.sqrt(self.c1 * self.r1 / (self.c2 * self.rx1))

    def gain(self, name, freq):
        magnitude, phase = self.gains[name]
        return magnitude * np.exp(1j * phase * np.asarray(freq) / PROBE_HZ)

    def nodes(self, freq):
        s = 2j * math.pi * np.asarray(freq, dtype=float)
        y_bp = s * (self.c1 + self.c_bp) + self.g_bp
        y_lp = s * (self.c2 + self.c_lp) + self.g_lp
        z_qn = 1 / (1 / self.r2 + s * self.c_qn + self.g_qn)
        z_b = 1 / (1 / self.rb + s * self.c_hp)
        y_load = 1 / (self.ra + z_b) + s * self.c_x
        h_lp = self.gain("p1", freq) * self.gain("x1", freq) / self.rx1 / y_lp
        h_qn = -self.gain("n2", freq) * self.gain("x2", freq) / self.rx2 * z_qn
        forward = self.gain("zp", freq) * y_load
        loop = y_bp - forward * (self.gain("y2", freq) * h_lp + self.gain("y3", freq) * h_qn)
        return {"s": s, "y_lp": y_lp, "z_qn": z_qn, "y_load": y_load, "forward": forward, "loop": loop,
                "h_lp": h_lp, "h_qn": h_qn}

    def response(self, freq):
        """Band-pass, low-pass and high-pass outputs against vin."""
        n = self.nodes(freq)
        bp = n["forward"] * self.gain("y1", freq) / n["loop"]
        lp = n["h_lp"] * bp
        x = self.gain("y1", freq) + self.gain("y2", freq) * lp + self.gain("y3", freq) * n["h_qn"] * bp
        z_b = 1 / (1 / self.rb + n["s"] * self.c_hp)
        hp = x * z_b / (self.ra + z_b)
        return {"bp": bp, "lp": lp, "hp": hp}

    def f0_q(self, points=4001):
        """f0 where the band-pass phase falls through zero, and Q over the -3 dB width, as the benches read them."""
        guess = self.ideal_w0() / (2 * math.pi)
        freq = np.geomspace(guess / 20, guess * 20, points)
        bp = self.response(freq)["bp"]
        try:
            f0 = center_frequency(freq, bp)
            q, peak_db = quality_factor(freq, bp, f0)
        except MeasureError as error:
            raise ModelError(f"model response: {error}") from None
        return f0, q, peak_db

    def noise_parts(self, freq):
        """Band-pass output noise density of each block, in V^2/Hz."""
        record = self.record
        temp = record["temp"] + 273.15
        four_kt = 4 * BOLTZMANN * temp
        n = self.nodes(freq)
        zp = self.gain("zp", freq)
        to_bp = 1 / np.abs(n["loop"]) ** 2
        through_x = np.abs(n["forward"]) ** 2 * to_bp

        x_noise = noise_at(record, record["noise"]["ddcc_x"], freq) ** 2
        zp_noise = noise_at(record, record["noise"]["ddcc_zp"], freq) ** 2

        # The DDCC bench's Z+ noise holds its X noise through the R1 load and
        # R1's own noise, both of which the filter carries elsewhere.
        copy_noise = np.maximum(zp_noise - np.abs(zp * n["y_load"]) ** 2 * x_noise
                                - np.abs(zp) ** 2 * four_kt / self.r1, 0)
        cccii1 = conveyor_noise(record, "cccii_zp", CCCII1_RATIO * self.ib1, freq) ** 2
        cccii2 = conveyor_noise(record, "cccii_zn", CCCII2_RATIO * self.ib2, freq) ** 2
        lp_path = np.abs(self.gain("y2", freq) / n["y_lp"]) ** 2
        qn_path = np.abs(self.gain("y3", freq) * n["z_qn"]) ** 2
        return {
            "DDCC with its bias": (x_noise * through_x + copy_noise * to_bp),
            "CCCII1": cccii1 * lp_path * through_x,
            "CCCII2": cccii2 * qn_path * through_x,
            "R1": np.abs(zp) ** 2 * four_kt / self.r1 * to_bp,
            "R2": four_kt / self.r2 * qn_path * through_x,
            "board source": four_kt * self.board["source_ohm"] * np.abs(self.gain("y1", freq)) ** 2 * through_x,
        }

    def noise_density(self, freq):
        return np.sqrt(sum(self.noise_parts(freq).values()))

    def noise_rms(self, points_per_decade=40):
        decades = math.log10(NOISE_BAND[1] / NOISE_BAND[0])
        freq = np.geomspace(*NOISE_BAND, int(decades * points_per_decade) + 1)
        parts = {name: band_power(freq, power) for name, power in self.noise_parts(freq).items()}
        return math.sqrt(sum(parts.values())), parts


def check_bias(ib1, ib2):
    if not IB1_RANGE[0] * (1 - 1e-9) <= ib1 <= IB1_RANGE[1] * (1 + 1e-9):
        raise ModelError(f"IB1 = {ib1 * 1e6:.4g} uA is outside 20 to 160 uA")
    if not IB2_RANGE[0] * (1 - 1e-9) <= ib2 <= IB2_RANGE[1] * (1 + 1e-9):
        raise ModelError(f"IB2 = {ib2 * 1e6:.4g} uA is outside 12.5 to 100 uA")


def predict(corner, ib1=DEFAULT_IB1, ib2=DEFAULT_IB2, folder=PARAMS):
    model = Filter(load_params(corner, folder), ib1, ib2)
    f0, q, peak_db = model.f0_q()
    noise, _ = model.noise_rms()
    return {"f0_mhz": f0 / 1e6, "q": q, "bp_peak_db": peak_db, "noise_uv": noise * 1e6,
            "ideal_f0_mhz": model.ideal_w0() / (2 * math.pi) / 1e6, "ideal_q": model.ideal_q()}


def noise_spectrum(corner, ib1, ib2, freq, folder=PARAMS):
    return Filter(load_params(corner, folder), ib1, ib2).noise_density(np.asarray(freq, dtype=float))


# error budget

def swapped(base, other, term):
    """base with the entries of one error term taken from other."""
    record = json.loads(json.dumps(base))
    group, keys = TERMS[term]
    if group == "passives":
        for key in keys:
            record["passives"][key] = other["passives"][key]
    elif group == "cccii":
        for current, entry in record["cccii"].items():
            entry["y_level"] = other["cccii"][current]["y_level"]
            for shift, figures in entry["shifts"].items():
                figures["rx_ohm"] = other["cccii"][current]["shifts"][shift]["rx_ohm"]
    elif group == "nodes":
        record["wiring"] = dict(other["wiring"])
        for current, entry in record["cccii"].items():
            for shift, figures in entry["shifts"].items():
                for key in ("cy_f", "gzp_s", "czp_f", "gzn_s", "czn_f"):
                    figures[key] = other["cccii"][current]["shifts"][shift][key]
        for key in ("cy1_f", "cy2_f", "cy3_f", "gzp_s", "czp_f"):
            record["ddcc"][key] = other["ddcc"][key]
    else:
        pick = (lambda key: key.startswith("gain") or key.startswith("beta")) if group == "gains" \
            else (lambda key: "phase" in key)
        for current, entry in record["cccii"].items():
            for shift, figures in entry["shifts"].items():
                for key in figures:
                    if pick(key):
                        figures[key] = other["cccii"][current]["shifts"][shift][key]
        for key in record["ddcc"]:
            if pick(key):
                record["ddcc"][key] = other["ddcc"][key]
    return record


def shifts(base, other, ib1, ib2):
    """ln f0 and ln Q moved by each term from base to other, and in all."""
    def figures(record):
        f0, q, _ = Filter(record, ib1, ib2).f0_q()
        return math.log(f0), math.log(q)

    start = figures(base)
    end = figures(other)
    moved = {}
    for term in TERMS:
        f0, q = figures(swapped(base, other, term))
        moved[term] = (f0 - start[0], q - start[1])
    moved["total"] = (end[0] - start[0], end[1] - start[1])
    return moved


def corner_shifts(ib1, ib2, folder):
    records = {name: load_params(name, folder) for name in CORNERS}
    return {name: shifts(records["tt"], records[name], ib1, ib2) for name in CORNERS}


def spread(moved, index):
    """The corners of the highest and the lowest figure, and ln of their ratio."""
    totals = {name: moved[name]["total"][index] for name in CORNERS}
    high = max(totals, key=totals.get)
    low = min(totals, key=totals.get)
    return high, low, totals[high] - totals[low]


def budget_rows(moved, corner):
    f0_high, f0_low, f0_spread = spread(moved, 0)
    q_high, q_low, q_spread = spread(moved, 1)

    def part(term, name, index):
        if term == "interaction":
            return moved[name]["total"][index] - sum(moved[name][other][index] for other in TERMS)
        return moved[name][term][index]

    return [{
        "term": term,
        "f0_pct": 100 * (part(term, f0_high, 0) - part(term, f0_low, 0)) / f0_spread,
        "q_pct": 100 * (part(term, q_high, 1) - part(term, q_low, 1)) / q_spread,
        "f0_shift_pct": 100 * math.expm1(part(term, corner, 0)),
        "q_shift_pct": 100 * math.expm1(part(term, corner, 1)),
    } for term in list(TERMS) + ["interaction"]]


def error_budget(corner, ib1=DEFAULT_IB1, ib2=DEFAULT_IB2, folder=PARAMS):
    """Each term's share of the f0 and Q spread over the locked corners, and its shift at corner."""
    if corner not in CORNERS:
        raise ModelError(f"unknown corner {corner!r}, the locked corners are {', '.join(CORNERS)}")
    return budget_rows(corner_shifts(ib1, ib2, folder), corner)


def spread_text(moved):
    f0_high, f0_low, f0_spread = spread(moved, 0)
    q_high, q_low, q_spread = spread(moved, 1)
    return (f"f0 spreads {100 * math.expm1(f0_spread):.1f} % from {f0_low} to {f0_high}, "
            f"Q {100 * math.expm1(q_spread):.1f} % from {q_low} to {q_high}")


# make model

CURRENT = re.compile(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([munp]?)A?")


def current(text):
    found = CURRENT.fullmatch(text.strip())
    if not found:
        raise ModelError(f"cannot read the current {text!r}")
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[found[2]]
    return float(found[1]) * scale


def report(corner, ib1, ib2, folder=PARAMS):
    record = load_params(corner, folder)
    model = Filter(record, ib1, ib2)
    f0, q, peak_db = model.f0_q()
    noise, parts = model.noise_rms()
    moved = corner_shifts(ib1, ib2, folder)
    budget = budget_rows(moved, corner)
    lines = [
        f"sasbiq model at {corner}, IB1 = {ib1 * 1e6:.4g} uA, IB2 = {ib2 * 1e6:.4g} uA, "
        f"from {Path(folder) / (corner + '.json')} (tree {record.get('tree', 'unknown')})",
        f"f0 = {f0 / 1e6:.4f} MHz (ideal equations {model.ideal_w0() / (2 * math.pi) / 1e6:.4f} MHz)",
        f"Q = {q:.4f} (ideal equations {model.ideal_q():.4f})",
        f"band-pass peak = {peak_db:.3f} dB",
        f"band-pass output noise, 1 kHz to 100 MHz = {noise * 1e6:.1f} uVrms",
        f"Rx1 = {model.rx1:.1f} Ohm, Rx2 = {model.rx2:.1f} Ohm, k1 = {model.cccii1['k']:.4g} S^2/A, "
        f"R1 = {model.r1:.1f} Ohm, R2 = {model.r2:.1f} Ohm, C1 = {model.c1 * 1e12:.3f} pF, "
        f"C2 = {model.c2 * 1e12:.3f} pF",
        f"added to C1 {model.c_bp * 1e15:.0f} fF, to C2 {model.c_lp * 1e15:.0f} fF",
        "",
        "noise by block (uVrms):",
    ]
    lines += [f"  {name:<22} {math.sqrt(power) * 1e6:7.1f}" for name, power in parts.items()]
    lines += [
        "",
        f"error budget over the locked corners: {spread_text(moved)}",
        f"  {'term':<36} {'f0 share %':>10} {'Q share %':>10} {'f0 at ' + corner + ' %':>16} "
        f"{'Q at ' + corner + ' %':>16}",
    ]
    lines += [f"  {row['term']:<36} {row['f0_pct']:10.1f} {row['q_pct']:10.1f} {row['f0_shift_pct']:16.2f} "
              f"{row['q_shift_pct']:16.2f}" for row in budget]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sasbiq.model",
                                     description="f0, Q, noise and error budget from the recorded block parameters")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ib1", default="80u")
    parser.add_argument("--ib2", default="40u")
    parser.add_argument("--params", default=str(PARAMS))
    args = parser.parse_args(argv)
    try:
        print(report(args.corner, current(args.ib1), current(args.ib2), args.params))
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
