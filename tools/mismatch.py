#!/usr/bin/env python3
import argparse
import json
import math
import re
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lacrxsizer import kits, ngspice, offsets
from lacrxsizer.files import write_atomic
from lacrxsizer.mismatch import DEVICES, MismatchError, fit, judge, path_for

REPOSITORY = Path(__file__).resolve().parents[1]
GEOMETRIES = ((1.0, 0.5), (4.0, 0.5), (2.0, 1.0), (5.0, 2.0), (10.0, 4.0))  # W, L in um, one finger
PROCESS = 'tt'
TEMP = 27
SEED = 7  # the pfet deck takes SEED + 1
SAMPLES = 200
STEP = 0.005  # V, gate sweep
GM_ID_WEAK = 20.0  # 1/V
GM_ID_STRONG = 5.0  # 1/V
JOBS = 2
DONE = 'lacrxsizer mismatch done'


def say(message):
    print(f'mismatch: {message}', file=sys.stderr, flush=True)


# MISMATCH SWITCH

def sky130_models(settings, root):
    # the kit's own text must still hold a per-instance draw gated by MC_MM_SWITCH
    offsets.mismatch(root / settings['pdk'])

    # that threshold draw must be the only one, so no current-factor mismatch is drawn
    path = root / settings['pdk'] / 'libs.tech' / 'combined' / 'continuous' / 'models_fet.spice'
    text = offsets.read_kit_file(path)
    for device in settings['devices'].values():
        block = offsets.subcircuit(text, path, device['model'])
        draws = sum(line.lower().count('agauss(') for line in block)
        if draws != 1:
            raise MismatchError(f'{path}: .subckt {device["model"]} has {draws} agauss draws, expected the '
                                'threshold draw alone')
    wanted = {'MC_MM_SWITCH': '1', 'MC_PR_SWITCH': '0'}
    lines, seen = [], set()
    for line in kits.model_lines(settings, PROCESS, root):
        match = re.fullmatch(r'\.param (\w+)=(\S+)', line)
        if match and match[1] in wanted:
            line = f'.param {match[1]}={wanted[match[1]]}'
            seen.add(match[1])
        lines.append(line)
    missing = sorted(set(wanted) - seen)
    if missing:
        raise MismatchError(f'the sky130A model lines set no {", ".join(missing)}')
    return lines, 'MC_MM_SWITCH=1 MC_PR_SWITCH=0', False


def sg13g2_models(settings, root):
    lines, described = [], []
    for entry in settings['models']:
        if entry[0] != 'lib':
            raise MismatchError(f'ihp-sg13g2 model entry {entry} is not a .lib section')
        path = root / settings['pdk'] / entry[1].format(process=PROCESS)
        section = entry[2].format(process=PROCESS) + '_mismatch'
        try:
            files = kits.model_files(path, section)
        except kits.KitError as error:
            raise MismatchError(str(error)) from None

        # the section must add the mismatch draws and leave out the global statistics
        names = [file.name for file in files]
        if any(name.endswith('_stat.lib') for name in names):
            raise MismatchError(f'{path} section {section} reads a global statistics file ({", ".join(names)})')
        drawn = [file.read_text(errors='replace') for file in files if file.name.endswith('mod_mismatch.lib')]
        if not drawn or not all("delvto='agauss(0," in text and "factuo='agauss(1," in text for text in drawn):
            raise MismatchError(f'{path} section {section} reads no model file with agauss draws of delvto '
                                'and factuo')
        lines.append(f'.lib "{path}" {section}')
        described.append(f'.lib {entry[1].format(process=PROCESS)} {section}')
    return lines, ', '.join(described), True


SWITCHES = {'sky130A': sky130_models, 'ihp-sg13g2': sg13g2_models}


# DECK

def instance(g, n, side):
    return f'xg{g}s{n}{side}'


def vector(settings, role, name, quantity):
    device = settings['devices'][role]
    return f'@{device["prefix"]}.{name}.{device["inner"]}[{quantity}]'


