import copy
import json
import math

import numpy as np
import pytest

from sasbiq import model

NO_BOARD = {"lp_f": 0.0, "bp_f": 0.0, "hp_f": 0.0, "source_ohm": 0.0}

# hand-worked point: C1 = 20 pF, C2 = 20 pF, R1 = 1600 Ohm, R2 = 1430 Ohm,
# Rx1 = 400 Ohm at 80 uA, Rx2 = 565.69 Ohm at 40 uA
K = 1 / (400.0 ** 2 * 80e-6)
F0_HZ = 9.947183e6
Q = 0.791174
PEAK_DB = -8.05522


def ideal_record(currents=("12.5", "20", "40", "80", "100", "160"), k=K):
    freq = [1e3, 1e5, 1e7, 1e8]
    figures = {"beta_p": 1.0, "beta_n": 1.0, "gx_phase": 0.0, "zp_phase": 0.0, "zn_phase": 0.0, "cy_f": 0.0,
               "gzp_s": 0.0, "czp_f": 0.0, "gzn_s": 0.0, "czn_f": 0.0}
    cccii = {}
    for current in currents:
        rx = 1 / math.sqrt(k * float(current) * 1e-6)
        cccii[current] = {"y_level": 1.11, "shifts": {shift: dict(figures, rx_ohm=rx) for shift in model.SHIFTS}}
    return {
        "corner": "tt", "temp": 27.0, "vdd": 1.8,
        "cccii": cccii,
        "ddcc": {"gain_y1": 1.0, "phase_y1": 0.0, "cy1_f": 0.0, "gain_y2": -1.0, "phase_y2": 0.0, "cy2_f": 0.0,
                 "gain_y3": 1.0, "phase_y3": 0.0, "cy3_f": 0.0, "gain_zp": 1.0, "phase_zp": 0.0, "gain_zn": 1.0,
                 "phase_zn": 0.0, "gzp_s": 0.0, "czp_f": 0.0},
        "passives": {"c_unit_f": 2.5e-12, "ra_unit_ohm": 800.0, "rb_unit_ohm": 5600.0, "r2_unit_ohm": 5720.0},
        "wiring": dict.fromkeys(model.WIRE_NETS, 0.0),
        "noise": {"freq_hz": freq, "ddcc_x": [1e-8] * 4, "ddcc_zp": [1e-12] * 4,
                  "cccii_zp": {current: [1e-12] * 4 for current in currents},
                  "cccii_zn": {current: [1e-12] * 4 for current in currents}},
    }


def test_ideal_equations_at_a_hand_worked_point():
    filter_ = model.Filter(model.check_record(ideal_record()), 80e-6, 40e-6, board=NO_BOARD)
    assert filter_.ideal_w0() / (2 * math.pi) == pytest.approx(F0_HZ, rel=1e-6)
    assert filter_.ideal_q() == pytest.approx(Q, rel=1e-5)

    # the response read as the benches read it gives the same point
    f0, q, peak_db = filter_.f0_q()
    assert f0 == pytest.approx(F0_HZ, rel=1e-4)
    assert q == pytest.approx(Q, rel=1e-3)
    assert peak_db == pytest.approx(PEAK_DB, abs=0.01)


def test_q_scales_as_the_inverse_square_root_of_ib2():
    record = ideal_record()
    q = {ib2: model.Filter(record, 80e-6, ib2, board=NO_BOARD).f0_q()[1] for ib2 in (12.5e-6, 25e-6, 100e-6)}
    assert q[12.5e-6] / q[100e-6] == pytest.approx(math.sqrt(8), rel=1e-3)
    assert q[12.5e-6] / q[25e-6] == pytest.approx(math.sqrt(2), rel=1e-3)

    # IB2 leaves f0 alone
    f0 = [model.Filter(record, 80e-6, ib2, board=NO_BOARD).f0_q()[0] for ib2 in (12.5e-6, 100e-6)]
    assert f0[0] == pytest.approx(f0[1], rel=1e-4)


def test_k_is_recovered_from_two_rx_figures():
    k = 2.5e-2
    record = ideal_record(currents=("40", "160"), k=k)
    assert model.fit_k([40e-6, 160e-6], [1 / math.sqrt(k * 40e-6), 1 / math.sqrt(k * 160e-6)]) \
        == pytest.approx([k, k], rel=1e-12)
    figures = model.conveyor(model.check_record(record), 80e-6)
    assert figures["k"] == pytest.approx(k, rel=1e-9)
    assert figures["rx_ohm"] == pytest.approx(1 / math.sqrt(k * 80e-6), rel=1e-9)

    # a k that is four times larger halves Rx
    other = model.conveyor(ideal_record(currents=("40", "160"), k=4 * k), 80e-6)
    assert other["rx_ohm"] == pytest.approx(figures["rx_ohm"] / 2, rel=1e-9)


