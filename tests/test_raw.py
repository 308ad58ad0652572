import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model.measure import integrated_noise  # noqa: E402
from model.raw import RawError, find_plot, read_raw  # noqa: E402

RAW = None
FORMATS = ["binary", "ascii"]
R, C = 1e3, 159.15494e-9
CORNER = 1 / (2 * math.pi * R * C)
KT = 1.380649e-23 * 300.15


@pytest.fixture(autouse=True)
def made(raw_files):
    global RAW
    RAW = raw_files


def case(deck, fmt):
    return read_raw(RAW / f"{deck}_{fmt}.raw")


@pytest.mark.parametrize("fmt", FORMATS)
def test_ac_corner_and_its_phase(fmt):
    ac = find_plot(case("rc_ac", fmt), "ac analysis")
    log_freq, gain = np.log10(ac["FREQUENCY"]), ac["V(OUT)"]
    gain_db = 20 * np.log10(np.abs(gain))
    # gain falls, so interpolate on the reversed arrays
    corner = 10 ** np.interp(-10 * math.log10(2), gain_db[::-1], log_freq[::-1])
    assert corner == pytest.approx(CORNER, rel=1e-3)
    phase = np.degrees(np.interp(math.log10(CORNER), log_freq, np.unwrap(np.angle(gain))))
    assert phase == pytest.approx(-45, abs=0.05)


@pytest.mark.parametrize("fmt", FORMATS)
def test_ac_file_holds_op_then_ac(fmt):
    plots = case("rc_ac", fmt)
    assert [p.name for p in plots] == ["Operating Point", "AC Analysis"]
    assert plots[0].names == ["v(in)", "v(out)", "i(vin)"]
    assert plots[0]["v(out)"][0] == pytest.approx(1.0) and plots[0]["i(vin)"][0] == 0
    assert plots[1].is_complex and plots[1].scale.dtype == float
    assert plots[1]["i(vin)"].dtype == complex


def test_binary_and_ascii_agree():
    for deck in ("rc_ac", "rc_tran", "rc_noise"):
        for binary, ascii_ in zip(case(deck, "binary"), case(deck, "ascii")):
            assert binary.names == ascii_.names
            for name in binary.names:
                np.testing.assert_allclose(binary[name], ascii_[name], rtol=1e-14, atol=1e-300)


@pytest.mark.parametrize("fmt", FORMATS)
def test_tran_time_constant(fmt):
    dc, tran = case("rc_tran", fmt)
    np.testing.assert_allclose(dc["v(out)"], [0, 0.25, 0.5, 0.75, 1.0], atol=1e-12)
    t63 = np.interp(1 - math.exp(-1), tran["v(out)"], tran["time"])
    assert t63 == pytest.approx(R * 1e-6, rel=2e-3)


@pytest.mark.parametrize("fmt", FORMATS)
def test_noise_of_the_resistor(fmt):
    spectra = find_plot(case("rc_noise", fmt), "noise spectral density curves")
    assert spectra["inoise_spectrum"] == pytest.approx(math.sqrt(4 * KT * R), rel=1e-4)
    density = spectra["onoise_spectrum"]
    assert density[0] == pytest.approx(math.sqrt(4 * KT * R), rel=1e-4)
    at_corner = np.interp(math.log10(CORNER), np.log10(spectra.scale), density)
    assert at_corner == pytest.approx(math.sqrt(2 * KT * R), rel=1e-3)
    # 4kTR / (1 + (f/fc)^2) integrates to 4kTR fc (atan(f2/fc) - atan(f1/fc)); dec 10 costs 0.5 %
    exact = math.sqrt(4 * KT * R * CORNER * (math.atan(1e5 / CORNER) - math.atan(10 / CORNER)))
    assert integrated_noise(spectra.scale, density, 10, 1e5) == pytest.approx(exact, rel=1e-2)


