import copy
import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import listed

from lacrxsizer import cli, kits, ngspice, receiver, requirements, schematic, size
from lacrxsizer.devices import (Condition, Device, DeviceError, Models, Operating, current_at, drain_for, gate_for,
                                operate)
from lacrxsizer.figures import Figure
from lacrxsizer.receiver import Channel, CircuitError

ROOT = Path(__file__).resolve().parent.parent
EXAMPLE = ROOT / 'examples' / 'rx16.yaml'
SIZES = ROOT / 'tests' / 'cases' / 'rx16-sky130A-sizes.json'
KIT = 'sky130A'
NOMINAL = Condition('tt', 27.0, 1.8)
DONE = 'second simulation done'

# margin classes as Sizer.run gives them
ROLES = {'MF': 'triode', 'MBR': 'triode', 'MC': 'capacitor', 'MSP': 'startup', 'MSN': 'startup',
         'MSS': 'startup', 'M7': 'switch', 'M8': 'switch', 'IS': 'shift', 'IS_ref': 'shift',
         'M1A': 'first', 'M1B': 'first', 'MT1': 'first'}


# SIZED DESIGN

def role(name):
    return ROLES.get(name, 'triode' if name.startswith('MR') else 'saturated')


def stages(devices):
    found = []
    k = 1
    while f'M{k}A' in devices:
        pair_a, pair_b = devices[f'M{k}A'], devices[f'M{k}B']
        loads = (f'MP{k}A', f'MP{k}B') if f'MP{k}A' in devices else (f'MR{k}A', f'MR{k}B')
        found.append((pair_a.name, pair_b.name, f'MT{k}', *loads, pair_a.g, pair_b.g, pair_a.d, pair_b.d, pair_a.s))
        k += 1
    return found


def sized(models, sizes, loaded, monkeypatch):
    """A Sizer holding the fixed design, without its own sizing run."""
    monkeypatch.setattr(size, 'Models', lambda kit, tables=None: models)
    sizer = size.Sizer(loaded, KIT)
    kinds = {entry['model']: kind for kind, entry in kits.kit(KIT)['devices'].items()}
    for name, entry in sizes['devices'].items():
        sizer.devices[name] = Device(name, kinds[entry['model']], entry['w'], entry['l'], entry['nf'], entry['d'],
                                     entry['g'], entry['s'], entry['b'], entry['group'], role(name))
    sizer.stages = stages(sizer.devices)
    sizer.unit = sizer.channel().reference(sizer.nominal, sizer.vdds[1] - 0.02)['unit']
    return sizer


@pytest.fixture(scope='module')
def models():
    return Models(KIT, ROOT / 'build' / 'tables' / KIT)


@pytest.fixture(scope='module')
def sizes():
    return json.loads(SIZES.read_text())


@pytest.fixture(scope='module')
def sizer(models, sizes):
    with pytest.MonkeyPatch.context() as patch:
        return sized(models, sizes, requirements.load(EXAMPLE), patch)


@pytest.fixture(scope='module')
def solve(sizer):
    channel = sizer.channel()
    points = {}

    def at(condition, light=0.0):
        key = (condition, light)
        if key not in points:
            points[key] = channel.solve(condition, light)
        return points[key]

    at.channel = channel
    return at


def test_fixed_design_is_whole(sizer, sizes):
    assert set(sizer.devices) == set(sizes['devices'])
    assert [s[:5] for s in sizer.stages] == [('M1A', 'M1B', 'MT1', 'MR1A', 'MR1B'), ('M2A', 'M2B', 'MT2', 'MR2A', 'MR2B'),
                                             ('M3A', 'M3B', 'MT3', 'MP3A', 'MP3B')]
    assert sizer.stages[2][5:7] == ('o2b', 'o2a')


# EQUATIONS

def operating(**values):
    base = dict(vgs=0.8, vds=0.6, vsb=0.0, id=50e-6, gm=500e-6, gds=20e-6, gmb=100e-6, cgg=10e-15, cgov=2e-15)
    return Operating(**{**base, **values})


def test_detector_total():
    figure = receiver.detector_total(100e-15, 20e-15, 5e-15, 3e-15, 10e-15)
    assert (figure.name, figure.unit) == ('C_T', 'F')
    assert figure.value == pytest.approx(138e-15, rel=1e-12)


