import copy
import math
from pathlib import Path

import yaml


class RequirementError(Exception):
    pass


# Every key of the requirements file with its type. A value of None has no default and must be given.
SPEC = {
    'bit_rate': (float, None),  # b/s
    'peak_current': (float, None),  # A
    'threshold': (float, None),  # A
    'load': (float, None),  # F on dout
    'detector': ({'width': (float, None), 'length': (float, None)}, None),  # um
    'supply': (dict, None),  # kit -> [low, nominal, high] V
    'responsivity': (list, [0.025, 0.03]),  # A/W
}

LIMITS = {
    'supply_current': (float, None),  # A
    'pwd': (float, None),  # % of UI
    'threshold_sigma': (float, None),  # A
    'area': (float, None),  # um2
}

DESIGN = {
    'margins': {
        'first_stage': (float, 0.15),  # V, pair and tail of the first stage
        'shift_bias': (float, 0.15),  # V, the level shifter's bias device
        'other': (float, 0.05),  # V, every other saturated device
    },
    'input': {
        'tau_fraction': (float, 0.2),  # of the UI
        'load_length': (float, 0.5),
        'load_width': (float, 1.0),
        'sink_limit': (float, 120e-6),  # A, largest standing current IB tried
        'wire_cap': (float, 10e-15),  # F on pd
        'shift_gm_id': (float, 12.0),
        'shift_length': (float, 0.18),
        'shift_width': (float, 2.0),
        'shift_pole_fraction': (float, 0.25),  # of tau
    },
    'buffer': {
        'stages': (int, 3),
        'gm_id': (float, 10.0),
        'length': (float, 0.5),
        'width': (float, 2.0),
        'tail': (float, 40e-6),  # A, each differential stage
        'gain': (float, 3.5),  # each differential stage
        'load_length': (float, 0.25),
        'load_width': (float, 0.5),
        'replica_tail': (float, 30e-6),  # A, the single-ended last stage
        'replica_sink': (float, 0.1667),  # standing sink on x as a fraction of that tail
        'replica_load_width': (float, 10.0),
        'replica_load_length': (float, 0.18),
        'replica_input_drop': (float, 0.5),  # V, load drop of the stage ahead of the replica stage
        'wire_cap': (float, 5e-15),  # F on each stage output
        'equalizer': (str, 'none'),
    },
    'output': {
        'charge_current': (float, 220e-6),  # A, M8 at half the supply, tt
        'length': (float, 0.35),
        'width': (float, 2.0),
        'mirror_ratio': (int, 4),
        'mirror_width': (float, 4.0),
        'wire_cap': (float, 5e-15),  # F on dout besides the load
    },
    'bias': {
        'unit_width': (float, 5.0),
        'unit_length': (float, 1.0),
        'multiplier': (int, 8),
        'resistor_width': (float, 0.5),
        'resistor_length': (float, 4.0),
        'resistor_fingers': (int, 1),
        'mirror_width': (float, 4.0),
        'mirror_length': (float, 1.0),
        'startup_fingers': (int, 4),  # MSN, against the weak pull-up MSP
    },
    'filter': {
        'width': (float, 10.0),
        'length': (float, 0.5),
        'fingers': (int, 12),
        'cap_width': (float, 10.0),
        'cap_length': (float, 10.0),
        'cap_fingers': (int, 4),
    },
    'sigma_margin': (float, 1.0),  # % of UI kept out of the PWD budget
    'area_overhead': (float, 2.5),  # drawn area over gate area
}

EQUALIZERS = ('none',)
TOP = {'spec': SPEC, 'limits': LIMITS, 'design': DESIGN}


def load(path):
    path = Path(path)
    try:
        text = path.read_text(encoding='utf-8')
    except FileNotFoundError:
        raise RequirementError(f'{path} not found') from None
    except (OSError, UnicodeDecodeError) as error:
        raise RequirementError(f'cannot read {path}: {error}') from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise RequirementError(f'{path} is not valid YAML: {error}') from None
    if not isinstance(data, dict):
        raise RequirementError(f'{path} does not hold a mapping of spec, limits and design')
    result = _fill(data, TOP, str(path), required=('spec', 'limits'))
    _check(result, path)
    return result


