import json
import math
from dataclasses import asdict


from lacrxsizer import detector, kits, lookup, mismatch, receiver
from lacrxsizer.devices import PROCESSES, Condition, Device, DeviceError, Models, drain_for, operate
from lacrxsizer.figures import Figure, ours, thesis
from lacrxsizer.files import write_atomic
from lacrxsizer.receiver import Channel, CircuitError
from lacrxsizer.requirements import supplies

NOMINAL_TEMP = 27.0
NOMINAL_DROP = 0.02  # V, the filter's drop taken at tt for counting units and load fingers
FILTER_DROP = 0.035  # V, above the filter's drop at every condition, for the input stage's search
MOST_FINGERS = 64
LOAD_FINGERS = 40


class SizeError(Exception):
    """A requirement that the sizing cannot meet, with the best value reached."""


REQUIREMENT = 'requirement not met: '


def device(name, kind, w, l, nf, d, g, s, b, group, role):
    return Device(name, kind, float(w), float(l), int(nf), d, g, s, b, group, role)


def on_grid(models, value, axis, what):
    values = models.widths if axis == 'width' else models.lengths
    if not any(abs(value - v) < 1e-9 for v in values):
        raise SizeError(f'{what} = {value:g} um is not a {axis} of the tables ({", ".join(f"{v:g}" for v in values)})')
    return value


# SIZING

