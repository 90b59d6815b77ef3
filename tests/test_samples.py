import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np
import pytest

from lacrxsizer import measure, samples

ROOT = Path(__file__).resolve().parents[1]
UI = samples.UI
DELAY = samples.DELAY
BITS = measure.pattern(samples.PREAMBLE)
STEP = 1e-12  # half width of a synthetic output edge


# FIXTURE RUN

def wave(on, off):
    # v(dout) passes vdd/2 exactly on + latency after each light-on edge, off after each light-off edge
    rows = [(0.0, 1.8 * BITS[0])]
    for k in range(1, len(BITS)):
        if BITS[k] != BITS[k - 1]:
            t = DELAY + k * UI + measure.EDGE / 2 + (on if BITS[k] else off)
            rows += [(t - STEP, 1.8 * BITS[k - 1]), (t + STEP, 1.8 * BITS[k])]
    rows.append((DELAY + (len(BITS) + 2) * UI, 1.8 * BITS[-1]))
    lines = [" time              v(dout)           i(vidd)"]
    lines += [f" {t:.10e}  {v:.10e}  7.8594886537e-04" for t, v in rows]
    return "\n".join(lines) + "\n"


def prbs_log(pwd):
    return (f"errors = 0\npwd_pct = {pwd:.10g}\njitter_pp_ps = 62.70461681\n"
            f"idd_ma = 0.8101325494\ndelay_ns = 1.585729777\n")


def make_sample(spec, n, ith, on, off, pwd=None):
    thresh = spec / "thresh" / f"tt_sample_{n}"
    prbs = spec / "prbs" / f"tt_sample_{n}"
    thresh.mkdir(parents=True)
    prbs.mkdir(parents=True)
    (thresh / "post.log").write_text(f"ith_ua = {ith:.10g}\n")
    (prbs / "prbs.dat").write_text(wave(on, off))
    (prbs / "post.log").write_text(prbs_log(abs(on - off) / UI * 100 if pwd is None else pwd))


@pytest.fixture
def spec(tmp_path):
    folder = tmp_path / "spec"
    make_sample(folder, 1, 8.977094036, 600e-12, 500e-12)
    make_sample(folder, 2, 11.10177544, 450e-12, 510e-12)
    make_sample(folder, 3, 10.02162121, 520e-12, 520e-12)
    (folder / "thresh" / "tt").mkdir()  # corner runs sit beside the samples
    return folder


# COLLECT

def test_collect_gives_signed_pwd_light_on_minus_light_off(spec):
    rows = samples.collect(spec)
    assert [row["sample"] for row in rows] == [1, 2, 3]
    assert [row["ith_ua"] for row in rows] == [8.977094036, 11.10177544, 10.02162121]
    assert rows[0]["pwd_signed_pct"] == pytest.approx(5.0, abs=1e-7)
    assert rows[1]["pwd_signed_pct"] == pytest.approx(-3.0, abs=1e-7)
    assert rows[2]["pwd_signed_pct"] == pytest.approx(0.0, abs=1e-7)
    assert rows[1]["pwd_pct"] == pytest.approx(3.0, abs=1e-9)


