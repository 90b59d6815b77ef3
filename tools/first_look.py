#!/usr/bin/env python3
import argparse
import bisect
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from statistics import fmean

from lacrxsizer import detector, kits, measure, ngspice, schematic
from lacrxsizer.benches import CHANNEL, PACKAGE
from lacrxsizer.files import write_atomic

REPOSITORY = Path(__file__).resolve().parents[1]
CONFIG = REPOSITORY / 'signoff' / 'sky130.toml'
LIMITS = REPOSITORY / 'signoff' / 'sky130.limits.toml'
XSCHEMRC = REPOSITORY / 'blocks' / 'rx' / 'sky130' / 'xschemrc'
KIT = 'sky130A'
CELLS = ('rx_frontend', 'rx_channel')  # cell and wrapper of the sizes file
BIAS = 1.2  # V, detector reverse bias
AC_SWEEP = 'ac dec 50 1k 100g'
DONE = 'first look run done'
RUNS = ('prbs', 'thresh', 'tau')

# The start-up lines of signoff's sky130 runs, so that the figures compare with a sign-off run.
SPICEINIT = 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n'

FIGURES = {
    'prbs': ('errors', 'pwd_pct', 'jitter_pp_ps', 'idd_ma', 'delay_ns'),
    'thresh': ('ith_ua',),
}


class FirstLookError(Exception):
    pass


class LostEdges(FirstLookError):
    pass


# INPUTS

def load_sizes(path):
    try:
        sizes = schematic.load(path)
        kit = kits.typed_name(sizes.get('kit', ''))
    except (schematic.SchematicError, kits.KitError) as error:
        raise FirstLookError(f'sizes file: {error}') from None
    if kit != KIT:
        raise FirstLookError(f'{path} is for {kit}, and this look runs on {KIT} only')
    if (sizes['cell'], sizes.get('wrapper')) != CELLS:
        raise FirstLookError(f'{path} has cell {sizes["cell"]!r} and wrapper {sizes.get("wrapper")!r}, '
                             f'not {CELLS[0]!r} and {CELLS[1]!r}')
    entry = sizes.get('detector')
    if not isinstance(entry, dict) or 'w' not in entry or 'l' not in entry:
        raise FirstLookError(f'{path} has no "detector" entry with "w" and "l"')
    return sizes


def detector_capacitance(sizes):
    try:
        return detector.capacitance(KIT, sizes['detector']['w'], sizes['detector']['l'], BIAS)
    except kits.KitError as error:
        raise FirstLookError(f'detector: {error}') from None


def corner(name):
    corners = {entry['name']: entry for entry in tomllib.loads(LIMITS.read_text()).get('corner', [])}
    if name not in corners:
        raise FirstLookError(f'{LIMITS.name} has no corner {name!r} (it has {", ".join(corners)})')
    entry = corners[name]
    if entry.get('res', 'typ') != 'typ' or entry.get('cap', 'typ') != 'typ':
        raise FirstLookError(f'corner {name} takes the passives {entry.get("res")}, which the plain '
                             f'{entry["process"]} section of the model library does not give')
    return entry


def benches():
    entries = {entry['name']: entry for entry in tomllib.loads(CONFIG.read_text()).get('bench', [])}
    for name in FIGURES:
        if 'deck' not in entries.get(name, {}) or 'post' not in entries.get(name, {}):
            raise FirstLookError(f'{CONFIG.name} has no bench {name} with a deck and a post')
    return {name: entries[name] for name in FIGURES}


def options(command):
    words = shlex.split(command)
    found = dict(zip(words, words[1:]))
    try:
        return (float(found['--ui']), float(found['--delay']), int(found['--preamble']), int(found['--bits']))
    except (KeyError, ValueError):
        raise FirstLookError(f'cannot read --ui, --delay, --preamble and --bits from {command!r}') from None


# SCHEMATIC AND NETLIST