class Sizer:
    def __init__(self, requirements, kit, tables=None, keep=False):
        self.requirements = requirements
        self.keep = keep  # go on past a missed requirement with the best value reached
        self.misses = []
        self.spec = requirements['spec']
        self.limits = requirements['limits']
        self.design = requirements['design']
        self.models = Models(kit, tables)
        self.kit = self.models.typed
        self.vdds = supplies(requirements, self.kit)
        if NOMINAL_TEMP not in self.models.temps:
            raise SizeError(f'the tables hold no {NOMINAL_TEMP:g} C; rebuild them with lacrxsizer tables --kit {self.kit}')
        self.nominal = Condition('tt', NOMINAL_TEMP, self.vdds[1])
        self.conditions = [Condition(p, t, v) for p in PROCESSES for t in self.models.temps for v in self.vdds]
        self.ui = 1 / self.spec['bit_rate']
        self.tau_max = self.design['input']['tau_fraction'] * self.ui
        self.devices = {}
        self.log = []  # sizing steps for the report

    def add(self, *args):
        item = device(*args)
        self.devices[item.name] = item
        if item.role == 'capacitor':
            return item  # no table figure is read for it
        on_grid(self.models, item.w, 'width', f'{item.name} finger width')
        on_grid(self.models, item.l, 'length', f'{item.name} length')
        return item

    def channel(self):
        return Channel(self.models, self.devices, self.stages)

    def run(self):
        nfet, pfet = 'nfet', 'pfet'
        bias, filt, out, inp, buf = (self.design[k] for k in ('bias', 'filter', 'output', 'input', 'buffer'))

        # supply filter and reference
        self.add('MF', pfet, filt['width'], filt['length'], filt['fingers'], 'vdd_f', 'vss_rx', 'vdd_rx', 'vdd_rx', 'supply', 'triode')
        self.add('MC', nfet, filt['cap_width'], filt['cap_length'], filt['cap_fingers'], 'vss_rx', 'vdd_f', 'vss_rx', 'vss_rx', 'supply', 'capacitor')
        uw, ul = bias['unit_width'], bias['unit_length']
        pw, pl = bias['mirror_width'], bias['mirror_length']
        self.add('MB1', nfet, uw, ul, 1, 'nb', 'nb', 'vss_rx', 'vss_rx', 'reference', 'saturated')
        self.add('MB2', nfet, uw, ul, bias['multiplier'], 'bz', 'nb', 'bs', 'vss_rx', 'reference', 'saturated')
        self.add('MBR', nfet, bias['resistor_width'], bias['resistor_length'], bias['resistor_fingers'], 'bs', 'vdd_f', 'vss_rx', 'vss_rx', 'reference', 'triode')
        self.add('MB3', pfet, pw, pl, 1, 'bz', 'bz', 'vdd_f', 'vdd_f', 'reference', 'saturated')
        self.add('MB4', pfet, pw, pl, 1, 'nb', 'bz', 'vdd_f', 'vdd_f', 'reference', 'saturated')
        self.add('MSP', pfet, 0.5, 4.0, 1, 'bq', 'vss_rx', 'vdd_f', 'vdd_f', 'reference', 'startup')
        self.add('MSN', nfet, uw, ul, bias['startup_fingers'], 'bq', 'nb', 'vss_rx', 'vss_rx', 'reference', 'startup')
        self.add('MSS', nfet, 0.5, 1.0, 1, 'vdd_f', 'bq', 'nb', 'vss_rx', 'reference', 'startup')
        self.stages = []
        channel = self.channel()
        try:
            reference = channel.reference(self.nominal, self.vdds[1] - NOMINAL_DROP)
        except (CircuitError, DeviceError) as error:
            raise SizeError(f'reference: {error}') from None
        unit = reference['unit']
        self.unit = unit
        self.log.append(f'reference unit {unit * 1e6:.3f} uA per MB1 finger at {self.nominal.label}')

        def units(current):
            return max(1, round(current / unit))

        # output stage, with the replica on x
        n_tail = 2 * max(1, round(buf['replica_tail'] / unit / 2))
        sink = max(1, round(buf['replica_sink'] * n_tail))
        balance = n_tail // 2 - sink
        if balance < 1:
            raise SizeError('buffer: the replica stage\'s standing sink leaves no balance current; '
                            'raise replica_tail or lower replica_sink')
        ratio = out['mirror_ratio']
        step = ratio // math.gcd(ratio, balance)
        m7 = max(step, step * round(out['charge_current'] / (balance * unit) / step))
        m10 = m7 * balance // ratio
        ow, ol, mw = out['width'], out['length'], out['mirror_width']
        self.add('M7', nfet, ow, ol, m7, 'dout', 'x', 'vss_rx', 'vss_rx', 'output', 'switch')
        self.add('M8', pfet, mw, ol, ratio, 'dout', 'pm', 'vdd_rx', 'vdd_rx', 'output', 'switch')
        self.add('M9', pfet, mw, ol, 1, 'pm', 'pm', 'vdd_rx', 'vdd_rx', 'output', 'saturated')
        self.add('M10', nfet, uw, ul, m10, 'pm', 'nb', 'vss_rx', 'vss_rx', 'output', 'saturated')
        self.add('MXD', nfet, ow, ol, 1, 'x', 'x', 'vss_rx', 'vss_rx', 'output', 'saturated')
        self.add('XS', nfet, uw, ul, sink, 'x', 'nb', 'vss_rx', 'vss_rx', 'output', 'saturated')
        self.log.append(f'output: M7 {m7} fingers against the replica MXD, mirror {ratio}:1, M10 {m10} units, '
                        f'replica tail {n_tail} units with {sink} on x')

        # buffer
        count = buf['stages']
        inputs = ('ls', 'ls_ref')
        bw, bl = buf['width'], buf['length']
        for k in range(1, count + 1):
            last = k == count
            tail_units = n_tail if last else units(buf['tail'])
            current = tail_units * unit / 2
            # the pair's source sits near a third of the supply, so its current density is read there
            pair_vsb = 0.6 if self.vdds[1] > 1.5 else 0.4
            try:
                density = self.models.tables['tt'].lookup(
                    nfet, 'id_w', l=bl, w=bw, vds=0.4, temp=NOMINAL_TEMP, vsb=pair_vsb, gm_id=buf['gm_id'])
            except lookup.TableLookupError as error:
                raise SizeError(f'buffer stage {k}: gm/ID {buf["gm_id"]:g}: {error}') from None
            fingers = max(1, math.ceil(current / density / bw))
            role = 'first' if k == 1 else 'saturated'
            group = f'stage{k}'
            out_a, out_b = f'o{k}a', f'o{k}b'
            in_a, in_b = inputs
            if last and count % 2 == 1:
                in_a, in_b = in_b, in_a  # the B input must fall with light
            self.add(f'M{k}A', nfet, bw, bl, fingers, out_a, in_a, f't{k}', 'vss_rx', group, role)
            self.add(f'M{k}B', nfet, bw, bl, fingers, out_b, in_b, f't{k}', 'vss_rx', group, role)
            self.add(f'MT{k}', nfet, uw, ul, tail_units, f't{k}', 'nb', 'vss_rx', 'vss_rx', 'tail' if k > 1 else group, role)
            if last:
                rw, rl = buf['replica_load_width'], buf['replica_load_length']
                self.add(f'MP{k}A', pfet, rw, rl, 1, out_a, out_a, 'vdd_f', 'vdd_f', group, 'saturated')
                self.add(f'MP{k}B', pfet, rw, rl, 1, out_b, out_b, 'vdd_f', 'vdd_f', group, 'saturated')
                self.add('MX', pfet, rw, rl, 1, 'x', out_b, 'vdd_f', 'vdd_f', group, 'saturated')
                self.stages.append((f'M{k}A', f'M{k}B', f'MT{k}', f'MP{k}A', f'MP{k}B', in_a, in_b, out_a, out_b, f't{k}'))
            else:
                loads = self.load_fingers(k, current, buf)
                for side, node in (('A', out_a), ('B', out_b)):
                    self.add(f'MR{k}{side}', pfet, buf['load_width'], buf['load_length'], loads, node, 'vss_rx', 'vdd_f', 'vdd_f', group, 'triode')
                self.stages.append((f'M{k}A', f'M{k}B', f'MT{k}', f'MR{k}A', f'MR{k}B', in_a, in_b, out_a, out_b, f't{k}'))
            inputs = (out_a, out_b)

        # input stage: threshold sink, level shifter, then load and standing sink (S1)
        self.add('ITH', nfet, uw, ul, units(self.spec['threshold']), 'pd_ref', 'nb', 'vss_rx', 'vss_rx', 'input', 'saturated')
        self.size_shift()
        self.size_load()
        return self.devices

    def load_fingers(self, k, current, buf):
        vdd = self.vdds[1]
        target = buf['gain']
        gm = buf['gm_id'] * current
        best = None
        for fingers in range(1, LOAD_FINGERS + 1):
            trial = device('trial', 'pfet', buf['load_width'], buf['load_length'], fingers, '', '', '', '', '', 'triode')
            try:
                drop = drain_for(self.models, self.nominal, trial, current, vdd - NOMINAL_DROP)
                gds = operate(self.models, self.nominal, trial, vdd - NOMINAL_DROP, drop).gds
            except DeviceError:
                continue
            gain = gm / gds
            if k == buf['stages'] - 1:
                # the stage ahead of the replica stage sets its input level, so its drop is sized
                error = abs(drop - buf['replica_input_drop'])
            else:
                error = abs(math.log(gain / target))
            if best is None or error < best[3]:
                best = (fingers, gain, drop, error)
        if best is None:
            raise SizeError(f'buffer stage {k}: no triode load of up to {LOAD_FINGERS} fingers carries '
                            f'{current * 1e6:.3g} uA')
        self.log.append(f'stage {k}: load {best[0]} fingers, gain {best[1]:.2f} (target {target:g}), '
                        f'drop {best[2]:.3f} V at {self.nominal.label}')
        return best[0]

    def size_shift(self):
        inp = self.design['input']
        pair = self.devices['M1A']
        # the pair's gate capacitance at a typical bias of each kit's supply
        vsb = 0.6 if self.vdds[1] > 1.5 else 0.4
        c_pair = operate(self.models, self.nominal, pair, 0.75 if self.vdds[1] > 1.5 else 0.6, 0.4, vsb).cgg
        target = inp['shift_pole_fraction'] * self.tau_max
        gm = c_pair / target
        current = gm / inp['shift_gm_id']
        try:
            density = self.models.tables['tt'].lookup('pfet', 'id_w', l=inp['shift_length'], w=inp['shift_width'],
                                                      vds=0.6, temp=NOMINAL_TEMP, gm_id=inp['shift_gm_id'])
        except lookup.TableLookupError as error:
            raise SizeError(f'level shifter MS: gm/ID {inp["shift_gm_id"]:g}: {error}') from None
        fingers = max(1, math.ceil(current / density / inp['shift_width']))
        branch = self.channel().reference(self.nominal, self.vdds[1] - NOMINAL_DROP)['branch']
        source_units = max(1, round(current / branch))
        pw, pl = self.design['bias']['mirror_width'], self.design['bias']['mirror_length']
        for suffix, pd, ls in (('', 'pd', 'ls'), ('_ref', 'pd_ref', 'ls_ref')):
            self.add('MS' + suffix, 'pfet', inp['shift_width'], inp['shift_length'], fingers, 'vss_rx', pd, ls, ls, 'input', 'saturated')
            self.add('IS' + suffix, 'pfet', pw, pl, source_units, ls, 'bz', 'vdd_f', 'vdd_f', 'input', 'shift')
        self.log.append(f'level shifter: MS {fingers} fingers at gm/ID {inp["shift_gm_id"]:g}, IS {source_units} '
                        f'units ({source_units * branch * 1e6:.2f} uA) for tau_ls {target * 1e12:.0f} ps')

    def input_figures(self, channel, condition, light):
        vdd_f = condition.vdd - FILTER_DROP
        ref = channel.reference(condition, vdd_f)
        pd, ls, i_load, sink, i_shift = channel.input_side(condition, vdd_f, ref, light)
        load = operate(self.models, condition, self.devices['ML'], vdd_f - pd, vdd_f - pd)
        sink_op = operate(self.models, condition, self.devices['IB'], ref['nb'], pd)
        shift = operate(self.models, condition, self.devices['MS'], ls - pd, ls)
        source = operate(self.models, condition, self.devices['IS'], vdd_f - ref['bz'], vdd_f - ls)
        c_det = self.c_det
        c_total = receiver.detector_total(c_det, load.cgg, receiver.follower_input(shift, source).value,
                                          sink_op.cgov / 2, self.design['input']['wire_cap'])
        g_load = receiver.load_conductance(load, sink_op)
        return {'tau': receiver.input_pole(c_total.value, g_load.value), 'C_T': c_total, 'g_L': g_load,
                'margin': source.margin, 'pd': pd, 'ls': ls, 'load': load}

    def size_load(self):
        """Least standing sink IB over the load's finger count that meets tau and the S1 margin everywhere."""
        inp = self.design['input']
        margin_rule = self.design['margins']['shift_bias']
        most = max(1, round(inp['sink_limit'] / self.unit))
        self.c_det = detector.capacitance(self.kit, self.spec['detector']['width'], self.spec['detector']['length'],
                                          self.dark_bias()).value
        best = None
        closest = None

        def record(fingers, sink_units, tau, margin):
            nonlocal closest
            miss = max(0.0, tau / self.tau_max - 1) + max(0.0, margin_rule - margin) / margin_rule
            if closest is None or miss < closest[0]:
                closest = (miss, fingers, sink_units, tau, margin)

        for fingers in range(1, MOST_FINGERS + 1):
            for suffix, pd in (('', 'pd'), ('_ref', 'pd_ref')):
                self.add('ML' + suffix, 'pfet', inp['load_width'], inp['load_length'], fingers, pd, pd, 'vdd_f', 'vdd_f', 'input', 'saturated')

            def meets(sink_units):
                for suffix, pd in (('', 'pd'), ('_ref', 'pd_ref')):
                    self.add('IB' + suffix, 'nfet', self.design['bias']['unit_width'], self.design['bias']['unit_length'],
                             sink_units, pd, 'nb', 'vss_rx', 'vss_rx', 'input', 'saturated')
                channel = self.channel()
                worst_tau, worst_margin = 0.0, math.inf
                for condition in self.conditions:
                    try:
                        at = self.input_figures(channel, condition, self.spec['threshold'])
                        dark = self.input_figures(channel, condition, 0.0)
                    except (DeviceError, CircuitError):
                        return False, math.inf, -math.inf
                    worst_tau = max(worst_tau, at['tau'].value)
                    worst_margin = min(worst_margin, dark['margin'])
                    if worst_tau > self.tau_max or worst_margin < margin_rule:
                        break
                return worst_tau <= self.tau_max and worst_margin >= margin_rule, worst_tau, worst_margin

            # tau and the margin both improve with the sink, so the least sink is bisected
            low, high = 0, most
            ok, tau, margin = meets(high)
            record(fingers, high, tau, margin)
            if not ok:
                continue
            while high - low > 1:
                middle = (low + high) // 2
                ok, tau, margin = meets(middle)
                record(fingers, middle, tau, margin)
                if ok:
                    high = middle
                else:
                    low = middle
            _, tau, margin = meets(high)
            # more load fingers need less sink for tau and more for the margin, so once the least
            # sink starts to rise again the search is past its best
            if best is None or high < best[1]:
                best = (fingers, high, tau, margin)
            elif high > best[1]:
                break
        if best is None:
            _, fingers, sink_units, tau, margin = closest
            miss = (f'input stage: no load of up to {MOST_FINGERS} fingers and standing sink of up to '
                    f'{inp["sink_limit"] * 1e6:g} uA meets tau <= {self.tau_max * 1e12:.0f} ps and the level '
                    f'shifter bias margin >= {margin_rule * 1e3:.0f} mV at every corner; best: ML {fingers} '
                    f'fingers, IB {sink_units} units, tau {tau * 1e12:.0f} ps, margin {margin * 1e3:.0f} mV')
            if not self.keep or not math.isfinite(tau):
                raise SizeError(REQUIREMENT + miss)
            self.misses.append(miss + ' (kept)')
            best = (fingers, sink_units, tau, margin)
        fingers, sink_units, tau, margin = best
        for suffix, pd in (('', 'pd'), ('_ref', 'pd_ref')):
            self.add('ML' + suffix, 'pfet', inp['load_width'], inp['load_length'], fingers, pd, pd, 'vdd_f', 'vdd_f', 'input', 'saturated')
            self.add('IB' + suffix, 'nfet', self.design['bias']['unit_width'], self.design['bias']['unit_length'],
                     sink_units, pd, 'nb', 'vss_rx', 'vss_rx', 'input', 'saturated')
        self.log.append(f'input: ML {fingers} fingers, IB {sink_units} units; worst tau {tau * 1e12:.0f} ps, '
                        f'worst dark margin of IS {margin * 1e3:.0f} mV')

    def dark_bias(self):
        # reverse bias of the well in the dark, near the load's VSG below the supply
        return self.vdds[1] - 0.9 if self.vdds[1] > 1.5 else self.vdds[1] - 0.7


