import hashlib
import json
import math
from bisect import bisect_left
from pathlib import Path

import numpy as np

STORED = ('id', 'gm', 'gds', 'gmb', 'cgg', 'cgov')
DERIVED = ('gm_id', 'gm_gds', 'id_w', 'ft', 'vgs')
AXES = ('temp', 'width', 'length', 'vds', 'vsb', 'vgs')  # order of the stored arrays
TOLERANCE = 1e-6  # um, V or C, for a value on the grid
STENCIL = 4  # VSB points of the interpolating polynomial
FLOOR = 1e-12  # A/um, least ID/W where gm/ID is read


class TableLookupError(Exception):
    pass


def flat_view(array):
    """The array as one flat view without a copy, whose items read as Python floats."""
    return memoryview(np.ascontiguousarray(array, dtype=array.dtype.newbyteorder('=')).reshape(-1))


def load(path):
    """A table and its sidecar, checked against each other."""
    path = Path(path)
    side = path.with_suffix('.json')
    try:
        payload = path.read_bytes()
    except OSError as error:
        raise TableLookupError(f'cannot read the table {path}: {error.strerror}') from None
    try:
        meta = json.loads(side.read_text(encoding='utf-8'))
    except OSError as error:
        raise TableLookupError(f'cannot read the sidecar {side}: {error.strerror}') from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableLookupError(f'{side} is not valid JSON: {error}') from None
    if not isinstance(meta, dict) or not isinstance(meta.get('table'), dict):
        raise TableLookupError(f'{side} has no table entry')
    if meta['table'].get('sha256') != hashlib.sha256(payload).hexdigest():
        raise TableLookupError(f'{path} does not match the checksum in {side}; rebuild the tables')
    try:
        with np.load(path) as data:
            arrays = {name: data[name] for name in data.files}
    except (OSError, ValueError) as error:
        raise TableLookupError(f'{path} is not a readable .npz file: {error}') from None
    return Table(path, meta, arrays)


