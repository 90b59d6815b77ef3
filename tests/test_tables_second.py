import re
from pathlib import Path

import numpy as np
import pytest

import listed
from lacrxsizer import kits, lookup, ngspice

REPOSITORY = Path(__file__).resolve().parent.parent
POINT = dict(l=0.5, w=5.0, vds=0.6, vsb=0.0, temp=27.0)
GM_ID = 15.0  # moderate inversion
STEP = 1e-3  # V, finite-difference step


def built(kit, corner='tt'):
    path = REPOSITORY / 'build' / 'tables' / kit / f'{corner}.npz'
    if not path.exists():
        pytest.fail(f'{path} is missing; run make tables first')
    return lookup.load(path)


def library_line(settings, process, root):
    # the kit's own entry, whole, not the part that the tables read
    path, section = settings['library']
    return f'.lib "{root / settings["pdk"] / path}" {section.format(process=process)}'


def single_device(kit, role, vgs, vds, folder):
    """One transistor of the kit at tt: gm and gds by central differences, fT and cgg from an AC run."""
    settings = kits.kit(kit)
    root = kits.pdk_root()
    device = settings['devices'][role]
    sign = 1 if role == 'nfet' else -1
    scale = settings['scale']
    lines = [f'* second simulation {kit} {role}',
             library_line(settings, 'tt', root),
             '.temp 27',
             '.option reltol=1e-6',
             f'vg g 0 dc {sign * vgs:.9g} ac 1',
             f'vd d 0 dc {sign * vds:.9g}',
             'vb b 0 dc 0',
             f'x1 d g 0 b {device["model"]} w={5.0 * scale:g} l={0.5 * scale:g}',
             '.control']
    lines += [f'pre_osdi {root / settings["pdk"] / path}' for path in settings['osdi']]
    lines += [f'dc vg {sign * (vgs - STEP):.9g} {sign * (vgs + STEP):.9g} {sign * STEP:.9g}',
              'wrdata gate.txt i(vd)',
              f'dc vd {sign * (vds - STEP):.9g} {sign * (vds + STEP):.9g} {sign * STEP:.9g}',
              'wrdata drain.txt i(vd)',
              f'dc vb {-STEP:.9g} {STEP:.9g} {STEP:.9g}',
              'wrdata bulk.txt i(vd)',
              'ac dec 200 1e7 1e12',
              'let gain = mag(i(vd)) / mag(i(vg))',
              'meas ac ft when gain=1',
              'let cin = abs(imag(i(vg))) / (2 * pi * frequency)',
              'meas ac cgate find cin at=1e7',
              'echo second simulation done',
              '.endc', '.end']
    deck = folder / 'second.spice'
    deck.write_text('\n'.join(lines) + '\n')
    log = ngspice.run(deck, folder / 'second.log', done='second simulation done')

    gate = np.abs(np.loadtxt(folder / 'gate.txt')[:, 1])
    drain = np.abs(np.loadtxt(folder / 'drain.txt')[:, 1])
    bulk = np.abs(np.loadtxt(folder / 'bulk.txt')[:, 1])
    assert gate.size == 3 and drain.size == 3 and bulk.size == 3
    gm = (gate[2] - gate[0]) / (2 * STEP)
    gds = (drain[2] - drain[0]) / (2 * STEP)
    gmb = sign * (bulk[2] - bulk[0]) / (2 * STEP)  # a bulk raised towards the source adds current
    found = {}
    for name in ('ft', 'cgate'):
        match = re.search(rf'^{name}\s*=\s*(\S+)', log, re.M)
        assert match, f'no {name} in {folder / "second.log"}'
        found[name] = float(match.group(1))
    return gm / gate[1], gm / gds, gmb / gm, found['ft'], found['cgate']


