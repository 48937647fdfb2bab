import math
from pathlib import Path

import numpy as np
import pytest

from ldopy.waveform import WaveformError, read_raw, read_wrdata

CASES = Path(__file__).parent / "cases"

# wrdata_formats.sp: a 1 kOhm, 1 nF low-pass driven by a 0 to 1 V ramp from 1 to 2 us (tran) and by 1 V (ac)
RESISTANCE = 1e3
CAPACITANCE = 1e-9


def source_ramp(t):
    return np.clip((t - 1e-6) / 1e-6, 0, 1)


def test_transient_pairs_by_position():
    wave = read_wrdata(CASES / "wrdata_tran.txt", ["v(a)", "v(b)", "i(v1)"])
    assert len(wave) == 31
    assert wave.names == ["v(a)", "v(b)", "i(v1)"]
    assert np.allclose(wave["v(a)"], source_ramp(wave.scale), atol=1e-8)
    # the source supplies the resistor current, so i(v1) is negative
    assert np.allclose(wave["i(v1)"], -(wave["v(a)"] - wave["v(b)"]) / RESISTANCE, atol=1e-10)
    assert wave["v(b)"][wave.scale == 2e-6][0] == pytest.approx(math.exp(-1), abs=5e-3)


def test_transient_names_from_header_match_positions():
    named = read_wrdata(CASES / "wrdata_tran_names.txt")
    plain = read_wrdata(CASES / "wrdata_tran.txt", ["v(a)", "v(b)", "i(v1)"])
    assert named.names == ["v(a)", "v(b)", "i(v1)"]
    for name in plain.names:
        assert np.array_equal(named[name], plain[name])
    assert "V(B)" in named


def test_ac_complex_pairs():
    wave = read_wrdata(CASES / "wrdata_ac.txt", ["out", "supply"], is_complex=True)
    expected = 1 / (1 + 2j * math.pi * wave.scale * RESISTANCE * CAPACITANCE)
    assert np.allclose(wave["out"], expected, rtol=1e-7)
    assert np.allclose(wave["supply"], -(1 - expected) / RESISTANCE, rtol=1e-6)
    assert wave["out"][-1].imag < 0


def test_ac_single_scale_with_header():
    wave = read_wrdata(CASES / "wrdata_ac_single_names.txt", is_complex=True)
    assert wave.names == ["v(b)", "i(v1)"]
    expected = 1 / (1 + 2j * math.pi * wave.scale * RESISTANCE * CAPACITANCE)
    assert np.allclose(wave["v(b)"], expected, rtol=1e-7)


def test_given_names_override_header():
    wave = read_wrdata(CASES / "wrdata_ac_single_names.txt", ["out", "supply"], is_complex=True)
    assert wave.names == ["out", "supply"]


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(tmp_path / "step.txt", ["vout"])


def test_empty_file():
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(CASES / "empty.txt", ["vout"])


def test_blank_lines_only(tmp_path):
    path = tmp_path / "blank.txt"
    path.write_text("\n   \n\n")
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(path, ["vout"])


def test_header_without_data(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time  v(out)\n")
    with pytest.raises(WaveformError, match="no data"):
        read_wrdata(path)


def test_non_numeric_field():
    with pytest.raises(WaveformError, match=r":5: non-numeric field '0.0000O000e\+00'"):
        read_wrdata(CASES / "wrdata_garbled.txt", ["v(a)", "v(b)", "i(v1)"])


def test_truncated_row():
    with pytest.raises(WaveformError, match=r":7: 4 columns"):
        read_wrdata(CASES / "wrdata_truncated.txt", ["v(a)", "v(b)", "i(v1)"])


def test_wrong_column_count_for_names():
    with pytest.raises(WaveformError, match="6 columns do not hold 2 real vectors"):
        read_wrdata(CASES / "wrdata_tran.txt", ["v(a)", "v(b)"])


def test_complex_file_read_as_real():
    with pytest.raises(WaveformError, match="do not hold"):
        read_wrdata(CASES / "wrdata_ac.txt", ["out", "supply"])


def test_not_finite_field(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" 0.0 1.2\n 1e-9 nan\n")
    with pytest.raises(WaveformError, match="not a finite number"):
        read_wrdata(path, ["vout"])


def test_shifted_scale_column(tmp_path):
    path = tmp_path / "shifted.txt"
    path.write_text(" 0.0 1.2 0.0 0.0\n 1e-9 1.2 2e-9 0.0\n")
    with pytest.raises(WaveformError, match="repeat the scale"):
        read_wrdata(path, ["vout", "load"])


def test_header_needed_without_names():
    with pytest.raises(WaveformError, match="names must be given"):
        read_wrdata(CASES / "wrdata_tran.txt")


def test_unknown_vector():
    wave = read_wrdata(CASES / "wrdata_tran.txt", ["v(a)", "v(b)", "i(v1)"])
    with pytest.raises(WaveformError, match="no vector 'v\\(c\\)'"):
        wave["v(c)"]


def test_error_is_a_value_error():
    assert issubclass(WaveformError, ValueError)


# BINARY RAW FILES

def write_raw(path, names, rows, points=None):
    header = ["Title: case", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes())


def test_raw_vectors_by_name(tmp_path):
    write_raw(tmp_path / "run.raw", ["time", "v(a)", "v(xdut.b)"], [[0, 1, 2], [1e-6, 3, 4]])
    wave = read_raw(tmp_path / "run.raw")
    assert wave.scale_name == "time" and list(wave.scale) == [0, 1e-6]
    assert wave.names == ["a", "xdut.b"] and list(wave["xdut.b"]) == [2, 4]


def test_raw_shorter_than_its_points(tmp_path):
    write_raw(tmp_path / "run.raw", ["time", "v(a)"], [[0, 1], [1e-6, 3]], points=3)
    with pytest.raises(WaveformError, match="shorter than its 3 points"):
        read_raw(tmp_path / "run.raw")
