import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from lacrxsizer import measure  # noqa: E402
from lacrxsizer.benches import PACKAGE  # noqa: E402

KIT = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'sky130A/libs.tech/combined'
BENCHES = Path(__file__).resolve().parents[2] / 'benches'
MISMATCH = {'sky130_fd_pr__nfet_01v8': 3.356e-3, 'sky130_fd_pr__pfet_01v8': 5.856e-3}
DV = 2e-3

# MODELS

def header(temp=27, vdd=1.8):
    lines = ['* prototype run at tt', '.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1']
    for name in ('parameters_fet_tt', 'parameters_res_nom', 'parameters_cap_nom', 'models_global', 'models_fet',
                 'models_resistors', 'models_capacitors'):
        lines.append(f'.include {KIT}/continuous/{name}.spice')
    lines += [f'.include {KIT}/corners/tt.spice', f'.include {KIT}/corners/tt/specialized_cells.spice',
              f'.include {KIT}/rescap/res_typical__cap_typical.spice',
              f'.include {KIT}/rescap/res_typical__cap_typical__lin.spice', f'.temp {temp}', f'.param vdd={vdd}']
    return '\n'.join(lines) + '\n'


# One instance a finger, as Magic extracts it. The wells and the wiring are
# replaced by three fixed capacitors, so the figures come out faster than
# after extraction.

def netlist(devices):
    lines = ['.subckt rx_channel pd pd_ref dout vdd_rx vss_rx']
    for name, device in devices.items():
        if 'fet' in device['model']:
            w = device['w']
            for k in range(device['nf']):
                lines.append(f"X{name}_{k} {device['d']} {device['g']} {device['s']} {device['b']} {device['model']} "
                             f"w={w} l={device['l']} ad={w * 0.29} as={w * 0.29} pd={2 * (w + 0.29)} ps={2 * (w + 0.29)}")
        elif device['model'] == 'C':
            lines.append(f"C{name} {device['p']} {device['m']} {device['c']}")
        else:
            lines.append(f"X{name} {device['p']} {device['m']} {device['b']} {device['model']} l={device['l']}")
    lines += ['Cd2 pd_ref vss_rx 100f', 'Cd1 pd vss_rx 80f', 'Cdd pd pd_ref 7f', '.ends']
    return '\n'.join(lines) + '\n'


TOP = PACKAGE + 'x1 pd pd_ref dout vdd_rx vssc rx_channel\ncload dout vssc 50f\n'


def run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f'{name}.sp').write_text(text)
    result = subprocess.run(['ngspice', '-b', f'{name}.sp'], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, 'OMP_NUM_THREADS': '1'})
    if result.returncode:
        raise SystemExit(f'ngspice failed on {folder / name}.sp')
    return result.stdout


# PRBS AND SLOPE

def prbs(devices, folder, shift):
    light = (BENCHES / 'prbs.spice').read_text().split('* LIGHT\n')[1].split('.control')[0]
    nodes = {'in': ('v(pd_ref)', 'v(pd)'), 'o1': ('v(x1.o1a)', 'v(x1.o1b)'), 'dout': ('v(dout)', None)}
    if any(d.get('d') == 'o2a' for d in devices.values()):
        nodes['o2'] = ('v(x1.o2b)', 'v(x1.o2a)')
    vectors = sorted({v for pair in nodes.values() for v in pair if v})
    name = f'prbs_{shift:+.2f}'
    text = (header() + netlist(devices) + TOP + light + f'ishift pd_ref vssc {shift}u\n'
            + f'.control\nset wr_singlescale\nset wr_vecnames\ntran 10p 291n\nwrdata {name}.dat {" ".join(vectors)} i(vidd)\n'
            + '.endc\n.end\n')
    run(folder, name, text)
    names, columns = measure.read_wave(folder / f'{name}.dat')
    column = dict(zip(names, columns))
    times = column['time']
    figures = measure.prbs_figures(times, column['v(dout)'], column['i(vidd)'], 2e-9, 1e-9, 1.8)
    signed = {}
    for node, (a, b) in nodes.items():
        wave = [x - (column[b][i] if b else 0.9) for i, x in enumerate(column[a])]
        rising, falling = measure.latencies(times, wave, 2e-9, 1e-9, 0.0)
        lost = rising.count(None) + falling.count(None)
        signed[node] = math.nan if lost else (sum(rising) / len(rising) - sum(falling) / len(falling)) * 1e12
    return figures, signed