def check_netlist(text, cell, sizes, folder):
    if not re.search(rf'(?m)^\.subckt {cell} ', text):
        raise FirstLookError(f'the netlist of {cell} has no .subckt {cell}')
    if cell != CELLS[0] and not re.search(rf'(?m)^\.subckt {CELLS[0]} ', text):
        raise FirstLookError(f'the netlist of {cell} has no .subckt {CELLS[0]}')

    # xschem takes the first rx_frontend on its library path, which must be the one just written
    paths = re.findall(rf'(?m)^\*\* sch_path: (\S*/{CELLS[0]}\.sch)$', text)
    if paths != [str(Path(folder) / f'{CELLS[0]}.sch')]:
        raise FirstLookError(f'the netlist of {cell} reads {CELLS[0]} from {", ".join(paths) or "nowhere"}, '
                             f'not from {folder}')

    body = text.split(f'.subckt {CELLS[0]} ', 1)[1].split('\n.ends', 1)[0]
    found = {line.split()[0].lower() for line in body.splitlines()[1:] if line[:1] not in ('', '*', '+', '.')}
    wanted = {f'x{name}'.lower() for name in sizes['devices']}
    if found != wanted:
        raise FirstLookError(f'the netlist of {cell} lacks {sorted(wanted - found)} and adds {sorted(found - wanted)}')


def netlists(sizes, folder):
    schematic.write(sizes, folder)
    write_atomic(folder / 'xschemrc', XSCHEMRC.read_text())
    home = folder / 'home'
    (home / '.xschem').mkdir(parents=True, exist_ok=True)
    out = folder / 'netlist'
    out.mkdir()

    for cell in CELLS:
        command = ['xschem', '-n', '-s', '-q', '-x', '--rcfile', str(folder / 'xschemrc'),
                   '--preinit', 'set top_is_subckt 1', '--tcl', 'set undo_type memory',
                   '-o', str(out), '-N', f'{cell}.spice', str(folder / f'{cell}.sch')]
        try:
            result = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, HOME=str(home)))
        except FileNotFoundError:
            raise FirstLookError('xschem is not on PATH') from None
        (out / f'{cell}.log').write_text(result.stdout + result.stderr)
        path = out / f'{cell}.spice'
        if result.returncode or not path.exists():
            raise FirstLookError(f'xschem failed on {cell} (exit {result.returncode}); see {out / cell}.log')
        check_netlist(path.read_text(), cell, sizes, folder)
    return out / f'{CELLS[1]}.spice'


# DECKS

def header(title, netlist, point):
    return [f'* {title} at {point["name"]}, {point["temp"]:g} C, {point["vdd"]:g} V',
            f'.lib "{kits.pdk_root() / KIT}/libs.tech/combined/sky130.lib.spice" {point["process"]}',
            f'.temp {point["temp"]:g}',
            f'.param vdd={point["vdd"]:g}',
            f'.include "{netlist}"']


def closing(capacitance):
    # The benches set cdet and cdet_ref to 0 themselves, and ngspice keeps the last
    # definition of a parameter, so the detector's value must follow the bench text.
    return ['* DETECTOR',
            f'.param cdet={capacitance:.6g} cdet_ref={capacitance:.6g}',
            '.control',
            'let cdet_used = @cdet[capacitance]',
            'let cdet_ref_used = @cdet_ref[capacitance]',
            'print cdet_used cdet_ref_used',
            f'echo {DONE}',
            '.endc',
            '.end']


def bench_deck(name, bench_text, netlist, point, capacitance):
    body = [line for line in bench_text.splitlines() if line.strip().lower() != '.end']
    return '\n'.join(header(f'first look: {name} on the schematic netlist', netlist, point)
                     + body + closing(capacitance)) + '\n'


