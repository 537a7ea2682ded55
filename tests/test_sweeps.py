import math
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, biquad, write_raw
from sasbiq.measure import MeasureError
from sasbiq.raw import RawFileError

sys.path.insert(0, str(ROOT / "runs"))
import sweeps  # noqa: E402
from common import printed_figures  # noqa: E402

RESPONSE_GRID = sweeps.decade_grid(*sweeps.RESPONSE_GRID)
NOISE_GRID = sweeps.decade_grid(*sweeps.NOISE_GRID)


def ngspice_sweep(low, high, per_decade):
    """A log sweep whose last point falls just short of high, as ngspice's does."""
    freq = np.logspace(math.log10(low), math.log10(high), round(math.log10(high / low) * per_decade) + 1)
    freq[-1] *= 1 - 1.5e-14
    return freq


def ac_folder(path, f0=10e6, q=2.0, source="ac 1", vin=0.5, stop=1e9):
    path.mkdir()
    freq = ngspice_sweep(1e4, stop, 100)
    lp, bp, hp = biquad(freq, f0, q)
    ones = np.ones(freq.shape, complex)
    write_raw(path / "ac.raw", "AC Analysis", {"frequency": freq.astype(complex), "v(lp)": lp, "v(bp)": bp,
                                               "v(hp)": hp, "v(vcm)": 0.01 * ones, "v(vin)": vin * ones})
    (path / "run.sp").write_text(f"* run at tt\nvdd vdd 0 {{vdd}}\nvsig src mid dc 0 {source}\n")
    return path


def noise_folder(path, density):
    path.mkdir()
    freq = ngspice_sweep(1e3, 100e6, 40)
    write_raw(path / "noise.raw", "Noise Spectral Density Curves",
              {"frequency": freq, "inoise_spectrum": density(freq), "onoise_spectrum": density(freq)})
    return path


def one_pole(freq, white=20e-9, corner=5e6):
    return white / np.sqrt(1 + (np.asarray(freq) / corner) ** 2)


def one_pole_uv(white=20e-9, corner=5e6, low=1e3, high=100e6):
    return white * math.sqrt(corner * (math.atan(high / corner) - math.atan(low / corner))) * 1e6


# grids and decimation

def test_grids():
    assert len(RESPONSE_GRID) == 81 and len(NOISE_GRID) == 51
    assert RESPONSE_GRID[[0, 20, 60, 80]] == pytest.approx([1e5, 1e6, 100e6, 1e9], rel=1e-12)
    assert NOISE_GRID[[0, 10, 50]] == pytest.approx([1e3, 1e4, 100e6], rel=1e-12)
    with pytest.raises(ValueError):
        sweeps.decade_grid(1e5, 3e9, 20)


def test_responses_of_an_ideal_biquad(tmp_path):
    gains = sweeps.responses_of(ac_folder(tmp_path / "run"), RESPONSE_GRID)
    assert gains.shape == (81, 3)
    at = {freq: row for freq, row in zip(RESPONSE_GRID, gains)}
    lp, bp, hp = at[RESPONSE_GRID[60 - 20]]
    assert (lp, bp, hp) == pytest.approx([20 * math.log10(2), 0, 20 * math.log10(2)], abs=1e-6)

    # lp and hp an octave apart at either end tell a swap
    assert gains[0] == pytest.approx([-0.0, -40 + 20 * math.log10(0.5), -80], abs=0.01)
    assert gains[-1] == pytest.approx([-80, -40 + 20 * math.log10(0.5), 0], abs=0.01)


def test_responses_are_against_the_source(tmp_path):
    base = sweeps.responses_of(ac_folder(tmp_path / "one"), RESPONSE_GRID)
    double = sweeps.responses_of(ac_folder(tmp_path / "two", source="ac 2", vin=0.25), RESPONSE_GRID)
    assert double == pytest.approx(base - 20 * math.log10(2), abs=1e-9)


