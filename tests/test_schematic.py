import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from lacrxsizer import kits, ngspice, schematic

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / 'blocks' / 'rx' / 'sky130'
SG13G2_CASE = ROOT / 'tests' / 'cases' / 'rx16-sg13g2-sizes-small.json'


def sizes():
    return json.loads((BLOCK / 'sizes.json').read_text())


def test_committed_schematics_equal_fresh_ones(tmp_path):
    names = schematic.write(schematic.load(BLOCK / 'sizes.json'), tmp_path)
    assert names == ['rx_channel.sch', 'rx_channel.sym', 'rx_frontend.sch', 'rx_frontend.sym']
    for name in names:
        assert (tmp_path / name).read_text() == (BLOCK / name).read_text(), name


def test_every_device_and_port_is_drawn():
    text = (BLOCK / 'rx_frontend.sch').read_text()
    data = sizes()
    for name in data['devices']:
        assert f'{{name={name}\n' in text
    for port in data['ports']:
        assert f'lab={port}}}' in text


def test_total_width_is_finger_width_times_fingers():
    text = (BLOCK / 'rx_frontend.sch').read_text()
    ml = sizes()['devices']['ML']
    assert f'name=ML\nL={ml["l"]:g}\nW={ml["w"] * ml["nf"]:g}\nnf={ml["nf"]}\n' in text


