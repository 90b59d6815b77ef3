import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path
from statistics import fmean, stdev

from lacrxsizer import benches, detector, emit, kits, measure, ngspice
from lacrxsizer.devices import Condition
from lacrxsizer.size import SCALE

RATIO = 1.5
NOMINAL_TEMP = 27.0
SEED = 1000  # first mismatch seed, one more per sample
DONE = 'lacrxsizer verify run done'
SPICEINIT = 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n'
PREFIX = 'miss:verify:'
MARK = '.lacrxsizer-verify'  # marks a run folder that verify may empty

# label, process, temperature, supply (0 lowest, 1 nominal, 2 highest)
CONDITIONS = (
    ('tt', 'tt', NOMINAL_TEMP, 1), ('ss', 'ss', NOMINAL_TEMP, 1), ('ff', 'ff', NOMINAL_TEMP, 1),
    ('sf', 'sf', NOMINAL_TEMP, 1), ('fs', 'fs', NOMINAL_TEMP, 1),
    ('ss_cold', 'ss', -40.0, 0), ('ff_hot', 'ff', 85.0, 2),
)
MONTE_CARLO = 'tt'

# figure, bench that measures it
FIGURES = (
    ('I_TH', 'op'), ('V_pd,dark', 'op'), ('x_dark', 'op'), ('x_peak', 'op'), ('I_dd,low', 'op'), ('I_dd,high', 'op'),
    ('I_threshold', 'ramp'), ('V_sw', 'ramp'),
    ('g_L', 'ac'), ('tau', 'ac'),
    ('t_on', 'prbs'), ('t_off', 'prbs'),
)
DERIVED = ('PWD',)  # shown beside the latencies it follows from, never judged by ratio
ONCE = (('sigma_I', 'mc'),)
PRBS = benches.PRBS['prbs']


class VerifyError(Exception):
    pass


class Unmeasured(Exception):
    """A figure that a bench could not give."""


# INPUTS

@dataclass
class Design:
    folder: Path
    kit: str
    sizes: dict
    predictions: dict
    conditions: list  # (label, Condition)


def load(folder, quick=False):
    folder = Path(folder)
    if not folder.is_dir():
        raise VerifyError(f'{folder} is not a folder; write it with lacrxsizer emit --xschem {folder} --kit KIT')
    try:
        kit, sizes, predictions = emit.load(folder, hint='emit writes it beside the schematics')
    except (emit.EmitError, kits.KitError) as error:
        raise VerifyError(str(error)) from None

    for key in ('conditions', 'supplies', 'temperatures'):
        if not isinstance(predictions.get(key), list):
            raise VerifyError(f'{folder / "predictions.json"} has no "{key}" list')
    supplies, temps = predictions['supplies'], predictions['temperatures']
    if len(supplies) != 3 or not all(isinstance(v, (int, float)) for v in supplies):
        raise VerifyError(f'{folder / "predictions.json"}: "supplies" must hold the lowest, nominal and highest supply')
    conditions = []
    for label, process, temp, supply in CONDITIONS:
        if quick and label != 'tt':
            continue
        if temp not in temps:
            raise VerifyError(f'{folder / "predictions.json"} has no predictions at {temp:g} C')
        conditions.append((label, Condition(process, temp, supplies[supply])))
    for name, _ in FIGURES:
        entry = predictions['figures'].get(name)
        if not isinstance(entry, dict) or not isinstance(entry.get('values'), dict):
            raise VerifyError(f'{folder / "predictions.json"} has no figure {name}, which verify compares')
    for name, _ in ONCE:
        entry = predictions['once'].get(name)
        if not isinstance(entry, dict) or not isinstance(entry.get('value'), (int, float)):
            raise VerifyError(f'{folder / "predictions.json"} has no figure {name}, which verify compares')
    for key in ('w', 'l'):
        if not isinstance(sizes.get('detector', {}).get(key), (int, float)):
            raise VerifyError(f'{folder / "sizes.json"} has no detector {key}')
    return Design(folder, kit, sizes, predictions, conditions)


def predicted(design, name, condition):
    """The predicted value, or None where size made no prediction at that condition."""
    values = design.predictions['figures'][name]['values']
    value = values.get(condition.key)
    if value is None:
        return None
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise VerifyError(f'{design.folder / "predictions.json"}: {name} at {condition.key} is {value!r}, not a number')
    return float(value)


# NETLIST