def tau_deck(netlist, point, capacitance, current):
    body = [PACKAGE + CHANNEL.rstrip('\n'),
            '* LIGHT AT THE THRESHOLD',
            f'iph pd vssc dc {current:.6g} ac 1',
            '.control',
            'set wr_singlescale',
            'set wr_vecnames',
            'op',
            'print v(pd) v(dout)',
            AC_SWEEP,
            'let zpd = mag(v(pd))',
            'wrdata tau.dat zpd',
            '.endc']
    return '\n'.join(header('first look: input pole at pd', netlist, point) + body + closing(capacitance)) + '\n'


# RUNS

def simulate(folder, name, text, capacitance):
    folder.mkdir(parents=True)
    (folder / '.spiceinit').write_text(SPICEINIT)
    deck = folder / f'{name}.sp'
    deck.write_text(text)
    started = time.monotonic()
    try:
        log = ngspice.run(deck, folder / f'{name}.log', done=DONE)
    except ngspice.NgspiceError as error:
        raise FirstLookError(str(error)) from None
    seconds = time.monotonic() - started
    check_capacitors(log, capacitance, deck)
    return log, seconds


def check_capacitors(log, capacitance, deck):
    for vector in ('cdet_used', 'cdet_ref_used'):
        match = re.search(rf'(?m)^{vector}\s*=\s*(\S+)', log)
        if not match or not measure.is_number(match[1]):
            raise FirstLookError(f'{deck} printed no {vector}')
        if not math.isclose(float(match[1]), capacitance, rel_tol=1e-5):
            raise FirstLookError(f'{deck} ran with {vector} = {match[1]} F, not {capacitance:.6g} F')


def read_figures(text, command):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r'\s*(\w+) = (\S+)\s*', line)
        if not match or not measure.is_number(match[2]):
            raise FirstLookError(f'cannot read {line!r} printed by {command!r}')
        figures[match[1]] = float(match[2])
    return figures


def post(command, folder, point, wanted):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=point['name'],
                       SIGNOFF_PROCESS=point['process'], SIGNOFF_VDD=f'{point["vdd"]:g}',
                       SIGNOFF_TEMP=f'{point["temp"]:g}', OPENBLAS_NUM_THREADS='1',
                       PATH=f'{Path(sys.executable).parent}{os.pathsep}{os.environ.get("PATH", "")}')
    result = subprocess.run(['bash', '-e', '-o', 'pipefail', '-c', command], cwd=REPOSITORY,
                            capture_output=True, text=True, env=environment)
    (folder / 'post.log').write_text(result.stdout + result.stderr)
    if result.returncode:
        raise FirstLookError(f'{command!r} failed in {folder}: {result.stderr.strip() or result.returncode}')
    figures = read_figures(result.stdout, command)
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise FirstLookError(f'{command!r} printed no {", ".join(missing)}')
    return figures


def bench(name, entry, netlist, point, capacitance, folder):
    text = bench_deck(name, (REPOSITORY / entry['deck']).read_text(), netlist, point, capacitance)
    return simulate(folder, name, text, capacitance)[1]


# PRBS EDGES AND SUPPLY

def edges(path, grid, vdd):
    ui, delay, preamble, count = grid
    try:
        times, dout, idd = measure.transient(path, 'v(dout)', 'i(vidd)')
    except measure.MeasureError as error:
        raise FirstLookError(str(error)) from None
    rising, falling = measure.latencies(times, dout, ui, delay, vdd / 2, preamble, count)
    lost = (rising + falling).count(None)
    if not rising or not falling or lost:
        raise LostEdges(f'{path}: v(dout) lost {lost} of the {len(rising) + len(falling)} measured edges')
    return times, dout, idd, rising, falling


