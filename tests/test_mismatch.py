import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from lacrxsizer import kits, mismatch, offsets

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location('mismatch_tool', ROOT / 'tools' / 'mismatch.py')
tool = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tool)

AREAS = [0.5, 2.0, 10.0, 40.0]


def pelgrom(coefficient, areas=AREAS):
    return [coefficient / math.sqrt(area) for area in areas]


def write(folder, data, kit='sky130A'):
    path = folder / f'mismatch-{kit}.json'
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def good(kit='sky130A'):
    device = {'a_vt_mv_um': 5.0, 'a_beta_pct_um': 0.5}
    return {'generator': f'tools/mismatch.py --kit {kit}', 'kit': kit, 'current_factor_drawn': kit == 'ihp-sg13g2',
            'devices': {'nfet': device, 'pfet': dict(device)}}


# FIT

def test_fit_recovers_the_coefficient():
    result = mismatch.fit(AREAS, pelgrom(5.65))
    assert result.coefficient == pytest.approx(5.65, rel=1e-12)
    assert result.residuals == pytest.approx([0.0] * 4, abs=1e-12)


def test_fit_follows_a_factor_of_two():
    assert mismatch.fit(AREAS, pelgrom(2 * 5.65)).coefficient == pytest.approx(2 * 5.65, rel=1e-12)


@pytest.mark.parametrize('where', [0, 3])
@pytest.mark.parametrize('factor', [2.0, 0.5])
def test_one_geometry_off_by_two_is_caught(where, factor):
    sigmas = pelgrom(5.65)
    sigmas[where] *= factor
    with pytest.raises(mismatch.MismatchError, match=f'geometry of {AREAS[where]:g} um2'):
        mismatch.judge(mismatch.fit(AREAS, sigmas), 'nfet threshold', AREAS)


@pytest.mark.parametrize('ratio, caught', [(1.499, False), (1.501, True), (1 / 1.499, False), (1 / 1.501, True)])
def test_factor_limit(ratio, caught):
    # one product of three at x and two at 1 put the first at x ** (2/3) of the fit
    sigmas = [ratio ** 1.5 / math.sqrt(AREAS[0])] + [1 / math.sqrt(area) for area in AREAS[1:3]]
    result = mismatch.fit(AREAS[:3], sigmas)
    assert result.residuals[0] == pytest.approx(ratio - 1)
    if caught:
        with pytest.raises(mismatch.MismatchError, match='geometry of 0.5 um2 .* beyond a factor of 1.5'):
            mismatch.judge(result, 'nfet threshold', AREAS[:3])
    else:
        assert mismatch.judge(result, 'nfet threshold', AREAS[:3]) is result


@pytest.mark.parametrize('areas, sigmas, message', [
    ([0.5, 2.0, 10.0], [1.0, 1.0], '3 areas and 2 sigmas'),
    ([0.5, 2.0], [1.0, 1.0], 'at least 3 geometries'),
    ([0.5, 2.0, 10.0], [1.0, 0.0, 1.0], 'positive and finite'),
    ([0.5, -2.0, 10.0], [1.0, 1.0, 1.0], 'positive and finite'),
    ([0.5, 2.0, 10.0], [1.0, math.nan, 1.0], 'positive and finite'),
])
def test_fit_refuses_bad_input(areas, sigmas, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.fit(areas, sigmas)


# LOADER

def test_loader_converts_units(tmp_path):
    path = write(tmp_path, good())
    found = mismatch.coefficients('sky130', folder=tmp_path)
    assert set(found) == {'nfet', 'pfet'}
    assert found['nfet'].a_vt == pytest.approx(5e-3)
    assert found['nfet'].a_beta == pytest.approx(5e-3)
    assert found['nfet'].path == path
    assert found['pfet'].sigma_vt(2.0, 0.5) == pytest.approx(5e-3)


def test_missing_file_names_itself_and_its_command(tmp_path):
    with pytest.raises(mismatch.MismatchError) as error:
        mismatch.coefficients('ihp-sg13g2', folder=tmp_path)
    assert str(tmp_path / 'mismatch-ihp-sg13g2.json') in str(error.value)
    assert 'tools/mismatch.py --kit ihp-sg13g2' in str(error.value)


@pytest.mark.parametrize('text', ['{"kit": "sky130A", "devices": {"nfet": ', '\xff\xfe', '[]', '{"kit": "sky130A"}'])
def test_garbled_file_fails(tmp_path, text):
    path = write(tmp_path, text)
    with pytest.raises(mismatch.MismatchError) as error:
        mismatch.coefficients('sky130A', folder=tmp_path)
    assert str(path) in str(error.value) and 'tools/mismatch.py --kit sky130A' in str(error.value)


@pytest.mark.parametrize('device', ['nfet', 'pfet'])
def test_file_lacking_a_device_fails(tmp_path, device):
    data = good()
    del data['devices'][device]
    write(tmp_path, data)
    with pytest.raises(mismatch.MismatchError, match=f'no device {device}'):
        mismatch.coefficients('sky130A', folder=tmp_path)


@pytest.mark.parametrize('value', [0, -4.0, '5.0', None, True, math.inf])
def test_unusable_coefficient_fails(tmp_path, value):
    data = good()
    data['devices']['pfet']['a_beta_pct_um'] = value
    write(tmp_path, json.dumps(data).replace('Infinity', '1e999'))
    with pytest.raises(mismatch.MismatchError, match='pfet a_beta_pct_um'):
        mismatch.coefficients('sky130A', folder=tmp_path)


def test_file_of_another_kit_fails(tmp_path):
    write(tmp_path, good('ihp-sg13g2'), kit='sky130A')
    with pytest.raises(mismatch.MismatchError, match="for kit 'ihp-sg13g2', not sky130A"):
        mismatch.coefficients('sky130A', folder=tmp_path)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="unknown kit 'nokit'"):
        mismatch.coefficients('nokit', folder=tmp_path)


