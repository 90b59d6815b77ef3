import math
from dataclasses import dataclass, field

import numpy as np

from lacrxsizer.devices import DeviceError, current_at, drain_for, gate_for, operate
from lacrxsizer.figures import Figure, ours, thesis

EDGE_POINTS = 16  # points of the mean charge and discharge current over half the output swing
INPUT_STEPS = 400  # steps of the large-signal integration of the input node
SHIFT = 0.5e-6  # threshold step of the PWD slope, A
BISECTIONS = 26
INNER = 22  # bisections of a stage output
FIXED_POINT = 8  # iterations of the input nodes
SETTLED = 1e-4  # V, last step of a settled node


class CircuitError(Exception):
    pass


def bisect(function, low, high, count=BISECTIONS):
    """Root of a function that falls from positive at low to negative at high."""
    f_low, f_high = function(low), function(high)
    if f_low < 0 or f_high > 0:
        return None
    for _ in range(count):
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# OPERATING POINT

@dataclass
class Point:
    """The channel's DC operating point at one condition and photocurrent."""
    condition: object
    light: float
    nodes: dict = field(default_factory=dict)
    ops: dict = field(default_factory=dict)
    unit: float = 0.0  # current of one reference finger, A
    supply: float = 0.0  # receiver supply current, A
    front: float = 0.0  # current through the filter device, A


