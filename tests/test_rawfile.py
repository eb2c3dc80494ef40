# -----------------------------------------------------------------------------
# tests/test_rawfile.py  raw reader on ngspice output and damaged copies
# -----------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from measure.rawfile import RawFileError, read, read_plot
from support import raw_plot, run_deck, truncate, write_raw

R1 = 1e3
C1 = 1e-9


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    run_deck("rc_network.sp", folder)
    return folder


def copy(rc, name, folder):
    return shutil.copy(rc / name, folder / name)


# =============================================================================
# Readable files
# =============================================================================

@pytest.mark.parametrize("name", ["ac_binary.raw", "ac_ascii.raw"])
def test_ac_matches_rc_response(rc, name):
    plot = read_plot(rc / name)
    assert plot.is_complex and plot.name == "AC Analysis"
    freq = plot.scale
    expected = 1.0 / (1.0 + 2j * np.pi * freq * R1 * C1)
    assert np.allclose(plot.vector("v(out)"), expected, rtol=1e-9, atol=0)
    assert np.allclose(plot.vector("v(in)"), 1.0)

    # current into the network from the source
    assert np.allclose(plot.vector("iin"), (1.0 - expected) / R1, rtol=1e-9, atol=0)


def test_binary_and_ascii_agree(rc):
    for analysis in ("ac", "tran"):
        binary = read_plot(rc / f"{analysis}_binary.raw")
        ascii = read_plot(rc / f"{analysis}_ascii.raw")
        assert binary.names == ascii.names
        assert len(binary) == len(ascii) > 40
        for name in binary.names:
            assert np.allclose(binary.vector(name), ascii.vector(name), rtol=1e-12, atol=1e-300)


def test_lookup_ignores_case_and_let_wrapping(rc):
    plot = read_plot(rc / "ac_binary.raw")
    assert "v(gain)" in plot.names and "i(iin)" in plot.names
    out = plot.vector("v(out)")
    assert np.array_equal(plot.vector("GAIN"), out)
    assert np.array_equal(plot.vector("V(Gain)"), out)
    assert np.array_equal(plot.vector("OUT"), out)
    assert np.array_equal(plot.vector("Frequency").real, plot.scale)
    assert "iin" in plot and "nothing" not in plot


def test_tran_is_step_response(rc):
    plot = read_plot(rc / "tran_binary.raw")
    assert not plot.is_complex and plot.name == "Transient Analysis"
    time = plot.scale
    assert np.all(np.diff(time) > 0)
    late = time > 10e-9
    expected = 1.0 - np.exp(-time[late] / (R1 * C1))
    assert np.max(np.abs(plot.vector("v(out)")[late] - expected)) < 2e-3


def test_real_binary_stores_every_value_as_float64(rc):
    path = rc / "tran_binary.raw"
    plot = read_plot(path)
    content = path.read_bytes()
    start = content.index(b"Binary:\n") + len(b"Binary:\n")
    assert len(content) - start == len(plot) * len(plot.names) * 8


def test_two_plots(rc):
    plots = read(rc / "two_plots.raw")
    assert [plot.name for plot in plots] == ["AC Analysis", "Transient Analysis"]
    assert plots[0].is_complex and not plots[1].is_complex
    assert plots[0].scale_name == "frequency" and plots[1].scale_name == "time"
    assert np.array_equal(plots[0].vector("gain"), read_plot(rc / "ac_binary.raw").vector("out"))
    assert np.array_equal(read_plot(rc / "two_plots.raw", 1).vector("out"),
                          read_plot(rc / "tran_binary.raw").vector("out"))
    with pytest.raises(RawFileError):
        read_plot(rc / "two_plots.raw", 2)


@pytest.mark.parametrize("binary", [True, False])
def test_writer_round_trip(tmp_path, binary):
    time = np.array([0.0, 1e-9, 2.5e-9])
    wave = np.array([0.5, -1.25, 3.0])
    phasor = np.array([1 + 2j, -3j, 0.25])
    write_raw(tmp_path / "r.raw", {"time": time, "wave": wave}, binary=binary)
    write_raw(tmp_path / "c.raw", {"frequency": time + 1, "phasor": phasor},
              plotname="AC Analysis", binary=binary)
    assert np.array_equal(read_plot(tmp_path / "r.raw").vector("wave"), wave)
    assert np.array_equal(read_plot(tmp_path / "c.raw").vector("phasor"), phasor)