def test_responses_fail_on_bad_input(tmp_path):
    short = ac_folder(tmp_path / "short", stop=100e6)
    with pytest.raises(MeasureError, match="outside the sweep"):
        sweeps.responses_of(short, RESPONSE_GRID)

    no_source = ac_folder(tmp_path / "no_source", source="")
    with pytest.raises(sweeps.SweepError, match="vsig"):
        sweeps.responses_of(no_source, RESPONSE_GRID)

    cut = ac_folder(tmp_path / "cut")
    data = (cut / "ac.raw").read_bytes()
    (cut / "ac.raw").write_bytes(data[:-100])
    with pytest.raises(RawFileError, match="truncated"):
        sweeps.responses_of(cut, RESPONSE_GRID)

    (cut / "ac.raw").unlink()
    with pytest.raises(RawFileError, match="no such file"):
        sweeps.responses_of(cut, RESPONSE_GRID)


# noise

def test_noise_density_and_its_integral(tmp_path):
    density = sweeps.noise_density(noise_folder(tmp_path / "run", one_pole), NOISE_GRID)
    assert density == pytest.approx(one_pole(NOISE_GRID), rel=1e-9)
    integrated = sweeps.band_noise_uv(NOISE_GRID, density)
    assert integrated == pytest.approx(one_pole_uv(), rel=0.005)

    sweeps.check_agreement(integrated, one_pole_uv())
    with pytest.raises(sweeps.SweepError, match="off the noise bench"):
        sweeps.check_agreement(integrated, 1.02 * one_pole_uv())
    with pytest.raises(sweeps.SweepError, match="off the noise bench"):
        sweeps.check_agreement(2 * integrated, one_pole_uv())