def test_ccciis_read_their_y_shift():
    record = ideal_record()
    for current in record["cccii"].values():
        current["shifts"]["-30"]["rx_ohm"] *= 1.3
        current["shifts"]["30"]["rx_ohm"] *= 0.7
    record["cccii"]["40"]["y_level"] = 1.13
    record["cccii"]["80"]["y_level"] = 1.11
    filter_ = model.Filter(record, 80e-6, 40e-6, board=NO_BOARD)
    assert filter_.cccii2["shift_mv"] == pytest.approx(-20.0)
    assert filter_.rx2 == pytest.approx(1 / math.sqrt(K * 40e-6) * 1.2, rel=1e-9)
    assert filter_.rx1 == pytest.approx(400.0, rel=1e-9)


def write(tmp_path, record):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(record) if not isinstance(record, str) else record)
    return tmp_path


@pytest.mark.parametrize("damage", [
    lambda record: record["passives"].pop("c_unit_f"),
    lambda record: record["ddcc"].update(gain_zp=float("nan")),
    lambda record: record["cccii"]["80"]["shifts"].pop("30"),
    lambda record: record["passives"].update(r2_unit_ohm=-5720.0),
    lambda record: record["noise"]["cccii_zp"]["40"].pop(),
    lambda record: record.update(corner="ss_cold"),
])
def test_a_damaged_record_fails(tmp_path, damage):
    record = copy.deepcopy(ideal_record())
    damage(record)
    with pytest.raises(model.ModelError):
        model.predict("tt", folder=write(tmp_path, record))


def test_a_truncated_or_missing_record_fails(tmp_path):
    text = json.dumps(ideal_record())
    with pytest.raises(model.ModelError, match="not a JSON record"):
        model.load_params("tt", write(tmp_path, text[: len(text) // 2]))
    with pytest.raises(model.ModelError, match="missing"):
        model.load_params("ff_hot", tmp_path)


def test_make_model_refuses_a_wrong_corner_or_bias(tmp_path, capsys):
    folder = str(write(tmp_path, ideal_record()))
    assert model.main(["--corner", "nokit", "--params", folder]) == 2
    assert "unknown corner" in capsys.readouterr().err
    assert model.main(["--corner", "tt", "--ib1", "200u", "--params", folder]) == 2
    assert "IB1" in capsys.readouterr().err
    assert model.main(["--corner", "tt", "--ib2", "10u", "--params", folder]) == 2
    assert "IB2" in capsys.readouterr().err
    assert model.main(["--corner", "tt", "--ib1", "80x", "--params", folder]) == 2


def test_noise_adds_up_from_its_parts():
    filter_ = model.Filter(ideal_record(), 80e-6, 40e-6)
    freq = np.geomspace(1e3, 1e8, 51)
    parts = filter_.noise_parts(freq)
    assert set(parts) == {"DDCC with its bias", "CCCII1", "CCCII2", "R1", "R2", "board source"}
    assert np.allclose(filter_.noise_density(freq) ** 2, sum(parts.values()))

    # every part falls far below f0, as the band-pass gain does
    assert all(power[0] < power[25] for power in parts.values())


def test_error_budget_gives_the_spread_to_the_term_that_moves(tmp_path):
    scale = {"tt": 1.0, "ss_cold": 1.12, "ss_hot": 1.1, "ff_cold": 0.88, "ff_hot": 0.9}
    for corner in model.CORNERS:
        record = ideal_record()
        record["corner"] = corner
        record["passives"]["c_unit_f"] *= scale[corner]
        (tmp_path / f"{corner}.json").write_text(json.dumps(record))
    budget = {row["term"]: row for row in model.error_budget("ss_cold", folder=tmp_path)}
    assert budget["MIM capacitance"]["f0_pct"] == pytest.approx(100, abs=0.5)
    assert budget["res_high_po sheet"]["f0_pct"] == pytest.approx(0, abs=0.5)
    assert sum(row["f0_pct"] for row in budget.values()) == pytest.approx(100, abs=1e-6)

    # f0 goes as 1/sqrt(C1 C2), with the board's 0.5 pF beside each
    expected = math.sqrt((20 + 0.5) * (20 + 0.5) / ((22.4 + 0.5) * (22.4 + 0.5))) - 1
    assert budget["MIM capacitance"]["f0_shift_pct"] == pytest.approx(100 * expected, abs=0.05)