class Table:
    def __init__(self, path, meta, arrays):
        self.path = path
        self.meta = meta
        missing = [axis for axis in AXES if axis not in arrays]
        if missing:
            raise TableLookupError(f'{path}: no axis {", ".join(missing)}; rebuild the tables')
        self.axes = {axis: np.asarray(arrays[axis], dtype=float) for axis in AXES}
        self._grids = {axis: [float(v) for v in values] for axis, values in self.axes.items()}
        self._bounds = {axis: (values[0] - TOLERANCE, values[-1] + TOLERANCE) if values else (math.inf, -math.inf)
                        for axis, values in self._grids.items()}
        self.devices = dict(meta.get('devices', {}))
        if not self.devices:
            raise TableLookupError(f'{path}: the sidecar names no devices')
        shape = tuple(len(self.axes[axis]) for axis in AXES)
        self.arrays = {}
        self._views = {}
        self._indices = {}
        self._starts = {}
        self._stencils = {}
        for role in self.devices:
            for quantity in STORED:
                key = f'{role}_{quantity}'
                if key not in arrays:
                    raise TableLookupError(f'{path}: no array {key}')
                if arrays[key].shape != shape:
                    raise TableLookupError(f'{path}: {key} has shape {arrays[key].shape}, the axes give {shape}')
                if not np.all(arrays[key] > 0) or not np.all(np.isfinite(arrays[key])):
                    raise TableLookupError(f'{path}: {key} holds values that are not positive and finite, '
                                           'and the lookup interpolates their logarithm')
                self.arrays[key] = arrays[key]
                self._views[role, quantity] = flat_view(arrays[key])
        self._shape = shape
        self._bulk = self._stencils.setdefault('vsb', {})
        self._gate = self._grids['vgs']

    @property
    def corner(self):
        return self.meta.get('corner')

    def lookup(self, device, quantity, *, l, w, vds, temp, vsb=0.0, vgs=None, gm_id=None):
        """One quantity at a temperature, length, width, VDS and VSB, against VGS or gm/ID."""
        if device not in self.devices:
            raise TableLookupError(f'no device {device!r} in {self.path}; it has {", ".join(self.devices)}')
        if quantity not in STORED + DERIVED:
            raise TableLookupError(f'unknown quantity {quantity!r}; known: {", ".join(STORED + DERIVED)}')
        if (vgs is None) == (gm_id is None):
            raise TableLookupError('give exactly one of vgs and gm_id')

        gate, curves = self.curves(device, l=l, w=w, vds=vds, temp=temp, vsb=vsb)
        i = self._member('width', w)
        values = gate if quantity == 'vgs' else self._form(quantity, curves, self.axes['width'][i])

        if vgs is not None:
            self._inside('vgs', vgs)
            return float(np.interp(vgs, gate, values))

        # gm/ID is read on its branch from the peak up to VDD, where it should fall
        # steadily. Short sky130 pfets have a bump there, so a value met twice is an error.
        # Below 1 pA/um leakage sets gm/ID (SG13G2 pfets at high VSD), so the peak is
        # taken above that current.
        ratio = curves['gm'] / curves['id']
        where = f'{device} at {temp:g} C, L = {l:g} um, W = {w:g} um, VDS = {vds:g} V, VSB = {vsb:g} V'
        counted = np.flatnonzero(curves['id'] / self.axes['width'][i] >= FLOOR)
        if counted.size == 0:
            raise TableLookupError(f'the current of {where} stays below {FLOOR:g} A/um')
        peak = int(counted[np.argmax(ratio[counted])])
        offset = ratio[peak:] - gm_id
        crossings = [k for k in range(offset.size - 1)
                     if offset[k] >= 0 > offset[k + 1] or offset[k] < 0 <= offset[k + 1]]
        if offset[-1] == 0:
            crossings.append(offset.size - 1)
        if not crossings:
            raise TableLookupError(f'gm/ID = {gm_id:g} 1/V is outside the table ({ratio[peak:].min():.4g} to '
                                   f'{ratio[peak]:.4g} 1/V for {where})')
        if len(crossings) > 1:
            gates = ', '.join(f'{gate[peak + k]:g}' for k in crossings)
            raise TableLookupError(f'gm/ID = {gm_id:g} 1/V is met more than once above the peak for {where} '
                                   f'(near VGS = {gates} V); look it up by VGS')
        k = crossings[0]
        if k == offset.size - 1:
            return float(values[peak + k])
        fraction = offset[k] / (offset[k] - offset[k + 1])
        return float(values[peak + k] + fraction * (values[peak + k + 1] - values[peak + k]))

    def curves(self, device, *, l, w, vds, temp, vsb=0.0, quantities=STORED):
        """The VGS axis and stored quantities along it, at one temperature, size, VDS and VSB."""
        if device not in self.devices:
            raise TableLookupError(f'no device {device!r} in {self.path}; it has {", ".join(self.devices)}')
        m, i, j = self._members(temp, w, l)
        curves = {q: self._between(self.arrays[f'{device}_{q}'][m, i, j], vds, vsb) for q in quantities}
        return self.axes['vgs'], curves

    def at(self, device, quantity, *, l, w, vds, temp, vsb, vgs):
        """One stored quantity at one VGS, from the two VGS points around it, log-linear between them."""
        values = self._views.get((device, quantity))
        if values is None:
            if device not in self.devices:
                raise TableLookupError(f'no device {device!r} in {self.path}; it has {", ".join(self.devices)}')
            raise TableLookupError(f'{quantity!r} is not a stored quantity; stored: {", ".join(STORED)}')
        low, high = self._bounds['vgs']
        if not low <= vgs <= high:
            self._inside('vgs', vgs)
        gate = self._gate
        k = int((vgs - gate[0]) / (gate[1] - gate[0])) + 1
        if k < 1:
            k = 1
        elif k > len(gate) - 1:
            k = len(gate) - 1
        start = self._starts.get((temp, w, l))
        if start is None:
            start = self._start(temp, w, l)
        a, b, s = self._bracket('vds', vds)
        stencil = self._bulk.get(vsb)
        points, weights = stencil if stencil is not None else self._stencil('vsb', vsb)

        # This is _between on the two VGS points only. It keeps the order of operations there,
        # so the two values equal those of curves() to the last bit.
        _, _, _, _, bulks, gates = self._shape
        first = (start + a) * bulks * gates + k - 1
        second = (start + b) * bulks * gates + k - 1
        r = 1 - s
        if len(points) == 1:
            p = points[0] * gates
            below = r * values[first + p] + s * values[second + p]
            above = r * values[first + p + 1] + s * values[second + p + 1]
        else:
            below = above = 0.0
            for point, weight in zip(points, weights):
                p = point * gates
                below += weight * math.log(r * values[first + p] + s * values[second + p])
                above += weight * math.log(r * values[first + p + 1] + s * values[second + p + 1])
            below, above = math.exp(below), math.exp(above)

        step = (vgs - gate[k - 1]) / (gate[k] - gate[k - 1])
        return math.exp((1 - step) * math.log(below) + step * math.log(above))

    def _members(self, temp, w, l):
        key = (temp, w, l)
        if key not in self._indices:
            self._indices[key] = (self._member('temp', temp), self._member('width', w), self._member('length', l))
        return self._indices[key]

    def _start(self, temp, w, l):
        m, i, j = self._members(temp, w, l)
        _, widths, lengths, drains, _, _ = self._shape
        start = self._starts[temp, w, l] = ((m * widths + i) * lengths + j) * drains
        return start

    def _form(self, quantity, curves, width):
        if quantity in STORED:
            return curves[quantity]
        if quantity == 'gm_id':
            return curves['gm'] / curves['id']
        if quantity == 'gm_gds':
            return curves['gm'] / curves['gds']
        if quantity == 'id_w':
            return curves['id'] / width
        return curves['gm'] / (2 * math.pi * curves['cgg'])

    def _member(self, axis, value):
        values = self.axes[axis]
        hits = np.flatnonzero(np.abs(values - value) <= TOLERANCE)
        if hits.size != 1:
            listed = ', '.join(f'{v:g}' for v in values)
            name, unit = ('temperature', 'C') if axis == 'temp' else (axis, 'um')
            raise TableLookupError(f'{name} {value:g} {unit} is not in the table {self.path} '
                                   f'({name}s: {listed} {unit})')
        return int(hits[0])

    def _inside(self, axis, value):
        values = self.axes[axis]
        if not values[0] - TOLERANCE <= value <= values[-1] + TOLERANCE:
            raise TableLookupError(f'{axis} = {value:g} V is outside the table ({values[0]:g} to {values[-1]:g} V)')

    def _bracket(self, axis, value):
        low, high = self._bounds[axis]
        if not low <= value <= high:
            self._inside(axis, value)
        values = self._grids[axis]
        if len(values) == 1:
            return 0, 0, 0.0
        upper = bisect_left(values, value)
        if upper < 1:
            upper = 1
        elif upper > len(values) - 1:
            upper = len(values) - 1
        fraction = (value - values[upper - 1]) / (values[upper] - values[upper - 1])
        if fraction < 0.0:
            fraction = 0.0
        elif fraction > 1.0:
            fraction = 1.0
        return upper - 1, upper, fraction

    def _stencil(self, axis, value):
        """Points and weights of the polynomial through up to STENCIL grid values around value."""
        known = self._stencils.setdefault(axis, {})
        if value not in known:
            if len(known) > 4096:
                known.clear()
            known[value] = self._weights(axis, value)
        return known[value]

    def _weights(self, axis, value):
        self._inside(axis, value)
        values = self.axes[axis]
        hits = np.flatnonzero(np.abs(values - value) <= TOLERANCE)
        if hits.size:
            return [int(hits[0])], [1.0]
        count = min(STENCIL, values.size)
        upper = int(np.searchsorted(values, value))
        first = min(max(upper - count // 2, 0), values.size - count)
        points = list(range(first, first + count))
        weights = [float(math.prod((value - values[q]) / (values[p] - values[q]) for q in points if q != p))
                   for p in points]
        return points, weights

    def _between(self, block, vds, vsb):
        # Linear in VDS. Between bulk-bias points the body effect shifts the threshold, so every
        # quantity changes by a factor rather than a step, and the cubic runs through its logarithm.
        a, b, s = self._bracket('vds', vds)
        points, weights = self._stencil('vsb', vsb)
        rows = slice(points[0], points[-1] + 1)
        line = (1 - s) * np.asarray(block[a, rows], dtype=float) + s * np.asarray(block[b, rows], dtype=float)
        if len(points) == 1:
            return line[0]
        return np.exp(sum(weight * np.log(row) for row, weight in zip(line, weights)))