def deck(settings, role, models, seed, samples, root):
    scale = settings['scale']
    vdd = settings['vdd']
    device = settings['devices'][role]
    lines = [f'* lacrxsizer mismatch {settings["pdk"]} {device["model"]}'] + models
    # In ngspice-45 neither set rndseed nor setseed reaches the netlist's agauss
    # draws, which change from run to run. The seed option fixes them.
    lines += [f'.option seed={seed}',
              f'.temp {TEMP}',
              'vg g 0 0',
              f'vd d 0 {vdd / 2:g}',
              'egp gp 0 g 0 -1',
              'edp dp 0 d 0 -1']
    # Every instance draws its own mismatch when the netlist is read, so one netlist
    # holds all the pairs. A reset keeps the draws and cannot loop over samples.
    nodes = 'd g 0 0' if role == 'nfet' else 'dp gp 0 0'
    names = []
    for g, (w, l) in enumerate(GEOMETRIES):
        for n in range(samples):
            for side in 'ab':
                names.append(instance(g, n, side))
                lines.append(f'{names[-1]} {nodes} {device["model"]} w={w * scale:.6g} l={l * scale:.6g}')

    lines.append('.control')
    for path in settings['osdi']:
        lines.append(f'pre_osdi {root / settings["pdk"] / path}')
    lines += ['set filetype=binary', 'set num_threads=1', 'set numdgt=10', 'version -s', 'save v(g)']
    currents = [vector(settings, role, name, settings['vectors']['id']) for name in names]
    for start in range(0, len(currents), 20):
        lines.append('save ' + ' '.join(currents[start:start + 20]))
    lines += [f'dc vg 0 {vdd:g} {STEP:g}', 'write sweep.raw']
    lines += [f'print {vector(settings, role, name, "delvto")}' for name in names]
    lines += [f'echo {DONE}', '.endc', '.end']
    return '\n'.join(lines) + '\n'


# MEASUREMENT

def drawn_shifts(log, samples, where):
    found = {}
    for match in re.finditer(r'^@\w\.(xg\d+s\d+[ab])\.\S+\[delvto\] = (\S+)$', log, re.M):
        found[match[1]] = float(match[2])
    shifts = np.empty((len(GEOMETRIES), samples, 2))
    for g in range(len(GEOMETRIES)):
        for n in range(samples):
            for k, side in enumerate('ab'):
                name = instance(g, n, side)
                if name not in found:
                    raise MismatchError(f'{where}: no delvto printed for {name}')
                shifts[g, n, k] = found[name]

    # every instance must carry its own draw
    if len(np.unique(shifts)) != shifts.size:
        raise MismatchError(f'{where}: {shifts.size - len(np.unique(shifts))} delvto draws repeat; the kit\'s '
                            'mismatch is not drawn per instance')
    return shifts


def target(vgs, log_current, gm_id, where):
    """Gate voltage and current where the median device falls to the given gm/ID on its way into strong inversion."""
    slope = np.gradient(log_current, vgs)
    above = np.nonzero(slope >= gm_id)[0]
    if not len(above) or above[-1] >= len(vgs) - 2 or above[-1] < 1:
        raise MismatchError(f'{where}: the median device does not cross gm/ID = {gm_id:g} /V inside the sweep '
                            f'(highest {slope.max():.1f} /V)')
    i = above[-1]
    fraction = (slope[i] - gm_id) / (slope[i] - slope[i + 1])
    voltage = vgs[i] + fraction * (vgs[i + 1] - vgs[i])
    return voltage, float(np.interp(voltage, vgs, log_current))


def gate_voltage(vgs, log_current, level, where):
    """Gate voltage of one device at a drain current, by a cubic through four points of VGS against log(ID)."""
    # the last crossing is the one on the inversion side of any leakage floor
    crossings = np.nonzero((log_current[:-1] < level) & (log_current[1:] >= level))[0]
    if not len(crossings) or crossings[-1] < 1 or crossings[-1] > len(vgs) - 3:
        raise MismatchError(f'{where}: the current {math.exp(level):.3g} A is not inside the sweep')
    i = crossings[-1] + 1
    window = slice(i - 2, i + 2)
    xs, ys = log_current[window], vgs[window]
    if np.any(np.diff(xs) <= 0):
        raise MismatchError(f'{where}: the drain current does not rise with VGS near {math.exp(level):.3g} A')
    total = 0.0
    for j in range(4):
        term = ys[j]
        for k in range(4):
            if k != j:
                term *= (level - xs[k]) / (xs[j] - xs[k])
        total += term
    return total


