import os
import re
from pathlib import Path

# Kits by the names users type. `name` is the project's short name (file names,
# the Makefile's KIT) and `signoff` the kit name that signoff knows.
KITS = {
    'sky130A': {
        'name': 'sky130',
        'signoff': 'sky130',
        'pdk': 'sky130A',
        'limits': 'signoff/sky130.limits.toml',
        'magic_tech': 'libs.tech/magic/sky130A.tech',
        'vdd': 1.8,
        # The fet part of the kit's `.lib sky130.lib.spice PROCESS` section. The whole
        # section reads every device family and takes about 8 s to load, this part 0.3 s.
        'models': [
            ('param', 'MC_MM_SWITCH=0'), ('param', 'MC_PR_SWITCH=0'), ('param', 'corner_factor=1'),
            ('param', 'process_mc_factor=1'), ('param', 'mismatch_factor=1'),
            ('include', 'libs.tech/combined/continuous/parameters_fet_{process}.spice'),
            ('include', 'libs.tech/combined/continuous/parameters_res_nom.spice'),
            ('include', 'libs.tech/combined/continuous/parameters_cap_nom.spice'),
            ('include', 'libs.tech/combined/continuous/models_global.spice'),
            ('include', 'libs.tech/combined/continuous/models_fet.spice'),
            ('include', 'libs.tech/combined/corners/{process}.spice'),
        ],
        'library': ('libs.tech/combined/sky130.lib.spice', '{process}'),
        'processes': ['tt', 'ss', 'ff', 'sf', 'fs'],
        'osdi': [],
        'scale': 1.0,  # sizes in um, the kit sets scale=1u
        'devices': {
            'nfet': {'model': 'sky130_fd_pr__nfet_01v8', 'prefix': 'm', 'inner': 'msky130_fd_pr__nfet_01v8'},
            'pfet': {'model': 'sky130_fd_pr__pfet_01v8', 'prefix': 'm', 'inner': 'msky130_fd_pr__pfet_01v8'},
        },
        'vectors': {
            'id': 'id', 'gm': 'gm', 'gds': 'gds', 'gmb': 'gmbs', 'cgg': 'cgg',
            'overlap': ['cgso', 'cgdo', 'cgbo'], 'vgs': 'vgs', 'vds': 'vds',
        },
        'lengths': [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0],
        'widths': [0.5, 1.0, 2.0, 4.0, 5.0, 10.0, 16.0],
        'vds': [0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.5],
        'vsb': [0.0, 0.2, 0.4, 0.6, 0.8, 1.0],
    },
    'ihp-sg13g2': {
        'name': 'sg13g2',
        'signoff': 'ihp-sg13g2',
        'pdk': 'ihp-sg13g2',
        'limits': 'signoff/sg13g2.limits.toml',
        'magic_tech': 'libs.tech/magic/ihp-sg13g2.tech',
        'vdd': 1.2,
        'models': [('lib', 'libs.tech/ngspice/models/cornerMOSlv.lib', 'mos_{process}')],
        'library': ('libs.tech/ngspice/models/cornerMOSlv.lib', 'mos_{process}'),
        'processes': ['tt', 'ss', 'ff', 'sf', 'fs'],
        'osdi': ['libs.tech/ngspice/osdi/psp103.osdi', 'libs.tech/ngspice/osdi/psp103_nqs.osdi'],
        'scale': 1e-6,
        'devices': {
            'nfet': {'model': 'sg13_lv_nmos', 'prefix': 'n', 'inner': 'nsg13_lv_nmos'},
            'pfet': {'model': 'sg13_lv_pmos', 'prefix': 'n', 'inner': 'nsg13_lv_pmos'},
        },
        'vectors': {
            'id': 'ids', 'gm': 'gm', 'gds': 'gds', 'gmb': 'gmb', 'cgg': 'cgg',
            'overlap': ['cgsol', 'cgdol'], 'vgs': 'vgs', 'vds': 'vds',
        },
        'lengths': [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0],
        'widths': [0.5, 1.0, 2.0, 4.0, 5.0, 10.0],
        'vds': [0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9],
        'vsb': [0.0, 0.2, 0.4, 0.6, 0.8],
    },
}