# PREDICTION

NAMED = (('tt', 'tt', NOMINAL_TEMP, 1), ('ss', 'ss', 85.0, 0), ('ff', 'ff', -40.0, 2),
         ('ss cold', 'ss', -40.0, 0), ('ff hot', 'ff', 85.0, 2))
SECANT = 6
SETTLED_X = 1e-3  # V, x from V_sw at the threshold found


class Prediction:
    """Every predicted figure at every condition, and the device margins."""

    def __init__(self, sizer):
        self.sizer = sizer
        self.channel = sizer.channel()
        self.rows = {}  # name -> {condition key: Figure}
        self.once = {}  # name -> Figure
        self.margins = {}  # device -> (worst margin, rule, condition label, light)
        self.points = {}
        self.misses = []  # requirements missed at single conditions

    def named(self):
        found = []
        for label, process, temp, supply in NAMED:
            if temp in self.sizer.models.temps:
                found.append((label, Condition(process, temp, self.sizer.vdds[supply])))
        return found

    def put(self, condition, figure, name=None):
        self.rows.setdefault(name or figure.name, {})[condition.key] = figure

    def run(self, conditions=None):
        sizer = self.sizer
        conditions = conditions or sizer.conditions
        detector_figures(self)
        for condition in conditions:
            try:
                self.condition(condition)
            except SizeError as error:
                if not str(error).startswith(REQUIREMENT):
                    raise
                self.misses.append(str(error).removeprefix(REQUIREMENT))
        if sizer.nominal.key not in self.points or 'slope' not in self.rows \
                or sizer.nominal.key not in self.rows['slope']:
            raise SizeError(REQUIREMENT + '; '.join(self.misses))
        self.mismatch()
        self.area()
        return self

    def condition(self, condition):
        sizer, channel, spec = self.sizer, self.channel, self.sizer.spec
        peak = spec['peak_current']
        ui = sizer.ui
        try:
            dark = channel.solve(condition, 0.0)
            lit = channel.solve(condition, peak)
        except (DeviceError, CircuitError) as error:
            raise SizeError(f'requirement not met: operating point at {condition.label}: {error}') from None
        self.points[condition.key] = (dark, lit)
        vdd_f = dark.nodes['vdd_f']
        put = lambda figure, name=None: self.put(condition, figure, name)

        put(Figure('I_unit', dark.unit, 'A', 'I_unit = I_D,MB1 (beta multiplier, nfet MBR as its resistor)',
                   ours('Bias and threshold')))
        put(Figure('I_TH', dark.ops['ITH'].id, 'A', 'I_TH = n_ITH I_unit, at V_DS = V(pd_ref)',
                   ours('Bias and threshold')))

        # output stage levels
        pm = dark.nodes['pm']
        try:
            v_sw, mirror = channel.gate_level(condition, pm, 1.0)
            v_high, _ = channel.gate_level(condition, pm, 2.0)
            v_low, _ = channel.gate_level(condition, pm, 0.05)
        except (DeviceError, CircuitError) as error:
            raise SizeError(f'requirement not met: output stage at {condition.label}: {error}') from None
        put(Figure('V_sw', v_sw, 'V', 'I_D7(V_sw) = I_D8, both at VDS = VDD / 2', thesis('Section 3.4')))
        put(Figure('V_H', v_high, 'V', 'I_D7(V_H) = 2 I_D8', thesis('Section 3.4, Eqs. 3.9 and 3.10')))
        put(Figure('V_L', v_low, 'V', 'I_D7(V_L) = 0.05 I_D8', thesis('Section 3.4, Eqs. 3.9 and 3.10')))
        put(Figure('I_D8', mirror, 'A', 'I_D8 = (n_M8 / n_M9) I_D10 at VSD = VDD / 2', thesis('Section 3.4')))
        put(Figure('x_dark', dark.nodes['x'], 'V', 'x = V_GS,MXD(I_MX - I_XS), dark', ours('Buffer')))
        put(Figure('x_peak', lit.nodes['x'], 'V', 'x = V_GS,MXD(I_MX - I_XS), at the peak', ours('Buffer')))

        # threshold: the photocurrent at which M7 sinks exactly I_D8
        threshold, balance = self.threshold(condition, dark, v_sw)
        put(Figure('I_threshold', threshold, 'A', 'I_ph at which x = V_sw (secant on the DC solution)',
                   ours('Bias and threshold')))
        inside = 0 < threshold - receiver.SHIFT and threshold + receiver.SHIFT < peak
        if not inside:
            self.misses.append(f'decision threshold: {threshold * 1e6:.2f} uA at {condition.label} is not inside the '
                               f'photocurrent range 0 to {peak * 1e6:g} uA (I_TH {dark.ops["ITH"].id * 1e6:.2f} uA, '
                               f'x at I_TH {balance.nodes["x"] - v_sw:+.3f} V from V_sw)')
        put(Figure('x_balance', balance.nodes['x'] - v_sw, 'V',
                   'x(I_ph = I_TH) - V_sw, the buffer\'s balanced level against M7\'s switching threshold',
                   ours('Buffer')))

        # input stage
        ops = balance.ops
        c_in = receiver.follower_input(ops['MS'], ops['IS'])
        c_total = receiver.detector_total(self.once['C_det'].value, ops['ML'].cgg, c_in.value, ops['IB'].cgov / 2,
                                          sizer.design['input']['wire_cap'])
        g_load = receiver.load_conductance(ops['ML'], ops['IB'])
        tau = receiver.input_pole(c_total.value, g_load.value)
        for figure in (c_in, c_total, g_load, tau):
            put(figure)
        put(Figure('V_pd,dark', dark.nodes['pd'], 'V', 'V_pd = V_dd,f - V_SG,ML(I_B)', thesis('Section 2.2.2, mirrored')))
        put(Figure('swing_TH', dark.nodes['pd'] - balance.nodes['pd'], 'V', 'dV = V_pd(I_B) - V_pd(I_B + I_TH), from the load\'s ID(VSG)',
                   thesis('Section 3.2, Eq. 3.6, large signal')))
        put(Figure('swing_peak', dark.nodes['pd'] - lit.nodes['pd'], 'V', 'dV = V_pd(I_B) - V_pd(I_B + I_peak), from the load\'s ID(VSG)',
                   thesis('Section 3.2, Eq. 3.6, large signal')))
        c_ls = ops[sizer.stages[0][0]].cgg + ops['IS'].cgov / 2 + ops['MS'].cgov / 2
        tau_ls = receiver.follower_pole(c_ls, ops['MS'])
        put(tau_ls)

        # buffer stages
        delay = tau_ls.value
        for k, names in enumerate(sizer.stages, 1):
            pa, pb, tail, la, lb, in_a, in_b, out_a, out_b, _ = names
            last = k == len(sizer.stages)
            following = sizer.stages[k][0] if not last else 'MX'
            c_out = (ops[following].cgg if not last else ops['MX'].cgg + ops['MP%dB' % k].cgg) \
                + ops[la].cgov / 2 + ops[pa].cgov / 2 + sizer.design['buffer']['wire_cap']
            gain = receiver.stage_gain(ops[pa], ops[la], diode=last)
            pole = receiver.stage_pole(c_out, ops[pa], ops[la], diode=last)
            put(gain, f'A_{k}')
            put(pole, f'tau_{k}')
            delay += pole.value
        c_x = ops['M7'].cgg + ops['MXD'].cgg + ops['MX'].cgov / 2 + ops['XS'].cgov / 2 + sizer.design['buffer']['wire_cap']
        pole_x = Figure('tau_x', c_x / (ops['MXD'].gm + ops['MXD'].gds), 's', 'tau_x = C_x / g_m,MXD', ours('Buffer'))
        put(pole_x)
        delay += pole_x.value
        put(Figure('t_buffer', delay, 's', 't_buffer = tau_ls + sum of tau_k + tau_x (Elmore)', ours('Edges')))

        # output edges
        c_out = spec['load'] + sizer.design['output']['wire_cap'] + (ops['M7'].cgov + ops['M8'].cgov) / 2
        charge = channel.edge_current(condition, pm, lit.nodes['x'], rising=True)
        discharge = channel.edge_current(condition, pm, dark.nodes['x'], rising=False)
        if charge <= 0 or discharge <= 0:
            raise SizeError(f'requirement not met: output stage at {condition.label}: dout cannot {"rise" if charge <= 0 else "fall"} '
                            f'(charge {charge * 1e6:.1f} uA, discharge {discharge * 1e6:.1f} uA)')
        put(Figure('C_o', c_out, 'F', 'C_o = C_load + C_wire + (C_ov,M7 + C_ov,M8) / 2', thesis('Section 3.3')))
        put(Figure('I_charge', charge, 'A', 'mean of I_D8 - I_D7(x_peak) over dout 0 to VDD / 2', thesis('Section 3.4, Eq. 3.10')))
        put(Figure('I_discharge', discharge, 'A', 'mean of I_D7(x_dark) - I_D8 over dout VDD to VDD / 2', thesis('Section 3.4, Eq. 3.9')))
        rise = receiver.edge_time(c_out, condition.vdd, charge, 't_rise')
        fall = receiver.edge_time(c_out, condition.vdd, discharge, 't_fall')
        put(rise)
        put(fall)

        # input crossings and latencies
        try:
            on = receiver.input_crossing(channel, condition, vdd_f, dark.nodes['pd'], balance.nodes['pd'],
                                         balance.ops['IB'].id, peak, c_total.value)
            off = receiver.input_crossing(channel, condition, vdd_f, lit.nodes['pd'], balance.nodes['pd'],
                                          balance.ops['IB'].id, 0.0, c_total.value)
        except (DeviceError, CircuitError) as error:
            raise SizeError(f'input crossing at {condition.label}: {error}') from None
        put(on, 't_in,on')
        put(off, 't_in,off')
        t_on = on.value + delay + rise.value
        t_off = off.value + delay + fall.value
        put(Figure('t_on', t_on, 's', 't_on = t_in,on + t_buffer + t_rise', ours('Edges')))
        put(Figure('t_off', t_off, 's', 't_off = t_in,off + t_buffer + t_fall', ours('Edges')))
        put(Figure('latency', (t_on + t_off) / 2, 's', 'latency = (t_on + t_off) / 2', ours('Edges')))
        put(receiver.pwd(t_on, t_off, ui))

        # supply
        put(Figure('I_dd,low', dark.supply, 'A', 'sum of branch currents from vdd_rx, dark, dout low', ours('Supply current')))
        put(Figure('I_dd,high', lit.supply, 'A', 'sum of branch currents from vdd_rx, at the peak, dout high',
                   ours('Supply current')))
        put(Figure('V_dd,f', vdd_f, 'V', 'V_dd,f = VDD - V_SD,MF(I_front)', ours('Supply current')))
        self.judge_margins(condition, dark, lit)
        if not inside:
            return

        # slope of PWD against threshold offset, from the input crossings at I_TH -/+ SHIFT
        moved = []
        for shift in (-receiver.SHIFT, receiver.SHIFT):
            level = self.pd_at(condition, vdd_f, dark, threshold + shift)
            sink = balance.ops['IB'].id
            try:
                t1 = receiver.input_crossing(channel, condition, vdd_f, dark.nodes['pd'], level, sink, peak,
                                             c_total.value).value
                t2 = receiver.input_crossing(channel, condition, vdd_f, lit.nodes['pd'], level, sink, 0.0,
                                             c_total.value).value
            except CircuitError as error:
                raise SizeError(f'requirement not met: PWD slope at {condition.label}: the threshold '
                                f'{threshold * 1e6:.2f} uA moved by {shift * 1e6:+.1f} uA is out of the input\'s '
                                f'reach ({error})') from None
            moved.append(t1 - t2)
        slope = (moved[1] - moved[0]) / (2 * receiver.SHIFT * 1e6) / ui * 100
        put(Figure('slope', slope, '% UI/uA', 'd(t_on - t_off)/dI_TH / UI, from the input crossings at I_TH -/+ 0.5 uA',
                   ours('Threshold sigma')))

    def judge_margins(self, condition, dark, lit):
        sizer = self.sizer
        rules = sizer.design['margins']
        for point, light in ((dark, 'dark'), (lit, 'peak')):
            for name, op in point.ops.items():
                role = sizer.devices[name].role
                rule = {'first': rules['first_stage'], 'shift': rules['shift_bias'], 'saturated': rules['other']}.get(role)
                if rule is None:
                    continue
                worst = self.margins.get(name)
                if worst is None or op.margin < worst[0]:
                    self.margins[name] = (op.margin, rule, condition.label, light)

    def pd_at(self, condition, vdd_f, dark, light):
        channel = self.channel
        ref = channel.reference(condition, vdd_f)
        pd, _, _, _, _ = channel.input_side(condition, vdd_f, ref, light)
        return pd

    def threshold(self, condition, dark, v_sw):
        channel = self.channel
        nominal = dark.ops['ITH'].id
        lights = [nominal, nominal * 1.05]
        values = []
        point = None
        for light in lights:
            point = channel.solve(condition, light)
            values.append(point.nodes['x'] - v_sw)
        for _ in range(SECANT):
            if values[-1] == values[-2]:
                break
            light = lights[-1] - values[-1] * (lights[-1] - lights[-2]) / (values[-1] - values[-2])
            light = min(max(light, 0.05 * nominal), 2 * self.sizer.spec['peak_current'])
            point = channel.solve(condition, light)
            lights.append(light)
            values.append(point.nodes['x'] - v_sw)
        if abs(values[-1]) > SETTLED_X:
            raise SizeError(f'requirement not met: decision threshold at {condition.label}: x stays '
                            f'{values[-1] * 1e3:+.1f} mV from V_sw at {lights[-1] * 1e6:.2f} uA, so no photocurrent '
                            'in the range switches M7')
        balance = channel.solve(condition, nominal)
        return lights[-1], balance

    def mismatch(self):
        sizer = self.sizer
        coefficients = mismatch.coefficients(sizer.kit)
        condition = sizer.nominal
        dark, _ = self.points.get(condition.key) or (sizer.channel().solve(condition, 0.0), None)
        balance = self.channel.solve(condition, dark.ops['ITH'].id)
        ops = balance.ops
        g_load = receiver.load_conductance(ops['ML'], ops['IB']).value
        terms = {}

        # The coefficients are of a pair's difference, so one device's sigma is that over sqrt(2).
        def vt(name):
            item = sizer.devices[name]
            return coefficients[item.kind].sigma_vt(item.w * item.nf, item.l) / math.sqrt(2)

        # Where the kit draws the threshold alone, its current-factor spread is that same draw.
        def beta(name):
            item = sizer.devices[name]
            entry = coefficients[item.kind]
            return entry.sigma_beta(item.w * item.nf, item.l) / math.sqrt(2) if entry.beta_drawn else 0.0

        def current_term(name):
            op = ops[name]
            return op.id * math.hypot(op.gm_id * vt(name), beta(name))

        # current-domain terms at pd: the sinks and the loads' current factor
        for name in ('IB', 'IB_ref', 'ITH'):
            terms[name] = current_term(name)
        for name in ('ML', 'ML_ref'):
            op = ops[name]
            terms[name] = math.hypot(g_load * vt(name), op.id * beta(name))
        # voltage terms referred to pd, then to current through g_L
        for name in ('MS', 'MS_ref'):
            terms[name] = g_load * vt(name)
        for name in ('IS', 'IS_ref'):
            op = ops[name]
            terms[name] = g_load * current_term(name) / ops['MS'].gm
        gain = 1.0
        for k, names in enumerate(sizer.stages, 1):
            pa, pb, tail, la, lb = names[:5]
            for name in (pa, pb):
                terms[name] = g_load * vt(name) / gain
            for name in (la, lb):
                terms[name] = g_load * current_term(name) / ops[pa].gm / gain
            gain *= receiver.stage_gain(ops[pa], ops[la], diode=k == len(sizer.stages)).value
        total = math.sqrt(sum(v * v for v in terms.values()))
        self.once['sigma_I'] = Figure('sigma_I', total, 'A', 'sigma_I = sqrt(sum of the terms referred to the '
                                      'photocurrent), Pelgrom sigma = A / sqrt(W L)', ours('Threshold sigma'))
        self.once['sigma_V'] = Figure('sigma_V', total / g_load, 'V', 'sigma_V = sigma_I / g_L, at pd',
                                      ours('Threshold sigma'))
        self.sigma_terms = terms
        slope = self.rows['slope'][condition.key].value
        edges = self.rows['PWD'][condition.key].value
        budget = receiver.sigma_budget(sizer.limits['pwd'], edges, sizer.design['sigma_margin'], slope)
        self.once['sigma_budget'] = budget

    def area(self):
        sizer = self.sizer
        gates = sum(item.area for item in sizer.devices.values())
        dummy = sizer.spec['detector']['width'] * sizer.spec['detector']['length']
        value = gates * sizer.design['area_overhead'] + dummy
        self.once['area'] = Figure('area', value, 'um2', 'area = k sum(W L nf) + A_D2, k = area_overhead',
                                   ours('Area'))