def test_load_conductance():
    # the sink's gm is large so that reading it instead of its gds shows
    load = operating(gm=500e-6, gds=20e-6)
    sink = operating(gm=300e-6, gds=5e-6)
    assert receiver.load_conductance(load, sink).value == pytest.approx(525e-6, rel=1e-12)


def test_input_pole():
    figure = receiver.input_pole(138e-15, 525e-6)
    assert (figure.name, figure.unit) == ('tau', 's')
    assert figure.value == pytest.approx(262.857e-12, rel=1e-5)


def test_follower_input():
    # A_MS = 100 / (100 + 5 + 15) = 5/6, so C_in = 1 fF + 9 fF / 6
    shift = operating(gm=100e-6, gds=5e-6, cgg=10e-15, cgov=2e-15)
    source = operating(gm=40e-6, gds=15e-6)
    assert receiver.follower_input(shift, source).value == pytest.approx(2.5e-15, rel=1e-12)


def test_follower_pole():
    assert receiver.follower_pole(30e-15, operating(gm=100e-6, gds=50e-6)).value == pytest.approx(300e-12, rel=1e-12)


@pytest.mark.parametrize('diode, gain, pole', [(False, 4.0, 1e-9), (True, 200 / 350, 50e-15 / 350e-6)])
def test_stage_gain_and_pole(diode, gain, pole):
    pair = operating(gm=200e-6, gds=10e-6)
    load = operating(gm=300e-6, gds=40e-6)
    assert receiver.stage_gain(pair, load, diode=diode).value == pytest.approx(gain, rel=1e-12)
    assert receiver.stage_pole(50e-15, pair, load, diode=diode).value == pytest.approx(pole, rel=1e-12)


def test_edge_time():
    figure = receiver.edge_time(60e-15, 1.8, 200e-6, 't_rise')
    assert (figure.name, figure.unit) == ('t_rise', 's')
    assert figure.value == pytest.approx(270e-12, rel=1e-12)


def test_pwd_either_order():
    late = receiver.pwd(2.0e-9, 1.8e-9, 2e-9)
    early = receiver.pwd(1.8e-9, 2.0e-9, 2e-9)
    assert late.value == pytest.approx(10.0, rel=1e-12)
    assert early.value == late.value
    assert receiver.pwd(1.9e-9, 1.9e-9, 2e-9).value == 0.0


def test_sigma_budget():
    assert receiver.sigma_budget(15.0, 9.0, 1.0, 2.0).value == pytest.approx(5 / 6 * 1e-6, rel=1e-12)


def judged(sigma, budget, limits):
    def row(value):
        return {NOMINAL.key: Figure('', value, '', '', '')}

    def once(value):
        return Figure('', value, '', '', '')

    rows = {'tau': row(300e-12), 'I_dd,low': row(0.6e-3), 'I_dd,high': row(0.4e-3), 'x_dark': row(0.83),
            'V_H': row(0.80), 'x_peak': row(0.04), 'V_L': row(0.59)}
    prediction = SimpleNamespace(
        sizer=SimpleNamespace(limits=limits, spec={}, tau_max=400e-12, misses=[]), rows=rows, margins={}, points={},
        misses=[],
        once={'sigma_I': once(sigma), 'sigma_budget': once(budget), 'area': once(5000.0)})
    return size.judge(prediction)


@pytest.mark.parametrize('reach, missed', [(14.99, False), (15.01, True)])
def test_sigma_budget_in_judge(reach, missed):
    # 3 sigma x slope + edges + margin reaching the 15 % limit
    edges, margin, slope = 9.2, 1.0, 3.12
    sigma = (reach - edges - margin) / (3 * slope) * 1e-6
    budget = receiver.sigma_budget(15.0, edges, margin, slope).value
    misses = judged(sigma, budget, requirements.load(EXAMPLE)['limits'])
    assert any('threshold sigma (S5)' in miss for miss in misses) == missed, misses
    assert len(misses) == int(missed), misses


def linear_load(monkeypatch, conductance):
    monkeypatch.setattr(receiver, 'current_at', lambda models, condition, device, vgs, vds, vsb=0.0: conductance * vgs)
    load = Device('ML', 'pfet', 1.0, 0.5, 1, 'pd', 'pd', 'vdd_f', 'vdd_f', 'input', 'saturated')
    return Channel(None, {'ML': load}, [])


