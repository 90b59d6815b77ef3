import os
import re
from pathlib import Path

KITS = {
    'sky130': {
        'pdk': 'sky130A',
        'magic_tech': 'libs.tech/magic/sky130A.tech',
        'vdd': 1.8,
    },
}


class KitError(Exception):
    pass


def kit(name):
    if name not in KITS:
        raise KitError(f'unknown kit {name!r}; known kits: {", ".join(sorted(KITS))}')
    return KITS[name]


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
