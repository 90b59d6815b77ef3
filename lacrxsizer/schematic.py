import argparse
import json
import sys
from pathlib import Path

# PIN OFFSETS OF THE KIT SYMBOLS
MOS_PINS = {'d': (20, -30), 'g': (-20, 0), 's': (20, 30), 'b': (20, 0)}
PMOS_PINS = {'d': (20, 30), 'g': (-20, 0), 's': (20, -30), 'b': (20, 0)}
RES_PINS = {'p': (0, -30), 'm': (0, 30), 'b': (-20, 0)}

PITCH_X = 240
PITCH_Y = 200
PER_ROW = 8


class SchematicError(Exception):
    pass


def load(path):
    try:
        sizes = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SchematicError(f'{path} not found') from None
    except json.JSONDecodeError as error:
        raise SchematicError(f'{path} is not valid JSON: {error}') from None
    for key in ('cell', 'ports', 'devices'):
        if key not in sizes:
            raise SchematicError(f'{path} has no "{key}"')
    for name, device in sizes['devices'].items():
        model = device.get('model', '')
        kind = model.removeprefix('sky130_fd_pr__')
        if kind in ('nfet_01v8', 'pfet_01v8'):
            needed = ('w', 'l', 'nf', 'd', 'g', 's', 'b')
        elif kind.startswith('res_'):
            needed = ('l', 'p', 'm', 'b')
        else:
            raise SchematicError(f'{path}: device {name} has a model the schematic writer does not know: {model!r}')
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
    kind = device['model'].removeprefix('sky130_fd_pr__')
    if kind.startswith('res_'):
        pins = RES_PINS
        lines = [f'C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name}\nL={number(device["l"])}\n'
                 f'model={kind}\nspiceprefix=X\nmult=1}}']
    else:
        pins = PMOS_PINS if kind.startswith('pfet') else MOS_PINS
        total = device['w'] * device['nf']
        lines = [f'C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name}\nL={number(device["l"])}\n'
                 f'W={number(total)}\nnf={device["nf"]}\nmult=1\n'
                 f'ad="\'int((nf+1)/2) * W/nf * 0.29\'"\npd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
                 f'as="\'int((nf+2)/2) * W/nf * 0.29\'"\nps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
                 f'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\nsa=0 sb=0 sd=0\nmodel={kind}\nspiceprefix=X}}']
    for pin, (dx, dy) in pins.items():
        lines.append(f'C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l_{name}_{pin} sig_type=std_logic lab={device[pin]}}}')
    return lines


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
        kind = device['model']
        if kind.removeprefix('sky130_fd_pr__').startswith('res_'):
            lines.append(f'X{name} {device["p"]} {device["m"]} {device["b"]} {kind} l={number(device["l"])}')
            continue
        pins = ' '.join(device[pin] for pin in ('d', 'g', 's', 'b'))
        for k in range(device['nf']):
            lines.append(f'X{name}_{k} {pins} {kind} w={number(device["w"])} l={number(device["l"])}')
    lines.append('.ends')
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