def detector_figures(prediction):
    sizer = prediction.sizer
    spec = sizer.spec
    w, l = spec['detector']['width'], spec['detector']['length']
    bias = sizer.dark_bias()
    prediction.once['C_det'] = detector.capacitance(sizer.kit, w, l, bias)
    prediction.once['C_junction'] = detector.junction(sizer.kit, w, l, bias)
    for current, name in ((spec['peak_current'], 'peak'), (spec['threshold'], 'threshold')):
        for responsivity in spec['responsivity']:
            figure = detector.optical_power(current, responsivity)
            prediction.once[f'P_{name}@{responsivity:g}'] = figure


# REQUIREMENTS

def worst(prediction, name, pick):
    row = prediction.rows[name]
    key = pick(row, key=lambda k: row[k].value)
    return row[key].value, key


def judge(prediction):
    """Every requirement that the prediction misses, each naming the requirement and the value reached."""
    sizer = prediction.sizer
    limits = sizer.limits
    misses = list(sizer.misses) + list(prediction.misses)
    tau, where = worst(prediction, 'tau', max)
    if tau > sizer.tau_max:
        misses.append(f'input time constant: tau {tau * 1e12:.0f} ps at {where} above {sizer.tau_max * 1e12:.0f} ps '
                      f'(tau_fraction x UI)')
    for name, (margin, rule, label, light) in sorted(prediction.margins.items()):
        if margin < rule:
            misses.append(f'saturation margin: {name} keeps {margin * 1e3:.0f} mV at {label}, {light}, under the '
                          f'{rule * 1e3:.0f} mV of its role')
    for key in ('I_dd,low', 'I_dd,high'):
        value, where = worst(prediction, key, max)
        if value > limits['supply_current']:
            misses.append(f'supply current: {key} {value * 1e3:.3f} mA at {where} above {limits["supply_current"] * 1e3:g} mA')
    for condition_key, dark in prediction.rows['x_dark'].items():
        high = prediction.rows['V_H'][condition_key].value
        if dark.value < high:
            misses.append(f'output stage gate level: x reaches {dark.value:.3f} V dark at {condition_key}, under V_H '
                          f'{high:.3f} V where I_D7 = 2 I_D8')
    for condition_key, lit in prediction.rows['x_peak'].items():
        low = prediction.rows['V_L'][condition_key].value
        if lit.value > low:
            misses.append(f'output stage gate level: x stays at {lit.value:.3f} V at the peak at {condition_key}, above '
                          f'V_L {low:.3f} V where I_D7 = 0.05 I_D8')
    sigma = prediction.once['sigma_I'].value
    budget = prediction.once['sigma_budget'].value
    if sigma > budget:
        misses.append(f'threshold sigma (S5): {sigma * 1e6:.3f} uA above the budget {budget * 1e6:.3f} uA that the '
                      f'PWD row leaves')
    if sigma > limits['threshold_sigma']:
        misses.append(f'threshold sigma: {sigma * 1e6:.3f} uA above the limit {limits["threshold_sigma"] * 1e6:g} uA')
    for condition_key, (dark, lit) in prediction.points.items():
        for point, light in ((dark, 'dark'), (lit, 'peak')):
            if point.ops['MSS'].id > 0.01 * point.unit:
                misses.append(f'start-up: MSS still carries {point.ops["MSS"].id * 1e6:.2f} uA at {condition_key}, '
                              f'{light}, more than 1 % of the unit; MSN does not hold bq low')
    area = prediction.once['area'].value
    if area > limits['area']:
        misses.append(f'area: {area:.0f} um2 above {limits["area"]:g} um2')
    return misses