# MISMATCH SWITCH

def sky130_copy(tmp_path, old=None, new=None):
    source = kits.pdk_root() / 'sky130A' / 'libs.tech' / 'combined'
    target = tmp_path / 'sky130A' / 'libs.tech' / 'combined'
    for name in ('continuous/models_global.spice', 'continuous/models_fet.spice',
                 'continuous/models_resistors.spice', 'rescap/sky130_fd_pr__model__res.model.spice'):
        text = (source / name).read_text()
        if old and name.endswith('models_fet.spice'):
            assert text.count(old) == 1
            text = text.replace(old, new)
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        (target / name).write_text(text)
    return tmp_path


def test_sky130_switch_draws_the_threshold_alone(tmp_path):
    lines, described, beta_drawn = tool.sky130_models(kits.kit('sky130A'), sky130_copy(tmp_path))
    assert '.param MC_MM_SWITCH=1' in lines and '.param MC_PR_SWITCH=0' in lines
    assert described == 'MC_MM_SWITCH=1 MC_PR_SWITCH=0' and beta_drawn is False


def test_sky130_second_draw_fails(tmp_path):
    old = '+ delvto = {swx_vth*(0.008*8/l+0.992)'
    root = sky130_copy(tmp_path, old, '+ deltox = {sw_mm_tox_lv*AGAUSS(0,1.0,1)/sqrt(l*w)}\n' + old)
    with pytest.raises(tool.MismatchError, match='sky130_fd_pr__nfet_01v8 has 2 agauss draws'):
        tool.sky130_models(kits.kit('sky130A'), root)


def sg13g2_copy(tmp_path, section='mos_tt_mismatch', extra='', draws="delvto='agauss(0, s)' factuo='agauss(1, s)'"):
    folder = tmp_path / 'ihp-sg13g2' / 'libs.tech' / 'ngspice' / 'models'
    folder.mkdir(parents=True)
    (folder / 'cornerMOSlv.lib').write_text(
        '.LIB mos_tt\n.include sg13g2_moslv_mod.lib\n.ENDL mos_tt\n'
        f'.LIB {section}\n.include sg13g2_moslv_mismatch.lib\n.include sg13g2_moslv_mod_mismatch.lib\n{extra}'
        f'.ENDL {section}\n')
    for name in ('sg13g2_moslv_mod.lib', 'sg13g2_moslv_mismatch.lib', 'sg13g2_moslv_stat.lib'):
        (folder / name).write_text('* models\n')
    (folder / 'sg13g2_moslv_mod_mismatch.lib').write_text(f'N1 d g s b psp {draws}\n')
    return tmp_path


def test_sg13g2_switch_reads_the_mismatch_section(tmp_path):
    lines, described, beta_drawn = tool.sg13g2_models(kits.kit('ihp-sg13g2'), sg13g2_copy(tmp_path))
    assert lines == [f'.lib "{tmp_path}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt_mismatch']
    assert described == '.lib libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch' and beta_drawn is True


@pytest.mark.parametrize('options, message', [
    ({'section': 'mos_tt_mm'}, "has no section 'mos_tt_mismatch'"),
    ({'extra': '.include sg13g2_moslv_stat.lib\n'}, 'reads a global statistics file'),
    ({'draws': "delvto='agauss(0, s)'"}, 'no model file with agauss draws of delvto and factuo'),
])
def test_sg13g2_switch_refuses_a_changed_kit(tmp_path, options, message):
    with pytest.raises(tool.MismatchError, match=message):
        tool.sg13g2_models(kits.kit('ihp-sg13g2'), sg13g2_copy(tmp_path, **options))


# COMMITTED FILES

@pytest.mark.parametrize('kit', ['sky130A', 'ihp-sg13g2'])
def test_committed_file_loads_and_covers_the_geometries(kit):
    found = mismatch.coefficients(kit)
    data = json.loads(found['nfet'].path.read_text())
    assert data['generator'].startswith(f'tools/mismatch.py --kit {kit}')
    assert data['current_factor_drawn'] is (kit == 'ihp-sg13g2')
    for device in data['devices'].values():
        rows = device['geometries']
        areas = [row['area_um2'] for row in rows]
        assert min(areas) <= 0.5 and max(areas) >= 40 and len(set(areas)) >= 3
        assert len({row['l_um'] for row in rows}) >= 2
        assert all(row['samples'] == data['samples'] for row in rows)
        # the extracted threshold difference follows the drawn delvto difference
        for row in rows:
            assert row['sigma_dvt_mv'] == pytest.approx(row['sigma_drawn_delvto_mv'], rel=0.05)