def test_noise_fails_on_bad_input(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        sweeps.noise_density(tmp_path, NOISE_GRID)

    silent = noise_folder(tmp_path / "silent", lambda freq: np.where(freq > 1e6, 0.0, 1e-8))
    with pytest.raises(MeasureError, match="zero"):
        sweeps.noise_density(silent, NOISE_GRID)

    broken = noise_folder(tmp_path / "broken", lambda freq: np.where(freq > 1e6, np.nan, 1e-8))
    with pytest.raises(RawFileError, match="NaN"):
        sweeps.noise_density(broken, NOISE_GRID)


# what signoff printed and where it put the runs

def test_labels_and_folders_follow_signoff():
    where = sweeps.label("ss_cold", {"ib2": 40e-6, "ib1": 12.5e-6})
    assert where == "ss_cold ib1=1.25e-05 ib2=4e-05"
    assert sweeps.folder_name(where) == "ss_cold_ib1_1.25e-05_ib2_4e-05"
    assert sweeps.folder_name("tt amp=0.15 freq=9458000.0", 7) == "tt_amp_0.15_freq_9458000.0_sample_7"

    run = sweeps.SignoffRun("f0", ["ac"], ["tt", "ss_cold"], {"ib1": (20e-6, 40e-6), "ib2": 40e-6}, 3)
    assert "--at ib1=2e-05,4e-05 --at ib2=4e-05 -j 3 --out build/sweeps/f0" in run.line
    assert run.wheres == ["tt ib1=2e-05 ib2=4e-05", "tt ib1=4e-05 ib2=4e-05",
                          "ss_cold ib1=2e-05 ib2=4e-05", "ss_cold ib1=4e-05 ib2=4e-05"]


def test_printed_figures_and_failures():
    stdout = (CASES / "sweeps_stdout.txt").read_text()
    run = sweeps.SignoffRun("f0", ["ac"], ["tt", "ss_cold"], {"ib1": (20e-6, 40e-6), "ib2": 40e-6}, 3).read(stdout)
    assert run.figure("ac", "f0_mhz", "tt ib1=2e-05 ib2=4e-05") == 5.3859
    assert run.figure("ac", "q", "tt ib1=4e-05 ib2=4e-05") == 0.69409
    with pytest.raises(sweeps.SweepError, match="no line 'f0_mhz = number'"):
        run.figure("ac", "f0_mhz", "ss_cold ib1=2e-05 ib2=4e-05")
    with pytest.raises(sweeps.SweepError, match="not a number"):
        run.figure("ac", "f0_mhz", "ss_cold ib1=4e-05 ib2=4e-05")
    with pytest.raises(sweeps.SweepError, match="printed no f0_mhz"):
        run.figure("ac", "f0_mhz", "ss_hot ib1=2e-05 ib2=4e-05")

    # a script without a failures dict stops on the failed line
    with pytest.raises(SystemExit):
        printed_figures(stdout, ["ac"], ["ss_cold ib1=2e-05 ib2=4e-05"])


def test_reported_failures_of_a_mismatch_run():
    stdout = (CASES / "sweeps_stdout.txt").read_text()
    run = sweeps.SignoffRun("mismatch", ["ac", "offset"], ["tt"], sweeps.DEFAULTS, 3, samples=4).read(stdout)
    where = sweeps.label("tt", sweeps.DEFAULTS)
    assert sweeps.reported_failures(run, "ac", where) == 0
    assert sweeps.reported_failures(run, "offset", where) == 2
    assert sweeps.reported_failures(run.read(""), "ac", where) is None


# THD record

def thd_record(tmp_path, monkeypatch, stdout):
    """Run the thd sweep on printed figures, return its commands and record."""
    (tmp_path / "runs").mkdir()
    commands = []

    def run(self):
        commands.append(self.line)
        self.minutes = 0.5
        return self.read(stdout)

    monkeypatch.setattr(sweeps, "ROOT", tmp_path)
    monkeypatch.setattr(sweeps.SignoffRun, "run", run)
    ok = sweeps.thd(3, "abc1234")
    return ok, commands, sweeps.read_record(tmp_path / "runs" / "thd_amplitude.csv")


def test_thd_record_holds_each_output(tmp_path, monkeypatch):
    stdout = (CASES / "sweeps_stdout.txt").read_text()
    ok, commands, (comments, header, rows) = thd_record(tmp_path, monkeypatch, stdout)
    assert not ok
    assert "--at amp=0.05,0.1,0.15,0.2,0.3,0.4 --at freq=1000000.0,9458000.0" in commands[1]
    assert "# tt band-pass f0 from the ac run above: 9458000 Hz, rounded to 1 kHz." in comments
    assert header == ["corner", "freq_hz", "amp_vpp", "lp_thd_db", "bp_thd_db", "hp_thd_db", "status"]
    assert len(rows) == 12
    at = {(row[1], row[2]): row for row in rows}
    assert at[("1e+06", "0.2")] == ["tt", "1e+06", "0.2", "-68.316", "-51.095", "-46.102", "ok"]
    assert at[("9.458e+06", "0.1")] == ["tt", "9.458e+06", "0.1", "-52.327", "-47.312", "-40.137", "ok"]

    # one output without a figure fails its whole row
    assert at[("1e+06", "0.3")][3:] == ["", "", "", "failed: hp_thd_db = nan is not finite"]
    assert at[("9.458e+06", "0.4")][3:6] == ["", "", ""]
    assert at[("9.458e+06", "0.4")][6].startswith("failed: no line 'thd_db = number' was printed")


def test_thd_record_without_f0(tmp_path, monkeypatch):
    stdout = (CASES / "sweeps_stdout.txt").read_text()
    stdout = "\n".join(line for line in stdout.splitlines() if not line.startswith("ac tt ib1=8e-05 ib2=4e-05:"))
    ok, commands, (comments, _, rows) = thd_record(tmp_path, monkeypatch, stdout)
    assert not ok
    assert "--at freq=1000000.0 " in commands[1]
    assert rows[:2] == [["tt", "1e+06", "0.05", "-81.402", "-63.318", "-58.447", "ok"],
                        ["tt", "1e+06", "0.1", "-75.236", "-57.307", "-52.424", "ok"]]
    assert all(row[1:2] + row[3:6] == ["", "", "", ""] and "printed no f0_mhz" in row[6] for row in rows[6:])


def test_logged_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: no. of data rows : 1\nlp_offset_mv = -21.2097\nqn_offset_mv = 0.809\n")
    assert sweeps.logged_figure(log, "lp_offset_mv") == -21.2097
    assert sweeps.logged_figure(log, "qn_offset_mv") == 0.809
    with pytest.raises(sweeps.SweepError, match="0 times"):
        sweeps.logged_figure(log, "f0_mhz")

    log.write_text("lp_offset_mv = 1.0\nlp_offset_mv = 2.0\n")
    with pytest.raises(sweeps.SweepError, match="2 times"):
        sweeps.logged_figure(log, "lp_offset_mv")
    log.write_text("lp_offset_mv = nan\n")
    with pytest.raises(sweeps.SweepError, match="not finite"):
        sweeps.logged_figure(log, "lp_offset_mv")
    with pytest.raises(sweeps.SweepError, match="no such file"):
        sweeps.logged_figure(tmp_path / "post.log", "f0_mhz")


def test_mismatch_seed(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.param MC_MM_SWITCH=1\n.option seed=17 \n.param MC_MM_SWITCH=1\n")
    assert sweeps.mismatch_seed(deck) == 17
    deck.write_text("* run at tt\n.param MC_MM_SWITCH=0\n.option seed=17 \n")
    with pytest.raises(sweeps.SweepError, match="MC_MM_SWITCH=0"):
        sweeps.mismatch_seed(deck)
    deck.write_text("* run at tt\n.param MC_MM_SWITCH=1\n")
    with pytest.raises(sweeps.SweepError, match="0 .option seed"):
        sweeps.mismatch_seed(deck)


def test_statistics_text():
    text = sweeps.statistics_text([9.0, 10.0, 11.0], [-2.0, 1.0, 4.0])
    assert "f0 mean 10.0000 MHz, sigma 1.0000 MHz, sigma/mean 0.1000" in text
    assert "lp offset mean 1.00 mV, mean - 3 sigma -8.00 mV, mean + 3 sigma 10.00 mV" in text


def test_read_record(tmp_path):
    record = tmp_path / "q_ib2.csv"
    record.write_text("# title\n# tree: abc\ncorner,ib1_ua,status\ntt,80,ok\nss_cold,80,\"failed: no f0, none\"\n")
    comments, header, rows = sweeps.read_record(record)
    assert comments == ["# title", "# tree: abc"] and header == ["corner", "ib1_ua", "status"]
    assert rows == [["tt", "80", "ok"], ["ss_cold", "80", "failed: no f0, none"]]

    record.write_text("# title\ncorner,ib1_ua,status\ntt,80\n")
    with pytest.raises(sweeps.SweepError, match="header's 3 cells"):
        sweeps.read_record(record)
    with pytest.raises(sweeps.SweepError, match="no such record"):
        sweeps.read_record(tmp_path / "f0_ib1.csv")


# model columns

class FakeModel:
    """Answers in the model's interface with numbers that tell IB1 from IB2."""

    class ModelError(ValueError):
        pass

    CORNERS = sweeps.CORNERS

    @classmethod
    def predict(cls, corner, ib1, ib2):
        if corner not in cls.CORNERS:
            raise cls.ModelError(f"unknown corner {corner}")
        return {"f0_mhz": 10 * ib1 / 80e-6, "q": ib1 / ib2 / 2, "noise_uv": 200.0}

    @classmethod
    def load_params(cls, corner):
        return {"tree": "abc1234"}

    @classmethod
    def noise_spectrum(cls, corner, ib1, ib2, freq):
        if corner not in cls.CORNERS:
            raise cls.ModelError(f"unknown corner {corner}")
        return 50e-9 * np.sqrt(1e6 / freq)


def test_model_columns():
    assert sweeps.model_tuning(FakeModel, "tt", 80e-6, 40e-6) == ["10", "1"]
    assert sweeps.model_tuning(FakeModel, "ff_hot", 160e-6, 40e-6) == ["20", "2"]
    assert sweeps.model_noise(FakeModel, "tt", [1e4, 1e6]) == ["500", "50"]
    assert sweeps.model_band_noise(FakeModel, "tt") == ", model 200.0 uV"
    assert sweeps.model_tuning(None, "tt", 80e-6, 40e-6) == ["", ""]
    assert sweeps.model_band_noise(None, "tt") == ""
    with pytest.raises(sweeps.SweepError, match="model: unknown corner"):
        sweeps.model_tuning(FakeModel, "ss", 80e-6, 40e-6)
    with pytest.raises(sweeps.SweepError, match="model: unknown corner"):
        sweeps.model_noise(FakeModel, "ss", [1e4])


def test_on_grid():
    assert sweeps.on_grid(3.98107e6, NOISE_GRID) == NOISE_GRID[36]
    assert sweeps.on_grid(3.9e6, NOISE_GRID) == 3.9e6


def write_records(root):
    (root / "runs").mkdir()
    missing = f"# model: {sweeps.MODEL_MISSING}"
    tuning = ["# title", "# tree: 1d4eb43", missing, ",".join(sweeps.TUNING_HEADER)]
    (root / "runs" / "f0_ib1.csv").write_text("\n".join(tuning + ["tt,160,40,12.558,1.534,,,ok",
                                                                  "ss_cold,20,40,,,,,failed: no f0"]) + "\n")
    (root / "runs" / "q_ib2.csv").write_text("\n".join(tuning + ["tt,80,12.5,9.4,3.1,,,ok"]) + "\n")
    (root / "runs" / "noise_spectrum.csv").write_text("\n".join(
        ["# title", missing, "corner,freq_hz,vn_nv_rthz,model_nv_rthz,status", "tt,10000,70,,ok", "tt,1e+06,60,,ok"]) + "\n")


def test_refill_models(tmp_path, monkeypatch):
    write_records(tmp_path)
    monkeypatch.setattr(sweeps, "ROOT", tmp_path)
    monkeypatch.setattr(sweeps, "tree", lambda: "abc1234")
    monkeypatch.setattr(sweeps, "load_model", lambda: FakeModel)
    assert sweeps.refill_models()

    comments, _, rows = sweeps.read_record(tmp_path / "runs" / "f0_ib1.csv")
    assert "# model: sasbiq.model of tree abc1234, from runs/params/CORNER.json (block benches of tree abc1234)" in comments
    assert "# tree: 1d4eb43" in comments
    assert rows == [["tt", "160", "40", "12.558", "1.534", "20", "2", "ok"],
                    ["ss_cold", "20", "40", "", "", "", "", "failed: no f0"]]
    assert sweeps.read_record(tmp_path / "runs" / "q_ib2.csv")[2][0][5:7] == ["10", "3.2"]
    assert [row[3] for row in sweeps.read_record(tmp_path / "runs" / "noise_spectrum.csv")[2]] == ["500", "50"]


def test_refill_changes_nothing_on_a_model_error(tmp_path, monkeypatch):
    write_records(tmp_path)
    record = tmp_path / "runs" / "noise_spectrum.csv"
    record.write_text(record.read_text().replace("tt,1e+06", "ss,1e+06"))
    before = {path.name: path.read_text() for path in (tmp_path / "runs").iterdir()}
    monkeypatch.setattr(sweeps, "ROOT", tmp_path)
    monkeypatch.setattr(sweeps, "tree", lambda: "abc1234")
    monkeypatch.setattr(sweeps, "load_model", lambda: FakeModel)
    assert not sweeps.refill_models()
    assert {path.name: path.read_text() for path in (tmp_path / "runs").iterdir()} == before

    monkeypatch.setattr(sweeps, "load_model", lambda: None)
    assert not sweeps.refill_models()