# PLANTED FAULTS

FAULTS = {
    'ml_half_width': ('load ML\'s W halved, ML_ref untouched', 'ML', 0.5),
    'mirror_doubled': ('output mirror current doubled (M8)', 'M8', 2.0),
}


def faults(sizer):
    found = {}
    for name, (about, target, factor) in FAULTS.items():
        original = sizer.devices[target]
        fingers = max(1, round(original.nf * factor))
        sizer.devices[target] = Device(**{**asdict(original), 'nf': fingers})
        try:
            prediction = Prediction(sizer)
            detector_figures(prediction)
            rows = {}
            for label, condition in prediction.named():
                try:
                    prediction.condition(condition)
                except SizeError as error:
                    rows[label] = {'error': str(error)}
                    continue
                rows[label] = {'supply_ma': max(prediction.rows['I_dd,low'][condition.key].value,
                                                prediction.rows['I_dd,high'][condition.key].value) * 1e3,
                               'pwd_pct': prediction.rows['PWD'][condition.key].value,
                               'threshold_ua': prediction.rows['I_threshold'][condition.key].value * 1e6}
        finally:
            sizer.devices[target] = original
        found[name] = {'about': about, 'device': target, 'fingers': fingers, 'at': rows}
    return found


# FILES AND REPORT