def damaged(tmp_path, name, change):
    data = (RAW / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(change(data))
    return path


@pytest.mark.parametrize("cut", [lambda data: data[:-8],
                                 lambda data: data[:data.rindex(b"Binary:\n") + 300],
                                 lambda data: data[:data.rindex(b"Title:") + 100]])
def test_truncated_binary(tmp_path, cut):
    path = damaged(tmp_path, "rc_ac_binary.raw", cut)
    with pytest.raises(RawError, match=r"rc_ac_binary\.raw: plot 2: .*truncated"):
        read_raw(path)


@pytest.mark.parametrize("cut", [2, 30, 500])
def test_truncated_ascii(tmp_path, cut):
    path = damaged(tmp_path, "rc_tran_ascii.raw", lambda data: data[:-cut])
    with pytest.raises(RawError, match=r"plot 2: .*truncated"):
        read_raw(path)


def test_ascii_missing_its_last_point(tmp_path):
    def drop_point(data):
        return data[:data.rindex(b"\n 70\t")] + b"\n"
    with pytest.raises(RawError, match="ascii values truncated at point 70 of 71"):
        read_raw(damaged(tmp_path, "rc_tran_ascii.raw", drop_point))


def test_first_plot_cut_short(tmp_path):
    def drop_first_values(data):
        return data[:data.index(b" 3\t")] + data[data.index(b"Title:", 10):]
    with pytest.raises(RawError, match="plot 1: ascii values truncated at point 3 of 5"):
        read_raw(damaged(tmp_path, "rc_tran_ascii.raw", drop_first_values))


@pytest.mark.parametrize("old, new, problem", [
    (b"No. Points: 21", b"No. Pnts: 21", "not a header line: 'No. Pnts: 21'"),
    (b"Flags: complex", b"Flags: complex wobbly", "unknown flag 'wobbly'"),
    (b"No. Variables: 3", b"No. Variables: three", "'No. Variables' is not a whole number"),
    (b"\t1\tv(out)\tvoltage", b"\tv(out)\tvoltage", "is not variable 1"),
    (b"Plotname: AC Analysis\n", b"", "lacks 'Plotname'"),
])
def test_garbled_header(tmp_path, old, new, problem):
    path = damaged(tmp_path, "rc_ac_binary.raw", lambda data: data.replace(old, new))
    with pytest.raises(RawError, match=f"plot 2: .*{problem}"):
        read_raw(path)


def test_header_cut_short(tmp_path):
    path = damaged(tmp_path, "rc_noise_binary.raw", lambda data: data[:data.index(b"No. Points")])
    with pytest.raises(RawError, match="plot 1: header truncated"):
        read_raw(path)


@pytest.mark.parametrize("value, problem", [(b"nan", "not a finite number"),
                                            (b"1.0x", "not a real number")])
def test_bad_ascii_value(tmp_path, value, problem):
    def spoil(data):
        at = data.rindex(b"\n\t") + 2
        return data[:at] + value + data[data.index(b"\n", at):]
    with pytest.raises(RawError, match=problem):
        read_raw(damaged(tmp_path, "rc_tran_ascii.raw", spoil))


def test_nan_in_binary(tmp_path):
    def spoil(data):
        at = data.rindex(b"Binary:\n") + 8 + 16 * 7
        return data[:at] + np.array([np.nan]).tobytes() + data[at + 8:]
    with pytest.raises(RawError, match="plot 2: variable 1 of point 2 is not a finite number"):
        read_raw(damaged(tmp_path, "rc_ac_binary.raw", spoil))


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match=r"absent\.raw: cannot be read"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="holds no plot"):
        read_raw(tmp_path / "empty.raw")


def test_vector_names_ignore_case_and_unknown_names_fail():
    ac = case("rc_ac", "binary")[1]
    assert ac["I(VIN)"] is ac["i(vin)"] and "V(Out)" in ac
    with pytest.raises(KeyError, match="no vector 'v\\(in\\)'"):
        ac["v(in)"]
