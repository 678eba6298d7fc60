"""Raw file reader tests"""

import numpy as np
import pytest

from halver.rawfile import RawFileError, canonical_name, read_raw, write_raw


@pytest.fixture
def binary(ngspice_records):
    return read_raw(ngspice_records / "rc.raw")


# Files written by ngspice

def test_ngspice_binary(binary):
    assert binary.scale == "time"
    assert binary.names == ["time", "v(vin)", "v(mid)", "i(vvin)", "v(x1.n1)", "v(out)"]
    assert binary.points > 50
    assert binary.time[0] == 0.0 and binary.time[-1] == pytest.approx(4e-6)
    assert np.all(np.diff(binary.time) > 0)


def test_ngspice_binary_values(binary):
    time = binary.time
    vin = binary.vector("v(vin)")

    # Check the pulse, high from 1.01 us to 2.01 us
    assert np.all(vin[time < 1e-6] == 0.0)
    assert vin[np.argmin(abs(time - 1.5e-6))] == pytest.approx(1.0)

    # Check the source current, negative while the source charges the network
    current = binary.vector("i(vvin)")
    assert current[np.argmin(abs(time - 1.1e-6))] < -1e-4
    assert np.all(np.diff(binary.vector("x1.n1")[(time > 1.02e-6) & (time < 2e-6)]) > 0)


def test_ngspice_ascii_matches_binary(ngspice_records, binary):
    ascii = read_raw(ngspice_records / "rc_ascii.raw")
    assert ascii.names == binary.names
    assert np.allclose(ascii.data, binary.data, rtol=1e-12, atol=1e-18)


@pytest.mark.parametrize("name", ["v(vin)", "vin", "V(VIN)", " Vin "])
def test_voltage_names(binary, name):
    assert np.array_equal(binary.vector(name), binary.data[:, 1])


@pytest.mark.parametrize("name", ["i(vvin)", "I(Vvin)", "vvin#branch"])
def test_current_names(binary, name):
    assert np.array_equal(binary.vector(name), binary.data[:, 3])


def test_hierarchical_name(binary):
    assert binary.has("x1.n1") and binary.has("v(X1.N1)")
    assert not binary.has("n1")


def test_canonical_names():
    assert canonical_name("V(xdut.xcore.mid1)") == "xdut.xcore.mid1"
    assert canonical_name("xdut.xcore.mid1") == "xdut.xcore.mid1"
    assert canonical_name("Vvin#branch") == "i(vvin)"
    assert canonical_name("v(a,b)") == "v(a,b)"


# Written here

@pytest.mark.parametrize("binary_form", [True, False])
def test_round_trip(tmp_path, binary_form):
    time = np.linspace(0, 1e-6, 7)
    vectors = {"time": time, "vout": 1.3 + 0.01 * np.sin(time * 1e7), "vvin#branch": -time * 1e3}
    write_raw(tmp_path / "bench.raw", vectors, binary=binary_form)
    record = read_raw(tmp_path / "bench.raw")
    assert np.allclose(record.vector("v(vout)"), vectors["vout"], rtol=1e-14)
    assert np.allclose(record.vector("i(vvin)"), vectors["vvin#branch"], rtol=1e-14)


# Damaged files

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="bench.raw"):
        read_raw(tmp_path / "bench.raw")


def test_missing_vector(binary):
    with pytest.raises(RawFileError, match="no vector v\\(ph\\)"):
        binary.vector("v(ph)")


@pytest.mark.parametrize("name", ["rc.raw", "rc_ascii.raw"])
@pytest.mark.parametrize("cut", [3, 8, 1000])
def test_truncated(ngspice_records, tmp_path, name, cut):
    blob = (ngspice_records / name).read_bytes()
    (tmp_path / name).write_bytes(blob[:-cut])
    with pytest.raises(RawFileError):
        read_raw(tmp_path / name)


def test_header_only(ngspice_records, tmp_path):
    blob = (ngspice_records / "rc.raw").read_bytes()
    (tmp_path / "rc.raw").write_bytes(blob[: blob.index(b"Variables:")])
    with pytest.raises(RawFileError, match="header ends"):
        read_raw(tmp_path / "rc.raw")


def test_extra_bytes(ngspice_records, tmp_path):
    blob = (ngspice_records / "rc.raw").read_bytes()
    (tmp_path / "rc.raw").write_bytes(blob + b"\0" * 8)
    with pytest.raises(RawFileError, match="past the last point"):
        read_raw(tmp_path / "rc.raw")


def test_second_plot(ngspice_records, tmp_path):
    blob = (ngspice_records / "rc.raw").read_bytes()
    (tmp_path / "rc.raw").write_bytes(blob + blob)
    with pytest.raises(RawFileError, match="more than one plot"):
        read_raw(tmp_path / "rc.raw")


@pytest.mark.parametrize("old, new", [
    (b"No. Points: ", b"No. Points: x"),
    (b"Flags: real", b"Flags: complex"),
    (b"No. Variables: 6", b"No. Variables: 7"),
    (b"Binary:", b"Bin4ry:"),
    (b"\t3\ti(vvin)", b"\t9\ti(vvin)"),
])
def test_garbled_header(ngspice_records, tmp_path, old, new):
    blob = (ngspice_records / "rc.raw").read_bytes()
    assert old in blob
    (tmp_path / "rc.raw").write_bytes(blob.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "rc.raw")


def test_garbled_ascii_value(ngspice_records, tmp_path):
    text = (ngspice_records / "rc_ascii.raw").read_text()
    values = text.index("Values:")
    damaged = text[:values] + text[values:].replace("e+00", "e+0x", 1)
    (tmp_path / "rc_ascii.raw").write_text(damaged)
    with pytest.raises(RawFileError, match="non-numeric"):
        read_raw(tmp_path / "rc_ascii.raw")


def test_nan_rejected(tmp_path):
    time = np.linspace(0, 1e-6, 4)
    write_raw(tmp_path / "bench.raw", {"time": time, "vout": [1.3, np.nan, 1.3, 1.3]})
    with pytest.raises(RawFileError, match="NaN"):
        read_raw(tmp_path / "bench.raw")


def test_time_going_backwards(tmp_path):
    write_raw(tmp_path / "bench.raw", {"time": [0, 2e-9, 1e-9], "vout": [1.3, 1.3, 1.3]})
    with pytest.raises(RawFileError, match="backwards"):
        read_raw(tmp_path / "bench.raw")


def test_repeated_name_refused_only_when_read(tmp_path):
    # ngspice names each port current of a multi-port XSPICE bridge the same
    path = tmp_path / "bench.raw"
    text = ("Title: bridge\nDate: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\n"
            "No. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\n"
            "\t2\ti(a.x.aout)\tcurrent\n\t3\ti(a.x.aout)\tcurrent\nValues:\n"
            "0\t0\n\t1.3\n\t1e-6\n\t2e-6\n1\t1e-9\n\t1.2\n\t3e-6\n\t4e-6\n")
    path.write_text(text)
    record = read_raw(path)
    assert record.vector("v(out)").tolist() == [1.3, 1.2]
    assert record.has("i(a.x.aout)")
    with pytest.raises(RawFileError, match="appears twice"):
        record.vector("i(a.x.aout)")