def netlist(design, work):
    cell, wrapper = emit.CELLS
    home = work / 'home'
    (home / '.xschem').mkdir(parents=True, exist_ok=True)
    out = work / 'netlist'
    out.mkdir(parents=True, exist_ok=True)
    folder = design.folder.resolve()
    path = out / f'{wrapper}.spice'
    command = ['xschem', '-n', '-s', '-q', '-x', '--rcfile', str(folder / 'xschemrc'),
               '--preinit', 'set top_is_subckt 1', '--tcl', 'set undo_type memory',
               '-o', str(out), '-N', path.name, str(folder / f'{wrapper}.sch')]
    try:
        # xschem also looks for symbols in its working folder, so it runs in the run folder
        result = subprocess.run(command, capture_output=True, text=True, cwd=work,
                                env=dict(os.environ, HOME=str(home)))
    except FileNotFoundError:
        raise VerifyError('xschem is not on PATH') from None
    (out / f'{wrapper}.log').write_text(result.stdout + result.stderr)
    if result.returncode or not path.exists():
        raise VerifyError(f'xschem failed on {wrapper} (exit {result.returncode}); see {out / wrapper}.log')
    text = path.read_text()
    for name in (wrapper, cell):
        if not re.search(rf'(?m)^\.subckt {name} ', text):
            raise VerifyError(f'the netlist {path} has no .subckt {name}')

    # xschem takes the first rx_frontend on its library path, which must be the emitted one
    paths = re.findall(rf'(?m)^\*\* sch_path: (\S*/{cell}\.sch)$', text)
    if paths != [str(folder / f'{cell}.sch')]:
        raise VerifyError(f'the netlist reads {cell} from {", ".join(paths) or "nowhere"}, not from {folder}')
    body = text.split(f'.subckt {cell} ', 1)[1].split('\n.ends', 1)[0]
    found = {line.split()[0].lower() for line in body.splitlines()[1:] if line[:1] not in ('', '*', '+', '.')}
    wanted = {f'x{name}'.lower() for name in design.sizes['devices']}
    if found != wanted:
        raise VerifyError(f'the netlist of {cell} lacks {sorted(wanted - found)} and adds {sorted(found - wanted)}')
    return path


# DECKS

def model_lines(kit, process, mismatch):
    settings = kits.kit(kit)
    root = kits.pdk_root()
    lines = kits.model_lines(settings, process, root)
    if not mismatch:
        return lines
    if kit == 'sky130A':
        switched = [line.replace('MC_MM_SWITCH=0', 'MC_MM_SWITCH=1') for line in lines]
        if switched == lines:
            raise VerifyError('the sky130A model lines set no MC_MM_SWITCH=0 to switch the mismatch on')
        return switched
    out = []
    for line in lines:
        if not line.startswith('.lib '):
            raise VerifyError(f'{kit} model line {line!r} is not a .lib section, so no mismatch section is known')
        out.append(line + '_mismatch')
    return out


def deck(design, netlist_path, condition, bench, capacitance, parameters=(), samples=None):
    settings = kits.kit(design.kit)
    root = kits.pdk_root()
    text = (design.folder / 'benches' / f'{bench}.spice').read_text()
    body = [line for line in text.splitlines() if line.strip().lower() != '.end']
    lines = [f'* verify: {bench} at {condition.label}',
             *model_lines(design.kit, condition.process, samples is not None),
             f'.temp {condition.temp:g}',
             f'.param vdd={condition.vdd:g}',
             f'.include "{netlist_path}"',
             '.control',
             *[f'pre_osdi {root / settings["pdk"] / path}' for path in settings['osdi']]]
    if bench == 'ramp':
        lines += [f'let mc_samples = {samples or 1}', f'let mc_draw = {int(samples is not None)}', f'let mc_seed = {SEED}']
    lines.append('.endc')
    # The benches set cdet, cdet_ref and light themselves, and ngspice keeps the
    # last definition of a parameter, so these follow the bench text.
    lines += body + ['* SET BY VERIFY',
                     f'.param cdet={capacitance:.6g} cdet_ref={capacitance:.6g}',
                     *[f'.param {name}={value:.6g}' for name, value in parameters],
                     '.control',
                     'let cdet_used = @cdet[capacitance]',
                     'let cdet_ref_used = @cdet_ref[capacitance]',
                     'print cdet_used cdet_ref_used',
                     f'echo {DONE}',
                     '.endc',
                     '.end']
    return '\n'.join(lines) + '\n'