@pytest.mark.parametrize('start, light, settled', [(1.64, 20e-6, 1.60), (1.60, 0.0, 1.64)])
def test_input_crossing_on_a_linear_load(monkeypatch, start, light, settled):
    # C dV/dt = g (V_eq - V), so t = C / g ln((V_eq - V_0) / (V_eq - V_1))
    conductance, capacitance, sink, vdd_f, level = 500e-6, 180e-15, 80e-6, 1.8, 1.63
    channel = linear_load(monkeypatch, conductance)
    expected = capacitance / conductance * math.log((settled - start) / (settled - level))
    figure = receiver.input_crossing(channel, NOMINAL, vdd_f, start, level, sink, light, capacitance)
    assert figure.value == pytest.approx(expected, rel=1e-4)


def test_input_crossing_away_from_the_level(monkeypatch):
    channel = linear_load(monkeypatch, 500e-6)
    with pytest.raises(CircuitError, match='pd does not move toward 1.660 V'):
        receiver.input_crossing(channel, NOMINAL, 1.8, 1.64, 1.66, 80e-6, 20e-6, 180e-15)


# WORST

@pytest.mark.parametrize('values', [(1.0, 3.0, 2.0), (3.0, 1.0, 2.0), (2.0, 1.0, 3.0)])
def test_worst_picks_greatest_and_least(values):
    keys = ('a', 'b', 'c')
    row = {key: Figure('tau', value, 's', '', '') for key, value in zip(keys, values)}
    prediction = SimpleNamespace(rows={'tau': row})
    assert size.worst(prediction, 'tau', max) == (3.0, keys[values.index(3.0)])
    assert size.worst(prediction, 'tau', min) == (1.0, keys[values.index(1.0)])


# KITS AND TABLES

def test_unknown_kit_names_the_known_kits():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'; known kits: ihp-sg13g2, sky130A"):
        Models('nokit')


def test_missing_tables_name_the_command(tmp_path):
    with pytest.raises(DeviceError, match='run lacrxsizer tables --kit sky130A'):
        Models(KIT, tmp_path)


def test_garbled_tables_name_the_command(tmp_path):
    for process in ('tt', 'ss', 'ff'):
        (tmp_path / f'{process}.npz').write_bytes(b'not a table')
        (tmp_path / f'{process}.json').write_text('{"table": {"sha256": "0"}}')
    with pytest.raises(DeviceError, match='does not match the checksum.*run lacrxsizer tables --kit sky130A'):
        Models(KIT, tmp_path)


@pytest.mark.parametrize('kit, message', [('nokit', "unknown kit 'nokit'; known kits: ihp-sg13g2, sky130A"),
                                          (KIT, 'run lacrxsizer tables --kit sky130A')])
def test_size_command_refuses(tmp_path, capsys, kit, message):
    out = tmp_path / 'out'
    code = cli.main(['size', str(EXAMPLE), '--kit', kit, '--tables', str(tmp_path), '--out', str(out)])
    error = capsys.readouterr().err
    assert code == 1
    assert message in error
    assert 'nothing written' in error
    assert not out.exists()


def stub_run(misses, error=None):
    def run(loaded, kit, tables=None, out=None, command='', keep=False):
        if error:
            raise size.SizeError(error)
        if misses and not keep:
            raise size.SizeError(size.REQUIREMENT + '; '.join(misses))
        Path(out).mkdir(parents=True)
        (Path(out) / 'sizes.json').write_text('{}')
        return 'report\n', [str(Path(out) / 'sizes.json')], misses
    return run


@pytest.mark.parametrize('keep', [False, True])
def test_size_command_on_a_missed_requirement(tmp_path, capsys, monkeypatch, keep):
    monkeypatch.setattr(size, 'run', stub_run(['tau 401 ps above 400 ps', 'area 5001 um2 above 5000 um2']))
    out = tmp_path / 'out'
    code = cli.main(['size', str(EXAMPLE), '--kit', KIT, '--out', str(out)] + (['--keep-unmet'] if keep else []))
    captured = capsys.readouterr()
    assert 'requirement not met' in captured.err
    assert 'tau 401 ps above 400 ps' in captured.err and 'area 5001 um2' in captured.err
    if keep:
        assert code == 0 and (out / 'sizes.json').exists() and 'requirement not met (2)' in captured.err
    else:
        assert code == 1 and not out.exists() and 'nothing written' in captured.err