class KitError(Exception):
    pass


def kit(name):
    """The kit by its typed name or its short name."""
    for typed, settings in KITS.items():
        if name in (typed, settings['name']):
            return settings
    raise KitError(f'unknown kit {name!r}; known kits: {", ".join(sorted(KITS))}')


def typed_name(name):
    settings = kit(name)
    return next(typed for typed, value in KITS.items() if value is settings)


def pdk_root():
    root = os.environ.get('PDK_ROOT')
    if not root:
        raise KitError('PDK_ROOT is not set')
    return Path(root)


def well_area_cap(name):
    """Magic's n-well area capacitance to the substrate, in F/um2."""
    path = pdk_root() / kit(name)['pdk'] / kit(name)['magic_tech']
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f'cannot read the Magic tech file {path}: {error}') from None

    # first extract style only
    extract = text.split('\nextract', 1)
    if len(extract) < 2:
        raise KitError(f'{path} has no extract section')
    styles = re.split(r'\n\s*style\s', extract[1])
    first = styles[1] if len(styles) > 1 else extract[1]
    match = re.search(r'^\s*defaultareacap\s+nwell\s+\S+.*?\s(\d+(?:\.\d+)?)\s*$', first, re.M)
    if not match:
        raise KitError(f'{path}: no defaultareacap line for nwell in the first extract style')
    return float(match.group(1)) * 1e-18


# MODEL FILES

def model_lines(settings, process, root):
    """The netlist lines that load the kit's transistors at a process corner."""
    if process not in settings['processes']:
        raise KitError(f'{settings["pdk"]} has no process corner {process!r}')
    lines = []
    for entry in settings['models']:
        if entry[0] == 'param':
            lines.append(f'.param {entry[1]}')
        elif entry[0] == 'include':
            lines.append(f'.include "{root / settings["pdk"] / entry[1].format(process=process)}"')
        else:
            lines.append(f'.lib "{root / settings["pdk"] / entry[1].format(process=process)}" '
                         f'{entry[2].format(process=process)}')
    return lines


def corner_files(settings, process, root):
    """Every model file that model_lines reads, in reading order."""
    found = []
    for entry in settings['models']:
        if entry[0] == 'include':
            paths = model_files(root / settings['pdk'] / entry[1].format(process=process))
        elif entry[0] == 'lib':
            paths = model_files(root / settings['pdk'] / entry[1].format(process=process),
                                entry[2].format(process=process))
        else:
            continue
        found += [path for path in paths if path not in found]
    return found


def model_files(path, section=None):
    """Every file that ngspice reads for `.lib path section`, in reading order."""
    found = []
    _walk(Path(path), section, found, set())
    return found


def _walk(path, section, found, seen):
    key = (path, section)
    if key in seen:
        return
    seen.add(key)
    try:
        text = path.read_text(encoding='utf-8', errors='replace')
    except OSError as error:
        raise KitError(f'model file {path} cannot be read: {error.strerror}') from None
    if path not in found:
        found.append(path)

    inside = section is None
    located = section is None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith('*'):
            continue
        keyword = words[0].lower()
        if keyword == '.lib' and len(words) == 2:
            if section is not None and words[1].lower() == section.lower():
                inside = located = True
            continue
        if keyword == '.endl':
            if section is not None:
                inside = False
            continue
        if not inside:
            continue
        if keyword == '.include' and len(words) >= 2:
            _walk(_resolve(path, words[1]), None, found, seen)
        elif keyword == '.lib' and len(words) >= 3:
            _walk(_resolve(path, words[1]), words[2], found, seen)
    if not located:
        raise KitError(f'model file {path} has no section {section!r}')


def _resolve(including, name):
    name = name.strip('"\'')
    target = Path(name)
    return target if target.is_absolute() else including.parent / target