def simulate(folder, bench, text, capacitance):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / '.spiceinit').write_text(SPICEINIT)
    path = folder / f'{bench}.sp'
    path.write_text(text)
    try:
        log = ngspice.run(path, folder / f'{bench}.log', done=DONE)
    except ngspice.NgspiceError as error:
        raise Unmeasured(str(error)) from None
    for vector in ('cdet_used', 'cdet_ref_used'):
        match = re.search(rf'(?m)^{vector}\s*=\s*(\S+)', log)
        if not match or not measure.is_number(match[1]):
            raise Unmeasured(f'{path} printed no {vector}')
        if not math.isclose(float(match[1]), capacitance, rel_tol=1e-5):
            raise Unmeasured(f'{path} ran with {vector} = {match[1]} F, not {capacitance:.6g} F')
    return log


# MEASUREMENTS

def printed(log, names, where):
    values = {}
    for name in names:
        match = re.search(rf'(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$', log)
        if not match or not measure.is_number(match[1]):
            raise Unmeasured(f'{where} printed no number for {name}')
        values[name] = float(match[1])
    return values


def operating_points(log, where):
    names = [f'{light}_{node}' for light in ('dark', 'peak') for node in ('pd', 'x', 'dout', 'idd', 'sink')]
    values = printed(log, names, where)
    return {'I_TH': values['dark_sink'], 'V_pd,dark': values['dark_pd'], 'x_dark': values['dark_x'],
            'x_peak': values['peak_x'], 'I_dd,low': values['dark_idd'], 'I_dd,high': values['peak_idd'],
            'dout_dark': values['dark_dout'], 'dout_peak': values['peak_dout']}


def input_pole(frequencies, magnitudes):
    """The -3 dB frequency of |Z|, interpolated in log-log, and the low-frequency conductance."""
    if len(frequencies) < 2 or min(magnitudes) <= 0 or min(frequencies) <= 0:
        raise Unmeasured('the AC sweep needs two or more points of positive frequency and magnitude')
    level = magnitudes[0] / math.sqrt(2)
    for i in range(1, len(magnitudes)):
        if magnitudes[i] < level:
            f0, f1 = math.log(frequencies[i - 1]), math.log(frequencies[i])
            m0, m1 = math.log(magnitudes[i - 1]), math.log(magnitudes[i])
            return math.exp(f0 + (math.log(level) - m0) / (m1 - m0) * (f1 - f0)), 1 / magnitudes[0]
    raise Unmeasured(f'|v(pd)| does not fall 3 dB below its {frequencies[0]:g} Hz value by {frequencies[-1]:g} Hz')


def small_signal(path):
    try:
        wave = measure.read_wave(path)
        frequencies, magnitudes = (measure.column(wave, name, path) for name in ('frequency', 'zpd'))
    except measure.MeasureError as error:
        raise Unmeasured(str(error)) from None
    pole, conductance = input_pole(frequencies, magnitudes)
    return {'tau': 1 / (2 * math.pi * pole), 'g_L': conductance}


def ramp_point(path, vdd):
    """The photocurrent where dout crosses VDD / 2 on the ramp, and x there."""
    try:
        wave = measure.read_wave(path)
        current, dout, x = (measure.column(wave, name, path)
                            for name in ('photocurrent', 'v(dout)', f'v({benches.NODE_X})'))
    except measure.MeasureError as error:
        raise Unmeasured(str(error)) from None
    if len(current) < 2:
        raise Unmeasured(f'{path} holds fewer than two points')
    found = next(measure.passages(dout, vdd / 2), None)
    if found is None:
        raise Unmeasured(f'{path}: v(dout) never crosses {vdd / 2:g} V between {current[0] * 1e6:g} uA and '
                         f'{current[-1] * 1e6:g} uA')
    i = found[0]
    fraction = (vdd / 2 - dout[i]) / (dout[i + 1] - dout[i])
    return {'I_threshold': current[i] + fraction * (current[i + 1] - current[i]),
            'V_sw': x[i] + fraction * (x[i + 1] - x[i])}


