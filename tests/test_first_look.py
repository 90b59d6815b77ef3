import importlib.util
import json
import math
from pathlib import Path

import pytest

from lacrxsizer import detector, kits, measure

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location('first_look_tool', ROOT / 'tools' / 'first_look.py')
tool = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tool)

SIGNED_OFF = ROOT / 'blocks' / 'rx' / 'sky130' / 'sizes.json'
TT = {'name': 'tt', 'process': 'tt', 'vdd': 1.8, 'temp': 27}
NETLIST = '/runs/look/netlist/rx_channel.spice'
GRID = (2e-9, 1e-9, 16, 127)  # ui, delay, preamble, bits


def sizes_file(folder, change=None):
    sizes = json.loads(SIGNED_OFF.read_text())
    if change:
        change(sizes)
    path = folder / 'sizes.json'
    path.write_text(json.dumps(sizes))
    return path


def prbs_deck(capacitance=7.5e-14):
    return tool.bench_deck('prbs', (ROOT / 'benches' / 'prbs.spice').read_text(), NETLIST, TT, capacitance)


# DECK ASSEMBLY

def test_deck_names_the_netlist():
    assert f'.include "{NETLIST}"' in prbs_deck().splitlines()


def test_deck_has_the_model_line_and_the_corner():
    lines = prbs_deck().splitlines()
    model = f'.lib "{kits.pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice" tt'
    assert lines[0].startswith('* first look: prbs')
    assert lines[1:5] == [model, '.temp 27', '.param vdd=1.8', f'.include "{NETLIST}"']


def test_deck_sets_cdet_from_the_detector_module(tmp_path):
    capacitance = tool.detector_capacitance(tool.load_sizes(sizes_file(tmp_path)))
    expected = detector.capacitance('sky130A', 25.0, 25.0, 1.2).value
    assert capacitance.value == expected
    assert f'.param cdet={expected:.6g} cdet_ref={expected:.6g}' in prbs_deck(capacitance.value).splitlines()


def test_detector_value_follows_the_bench_default():
    # ngspice keeps the last definition, so the bench's own zero must come first
    lines = prbs_deck().splitlines()
    own = lines.index('.param cdet=0 cdet_ref=0')
    ours = next(n for n, line in enumerate(lines) if line.startswith('.param cdet=7.5e-14'))
    assert own < ours
    assert [line for line in lines if line.strip().lower() == '.end'] == ['.end'] and lines[-1] == '.end'


def test_deck_prints_the_capacitors_it_ran_with():
    text = prbs_deck()
    assert 'let cdet_used = @cdet[capacitance]' in text
    assert text.index('wrdata prbs.dat') < text.index(f'echo {tool.DONE}')


@pytest.mark.parametrize('factor, fails', [(1 + 5e-6, False), (1 + 2e-5, True), (1 - 2e-5, True)])
def test_capacitors_the_run_used(factor, fails):
    log = f'cdet_used = {7.5e-14 * factor:.10e}\ncdet_ref_used = 7.5000000000e-14\n'
    if fails:
        with pytest.raises(tool.FirstLookError, match='ran with cdet_used'):
            tool.check_capacitors(log, 7.5e-14, 'prbs.sp')
    else:
        tool.check_capacitors(log, 7.5e-14, 'prbs.sp')


def test_run_that_printed_no_capacitor_fails():
    with pytest.raises(tool.FirstLookError, match='printed no cdet_ref_used'):
        tool.check_capacitors('cdet_used = 7.5000000000e-14\n', 7.5e-14, 'prbs.sp')


def test_tau_deck_drives_pd_at_the_threshold():
    lines = tool.tau_deck(NETLIST, TT, 7.5e-14, 11.5e-6).splitlines()
    assert 'iph pd vssc dc 1.15e-05 ac 1' in lines
    assert f'.include "{NETLIST}"' in lines
    assert lines.index('.param cdet=0 cdet_ref=0') < lines.index('.param cdet=7.5e-14 cdet_ref=7.5e-14')


# SIZES FILE

def test_signed_off_sizes_load(tmp_path):
    assert tool.load_sizes(sizes_file(tmp_path))['detector'] == {'w': 25.0, 'l': 25.0}


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(tool.FirstLookError, match='not found'):
        tool.load_sizes(tmp_path / 'sizes.json')


