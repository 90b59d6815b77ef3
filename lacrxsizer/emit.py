import json
import os
from pathlib import Path

from lacrxsizer import benches, kits, schematic
from lacrxsizer.files import write_atomic

CELLS = ('rx_frontend', 'rx_channel')  # cell and wrapper that the benches instantiate
THRESHOLD_SINK = 'ITH'


class EmitError(Exception):
    pass


def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise EmitError(f'{path} not found; {what}') from None
    except (OSError, UnicodeDecodeError) as error:
        raise EmitError(f'cannot read {path}: {error}') from None
    except json.JSONDecodeError as error:
        raise EmitError(f'{path} is not valid JSON: {error}') from None


def load(folder, kit=None, hint=None):
    """The sizes and predictions in folder, checked against each other and against the kit asked for."""
    folder = Path(folder)
    hint = hint or f'run lacrxsizer size examples/rx16.yaml --kit {kit or "KIT"} first'
    try:
        sizes = schematic.load(folder / 'sizes.json')
    except schematic.SchematicError as error:
        raise EmitError(f'{error}; {hint}' if 'not found' in str(error) else str(error)) from None
    predictions = read_json(folder / 'predictions.json', hint)
    if not isinstance(predictions, dict) or not all(isinstance(predictions.get(key), dict) for key in ('figures', 'once')):
        raise EmitError(f'{folder / "predictions.json"} holds no "figures" and "once" tables')
    wanted = kits.typed_name(kit or sizes['kit'])
    for name, found in (('sizes.json', sizes.get('kit')), ('predictions.json', predictions.get('kit'))):
        try:
            typed = kits.typed_name(found or '')
        except kits.KitError:
            raise EmitError(f'{folder / name} names the kit {found!r}, which is not known') from None
        if typed != wanted:
            raise EmitError(f'{folder / name} is for {typed}, not for {wanted}')
    if (sizes['cell'], sizes.get('wrapper')) != CELLS:
        raise EmitError(f'{folder / "sizes.json"} has cell {sizes["cell"]!r} and wrapper {sizes.get("wrapper")!r}, '
                        f'not {CELLS[0]!r} and {CELLS[1]!r}')
    if THRESHOLD_SINK not in sizes['devices']:
        raise EmitError(f'{folder / "sizes.json"} has no threshold sink {THRESHOLD_SINK}')
    return wanted, sizes, predictions


def sink_vector(kit, sizes):
    """The ngspice vector of the threshold sink's drain current, inside the benches' hierarchy."""
    settings = kits.kit(kit)
    role = schematic.model_kind(sizes['devices'][THRESHOLD_SINK]['model'])[1]
    device = settings['devices'][role]
    path = f'x1.x{CELLS[0]}.x{THRESHOLD_SINK}'.lower()
    return f'@{device["prefix"]}.{path}.{device["inner"]}[{settings["vectors"]["id"]}]'


def files(sizes, predictions, kit):
    """Every emitted file by its path inside the output folder."""
    cell, wrapper = CELLS
    out = {
        f'{cell}.sch': schematic.schematic(sizes),
        f'{cell}.sym': schematic.symbol(cell, sizes['ports']),
        f'{wrapper}.sch': schematic.wrapper(wrapper, cell, sizes['ports']),
        f'{wrapper}.sym': schematic.symbol(wrapper, sizes['ports']),
        'xschemrc': schematic.xschemrc(kit),
        'sizes.json': json.dumps(sizes, indent=1) + '\n',
        'predictions.json': json.dumps(predictions, indent=1) + '\n',
    }
    decks = benches.decks()
    for name in ('prbs.spice', 'thresh.spice', 'supply_dc.spice'):
        out[f'benches/{name}'] = decks[name]
    for name, text in benches.verify_decks(sink_vector(kit, sizes)).items():
        out[f'benches/{name}'] = text
    return out


def emit(source, folder, kit):
    _, sizes, predictions = load(source, kit)
    texts = files(sizes, predictions, kit)
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise EmitError(f'{folder} exists and is not a folder')
    for name, text in texts.items():
        write_atomic(folder / name, text)
    return [str(folder / name) for name in texts], sizes.get('misses', [])


def default_source(kit):
    return Path('build') / 'size' / f'rx16-{kits.typed_name(kit)}'


def main(arguments):
    kit = kits.typed_name(arguments.kit)
    source = Path(arguments.sizes) if arguments.sizes else default_source(kit)
    written, misses = emit(source, arguments.xschem, kit)
    lines = [os.path.normpath(path) for path in written]
    notes = []
    if misses:
        notes.append(f'emit: the sizes in {source} miss {len(misses)} requirement(s), as size listed them; '
                     'the files are written as sized')
    return lines, notes