def sizes_file(sizer, misses=()):
    settings = kits.kit(sizer.kit)
    devices = {}
    for name, item in sizer.devices.items():
        devices[name] = {'model': sizer.models.model(item.kind), 'w': item.w, 'l': item.l, 'nf': item.nf,
                         'd': item.d, 'g': item.g, 's': item.s, 'b': item.b, 'group': item.group}
    return {'generator': 'lacrxsizer size', 'kit': settings['name'], 'cell': 'rx_frontend', 'wrapper': 'rx_channel',
            'ports': ['pd', 'pd_ref', 'dout', 'vdd_rx', 'vss_rx'],
            'detector': {'w': sizer.spec['detector']['width'], 'l': sizer.spec['detector']['length']},
            'net_weights': {'x': 5, 'dout': 3, 'o1a': 2, 'o1b': 2, 'ls': 2, 'ls_ref': 2},
            'misses': list(misses), 'devices': devices}


def figure_entry(figure):
    return {'value': figure.value, 'unit': figure.unit, 'equation': figure.equation, 'source': figure.source}


def predictions_file(sizer, prediction, found, command, misses=()):
    return {
        'kit': sizer.kit, 'command': command, 'generator': 'lacrxsizer size', 'misses': list(misses),
        'supplies': list(sizer.vdds), 'temperatures': list(sizer.models.temps),
        'conditions': [c.key for c in sizer.conditions],
        'named': {label: c.key for label, c in prediction.named()},
        'tau_max_s': sizer.tau_max,
        'figures': {name: {'unit': next(iter(row.values())).unit, 'equation': next(iter(row.values())).equation,
                           'source': next(iter(row.values())).source,
                           'values': {key: figure.value for key, figure in row.items()}}
                    for name, row in prediction.rows.items()},
        'once': {name: figure_entry(figure) for name, figure in prediction.once.items()},
        'sigma_terms_a': prediction.sigma_terms,
        'margins': {name: {'margin_v': m, 'rule_v': r, 'at': at, 'light': light}
                    for name, (m, r, at, light) in sorted(prediction.margins.items())},
        'faults': found,
        'steps': sizer.log,
    }