def test_collect_command_writes_the_table(spec, tmp_path):
    out = tmp_path / "samples.csv"
    done = subprocess.run([sys.executable, "-m", "lacrxsizer.samples", "collect", str(spec), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == "sample,ith_ua,pwd_pct,pwd_signed_pct"
    assert len(lines) == 4 and lines[2].startswith("2,11.10177544,")


@pytest.mark.parametrize("offset, fails", [(0.5e-6, False), (2e-6, True)])
def test_pwd_in_post_log_must_match_the_waveform(tmp_path, offset, fails):
    make_sample(tmp_path, 1, 9.0, 600e-12, 500e-12, pwd=5.0 + offset)
    if fails:
        with pytest.raises(samples.SampleError, match="sample 1: signed PWD 5 % UI"):
            samples.collect(tmp_path)
    else:
        assert samples.collect(tmp_path)[0]["pwd_signed_pct"] == pytest.approx(5.0, abs=1e-7)


def test_swapped_edges_do_not_match_post_log(tmp_path):
    make_sample(tmp_path, 1, 9.0, 600e-12, 500e-12, pwd=-5.0)
    with pytest.raises(samples.SampleError, match="does not match pwd_pct = -5"):
        samples.collect(tmp_path)


def test_gap_in_sample_numbers_fails(spec):
    for bench in ("thresh", "prbs"):
        folder = spec / bench / "tt_sample_2"
        for path in folder.iterdir():
            path.unlink()
        folder.rmdir()
    with pytest.raises(samples.SampleError, match=r"1 to 3 do not run from 1 without gaps \(missing 2\)"):
        samples.collect(spec)


def test_sample_numbers_must_start_at_one(tmp_path):
    make_sample(tmp_path, 0, 9.0, 600e-12, 500e-12)
    make_sample(tmp_path, 1, 9.0, 600e-12, 500e-12)
    with pytest.raises(samples.SampleError, match="0 to 1 do not run from 1"):
        samples.collect(tmp_path)


def test_sample_missing_from_one_bench_fails(spec):
    (spec / "prbs" / "tt_sample_3" / "prbs.dat").unlink()
    (spec / "prbs" / "tt_sample_3" / "post.log").unlink()
    (spec / "prbs" / "tt_sample_3").rmdir()
    with pytest.raises(samples.SampleError, match="samples 3 are not in both"):
        samples.collect(spec)


def test_no_samples_fails(tmp_path):
    (tmp_path / "thresh").mkdir()
    (tmp_path / "prbs").mkdir()
    with pytest.raises(samples.SampleError, match="no tt_sample_N"):
        samples.collect(tmp_path)


@pytest.mark.parametrize("path, text, message", [
    ("thresh/tt_sample_2/post.log", "ith_ua = 8.97x\n", "cannot read 'ith_ua = 8.97x'"),
    ("thresh/tt_sample_2/post.log", "ith_ua = 8.9\nith_ua = 9.1\n", "expected one ith_ua line, found 2"),
    ("prbs/tt_sample_2/post.log", "errors = 0\n", "expected one pwd_pct line, found 0"),
    ("prbs/tt_sample_2/prbs.dat", " time v(dout) i(vidd)\n 0 0.1 1e-4\n 1e-9 abc 1e-4\n", "cannot parse 'abc'"),
    ("prbs/tt_sample_2/prbs.dat", " time v(dout) i(vidd)\n 0 0.1 1e-4\n 1e-9 0.1 1e-4\n", "64 of 64 edges have no crossing"),
])
def test_garbled_sample_fails(spec, path, text, message):
    (spec / path).write_text(text)
    with pytest.raises(samples.SampleError, match=message.replace("(", r"\(")):
        samples.collect(spec)


def test_missing_file_fails_and_command_exits_non_zero(spec, tmp_path):
    (spec / "thresh" / "tt_sample_1" / "post.log").unlink()
    out = tmp_path / "samples.csv"
    done = subprocess.run([sys.executable, "-m", "lacrxsizer.samples", "collect", str(spec), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert "tt_sample_1/post.log not found" in done.stderr
    assert not out.exists()


# PLOT

def table(path, rows):
    path.write_text("sample,ith_ua,pwd_pct,pwd_signed_pct\n"
                    + "".join(f"{n},{ith},{abs(pwd)},{pwd}\n" for n, (ith, pwd) in enumerate(rows, 1)))
    return path


# Set means of 10.0 and 10.5 uA, so a point placed about the wrong mean, or with its axes swapped, is off.
FIRST = [(9.0, -13.4), (11.5, 6.9), (9.5, -4.5)]
SECOND = [(8.5, 21.1), (12.5, 26.0)]
FIRST_POINTS = [(-1.0, -13.4), (1.5, 6.9), (-0.5, -4.5)]
SECOND_POINTS = [(-2.0, 21.1), (2.0, 26.0)]
ORDERS = pytest.mark.parametrize("order", [1, -1], ids=["first_cut_first", "second_cut_first"])


def sets(tmp_path, order=1):
    found = [("first cut", samples.read_table(table(tmp_path / "a.csv", FIRST))),
             ("second cut", samples.read_table(table(tmp_path / "b.csv", SECOND)))]
    return found[::order]


def drawn(figure):
    # points by legend label, and the limit lines, as the axes hold them
    axes, = figure.axes
    points = {collection.get_label(): collection.get_offsets() for collection in axes.collections}
    limits = [line for line in axes.lines if (line.get_gid() or "").startswith("limit")]
    return axes, points, limits


@ORDERS
def test_plot_series_places_each_set_about_its_own_mean(tmp_path, order):
    given = sets(tmp_path, order)
    series, limits = samples.plot_series(given)
    assert [item.name for item in series] == [name for name, _ in given]
    found = {item.name: list(zip(item.offset_ua, item.pwd_pct)) for item in series}
    for name, expected in (("first cut", FIRST_POINTS), ("second cut", SECOND_POINTS)):
        assert len(found[name]) == len(expected)
        for point, (offset, pwd) in zip(found[name], expected):
            assert point == (pytest.approx(offset, abs=1e-12), pwd)
    assert sorted(limits) == [-15.0, 15.0]


@ORDERS
def test_drawn_plot_holds_each_set_and_the_limits(tmp_path, order):
    from matplotlib import pyplot

    figure = samples.draw(*samples.plot_series(sets(tmp_path, order)))
    try:
        axes, points, limits = drawn(figure)
        assert sorted(points) == ["first cut (3)", "second cut (2)"]
        np.testing.assert_allclose(points["first cut (3)"], FIRST_POINTS, atol=1e-12)
        np.testing.assert_allclose(points["second cut (2)"], SECOND_POINTS, atol=1e-12)

        # each limit is a level across the whole width
        assert sorted(line.get_ydata()[0] for line in limits) == [-15.0, 15.0]
        assert all(list(line.get_ydata()) == [line.get_ydata()[0]] * 2 for line in limits)
        assert all(list(line.get_xdata()) == [0, 1] for line in limits)

        assert axes.get_xlabel() == "threshold offset from the set mean (uA)"
        assert axes.get_ylabel() == "signed PWD (% UI)"
        legend = [text.get_text() for text in axes.get_legend().get_texts()]
        assert sorted(legend) == ["first cut (3)", "pwd_mc limit, +-15 % UI", "second cut (2)"]
    finally:
        pyplot.close(figure)


def test_plot_command_writes_the_same_svg_twice(tmp_path):
    first, second = table(tmp_path / "a.csv", FIRST), table(tmp_path / "b.csv", SECOND)
    for name in ("one.svg", "two.svg"):
        argv = ["plot", f"{first}:first cut", f"{second}:second & third", "--out", str(tmp_path / name)]
        assert samples.main(argv) == 0
    image = (tmp_path / "one.svg").read_bytes()
    assert image == (tmp_path / "two.svg").read_bytes()

    root = ElementTree.fromstring(image)
    assert root.tag == "{http://www.w3.org/2000/svg}svg"
    texts = {"".join(element.itertext()).strip() for element in root.iter("{http://www.w3.org/2000/svg}text")}
    assert {"first cut (3)", "second & third (2)", "signed PWD (% UI)"} <= texts
    assert b"<dc:date>" not in image


def test_plot_command_writes_png(tmp_path):
    out = tmp_path / "plot.png"
    assert samples.main(["plot", f"{table(tmp_path / 'a.csv', FIRST)}:first cut", "--out", str(out)]) == 0
    assert out.read_bytes().startswith(b"\x89PNG\r\n\x1a\n")


def test_plot_to_another_format_fails(tmp_path, capsys):
    out = tmp_path / "plot.pdf"
    assert samples.main(["plot", f"{table(tmp_path / 'a.csv', FIRST)}:first cut", "--out", str(out)]) == 2
    assert capsys.readouterr().err == f"samples: {out}: the plot is written as .svg or .png\n"
    assert not out.exists()


def test_more_sets_than_markers_fail(tmp_path):
    path = table(tmp_path / "a.csv", FIRST)
    with pytest.raises(samples.SampleError, match="at most 5 sets can be told apart, 6 were given"):
        samples.plot_series([(f"set {n}", samples.read_table(path)) for n in range(6)])


def test_plot_without_matplotlib_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    out = tmp_path / "plot.svg"
    assert samples.main(["plot", f"{table(tmp_path / 'a.csv', FIRST)}:first cut", "--out", str(out)]) == 2
    assert capsys.readouterr().err == "samples: plot needs matplotlib; install it with pip install '.[plots]'\n"
    assert not out.exists()


def test_collect_without_matplotlib(spec, tmp_path):
    out = tmp_path / "samples.csv"
    code = "import sys; sys.modules['matplotlib'] = None; from lacrxsizer import samples; sys.exit(samples.main())"
    done = subprocess.run([sys.executable, "-c", code, "collect", str(spec), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert len(out.read_text().splitlines()) == 4


@pytest.mark.parametrize("text, message", [
    ("sample,ith_ua,pwd\n1,9.0,3.0\n", "header"),
    ("sample,ith_ua,pwd_pct,pwd_signed_pct\n1,9.0,3.0,x\n", "cannot read '1,9.0,3.0,x'"),
    ("sample,ith_ua,pwd_pct,pwd_signed_pct\n1,9.0,3.0\n", "cannot read '1,9.0,3.0'"),
    ("sample,ith_ua,pwd_pct,pwd_signed_pct\n", "no samples"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "a.csv"
    path.write_text(text)
    with pytest.raises(samples.SampleError, match=message):
        samples.read_table(path)
    assert samples.main(["plot", f"{path}:a", "--out", str(tmp_path / "plot.svg")]) == 2
    assert not (tmp_path / "plot.svg").exists()


def test_set_without_label_fails(tmp_path):
    path = table(tmp_path / "a.csv", [(9.0, 1.0)])
    with pytest.raises(samples.SampleError, match="is not FILE.csv:LABEL"):
        samples.dataset(str(path))