def edges(path, vdd):
    try:
        times, dout = measure.transient(path, 'v(dout)')
    except measure.MeasureError as error:
        raise Unmeasured(str(error)) from None
    rising, falling = measure.latencies(times, dout, PRBS['ui'], benches.DELAY, vdd / 2, benches.PREAMBLE,
                                        measure.PERIOD)
    lost = (rising + falling).count(None)
    if not rising or not falling or lost:
        raise Unmeasured(f'{path}: v(dout) lost {lost} of the {len(rising) + len(falling)} measured edges')
    t_on, t_off = fmean(rising), fmean(falling)
    return {'t_on': t_on, 't_off': t_off, 'PWD': abs(t_on - t_off) / PRBS['ui'] * 100}


def spread(thresholds, count):
    """The sample standard deviation of the thresholds, which needs every sample."""
    found = [value for value in thresholds if value is not None]
    if len(thresholds) != count:
        raise Unmeasured(f'{len(thresholds)} of {count} mismatch samples wrote a ramp')
    if len(found) < count:
        note = f'; sigma of the other {len(found)}: {stdev(found) * 1e6:.3g} uA' if len(found) > 1 else ''
        raise Unmeasured(f'{count - len(found)} of {count} mismatch samples never switch in 0 to 20 uA{note}')
    if count < 2:
        raise Unmeasured('a spread needs two or more mismatch samples')
    return stdev(found)


# RUNS

@dataclass
class Runs:
    design: Design
    work: Path
    netlist: Path
    samples: int
    jobs: int
    figures: dict = field(default_factory=dict)  # label -> name -> value or Unmeasured
    capacitances: dict = field(default_factory=dict)
    starts: int = 0
    done: int = 0
    total: int = 0
    lock: threading.Lock = field(default_factory=threading.Lock)

    def record(self, label, names, function, what):
        """Run and measure; a failed run or measurement marks each of its figures unmeasured."""
        started = time.monotonic()
        try:
            values = function()
        except Unmeasured as error:
            values = None
            for name in names:
                self.figures.setdefault(label, {})[name] = error
        else:
            self.figures.setdefault(label, {}).update(values)
        with self.lock:
            self.done += 1
            print(f'verify: [{self.done}/{self.total}] {what} ({time.monotonic() - started:.1f} s)',
                  file=sys.stderr, flush=True)
        return values

    def bench(self, label, condition, bench, capacitance, parameters=(), samples=None):
        folder = self.work / label / (bench if samples is None else f'{bench}_mc')
        text = deck(self.design, self.netlist, condition, bench, capacitance, parameters, samples)
        with self.lock:
            self.starts += 1
        return simulate(folder, bench, text, capacitance), folder

    def capacitance(self, label, values):
        """The detector capacitance at the simulated dark level of pd, or the reason there is none."""
        size = self.design.sizes['detector']
        if values is None:
            return Unmeasured('the detector capacitance takes the dark level of pd, which the op bench did not give')
        try:
            value = detector.capacitance(self.design.kit, size['w'], size['l'], values['V_pd,dark']).value
        except (ValueError, kits.KitError) as error:
            return Unmeasured(f'detector capacitance: {error}')
        self.capacitances[label] = value
        return value

    def operating(self, label, condition):
        def run():
            log, folder = self.bench(label, condition, 'op', 0.0)
            return operating_points(log, folder / 'op.sp')
        names = [name for name, bench in FIGURES if bench == 'op']
        return self.record(label, names, run, f'op at {label}')

    def dependents(self, label, condition, values):
        """The runs that rest on the operating point, each a function for the pool."""
        found = self.capacitance(label, values)

        def detector_capacitance():
            if isinstance(found, Unmeasured):
                raise found
            return found

        def ramp():
            capacitance = detector_capacitance()
            _, folder = self.bench(label, condition, 'ramp', capacitance)
            return ramp_point(folder / 'ramp_0.dat', condition.vdd)

        def prbs():
            capacitance = detector_capacitance()
            _, folder = self.bench(label, condition, 'prbs', capacitance)
            return edges(folder / 'prbs.dat', condition.vdd)

        def ac():
            capacitance = detector_capacitance()
            _, folder = self.bench(label, condition, 'ac', capacitance, [('light', values['I_TH'])])
            return small_signal(folder / 'ac.dat')

        def mc():
            capacitance = detector_capacitance()
            _, folder = self.bench(label, condition, 'ramp', capacitance, samples=self.samples)
            thresholds = []
            for k in range(self.samples):
                path = folder / f'ramp_{k}.dat'
                if not path.exists():
                    continue
                try:
                    thresholds.append(ramp_point(path, condition.vdd)['I_threshold'])
                except Unmeasured:
                    thresholds.append(None)
            return {'sigma_I': spread(thresholds, self.samples)}

        out = [lambda: self.record(label, ['I_threshold', 'V_sw'], ramp, f'ramp at {label}'),
               lambda: self.record(label, ['t_on', 't_off', 'PWD'], prbs, f'prbs at {label}'),
               lambda: self.record(label, ['g_L', 'tau'], ac, f'ac at {label}')]
        if label == MONTE_CARLO and self.samples:
            out.append(lambda: self.record('mc', ['sigma_I'], mc, f'{self.samples} mismatch samples at {label}'))
        return out

    def run(self):
        conditions = self.design.conditions
        monte_carlo = self.samples and any(label == MONTE_CARLO for label, _ in conditions)
        self.total = 4 * len(conditions) + (1 if monte_carlo else 0)
        with ThreadPoolExecutor(self.jobs) as pool:
            points = {pool.submit(self.operating, label, condition): (label, condition)
                      for label, condition in conditions}
            others = []
            while points:
                finished, _ = wait(points, return_when=FIRST_COMPLETED)
                for future in finished:
                    label, condition = points.pop(future)
                    others += [pool.submit(function) for function in self.dependents(label, condition, future.result())]
            for future in others:
                future.result()
        return self.figures