def test_garbled_sizes_file_fails(tmp_path):
    path = sizes_file(tmp_path)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(tool.FirstLookError, match='not valid JSON'):
        tool.load_sizes(path)


def test_sizes_without_detector_fail(tmp_path):
    path = sizes_file(tmp_path, lambda sizes: sizes.pop('detector'))
    with pytest.raises(tool.FirstLookError, match='no "detector" entry'):
        tool.load_sizes(path)


@pytest.mark.parametrize('width, fails', [(0.0, True), (1e-3, False)])
def test_detector_width_limit(tmp_path, width, fails):
    sizes = tool.load_sizes(sizes_file(tmp_path, lambda sizes: sizes['detector'].update(w=width)))
    if fails:
        with pytest.raises(tool.FirstLookError, match='detector width'):
            tool.detector_capacitance(sizes)
    else:
        assert tool.detector_capacitance(sizes).value > 0


def test_unknown_kit_fails(tmp_path):
    path = sizes_file(tmp_path, lambda sizes: sizes.update(kit='nokit'))
    with pytest.raises(tool.FirstLookError, match="unknown kit 'nokit'"):
        tool.load_sizes(path)


def test_other_wrapper_fails(tmp_path):
    path = sizes_file(tmp_path, lambda sizes: sizes.update(wrapper='rx_other'))
    with pytest.raises(tool.FirstLookError, match="wrapper 'rx_other'"):
        tool.load_sizes(path)


def test_missing_sizes_file_starts_nothing(tmp_path, capsys):
    out = tmp_path / 'look'
    assert tool.main(['--sizes', str(tmp_path / 'absent.json'), '--out', str(out)]) == 1
    assert 'not found' in capsys.readouterr().err
    assert not out.exists()


def test_output_under_blocks_is_refused(tmp_path, capsys):
    out = ROOT / 'blocks' / 'rx' / 'first_look_test'
    assert tool.main(['--sizes', str(sizes_file(tmp_path)), '--out', str(out)]) == 1
    assert 'under blocks/' in capsys.readouterr().err
    assert not out.exists()


# CORNERS AND BENCHES

def test_typical_corner():
    assert tool.corner('tt') == TT


@pytest.mark.parametrize('name, message', [('nocorner', 'no corner'), ('ss', 'passives')])
def test_corner_that_cannot_run_fails(name, message):
    with pytest.raises(tool.FirstLookError, match=message):
        tool.corner(name)


def test_prbs_grid_from_the_configuration():
    assert tool.options(tool.benches()['prbs']['post']) == GRID


def test_post_without_a_grid_fails():
    with pytest.raises(tool.FirstLookError, match='--bits'):
        tool.options('python3 -m lacrxsizer.measure prbs --wave prbs.dat --ui 2e-9 --preamble 16 --delay 1e-9')


# NETLIST CHECK

def netlist_text(folder, names=('MA', 'MB'), frontend=True):
    lines = [f'** sch_path: {folder}/rx_channel.sch',
             '.subckt rx_channel pd pd_ref dout vdd_rx vss_rx',
             'xrx_frontend pd pd_ref dout vdd_rx vss_rx rx_frontend',
             '.ends']
    if frontend:
        lines += [f'** sch_path: {folder}/rx_frontend.sch',
                  '.subckt rx_frontend pd pd_ref dout vdd_rx vss_rx',
                  '*.PININFO pd:B pd_ref:B dout:B vdd_rx:B vss_rx:B']
        for name in names:
            lines += [f'X{name} a b c d sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1', "+ nrd='0.29 / W'"]
        lines.append('.ends')
    return '\n'.join(lines + ['.end']) + '\n'


SMALL = {'devices': {'MA': {}, 'MB': {}}}


def test_whole_netlist_passes():
    tool.check_netlist(netlist_text('/look'), 'rx_channel', SMALL, '/look')


def test_netlist_without_subckt_fails():
    with pytest.raises(tool.FirstLookError, match='no .subckt rx_frontend'):
        tool.check_netlist(netlist_text('/look', frontend=False), 'rx_channel', SMALL, '/look')


@pytest.mark.parametrize('names', [('MA',), ('MA', 'MB', 'MC')])
def test_netlist_with_other_devices_fails(names):
    with pytest.raises(tool.FirstLookError, match='lacks'):
        tool.check_netlist(netlist_text('/look', names), 'rx_channel', SMALL, '/look')


