import hashlib
import io
import json
import math
import os
import shutil
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lacrxsizer import kits, ngspice, plots
from lacrxsizer.files import write_atomic

CORNERS = ('tt', 'ss', 'ff')
STEP = 0.01  # VGS step, V
DTYPE = np.float32  # far finer than the solver's reltol of 1e-5
QUANTITIES = {
    'id': ('A', 'drain current'),
    'gm': ('S', 'terminal transconductance'),
    'gds': ('S', 'terminal output conductance'),
    'gmb': ('S', 'terminal body transconductance'),
    'cgg': ('F', 'total gate capacitance, intrinsic plus overlap and fringe'),
    'cgov': ('F', 'overlap and fringe part of cgg'),
}
DONE = 'lacrxsizer tables done'
REPOSITORY = Path(__file__).resolve().parent.parent


class TableError(Exception):
    pass


def say(message):
    print(f'tables: {message}', file=sys.stderr, flush=True)


# GRID

@dataclass(frozen=True)
class Grid:
    lengths: tuple
    widths: tuple
    vds: tuple
    vsb: tuple
    temps: tuple
    vdd: float  # top of the VGS sweep, the highest supply

    @property
    def vgs(self):
        return np.round(np.arange(self.vgs_count) * STEP, 6)

    @property
    def vgs_count(self):
        return int(round(self.vdd / STEP)) + 1

    def shape(self):
        return (len(self.temps), len(self.widths), len(self.lengths), len(self.vds), len(self.vsb),
                self.vgs_count)

    def points(self):
        return math.prod(self.shape())


def grid_for(settings, supplies, temps):
    """The kit's grid with every corner supply among the VDS values and VGS up to the highest."""
    top = max(supplies)
    vds = sorted({round(v, 6) for v in settings['vds'] if v < top - 1e-9} | {round(v, 6) for v in supplies})
    return Grid(tuple(settings['lengths']), tuple(settings['widths']), tuple(vds),
                tuple(settings['vsb']), tuple(temps), top)


@dataclass(frozen=True)
class Conditions:
    processes: dict  # process of each tabled corner
    temps: tuple  # every corner temperature of the limits file, rising
    supplies: tuple  # every corner supply, rising


def corner_conditions(limits, names):
    """The corners' processes, and the temperatures and supplies of every corner of the locked limits file."""
    try:
        data = tomllib.loads(Path(limits).read_text(encoding='utf-8'))
    except OSError as error:
        raise TableError(f'cannot read the limits file {limits}: {error.strerror}') from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TableError(f'{limits} is not valid TOML: {error}') from None
    corners = {}
    for entry in data.get('corner', []):
        name = entry.get('name')
        try:
            vdd, temp, process = float(entry['vdd']), float(entry['temp']), str(entry['process'])
        except (KeyError, TypeError, ValueError):
            raise TableError(f'{limits}: corner {name!r} needs numeric vdd and temp and a process') from None
        if not (math.isfinite(vdd) and vdd > 0 and math.isfinite(temp)):
            raise TableError(f'{limits}: corner {name!r} has vdd {vdd:g} V and temp {temp:g} C; '
                             'the supply must be positive and both finite')
        corners[name] = (vdd, temp, process)
    for name in names:
        if name not in corners:
            raise TableError(f'{limits} has no corner {name!r}')
    return data.get('kit'), Conditions({name: corners[name][2] for name in names},
                                       tuple(sorted({temp for _, temp, _ in corners.values()})),
                                       tuple(sorted({vdd for vdd, _, _ in corners.values()})))


# DECK

def instance(role, i, j):
    return f'x{role[0]}{i}_{j}'


def vector(settings, role, i, j, name):
    device = settings['devices'][role]
    return f'@{device["prefix"]}.{instance(role, i, j)}.{device["inner"]}[{name}]'


def op_names(settings):
    names = settings['vectors']
    return [names[q] for q in ('id', 'gm', 'gds', 'gmb', 'cgg')] + names['overlap'] + [names['vgs'], names['vds']]


def raw_name(m, k):
    return f't{m}_vds{k}.raw'


