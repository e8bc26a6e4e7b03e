import subprocess

import numpy as np
import pytest

from bodlyn import kit, raw
from rawfile import write


def test_binary_round_trip(tmp_path):
    path = tmp_path / "a.raw"
    time = np.linspace(0, 1e-9, 11)
    write(path, ["time", "v(a)"], [time, 2 * time])
    plot = raw.last_plot(path)
    assert len(plot) == 11
    assert plot["v(a)"][-1] == pytest.approx(2e-9)
    assert plot["V(A)"][5] == pytest.approx(1e-9)


def test_ascii_round_trip(tmp_path):
    path = tmp_path / "a.raw"
    write(path, ["time", "v(a)", "v(b)"], [[0, 1, 2], [3, 4, 5], [6, 7, -8]], binary=False)
    plot = raw.last_plot(path)
    assert list(plot["v(b)"]) == [6, 7, -8]


def test_truncated_binary_fails(tmp_path):
    path = tmp_path / "a.raw"
    write(path, ["time", "v(a)"], [np.arange(100.0), np.arange(100.0)], cut=9)
    with pytest.raises(raw.RawError, match="cut short"):
        raw.read(path)


def test_truncated_ascii_fails(tmp_path):
    path = tmp_path / "a.raw"
    write(path, ["time", "v(a)"], [np.arange(10.0), np.arange(10.0)], binary=False, cut=30)
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "a.raw"
    write(path, ["time", "v(a)"], [np.arange(4.0), np.arange(4.0)])
    text = path.read_bytes().replace(b"No. Points: 4", b"No. Points: four")
    path.write_bytes(text)
    with pytest.raises(raw.RawError, match="not a number"):
        raw.read(path)


def test_garbled_variable_list_fails(tmp_path):
    path = tmp_path / "a.raw"
    write(path, ["time", "v(a)"], [np.arange(4.0), np.arange(4.0)])
    path.write_bytes(path.read_bytes().replace(b"\t1\tv(a)", b"\tx\tv(a)"))
    with pytest.raises(raw.RawError, match="garbled"):
        raw.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="no such"):
        raw.read(tmp_path / "none.raw")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_ngspice_binary_file(tmp_path):
    deck = "\n".join([
        "* rc step",
        "v1 in 0 pulse(0 1 0 1p 1p 1 2)",
        "r1 in out 1k",
        "c1 out 0 1n",
        ".control",
        "tran 10n 5u",
        "write rc.raw v(out)",
        ".endc",
        ".end",
    ])
    kit.run(deck, tmp_path, "rc")
    plot = raw.last_plot(tmp_path / "rc.raw", "transient")
    time, out = plot["time"], plot["v(out)"]
    tau = np.interp(1 - np.exp(-1), out, time)
    assert tau == pytest.approx(1e-6, rel=0.02)