# THRESHOLD OFFSET SPLIT

def sigma(device):
    w, l = device['w'], device['l']
    if 'fet' not in device['model']:
        return 2.06 / math.sqrt(w * (l + 0.247))  # % of the body resistance
    value = MISMATCH[device['model']] / math.sqrt(w * l)
    if 'nfet' in device['model']:
        value *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return value / math.sqrt(device['nf']) * 1e3  # mV


def split(devices, folder):
    def alter(name, value):
        device = devices[name]
        if 'fet' in device['model']:
            return [f"alter @m.x1.x{name.lower()}_{k}.m{device['model']}[delvto] = {value}" for k in range(device['nf'])]
        return [f"alter @r.x1.x{name.lower()}.x0.rbody[resistance] = {{rb_{name.lower()}*(1+{value})}}"]

    counted = [n for n, d in devices.items() if d['model'] != 'C']
    lines = [f'let rb_{n.lower()} = @r.x1.x{n.lower()}.x0.rbody[resistance]' for n in counted if 'res' in devices[n]['model']]
    sweep = 'dc iph 0u 25u 0.025u'
    lines += [sweep, 'meas dc ith0 when v(dout)=0.9 cross=1']
    for name in counted:
        step = DV if 'fet' in devices[name]['model'] else 0.01
        for sign, tag in ((1, 'p'), (-1, 'n')):
            lines += alter(name, sign * step) + [sweep, f'meas dc ith_{name.lower()}_{tag} when v(dout)=0.9 cross=1']
        lines += alter(name, 0)
    log = run(folder, 'split', header() + netlist(devices) + TOP + 'iph pd vssc 10u\n.control\n' + '\n'.join(lines)
              + '\n.endc\n.end\n')
    values = {m.group(1): float(m.group(2)) for m in re.finditer(r'^(ith\w*)\s*=\s*([-+0-9.eE]+)', log, re.M)}
    rows = []
    for name in counted:
        device = devices[name]
        high, low = values[f'ith_{name.lower()}_p'], values[f'ith_{name.lower()}_n']
        if 'fet' in device['model']:
            sensitivity = (high - low) / (2 * DV) * 1e3  # uA per mV
        else:
            sensitivity = (high - low) / 0.02 * 1e6 / 100  # uA per %
        rows.append((abs(sensitivity) * sigma(device), name))
    rows.sort(reverse=True)
    return values['ith0'] * 1e6, math.sqrt(sum(c * c for c, _ in rows)), rows


def main():
    path = Path(sys.argv[1])
    devices = json.loads(path.read_text())['devices']
    folder = Path('build/prototype') / path.stem
    with ThreadPoolExecutor(4) as pool:
        nominal = pool.submit(prbs, devices, folder, 0.0)
        low = pool.submit(prbs, devices, folder, -0.5)
        high = pool.submit(prbs, devices, folder, 0.5)
        offsets = pool.submit(split, devices, folder)
        figures = nominal.result()[0]
        signed_low, signed_high = low.result()[1], high.result()[1]
        threshold, total, rows = offsets.result()
    print(f'{path.stem}: threshold {threshold:.2f} uA, sigma {total:.3f} uA, '
          f'errors {figures["errors"]}, jitter {figures["jitter_pp_ps"]:.0f} ps, idd {figures["idd_ma"]:.3f} mA')
    print('slope (ps per uA) ' + ', '.join(f'{node} {signed_high[node] - signed_low[node]:.1f}' for node in signed_low))
    print('largest ' + ', '.join(f'{name} {c:.3f}' for c, name in rows[:6]))


if __name__ == '__main__':
    main()
