import json
import re
import subprocess
from pathlib import Path

import pytest

from lacrxsizer import kits

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / 'build' / 'sky130' / 'netlist'
CELLS = ['rx_frontend', 'rx_channel']


@pytest.mark.parametrize('cell', CELLS)
def test_netlist_defines_the_cell_as_a_subcircuit(cell):
    text = (NETLISTS / f'{cell}.spice').read_text()
    assert re.search(rf'^\.subckt {cell} pd pd_ref dout vdd_rx vss_rx$', text, re.M)
    assert not re.search(r'^\.end\s*$', text, re.M)


def capacitance_to(path, net, other):
    total = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if line[:1] in 'Cc' and len(words) >= 4 and {words[1], words[2]} == {net, other}:
            total += float(words[3])
    return total


@pytest.fixture(scope='module')
def extracted():
    result = subprocess.run(['signoff', 'extract', 'signoff/sky130.toml', *CELLS],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / 'build' / 'extracted'


def detector_well():
    detector = json.loads((ROOT / 'blocks' / 'rx' / 'sky130' / 'sizes.json').read_text())['detector']
    return detector['w'] * detector['l'] * kits.well_area_cap('sky130')


def test_detector_well_is_extracted_once(extracted):
    well = detector_well()
    channel = capacitance_to(extracted / 'rx_channel.spice', 'pd', 'vss_rx')
    frontend = capacitance_to(extracted / 'rx_frontend.spice', 'pd', 'vss_rx')

    # D1 and its tap strap are what rx_channel adds to pd; the strap may add at most 10%
    assert well * 0.99 <= channel - frontend <= well * 1.10, (channel, frontend, well)


def test_dummy_detector_well_is_on_pd_ref(extracted):
    assert capacitance_to(extracted / 'rx_frontend.spice', 'pd_ref', 'vss_rx') >= detector_well() * 0.99