def deck(settings, corner, process, grid, root):
    scale = settings['scale']
    lines = [f'* lacrxsizer tables {settings["pdk"]} {corner}']
    lines += kits.model_lines(settings, process, root)
    lines += [f'.temp {grid.temps[0]:g}',
             '.option reltol=1e-5',
             'vg g 0 0',
             'vd d 0 0',
             'vb b 0 0',
             'egp gp 0 g 0 -1',
             'edp dp 0 d 0 -1',
             'ebp bp 0 b 0 -1']

    # one instance per device, width and length on shared nodes
    nodes = {'nfet': 'd g 0 b', 'pfet': 'dp gp 0 bp'}
    for role, device in settings['devices'].items():
        for i, width in enumerate(grid.widths):
            for j, length in enumerate(grid.lengths):
                lines.append(f'{instance(role, i, j)} {nodes[role]} {device["model"]} '
                             f'w={width * scale:.6g} l={length * scale:.6g}')

    lines.append('.control')
    for path in settings['osdi']:
        # pre_osdi takes no quotes
        lines.append(f'pre_osdi {root / settings["pdk"] / path}')
    lines += ['set filetype=binary', 'set num_threads=1', 'save v(g) v(b)']
    for role in settings['devices']:
        for i in range(len(grid.widths)):
            for j in range(len(grid.lengths)):
                lines.append('save ' + ' '.join(vector(settings, role, i, j, name) for name in op_names(settings)))

    vsb = grid.vsb
    step = vsb[1] - vsb[0] if len(vsb) > 1 else 0.1
    for m, temp in enumerate(grid.temps):
        # option temp redoes the models' temperature update before the sweeps that follow
        lines.append(f'option temp={temp:g}')
        for k, vds in enumerate(grid.vds):
            lines += [f'alter vd dc = {vds:.6g}',
                      f'dc vg 0 {grid.vdd:.6g} {STEP:g} vb {-vsb[0]:.6g} {-vsb[-1]:.6g} {-step:.6g}',
                      f'write {raw_name(m, k)}',
                      f'echo lacrxsizer temp {m + 1} of {len(grid.temps)} vds {k + 1} of {len(grid.vds)}']
    lines += [f'echo {DONE}', '.endc', '.end']
    return '\n'.join(lines) + '\n'


def check_grid(grid):
    vsb = np.array(grid.vsb)
    if len(vsb) > 1 and not np.allclose(np.diff(vsb), vsb[1] - vsb[0]):
        raise TableError(f'VSB values {grid.vsb} are not evenly spaced')
    for name in ('lengths', 'widths', 'vds', 'temps'):
        values = getattr(grid, name)
        if list(values) != sorted(set(values)):
            raise TableError(f'{name} {values} are not strictly rising')


# RESULTS

def assemble(settings, grid, folder):
    """Arrays of every quantity from the raw files of one corner's run."""
    shape = grid.shape()
    arrays = {f'{role}_{q}': np.empty(shape, dtype=DTYPE) for role in settings['devices'] for q in QUANTITIES}
    names = settings['vectors']
    vgs = np.tile(grid.vgs, len(grid.vsb))
    bulk = np.repeat(-np.array(grid.vsb), grid.vgs_count)

    for m in range(len(grid.temps)):
        for k, vds in enumerate(grid.vds):
            path = folder / raw_name(m, k)
            if not path.exists():
                raise TableError(f'{path} was not written; see {folder / "ngspice.log"}')
            raw = ngspice.read_raw(path)
            for name, expected in (('v(g)', vgs), ('v(b)', bulk)):
                if name not in raw:
                    raise TableError(f'{path}: no vector {name}')
                if raw[name].shape != expected.shape:
                    raise TableError(f'{path}: {raw[name].size} points, the grid has {expected.size}')
                if not np.allclose(raw[name], expected, atol=1e-9, rtol=0):
                    raise TableError(f'{path}: the swept {name} does not follow the grid')

            for role in settings['devices']:
                for i in range(len(grid.widths)):
                    for j in range(len(grid.lengths)):
                        values = terminal_values(settings, raw, path, grid, role, i, j, vds)
                        for q, value in values.items():
                            arrays[f'{role}_{q}'][m, i, j, k] = value
    return arrays


def terminal_values(settings, raw, path, grid, role, i, j, vds):
    names = settings['vectors']

    def get(name, signed=False):
        key = vector(settings, role, i, j, name).lower()
        if key not in raw:
            raise TableError(f'{path}: no vector {key}')
        values = raw[key].reshape(len(grid.vsb), grid.vgs_count)
        return values if signed else np.abs(values)

    # both models report the drain current of either device as positive
    current = get(names['id'], signed=True)
    if np.any(current <= 0):
        raise TableError(f'{path}: {instance(role, i, j)} has a drain current <= 0')
    gm, gds, gmb = get(names['gm']), get(names['gds']), get(names['gmb'])
    overlap = sum(get(name) for name in names['overlap'])

    # The op values leave out the series source and drain resistance
    # of the kit's subcircuit. Its drops give the terminal values.
    source_drop = grid.vgs[None, :] - get(names['vgs'])
    drain_drop = vds - get(names['vds']) - source_drop
    factor = 1 + ((gm + gmb + gds) * source_drop + gds * drain_drop) / current
    if np.any(factor <= 0.5):
        raise TableError(f'{path}: {instance(role, i, j)} has a series resistance '
                         'that halves its gain; the op vectors are not as expected')

    values = {'id': current, 'gm': gm / factor, 'gds': gds / factor, 'gmb': gmb / factor,
              'cgg': get(names['cgg']) + overlap, 'cgov': overlap}

    # the lookup interpolates the logarithm of every quantity between bulk-bias points
    for q, value in values.items():
        if q != 'id' and not np.all(value > 0):
            raise TableError(f'{path}: {instance(role, i, j)} has {q} = 0')
    return values