@pytest.mark.parametrize('kit', ['sky130A', 'ihp-sg13g2'])
@pytest.mark.parametrize('role', ['nfet', 'pfet'])
def test_table_against_a_single_device_run(kit, role, tmp_path):
    table = built(kit)
    vgs = table.lookup(role, 'vgs', gm_id=GM_ID, **POINT)
    gm_id, gm_gds, gmb_gm, ft, cgg = single_device(kit, role, vgs, POINT['vds'], tmp_path)
    table_gmb_gm = table.lookup(role, 'gmb', gm_id=GM_ID, **POINT) / table.lookup(role, 'gm', gm_id=GM_ID, **POINT)
    print(f'\n{kit} {role} at VGS = {vgs:.4f} V: gm/ID {GM_ID:g} against {gm_id:.3f}, '
          f'gm/gds {table.lookup(role, "gm_gds", gm_id=GM_ID, **POINT):.2f} against {gm_gds:.2f}, '
          f'fT {table.lookup(role, "ft", gm_id=GM_ID, **POINT):.4g} Hz against {ft:.4g} Hz, '
          f'cgg {table.lookup(role, "cgg", gm_id=GM_ID, **POINT):.4g} F against {cgg:.4g} F, '
          f'gmb/gm {table_gmb_gm:.4f} against {gmb_gm:.4f}')

    assert gm_id == pytest.approx(GM_ID, rel=0.02)
    assert table.lookup(role, 'gm_gds', gm_id=GM_ID, **POINT) == pytest.approx(gm_gds, rel=0.02)
    assert table.lookup(role, 'ft', gm_id=GM_ID, **POINT) == pytest.approx(ft, rel=0.10)
    assert table.lookup(role, 'cgg', gm_id=GM_ID, **POINT) == pytest.approx(cgg, rel=0.02)
    assert table_gmb_gm == pytest.approx(gmb_gm, rel=0.02)


@pytest.mark.parametrize('kit, temp', [('sky130A', -40.0), ('sky130A', 27.0), ('sky130A', 85.0),
                                       ('ihp-sg13g2', -40.0), ('ihp-sg13g2', 27.0),
                                       listed.case('miss:tables-gm-sg13g2-85c', 'ihp-sg13g2', 85.0)])
def test_built_tables_store_the_terminal_gm(kit, temp):
    # five-point difference of the stored current along VGS, at every length and width
    table = built(kit)
    m = int(np.flatnonzero(table.axes['temp'] == temp)[0])
    for role in table.devices:
        current = table.arrays[f'{role}_id'][m, ..., 0, :].astype(float)
        gm = table.arrays[f'{role}_gm'][m, ..., 0, :].astype(float)
        step = table.axes['vgs'][1] - table.axes['vgs'][0]
        difference = (-current[..., 4:] + 8 * current[..., 3:-1] - 8 * current[..., 1:-3]
                      + current[..., :-4]) / (12 * step)
        inside = current[..., 2:-2] > 1e-9
        ratio = gm[..., 2:-2][inside] / difference[inside]
        print(f'\n{kit} {role} {temp:g} C: stored gm against the difference of the stored current, worst '
              f'{np.max(np.abs(ratio - 1)):.2g}', end='')
        assert np.max(np.abs(ratio - 1)) < 5e-3, role


# BETWEEN BULK POINTS AND AT EACH TEMPERATURE

def direct(kit, process, temp, points, folder):
    """Channel current and gm/ID of one device per point (role, VGS, VDS, VSB), from the kit's whole section."""
    settings = kits.kit(kit)
    root = kits.pdk_root()
    scale = settings['scale']
    lines = [f'* direct points {kit} {process} {temp:g} C', library_line(settings, process, root),
             f'.temp {temp:g}', '.option reltol=1e-6']
    for n, (role, vgs, vds, vsb) in enumerate(points):
        sign = 1 if role == 'nfet' else -1
        lines += [f'vg{n} g{n} 0 {sign * vgs:.9g}', f'vd{n} d{n} 0 {sign * vds:.9g}', f'vb{n} b{n} 0 {-sign * vsb:.9g}',
                  f'x{n} d{n} g{n} 0 b{n} {settings["devices"][role]["model"]} w={5.0 * scale:g} l={0.5 * scale:g}']
    lines.append('.control')
    lines += [f'pre_osdi {root / settings["pdk"] / path}' for path in settings['osdi']]
    for n, (role, vgs, _, _) in enumerate(points):
        sign = 1 if role == 'nfet' else -1
        lines += [f'dc vg{n} {sign * (vgs - STEP):.9g} {sign * (vgs + STEP):.9g} {sign * STEP:.9g}',
                  f'wrdata point{n}.txt i(vd{n}) i(vb{n})']
    lines += ['echo direct points done', '.endc', '.end']
    deck = folder / 'direct.spice'
    deck.write_text('\n'.join(lines) + '\n')
    ngspice.run(deck, folder / 'direct.log', done='direct points done')
    found = []
    for n in range(len(points)):
        # The table holds the channel current. The drain terminal also carries the impact-ionization
        # current to the bulk (0.1 % of ID at ff, 85 C, 1.98 V on the sky130 nfet), which is taken off.
        data = np.loadtxt(folder / f'point{n}.txt')
        assert data.shape == (3, 4)
        current = np.abs(data[:, 1]) - np.abs(data[:, 3])
        found.append((current[1], (current[2] - current[0]) / (2 * STEP) / current[1]))
    return found


