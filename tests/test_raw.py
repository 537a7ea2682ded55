import numpy as np
import pytest

from conftest import run_cli, run_deck, write_raw
from sasbiq.raw import RawFileError, read_raw

RLC = dict(r=100, l="1u", c="1n", glp=1, ghp=1, swap=0, points=20, fstart="10k", fstop="1g")


@pytest.fixture(scope="module")
def binary_ac(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("binary"), "rlc_ac.cir", "ac.raw", **RLC)


@pytest.fixture(scope="module")
def ascii_ac(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("ascii"), "rlc_ac.cir", "ac.raw", ascii=True, **RLC)


def test_binary_and_ascii_agree(binary_ac, ascii_ac):
    binary, text = read_raw(binary_ac), read_raw(ascii_ac)
    assert binary.names == text.names == ["frequency", "v(lp)", "v(bp)", "v(hp)", "v(vcm)", "v(vin)"]
    assert binary.scale.dtype == np.float64
    assert np.iscomplexobj(binary.vector("v(bp)"))
    for name in binary.names:
        assert np.allclose(binary.vector(name), text.vector(name), rtol=1e-12, atol=0)


def test_lookup_ignores_case_and_v_wrapper(binary_ac):
    raw = read_raw(binary_ac)
    assert np.array_equal(raw.vector("V(BP)"), raw.vector("v(bp)"))
    assert np.array_equal(raw.vector("bp"), raw.vector("v(bp)"))
    assert np.array_equal(raw.vector("FREQUENCY"), raw.scale)


def test_notype_vector_keeps_its_name(tmp_path):
    path = write_raw(tmp_path / "loop.raw", "AC Analysis",
                     {"frequency": np.array([1e3, 1e4]) + 0j, "tloop": np.array([10 + 0j, 1 - 1j])})
    assert read_raw(path).vector("TLOOP")[1] == 1 - 1j


# faulty files

def truncate_row(data):
    return data[:-8]


def truncate_ascii(data):
    return data[:data.rstrip().rfind(b"\n")]


def corrupt_flags(data):
    return data.replace(b"Flags: complex", b"Flags: complex stepped", 1)


def corrupt_count(data):
    return data.replace(b"No. Variables: 6", b"No. Variables: 7", 1)


def extra_bytes(data):
    return data + bytes(16)


def no_header(data):
    return b"\x00\x01garbage\n" + data[data.find(b"Binary:"):]


def overstate_points(data):
    return data.replace(b"No. Points: 101", b"No. Points: 102", 1)


def corrupt_number(data):
    return data.replace(b"e+00", b"x+00", 1)


FAULTS = [
    ("binary", truncate_row, "truncated"),
    ("binary", overstate_points, "truncated"),
    ("binary", extra_bytes, "after the last point"),
    ("binary", corrupt_flags, "flags"),
    ("binary", corrupt_count, "variables"),
    ("binary", no_header, "header line"),
    ("ascii", truncate_ascii, "truncated"),
    ("ascii", overstate_points, "truncated"),
    ("ascii", corrupt_number, "spicelib"),
]


@pytest.mark.parametrize("kind,fault,message", FAULTS, ids=[fault.__name__ + "_" + kind for kind, fault, _ in FAULTS])
def test_faulty_file_fails(kind, fault, message, binary_ac, ascii_ac, tmp_path):
    source = binary_ac if kind == "binary" else ascii_ac
    broken = fault(source.read_bytes())
    assert broken != source.read_bytes()
    (tmp_path / "ac.raw").write_bytes(broken)

    with pytest.raises(RawFileError, match=message):
        read_raw(tmp_path / "ac.raw")
    result = run_cli("ac", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ac.raw" in result.stderr


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        read_raw(tmp_path / "ac.raw")
    result = run_cli("ac", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_empty_file_fails(tmp_path):
    (tmp_path / "ac.raw").write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "ac.raw")


def test_missing_vector_fails(tmp_path):
    freq = np.logspace(4, 9, 101)
    write_raw(tmp_path / "ac.raw", "AC Analysis",
              {"frequency": freq + 0j, "v(lp)": freq * 0j + 1, "v(bp)": freq * 0j + 1,
               "v(hp)": freq * 0j + 1, "v(vin)": freq * 0j + 1})
    with pytest.raises(RawFileError, match="v\\(vcm\\) not found"):
        read_raw(tmp_path / "ac.raw", ("v(vcm)",))
    result = run_cli("ac", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "v(vcm)" in result.stderr


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_data_fails(tmp_path, bad):
    values = np.array([1.0, bad, 3.0])
    write_raw(tmp_path / "tran.raw", "Transient Analysis", {"time": np.arange(3.0), "v(lp)": values})
    with pytest.raises(RawFileError, match="NaN or inf"):
        read_raw(tmp_path / "tran.raw")


def test_writer_round_trip(tmp_path):
    time = np.array([0.0, 1e-9, 3e-9])
    for ascii in (False, True):
        path = write_raw(tmp_path / f"{ascii}.raw", "Transient Analysis", {"time": time, "v(lp)": time * 2}, ascii)
        raw = read_raw(path)
        assert np.array_equal(raw.scale, time) and np.array_equal(raw.vector("v(lp)"), time * 2)