def pair_figures(vgs, currents, where):
    """Threshold and current-factor differences of every pair of one geometry; currents are [sample, side, point]."""
    log_current = np.log(currents)
    median = np.median(log_current.reshape(-1, len(vgs)), axis=0)
    points = {}
    for name, gm_id in (('weak', GM_ID_WEAK), ('strong', GM_ID_STRONG)):
        voltage, level = target(vgs, median, gm_id, where)
        difference = np.array([gate_voltage(vgs, log_current[n, 0], level, f'{where} sample {n} a')
                               - gate_voltage(vgs, log_current[n, 1], level, f'{where} sample {n} b')
                               for n in range(len(currents))])
        points[name] = {'vgs': voltage, 'current': math.exp(level), 'gm_id': gm_id, 'dvgs': difference}

    # dVGS = dVT - (dbeta/beta) / (gm/ID) at each of the two currents
    weak, strong = points['weak'], points['strong']
    dbeta = (weak['dvgs'] - strong['dvgs']) / (1 / strong['gm_id'] - 1 / weak['gm_id'])
    dvt = weak['dvgs'] + dbeta / weak['gm_id']
    return points, dvt, dbeta


def measure(settings, role, vgs, raw, shifts, samples, where):
    rows = []
    for g, (w, l) in enumerate(GEOMETRIES):
        currents = np.empty((samples, 2, len(vgs)))
        for n in range(samples):
            for k, side in enumerate('ab'):
                key = vector(settings, role, instance(g, n, side), settings['vectors']['id']).lower()
                if key not in raw:
                    raise MismatchError(f'{where}: no vector {key}')
                currents[n, k] = np.abs(raw[key])
        if np.any(currents <= 0):
            raise MismatchError(f'{where}: a drain current of geometry {w:g}/{l:g} is zero')
        points, dvt, dbeta = pair_figures(vgs, currents, f'{where} geometry {w:g}/{l:g}')
        drawn = shifts[g, :, 0] - shifts[g, :, 1]
        rows.append({
            'w_um': w, 'l_um': l, 'area_um2': w * l, 'samples': samples,
            'vgs_weak_v': round(points['weak']['vgs'], 6), 'id_weak_a': float(f'{points["weak"]["current"]:.6g}'),
            'vgs_strong_v': round(points['strong']['vgs'], 6),
            'id_strong_a': float(f'{points["strong"]["current"]:.6g}'),
            'sigma_dvgs_weak_mv': np.std(points['weak']['dvgs'], ddof=1) * 1e3,
            'sigma_dvgs_strong_mv': np.std(points['strong']['dvgs'], ddof=1) * 1e3,
            'sigma_dvt_mv': np.std(dvt, ddof=1) * 1e3,
            'sigma_dbeta_pct': np.std(dbeta, ddof=1) * 1e2,
            'sigma_drawn_delvto_mv': np.std(drawn, ddof=1) * 1e3,
            'correlation_vt_beta': float(np.corrcoef(dvt, dbeta)[0, 1]),
        })
    return rows


def coefficients(rows, what, beta_drawn):
    areas = [row['area_um2'] for row in rows]
    vt = judge(fit(areas, [row['sigma_dvt_mv'] for row in rows]), f'{what} threshold', areas)

    # Without a draw of its own the current-factor difference is a by-product of the
    # threshold draw, which varies with the length, so no area law is expected of it.
    beta = fit(areas, [row['sigma_dbeta_pct'] for row in rows])
    if beta_drawn:
        judge(beta, f'{what} current factor', areas)
    for row, residual_vt, residual_beta in zip(rows, vt.residuals, beta.residuals):
        row['residual_vt_pct'] = residual_vt * 100
        row['residual_beta_pct'] = residual_beta * 100
    return vt.coefficient, beta.coefficient


# RUN

