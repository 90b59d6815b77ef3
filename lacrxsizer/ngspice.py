import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np


# lines of an ngspice log that mean the run cannot be trusted
ERROR = re.compile(r"^\s*(error|fatal)\b|failed!|aborted|timestep too small|no such (vector|variable)"
                   r"|from checkvalid|could not find|unknown subckt|undefined parameter", re.I)


class NgspiceError(Exception):
    pass


def errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def version():
    binary = shutil.which('ngspice')
    if binary is None:
        raise NgspiceError('ngspice is not on PATH')
    try:
        result = subprocess.run([binary, '-v'], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise NgspiceError(f'{binary} -v failed: {error}') from None
    for line in result.stdout.splitlines():
        if 'ngspice-' in line:
            return line.strip(' *').split(' :')[0]
    raise NgspiceError(f'{binary} -v printed no version line (exit {result.returncode})')


def run(deck, log, done=None):
    """Run a deck in batch mode in its own folder, one thread, output to log."""
    binary = shutil.which('ngspice')
    if binary is None:
        raise NgspiceError('ngspice is not on PATH')
    deck = Path(deck)
    log = Path(log)
    environment = dict(os.environ, OMP_NUM_THREADS='1')
    with open(log, 'w') as stream:
        # The run folder is the working directory, so no stray .spiceinit is read.
        code = subprocess.run([binary, '-b', deck.name], cwd=deck.parent, stdout=stream,
                              stderr=subprocess.STDOUT, env=environment).returncode
    if code != 0:
        raise NgspiceError(f'ngspice exited with {code} on {deck}; see {log}')
    text = log.read_text(errors='replace')
    found = errors(text)
    if found:
        raise NgspiceError(f'ngspice reported "{"; ".join(found[:5])}" on {deck}; see {log}')
    if done is not None and done not in text:
        raise NgspiceError(f'ngspice stopped before the end of {deck} ("{done}" missing); see {log}')
    return text


# RAW FILES

def read_raw(path):
    """Vectors of a binary raw file with one real plot, by lower-case name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise NgspiceError(f'cannot read {path}: {error.strerror}') from None
    marker = data.find(b'Binary:\n')
    if marker < 0:
        raise NgspiceError(f'{path}: no binary data section')
    header = data[:marker].decode('ascii', errors='replace').splitlines()

    fields = {}
    names = []
    in_variables = False
    for number, line in enumerate(header, 1):
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise NgspiceError(f'{path}:{number}: garbled variable line {line!r}')
            names.append(_plain(parts[1].lower()))
            continue
        key, colon, value = line.partition(':')
        if not colon:
            raise NgspiceError(f'{path}:{number}: garbled header line {line!r}')
        key = key.strip()
        if key == 'Variables':
            in_variables = True
        else:
            fields[key] = value.strip()

    try:
        count = int(fields['No. Variables'])
        points = int(fields['No. Points'])
    except (KeyError, ValueError):
        raise NgspiceError(f'{path}: header has no readable variable or point count') from None
    if fields.get('Flags', '').split() != ['real']:
        raise NgspiceError(f'{path}: flags {fields.get("Flags")!r}, expected real data')
    if len(names) != count:
        raise NgspiceError(f'{path}: {len(names)} variables listed, header says {count}')

    body = data[marker + len('Binary:\n'):]
    expected = count * points * 8
    if len(body) != expected:
        raise NgspiceError(f'{path}: {len(body)} bytes of data, {expected} expected '
                           f'({points} points of {count} variables); the file is cut short or garbled')
    values = np.frombuffer(body, dtype='<f8').reshape(points, count)
    if not np.all(np.isfinite(values)):
        bad = names[int(np.argwhere(~np.isfinite(values))[0][1])]
        raise NgspiceError(f'{path}: non-finite value in {bad}')
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def _plain(name):
    # ngspice wraps saved device vectors as i(@m...[id]) or v(@m...[vgs])
    if name[:3] in ('i(@', 'v(@') and name.endswith(')'):
        return name[2:-1]
    return name