# Each case is a process corner and temperature, a VDS on the grid, a VSB between two bulk points and
# one on a bulk point. The first case holds the point (nfet, VGS 0.7 V, VSB 0.1 V, tt).
CASES = [('sky130A', 'tt', 27.0, 0.6, 0.1, 0.0), ('sky130A', 'ss', -40.0, 0.6, 0.9, 0.8),
         ('sky130A', 'ff', 85.0, 1.98, 0.5, 0.4),
         ('ihp-sg13g2', 'tt', 27.0, 0.6, 0.1, 0.0), ('ihp-sg13g2', 'ss', -40.0, 0.6, 0.7, 0.8),
         ('ihp-sg13g2', 'ff', 85.0, 1.32, 0.5, 0.4)]


@pytest.mark.parametrize('kit, corner, temp, vds, between, on', CASES)
def test_between_bulk_points_and_at_each_temperature_against_a_direct_run(kit, corner, temp, vds, between, on,
                                                                          tmp_path):
    table = built(kit, corner)
    points = []
    for role in ('nfet', 'pfet'):
        for gm_id in (8.0, 15.0):
            # a VGS of the 10 mV grid, so that only the bulk interpolation stands between table and run
            vgs = round(table.lookup(role, 'vgs', gm_id=gm_id, l=0.5, w=5.0, vds=vds, vsb=between, temp=temp), 2)
            points += [(role, vgs, vds, between), (role, vgs, vds, on)]
    if (kit, corner) == ('sky130A', 'tt'):
        points.append(('nfet', 0.7, 0.6, 0.1))
    found = direct(kit, corner, temp, points, tmp_path)

    misses = []
    for (role, vgs, drain, bulk), (current, gm_id) in zip(points, found):
        point = dict(l=0.5, w=5.0, vds=drain, vsb=bulk, temp=temp, vgs=vgs)
        table_current = table.lookup(role, 'id', **point)
        table_gm_id = table.lookup(role, 'gm_id', **point)
        print(f'\n{kit} {corner} {temp:g} C {role} VGS {vgs:.4f} V VDS {drain:g} V VSB {bulk:g} V: '
              f'ID {table_current / current - 1:+.3%}, gm/ID {table_gm_id / gm_id - 1:+.3%} '
              f'(run {current:.4g} A, {gm_id:.3f} 1/V)', end='')
        # on a bulk point the table is the simulation itself, between two the interpolation adds its error
        limit = 0.001 if bulk == on else 0.01
        for name, value, reference in (('ID', table_current, current), ('gm/ID', table_gm_id, gm_id)):
            if abs(value / reference - 1) > limit:
                misses.append(f'{role} VGS {vgs} V VSB {bulk} V: {name} {value / reference - 1:+.3%}')
    assert not misses, misses


def operating_points(settings, lines, folder):
    scale = settings['scale']
    root = kits.pdk_root()
    deck = folder / 'points.spice'
    deck.write_text('\n'.join(
        ['* operating points'] + lines +
        ['vg g 0 0.9', 'vd d 0 0.6', 'vgp gp 0 -0.9', 'vdp dp 0 -0.6',
         f'xn d g 0 0 {settings["devices"]["nfet"]["model"]} w={2.0 * scale:g} l={0.18 * scale:g}',
         f'xp dp gp 0 0 {settings["devices"]["pfet"]["model"]} w={2.0 * scale:g} l={0.18 * scale:g}',
         '.control'] +
        [f'pre_osdi {root / settings["pdk"] / path}' for path in settings['osdi']] +
        ['op', 'print i(vd) i(vdp)', 'echo points done', '.endc', '.end']) + '\n')
    log = ngspice.run(deck, folder / 'points.log', done='points done')
    return [float(re.search(rf'^i\({name}\)\s*=\s*(\S+)', log, re.M).group(1)) for name in ('vd', 'vdp')]


@pytest.mark.parametrize('process', ['tt', 'ss', 'ff'])
def test_the_models_read_are_those_of_the_kit_section(process, tmp_path):
    settings = kits.kit('sky130A')
    root = kits.pdk_root()
    (tmp_path / 'part').mkdir()
    (tmp_path / 'whole').mkdir()
    part = operating_points(settings, kits.model_lines(settings, process, root), tmp_path / 'part')
    whole = operating_points(settings, [library_line(settings, process, root)], tmp_path / 'whole')
    assert part == pytest.approx(whole, rel=1e-9)
    assert all(abs(current) > 1e-6 for current in part)
