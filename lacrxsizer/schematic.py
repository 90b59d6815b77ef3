import argparse
import json
import sys
from pathlib import Path

from lacrxsizer import kits

# PIN OFFSETS OF THE KIT SYMBOLS
MOS_PINS = {'d': (20, -30), 'g': (-20, 0), 's': (20, 30), 'b': (20, 0)}
PMOS_PINS = {'d': (20, 30), 'g': (-20, 0), 's': (20, -30), 'b': (20, 0)}
RES_PINS = {'p': (0, -30), 'm': (0, 30), 'b': (-20, 0)}

PITCH_X = 240
PITCH_Y = 200
PER_ROW = 8


class SchematicError(Exception):
    pass


def model_kind(model):
    """The kit and the kind (nfet, pfet or res) of a device model, or None for a model no kit has."""
    for settings in kits.KITS.values():
        for role, device in settings['devices'].items():
            if device['model'] == model:
                return settings['name'], role
    if model.startswith('sky130_fd_pr__res_'):
        return 'sky130', 'res'
    return None


def load(path):
    try:
        sizes = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SchematicError(f'{path} not found') from None
    except json.JSONDecodeError as error:
        raise SchematicError(f'{path} is not valid JSON: {error}') from None
    for key in ('kit', 'cell', 'ports', 'devices'):
        if key not in sizes:
            raise SchematicError(f'{path} has no "{key}"')
    try:
        kit = kits.kit(sizes['kit'])['name']
    except kits.KitError as error:
        raise SchematicError(f'{path}: {error}') from None

    for name, device in sizes['devices'].items():
        model = device.get('model', '')
        found = model_kind(model) if isinstance(model, str) else None
        if found is None:
            raise SchematicError(f'{path}: device {name} has a model the schematic writer does not know: {model!r}')
        if found[0] != kit:
            raise SchematicError(f'{path}: device {name} has the {found[0]} model {model!r}, '
                                 f'but the file is for {kit}')
        if found[1] == 'res':
            needed = ('l', 'p', 'm', 'b')
        else:
            needed = ('w', 'l', 'nf', 'd', 'g', 's', 'b')
        missing = [key for key in needed if key not in device]
        if missing:
            raise SchematicError(f'{path}: device {name} lacks {", ".join(missing)}')
        for key in ('w', 'l'):
            if key in device and not (isinstance(device[key], (int, float)) and device[key] > 0):
                raise SchematicError(f'{path}: device {name} has {key} = {device[key]!r}, not a positive number')
        if 'nf' in device and not (isinstance(device['nf'], int) and device['nf'] >= 1):
            raise SchematicError(f'{path}: device {name} has nf = {device["nf"]!r}, not a whole number of fingers')
    return sizes


def number(value):
    return f'{value:.6g}'


def device_lines(name, device, x, y):
    kit, role = model_kind(device['model'])
    if kit == 'sg13g2':
        lines = sg13g2_lines(name, device, x, y)
        pins = PMOS_PINS if role == 'pfet' else MOS_PINS
    elif role == 'res':
        lines = sky130_resistor_lines(name, device, x, y)
        pins = RES_PINS
    else:
        lines = sky130_lines(name, device, x, y)
        pins = PMOS_PINS if role == 'pfet' else MOS_PINS
    for pin, (dx, dy) in pins.items():
        lines.append(f'C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l_{name}_{pin} sig_type=std_logic lab={device[pin]}}}')
    return lines


def sky130_lines(name, device, x, y):
    kind = device['model'].removeprefix('sky130_fd_pr__')
    total = device['w'] * device['nf']
    return [f'C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name}\nL={number(device["l"])}\n'
            f'W={number(total)}\nnf={device["nf"]}\nmult=1\n'
            f'ad="\'int((nf+1)/2) * W/nf * 0.29\'"\npd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
            f'as="\'int((nf+2)/2) * W/nf * 0.29\'"\nps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
            f'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\nsa=0 sb=0 sd=0\nmodel={kind}\nspiceprefix=X}}']


def sky130_resistor_lines(name, device, x, y):
    kind = device['model'].removeprefix('sky130_fd_pr__')
    return [f'C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name}\nL={number(device["l"])}\n'
            f'model={kind}\nspiceprefix=X\nmult=1}}']


def sg13g2_lines(name, device, x, y):
    # w is the total width of all fingers, with the u suffix of the kit's template
    model = device['model']
    total = device['w'] * device['nf']
    return [f'C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nl={number(device["l"])}u\n'
            f'w={number(total)}u\nng={device["nf"]}\nm=1\nmodel={model}\nspiceprefix=X}}']


def port_lines(ports, x0, y0):
    lines = []
    for k, port in enumerate(ports):
        lines.append(f'C {{iopin.sym}} {x0} {y0 + 40 * k} 0 0 {{name=p{k + 1} lab={port}}}')
    return lines


