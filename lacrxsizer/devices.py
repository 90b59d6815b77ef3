import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lacrxsizer import kits, lookup

QUANTITIES = ('id', 'gm', 'gds', 'gmb', 'cgg', 'cgov')
PROCESSES = ('tt', 'ss', 'ff')


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    process: str
    temp: float
    vdd: float

    @property
    def label(self):
        return f'{self.process} {self.temp:g} C {self.vdd:g} V'

    @property
    def key(self):
        return f'{self.process}_{self.temp:g}C_{self.vdd:g}V'


@dataclass(frozen=True)
class Operating:
    """A device's operating point, every current and capacitance summed over its fingers."""
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgov: float

    @property
    def gm_id(self):
        return self.gm / self.id

    @property
    def vstar(self):
        return 2 / self.gm_id

    @property
    def margin(self):
        return self.vds - self.vstar


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # nfet or pfet
    w: float  # finger width, um
    l: float
    nf: int
    d: str
    g: str
    s: str
    b: str
    group: str
    role: str  # margin class: first, shift, saturated, triode, switch, capacitor or startup

    @property
    def area(self):
        return self.w * self.l * self.nf


class Models:
    """The gm/ID tables of one kit at tt, ss and ff."""

    def __init__(self, kit, folder=None):
        self.typed = kits.typed_name(kit)
        self.settings = kits.kit(kit)
        folder = Path(folder) if folder else Path('build/tables') / self.typed
        self.tables = {}
        for process in PROCESSES:
            path = folder / f'{process}.npz'
            if not path.exists():
                raise DeviceError(f'no table {path}; run lacrxsizer tables --kit {self.typed}')
            try:
                self.tables[process] = lookup.load(path)
            except lookup.TableLookupError as error:
                raise DeviceError(f'{error}; run lacrxsizer tables --kit {self.typed}') from None
        table = self.tables['tt']
        self.widths = tuple(float(w) for w in table.axes['width'])
        self.lengths = tuple(float(v) for v in table.axes['length'])
        self.temps = tuple(float(t) for t in table.axes['temp'])
        self.vds_axis = table.axes['vds']
        self.vsb_axis = table.axes['vsb']
        self.vgs_axis = table.axes['vgs']
        self.least_vds = float(self.vds_axis[0])
        self.gate_range = (float(self.vgs_axis[0]), float(self.vgs_axis[-1]))

    def model(self, kind):
        return self.settings['devices'][kind]['model']

    def curves(self, kind, condition, w, l, vds, vsb, quantities=QUANTITIES):
        table = self.tables[condition.process]
        try:
            return table.curves(kind, l=l, w=w, vds=vds, temp=condition.temp, vsb=vsb, quantities=quantities)
        except lookup.TableLookupError as error:
            raise DeviceError(f'{kind} W {w:g} um L {l:g} um at {condition.label}: {error}') from None


def _log_interp(x, axis, values):
    return float(np.exp(np.interp(x, axis, np.log(values))))


def operate(models, condition, device, vgs, vds, vsb=0.0):
    """The operating point at VGS, VDS and VSB, taken as magnitudes for a pfet.

    Below the table's least VDS the channel is taken as linear in VDS, so the current and the
    conductances scale with VDS / VDS_min there (a filter device with a drop of a few tens of mV)."""
    low = float(models.vds_axis[0])
    if vds <= 0:
        raise DeviceError(f'{device.name}: VDS {vds:.4g} V at {condition.label}; the device is off or reversed')
    axis, curves = models.curves(device.kind, condition, device.w, device.l, max(vds, low), vsb)
    if not axis[0] <= vgs <= axis[-1]:
        raise DeviceError(f'{device.name}: VGS {vgs:.4g} V at {condition.label} is outside the table '
                          f'({axis[0]:g} to {axis[-1]:g} V)')
    values = {q: _log_interp(vgs, axis, curves[q]) * device.nf for q in QUANTITIES}
    if vds < low:
        for q in ('id', 'gm', 'gmb'):
            values[q] *= vds / low
    return Operating(vgs=vgs, vds=vds, vsb=vsb, **values)


def gate_for(models, condition, device, current, vds, vsb=0.0, diode=False):
    """VGS at which the device carries `current`, at a VDS (or VDS = VGS for a diode)."""
    if current <= 0:
        raise DeviceError(f'{device.name}: current {current:.4g} A at {condition.label} is not positive')
    low = models.least_vds
    vgs = 0.5 * models.gate_range[1]
    for _ in range(8 if diode else 1):
        drain = vgs if diode else vds
        if drain <= 0:
            raise DeviceError(f'{device.name}: VDS {drain:.4g} V at {condition.label}; the device is off or reversed')
        axis, curves = models.curves(device.kind, condition, device.w, device.l, max(drain, low), vsb, ('id',))
        # below the least VDS the channel is linear in VDS, as in current_at
        per_finger = current / device.nf * max(1.0, low / drain)
        ids = curves['id']
        if not ids[0] < per_finger < ids[-1]:
            raise DeviceError(f'{device.name}: {current * 1e6:.4g} uA at {condition.label} is outside the table '
                              f'({ids[0] * device.nf * 1e6:.3g} to {ids[-1] * device.nf * 1e6:.4g} uA over VGS)')
        if ((ids[1:] - ids[:-1]) <= 0).any():
            raise DeviceError(f'{device.name}: the table current does not rise with VGS at {condition.label}')
        new = float(np.interp(math.log(per_finger), np.log(ids), axis))
        if abs(new - vgs) < 1e-6:
            vgs = new
            break
        vgs = new
    return vgs


def current_at(models, condition, device, vgs, vds, vsb=0.0):
    """Drain current alone, as operate() gives it, read at the two VGS points around vgs only."""
    low = models.least_vds
    bottom, top = models.gate_range
    if not bottom <= vgs <= top:
        raise DeviceError(f'{device.name}: VGS {vgs:.4g} V at {condition.label} is outside the table '
                          f'({bottom:g} to {top:g} V)')
    try:
        value = models.tables[condition.process].at(device.kind, 'id', l=device.l, w=device.w, vds=max(vds, low),
                                                    temp=condition.temp, vsb=vsb, vgs=vgs) * device.nf
    except lookup.TableLookupError as error:
        raise DeviceError(f'{device.name} ({device.kind} W {device.w:g} um L {device.l:g} um) at '
                          f'{condition.label}: {error}') from None
    return value * vds / low if vds < low else value


def drain_for(models, condition, device, current, vgs, vsb=0.0):
    """VDS at which the device carries `current` with its gate at VGS (a device in triode).

    The lookup is linear in VDS between grid points, so the inverse is taken on the grid itself,
    with the segment found by bisection over the grid."""
    grid = [float(v) for v in models.vds_axis]
    values = {}

    def at(k):
        if k not in values:
            values[k] = current_at(models, condition, device, vgs, grid[k], vsb)
        return values[k]

    top = len(grid) - 1
    if at(top) < current:
        raise DeviceError(f'{device.name}: cannot carry {current * 1e6:.4g} uA at VGS {vgs:.3g} V at '
                          f'{condition.label}, even at VDS {grid[-1]:g} V')
    if at(0) >= current:
        return grid[0] * current / at(0)
    low, high = 0, top
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle) >= current:
            high = middle
        else:
            low = middle
    if at(high) <= at(low):
        raise DeviceError(f'{device.name}: the table current does not rise with VDS at {condition.label}')
    fraction = (current - at(low)) / (at(high) - at(low))
    return grid[low] + fraction * (grid[high] - grid[low])