# COMPARISON

@dataclass
class Row:
    name: str
    label: str
    unit: str
    predicted: object  # float or None
    simulated: object  # float or Unmeasured
    judged: bool = True
    tabled: bool = True  # size has tables at this condition's process

    @property
    def ratio(self):
        if self.predicted is None or isinstance(self.simulated, Exception):
            return None
        if self.simulated == 0 or (self.predicted > 0) != (self.simulated > 0):
            return None
        return self.predicted / self.simulated

    @property
    def miss(self):
        """The reason this row is a miss, or None."""
        if not self.judged:
            return None
        if isinstance(self.simulated, Exception):
            return f'not measured: {self.simulated}'
        if self.predicted is None:
            return 'size made no prediction here' if self.tabled else None
        ratio = self.ratio
        if ratio is None:
            return f'no ratio: predicted {self.predicted:.4g}, simulated {self.simulated:.4g}'
        if not 1 / RATIO <= ratio <= RATIO:
            return f'ratio {ratio:.3f} outside 1/{RATIO:g} to {RATIO:g}'
        return None

    @property
    def key(self):
        return f'{self.label}:{self.name}'


def rows(design, figures):
    out = []
    tabled = {key.split('_', 1)[0] for key in design.predictions['conditions']}
    for label, condition in design.conditions:
        measured = figures.get(label, {})
        has = condition.process in tabled
        for name, _ in FIGURES:
            unit = design.predictions['figures'][name].get('unit', '')
            simulated = measured.get(name, Unmeasured('no run gave it'))
            out.append(Row(name, label, unit, predicted(design, name, condition), simulated, tabled=has))
        for name in DERIVED:
            entry = design.predictions['figures'].get(name, {})
            value = entry.get('values', {}).get(condition.key)
            out.append(Row(name, label, entry.get('unit', '% UI'), value,
                           measured.get(name, Unmeasured('no run gave it')), judged=False, tabled=has))
    if 'mc' in figures:
        for name, _ in ONCE:
            entry = design.predictions['once'][name]
            out.append(Row(name, 'mc', entry.get('unit', ''), float(entry['value']),
                           figures['mc'].get(name, Unmeasured('no run gave it'))))
    return out


def worst(rows_of_figure):
    """The row whose ratio lies furthest from 1, either way; rows without a ratio are left out."""
    judged = [row for row in rows_of_figure if row.ratio is not None]
    if not judged:
        return None
    return max(judged, key=lambda row: abs(math.log(row.ratio)))


def shown(value, unit):
    factor, name = SCALE.get(unit, (1.0, unit))
    return f'{value * factor:.4g}', name