# =============================================================================
# Damaged files
# =============================================================================

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read(tmp_path / "empty.raw")


@pytest.mark.parametrize("name", ["ac_binary.raw", "ac_ascii.raw", "tran_binary.raw",
                                  "tran_ascii.raw", "two_plots.raw"])
@pytest.mark.parametrize("keep", [0.3, 0.9, 0.999])
def test_truncated(rc, tmp_path, name, keep):
    path = copy(rc, name, tmp_path)
    truncate(path, keep)
    with pytest.raises(RawFileError):
        read(path)


def test_one_value_short(rc, tmp_path):
    path = copy(rc, "tran_binary.raw", tmp_path)
    content = (rc / "tran_binary.raw").read_bytes()
    (tmp_path / "tran_binary.raw").write_bytes(content[:-8])
    with pytest.raises(RawFileError, match="truncated"):
        read(path)


def test_extra_bytes_after_data(rc, tmp_path):
    path = tmp_path / "extra.raw"
    path.write_bytes((rc / "tran_binary.raw").read_bytes() + b"\x01\x02\x03\x04\x05\x06\x07\x08")
    with pytest.raises(RawFileError):
        read(path)


@pytest.mark.parametrize("key", ["Title", "Date", "Plotname", "Flags", "No. Variables",
                                 "No. Points", "Variables"])
def test_header_missing_a_key(rc, tmp_path, key):
    content = (rc / "ac_binary.raw").read_bytes()
    lines = content.split(b"\n")
    kept = [line for line in lines[:12] if not line.startswith(key.encode() + b":")]
    assert len(kept) == len(lines[:12]) - 1
    path = tmp_path / "header.raw"
    path.write_bytes(b"\n".join(kept + lines[12:]))
    with pytest.raises(RawFileError):
        read(path)


@pytest.mark.parametrize("token", ["abc", "1.0e+00x", "--1"])
def test_non_numeric_ascii_value(rc, tmp_path, token):
    text = (rc / "tran_ascii.raw").read_text().split("\n")
    index = next(number for number, line in enumerate(text) if line == "Values:") + 6
    text[index] = "\t" + token
    path = tmp_path / "garbled.raw"
    path.write_text("\n".join(text))
    with pytest.raises(RawFileError, match="not a number"):
        read(path)


def test_non_numeric_complex_value(rc, tmp_path):
    text = (rc / "ac_ascii.raw").read_text()
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace("e+00,", "e+00;", 1))
    with pytest.raises(RawFileError, match="not a number"):
        read(path)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_nan_or_inf_in_binary(rc, tmp_path, bad):
    content = bytearray((rc / "tran_binary.raw").read_bytes())
    start = content.index(b"Binary:\n") + len(b"Binary:\n")
    offset = start + 8 * (3 * 50 + 2)
    content[offset:offset + 8] = np.array([bad], dtype="<f8").tobytes()
    path = tmp_path / "nan.raw"
    path.write_bytes(bytes(content))
    with pytest.raises(RawFileError, match="v\\(out\\) holds NaN or inf"):
        read(path)


def test_nan_in_ascii(tmp_path):
    path = write_raw(tmp_path / "nan.raw", {"time": [0.0, 1.0], "wave": [1.0, np.nan]},
                     binary=False)
    with pytest.raises(RawFileError, match="NaN"):
        read(path)


def test_missing_vector(rc):
    plot = read_plot(rc / "ac_binary.raw")
    with pytest.raises(RawFileError, match="no vector h_outp"):
        plot.vector("h_outp")


def test_ambiguous_vector(tmp_path):
    content = raw_plot({"time": [0.0, 1.0], "v(x)": [1.0, 2.0], "i(x)": [3.0, 4.0]})
    (tmp_path / "twice.raw").write_bytes(content)
    with pytest.raises(RawFileError, match="ambiguous"):
        read_plot(tmp_path / "twice.raw").vector("x")


def test_errors_are_value_errors():
    assert issubclass(RawFileError, ValueError)