def write_sizes(tmp_path, data):
    path = tmp_path / 'sizes.json'
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize('change, message', [
    (lambda d: d['devices']['ML'].update(model='sky130_fd_pr__nodevice'), 'does not know'),
    (lambda d: d['devices']['ML'].pop('g'), 'lacks g'),
    (lambda d: d['devices']['ML'].update(w=-1.0), 'not a positive number'),
    (lambda d: d['devices']['ML'].update(nf=2.5), 'whole number'),
    (lambda d: d.pop('ports'), 'has no "ports"'),
    (lambda d: d.pop('kit'), 'has no "kit"'),
    (lambda d: d.update(kit='nokit'), "unknown kit 'nokit'"),
    (lambda d: d['devices']['ML'].update(model='sg13_lv_pmos'), 'sg13g2 model'),
])
def test_bad_sizes_fail_and_write_nothing(tmp_path, capsys, change, message):
    data = sizes()
    change(data)
    out = tmp_path / 'out'
    assert schematic.main([str(write_sizes(tmp_path, data)), str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_bad_sizes_messages(tmp_path):
    data = sizes()
    data['devices']['ML'].pop('g')
    with pytest.raises(schematic.SchematicError, match='device ML lacks g'):
        schematic.load(write_sizes(tmp_path, data))


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(schematic.SchematicError, match='not found'):
        schematic.load(tmp_path / 'none.json')
    garbled = tmp_path / 'garbled.json'
    garbled.write_text('{"cell": ')
    with pytest.raises(schematic.SchematicError, match='not valid JSON'):
        schematic.load(garbled)


def test_fingers_netlist_has_one_instance_a_finger():
    data = sizes()
    text = schematic.fingers(data)
    assert len([line for line in text.split('\n') if line.startswith('XML_') and ' pd ' in line]) == data['devices']['ML']['nf']
    assert '\nXML_0 pd vgl vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=1 l=0.5\n' in text
    assert '\nXR1A vdd_f o1a vss_rx sky130_fd_pr__res_high_po_2p85 l=31\n' in text
    fingers = sum(d['nf'] for d in data['devices'].values())
    assert text.count('\nX') == fingers


# SG13G2

def sg13g2_sizes():
    return json.loads(SG13G2_CASE.read_text())


def test_wrong_kit_model_is_named(tmp_path):
    data = sg13g2_sizes()
    data['devices']['ML']['model'] = 'sky130_fd_pr__pfet_01v8'
    with pytest.raises(schematic.SchematicError,
                       match="device ML has the sky130 model 'sky130_fd_pr__pfet_01v8', but the file is for sg13g2"):
        schematic.load(write_sizes(tmp_path, data))

    data = sizes()
    data['devices']['M1A']['model'] = 'sg13_lv_nmos'
    with pytest.raises(schematic.SchematicError,
                       match="device M1A has the sg13g2 model 'sg13_lv_nmos', but the file is for sky130"):
        schematic.load(write_sizes(tmp_path, data))


def test_sky130_resistor_in_an_sg13g2_file_fails(tmp_path):
    data = sg13g2_sizes()
    data['devices']['RB'] = sizes()['devices']['RB']
    with pytest.raises(schematic.SchematicError, match="device RB has the sky130 model 'sky130_fd_pr__res_high_po_0p69'"):
        schematic.load(write_sizes(tmp_path, data))


def test_unknown_kit_gives_the_kit_error(tmp_path):
    data = sg13g2_sizes()
    data['kit'] = 'nokit'
    with pytest.raises(schematic.SchematicError, match="unknown kit 'nokit'; known kits: ihp-sg13g2, sky130A"):
        schematic.load(write_sizes(tmp_path, data))
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        schematic.xschemrc('nokit')


def test_typed_kit_name_is_taken(tmp_path):
    data = sg13g2_sizes()
    data['kit'] = 'ihp-sg13g2'
    assert schematic.load(write_sizes(tmp_path, data))['devices'] == sg13g2_sizes()['devices']


def test_sg13g2_devices_take_the_kit_symbols(tmp_path):
    schematic.write(schematic.load(SG13G2_CASE), tmp_path)
    text = (tmp_path / 'rx_frontend.sch').read_text()
    assert 'sky130' not in text
    assert 'C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M1A\nl=0.35u\nw=15u\nng=6\nm=1\nmodel=sg13_lv_nmos\nspiceprefix=X}' in text
    assert 'C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=ML\nl=0.5u\nw=10u\nng=10\nm=1\nmodel=sg13_lv_pmos\nspiceprefix=X}' in text
    assert 'C {lab_pin.sym} 260 30 0 0 {name=l_ML_d sig_type=std_logic lab=pd}' in text
    assert 'C {lab_pin.sym} 980 -30 0 0 {name=l_M1A_d sig_type=std_logic lab=dout}' in text


def test_sg13g2_fingers_are_in_metres():
    data = sg13g2_sizes()
    text = schematic.fingers(data)
    assert '\nXM1A_5 dout pd vss_rx vss_rx sg13_lv_nmos w=2.5u l=0.35u ng=1 m=1\n' in text
    assert '\nXM8_0 dout pd_ref vss_rx vss_rx sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1\n' in text
    assert text.count('\nX') == sum(d['nf'] for d in data['devices'].values())


def test_xschemrc_for_each_kit():
    assert schematic.xschemrc('sky130') == (BLOCK / 'xschemrc').read_text()
    assert schematic.xschemrc('sky130A') == (BLOCK / 'xschemrc').read_text()
    lines = schematic.xschemrc('ihp-sg13g2').splitlines()
    assert lines[-3:] == ['set env(PDK) ihp-sg13g2',
                          'source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc',
                          'append XSCHEM_LIBRARY_PATH :[file dirname [info script]]']


@pytest.fixture(scope='module')
def sg13g2_netlists(tmp_path_factory):
    """Netlists of both cells from xschem, with an empty HOME, no PWD and PDK naming the other kit."""
    folder = tmp_path_factory.mktemp('sg13g2')
    schematic.write(schematic.load(SG13G2_CASE), folder)
    (folder / 'xschemrc').write_text(schematic.xschemrc('sg13g2'))
    home = folder / 'home'
    (home / '.xschem').mkdir(parents=True)
    out = folder / 'netlist'
    out.mkdir()

    # xschem also finds symbols in its working folder, which would hide a library path the rc file never set
    elsewhere = folder / 'elsewhere'
    elsewhere.mkdir()
    environment = {key: value for key, value in os.environ.items() if key != 'PWD'}
    environment.update(HOME=str(home), PDK='sky130A')

    texts = {}
    for cell in ('rx_frontend', 'rx_channel'):
        command = ['xschem', '-n', '-s', '-q', '-x', '--rcfile', str(folder / 'xschemrc'),
                   '--preinit', 'set top_is_subckt 1', '--tcl', 'set undo_type memory',
                   '-o', str(out), '-N', f'{cell}.spice', str(folder / f'{cell}.sch')]
        result = subprocess.run(command, cwd=elsewhere, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
        texts[cell] = (out / f'{cell}.spice').read_text()
    return folder, texts


def instances(text, cell):
    match = re.search(rf'(?ms)^\.subckt {cell} .*?$(.*?)^\.ends', text)
    assert match, f'the netlist has no .subckt {cell}'
    return [line.split() for line in match.group(1).splitlines() if line[:1] not in ('', '*', '+', '.')]


def test_sg13g2_netlist_has_every_device(sg13g2_netlists):
    folder, texts = sg13g2_netlists
    data = sg13g2_sizes()
    assert re.search(r'(?m)^\.subckt rx_channel pd pd_ref dout vdd_rx vss_rx$', texts['rx_channel'])
    assert re.findall(r'(?m)^\*\* sch_path: (\S+)$', texts['rx_channel']) == [
        str(folder / 'rx_channel.sch'), str(folder / 'rx_frontend.sch')]
    assert list((folder / 'elsewhere').iterdir()) == []

    for cell in ('rx_frontend', 'rx_channel'):
        found = {words[0]: words for words in instances(texts[cell], 'rx_frontend')}
        assert sorted(found) == sorted(f'X{name}' for name in data['devices']), cell
        for name, device in data['devices'].items():
            words = found[f'X{name}']
            assert words[1:6] == [device[pin] for pin in 'dgsb'] + [device['model']], words
            values = dict(word.split('=') for word in words[6:])
            assert sorted(values) == ['l', 'm', 'ng', 'w'], words
            assert values['w'].endswith('u') and values['l'].endswith('u'), words
            assert float(values['w'][:-1]) == pytest.approx(device['w'] * device['nf'], rel=1e-9), words
            assert float(values['l'][:-1]) == pytest.approx(device['l'], rel=1e-9), words
            assert (values['ng'], values['m']) == (str(device['nf']), '1'), words


def test_netlisted_instance_runs_in_ngspice(sg13g2_netlists, tmp_path):
    # XM1A (15 um / 0.35 um, six fingers) against its six fingers from fingers(), at VGS 0.8 V and VDS 1.2 V
    folder, texts = sg13g2_netlists
    settings = kits.kit('sg13g2')
    root = kits.pdk_root()
    netlisted = next(words for words in instances(texts['rx_channel'], 'rx_frontend') if words[0] == 'XM1A')
    split = [line.split() for line in schematic.fingers(sg13g2_sizes()).splitlines()]
    fingers = [words for words in split if words and words[0].startswith('XM1A_')]
    assert len(fingers) == 6
    lines = ['* netlisted SG13G2 instance at one operating point', *kits.model_lines(settings, 'tt', root),
             'vd d 0 1.2', 'vf f 0 1.2', 'vg g 0 0.8',
             ' '.join([netlisted[0], 'd g 0 0', *netlisted[5:]])]
    lines += [' '.join([words[0], 'f g 0 0', *words[5:]]) for words in fingers]
    lines += ['.control', *[f'pre_osdi {root / settings["pdk"] / path}' for path in settings['osdi']],
              'set num_threads=1', 'op', 'print i(vd)', 'print i(vf)', 'echo op done', '.endc', '.end']
    deck = tmp_path / 'op.spice'
    deck.write_text('\n'.join(lines) + '\n')
    log = ngspice.run(deck, tmp_path / 'op.log', done='op done')

    current = {name: -float(re.search(rf'^i\({name}\) = (\S+)', log, re.M).group(1)) for name in ('vd', 'vf')}
    print(current)
    # about 110 uA/um at this bias, so a width off by 1e6 cannot pass
    assert 0.5e-3 < current['vd'] < 5e-3
    assert current['vf'] == pytest.approx(current['vd'], rel=1e-3)