# FILES

def sha256(path):
    digest = hashlib.sha256()
    with open(path, 'rb') as stream:
        for block in iter(lambda: stream.read(1 << 20), b''):
            digest.update(block)
    return digest.hexdigest()


def npz_bytes(grid, arrays):
    buffer = io.BytesIO()
    axes = {'temp': np.array(grid.temps, dtype=float), 'length': np.array(grid.lengths),
            'width': np.array(grid.widths), 'vds': np.array(grid.vds), 'vsb': np.array(grid.vsb), 'vgs': grid.vgs}
    np.savez_compressed(buffer, **axes, **{name: np.asarray(value, dtype=DTYPE) for name, value in arrays.items()})
    return buffer.getvalue()


def sidecar(typed, settings, corner, conditions, grid, files, version, command, table, digest):
    process = conditions.processes[corner]
    return {
        'kit': typed,
        'pdk': settings['pdk'],
        'signoff_kit': settings['signoff'],
        'corner': corner,
        'process': process,
        'model_lines': kits.model_lines(settings, process, kits.pdk_root()),
        'corner_supplies_v': list(conditions.supplies),
        'devices': {role: device['model'] for role, device in settings['devices'].items()},
        'model_files': files,
        'ngspice': version,
        'grid': {
            'length_um': list(grid.lengths),
            'width_um': list(grid.widths),
            'vds_v': list(grid.vds),
            'vsb_v': list(grid.vsb),
            'temp_c': list(grid.temps),
            'vgs_v': {'start': 0.0, 'stop': grid.vdd, 'step': STEP, 'count': grid.vgs_count},
            'axes': ['temp', 'width', 'length', 'vds', 'vsb', 'vgs'],
            'dtype': np.dtype(DTYPE).name,
            'voltages': 'magnitudes, source at 0; pfet values are VSG, VSD and VBS',
        },
        'quantities': {q: {'unit': unit, 'meaning': meaning} for q, (unit, meaning) in QUANTITIES.items()},
        'arrays': 'ROLE_QUANTITY, ROLE in ' + ', '.join(settings['devices']),
        'command': command,
        'table': {'file': table, 'sha256': digest},
    }


# ONE CORNER

def simulate(typed, settings, corner, process, grid, root, work):
    folder = work / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    deck_path = folder / 'tables.spice'
    deck_path.write_text(deck(settings, corner, process, grid, root))
    temps = ', '.join(f'{temp:g}' for temp in grid.temps)
    say(f'{typed} {corner}: {grid.points() * len(settings["devices"]):,} points at {temps} C, VGS and VDS up to '
        f'{grid.vdd:g} V, in one ngspice run ({folder / "ngspice.log"})')
    start = time.monotonic()
    ngspice.run(deck_path, folder / 'ngspice.log', done=DONE)
    arrays = assemble(settings, grid, folder)
    for role, device in settings['devices'].items():
        say(f'{typed} {corner}: {device["model"]} done, {len(grid.lengths)} lengths x '
            f'{len(grid.widths)} widths x {len(grid.vds)} VDS x {len(grid.vsb)} VSB x {grid.vgs_count} VGS x '
            f'{len(grid.temps)} temperatures')
    say(f'{typed} {corner}: {time.monotonic() - start:.1f} s')
    return arrays