def test_frontend_from_another_folder_fails():
    with pytest.raises(tool.FirstLookError, match='blocks/rx/sky130'):
        tool.check_netlist(netlist_text('/work/main/blocks/rx/sky130'), 'rx_channel', SMALL, '/look')


# POST OUTPUT

def test_post_figures_are_read():
    assert tool.read_figures('errors = 0\npwd_pct = 1.25\n', 'post') == {'errors': 0.0, 'pwd_pct': 1.25}


@pytest.mark.parametrize('text', ['errors = 0\nmeasure: oops\n', 'pwd_pct = nan\n'])
def test_garbled_post_output_fails(text):
    with pytest.raises(tool.FirstLookError, match='cannot read'):
        tool.read_figures(text, 'post')


# PRBS EDGES AND SUPPLY

def prbs_wave(path, t_on, t_off, low=0.5e-3, high=0.9e-3, vdd=1.8, drop=None):
    ui, delay, preamble, count = GRID
    bits = measure.pattern(preamble)
    state = bits[0]
    points = [(0.0, state)]
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1] or k == drop:
            continue
        middle = delay + k * ui + measure.EDGE / 2 + (t_on if bits[k] else t_off)
        points += [(middle - 10e-12, state), (middle + 10e-12, bits[k])]
        state = bits[k]
    points.append((delay + (len(bits) + 2) * ui, state))
    rows = [f'{t:.6e} {vdd * s:.6e} {(high if s else low):.6e}' for t, s in points]
    path.write_text('time v(dout) i(vidd)\n' + '\n'.join(rows) + '\n')
    return path


@pytest.mark.parametrize('t_on, t_off', [(0.9e-9, 1.1e-9), (1.1e-9, 0.9e-9)])
def test_edges_and_supply_with_dout_low(tmp_path, t_on, t_off):
    times, dout, idd, rising, falling = tool.edges(prbs_wave(tmp_path / 'prbs.dat', t_on, t_off), GRID, 1.8)
    assert sum(rising) / len(rising) == pytest.approx(t_on, abs=1e-15)
    assert sum(falling) / len(falling) == pytest.approx(t_off, abs=1e-15)
    supply = tool.dark_supply(times, dout, idd, GRID, 1.8, (t_on + t_off) / 2)
    assert supply == pytest.approx(0.5e-3, rel=1e-9)


def test_lost_edge_fails(tmp_path):
    bits = measure.pattern(16)
    light_on = next(k for k in range(20, 143) if bits[k] and not bits[k - 1])
    # the light-off edge after the dropped light-on edge finds dout low already
    path = prbs_wave(tmp_path / 'prbs.dat', 1e-9, 1e-9, drop=light_on)
    with pytest.raises(tool.LostEdges, match='lost 2 of the 64'):
        tool.edges(path, GRID, 1.8)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(tool.FirstLookError, match='not found'):
        tool.edges(tmp_path / 'prbs.dat', GRID, 1.8)


def test_dout_high_in_a_dark_bit_fails(tmp_path):
    times, dout, idd, rising, falling = tool.edges(prbs_wave(tmp_path / 'prbs.dat', 1e-9, 1e-9), GRID, 1.8)
    with pytest.raises(tool.FirstLookError, match='not low throughout the dark bit'):
        tool.dark_supply(times, [1.8] * len(dout), idd, GRID, 1.8, 1e-9)


# INPUT POLE

def test_single_pole_is_found():
    frequencies = [1e3 * 10 ** (k / 50) for k in range(401)]
    magnitudes = [2e3 / math.sqrt(1 + (f / 300e6) ** 2) for f in frequencies]
    assert tool.input_pole(frequencies, magnitudes) == pytest.approx(300e6, rel=2e-3)


@pytest.mark.parametrize('last, fails', [(0.7072, True), (0.7070, False)])
def test_three_decibel_limit(last, fails):
    if fails:
        with pytest.raises(tool.FirstLookError, match='does not fall 3 dB'):
            tool.input_pole([1e3, 1e6], [1.0, last])
    else:
        assert tool.input_pole([1e3, 1e6], [1.0, last]) < 1e6


def test_sweep_with_a_zero_magnitude_fails():
    with pytest.raises(tool.FirstLookError, match='positive'):
        tool.input_pole([1e3, 1e6], [1.0, 0.0])