def dark_supply(times, dout, idd, grid, vdd, latency):
    # Output bits that are low throughout, each a dark bit between two dark bits,
    # with the window moved on by the mean latency.
    ui, delay, preamble, count = grid
    bits = measure.pattern(preamble)
    means = []
    for k in range(preamble, preamble + count - 1):
        if bits[k - 1] or bits[k] or bits[k + 1]:
            continue
        start = delay + k * ui + measure.EDGE / 2 + latency
        stop = start + ui
        try:
            ends = [measure.sample(times, dout, start), measure.sample(times, dout, stop)]
            means.append(measure.window_mean(times, idd, start, stop))
        except measure.MeasureError as error:
            raise FirstLookError(f'dark bit {k}: {error}') from None
        if max(ends + dout[bisect.bisect_left(times, start):bisect.bisect_right(times, stop)]) >= vdd / 2:
            raise FirstLookError(f'v(dout) is not low throughout the dark bit {k}')
    if not means:
        raise FirstLookError('no dark bit between two dark bits among the measured bits')
    return fmean(means)


# INPUT POLE

def input_pole(frequencies, magnitudes):
    if len(frequencies) < 2 or min(magnitudes) <= 0 or min(frequencies) <= 0:
        raise FirstLookError('the AC sweep of v(pd) needs two or more points of positive frequency and magnitude')
    level = magnitudes[0] / math.sqrt(2)
    for i in range(1, len(magnitudes)):
        if magnitudes[i] < level:
            f0, f1 = math.log(frequencies[i - 1]), math.log(frequencies[i])
            m0, m1 = math.log(magnitudes[i - 1]), math.log(magnitudes[i])
            return math.exp(f0 + (math.log(level) - m0) / (m1 - m0) * (f1 - f0))
    raise FirstLookError(f'|v(pd)| does not fall 3 dB below its {frequencies[0]:g} Hz value '
                         f'by {frequencies[-1]:g} Hz')


def tau(netlist, point, capacitance, current, folder):
    log, seconds = simulate(folder, 'tau', tau_deck(netlist, point, capacitance, current), capacitance)
    path = folder / 'tau.dat'
    try:
        wave = measure.read_wave(path)
        frequencies, magnitudes = (measure.column(wave, name, path) for name in ('frequency', 'zpd'))
    except measure.MeasureError as error:
        raise FirstLookError(str(error)) from None
    pole = input_pole(frequencies, magnitudes)
    bias = dict(re.findall(r'(?m)^(v\((?:pd|dout)\))\s*=\s*(\S+)', log))
    if set(bias) != {'v(pd)', 'v(dout)'}:
        raise FirstLookError(f'{folder / "tau.log"} has no operating point of v(pd) and v(dout)')
    return {'pole_mhz': pole / 1e6, 'tau_ns': 1e9 / (2 * math.pi * pole), 'r_pd_kohm': magnitudes[0] / 1e3,
            'v_pd_op': float(bias['v(pd)']), 'v_dout_op': float(bias['v(dout)'])}, seconds


# MAIN

