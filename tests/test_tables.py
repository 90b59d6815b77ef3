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
    return tables.Grid(lengths=(0.15, 0.5), widths=(5.0,), vds=(0.6, 0.9), vsb=(0.0, 0.2), temps=(-40.0, 85.0),
                       vdd=vdd)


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


def test_the_four_commands_are_offered(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(['--help'])
    assert stop.value.code == 0
    text = capsys.readouterr().out
    for command in ('tables', 'size', 'emit', 'verify'):
        assert command in text
    with pytest.raises(SystemExit) as stop:
        cli.main(['place'])
    assert stop.value.code == 2
    assert "invalid choice: 'place'" in capsys.readouterr().err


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
    assert found.processes == {'tt': 'tt', 'ss': 'ss', 'ff': 'ff'}
    assert found.temps == (-40.0, 27.0, 85.0)
    assert found.supplies == (1.62, 1.8, 1.98)
    kit, found = tables.corner_conditions(REPOSITORY / 'signoff' / 'sg13g2.limits.toml', ('tt', 'ss', 'ff'))
    assert kit == 'ihp-sg13g2'
    assert found.temps == (-40.0, 27.0, 85.0)
    assert found.supplies == (1.08, 1.2, 1.32)


CORNER = '[[corner]]\nname = "{name}"\nprocess = "{name}"\nvdd = {vdd}\ntemp = {temp}\n'


@pytest.mark.parametrize('order', [1, -1])
def test_temperatures_and_supplies_of_every_corner_in_either_order(tmp_path, order):
    # the sweep covers corners that are not tabled themselves (sf here), rising whatever their order
    corners = [('tt', 1.8, 27), ('ss', 1.6, 90), ('sf', 2.0, -45)][::order]
    limits = tmp_path / 'limits.toml'
    limits.write_text('kit = "sky130"\n' + ''.join(CORNER.format(name=n, vdd=v, temp=t) for n, v, t in corners))
    _, found = tables.corner_conditions(limits, ('tt', 'ss'))
    assert found.processes == {'tt': 'tt', 'ss': 'ss'}
    assert found.temps == (-45.0, 27.0, 90.0)
    assert found.supplies == (1.6, 1.8, 2.0)


@pytest.mark.parametrize('vdd, temp, good', [(1e-3, 27, True), (0, 27, False), (-1.8, 27, False),
                                             ('inf', 27, False), (1.8, 'nan', False)])
def test_a_supply_must_be_positive_and_finite(tmp_path, vdd, temp, good):
    limits = tmp_path / 'limits.toml'
    limits.write_text('kit = "sky130"\n' + CORNER.format(name='tt', vdd=vdd, temp=temp))
    if good:
        tables.corner_conditions(limits, ('tt',))
    else:
        with pytest.raises(tables.TableError, match="corner 'tt' has vdd"):
            tables.corner_conditions(limits, ('tt',))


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

def test_vgs_and_vds_run_to_the_highest_supply_with_every_supply_among_the_vds():
    settings = kits.kit('sky130A')
    grid = tables.grid_for(settings, (1.62, 1.8, 1.98), (-40.0, 27.0, 85.0))
    assert grid.vgs_count == 199
    assert grid.vgs[-1] == pytest.approx(1.98)
    assert grid.vds[-3:] == (1.62, 1.8, 1.98)
    assert grid.vds[:-3] == tuple(settings['vds'])
    assert grid.temps == (-40.0, 27.0, 85.0)
    assert max(grid.lengths) >= 4.0


def test_the_kit_grids_reach_the_pair_source_at_the_highest_supply():
    assert kits.kit('sky130A')['vsb'][-1] == 1.0
    assert kits.kit('ihp-sg13g2')['vsb'][-1] == 0.8
    for name in ('sky130A', 'ihp-sg13g2'):
        _, conditions = tables.corner_conditions(REPOSITORY / kits.kit(name)['limits'], tables.CORNERS)
        grid = tables.grid_for(kits.kit(name), conditions.supplies, conditions.temps)
        tables.check_grid(grid)
        assert grid.temps == (-40.0, 27.0, 85.0)
        assert grid.vdd == max(conditions.supplies)


def test_grid_holds_every_transistor_size_of_the_receiver():
    sizes = json.loads((REPOSITORY / 'blocks' / 'rx' / 'sky130' / 'sizes.json').read_text())
    settings = kits.kit('sky130A')
    lengths = {device['l'] for device in sizes['devices'].values()
               if 'fet' in device['model'] and device['l'] <= 4.0}
    assert lengths <= set(settings['lengths'])
    assert min(settings['lengths']) == 0.15
    assert min(kits.kit('ihp-sg13g2')['lengths']) == 0.13


def test_uneven_bulk_steps_are_refused():
    grid = tables.Grid(lengths=(0.5,), widths=(5.0,), vds=(0.9,), vsb=(0.0, 0.2, 0.5), temps=(27.0,), vdd=1.8)
    with pytest.raises(tables.TableError, match='not evenly spaced'):
        tables.check_grid(grid)


@pytest.mark.parametrize('temps', [(85.0, -40.0), (27.0, 27.0)])
def test_temperatures_must_rise(temps):
    grid = tables.Grid(lengths=(0.5,), widths=(5.0,), vds=(0.9,), vsb=(0.0,), temps=temps, vdd=1.8)
    with pytest.raises(tables.TableError, match='temps .* are not strictly rising'):
        tables.check_grid(grid)


def test_the_deck_sets_each_temperature_before_its_sweeps():
    deck = tables.deck(kits.kit('sky130A'), 'tt', 'tt', small_grid(), kits.pdk_root()).splitlines()
    temps = [number for number, line in enumerate(deck) if line.startswith('option temp=')]
    writes = [line for line in deck if line.startswith('write ')]
    assert [deck[number] for number in temps] == ['option temp=-40', 'option temp=85']
    assert writes == ['write t0_vds0.raw', 'write t0_vds1.raw', 'write t1_vds0.raw', 'write t1_vds1.raw']
    assert deck.index('write t0_vds1.raw') < temps[1] < deck.index('write t1_vds0.raw')
    assert sum(line.startswith('.temp') for line in deck) == 1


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
    deck.write_text(tables.deck(settings, 'tt', 'tt', grid, kits.pdk_root()))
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
    assert arrays['nfet_id'].shape == (2, 1, 2, 2, 2, 181)
    assert np.all(arrays['nfet_id'][..., 1:] > arrays['nfet_id'][..., :-1])
    assert np.all(arrays['pfet_cgg'] > arrays['pfet_cgov'])
    # the threshold falls with temperature, so a cold device carries less current in weak inversion
    assert np.all(arrays['nfet_id'][0, ..., 30] < arrays['nfet_id'][1, ..., 30])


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
              f'grid = tables.Grid{(grid.lengths, grid.widths, grid.vds, grid.vsb, grid.temps, grid.vdd)}\n'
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
    raw = folder / 't1_vds1.raw'
    header, body = raw_parts(raw)
    count = int(re.search(rb'No. Variables: (\d+)', header).group(1))
    points = int(re.search(rb'No. Points: (\d+)', header).group(1))
    header = header.replace(b'No. Points: %d' % points, b'No. Points: %d' % (points - 1))
    raw.write_bytes(header + body[:-count * 8])
    with pytest.raises(tables.TableError, match=r't1_vds1\.raw: 361 points, the grid has 362'):
        tables.assemble(settings, grid, folder)


def test_a_raw_file_cut_short_fails(small_run, tmp_path):
    settings, grid, folder = copy_run(small_run, tmp_path)
    raw = folder / 't0_vds0.raw'
    raw.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(ngspice.NgspiceError, match='cut short or garbled'):
        tables.assemble(settings, grid, folder)


def test_a_non_finite_value_fails(small_run, tmp_path):
    settings, grid, folder = copy_run(small_run, tmp_path)
    raw = folder / 't0_vds0.raw'
    header, body = raw_parts(raw)
    values = np.frombuffer(body, dtype='<f8').copy()
    values[-1] = np.nan
    raw.write_bytes(header + values.tobytes())
    with pytest.raises(ngspice.NgspiceError, match='non-finite value'):
        tables.assemble(settings, grid, folder)


def test_a_missing_raw_file_fails(small_run, tmp_path):
    settings, grid, folder = copy_run(small_run, tmp_path)
    (folder / 't1_vds0.raw').unlink()
    with pytest.raises(tables.TableError, match=r't1_vds0\.raw was not written'):
        tables.assemble(settings, grid, folder)


# WRITING

def test_build_writes_a_table_numpy_reads_alone(tmp_path):
    out = tmp_path / 'out'
    written = tables.build('sky130A', out=out, corners=('tt',), grids={'tt': small_grid()}, command='test')
    assert written == [out / 'tt.npz']
    with np.load(out / 'tt.npz') as data:
        assert data['nfet_gm'].shape == (2, 1, 2, 2, 2, 181)
        assert data['nfet_gm'].dtype == np.float32
        assert list(data['length']) == [0.15, 0.5]
        assert list(data['temp']) == [-40.0, 85.0]
    meta = json.loads((out / 'tt.json').read_text())
    assert meta['kit'] == 'sky130A' and meta['corner'] == 'tt' and meta['process'] == 'tt'
    assert meta['grid']['temp_c'] == [-40.0, 85.0] and meta['corner_supplies_v'] == [1.62, 1.8, 1.98]
    assert meta['grid']['axes'] == ['temp', 'width', 'length', 'vds', 'vsb', 'vgs']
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
                 grids={'tt': tables.Grid(lengths=(0.13, 1.0), widths=(5.0,), vds=(0.6,), vsb=(0.0,),
                                          temps=(27.0,), vdd=1.2)})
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
    spoil(folder / 't1_vds0.raw', tables.vector(settings, 'pfet', 0, 1, 'id'), lambda value: -value)
    with pytest.raises(tables.TableError, match=r'xp0_1 has a drain current <= 0'):
        tables.assemble(settings, grid, folder)