class Channel:
    """The sized channel's devices and the DC solution of its nodes from the tables."""

    def __init__(self, models, devices, stages):
        self.models = models
        self.devices = devices
        # each stage: pair A, pair B, tail, load A, load B, input nets A and B, output nets A and B, tail net
        self.stages = stages
        self._reference = {}

    def __getitem__(self, name):
        return self.devices[name]

    # A device that is off or at the edge of its range is read at VGS 0 or VDS 10 uV.
    def op(self, name, condition, vgs, vds, vsb=0.0):
        return operate(self.models, condition, self.devices[name], max(vgs, 0.0), max(vds, 1e-5), vsb)

    def current(self, name, condition, vgs, vds, vsb=0.0):
        return current_at(self.models, condition, self.devices[name], max(vgs, 0.0), max(vds, 1e-5), vsb)

    # reference
    def reference(self, condition, vdd_f):
        key = (condition, round(vdd_f, 5))
        if key in self._reference:
            return self._reference[key]
        mb1, mb2, mbr, mb3 = (self.devices[n] for n in ('MB1', 'MB2', 'MBR', 'MB3'))
        models = self.models

        def state(current):
            bz = vdd_f - gate_for(models, condition, mb3, current, 0.0, diode=True)
            nb = 0.6
            for _ in range(3):
                unit = current_at(models, condition, self.devices['MB4'], vdd_f - bz, max(vdd_f - nb, 1e-3))
                nb = gate_for(models, condition, mb1, unit, 0.0, diode=True)
            bs = drain_for(models, condition, mbr, current, vdd_f)
            second = current_at(models, condition, mb2, nb - bs, max(bz - bs, 1e-3), bs)
            return second - current, unit, nb, bs, bz

        def residual(log_current):
            try:
                return state(math.exp(log_current))[0]
            except DeviceError:
                return None

        def bracketed(log_current):
            value = residual(log_current)
            if value is None:
                raise CircuitError(f'the reference leaves the tables inside its bracket at {condition.label}')
            return value

        grid = np.linspace(math.log(1e-8), math.log(1e-3), 60)
        values = [residual(x) for x in grid]
        bracket = None
        for k in range(len(grid) - 1, 0, -1):
            if values[k - 1] is not None and values[k] is not None and values[k - 1] > 0 >= values[k]:
                bracket = (grid[k - 1], grid[k])
                break
        if bracket is None:
            raise CircuitError(f'the reference has no operating point at {condition.label}')
        root = bisect(bracketed, *bracket)
        _, unit, nb, bs, bz = state(math.exp(root))
        result = {'unit': unit / mb1.nf, 'nb': nb, 'bs': bs, 'bz': bz, 'branch': math.exp(root)}
        self._reference[key] = result
        return result

    # input stage
    def input_side(self, condition, vdd_f, ref, light, reference=False):
        suffix = '_ref' if reference else ''
        nb, bz = ref['nb'], ref['bz']
        pd, change = vdd_f - 0.8, 1.0
        for _ in range(FIXED_POINT):
            sink = self.current('IB' + suffix, condition, nb, max(pd, 1e-3))
            if reference:
                sink += self.current('ITH', condition, nb, max(pd, 1e-3))
            current = sink + light
            vsg = gate_for(self.models, condition, self.devices['ML' + suffix], current, 0.0, diode=True)
            pd, change = vdd_f - vsg, abs(vdd_f - vsg - pd)
        if pd <= 0:
            raise CircuitError(f'the load leaves no voltage for the sinks at {condition.label}')
        ls, moved = pd + 0.5, 1.0
        for _ in range(FIXED_POINT):
            shift_current = self.current('IS' + suffix, condition, vdd_f - bz, max(vdd_f - ls, 1e-3))
            vsg = gate_for(self.models, condition, self.devices['MS' + suffix], shift_current, ls)
            ls, moved = pd + vsg, abs(pd + vsg - ls)
        if max(change, moved) > SETTLED:
            raise CircuitError(f'the input nodes do not settle at {condition.label} '
                               f'(last steps {change * 1e3:.2f} mV and {moved * 1e3:.2f} mV)')
        return pd, ls, current, sink, shift_current

    # differential stage, with triode loads or, for the replica stage, diode loads
    def pair(self, condition, vdd_f, nb, va, vb, names, replica=False):
        pa, pb, tail, la, lb = names

        def branch(name, load, vin, t):
            # the output where the load's current equals the input device's; the difference falls with it
            if vin - t <= 0:
                return 0.0, vdd_f

            def load_current(out):
                drop = max(vdd_f - out, 1e-5)
                return self.current(load, condition, drop if replica else vdd_f, drop)

            def difference(out):
                return load_current(out) - self.current(name, condition, vin - t, max(out - t, 1e-5), t)

            out = bisect(difference, t + 1e-5, vdd_f - 1e-5, INNER)
            if out is None:
                out = t + 1e-5 if difference(t + 1e-5) < 0 else vdd_f - 1e-5
            return load_current(out), out

        def excess(t):
            ia, _ = branch(pa, la, va, t)
            ib, _ = branch(pb, lb, vb, t)
            return ia + ib - self.current(tail, condition, nb, max(t, 1e-4))

        grid_top = float(self.models.vsb_axis[-1])
        top = max(va, vb) - 1e-3
        if top > grid_top:
            top = grid_top
            if excess(top) > 0:
                raise CircuitError(f'the source of {pa} and {pb} lies above {grid_top:g} V at {condition.label}, '
                                   'past the VSB of the tables')
        t = bisect(excess, 1e-4, top)
        if t is None:
            raise CircuitError(f'the stage of {pa} and {pb} has no operating point at {condition.label}')
        ia, oa = branch(pa, la, va, t)
        ib, ob = branch(pb, lb, vb, t)
        return t, ia, ib, oa, ob

    def solve(self, condition, light):
        vdd = condition.vdd
        point = Point(condition, light)
        # the filter's drop is small, so one update from a first guess is enough
        nodes, ops, front = self._front(condition, vdd - 0.03, light, point)
        vdd_f = vdd - drain_for(self.models, condition, self.devices['MF'], front, vdd)
        nodes, ops, front = self._front(condition, vdd_f, light, point)
        nodes['vdd_f'] = vdd_f
        ops['MF'] = self.op('MF', condition, vdd, vdd - vdd_f)
        self._output(condition, nodes, ops)
        point.nodes, point.ops, point.front = nodes, ops, front
        point.supply = front + ops['M9'].id + ops['M8'].id
        return point

    def _front(self, condition, vdd_f, light, point):
        ref = self.reference(condition, vdd_f)
        point.unit = ref['unit']
        nb, bz, bs = ref['nb'], ref['bz'], ref['bs']
        nodes = {'nb': nb, 'bz': bz, 'bs': bs}
        ops = {}
        pd, ls, i_ml, _, i_s = self.input_side(condition, vdd_f, ref, light)
        pdr, lsr, i_mlr, _, i_sr = self.input_side(condition, vdd_f, ref, 0.0, reference=True)
        nodes.update(pd=pd, ls=ls, pd_ref=pdr, ls_ref=lsr)
        for suffix, node, shifted in (('', pd, ls), ('_ref', pdr, lsr)):
            ops['ML' + suffix] = self.op('ML' + suffix, condition, vdd_f - node, vdd_f - node)
            ops['IB' + suffix] = self.op('IB' + suffix, condition, nb, node)
            ops['IS' + suffix] = self.op('IS' + suffix, condition, vdd_f - bz, vdd_f - shifted)
            ops['MS' + suffix] = self.op('MS' + suffix, condition, shifted - node, shifted)
        ops['ITH'] = self.op('ITH', condition, nb, pdr)

        front = i_ml + i_mlr + i_s + i_sr
        for k, names in enumerate(self.stages):
            last = k == len(self.stages) - 1
            pa, pb, tail, la, lb, in_a, in_b, out_a, out_b, node_t = names
            va, vb = nodes[in_a], nodes[in_b]
            t, ia, ib, oa, ob = self.pair(condition, vdd_f, nb, va, vb, names[:5], replica=last)
            nodes.update({node_t: t, out_a: oa, out_b: ob})
            ops[pa] = self.op(pa, condition, max(va - t, 0.0), max(oa - t, 1e-5), t)
            ops[pb] = self.op(pb, condition, max(vb - t, 0.0), max(ob - t, 1e-5), t)
            ops[tail] = self.op(tail, condition, nb, t)
            if last:
                ops[la] = self.op(la, condition, vdd_f - oa, vdd_f - oa)
                ops[lb] = self.op(lb, condition, vdd_f - ob, vdd_f - ob)
            else:
                ops[la] = self.op(la, condition, vdd_f, vdd_f - oa)
                ops[lb] = self.op(lb, condition, vdd_f, vdd_f - ob)
            front += ia + ib
        vb = nodes[self.stages[-1][8]]

        # replica node x: MX copies the B load, XS sinks a standing current, MXD takes the rest
        gate5 = vdd_f - vb

        def excess(x):
            source = self.current('MX', condition, gate5, max(vdd_f - x, 1e-4))
            sink = self.current('XS', condition, nb, max(x, 1e-4))
            diode = self.current('MXD', condition, x, max(x, 1e-4)) if x > 0 else 0.0
            return source - sink - diode

        x = bisect(excess, 1e-3, vdd_f - 1e-3)
        if x is None:
            if excess(1e-3) > 0:
                raise CircuitError(f'the replica node has no operating point at {condition.label}')
            x = 1e-3  # XS takes all of MX's current, so MXD and M7 are off
        nodes['x'] = x
        ops['MX'] = self.op('MX', condition, gate5, vdd_f - x)
        ops['XS'] = self.op('XS', condition, nb, x)
        ops['MXD'] = self.op('MXD', condition, x, x)
        front += ops['MX'].id

        # reference and its start-up
        ops['MB1'] = self.op('MB1', condition, nb, nb)
        ops['MB2'] = self.op('MB2', condition, nb - bs, bz - bs, bs)
        ops['MBR'] = self.op('MBR', condition, vdd_f, bs)
        ops['MB3'] = self.op('MB3', condition, vdd_f - bz, vdd_f - bz)
        ops['MB4'] = self.op('MB4', condition, vdd_f - bz, vdd_f - nb)

        def start(bq):
            return self.current('MSP', condition, vdd_f, vdd_f - bq) - self.current('MSN', condition, nb, bq)

        bq = bisect(start, 1e-4, vdd_f - 1e-4)
        if bq is None:
            raise CircuitError(f'the start-up node has no operating point at {condition.label}')
        nodes['bq'] = bq
        ops['MSP'] = self.op('MSP', condition, vdd_f, vdd_f - bq)
        ops['MSN'] = self.op('MSN', condition, nb, bq)
        # MSS must be off once the reference runs; its current is judged, not added to nb
        ops['MSS'] = self.op('MSS', condition, bq - nb, vdd_f - nb, nb)
        front += ops['MB3'].id + ops['MB4'].id + ops['MSP'].id
        return nodes, ops, front

    def _output(self, condition, nodes, ops):
        vdd = condition.vdd
        nb = nodes['nb']
        pm = vdd - 0.8
        for _ in range(6):
            current = self.current('M10', condition, nb, max(pm, 1e-3))
            pm = vdd - gate_for(self.models, condition, self.devices['M9'], current, 0.0, diode=True)
        nodes['pm'] = pm
        ops['M10'] = self.op('M10', condition, nb, pm)
        ops['M9'] = self.op('M9', condition, vdd - pm, vdd - pm)
        x = nodes['x']

        def excess(dout):
            return self.current('M8', condition, vdd - pm, max(vdd - dout, 1e-4)) - \
                (self.current('M7', condition, x, dout) if x > 0 else 0.0)

        dout = bisect(excess, 1e-4, vdd - 1e-4)
        if dout is None:
            dout = 1e-4 if excess(1e-4) < 0 else vdd - 1e-4
        nodes['dout'] = dout
        ops['M8'] = self.op('M8', condition, vdd - pm, max(vdd - dout, 1e-4))
        ops['M7'] = self.op('M7', condition, x, max(dout, 1e-4))

    # output stage levels
    def gate_level(self, condition, pm, ratio):
        """M7's gate voltage at which it sinks `ratio` times M8's current, both at half the supply."""
        vdd = condition.vdd
        half = vdd / 2
        mirror = self.current('M8', condition, vdd - pm, half)
        axis = self.models.vgs_axis

        def excess(v):
            return ratio * mirror - self.current('M7', condition, v, half)

        level = bisect(excess, float(axis[1]), float(axis[-1]))
        if level is None:
            raise CircuitError(f'M7 cannot sink {ratio:g} times the mirror current at {condition.label}')
        return level, mirror

    def edge_current(self, condition, pm, x, rising):
        """Mean of the current that moves dout over half the supply."""
        vdd = condition.vdd
        outputs = np.linspace(0.0, vdd / 2, EDGE_POINTS + 1)[1:] if rising else \
            np.linspace(vdd / 2, vdd, EDGE_POINTS + 1)[:-1]
        values = []
        for dout in outputs:
            source = self.current('M8', condition, vdd - pm, max(vdd - dout, 1e-4))
            sink = self.current('M7', condition, x, max(dout, 1e-4)) if x > 0 else 0.0
            values.append(source - sink if rising else sink - source)
        return float(np.mean(values))


