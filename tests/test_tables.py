import hashlib
import json
import os
import re
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lacrxsizer import cli, files, kits, ngspice, tables

REPOSITORY = Path(__file__).resolve().parent.parent


def small_grid(vdd=1.8):
    return tables.Grid(lengths=(0.15, 0.5), widths=(5.0,), vds=(0.6, 0.9), vsb=(0.0, 0.2), vdd=vdd)


def fake_ngspice(folder, body):
    """An ngspice stand-in on PATH: answers -v, then runs body on the deck."""
    binary = folder / 'bin'
    binary.mkdir()
    script = binary / 'ngspice'
    script.write_text('#!/bin/sh\n'
                      'if [ "$1" = "-v" ]; then echo "** ngspice-45 : Circuit level simulation program"; exit 0; fi\n'
                      + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return binary


def listing(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob('*')) if folder.exists() else []


# KITS AND ARGUMENTS

def test_unknown_kit_lists_the_known_ones_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / 'out'
    assert cli.main(['tables', '--kit', 'nokit', '--out', str(out)]) == 1
    error = capsys.readouterr().err
    assert "unknown kit 'nokit'; known kits: ihp-sg13g2, sky130A" in error
    assert not out.exists()


def test_the_short_name_is_not_a_kit_name_of_the_command(tmp_path, capsys):
    assert cli.main(['tables', '--kit', 'sky130', '--out', str(tmp_path / 'out')]) == 1
    assert 'known kits: ihp-sg13g2, sky130A' in capsys.readouterr().err


def test_only_tables_is_offered(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(['size'])
    assert stop.value.code == 2
    assert "invalid choice: 'size'" in capsys.readouterr().err


def test_pdk_root_unset(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv('PDK_ROOT', raising=False)
    assert cli.main(['tables', '--kit', 'sky130A', '--out', str(tmp_path / 'out')]) == 1
    assert 'PDK_ROOT is not set' in capsys.readouterr().err
    assert not (tmp_path / 'out').exists()


def test_missing_model_file_is_named(monkeypatch, tmp_path, capsys):
    # the kit's files are there, but one that corners/tt.spice includes is not
    root = tmp_path / 'pdk'
    settings = kits.kit('sky130A')
    for entry in settings['models']:
        if entry[0] == 'include':
            path = root / 'sky130A' / entry[1].format(process='tt')
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text('* cut-down kit\n')
    (root / 'sky130A' / 'libs.tech' / 'combined' / 'corners' / 'tt.spice').write_text('.include "all.spice"\n')
    monkeypatch.setenv('PDK_ROOT', str(root))
    assert cli.main(['tables', '--kit', 'sky130A', '--out', str(tmp_path / 'out')]) == 1
    error = capsys.readouterr().err
    assert 'model file' in error and 'corners/all.spice cannot be read' in error
    assert not (tmp_path / 'out').exists()


def test_model_section_missing(tmp_path):
    top = tmp_path / 'models.lib'
    top.write_text('.lib ss\n.endl ss\n')
    with pytest.raises(kits.KitError, match="has no section 'tt'"):
        kits.model_files(top, 'tt')


def test_model_walk_follows_includes_and_libs_of_the_section_only(tmp_path):
    (tmp_path / 'sub').mkdir()
    (tmp_path / 'sub' / 'a.spice').write_text('.include "b.spice"\n')
    (tmp_path / 'sub' / 'b.spice').write_text('* leaf\n')
    (tmp_path / 'other.lib').write_text('.lib x\n.include sub/b.spice\n.endl x\n.lib y\n.include gone.spice\n.endl y\n')
    top = tmp_path / 'top.lib'
    top.write_text('.LIB tt\n  .include sub/a.spice\n.lib other.lib x\n.ENDL tt\n.lib ff\n.include gone.spice\n.endl ff\n')
    names = [path.relative_to(tmp_path).as_posix() for path in kits.model_files(top, 'tt')]
    assert names == ['top.lib', 'sub/a.spice', 'sub/b.spice', 'other.lib']


# LIMITS

def test_corners_come_from_the_locked_limits():
    kit, found = tables.corner_conditions(REPOSITORY / 'signoff' / 'sky130.limits.toml', ('tt', 'ss', 'ff'))
    assert kit == 'sky130'
    assert found == {'tt': (1.8, 27.0, 'tt'), 'ss': (1.62, 85.0, 'ss'), 'ff': (1.98, -40.0, 'ff')}
    kit, found = tables.corner_conditions(REPOSITORY / 'signoff' / 'sg13g2.limits.toml', ('tt', 'ss', 'ff'))
    assert kit == 'ihp-sg13g2'
    assert found == {'tt': (1.2, 27.0, 'tt'), 'ss': (1.08, 85.0, 'ss'), 'ff': (1.32, -40.0, 'ff')}


def test_limits_without_the_corner(tmp_path):
    limits = tmp_path / 'limits.toml'
    limits.write_text('kit = "sky130"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(tables.TableError, match="has no corner 'ss'"):
        tables.corner_conditions(limits, ('tt', 'ss'))


def test_limits_with_a_garbled_supply(tmp_path):
    limits = tmp_path / 'limits.toml'
    limits.write_text('kit = "sky130"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "high"\ntemp = 27\n')
    with pytest.raises(tables.TableError, match="corner 'tt' needs numeric vdd"):
        tables.corner_conditions(limits, ('tt',))


def test_limits_file_missing(tmp_path):
    with pytest.raises(tables.TableError, match='cannot read the limits file'):
        tables.corner_conditions(tmp_path / 'none.toml', ('tt',))


def test_limits_of_the_other_kit(tmp_path):
    with pytest.raises(tables.TableError, match="is for kit 'ihp-sg13g2', not 'sky130'"):
        tables.build('sky130A', out=tmp_path / 'out', corners=('tt',),
                     limits=REPOSITORY / 'signoff' / 'sg13g2.limits.toml')
    assert not (tmp_path / 'out').exists()


# GRID

def test_vgs_runs_from_zero_to_the_corner_supply_in_10_mv():
    settings = kits.kit('sky130A')
    for vdd, count in ((1.62, 163), (1.8, 181), (1.98, 199)):
        grid = tables.grid_for(settings, vdd)
        assert grid.vgs_count == count
        assert grid.vgs[-1] == pytest.approx(vdd)
        assert grid.vds[-1] == pytest.approx(vdd)
        assert max(grid.lengths) >= 4.0


def test_grid_holds_every_transistor_size_of_the_receiver():
    sizes = json.loads((REPOSITORY / 'blocks' / 'rx' / 'sky130' / 'sizes.json').read_text())
    settings = kits.kit('sky130A')
    lengths = {device['l'] for device in sizes['devices'].values()
               if 'fet' in device['model'] and device['l'] <= 4.0}
    assert lengths <= set(settings['lengths'])
    assert min(settings['lengths']) == 0.15
    assert min(kits.kit('ihp-sg13g2')['lengths']) == 0.13


def test_uneven_bulk_steps_are_refused():
    grid = tables.Grid(lengths=(0.5,), widths=(5.0,), vds=(0.9,), vsb=(0.0, 0.2, 0.5), vdd=1.8)
    with pytest.raises(tables.TableError, match='not evenly spaced'):
        tables.check_grid(grid)


# NGSPICE FAILURES

def test_ngspice_missing(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv('PATH', str(tmp_path))
    assert cli.main(['tables', '--kit', 'sky130A', '--out', str(tmp_path / 'out')]) == 1
    assert 'ngspice is not on PATH' in capsys.readouterr().err
    assert not (tmp_path / 'out').exists()


def test_ngspice_exiting_1_names_its_log(monkeypatch, tmp_path):
    binary = fake_ngspice(tmp_path, 'echo "segmentation fault"\nexit 1\n')
    monkeypatch.setenv('PATH', f'{binary}{os.pathsep}{os.environ["PATH"]}')
    out = tmp_path / 'out'
    with pytest.raises(ngspice.NgspiceError) as error:
        tables.build('sky130A', out=out, corners=('tt',), grids={'tt': small_grid()})
    log = out / 'run' / 'tt' / 'ngspice.log'
    assert 'ngspice exited with 1' in str(error.value) and str(log) in str(error.value)
    assert 'segmentation fault' in log.read_text()
    assert not list(out.glob('*.npz')) and not list(out.glob('*.json'))


def test_ngspice_writing_a_garbled_line(monkeypatch, tmp_path):
    # every raw file the deck writes gets a header line that is not "key: value"
    body = ('deck=$2\n'
            'for raw in $(sed -n "s/^write //p" "$deck"); do\n'
            '  printf "Title: x\\nthis line is garbled\\nBinary:\\n" > "$raw"\n'
            'done\n'
            'echo "lacrxsizer tables done"\n')
    binary = fake_ngspice(tmp_path, body)
    monkeypatch.setenv('PATH', f'{binary}{os.pathsep}{os.environ["PATH"]}')
    out = tmp_path / 'out'
    with pytest.raises(ngspice.NgspiceError, match=r"vds0\.raw:2: garbled header line 'this line is garbled'"):
        tables.build('sky130A', out=out, corners=('tt',), grids={'tt': small_grid()})
    assert not list(out.glob('*.npz')) and not list(out.glob('*.json'))


def test_ngspice_stopping_early(monkeypatch, tmp_path):
    binary = fake_ngspice(tmp_path, 'echo "lacrxsizer vds 1 of 2"\nexit 0\n')
    monkeypatch.setenv('PATH', f'{binary}{os.pathsep}{os.environ["PATH"]}')
    with pytest.raises(ngspice.NgspiceError, match='stopped before the end'):
        tables.build('sky130A', out=tmp_path / 'out', corners=('tt',), grids={'tt': small_grid()})


def test_ngspice_error_line_fails_the_run(monkeypatch, tmp_path):
    binary = fake_ngspice(tmp_path, 'echo "Error: no such vector vg"\necho "lacrxsizer tables done"\n')
    monkeypatch.setenv('PATH', f'{binary}{os.pathsep}{os.environ["PATH"]}')
    with pytest.raises(ngspice.NgspiceError, match='reported "Error: no such vector vg"'):
        tables.build('sky130A', out=tmp_path / 'out', corners=('tt',), grids={'tt': small_grid()})


# A SMALL REAL RUN

@pytest.fixture(scope='module')
def small_run(tmp_path_factory):
    """The small grid of sky130A at tt in ngspice, raw files kept."""
    folder = tmp_path_factory.mktemp('small')
    settings = kits.kit('sky130A')
    grid = small_grid()
    deck = folder / 'tables.spice'
    deck.write_text(tables.deck(settings, 'tt', 'tt', 27, grid, kits.pdk_root()))
    ngspice.run(deck, folder / 'ngspice.log', done=tables.DONE)
    return settings, grid, folder


def copy_run(small_run, tmp_path):
    settings, grid, folder = small_run
    for path in folder.glob('*.raw'):
        (tmp_path / path.name).write_bytes(path.read_bytes())
    return settings, grid, tmp_path


def raw_parts(path):
    data = path.read_bytes()
    marker = data.index(b'Binary:\n') + len(b'Binary:\n')
    return data[:marker], data[marker:]


def test_small_run_assembles(small_run):
    settings, grid, folder = small_run
    arrays = tables.assemble(settings, grid, folder)
    assert arrays['nfet_id'].shape == (1, 2, 2, 2, 181)
    assert np.all(arrays['nfet_id'][..., 1:] > arrays['nfet_id'][..., :-1])
    assert np.all(arrays['pfet_cgg'] > arrays['pfet_cgov'])


def gm_deviation(arrays, role):
    """Largest |gm / d(id)/d(vgs) - 1|, five-point difference along the 10 mV grid, above 1 nA."""
    current = arrays[f'{role}_id']
    difference = (-current[..., 4:] + 8 * current[..., 3:-1] - 8 * current[..., 1:-3]
                  + current[..., :-4]) / (12 * tables.STEP)
    inside = current[..., 2:-2] > 1e-9
    return np.max(np.abs(arrays[f'{role}_gm'][..., 2:-2][inside] / difference[inside] - 1))


def test_stored_gm_is_the_terminal_derivative(small_run):
    settings, grid, folder = small_run
    arrays = tables.assemble(settings, grid, folder)
    for role in ('nfet', 'pfet'):
        assert gm_deviation(arrays, role) < 2e-3, role


def test_planted_intrinsic_gm_is_caught(small_run, tmp_path):
    patch = REPOSITORY / 'tests' / 'faults' / 'tables' / 'intrinsic_gm.patch'
    assert patch.read_text().startswith('Deliberate test bug:')
    shutil.copytree(REPOSITORY / 'lacrxsizer', tmp_path / 'lacrxsizer')
    result = subprocess.run(['patch', '-p1', '-s', '-i', str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    settings, grid, folder = small_run
    script = ('import sys, numpy\n'
              'from pathlib import Path\n'
              'from lacrxsizer import kits, tables\n'
              f'grid = tables.Grid{(grid.lengths, grid.widths, grid.vds, grid.vsb, grid.vdd)}\n'
              f'arrays = tables.assemble(kits.kit("sky130A"), grid, Path({str(folder)!r}))\n'
              'numpy.savez(sys.argv[1], **arrays)\n')
    output = tmp_path / 'arrays.npz'
    result = subprocess.run([sys.executable, '-c', script, str(output)], cwd=tmp_path, capture_output=True,
                            text=True, env=dict(os.environ, PYTHONPATH=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    with np.load(output) as data:
        arrays = dict(data)
    # about 4 % at L = 0.15 um in strong inversion
    assert gm_deviation(arrays, 'nfet') > 0.03


def test_a_missing_sweep_point_fails(small_run, tmp_path):
    settings, grid, folder = copy_run(small_run, tmp_path)
    raw = folder / 'vds1.raw'
    header, body = raw_parts(raw)
    count = int(re.search(rb'No. Variables: (\d+)', header).group(1))
    points = int(re.search(rb'No. Points: (\d+)', header).group(1))
    header = header.replace(b'No. Points: %d' % points, b'No. Points: %d' % (points - 1))
    raw.write_bytes(header + body[:-count * 8])
    with pytest.raises(tables.TableError, match=r'vds1\.raw: 361 points, the grid has 362'):
        tables.assemble(settings, grid, folder)


def test_a_raw_file_cut_short_fails(small_run, tmp_path):
    settings, grid, folder = copy_run(small_run, tmp_path)
    raw = folder / 'vds0.raw'
    raw.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(ngspice.NgspiceError, match='cut short or garbled'):
        tables.assemble(settings, grid, folder)


def test_a_non_finite_value_fails(small_run, tmp_path):
    settings, grid, folder = copy_run(small_run, tmp_path)
    raw = folder / 'vds0.raw'
    header, body = raw_parts(raw)
    values = np.frombuffer(body, dtype='<f8').copy()
    values[-1] = np.nan
    raw.write_bytes(header + values.tobytes())
    with pytest.raises(ngspice.NgspiceError, match='non-finite value'):
        tables.assemble(settings, grid, folder)


def test_a_missing_raw_file_fails(small_run, tmp_path):
    settings, grid, folder = copy_run(small_run, tmp_path)
    (folder / 'vds1.raw').unlink()
    with pytest.raises(tables.TableError, match=r'vds1\.raw was not written'):
        tables.assemble(settings, grid, folder)


# WRITING

def test_build_writes_a_table_numpy_reads_alone(tmp_path):
    out = tmp_path / 'out'
    written = tables.build('sky130A', out=out, corners=('tt',), grids={'tt': small_grid()}, command='test')
    assert written == [out / 'tt.npz']
    with np.load(out / 'tt.npz') as data:
        assert data['nfet_gm'].shape == (1, 2, 2, 2, 181)
        assert list(data['length']) == [0.15, 0.5]
    meta = json.loads((out / 'tt.json').read_text())
    assert meta['kit'] == 'sky130A' and meta['corner'] == 'tt'
    assert meta['temperature_c'] == 27 and meta['supply_v'] == 1.8
    assert meta['devices'] == {'nfet': 'sky130_fd_pr__nfet_01v8', 'pfet': 'sky130_fd_pr__pfet_01v8'}
    assert meta['ngspice'].startswith('ngspice-')
    assert meta['table']['sha256'] == hashlib.sha256((out / 'tt.npz').read_bytes()).hexdigest()
    first = Path(meta['model_files'][0]['path'])
    assert first.name == 'parameters_fet_tt.spice'
    assert meta['model_lines'][-1].endswith('corners/tt.spice"')
    assert meta['model_files'][0]['sha256'] == hashlib.sha256(first.read_bytes()).hexdigest()
    assert not list((out / 'run' / 'tt').glob('*.raw'))


def test_an_interrupted_write_leaves_no_half_table(monkeypatch, tmp_path):
    def interrupted(source, target):
        raise KeyboardInterrupt

    monkeypatch.setattr(os, 'replace', interrupted)
    with pytest.raises(KeyboardInterrupt):
        files.write_atomic(tmp_path / 'tt.npz', b'payload')
    assert listing(tmp_path) == []


def test_plots_need_matplotlib(monkeypatch, tmp_path):
    import builtins
    real = builtins.__import__

    def refuse(name, *args, **kwargs):
        if name == 'matplotlib':
            raise ImportError(name)
        return real(name, *args, **kwargs)

    monkeypatch.setattr(builtins, '__import__', refuse)
    with pytest.raises(tables.TableError, match='--plots needs matplotlib'):
        tables.build('sky130A', out=tmp_path / 'out', corners=('tt',), plots=True)
    assert not (tmp_path / 'out').exists()


def test_plots_are_written(tmp_path):
    out = tmp_path / 'out'
    tables.build('ihp-sg13g2', out=out, corners=('tt',), plots=True,
                 grids={'tt': tables.Grid(lengths=(0.13, 1.0), widths=(5.0,), vds=(0.6,), vsb=(0.0,), vdd=1.2)})
    names = sorted(path.name for path in (out / 'plots').iterdir())
    assert names == [f'tt_{role}_{name}.png' for role in ('nfet', 'pfet') for name in ('ft', 'gmgds', 'gmid')]
    assert all((out / 'plots' / name).read_bytes().startswith(b'\x89PNG') for name in names)


def test_an_output_folder_that_cannot_be_made(tmp_path, capsys):
    blocker = tmp_path / 'file'
    blocker.write_text('not a folder\n')
    assert cli.main(['tables', '--kit', 'ihp-sg13g2', '--out', str(blocker / 'out')]) == 1
    assert f'{blocker}' in capsys.readouterr().err
    assert blocker.read_text() == 'not a folder\n'


def test_a_negative_drain_current_fails(small_run, tmp_path):
    settings, grid, folder = copy_run(small_run, tmp_path)
    raw = ngspice.read_raw(folder / 'vds0.raw')
    name = tables.vector(settings, 'pfet', 0, 1, 'id').lower()
    index = list(raw).index(name)
    header, body = raw_parts(folder / 'vds0.raw')
    values = np.frombuffer(body, dtype='<f8').copy().reshape(-1, len(raw))
    values[5, index] = -values[5, index]
    (folder / 'vds0.raw').write_bytes(header + values.tobytes())
    with pytest.raises(tables.TableError, match=r'xp0_1 has a drain current <= 0'):
        tables.assemble(settings, grid, folder)


def test_a_pdk_root_with_a_space_for_an_osdi_kit(monkeypatch, tmp_path):
    monkeypatch.setenv('PDK_ROOT', str(tmp_path / 'my pdk'))
    with pytest.raises(tables.TableError, match='holds a space'):
        tables.build('ihp-sg13g2', out=tmp_path / 'out', corners=('tt',))
    assert not (tmp_path / 'out').exists()


def test_a_failed_corner_stops_the_queued_ones(monkeypatch, tmp_path):
    binary = fake_ngspice(tmp_path, 'echo "$PWD" >> "$(dirname "$0")/calls"\nexit 1\n')
    monkeypatch.setenv('PATH', f'{binary}{os.pathsep}{os.environ["PATH"]}')
    grids = {corner: small_grid(vdd) for corner, vdd in (('tt', 1.8), ('ss', 1.62), ('ff', 1.98))}
    with pytest.raises(ngspice.NgspiceError, match='ngspice exited with 1'):
        tables.build('sky130A', out=tmp_path / 'out', corners=('tt', 'ss', 'ff'), jobs=1, grids=grids)
    assert len((binary / 'calls').read_text().splitlines()) == 1


def test_log_lines_that_fail_a_run():
    log = ('Circuit: * tables\n'
           'Warning: Model issue on line 3 : ignored\n'
           'Error: no such vector vg\n'
           'doAnalyses: TRAN:  Timestep too small\n'
           'Unable to find definition of model - could not find a valid modelname\n'
           'Note: Simulation executed from .control section\n')
    assert ngspice.errors(log) == ['Error: no such vector vg', 'doAnalyses: TRAN:  Timestep too small',
                                   'Unable to find definition of model - could not find a valid modelname']
