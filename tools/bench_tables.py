#!/usr/bin/env python3
import argparse
import os
import shutil
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lacrxsizer import kits, ngspice, tables
from lacrxsizer.files import write_atomic

# Two converged solutions of one operating point can differ by about the deck's
# reltol of 1e-5, so the tolerance is ten times that and is relative on every value.
# Where a drain current is under ngspice's abstol the solver holds it only to that
# absolute tolerance, so such points are reported but not judged.
TOLERANCE = 1e-4
ABSTOL = 1e-12  # A
LOAD_RUNS = 3  # fixed-cost runs at each corner
THREAD_LINE = 'set num_threads=1'


class BenchError(Exception):
    pass


def say(message):
    print(f'bench-tables: {message}', file=sys.stderr, flush=True)


# SETTINGS

def setup(typed, corners, grids):
    if kits.typed_name(typed) != typed:
        raise BenchError(f'give the kit by its typed name ({", ".join(sorted(kits.KITS))}), not {typed!r}')
    settings = kits.kit(typed)
    limits = tables.REPOSITORY / settings['limits']
    _, conditions = tables.corner_conditions(limits, corners)
    grids = grids or {corner: tables.grid_for(settings, conditions.supplies, conditions.temps) for corner in corners}
    if set(grids) != set(corners):
        raise BenchError(f'grids are given for {sorted(grids)}, the corners are {list(corners)}')
    for grid in grids.values():
        tables.check_grid(grid)
    return settings, conditions, grids


def one_thread(deck):
    if THREAD_LINE not in deck.read_text().splitlines():
        raise BenchError(f'{deck} has no "{THREAD_LINE}" line, so ngspice may run more than one thread')


def read_tables(folder, corners):
    found = {}
    for corner in corners:
        path = folder / f'{corner}.npz'
        if not path.is_file():
            raise BenchError(f'{path} was not written')
        try:
            with np.load(path) as data:
                found[corner] = {name: data[name] for name in data.files}
        except (OSError, ValueError) as error:
            raise BenchError(f'{path} is not a readable .npz file: {error}') from None
    return found


# ONE RUN PER CORNER

def one_per_corner(typed, corners, grids, jobs, out):
    start = time.monotonic()
    tables.build(typed, out=out, corners=corners, jobs=jobs, grids=grids, command='tools/bench_tables.py')
    seconds = time.monotonic() - start
    for corner in corners:
        one_thread(out / 'run' / corner / 'tables.spice')
    return read_tables(out, corners), seconds


# ONE RUN PER LENGTH AND BULK BIAS

def split_run(settings, corner, process, grid, j, m, root, work):
    part = tables.Grid((grid.lengths[j],), grid.widths, grid.vds, (grid.vsb[m],), grid.temps, grid.vdd)
    folder = work / corner / f'l{j}_b{m}'
    folder.mkdir(parents=True)
    deck = folder / 'tables.spice'
    deck.write_text(tables.deck(settings, corner, process, part, root))
    one_thread(deck)
    ngspice.run(deck, folder / 'ngspice.log', done=tables.DONE)
    arrays = tables.assemble(settings, part, folder)
    for path in folder.glob('*.raw'):
        path.unlink()
    return arrays


def split(settings, corners, conditions, grids, jobs, out):
    root = kits.pdk_root()
    work = out / 'run'
    runs = [(corner, j, m) for corner in corners
            for j in range(len(grids[corner].lengths)) for m in range(len(grids[corner].vsb))]

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {run: pool.submit(split_run, settings, run[0], conditions.processes[run[0]], grids[run[0]],
                                    run[1], run[2], root, work)
                   for run in runs}
        try:
            parts = {run: future.result() for run, future in futures.items()}
        except BaseException:
            # Queued runs are dropped so that a failure surfaces at once.
            for future in futures.values():
                future.cancel()
            raise

    for corner in corners:
        grid = grids[corner]
        merged = {f'{role}_{q}': np.full(grid.shape(), np.nan)
                  for role in settings['devices'] for q in tables.QUANTITIES}
        for (name, j, m), arrays in parts.items():
            if name != corner:
                continue
            for key, value in arrays.items():
                merged[key][:, :, j, :, m, :] = value[:, :, 0, :, 0, :]
        for key, value in merged.items():
            if np.isnan(value).any():
                raise BenchError(f'{corner} {key}: the split runs left points unfilled')
        write_atomic(out / f'{corner}.npz', tables.npz_bytes(grid, merged))
    seconds = time.monotonic() - start
    return read_tables(out, corners), seconds, len(runs)


# FIXED COST OF ONE RUN