# EQUATIONS

def detector_total(c_det, c_load, c_shift, c_sink, c_wire):
    value = c_det + c_load + c_shift + c_sink + c_wire
    return Figure('C_T', value, 'F', 'C_T = C_det + C_gg,ML + C_in,MS + C_gd,IB + C_wire', thesis('Section 2.1'))


def load_conductance(op_load, op_sink):
    value = op_load.gm + op_load.gds + op_sink.gds
    return Figure('g_L', value, 'S', 'g_L = g_m,ML + g_ds,ML + g_ds,IB (diode-connected load)',
                  thesis('Section 3.2, Eq. 3.5, mirrored'))


def input_pole(c_total, g_load):
    return Figure('tau', c_total / g_load, 's', 'tau = C_T / g_L', thesis('Section 3.2, Eq. 3.7'))


def follower_input(op_shift, op_source):
    gain = op_shift.gm / (op_shift.gm + op_shift.gds + op_source.gds)
    value = op_shift.cgov / 2 + (op_shift.cgg - op_shift.cgov / 2) * (1 - gain)
    return Figure('C_in,MS', value, 'F', 'C_in,MS = C_gd,MS + (C_gg,MS - C_gd,MS)(1 - A_MS), '
                  'A_MS = g_m / (g_m + g_ds,MS + g_ds,IS)', ours('Input stage'))


