# ============================================================================
# test_rawfile.py  ngspice raw file reader
# ============================================================================
import numpy as np
import pytest

from tsense import rawfile


def write_binary(path, names, table):
    header = [
        "Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def test_binary_round_trip(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-6, 11), np.linspace(0, 1.8, 11)])
    write_binary(tmp_path / "a.raw", ["time", "v(Out)"], table)
    waves = rawfile.read(tmp_path / "a.raw")
    assert np.allclose(waves["v(out)"], table[:, 1])
    assert waves["time"][-1] == pytest.approx(1e-6)


def test_ascii(tmp_path):
    text = ("Title: t\nDate: d\nPlotname: p\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
            "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n\t1.5\n 1\t1e-9\n\t-0.5\n")
    (tmp_path / "b.raw").write_text(text)
    waves = rawfile.read(tmp_path / "b.raw")
    assert list(waves["v(a)"]) == [1.5, -0.5]


def test_truncated_fails(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-6, 11), np.linspace(0, 1.8, 11)])
    write_binary(tmp_path / "c.raw", ["time", "v(out)"], table)
    data = (tmp_path / "c.raw").read_bytes()
    (tmp_path / "c.raw").write_bytes(data[:-9])
    with pytest.raises(rawfile.RawError, match="truncated"):
        rawfile.read(tmp_path / "c.raw")


def test_garbled_header_fails(tmp_path):
    (tmp_path / "d.raw").write_text("Title: t\nthis is not a raw file\nBinary:\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "d.raw")


def test_missing_count_fails(tmp_path):
    (tmp_path / "e.raw").write_text("Title: t\nFlags: real\nNo. Points: 1\nBinary:\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "e.raw")


def test_garbled_ascii_value_fails(tmp_path):
    text = ("Title: t\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
            "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n\tbanana\n")
    (tmp_path / "f.raw").write_text(text)
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "f.raw")


def test_empty_file_fails(tmp_path):
    (tmp_path / "g.raw").write_bytes(b"")
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "g.raw")