def schematic(sizes):
    lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    lines += port_lines(sizes['ports'], -200, 0)
    for k, (name, device) in enumerate(sizes['devices'].items()):
        lines += device_lines(name, device, (k % PER_ROW) * PITCH_X, (k // PER_ROW) * PITCH_Y)
    return '\n'.join(lines) + '\n'


def symbol(cell, ports):
    height = 40 * len(ports) + 20
    lines = ['v {xschem version=3.4.5 file_version=1.2}',
             'G {}',
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             'V {}', 'S {}', 'E {}',
             f'B 4 -60 -20 60 {height - 20} {{}}',
             f'T {{@symname}} -50 {height - 15} 0 0 0.3 0.3 {{}}',
             'T {@name} -50 -35 0 0 0.3 0.3 {}']
    for k, port in enumerate(ports):
        y = 40 * k
        lines.append(f'L 7 -80 {y} -60 {y} {{}}')
        lines.append(f'B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={port} dir=inout}}')
        lines.append(f'T {{{port}}} -55 {y - 6} 0 0 0.2 0.2 {{}}')
    return '\n'.join(lines) + '\n'


def wrapper(cell, inner, ports):
    lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    lines += port_lines(ports, -300, 0)
    lines.append(f'C {{{inner}.sym}} 0 0 0 0 {{name=x{inner}}}')
    for k, port in enumerate(ports):
        lines.append(f'C {{lab_pin.sym}} -80 {40 * k} 0 0 {{name=l{k} sig_type=std_logic lab={port}}}')
    return '\n'.join(lines) + '\n'


def fingers(sizes):
    """The cell as a SPICE subcircuit with one instance a finger, as extraction gives it."""
    lines = [f'* {sizes["cell"]}, one instance a finger, written by lacrxsizer.schematic from sizes.json',
             f'.subckt {sizes["cell"]} ' + ' '.join(sizes['ports'])]
    for name, device in sizes['devices'].items():
        model = device['model']
        kit, role = model_kind(model)
        if role == 'res':
            lines.append(f'X{name} {device["p"]} {device["m"]} {device["b"]} {model} l={number(device["l"])}')
            continue
        pins = ' '.join(device[pin] for pin in ('d', 'g', 's', 'b'))
        if kit == 'sg13g2':
            size = f'w={number(device["w"])}u l={number(device["l"])}u ng=1 m=1'
        else:
            size = f'w={number(device["w"])} l={number(device["l"])}'
        for k in range(device['nf']):
            lines.append(f'X{name}_{k} {pins} {model} {size}')
    lines.append('.ends')
    return '\n'.join(lines) + '\n'


# XSCHEM SETUP
# IHP's rc file fails, and the folder's own path line after it is never read, when $env(PWD) is missing
# or $env(PDK) names another kit (it then sources that kit's DRC script). Both are set before it is sourced.
RC_SETUP = {
    'sky130': [],
    'sg13g2': ['# environment the kit rc file reads',
               'if {![info exists env(PWD)]} {set env(PWD) [pwd]}',
               'set env(PDK) ihp-sg13g2'],
}


def xschemrc(kit):
    """The rc file for a folder of written schematics: the kit's own rc file, then the folder itself."""
    settings = kits.kit(kit)
    lines = RC_SETUP[settings['name']] + [
        f'source $env(PDK_ROOT)/{settings["pdk"]}/libs.tech/xschem/xschemrc',
        'append XSCHEM_LIBRARY_PATH :[file dirname [info script]]']
    return '\n'.join(lines) + '\n'


def replace(path, text):
    temporary = path.with_name(path.name + '.tmp')
    temporary.write_text(text)
    temporary.replace(path)


def write(sizes, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = sizes['cell']
    files = {f'{cell}.sch': schematic(sizes), f'{cell}.sym': symbol(cell, sizes['ports'])}
    if 'wrapper' in sizes:
        files[f'{sizes["wrapper"]}.sch'] = wrapper(sizes['wrapper'], cell, sizes['ports'])
        files[f'{sizes["wrapper"]}.sym'] = symbol(sizes['wrapper'], sizes['ports'])
    for name, text in files.items():
        replace(folder / name, text)
    return sorted(files)


def main(argv=None):
    parser = argparse.ArgumentParser(prog='lacrxsizer.schematic')
    parser.add_argument('sizes')
    parser.add_argument('folder')
    parser.add_argument('--fingers', metavar='FILE', help='also write the cell with one instance a finger')
    args = parser.parse_args(argv)
    try:
        sizes = load(args.sizes)
        names = write(sizes, args.folder)
        if args.fingers:
            Path(args.fingers).parent.mkdir(parents=True, exist_ok=True)
            replace(Path(args.fingers), fingers(sizes))
    except SchematicError as error:
        print(f'schematic: {error}', file=sys.stderr)
        return 1
    print(' '.join(names))
    return 0


if __name__ == '__main__':
    sys.exit(main())