def table(design, found, samples, capacitances):
    lines = [f'lacrxsizer verify {design.folder}: {design.kit}, '
             f'{", ".join(f"{label} ({c.label})" for label, c in design.conditions)}'
             + (f', {samples} mismatch samples at tt (seeds {SEED} to {SEED + samples - 1})' if samples else ''),
             'cdet and cdet_ref: ' + ', '.join(f'{label} {capacitances[label] * 1e15:.2f} fF'
                                               for label, _ in design.conditions if label in capacitances),
             '',
             f'{"figure":<12} {"unit":<7} {"condition":<9} {"predicted":>10} {"simulated":>10} {"ratio":>7}  note']
    for row in found:
        unit = SCALE.get(row.unit, (1.0, row.unit))[1]
        pred = shown(row.predicted, row.unit)[0] if row.predicted is not None else '-'
        sim = shown(row.simulated, row.unit)[0] if not isinstance(row.simulated, Exception) else '-'
        ratio = f'{row.ratio:.3f}' if row.ratio is not None else '-'
        if row.miss:
            note = 'MISS ' + row.miss
        elif not row.judged:
            note = 'follows from t_on and t_off'
        elif row.predicted is None:
            note = f'no prediction: size has no tables at {row.label}'
        else:
            note = ''
        lines.append(f'{row.name:<12} {unit:<7} {row.label:<9} {pred:>10} {sim:>10} {ratio:>7}  {note}'.rstrip())
    lines += ['', 'worst ratio per figure']
    for name in [name for name, _ in FIGURES] + [name for name, _ in ONCE]:
        pick = worst([row for row in found if row.name == name])
        if pick is not None:
            lines.append(f'  {name:<12} {pick.ratio:.3f} at {pick.label}')
    return lines


def misses(design, found):
    return {f'{PREFIX}{design.kit}:{row.key}': row.miss for row in found if row.miss}


# LISTED MISSES

def listed(path, kit, labels):
    """The miss:verify: rows of a pending file for this kit and for the conditions that were run."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise VerifyError(f'cannot read the pending list {path}: {error}') from None
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(PREFIX):
            continue
        key = line.split()[0]
        parts = key[len(PREFIX):].split(':')
        if len(parts) != 3 or not all(parts):
            raise VerifyError(f'{path}:{number}: {key} is not {PREFIX}KIT:CONDITION:FIGURE')
        if parts[0] == kit and parts[1] in labels:
            rows[key] = line
    return rows


def compare(found, rows):
    """Misses that the pending list lacks, and rows that no longer miss."""
    new = sorted(set(found) - set(rows))
    stale = sorted(set(rows) - set(found))
    return new, stale


# COMMAND

def run(folder, samples=40, quick=False, jobs=None, work=None, pending=None):
    design = load(folder, quick)
    if samples < 0:
        raise VerifyError('--mc must be 0 or more')
    work = (Path(work) if work else Path('build') / 'verify' / design.folder.resolve().name).resolve()
    if work.exists() and any(work.iterdir()) and not (work / MARK).exists():
        raise VerifyError(f'{work} holds files that verify did not write; give an empty or new run folder')
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    (work / MARK).write_text('')
    path = netlist(design, work)
    jobs = jobs or max(1, len(os.sched_getaffinity(0)))
    runs = Runs(design, work, path, samples, jobs)
    started = time.monotonic()
    figures = runs.run()
    found = rows(design, figures)
    lines = table(design, found, samples if any(l == MONTE_CARLO for l, _ in design.conditions) else 0,
                  runs.capacitances)
    missed = misses(design, found)
    lines += ['', f'misses ({len(missed)})'] + [f'{key}  {reason}' for key, reason in missed.items()]
    lines += ['', f'{runs.starts} ngspice starts in {time.monotonic() - started:.1f} s on {jobs} jobs']
    labels = [label for label, _ in design.conditions] + (['mc'] if 'mc' in figures else [])
    summary = {'kit': design.kit, 'conditions': labels, 'samples': samples, 'starts': runs.starts,
               'seconds': round(time.monotonic() - started, 1), 'misses': missed,
               'rows': [{'figure': row.name, 'condition': row.label, 'predicted': row.predicted,
                         'simulated': None if isinstance(row.simulated, Exception) else row.simulated,
                         'ratio': row.ratio, 'miss': row.miss} for row in found]}
    (work / 'verify.json').write_text(json.dumps(summary, indent=1) + '\n')

    if pending is None:
        return lines, 0 if not missed else 1
    rows_listed = listed(pending, design.kit, labels)
    new, stale = compare(missed, rows_listed)
    lines.append('')
    for key in new:
        lines.append(f'verify: a miss not listed in {pending}: {key}  {missed[key]}')
    for key in stale:
        lines.append(f'verify: {pending} lists {key}, which no longer misses')
    if not new and not stale:
        lines.append(f'verify: every miss is listed in {pending}, and every listed row still misses')
    return lines, 1 if new or stale else 0