def _fill(data, schema, where, required=()):
    if not isinstance(data, dict):
        raise RequirementError(f'{where} must be a mapping')
    unknown = sorted(set(data) - set(schema))
    if unknown:
        raise RequirementError(f'{where}: unknown key {unknown[0]!r}; known keys: {", ".join(schema)}')
    result = {}
    for key, entry in schema.items():
        here = f'{where}: {key}'
        if isinstance(entry, dict):
            if key in required and key not in data:
                raise RequirementError(f'{where}: missing key {key!r}')
            result[key] = _fill(data.get(key, {}), entry, here)
            continue
        kind, default = entry
        if key not in data:
            if default is None:
                raise RequirementError(f'{where}: missing key {key!r}')
            result[key] = copy.deepcopy(default)
            continue
        result[key] = _value(data[key], kind, here)
    return result


def _value(value, kind, where):
    if isinstance(kind, dict):
        return _fill(value, kind, where)
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            try:
                value = float(str(value))
            except ValueError:
                raise RequirementError(f'{where} = {value!r} is not a number') from None
        if not math.isfinite(float(value)):
            raise RequirementError(f'{where} = {value!r} is not a finite number')
        return float(value)
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise RequirementError(f'{where} = {value!r} is not a whole number')
        return value
    if kind is str:
        if not isinstance(value, str):
            raise RequirementError(f'{where} = {value!r} is not a word')
        return value
    if not isinstance(value, kind):
        raise RequirementError(f'{where} = {value!r} is not a {kind.__name__}')
    return value


def _check(result, path):
    spec = result['spec']
    for key in ('bit_rate', 'peak_current', 'threshold', 'load'):
        if spec[key] <= 0:
            raise RequirementError(f'{path}: spec: {key} = {spec[key]!r} must be positive')
    if not spec['threshold'] < spec['peak_current']:
        raise RequirementError(f'{path}: spec: threshold {spec["threshold"]:g} A is not below the peak current '
                               f'{spec["peak_current"]:g} A')
    for key in ('width', 'length'):
        if spec['detector'][key] <= 0:
            raise RequirementError(f'{path}: spec: detector: {key} must be positive')
    for kit, supplies in spec['supply'].items():
        if (not isinstance(supplies, list) or len(supplies) != 3
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in supplies)
                or not supplies[0] < supplies[1] < supplies[2]):
            raise RequirementError(f'{path}: spec: supply: {kit} must be three rising voltages, low, nominal '
                                   f'and high, not {supplies!r}')
    responsivity = spec['responsivity']
    if len(responsivity) != 2 or not all(isinstance(r, (int, float)) and r > 0 for r in responsivity):
        raise RequirementError(f'{path}: spec: responsivity must be two positive numbers in A/W')
    for key, value in result['limits'].items():
        if value <= 0:
            raise RequirementError(f'{path}: limits: {key} = {value!r} must be positive')
    design = result['design']
    if design['buffer']['stages'] < 2:
        raise RequirementError(f'{path}: design: buffer: stages = {design["buffer"]["stages"]} must be at least 2 '
                               '(one differential stage and the single-ended replica stage)')
    if design['buffer']['equalizer'] not in EQUALIZERS:
        raise RequirementError(f'{path}: design: buffer: equalizer {design["buffer"]["equalizer"]!r} is not coded; '
                               f'known: {", ".join(EQUALIZERS)}')
    if not 0 < design['buffer']['replica_sink'] < 0.5:
        raise RequirementError(f'{path}: design: buffer: replica_sink must lie between 0 and 0.5')
    if design['output']['mirror_ratio'] < 1:
        raise RequirementError(f'{path}: design: output: mirror_ratio must be at least 1')
    for group, values in design.items():
        if isinstance(values, dict):
            for key, value in values.items():
                if isinstance(value, (int, float)) and not isinstance(value, bool) and value <= 0:
                    raise RequirementError(f'{path}: design: {group}: {key} = {value!r} must be positive')


def supplies(requirements, kit):
    table = requirements['spec']['supply']
    if kit not in table:
        raise RequirementError(f'spec: supply has no entry for {kit}; it has {", ".join(table) or "none"}')
    return tuple(float(v) for v in table[kit])