def spoil(path, name, change):
    raw = ngspice.read_raw(path)
    index = list(raw).index(name.lower())
    header, body = raw_parts(path)
    values = np.frombuffer(body, dtype='<f8').copy().reshape(-1, len(raw))
    values[5, index] = change(values[5, index])
    path.write_bytes(header + values.tobytes())


@pytest.mark.parametrize('quantity', ['gm', 'gds'])
def test_a_zero_conductance_fails(small_run, tmp_path, quantity):
    settings, grid, folder = copy_run(small_run, tmp_path)
    spoil(folder / 't0_vds1.raw', tables.vector(settings, 'nfet', 0, 0, settings['vectors'][quantity]),
          lambda value: 0.0)
    with pytest.raises(tables.TableError, match=f'xn0_0 has {quantity} = 0'):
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


# PLOT DATA

def random_arrays(grid, seed=1):
    generator = np.random.default_rng(seed)
    return {f'{role}_{q}': generator.uniform(1.0, 2.0, grid.shape())
            for role in ('nfet', 'pfet') for q in tables.QUANTITIES}


@pytest.mark.parametrize('temps, vds, temp, drain', [((19.0, 34.0), (0.5, 0.85, 1.0, 1.8), 1, 1),
                                                     ((20.0, 35.0), (0.5, 0.8, 0.95, 1.8), 0, 2)])
