import copy
from pathlib import Path

import pytest
import yaml

from lacrxsizer import requirements

EXAMPLE = Path(__file__).resolve().parent.parent / 'examples' / 'rx16.yaml'


def example():
    return yaml.safe_load(EXAMPLE.read_text())


def written(folder, data):
    path = folder / 'rx.yaml'
    path.write_text(data if isinstance(data, str) else yaml.safe_dump(data))
    return path


def changed(change):
    data = copy.deepcopy(example())
    change(data)
    return data


def test_example_loads():
    loaded = requirements.load(EXAMPLE)
    assert loaded['spec']['bit_rate'] == 500e6
    assert loaded['spec']['supply']['sky130A'] == [1.62, 1.8, 1.98]
    assert loaded['limits']['pwd'] == 15.0
    assert loaded['design']['buffer']['stages'] == 3
    assert loaded['design']['buffer']['equalizer'] == 'none'
    assert requirements.supplies(loaded, 'sky130A') == (1.62, 1.8, 1.98)


def test_example_round_trip_loads(tmp_path):
    assert requirements.load(written(tmp_path, example())) == requirements.load(EXAMPLE)


def test_defaults_fill_a_missing_design(tmp_path):
    # the example repeats every default, so a file without its design section loads the same
    data = example()
    del data['design']
    assert requirements.load(written(tmp_path, data)) == requirements.load(EXAMPLE)


@pytest.mark.parametrize('change, message', [
    (lambda d: d['spec'].pop('bit_rate'), "spec: missing key 'bit_rate'"),
    (lambda d: d['limits'].pop('pwd'), "limits: missing key 'pwd'"),
    (lambda d: d['spec']['detector'].pop('width'), "detector: missing key 'width'"),
    (lambda d: d.pop('limits'), "missing key 'limits'"),
])
def test_missing_key(tmp_path, change, message):
    with pytest.raises(requirements.RequirementError, match=message):
        requirements.load(written(tmp_path, changed(change)))


@pytest.mark.parametrize('change, key', [
    (lambda d: d['spec'].update(bitrate=1e9), 'bitrate'),
    (lambda d: d['design']['buffer'].update(stage=3), 'stage'),
    (lambda d: d.update(extras={}), 'extras'),
])
def test_unknown_key_is_named(tmp_path, change, key):
    with pytest.raises(requirements.RequirementError, match=f"unknown key '{key}'"):
        requirements.load(written(tmp_path, changed(change)))


@pytest.mark.parametrize('text', ['spec: [1, 2\nlimits: {', 'spec:\n  bit_rate: 5e8\n bad indent: 1\n'])
def test_garbled_yaml(tmp_path, text):
    with pytest.raises(requirements.RequirementError, match='is not valid YAML'):
        requirements.load(written(tmp_path, text))


@pytest.mark.parametrize('text', ['', '- spec\n- limits\n', 'just words\n'])
def test_not_a_mapping(tmp_path, text):
    with pytest.raises(requirements.RequirementError, match='does not hold a mapping'):
        requirements.load(written(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(requirements.RequirementError, match='not found'):
        requirements.load(tmp_path / 'none.yaml')


@pytest.mark.parametrize('change, message', [
    (lambda d: d['limits'].update(pwd='fifteen'), "limits: pwd = 'fifteen' is not a number"),
    (lambda d: d['spec'].update(load=True), 'spec: load = True is not a number'),
    (lambda d: d['design']['input'].update(wire_cap=float('nan')), 'input: wire_cap = nan is not a finite number'),
    (lambda d: d['design']['buffer'].update(stages=3.5), 'buffer: stages = 3.5 is not a whole number'),
])
def test_not_a_number(tmp_path, change, message):
    with pytest.raises(requirements.RequirementError, match=message):
        requirements.load(written(tmp_path, changed(change)))


@pytest.mark.parametrize('supply', [[1.8, 1.62, 1.98], [1.62, 1.98, 1.8], [1.62, 1.62, 1.98], [1.62, 1.8],
                                    [1.62, 'high', 1.98], 1.8])
def test_supply_must_rise(tmp_path, supply):
    data = changed(lambda d: d['spec']['supply'].update(sky130A=supply))
    with pytest.raises(requirements.RequirementError, match='supply: sky130A must be three rising voltages'):
        requirements.load(written(tmp_path, data))


def test_equalizer_not_coded(tmp_path):
    data = changed(lambda d: d['design']['buffer'].update(equalizer='rc'))
    with pytest.raises(requirements.RequirementError, match="buffer: equalizer 'rc' is not coded; known: none"):
        requirements.load(written(tmp_path, data))


@pytest.mark.parametrize('change, message', [
    (lambda d: d['spec'].update(threshold=20e-6), 'threshold .* is not below the peak current'),
    (lambda d: d['limits'].update(area=0), 'limits: area = 0.0 must be positive'),
    (lambda d: d['design']['buffer'].update(stages=1), 'stages = 1 must be at least 2'),
    (lambda d: d['design']['buffer'].update(replica_sink=0.5), 'replica_sink must lie between 0 and 0.5'),
    (lambda d: d['design']['input'].update(load_width=-1.0), 'design: input: load_width = -1.0 must be positive'),
])
def test_out_of_range(tmp_path, change, message):
    with pytest.raises(requirements.RequirementError, match=message):
        requirements.load(written(tmp_path, changed(change)))


def test_supplies_of_an_unknown_kit():
    with pytest.raises(requirements.RequirementError, match='supply has no entry for nokit'):
        requirements.supplies(requirements.load(EXAMPLE), 'nokit')
