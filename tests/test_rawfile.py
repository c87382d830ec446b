import numpy as np
import pytest

from latos import rawfile
from tests import raw_writer


def columns():
    time = np.linspace(0, 1e-9, 101)
    return {"time": time, "v(tank)": np.sin(2e10 * time), "i(vbuf)": -1e-3 * np.ones_like(time)}


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_round_trip(tmp_path, kind):
    path = tmp_path / "run.raw"
    expected = columns()
    raw_writer.write(path, expected, kind)
    table = rawfile.read(path)
    assert sorted(table) == sorted(expected)
    for name, values in expected.items():
        np.testing.assert_allclose(table[name], values, rtol=1e-12, atol=1e-18)


def test_names_are_lower_case(tmp_path):
    path = tmp_path / "run.raw"
    raw_writer.write(path, {"time": [0, 1, 2, 3], "V(XDUT.TRACK_A)": [0, 1, 0, 1]})
    assert "v(xdut.track_a)" in rawfile.read(path)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_truncated_file_fails(tmp_path, kind):
    path = tmp_path / "run.raw"
    raw_writer.write(path, columns(), kind)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 200])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)


@pytest.mark.parametrize("cut", [1, 3, 7, 8, 9, 801])
def test_binary_file_cut_at_any_byte_fails(tmp_path, cut):
    path = tmp_path / "run.raw"
    raw_writer.write(path, columns(), "binary")
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - cut])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)


def test_garbled_ascii_value_fails(tmp_path):
    path = tmp_path / "run.raw"
    raw_writer.write(path, columns(), "ascii")
    text = path.read_text().replace("e-01", "e-0x", 1)
    path.write_text(text)
    with pytest.raises(rawfile.RawFileError, match="garbled"):
        rawfile.read(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(b"this is not a raw file\n\x00\x01\x02")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_header_without_data_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_writer.header(["time", "v(a)"], 10, "binary").replace(b"Binary:\n", b""))
    with pytest.raises(rawfile.RawFileError, match="header ends"):
        rawfile.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="no such"):
        rawfile.read(tmp_path / "absent.raw")


def test_nan_values_fail(tmp_path):
    path = tmp_path / "run.raw"
    data = columns()
    data["v(tank)"][5] = np.nan
    raw_writer.write(path, data)
    with pytest.raises(rawfile.RawFileError, match="not numbers"):
        rawfile.read(path)


def ac_columns():
    frequency = np.array([2.0e9, 2.48e9, 3.0e9])
    return {"frequency": frequency, "v(tank)": np.array([120 - 40j, 480 + 3j, -7 + 95j])}


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_complex_round_trip(tmp_path, kind):
    path = tmp_path / "ac.raw"
    expected = ac_columns()
    raw_writer.write_complex(path, expected, kind)
    table = rawfile.read(path)
    np.testing.assert_allclose(table["frequency"].real, expected["frequency"], rtol=1e-12)
    np.testing.assert_allclose(table["v(tank)"], expected["v(tank)"], rtol=1e-12)
    # real and imaginary parts must not be swapped or dropped
    assert table["v(tank)"][0].imag == pytest.approx(-40)
    assert table["v(tank)"][2].real == pytest.approx(-7)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_truncated_complex_file_fails(tmp_path, kind):
    path = tmp_path / "ac.raw"
    raw_writer.write_complex(path, ac_columns(), kind)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 60])
    with pytest.raises(rawfile.RawFileError, match="truncated|garbled"):
        rawfile.read(path)


def test_complex_value_without_imaginary_part_fails(tmp_path):
    path = tmp_path / "ac.raw"
    raw_writer.write_complex(path, ac_columns(), "ascii")
    text = path.read_text()
    path.write_text(text.replace(",-4.000000000000000e+01", "", 1))
    with pytest.raises(rawfile.RawFileError, match="garbled"):
        rawfile.read(path)
