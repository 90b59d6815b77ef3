import json
from pathlib import Path

import pytest

from lacrxsizer import schematic

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / 'blocks' / 'rx' / 'sky130'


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
])
def test_bad_sizes_fail_and_write_nothing(tmp_path, change, message):
    data = sizes()
    change(data)
    out = tmp_path / 'out'
    assert schematic.main([str(write_sizes(tmp_path, data)), str(out)]) == 1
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