def run_device(typed, settings, role, models, beta_drawn, seed, samples, work, root):
    folder = work / role
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / 'mismatch.sp'
    (folder / 'sweep.raw').unlink(missing_ok=True)
    path.write_text(deck(settings, role, models, seed, samples, root))
    started = time.monotonic()
    try:
        log = ngspice.run(path, folder / 'ngspice.log', DONE)
    except ngspice.NgspiceError as error:
        raise MismatchError(str(error)) from None
    seconds = time.monotonic() - started

    version = re.search(r'^\*\* (ngspice-\S+)', log, re.M)
    if not version:
        raise MismatchError(f'{folder / "ngspice.log"}: no ngspice version line')
    try:
        raw = ngspice.read_raw(folder / 'sweep.raw')
    except ngspice.NgspiceError as error:
        raise MismatchError(str(error)) from None
    if 'v(g)' not in raw:
        raise MismatchError(f'{folder / "sweep.raw"}: no vector v(g)')
    vgs = raw['v(g)']
    expected = np.arange(len(vgs)) * STEP
    if not np.allclose(vgs, expected, atol=1e-9) or vgs[-1] < settings['vdd'] - STEP:
        raise MismatchError(f'{folder / "sweep.raw"}: the gate sweep is not 0 to {settings["vdd"]:g} V '
                            f'in {STEP:g} V steps')

    shifts = drawn_shifts(log, samples, folder / 'ngspice.log')
    rows = measure(settings, role, vgs, raw, shifts, samples, folder)
    a_vt, a_beta = coefficients(rows, f'{typed} {role}', beta_drawn)
    say(f'{typed} {role}: A_VT {a_vt:.3f} mV um, A_beta {a_beta:.3f} % um, ngspice {seconds:.1f} s')
    device = {'model': settings['devices'][role]['model'], 'seed': seed,
              'a_vt_mv_um': a_vt, 'a_beta_pct_um': a_beta, 'geometries': rows}
    return device, version[1], seconds


def rounded(value):
    if isinstance(value, float):
        return float(f'{value:.6g}')
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item) for item in value]
    return value


def measure_kit(typed, samples, work, command):
    settings = kits.kit(typed)
    root = kits.pdk_root()
    models, switch, beta_drawn = SWITCHES[typed](settings, root)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {role: pool.submit(run_device, typed, settings, role, models, beta_drawn, SEED + k, samples, work,
                                     root)
                   for k, role in enumerate(DEVICES)}
        results = {role: future.result() for role, future in futures.items()}
    versions = {result[1] for result in results.values()}
    if len(versions) != 1:
        raise MismatchError(f'the decks ran under different ngspice versions: {", ".join(sorted(versions))}')
    data = {
        'generator': command,
        'kit': typed,
        'ngspice': versions.pop(),
        'corner': PROCESS,
        'temperature_c': TEMP,
        'mismatch': switch,
        'current_factor_drawn': beta_drawn,
        'seed': SEED,
        'samples': samples,
        'vds_v': settings['vdd'] / 2,
        'gm_id_weak': GM_ID_WEAK,
        'gm_id_strong': GM_ID_STRONG,
        'devices': {role: result[0] for role, result in results.items()},
    }
    return rounded(data), {role: result[2] for role, result in results.items()}


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MismatchError(message)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = Parser(prog='tools/mismatch.py')
    parser.add_argument('--kit', required=True)
    parser.add_argument('--samples', type=int, default=SAMPLES)
    parser.add_argument('--out', type=Path)
    parser.add_argument('--work', type=Path)
    try:
        arguments = parser.parse_args(argv)
        typed = kits.typed_name(arguments.kit)
        if typed not in SWITCHES:
            raise MismatchError(f'no mismatch switch is known for kit {typed}')
        if arguments.samples < 10:
            raise MismatchError(f'--samples {arguments.samples}: at least 10 pairs are needed for a sigma')
        out = arguments.out or path_for(typed)
        work = arguments.work or REPOSITORY / 'build' / 'mismatch' / typed
        command = shlex.join(['tools/mismatch.py', *argv])
        started = time.monotonic()
        data, seconds = measure_kit(typed, arguments.samples, work, command)
    except (MismatchError, kits.KitError) as error:
        say(str(error))
        return 2
    write_atomic(out, json.dumps(data, indent=1) + '\n')
    say(f'{typed}: {len(seconds)} ngspice runs ({", ".join(f"{role} {s:.1f} s" for role, s in seconds.items())}), '
        f'{time.monotonic() - started:.1f} s in all, written to {out}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