def first_look(sizes_path, out, corner_name):
    started = time.monotonic()
    out = out.resolve()
    if out.is_relative_to(REPOSITORY / 'blocks'):
        raise FirstLookError(f'{out} is under blocks/, which holds the signed-off views')
    sizes = load_sizes(sizes_path)
    point = corner(corner_name)
    entries = benches()
    capacitance = detector_capacitance(sizes)
    grid = options(entries['prbs']['post'])

    # stale runs
    out.mkdir(parents=True, exist_ok=True)
    for name in ('netlist', *RUNS):
        shutil.rmtree(out / name, ignore_errors=True)
    (out / 'first_look.json').unlink(missing_ok=True)

    # the sizes file may be rewritten by the next sizing run
    write_atomic(out / 'sizes.json', Path(sizes_path).read_bytes())
    netlist = netlists(sizes, out)

    # A failed step is recorded and the steps that do not rest on it still run,
    # so that one look shows every problem. A figure that failed is left out.
    figures, problems, seconds = {}, [], {}
    with ThreadPoolExecutor(2) as pool:
        jobs = {name: pool.submit(bench, name, entries[name], netlist, point, capacitance.value, out / name)
                for name in entries}
        for name, job in jobs.items():
            try:
                seconds[name] = job.result()
                figures.update(post(entries[name]['post'], out / name, point, FIGURES[name]))
            except FirstLookError as error:
                problems.append(str(error))

    if 'prbs' in seconds:
        try:
            times, dout, idd, rising, falling = edges(out / 'prbs' / 'prbs.dat', grid, point['vdd'])
            figures['t_on_ns'] = fmean(rising) * 1e9
            figures['t_off_ns'] = fmean(falling) * 1e9
            latency = (fmean(rising) + fmean(falling)) / 2
            figures['idd_low_ma'] = dark_supply(times, dout, idd, grid, point['vdd'], latency) * 1e3
        except LostEdges as error:
            # measure stands in 100 % for the PWD and one UI for jitter and delay when an edge is lost
            problems.append(str(error))
            for name in ('pwd_pct', 'jitter_pp_ps', 'delay_ns'):
                figures.pop(name, None)
        except FirstLookError as error:
            problems.append(f'prbs supply with dout low: {error}')

    if 'ith_ua' in figures:
        try:
            pole, seconds['tau'] = tau(netlist, point, capacitance.value, figures['ith_ua'] * 1e-6, out / 'tau')
            figures.update(pole)
        except FirstLookError as error:
            problems.append(str(error))
    else:
        problems.append('the input pole is taken at the threshold, which was not measured, so it did not run')
    if 'errors' in figures:
        figures['errors'] = int(figures['errors'])

    report = {
        'generator': 'tools/first_look.py',
        'sizes': str(Path(sizes_path).resolve()),
        'corner': point,
        'netlist': str(netlist),
        'cdet_ff': capacitance.value * 1e15,
        'cdet_equation': capacitance.equation,
        'figures': figures,
        'problems': problems,
        'ngspice_runs': sum((out / name / f'{name}.sp').exists() for name in RUNS),
        'run_seconds': {**{name: round(value, 1) for name, value in seconds.items()},
                        'total': round(time.monotonic() - started, 1)},
    }
    write_atomic(out / 'first_look.json', json.dumps(report, indent=1) + '\n')
    return report


UNITS = {'errors': 'bits', 'pwd_pct': '% UI', 'jitter_pp_ps': 'ps', 'idd_ma': 'mA', 'delay_ns': 'ns',
         't_on_ns': 'ns', 't_off_ns': 'ns', 'idd_low_ma': 'mA', 'ith_ua': 'uA', 'pole_mhz': 'MHz',
         'tau_ns': 'ns', 'r_pd_kohm': 'kOhm', 'v_pd_op': 'V', 'v_dout_op': 'V'}


def main(argv=None):
    parser = argparse.ArgumentParser(prog='tools/first_look.py')
    parser.add_argument('--sizes', required=True, type=Path)
    parser.add_argument('--out', required=True, type=Path)
    parser.add_argument('--corner', default='tt')
    args = parser.parse_args(argv)
    try:
        report = first_look(args.sizes, args.out, args.corner)
    except FirstLookError as error:
        print(f'first_look: {error}', file=sys.stderr)
        return 1

    print(f'sizes   {report["sizes"]}')
    print(f'corner  {args.corner} ({report["corner"]["temp"]:g} C, {report["corner"]["vdd"]:g} V)')
    print(f'{"cdet":14s} {report["cdet_ff"]:10.4g} fF')
    for name, value in report['figures'].items():
        print(f'{name:14s} {value:10.4g} {UNITS.get(name, "")}')
    print(f'ngspice runs {report["ngspice_runs"]}, {report["run_seconds"]["total"]:g} s')
    for problem in report['problems']:
        print(f'first_look: {problem}', file=sys.stderr)
    return 1 if report['problems'] else 0


if __name__ == '__main__':
    sys.exit(main())