def test_plots_draw_the_temperature_nearest_27_c_and_the_vds_nearest_half_the_supply(temps, vds, temp, drain):
    grid = tables.Grid(lengths=(0.15, 0.5, 1.0), widths=(1.0, 5.0), vds=vds, vsb=(0.0, 0.2), temps=temps, vdd=1.8)
    arrays = random_arrays(grid)
    found = {panel['file']: panel for panel in tables.panels('ss', grid, arrays, kits.kit('sky130A'))}
    assert sorted(found) == [f'ss_{role}_{name}.png' for role in ('nfet', 'pfet') for name in ('ft', 'gmgds', 'gmid')]
    for role in ('nfet', 'pfet'):
        def picked(q):
            return arrays[f'{role}_{q}'][temp, 1, :, drain, 0]

        gm_id = picked('gm') / picked('id')
        expected = {'gmid': (picked('id') / 5.0, gm_id), 'gmgds': (gm_id, picked('gm') / picked('gds')),
                    'ft': (gm_id, picked('gm') / (2 * np.pi * picked('cgg')))}
        for name, (x, y) in expected.items():
            panel = found[f'ss_{role}_{name}.png']
            assert [label for label, _, _ in panel['curves']] == ['L = 0.15 um', 'L = 0.5 um', 'L = 1 um']
            for j, (_, drawn_x, drawn_y) in enumerate(panel['curves']):
                assert np.array_equal(drawn_x, x[j]) and np.array_equal(drawn_y, y[j]), (role, name, j)
            assert f'{temps[temp]:g} C' in panel['title'] and f'VDS = {vds[drain]:g} V' in panel['title']


def test_a_figure_holds_exactly_the_curves_of_its_panel():
    import matplotlib
    matplotlib.use('Agg')
    from matplotlib import pyplot

    grid = tables.Grid(lengths=(0.15, 0.5), widths=(5.0,), vds=(0.9,), vsb=(0.0,), temps=(27.0,), vdd=1.8)
    for panel in tables.panels('tt', grid, random_arrays(grid, seed=2), kits.kit('sky130A')):
        figure = tables.figure_of(panel)
        axes = figure.axes[0]
        assert len(axes.lines) == len(panel['curves'])
        for line, (label, x, y) in zip(axes.lines, panel['curves']):
            assert line.get_label() == label
            assert np.array_equal(line.get_xdata(), x) and np.array_equal(line.get_ydata(), y)
        assert axes.get_xscale() == ('log' if panel['xlog'] else 'linear')
        assert axes.get_yscale() == ('log' if panel['ylog'] else 'linear')
        assert axes.get_xlabel() == panel['xlabel'] and axes.get_ylabel() == panel['ylabel']
        pyplot.close(figure)
