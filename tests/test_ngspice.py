import numpy as np
import pytest

from lacrxsizer import ngspice


def raw_file(path, names=("v(g)", "i(@m.xn0_0.msky130_fd_pr__nfet_01v8[id])"), rows=((0.0, 1e-9), (0.01, 2e-9)),
             flags="real", count=None, points=None):
    header = ["Title: * raw reader", "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {len(names) if count is None else count}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{n}\t{name}\tvoltage" for n, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes())
    return path


def test_raw_file_is_read_by_vector_name(tmp_path):
    vectors = ngspice.read_raw(raw_file(tmp_path / "dc.raw"))
    assert sorted(vectors) == ["@m.xn0_0.msky130_fd_pr__nfet_01v8[id]", "v(g)"]
    assert list(vectors["v(g)"]) == [0.0, 0.01]
    assert list(vectors["@m.xn0_0.msky130_fd_pr__nfet_01v8[id]"]) == [1e-9, 2e-9]


@pytest.mark.parametrize("name, problem", [("none.raw", "No such file or directory"), ("folder", "Is a directory")])
def test_unreadable_raw_file_fails(tmp_path, name, problem):
    (tmp_path / "folder").mkdir()
    path = tmp_path / name
    with pytest.raises(ngspice.NgspiceError) as error:
        ngspice.read_raw(path)
    assert str(error.value) == f"cannot read {path}: {problem}"


@pytest.mark.parametrize("change, message", [
    (dict(flags="complex"), "flags 'complex', expected real data"),
    (dict(count=3), "2 variables listed, header says 3"),
    (dict(points="x"), "header has no readable variable or point count"),
])
def test_garbled_raw_header_fails(tmp_path, change, message):
    path = raw_file(tmp_path / "dc.raw", **change)
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.read_raw(path)


def test_raw_file_without_a_binary_section_fails(tmp_path):
    path = tmp_path / "dc.raw"
    path.write_text("Title: x\nFlags: real\nValues:\n 0 0.0\n")
    with pytest.raises(ngspice.NgspiceError, match="no binary data section"):
        ngspice.read_raw(path)