@pytest.mark.parametrize('role, model', [('nfet', offsets.NFET), ('pfet', offsets.PFET)])
def test_sky130_threshold_agrees_with_the_kit(role, model):
    # The kit gives one device's sigma with a width and length scale on the nfet, so a
    # pair's sigma is sqrt(2) times that, fitted over the same geometries.
    constants = offsets.mismatch(kits.pdk_root() / 'sky130A')
    data = json.loads(mismatch.path_for('sky130A').read_text())
    rows = data['devices'][role]['geometries']
    kit = mismatch.fit([row['area_um2'] for row in rows],
                       [math.sqrt(2) * constants.vth(model, row['w_um'], row['l_um']) * 1e3 for row in rows])
    assert data['devices'][role]['a_vt_mv_um'] == pytest.approx(kit.coefficient, rel=0.15)


# EXTRACTION

def curves(vgs, vt, beta):
    # EKV-like drain current with a slope factor of 1.3
    return beta * np.log1p(np.exp((vgs - vt) / (2 * 1.3 * 0.02585))) ** 2


def test_pairs_give_back_their_threshold_and_current_factor():
    vgs = np.arange(0, 1.8 + 1e-9, tool.STEP)
    rng = np.random.default_rng(1)
    dvt = rng.normal(0, 2e-3, 50)
    dbeta = rng.normal(0, 5e-3, 50)
    currents = np.array([[curves(vgs, 0.45 + d / 2, 1e-5 * (1 + b / 2)), curves(vgs, 0.45 - d / 2, 1e-5 * (1 - b / 2))]
                         for d, b in zip(dvt, dbeta)])
    points, found_vt, found_beta = tool.pair_figures(vgs, currents, 'test')
    assert points['weak']['vgs'] < points['strong']['vgs']
    assert found_vt == pytest.approx(dvt, abs=2e-5)
    assert found_beta == pytest.approx(dbeta, abs=2e-4)


def test_current_outside_the_sweep_fails():
    vgs = np.arange(0, 0.3, tool.STEP)
    with pytest.raises(tool.MismatchError, match='does not cross gm/ID = 5'):
        tool.target(vgs, np.log(curves(vgs, 0.45, 1e-5)), tool.GM_ID_STRONG, 'test')
    with pytest.raises(tool.MismatchError, match='not inside the sweep'):
        tool.gate_voltage(vgs, np.log(curves(vgs, 0.45, 1e-5)), math.log(1.0), 'test')


def test_repeated_draws_fail():
    lines = [f'@m.{tool.instance(g, n, side)}.mx[delvto] = {1e-3 * (10 * g + n + 1) * (1 if side == "a" else -1):.6e}'
             for g in range(len(tool.GEOMETRIES)) for n in range(2) for side in 'ab']
    assert tool.drawn_shifts('\n'.join(lines), 2, 'log').shape == (len(tool.GEOMETRIES), 2, 2)
    lines[-1] = lines[-1].split(' = ')[0] + ' = ' + lines[-2].split(' = ')[1]
    with pytest.raises(tool.MismatchError, match='1 delvto draws repeat'):
        tool.drawn_shifts('\n'.join(lines), 2, 'log')
    with pytest.raises(tool.MismatchError, match='no delvto printed'):
        tool.drawn_shifts('\n'.join(lines[:-1]), 2, 'log')


@pytest.mark.parametrize('arguments, message', [
    (['--kit', 'nokit'], "unknown kit 'nokit'"),
    (['--kit', 'sky130A', '--samples', '9'], 'at least 10 pairs'),
    (['--samples', '20'], 'required: --kit'),
])
def test_command_refuses_bad_arguments(tmp_path, capsys, arguments, message):
    out = tmp_path / 'out.json'
    assert tool.main(arguments + ['--out', str(out), '--work', str(tmp_path / 'work')]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize('drawn', [None, 'yes'])
def test_a_file_that_does_not_say_whether_the_current_factor_is_drawn_fails(tmp_path, drawn):
    data = good()
    if drawn is None:
        del data['current_factor_drawn']
    else:
        data['current_factor_drawn'] = drawn
    write(tmp_path, data)
    with pytest.raises(mismatch.MismatchError, match='current_factor_drawn'):
        mismatch.coefficients('sky130A', tmp_path)


@pytest.mark.parametrize('kit, drawn', [('sky130A', False), ('ihp-sg13g2', True)])
def test_the_committed_files_say_whether_the_current_factor_is_drawn(kit, drawn):
    assert all(entry.beta_drawn is drawn for entry in mismatch.coefficients(kit).values())