def fixed_cost(settings, corners, conditions, grids, count, out):
    root = kits.pdk_root()
    seconds = []
    for corner in corners:
        process = conditions.processes[corner]
        grid = grids[corner]
        least = tables.Grid(grid.lengths[:1], grid.widths[:1], grid.vds[-1:], grid.vsb[:1], grid.temps[:1], grid.vdd)
        folder = out / corner
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / 'tables.spice'
        deck.write_text(tables.deck(settings, corner, process, least, root))
        for _ in range(count):
            start = time.monotonic()
            ngspice.run(deck, folder / 'ngspice.log', done=tables.DONE)
            seconds.append(time.monotonic() - start)
            tables.assemble(settings, least, folder)
    return seconds


# COMPARISON

def compare(reference, candidate, tolerance):
    """Worst relative difference of each array, judged where the device's drain current is at least ABSTOL,
    and the worst of the points below it; a missing array or a judged one past the tolerance is an error."""
    worst, below = {}, {}
    for corner, arrays in reference.items():
        if corner not in candidate:
            raise BenchError(f'{corner}: no split table')
        if sorted(arrays) != sorted(candidate[corner]):
            raise BenchError(f'{corner}: the tables hold different arrays '
                             f'({sorted(arrays)} against {sorted(candidate[corner])})')
        for name, a in arrays.items():
            b = candidate[corner][name]
            if a.shape != b.shape:
                raise BenchError(f'{corner} {name}: shape {a.shape} against {b.shape}')
            if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
                raise BenchError(f'{corner} {name}: non-finite values')
            scale = np.maximum(np.abs(a), np.abs(b))
            difference = np.abs(a - b) / np.where(scale > 0, scale, 1.0)
            role = name.split('_', 1)[0]
            judged = np.ones(a.shape, dtype=bool)
            if '_' in name and f'{role}_id' in arrays:
                judged = np.abs(arrays[f'{role}_id']) >= ABSTOL
                if (~judged).any():
                    below[corner, name] = (float(difference[~judged].max()), int((~judged).sum()))
            if not judged.any():
                continue
            index = tuple(int(i) for i in np.unravel_index(int(np.argmax(np.where(judged, difference, -1.0))),
                                                            difference.shape))
            worst[corner, name] = (float(difference[index]), place(arrays, index))
            if difference[index] > tolerance:
                raise BenchError(f'{corner} {name} at {place(arrays, index)}: {a[index]:.9g} in one run per '
                                 f'corner, {b[index]:.9g} split, relative difference {difference[index]:.3g} '
                                 f'> {tolerance:g}')
    return worst, below


def place(arrays, index):
    axes = ('temp', 'width', 'length', 'vds', 'vsb', 'vgs')
    if len(index) != len(axes) or any(axis not in arrays for axis in axes):
        return f'index {index}'
    temp, width, length, vds, vsb, vgs = (float(arrays[axis][i]) for axis, i in zip(axes, index))
    return f'{temp:g} C, W {width:g} um, L {length:g} um, VDS {vds:g} V, VSB {vsb:g} V, VGS {vgs:g} V'


# MACHINE