def test_keep_unmet_does_not_pass_a_plain_error(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(size, 'run', stub_run([], error='reference: no solution'))
    code = cli.main(['size', str(EXAMPLE), '--kit', KIT, '--out', str(tmp_path / 'out'), '--keep-unmet'])
    assert code == 1 and 'nothing written' in capsys.readouterr().err


def test_prediction_collects_misses_by_condition(sizer, monkeypatch):
    prediction = size.Prediction(sizer)
    calls = []

    def condition(item):
        calls.append(item.key)
        if item.key == 'ss_85C_1.62V':
            raise size.SizeError(size.REQUIREMENT + 'output stage at ss 85 C 1.62 V: dout cannot rise')
        prediction.points[item.key] = None
        prediction.rows.setdefault('slope', {})[item.key] = Figure('slope', 3.0, '', '', '')

    monkeypatch.setattr(prediction, 'condition', condition)
    monkeypatch.setattr(prediction, 'mismatch', lambda: None)
    monkeypatch.setattr(size, 'detector_figures', lambda p: None)
    prediction.run()
    assert len(calls) == len(sizer.conditions)
    assert prediction.misses == ['output stage at ss 85 C 1.62 V: dout cannot rise']


def test_prediction_stops_on_a_plain_error(sizer, monkeypatch):
    prediction = size.Prediction(sizer)

    def condition(item):
        raise size.SizeError('input crossing at tt 27 C 1.8 V: no root')

    monkeypatch.setattr(prediction, 'condition', condition)
    monkeypatch.setattr(size, 'detector_figures', lambda p: None)
    with pytest.raises(size.SizeError, match='input crossing'):
        prediction.run()


# DEVICES

NFET = Device('IB', 'nfet', 5.0, 1.0, 38, 'pd', 'nb', 'vss_rx', 'vss_rx', 'input', 'saturated')
PFET = Device('ML', 'pfet', 1.0, 0.5, 15, 'pd', 'pd', 'vdd_f', 'vdd_f', 'input', 'saturated')
TRIODE = Device('MR1A', 'pfet', 0.5, 0.25, 1, 'o1a', 'vss_rx', 'vdd_f', 'vdd_f', 'stage1', 'triode')

# VGS, VDS and VSB: on the grid, between grid points of VDS and of VSB, above 1 V of VSB
POINTS = [(NFET, 0.61, 0.6, 0.0), (NFET, 0.7, 0.37, 0.3), (NFET, 0.655, 0.8, 0.7), (PFET, 1.2, 1.2, 0.0),
          (PFET, 0.93, 0.52, 0.5), (TRIODE, 1.77, 0.25, 0.0), (TRIODE, 1.62, 0.13, 0.1)]
BELOW_GRID = (NFET, 0.65, 0.03, 0.1)  # under the least VDS of the tables


@pytest.mark.parametrize('device, vgs, vds, vsb', POINTS + [BELOW_GRID])
def test_current_at_is_operate(models, device, vgs, vds, vsb):
    expected = operate(models, NOMINAL, device, vgs, vds, vsb).id
    assert current_at(models, NOMINAL, device, vgs, vds, vsb) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize('device, vgs, vds, vsb', POINTS + [BELOW_GRID])
def test_gate_for_inverts_current_at(models, device, vgs, vds, vsb):
    current = current_at(models, NOMINAL, device, vgs, vds, vsb)
    found = gate_for(models, NOMINAL, device, current, vds, vsb)
    assert found == pytest.approx(vgs, abs=1e-6), f'{current * 1e6:.4g} uA gives VGS {found:.4f} V, not {vgs} V'


@pytest.mark.parametrize('vgs', [0.75, 0.95, 1.3])
def test_gate_for_a_diode(models, vgs):
    current = current_at(models, NOMINAL, PFET, vgs, vgs)
    assert gate_for(models, NOMINAL, PFET, current, 0.0, diode=True) == pytest.approx(vgs, abs=1e-6)


@pytest.mark.parametrize('vgs, vds, vsb', [(1.77, 0.25, 0.0), (1.77, 0.37, 0.0), (1.6, 0.13, 0.2),
                                           (1.77, 0.03, 0.0)])
def test_drain_for_inverts_current_at(models, vgs, vds, vsb):
    current = current_at(models, NOMINAL, TRIODE, vgs, vds, vsb)
    assert drain_for(models, NOMINAL, TRIODE, current, vgs, vsb) == pytest.approx(vds, abs=1e-9)


@pytest.mark.parametrize('call, message', [
    (lambda m: gate_for(m, NOMINAL, NFET, 1.0, 0.5), r'IB: 1e\+06 uA at tt 27 C 1.8 V is outside the table'),
    (lambda m: gate_for(m, NOMINAL, NFET, 1e-18, 0.5), 'IB: 1e-12 uA at tt 27 C 1.8 V is outside the table'),
    (lambda m: gate_for(m, NOMINAL, NFET, 0.0, 0.5), 'IB: current 0 A at tt 27 C 1.8 V is not positive'),
    (lambda m: drain_for(m, NOMINAL, TRIODE, 1e-2, 1.77), r'MR1A: cannot carry 1e\+04 uA at VGS 1.77 V'),
    (lambda m: operate(m, NOMINAL, NFET, 2.5, 0.5), 'IB: VGS 2.5 V at tt 27 C 1.8 V is outside the table'),
    (lambda m: current_at(m, NOMINAL, NFET, -0.5, 0.5), 'IB: VGS -0.5 V at tt 27 C 1.8 V is outside the table'),
    (lambda m: operate(m, NOMINAL, NFET, 0.6, 0.0), 'IB: VDS 0 V at tt 27 C 1.8 V; the device is off or reversed'),
])
def test_outside_the_table(models, call, message):
    with pytest.raises(DeviceError, match=message):
        call(models)


# SATURATION MARGIN OF IS (S1)

COLD = Condition('ss', -40.0, 1.62)
HOT = Condition('ss', 85.0, 1.62)  # the worst tau of the fixed design


def sizing_margin(sizer):
    sizer.c_det = 0.0  # the margin does not depend on it
    return sizer.input_figures(sizer.channel(), COLD, 0.0)['margin']


@listed.mark('miss:size-s1-fixture')
def test_shift_bias_margin_at_ss_cold(sizer, solve):
    margin = solve(COLD).ops['IS'].margin
    rule = sizer.design['margins']['shift_bias']
    checked = sizing_margin(copy.copy(sizer))
    assert margin >= rule, (f'IS margin {margin * 1e3:.2f} mV at {COLD.label} dark (V_dd,f '
                            f'{solve(COLD).nodes["vdd_f"]:.4f} V), rule {rule * 1e3:.0f} mV; size_load saw '
                            f'{checked * 1e3:.2f} mV')


def shared_reference(monkeypatch):
    # The reference's devices stay fixed while size_load tries loads and sinks, so its solution is kept
    # per condition rather than solved again for every trial channel.
    solved = {}
    original = receiver.Channel.reference

    def reference(channel, condition, vdd_f):
        key = (condition, round(vdd_f, 5))
        if key not in solved:
            solved[key] = original(channel, condition, vdd_f)
        return solved[key]

    monkeypatch.setattr(receiver.Channel, 'reference', reference)


@pytest.mark.parametrize('offset, accepted', [(-0.5e-3, True), (0.5e-3, False)])
def test_size_load_rule_on_the_margin(models, sizes, sizer, monkeypatch, offset, accepted):
    # two conditions and 16 load fingers keep the search short; they hold the design's worst tau and margin
    margin = sizing_margin(copy.copy(sizer))
    shared_reference(monkeypatch)
    loaded = copy.deepcopy(requirements.load(EXAMPLE))
    loaded['design']['margins']['shift_bias'] = margin + offset
    trial = sized(models, sizes, loaded, monkeypatch)
    trial.conditions = [HOT, COLD]
    monkeypatch.setattr(size, 'MOST_FINGERS', 16)
    try:
        trial.size_load()
    except size.SizeError as error:
        assert not accepted, f'rule {(margin + offset) * 1e3:.2f} mV against {margin * 1e3:.2f} mV: {error}'
        assert 'level shifter bias margin' in str(error)
        return
    chosen = (trial.devices['ML'].nf, trial.devices['IB'].nf)
    design = (sizes['devices']['ML']['nf'], sizes['devices']['IB']['nf'])
    assert (chosen == design) == accepted, (f'rule {(margin + offset) * 1e3:.2f} mV against the design\'s '
                                            f'{margin * 1e3:.2f} mV: ML {chosen[0]} fingers, IB {chosen[1]} units')
    if not accepted:
        assert sizing_margin(trial) >= margin + offset


# SECOND SIMULATIONS

def header(title, condition):
    return [f'* {title}', *kits.model_lines(kits.kit(KIT), condition.process, kits.pdk_root()),
            f'.temp {condition.temp:g}']


def finger_lines(sizes, names, nodes):
    """One instance a finger, as schematic.fingers writes them, with nets renamed."""
    lines = []
    for name in names:
        entry = sizes['devices'][name]
        pins = ' '.join(nodes.get(entry[pin], entry[pin]) for pin in 'dgsb')
        lines += [f'x{name}_{k} {pins} {entry["model"]} w={entry["w"]:g} l={entry["l"]:g}'
                  for k in range(entry['nf'])]
    return lines


def simulate(folder, lines, control):
    deck = folder / 'second.spice'
    deck.write_text('\n'.join(lines + ['.control', 'set numdgt=9', *control, f'echo {DONE}', '.endc', '.end']) + '\n')
    return ngspice.run(deck, folder / 'second.log', done=DONE)


def printed(log, name):
    match = re.search(rf'^{re.escape(name)}\s*=\s*(\S+)', log, re.M)
    assert match, f'no {name} in the ngspice log'
    return float(match.group(1))


def test_input_stage_against_ngspice(sizes, solve, tmp_path):
    # IB is the sized device with its gate at the reference's predicted nb, not an ideal sink
    dark = solve(NOMINAL)
    nodes = dark.nodes
    lines = header('input stage at the dark point', NOMINAL) + [
        f'vf vdd_f 0 {nodes["vdd_f"]:.6f}', f'vnb nb 0 {nodes["nb"]:.6f}', 'iin 0 pd dc 0 ac 1',
        *finger_lines(sizes, ('ML', 'IB'), {'vss_rx': '0'})]
    log = simulate(tmp_path, lines, ['op', 'print v(pd)', 'ac lin 1 1e3 1e3', 'let conductance = 1 / mag(v(pd))',
                                     'print conductance'])
    pd, conductance = printed(log, 'v(pd)'), printed(log, 'conductance')
    predicted = receiver.load_conductance(dark.ops['ML'], dark.ops['IB']).value
    message = (f'V(pd) ngspice {pd:.4f} V, predicted {nodes["pd"]:.4f} V; g_L ngspice {conductance * 1e6:.1f} uS, '
               f'predicted {predicted * 1e6:.1f} uS')
    print(message)
    assert pd == pytest.approx(nodes['pd'], rel=0.02), message
    assert conductance == pytest.approx(predicted, rel=0.05), message


def output_sweep(sizes, condition, pm, folder):
    vdd = condition.vdd
    lines = header(f'output stage at {condition.label}', condition) + [
        f'vdd vdd 0 {vdd:g}', f'vpm pm 0 {pm:.6f}', f'vout dout 0 {vdd / 2:g}', 'vx x 0 0',
        'vm7 dout d7 0', 'vm8 d8 dout 0',
        *finger_lines(sizes, ('M7',), {'dout': 'd7', 'vss_rx': '0'}),
        *finger_lines(sizes, ('M8',), {'dout': 'd8', 'vdd_rx': 'vdd'})]
    simulate(folder, lines, ['dc vx 0.2 1.4 1m', 'set wr_singlescale', 'wrdata sweep.txt i(vm7) i(vm8)'])
    data = np.loadtxt(folder / 'sweep.txt')
    assert data.shape[1] == 3 and data.shape[0] > 1000
    return data[:, 0], data[:, 1], data[:, 2]


def test_switching_threshold_against_ngspice(sizes, solve, tmp_path):
    pm = solve(NOMINAL).nodes['pm']
    predicted, _ = solve.channel.gate_level(NOMINAL, pm, 1.0)
    gate, sink, source = output_sweep(sizes, NOMINAL, pm, tmp_path)
    excess = sink - source
    assert excess[0] < 0 < excess[-1]
    k = int(np.argmax(excess > 0))
    threshold = gate[k - 1] - excess[k - 1] * (gate[k] - gate[k - 1]) / (excess[k] - excess[k - 1])
    message = f'switching threshold ngspice {threshold:.4f} V, gate_level {predicted:.4f} V (pm {pm:.4f} V)'
    print(message)
    assert threshold == pytest.approx(predicted, abs=10e-3), message


@pytest.mark.parametrize('condition', [NOMINAL, Condition('ss', 85.0, 1.62), Condition('ff', -40.0, 1.98)],
                         ids=['tt', 'ss hot', 'ff cold'])
def test_output_stage_ratio_at_v_high(sizes, solve, tmp_path, condition):
    # S4: M7 sinks twice M8's current at V_H
    pm = solve(condition).nodes['pm']
    high, mirror = solve.channel.gate_level(condition, pm, 2.0)
    gate, sink, source = output_sweep(sizes, condition, pm, tmp_path)
    ratio = np.interp(high, gate, sink) / np.interp(high, gate, source)
    message = (f'{condition.label}: I_D7 / I_D8 at V_H {high:.4f} V is {ratio:.3f} in ngspice (I_D8 '
               f'{np.interp(high, gate, source) * 1e6:.1f} uA, predicted {mirror * 1e6:.1f} uA)')
    print(message)
    assert 1.7 <= ratio <= 2.3, message


def test_first_stage_gain_against_ngspice(sizes, solve, tmp_path):
    # at the balance point (I_ph = I_TH), where Prediction reads A_1, with an ideal tail of the predicted current
    balance = solve(NOMINAL, solve(NOMINAL).ops['ITH'].id)
    nodes, ops = balance.nodes, balance.ops
    lines = header('first buffer stage', NOMINAL) + [
        f'vf vdd_f 0 {nodes["vdd_f"]:.6f}', f'va ls 0 dc {nodes["ls"]:.6f} ac 0.5',
        f'vb ls_ref 0 dc {nodes["ls_ref"]:.6f} ac 0.5 180', f'itail t1 0 {ops["MT1"].id:.6e}',
        *finger_lines(sizes, ('M1A', 'M1B', 'MR1A', 'MR1B'), {'vss_rx': '0'})]
    log = simulate(tmp_path, lines, ['op', 'print v(o1a) v(o1b) v(t1)', 'ac lin 1 1e3 1e3',
                                     'let gain = mag(v(o1a) - v(o1b))', 'print gain'])
    gain = printed(log, 'gain')
    predicted = receiver.stage_gain(ops['M1A'], ops['MR1A']).value
    message = (f'stage 1 differential gain ngspice {gain:.3f}, stage_gain {predicted:.3f}; o1a {printed(log, "v(o1a)"):.4f}'
               f' V against {nodes["o1a"]:.4f} V, t1 {printed(log, "v(t1)"):.4f} V against {nodes["t1"]:.4f} V')
    print(message)
    assert gain == pytest.approx(predicted, rel=0.10), message


@listed.mark('miss:size-s3-startup')
def test_supply_current_dout_low_ff_hot(sizes, solve, tmp_path):
    # S3
    condition = Condition('ff', 85.0, 1.98)
    (tmp_path / 'rx.spice').write_text(schematic.fingers(sizes))
    lines = header('whole channel, dout held low, no light', condition) + [
        '.include rx.spice', f'vdd vdd 0 {condition.vdd:g}', 'vout dout 0 0',
        f'x1 pd pd_ref dout vdd 0 {sizes["cell"]}']
    log = simulate(tmp_path, lines, ['op', 'let supply = -i(vdd)', 'print supply', 'print v(x1.nb) v(pd) v(x1.x)'])
    supply = printed(log, 'supply')
    point = solve(condition)
    message = (f'supply current ngspice {supply * 1e3:.4f} mA, Channel.solve {point.supply * 1e3:.4f} mA at '
               f'{condition.label}; nb {printed(log, "v(x1.nb)"):.4f} V against {point.nodes["nb"]:.4f} V, pd '
               f'{printed(log, "v(pd)"):.4f} V against {point.nodes["pd"]:.4f} V')
    print(message)
    assert supply == pytest.approx(point.supply, rel=0.10), message
