import json
import math
import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from lacrxsizer import cli, emit, measure, verify
from lacrxsizer.devices import Condition

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / 'tests' / 'cases' / 'rx16-sky130A-size'
NGSPICE = shutil.which('ngspice')
XSCHEM = shutil.which('xschem')
needs_tools = pytest.mark.skipif(not (NGSPICE and XSCHEM), reason='ngspice or xschem is not on PATH')


@pytest.fixture
def emitted(tmp_path):
    folder = tmp_path / 'rx'
    emit.emit(CASE, folder, 'sky130A')
    return folder


# RATIOS

def row(predicted, simulated, label='tt'):
    return verify.Row('tau', label, 's', predicted, simulated)


@pytest.mark.parametrize('ratio, missed', [(1.499, False), (1.501, True), (1 / 1.499, False), (1 / 1.501, True),
                                           (1.5, False), (1 / 1.5, False)])
def test_ratio_limit_either_way(ratio, missed):
    assert (row(ratio * 3e-10, 3e-10).miss is not None) == missed


def test_no_ratio_across_zero_or_sign():
    assert 'no ratio' in row(3e-10, 0.0).miss
    assert 'no ratio' in row(3e-10, -3e-10).miss


def test_unmeasured_is_a_miss_and_no_prediction_only_without_tables():
    assert row(3e-10, verify.Unmeasured('lost edges')).miss == 'not measured: lost edges'
    assert verify.Row('tau', 'sf', 's', None, 3e-10, tabled=False).miss is None
    assert row(None, 3e-10, 'ff_hot').miss == 'size made no prediction here'


def test_rows_expect_predictions_where_size_has_tables(emitted):
    design = verify.load(emitted)
    found = {(r.name, r.label): r for r in verify.rows(design, {})}
    assert not found[('tau', 'sf')].tabled and not found[('tau', 'fs')].tabled
    assert found[('tau', 'tt')].tabled and found[('tau', 'ff_hot')].tabled


def test_load_needs_the_conditions_size_predicted(emitted):
    path = emitted / 'predictions.json'
    predictions = json.loads(path.read_text())
    del predictions['conditions']
    path.write_text(json.dumps(predictions))
    with pytest.raises(verify.VerifyError, match='no "conditions" list'):
        verify.load(emitted)


def test_derived_rows_are_shown_not_judged():
    assert verify.Row('PWD', 'tt', '% UI', 9.0, 60.0, judged=False).miss is None