def build(kit_name, out=None, corners=CORNERS, limits=None, jobs=None, plots=False, command='', grids=None):
    """Simulate every corner, then write each table and its sidecar. Nothing is written on an error."""
    try:
        settings = kits.kit(kit_name)
    except kits.KitError as error:
        raise TableError(str(error)) from None
    typed = kits.typed_name(kit_name)
    if typed != kit_name:
        raise TableError(f'unknown kit {kit_name!r}; known kits: {", ".join(sorted(kits.KITS))}')
    if plots:
        require_matplotlib()

    root = kits.pdk_root()
    if settings['osdi'] and any(character.isspace() for character in str(root)):
        raise TableError(f'PDK_ROOT {str(root)!r} holds a space, which the pre_osdi command of ngspice cannot take')
    limits = Path(limits) if limits else REPOSITORY / settings['limits']
    limits_kit, conditions = corner_conditions(limits, corners)
    if limits_kit != settings['signoff']:
        raise TableError(f'{limits} is for kit {limits_kit!r}, not {settings["signoff"]!r}')

    files = {}
    for corner in corners:
        process = conditions.processes[corner]
        paths = kits.corner_files(settings, process, root)
        paths += [root / settings['pdk'] / path for path in settings['osdi']]
        for path in paths:
            if not path.is_file():
                raise TableError(f'model file {path} is missing')
        files[corner] = [{'path': str(path), 'sha256': sha256(path)} for path in paths]
    version = ngspice.version()

    out = Path(out) if out else Path('build/tables') / typed
    work = out / 'run'
    grids = grids or {corner: grid_for(settings, conditions.supplies, conditions.temps) for corner in corners}
    for grid in grids.values():
        check_grid(grid)

    # a failed corner stops the corners that have not started
    stop = threading.Event()

    def corner_run(corner):
        if stop.is_set():
            return None
        try:
            return simulate(typed, settings, corner, conditions.processes[corner], grids[corner], root, work)
        except BaseException:
            stop.set()
            raise

    jobs = max(1, min(jobs or len(os.sched_getaffinity(0)), len(corners)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner: pool.submit(corner_run, corner) for corner in corners}
        results = {corner: future.result() for corner, future in futures.items()}

    written = []
    for corner in corners:
        payload = npz_bytes(grids[corner], results[corner])
        table = out / f'{corner}.npz'
        write_atomic(table, payload)
        data = sidecar(typed, settings, corner, conditions, grids[corner], files[corner], version,
                       command, table.name, hashlib.sha256(payload).hexdigest())
        write_atomic(out / f'{corner}.json', (json.dumps(data, indent=1) + '\n').encode())
        written.append(table)
        for path in (work / corner).glob('*.raw'):
            path.unlink()
    if plots:
        for corner in corners:
            draw(out, corner, grids[corner], results[corner], settings)
    return written


# PLOTS

def require_matplotlib():
    if not plots.available():
        raise TableError(f'--plots needs matplotlib; {plots.INSTALL}')


def panels(corner, grid, arrays, settings):
    """What each plot draws: W = 5 um (or the first width), the temperature nearest 27 C,
    the VDS nearest half the highest supply and VSB = 0, one curve per length."""
    width = grid.widths.index(5.0) if 5.0 in grid.widths else 0
    temp = min(range(len(grid.temps)), key=lambda m: abs(grid.temps[m] - 27))
    vds = min(range(len(grid.vds)), key=lambda k: abs(grid.vds[k] - grid.vdd / 2))
    found = []
    for role, device in settings['devices'].items():
        def curves(name):
            return np.asarray(arrays[f'{role}_{name}'][temp, width, :, vds, 0], dtype=float)

        current, gm, gds, cgg = curves('id'), curves('gm'), curves('gds'), curves('cgg')
        gm_id = gm / current
        title = (f'{device["model"]} {corner}, {grid.temps[temp]:g} C, W = {grid.widths[width]:g} um, '
                 f'VDS = {grid.vds[vds]:g} V, VSB = 0')
        for name, xlabel, x, ylabel, y in (('gmid', 'ID/W (A/um)', current / grid.widths[width], 'gm/ID (1/V)', gm_id),
                                           ('gmgds', 'gm/ID (1/V)', gm_id, 'gm/gds', gm / gds),
                                           ('ft', 'gm/ID (1/V)', gm_id, 'fT (Hz)', gm / (2 * math.pi * cgg))):
            found.append({'file': f'{corner}_{role}_{name}.png', 'title': title, 'xlabel': xlabel, 'ylabel': ylabel,
                          'xlog': name == 'gmid', 'ylog': name == 'ft',
                          'curves': [(f'L = {length:g} um', x[j], y[j]) for j, length in enumerate(grid.lengths)]})
    return found


def figure_of(panel):
    pyplot = plots.pyplot()
    figure, axes = pyplot.subplots(figsize=(6, 4.5))
    colours = pyplot.cm.viridis(np.linspace(0, 0.9, len(panel['curves'])))
    for colour, (label, x, y) in zip(colours, panel['curves']):
        axes.plot(x, y, color=colour, label=label)
    if panel['xlog']:
        axes.set_xscale('log')
    if panel['ylog']:
        axes.set_yscale('log')
    axes.set_xlabel(panel['xlabel'])
    axes.set_ylabel(panel['ylabel'])
    axes.set_title(panel['title'])
    axes.grid(True, which='both', alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    return figure


def draw(out, corner, grid, arrays, settings):
    for panel in panels(corner, grid, arrays, settings):
        write_atomic(out / 'plots' / panel['file'], plots.image(figure_of(panel), 'png'))