def commit():
    try:
        head = subprocess.run(['git', 'rev-parse', 'HEAD'], cwd=tables.REPOSITORY, capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(['git', 'status', '--porcelain'], cwd=tables.REPOSITORY, capture_output=True,
                                text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f'git cannot name the commit: {error}') from None
    return head, not status.strip()


def load_average():
    return ' '.join(f'{value:.2f}' for value in os.getloadavg())


# BENCH

def bench(typed, out, jobs=1, corners=tables.CORNERS, grids=None, tolerance=TOLERANCE, load_runs=LOAD_RUNS):
    if jobs < 1 or jobs > len(corners):
        raise BenchError(f'{jobs} workers: the one-run-per-corner scheme can keep 1 to {len(corners)} '
                         f'busy, and both schemes must run with the same count')
    settings, conditions, grids = setup(typed, corners, grids)
    out = Path(out)
    for name in ('fixed', 'one', 'split'):
        shutil.rmtree(out / name, ignore_errors=True)
    head, clean = commit()
    figures = {'kit': typed, 'commit': head, 'clean': clean, 'ngspice': ngspice.version().split(':')[0].strip(),
               'jobs': jobs, 'cores': os.cpu_count(), 'corners': list(corners), 'grids': grids,
               'devices': len(settings['devices']), 'load': [load_average()]}

    say(f'{typed}: fixed cost of one run, {load_runs} runs at each corner')
    figures['fixed'] = fixed_cost(settings, corners, conditions, grids, load_runs, out / 'fixed')

    say(f'{typed}: one ngspice run per corner, {jobs} at once')
    one, figures['one_seconds'] = one_per_corner(typed, corners, grids, jobs, out / 'one')
    figures['one_runs'] = len(corners)
    figures['load'].append(load_average())

    say(f'{typed}: one ngspice run per corner, length and VSB, {jobs} at once')
    parts, figures['split_seconds'], figures['split_runs'] = split(settings, corners, conditions, grids, jobs,
                                                                   out / 'split')
    figures['load'].append(load_average())

    figures['worst'], figures['below'] = compare(one, parts, tolerance)
    figures['tolerance'] = tolerance
    return figures


def report(figures):
    jobs, fixed = figures['jobs'], figures['fixed']
    extra = figures['split_runs'] - figures['one_runs']
    lines = [f'kit {figures["kit"]}, commit {figures["commit"][:12]}'
             f'{"" if figures["clean"] else " with uncommitted changes"}, {figures["ngspice"]}',
             f'workers {jobs} in each scheme, {figures["cores"]} cores, '
             f'load average (1, 5, 15 min) {" -> ".join(figures["load"])}']
    for corner in figures['corners']:
        grid = figures['grids'][corner]
        lines.append(f'{corner} grid: {len(grid.temps)} temperatures x {len(grid.widths)} W x {len(grid.lengths)} '
                     f'L x {len(grid.vds)} VDS x {len(grid.vsb)} VSB x {grid.vgs_count} VGS = {grid.points():,} '
                     'points per device, '
                     f'{figures["devices"]} devices')

    # WALL TIME
    lines += ['',
              f'{"scheme":<34}{"runs":>6}{"wall s":>10}',
              f'{"one run per corner (tables)":<34}{figures["one_runs"]:>6}{figures["one_seconds"]:>10.1f}',
              f'{"one run per corner, L and VSB":<34}{figures["split_runs"]:>6}{figures["split_seconds"]:>10.1f}',
              f'ratio {figures["split_seconds"] / figures["one_seconds"]:.2f}',
              '',
              f'fixed cost of one run on the smallest grid: median {statistics.median(fixed):.2f} s '
              f'({min(fixed):.2f} to {max(fixed):.2f} s, {len(fixed)} runs)',
              f'split scheme pays it {extra} more times: {extra * statistics.median(fixed) / jobs:.1f} s '
              f'of wall time at {jobs} workers']

    # AGREEMENT
    roles = sorted({name.split('_', 1)[0] for _, name in figures['worst'] if '_' in name})
    lines += ['', f'worst relative difference of the stored tables where the drain current is at least {ABSTOL:g} A',
              f'{"quantity":<10}' + ''.join(f'{role:>12}' for role in roles)]
    for quantity in tables.QUANTITIES:
        cells = [max(value for (_, name), (value, _) in figures['worst'].items() if name == f'{role}_{quantity}')
                 for role in roles]
        lines.append(f'{quantity:<10}' + ''.join(f'{cell:>12.2g}' for cell in cells))
    (corner, name), (difference, where) = max(figures['worst'].items(), key=lambda item: item[1][0])
    lines += [f'worst {difference:.2g} at {corner} {name}, {where}',
              f'tables agree within {figures["tolerance"]:g} wherever the drain current is at least {ABSTOL:g} A']
    if figures['below']:
        (corner, name), (difference, count) = max(figures['below'].items(), key=lambda item: item[1][0])
        points = max(count for (_, key), (_, count) in figures['below'].items() if key.endswith('_id'))
        lines.append(f'under {ABSTOL:g} A, which the solver holds to its abstol only and the bench does not judge: '
                     f'worst {difference:.2g} at {corner} {name}, at most {points:,} points of a device')
    return '\n'.join(lines) + '\n'


def main(argv=None):
    parser = argparse.ArgumentParser(description='Time the tables command against one ngspice run per '
                                                 'length and VSB on the same grid.')
    parser.add_argument('--kit', required=True, help='typed kit name: ' + ', '.join(sorted(kits.KITS)))
    parser.add_argument('--jobs', type=int, default=1, help='ngspice runs at once in each scheme (default 1)')
    parser.add_argument('--out', help='work folder (default build/bench-tables/KIT)')
    arguments = parser.parse_args(argv)
    out = Path(arguments.out or f'build/bench-tables/{arguments.kit}')
    try:
        figures = bench(arguments.kit, out, jobs=arguments.jobs)
    except (BenchError, tables.TableError, kits.KitError, ngspice.NgspiceError) as error:
        print(f'bench-tables: error: {error}', file=sys.stderr)
        return 1
    text = report(figures)
    (out / 'report.txt').write_text(text)
    print(text, end='')
    return 0


if __name__ == '__main__':
    sys.exit(main())