def follower_pole(c_node, op_shift):
    return Figure('tau_ls', c_node / op_shift.gm, 's', 'tau_ls = (C_gg,M1 + (C_ov,IS + C_ov,MS) / 2) / g_m,MS',
                  ours('Input stage'))


def stage_gain(op_in, op_load, diode=False):
    load = op_load.gm + op_load.gds if diode else op_load.gds
    value = op_in.gm / (load + op_in.gds)
    text = 'A = g_m,in / (g_m,load + g_ds,load + g_ds,in)' if diode else 'A = g_m,in / (g_ds,load + g_ds,in)'
    return Figure('A', value, '', text, thesis('Sections 3.1 and 3.4'))


def stage_pole(c_node, op_in, op_load, diode=False):
    load = op_load.gm + op_load.gds if diode else op_load.gds
    return Figure('tau_stage', c_node / (load + op_in.gds), 's', 'tau_k = C_out,k / (g_load + g_ds,in)',
                  ours('Buffer'))


def input_crossing(channel, condition, vdd_f, pd_start, pd_end, sink, light, c_total):
    """Time for pd to move from one level to another on the load's large-signal current, C_T dV/dt = I."""
    load = channel['ML']
    levels = np.linspace(pd_start, pd_end, INPUT_STEPS + 1)
    middle = 0.5 * (levels[1:] + levels[:-1])
    total = 0.0
    for v, step in zip(middle, np.diff(levels)):
        vsg = vdd_f - v
        current = current_at(channel.models, condition, load, vsg, vsg)
        net = current - sink - light  # into pd
        if net * step <= 0:
            raise CircuitError(f'pd does not move toward {pd_end:.3f} V at {condition.label}')
        total += c_total * step / net
    return Figure('t_in', total, 's', 't = integral of C_T dV / (I_ML(V) - I_B - I_ph) between the levels',
                  thesis('Section 2.2, large-signal transient'))


def edge_time(c_out, vdd, current, name):
    return Figure(name, c_out * vdd / 2 / current, 's', f'{name} = C_o (VDD / 2) / I',
                  thesis('Section 3.4, Eqs. 3.9 and 3.10'))


def pwd(t_on, t_off, ui):
    return Figure('PWD', abs(t_on - t_off) / ui * 100, '% UI', 'PWD = |t_on - t_off| / UI', ours('Edges'))


def sigma_budget(limit_pct, edges_pct, margin_pct, slope_pct_per_ua):
    value = (limit_pct - edges_pct - margin_pct) / (3 * slope_pct_per_ua) * 1e-6
    return Figure('sigma_I,max', value, 'A', 'sigma_I <= (15 % - PWD_edges - margin) / (3 slope)',
                  ours('Threshold sigma'))