@pytest.mark.parametrize('order', [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_picks_the_ratio_furthest_from_one(order):
    rows = [row(1.2, 1.0, 'tt'), row(1.0, 1.6, 'ss'), row(1.0, 1.1, 'ff')]
    picked = verify.worst([rows[k] for k in order])
    assert picked.label == 'ss'


def test_worst_skips_rows_without_ratio():
    assert verify.worst([row(None, 1.0, 'sf')]) is None
    assert verify.worst([row(1.1, 1.0, 'tt'), row(1.0, verify.Unmeasured('x'), 'ss')]).label == 'tt'


# INPUTS

def test_load_needs_a_folder(tmp_path):
    with pytest.raises(verify.VerifyError, match='lacrxsizer emit'):
        verify.load(tmp_path / 'none')


def test_load_needs_predictions(emitted):
    (emitted / 'predictions.json').unlink()
    with pytest.raises(verify.VerifyError, match='predictions.json not found'):
        verify.load(emitted)


def test_load_refuses_garbled_predictions(emitted):
    (emitted / 'predictions.json').write_text('{"kit": "sky130A", "figures": ')
    with pytest.raises(verify.VerifyError, match='not valid JSON'):
        verify.load(emitted)


def test_load_needs_every_compared_figure(emitted):
    path = emitted / 'predictions.json'
    predictions = json.loads(path.read_text())
    del predictions['figures']['tau']
    path.write_text(json.dumps(predictions))
    with pytest.raises(verify.VerifyError, match='no figure tau'):
        verify.load(emitted)


def test_load_refuses_a_prediction_that_is_no_number(emitted):
    path = emitted / 'predictions.json'
    predictions = json.loads(path.read_text())
    predictions['figures']['tau']['values']['tt_27C_1.8V'] = 'fast'
    path.write_text(json.dumps(predictions))
    design = verify.load(emitted)
    with pytest.raises(verify.VerifyError, match='tau at tt_27C_1.8V'):
        verify.predicted(design, 'tau', Condition('tt', 27.0, 1.8))


def test_load_refuses_files_of_two_kits(emitted):
    path = emitted / 'predictions.json'
    predictions = json.loads(path.read_text())
    predictions['kit'] = 'ihp-sg13g2'
    path.write_text(json.dumps(predictions))
    with pytest.raises(verify.VerifyError, match='predictions.json'):
        verify.load(emitted)


def test_load_refuses_an_unknown_kit(emitted):
    path = emitted / 'sizes.json'
    sizes = json.loads(path.read_text())
    sizes['kit'] = 'nokit'
    path.write_text(json.dumps(sizes))
    with pytest.raises(verify.VerifyError, match='nokit'):
        verify.load(emitted)


def test_quick_runs_tt_alone(emitted):
    assert [label for label, _ in verify.load(emitted, quick=True).conditions] == ['tt']
    labels = [label for label, _ in verify.load(emitted).conditions]
    assert labels == ['tt', 'ss', 'ff', 'sf', 'fs', 'ss_cold', 'ff_hot']


# MEASUREMENTS

def test_ramp_point_interpolates_the_crossing(tmp_path):
    path = tmp_path / 'ramp_0.dat'
    lines = [f' photocurrent v(dout) v({verify.benches.NODE_X})']
    for k in range(21):
        current = k * 1e-6
        dout = 0.1 if current < 12e-6 else 1.7 if current > 13e-6 else 0.1 + 1.6 * (current - 12e-6) / 1e-6
        lines.append(f' {current:.6e} {dout:.6e} {0.9 - 0.01 * k:.6e}')
    path.write_text('\n'.join(lines) + '\n')
    found = verify.ramp_point(path, 1.8)
    # 0.9 V is reached 0.5 of the way from 12 uA to 13 uA
    assert found['I_threshold'] == pytest.approx(12.5e-6, rel=1e-9)
    assert found['V_sw'] == pytest.approx(0.9 - 0.01 * 12.5, rel=1e-9)


@pytest.mark.parametrize('text, message', [
    (' photocurrent v(dout)\n 0 0.1\n 1e-6 0.1\n', 'v\\(x1.xrx_frontend.x\\)'),
    (' photocurrent v(dout) v(x1.xrx_frontend.x)\n 0 0.1 0.8\n', 'only one data row'),
    (' photocurrent v(dout) v(x1.xrx_frontend.x)\n 0 0.1 0.8\n 1e-6 fast 0.8\n', 'fast'),
    (' photocurrent v(dout) v(x1.xrx_frontend.x)\n 0 0.1 0.8\n 2e-5 0.1 0.8\n', 'never crosses'),
])
def test_ramp_point_refuses_a_bad_wave(tmp_path, text, message):
    path = tmp_path / 'ramp_0.dat'
    path.write_text(text)
    with pytest.raises(verify.Unmeasured, match=message):
        verify.ramp_point(path, 1.8)


def test_ramp_point_needs_the_file(tmp_path):
    with pytest.raises(verify.Unmeasured, match='not found'):
        verify.ramp_point(tmp_path / 'ramp_0.dat', 1.8)


def test_input_pole_of_one_pole():
    frequencies = [10 ** (3 + k / 50) for k in range(400)]
    pole = 2e8
    magnitudes = [1e3 / math.hypot(1, f / pole) for f in frequencies]
    found, conductance = verify.input_pole(frequencies, magnitudes)
    assert found == pytest.approx(pole, rel=2e-3)
    assert conductance == pytest.approx(1e-3, rel=1e-6)


def test_input_pole_needs_a_fall():
    with pytest.raises(verify.Unmeasured, match='does not fall 3 dB'):
        verify.input_pole([1e3, 1e4], [1e3, 0.9e3])


def test_small_signal_refuses_a_short_wave(tmp_path):
    path = tmp_path / 'ac.dat'
    path.write_text(' frequency zpd\n 1000 1500\n')
    with pytest.raises(verify.Unmeasured, match='only one data row'):
        verify.small_signal(path)


@pytest.mark.skipif(not NGSPICE, reason='ngspice is not on PATH')
def test_small_signal_of_an_rc_against_hand(tmp_path):
    # 10 kohm and 100 fF: tau = 1 ns, g = 0.1 mS
    deck = tmp_path / 'ac.sp'
    deck.write_text('* rc\niph 0 pd dc 0 ac 1\nr1 pd 0 10k\nc1 pd 0 100f\n.control\nset wr_singlescale\n'
                    f'set wr_vecnames\n{verify.benches.AC_SWEEP}\nlet zpd = mag(v(pd))\nwrdata ac.dat zpd\n'
                    'echo rc done\n.endc\n.end\n')
    verify.ngspice.run(deck, tmp_path / 'ac.log', done='rc done')
    found = verify.small_signal(tmp_path / 'ac.dat')
    assert found['tau'] == pytest.approx(1e-9, rel=5e-3)
    assert found['g_L'] == pytest.approx(1e-4, rel=1e-3)


def test_spread_is_the_sample_deviation():
    assert verify.spread([10e-6, 12e-6, 14e-6], 3) == pytest.approx(2e-6)


def test_spread_needs_every_sample():
    with pytest.raises(verify.Unmeasured, match='1 of 3 mismatch samples never switch'):
        verify.spread([10e-6, None, 14e-6], 3)
    with pytest.raises(verify.Unmeasured, match='2 of 3 mismatch samples wrote'):
        verify.spread([10e-6, 14e-6], 3)


def test_edges_lost_are_unmeasured(tmp_path):
    path = tmp_path / 'prbs.dat'
    path.write_text(' time v(dout)\n' + ''.join(f' {k * 1e-10:.6e} 0.1\n' for k in range(3000)))
    with pytest.raises(verify.Unmeasured, match='lost 64 of the 64'):
        verify.edges(path, 1.8)


def test_edges_give_each_latency(tmp_path):
    # dout steps 0.3 ns after each light-on edge's middle and 0.5 ns after each light-off one
    ui, delay = verify.PRBS['ui'], verify.benches.DELAY
    bits = measure.pattern(verify.benches.PREAMBLE)
    steps = [(delay + k * ui + measure.EDGE / 2 + (0.3e-9 if bits[k] else 0.5e-9), bits[k])
             for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    times = [k * 10e-12 for k in range(int((delay + (len(bits) + 2) * ui) / 10e-12))]
    values, level, n = [], bits[0], 0
    for t in times:
        while n < len(steps) and steps[n][0] <= t:
            level = steps[n][1]
            n += 1
        values.append(1.8 * level)
    path = tmp_path / 'prbs.dat'
    path.write_text(' time v(dout)\n' + ''.join(f' {t:.6e} {v:.6e}\n' for t, v in zip(times, values)))
    found = verify.edges(path, 1.8)
    assert found['t_on'] == pytest.approx(0.3e-9, abs=15e-12)
    assert found['t_off'] == pytest.approx(0.5e-9, abs=15e-12)
    assert found['PWD'] == pytest.approx(10.0, abs=1.0)


# LISTED MISSES

def test_listed_rows_of_this_kit_and_these_conditions(tmp_path):
    path = tmp_path / 'pending'
    path.write_text('unbuilt:lef    not drawn\n'
                    'miss:verify:sky130A:tt:tau    ratio 0.5\n'
                    'miss:verify:sky130A:ss:tau    ratio 0.5\n'
                    'miss:verify:ihp-sg13g2:tt:tau ratio 0.5\n')
    assert list(verify.listed(path, 'sky130A', ['tt'])) == ['miss:verify:sky130A:tt:tau']


def test_listed_refuses_a_garbled_key(tmp_path):
    path = tmp_path / 'pending'
    path.write_text('miss:verify:sky130A:tau    no condition\n')
    with pytest.raises(verify.VerifyError, match='KIT:CONDITION:FIGURE'):
        verify.listed(path, 'sky130A', ['tt'])


def test_listed_needs_the_file(tmp_path):
    with pytest.raises(verify.VerifyError, match='cannot read the pending list'):
        verify.listed(tmp_path / 'pending', 'sky130A', ['tt'])


def test_compare_names_new_and_stale():
    found = {'miss:verify:sky130A:tt:tau': 'r', 'miss:verify:sky130A:tt:g_L': 'r'}
    rows = {'miss:verify:sky130A:tt:tau': '', 'miss:verify:sky130A:tt:t_on': ''}
    assert verify.compare(found, rows) == (['miss:verify:sky130A:tt:g_L'], ['miss:verify:sky130A:tt:t_on'])
    assert verify.compare(found, dict.fromkeys(found)) == ([], [])


# WHOLE RUNS

FAKE = '''#!{python}
import re, sys
from pathlib import Path
mode = {mode!r}
deck = Path(sys.argv[-1]).read_text()
if mode == 'exit':
    print('fake ngspice stops')
    sys.exit(1)
value = re.search(r'(?m)^\\.param cdet=(\\S+)', deck)[1]
print(f'cdet_used = {{value}}')
print(f'cdet_ref_used = {{value}}')
for light in ('dark', 'peak'):
    for node, number in (('pd', 0.57), ('x', 0.83), ('dout', 0.05), ('idd', 6.2e-4), ('sink', 1.08e-5)):
        print(f'{{light}}_{{node}} = {{number}}')
for name in re.findall(r'wrdata (\\S+)', deck):
    name = name.replace('{{$index}}', '0')
    Path(name).write_text(' time v(dout)\\n 0 0.1\\n' if mode == 'short' else 'garbled ~~~\\n')
print('lacrxsizer verify run done')
'''


def fake_ngspice(tmp_path, mode):
    folder = tmp_path / 'bin'
    folder.mkdir()
    path = folder / 'ngspice'
    path.write_text(FAKE.format(python=sys.executable, mode=mode))
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return folder


@needs_tools
def test_a_failing_ngspice_measures_nothing(emitted, tmp_path, monkeypatch):
    monkeypatch.setenv('PATH', f'{fake_ngspice(tmp_path, "exit")}{os.pathsep}{os.environ["PATH"]}')
    lines, code = verify.run(emitted, samples=2, quick=True, jobs=2, work=tmp_path / 'work')
    assert code == 1
    text = '\n'.join(lines)
    assert 'miss:verify:sky130A:tt:tau  not measured' in text
    assert 'miss:verify:sky130A:mc:sigma_I  not measured' in text
    assert 'ngspice exited with 1' in text


@needs_tools
@pytest.mark.parametrize('mode', ['garbled', 'short'])
def test_a_bad_waveform_is_a_miss(emitted, tmp_path, monkeypatch, mode):
    monkeypatch.setenv('PATH', f'{fake_ngspice(tmp_path, mode)}{os.pathsep}{os.environ["PATH"]}')
    lines, code = verify.run(emitted, samples=0, quick=True, jobs=2, work=tmp_path / 'work')
    text = '\n'.join(lines)
    assert code == 1
    for name in ('I_threshold', 'V_sw', 'g_L', 'tau', 't_on', 't_off'):
        assert f'miss:verify:sky130A:tt:{name}  not measured' in text
    # the printed operating point is still read
    assert 'miss:verify:sky130A:tt:V_pd,dark' not in text


@needs_tools
def test_quick_run_against_ngspice(emitted, tmp_path, capsys):
    pending = tmp_path / 'pending'
    pending.write_text('')
    code = cli.main(['verify', str(emitted), '--quick', '--mc', '3', '--jobs', '2', '--work', str(tmp_path / 'work'),
                     '--listed', str(pending)])
    out = capsys.readouterr()
    assert 'verify: [' in out.err  # progress lines
    summary = json.loads((tmp_path / 'work' / 'verify.json').read_text())
    assert summary['conditions'] == ['tt', 'mc']
    rows = {(r['figure'], r['condition']): r for r in summary['rows']}
    # the operating point, the threshold and the input pole agree within 1.1x on this design
    for name in ('I_TH', 'V_pd,dark', 'I_dd,low', 'I_threshold', 'V_sw', 'g_L', 'tau'):
        assert 1 / 1.1 < rows[(name, 'tt')]['ratio'] < 1.1, name
    # every miss of this run is new to an empty pending list
    assert (code == 1) == bool(summary['misses'])
    for key in summary['misses']:
        assert f'a miss not listed in {pending}: {key}' in out.out


def test_verify_keeps_a_folder_it_did_not_write(emitted, tmp_path):
    work = tmp_path / 'work'
    work.mkdir()
    (work / 'notes.txt').write_text('kept')
    with pytest.raises(verify.VerifyError, match='did not write'):
        verify.run(emitted, samples=0, quick=True, work=work)
    assert (work / 'notes.txt').read_text() == 'kept'


def test_load_refuses_predictions_without_tables(emitted):
    (emitted / 'predictions.json').write_text('[1, 2]')
    with pytest.raises(verify.VerifyError, match='"figures" and "once"'):
        verify.load(emitted)


def test_verify_command_names_a_bad_folder(tmp_path, capsys):
    assert cli.main(['verify', str(tmp_path / 'none')]) == 2
    assert 'is not a folder' in capsys.readouterr().err
