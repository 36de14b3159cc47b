import numpy as np
import pytest

from model.waveform import WaveformError, crossings, read_wrdata, value_at

PS = 1e-12


def test_reads_ngspice_rows(cases):
    wave = read_wrdata(cases / "ngspice_rows.txt")

    assert wave.names == ["time", "v(xrx.mid)", "v(outp)", "v(outn)", "i(vdd_slice)"]
    assert len(wave.time) == 23
    assert wave.time[0] == pytest.approx(4.768e-11, rel=1e-9, abs=0)
    assert wave.time[-1] == pytest.approx(1.275e-10, rel=1e-9, abs=0)
    assert wave["v(xrx.mid)"][8] == pytest.approx(1.09457136e-01, rel=1e-9, abs=0)
    assert wave["i(vdd_slice)"][0] == pytest.approx(-7.0e-05, rel=1e-9, abs=0)


def test_lookup_ignores_case(cases):
    wave = read_wrdata(cases / "ngspice_rows.txt")

    assert wave["V(XRX.MID)"] is wave["v(xrx.mid)"]
    assert "I(Vdd_Slice)" in wave
    assert wave["TIME"] is wave.time


def test_mixed_case_header(cases):
    wave = read_wrdata(cases / "mixed_case_names.txt")

    assert wave.names == ["time", "V(Xrx.Outp)", "I(VDD_SLICE)"]
    assert wave["v(xrx.outp)"].tolist() == [0.1, 0.3]
    assert wave["i(vdd_slice)"].tolist() == [-1.0e-03, -2.0e-03]


def test_absent_vector_raises(cases):
    wave = read_wrdata(cases / "ngspice_rows.txt")

    with pytest.raises(WaveformError, match="ngspice_rows.txt.*v\\(xrx.outp\\)"):
        wave["v(xrx.outp)"]


def test_repeated_time_is_accepted(cases):
    wave = read_wrdata(cases / "repeated_time.txt")

    assert len(wave.time) == 12
    assert np.count_nonzero(np.diff(wave.time) == 0) == 1


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("no_header.txt", "no header"),
    ("header_only.txt", "no data rows"),
    ("header_mismatch.txt", "line 2 has 5 fields, header has 4"),
    ("truncated_row.txt", "line 9 has 3 fields"),
    ("garbled_field.txt", "line 7: '1.7816357Be-02' is not a number"),
    ("not_finite.txt", "line 5: value is not finite"),
    ("decreasing_time.txt", "line 7: time decreases"),
])
def test_bad_file_raises(cases, name, message):
    with pytest.raises(WaveformError, match=name.replace(".", "\\.") + ".*" + message):
        read_wrdata(cases / name)


def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * PS
    values = np.array([0.0, 0.8, 0.8, 0.0, 0.4])

    rise = crossings(time, values, 0.2, "rise") / PS
    fall = crossings(time, values, 0.2, "fall") / PS
    both = crossings(time, values, 0.2) / PS

    assert rise == pytest.approx([0.25, 3.5])
    assert fall == pytest.approx([2.75])
    assert both == pytest.approx([0.25, 2.75, 3.5])


def test_crossing_at_repeated_time():
    time = np.array([0.0, 1.0, 1.0, 2.0]) * PS
    values = np.array([0.0, 0.0, 0.7, 0.7])

    assert crossings(time, values, 0.35, "rise") / PS == pytest.approx([1.0])


def test_crossings_bad_direction_raises():
    with pytest.raises(WaveformError, match="direction"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_crossings_decreasing_time_raises():
    with pytest.raises(WaveformError, match="time decreases"):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)


def test_value_at_interpolates():
    time = np.array([0.0, 2.0, 4.0]) * PS
    values = np.array([0.0, 0.7, 0.3])

    assert value_at(time, values, [0.5 * PS, 3.0 * PS]) == pytest.approx([0.175, 0.5])


def test_value_at_outside_record_raises():
    with pytest.raises(WaveformError, match="outside the record"):
        value_at([0.0, 1.0], [0.0, 1.0], [1.5])