SCALE = {'A': (1e6, 'uA'), 'F': (1e15, 'fF'), 's': (1e12, 'ps'), 'S': (1e3, 'mS'), 'V': (1.0, 'V'),
         'W': (1e3, 'mW'), '': (1.0, ''), '% UI': (1.0, '% UI'), '% UI/uA': (1.0, '% UI/uA'), 'um2': (1.0, 'um2')}


def shown(value, unit):
    factor, name = SCALE.get(unit, (1.0, unit))
    return f'{value * factor:.4g}', name


def report(sizer, prediction, found, misses=()):
    lines = [f'lacrxsizer size: {sizer.kit}, {len(sizer.conditions)} conditions '
             f'({", ".join(sorted({c.process for c in sizer.conditions}))} at '
             f'{", ".join(f"{t:g}" for t in sizer.models.temps)} C and {", ".join(f"{v:g}" for v in sizer.vdds)} V); '
             'sf and fs have no tables, so no figure is predicted there', '']
    for step in sizer.log:
        lines.append(f'  {step}')
    lines.append('')
    named = prediction.named()
    head = f'{"figure":<14} {"unit":<8}' + ''.join(f'{label:>10}' for label, _ in named) + '  equation; source'
    lines += [head, '-' * len(head)]
    for name, row in prediction.rows.items():
        first = next(iter(row.values()))
        unit = SCALE.get(first.unit, (1.0, first.unit))[1]
        cells = ''.join(f'{shown(row[c.key].value, first.unit)[0] if c.key in row else "":>10}' for _, c in named)
        lines.append(f'{name:<14} {unit:<8}{cells}  {first.equation}; {first.source}')
    lines.append('')
    for name, figure in prediction.once.items():
        value, unit = shown(figure.value, figure.unit)
        lines.append(f'{name:<20} {value:>10} {unit:<6} {figure.equation}; {figure.source}')
    lines += ['', 'saturation margins (least over every condition, dark and at the peak; V* = 2 / (gm/ID))',
              f'{"device":<8} {"margin":>8} {"rule":>6}  where']
    for name, (margin, rule, label, light) in sorted(prediction.margins.items(), key=lambda item: item[1][0] - item[1][1]):
        lines.append(f'{name:<8} {margin * 1e3:>6.0f}mV {rule * 1e3:>4.0f}mV  {label}, {light}')
    lines += ['', 'planted faults at the named conditions (supply mA, PWD % UI, threshold uA)']
    for name, fault in found.items():
        cells = '; '.join(f'{label}: ' + (f'{v["supply_ma"]:.3f}, {v["pwd_pct"]:.1f}, {v["threshold_ua"]:.2f}'
                                          if 'error' not in v else v['error']) for label, v in fault['at'].items())
        lines.append(f'{name} ({fault["about"]}): {cells}')
    lines += ['', f'{"device":<8} {"model":<28} {"W":>6} {"L":>6} {"nf":>4}  d g s b', ]
    for name, item in sizer.devices.items():
        lines.append(f'{name:<8} {sizer.models.model(item.kind):<28} {item.w:>6g} {item.l:>6g} {item.nf:>4}  '
                     f'{item.d} {item.g} {item.s} {item.b}')
    if misses:
        lines += ['', f'requirements not met ({len(misses)}):'] + [f'  {miss}' for miss in misses]
    return '\n'.join(lines) + '\n'


def run(requirements, kit, tables=None, out=None, command='', keep=False):
    """The report, the files written and the requirements missed. Without keep, a miss writes nothing."""
    sizer = Sizer(requirements, kit, tables, keep=keep)
    sizer.run()
    try:
        prediction = Prediction(sizer).run()
    except (DeviceError, CircuitError) as error:
        raise SizeError(REQUIREMENT + str(error)) from None
    misses = judge(prediction)
    if misses and not keep:
        raise SizeError(REQUIREMENT + '; '.join(misses))
    found = faults(sizer)
    text = report(sizer, prediction, found, misses)
    folder = out or f'build/size/rx16-{sizer.kit}'
    sizes = json.dumps(sizes_file(sizer, misses), indent=1) + '\n'
    predicted = json.dumps(predictions_file(sizer, prediction, found, command, misses), indent=1) + '\n'
    write_atomic(f'{folder}/sizes.json', sizes)
    write_atomic(f'{folder}/predictions.json', predicted)
    return text, [f'{folder}/sizes.json', f'{folder}/predictions.json'], misses
