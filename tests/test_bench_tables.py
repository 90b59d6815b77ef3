import sys
from pathlib import Path

import numpy as np
import pytest

from lacrxsizer import ngspice, tables

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / 'tools'))

import bench_tables  # noqa: E402

KIT = 'ihp-sg13g2'
TINY = tables.Grid(lengths=(0.13, 0.5), widths=(1.0,), vds=(0.6, 1.2), vsb=(0.0, 0.3), temps=(-40.0, 85.0), vdd=1.2)


def run_tiny(out):
    return bench_tables.bench(KIT, out, jobs=1, corners=('tt',), grids={'tt': TINY}, load_runs=1)


@pytest.fixture(scope='module')
def tiny(tmp_path_factory):
    out = tmp_path_factory.mktemp('bench')
    return out, run_tiny(out)


def stored(out, scheme):
    return bench_tables.read_tables(out / scheme, ('tt',))


# SAME NUMBERS

def test_schemes_agree_on_tiny_grid(tiny):
    out, figures = tiny
    assert figures['one_runs'] == 1
    assert figures['split_runs'] == 4
    one = stored(out, 'one')
    quantities = {f'{role}_{q}' for role in ('nfet', 'pfet') for q in tables.QUANTITIES}
    assert quantities | {'temp', 'length', 'width', 'vds', 'vsb', 'vgs'} == set(one['tt'])
    assert one['tt']['nfet_id'].shape == TINY.shape()
    assert all(difference <= bench_tables.TOLERANCE for difference, _ in figures['worst'].values())
    assert 'tables agree' in bench_tables.report(figures)
    assert set(figures['below']) <= {('tt', name) for name in quantities}


@pytest.mark.parametrize('factor, fails', [(0.98, False), (1.02, True)])
def test_difference_at_tolerance(tiny, factor, fails):
    out, _ = tiny
    one = stored(out, 'one')
    other = {'tt': {name: value.copy() for name, value in one['tt'].items()}}
    other['tt']['pfet_gm'][1, 0, 1, 1, 1, 60] *= 1 + factor * bench_tables.TOLERANCE
    if fails:
        with pytest.raises(bench_tables.BenchError, match='pfet_gm at 85 C, W 1 um, L 0.5 um'):
            bench_tables.compare(one, other, bench_tables.TOLERANCE)
    else:
        bench_tables.compare(one, other, bench_tables.TOLERANCE)


@pytest.mark.parametrize('current, fails', [(1.01e-12, True), (0.99e-12, False)])
def test_only_currents_from_abstol_up_are_judged(tiny, current, fails):
    # the same drain current in both tables, and a gm ten times the tolerance apart
    out, _ = tiny
    one = stored(out, 'one')
    other = {'tt': {name: value.copy() for name, value in one['tt'].items()}}
    point = (1, 0, 1, 1, 1, 60)
    for tables_ in (one, other):
        tables_['tt']['nfet_id'][point] = current
    other['tt']['nfet_gm'][point] *= 1 + 10 * bench_tables.TOLERANCE
    if fails:
        with pytest.raises(bench_tables.BenchError, match='nfet_gm at 85 C, W 1 um, L 0.5 um'):
            bench_tables.compare(one, other, bench_tables.TOLERANCE)
    else:
        worst, below = bench_tables.compare(one, other, bench_tables.TOLERANCE)
        assert below['tt', 'nfet_gm'][0] == pytest.approx(10 * bench_tables.TOLERANCE, rel=1e-2)
        assert worst['tt', 'nfet_gm'][0] <= bench_tables.TOLERANCE


def test_a_point_below_abstol_is_reported(tiny):
    out, figures = tiny
    figures = dict(figures, below={('tt', 'nfet_id'): (3e-4, 12), ('tt', 'nfet_gm'): (5e-4, 12)})
    text = bench_tables.report(figures)
    assert 'does not judge: worst 0.0005 at tt nfet_gm, at most 12 points of a device' in text


def test_missing_or_garbled_array_fails(tiny):
    out, _ = tiny
    one = stored(out, 'one')
    other = {'tt': dict(one['tt'])}
    del other['tt']['nfet_cgov']
    with pytest.raises(bench_tables.BenchError, match='different arrays'):
        bench_tables.compare(one, other, bench_tables.TOLERANCE)

    other = {'tt': {name: value.copy() for name, value in one['tt'].items()}}
    other['tt']['nfet_gds'][0, 0, 0, 0, 0, 5] = np.nan
    with pytest.raises(bench_tables.BenchError, match='non-finite'):
        bench_tables.compare(one, other, bench_tables.TOLERANCE)


# BROKEN RUNS

def spoil_split_run(monkeypatch, action):
    original = ngspice.run

    def run(deck, log, done=None):
        text = original(deck, log, done=done)
        if Path(deck).parent.name == 'l1_b1':
            action(Path(deck).parent / 't1_vds1.raw')
        return text

    monkeypatch.setattr(ngspice, 'run', run)


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    spoil_split_run(monkeypatch, Path.unlink)
    with pytest.raises(tables.TableError, match='t1_vds1.raw was not written'):
        run_tiny(tmp_path)
    assert not (tmp_path / 'split' / 'tt.npz').exists()


def test_garbled_raw_file_fails(tmp_path, monkeypatch):
    spoil_split_run(monkeypatch, lambda path: path.write_bytes(path.read_bytes()[:-100]))
    with pytest.raises(ngspice.NgspiceError, match='cut short or garbled'):
        run_tiny(tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(bench_tables.BenchError, match='tt.npz was not written'):
        bench_tables.read_tables(tmp_path, ('tt',))


# ARGUMENTS

def test_more_workers_than_corners_refused(tmp_path):
    with pytest.raises(bench_tables.BenchError, match='same count'):
        bench_tables.bench(KIT, tmp_path, jobs=2, corners=('tt',), grids={'tt': TINY})


def test_short_kit_name_refused(tmp_path, capsys):
    assert bench_tables.main(['--kit', 'sg13g2', '--out', str(tmp_path)]) == 1
    assert 'typed name' in capsys.readouterr().err
