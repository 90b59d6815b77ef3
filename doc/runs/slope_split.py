import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from lacrxsizer import measure  # noqa: E402

PREFIX = 'x1.xrx_frontend_'
NODES = [('in', 'v(pd_ref)', 'v(pd)'), ('o1', f'v({PREFIX}o1a)', f'v({PREFIX}o1b)'),
         ('o2', f'v({PREFIX}o2b)', f'v({PREFIX}o2a)'), ('x2', f'v({PREFIX}x2)', '0.85')]


# Reruns the tt prbs deck of a sign-off run with an extra sink on pd_ref and
# prints the slope of the signed PWD at each stage's crossing. The deck's own
# folder holds the extra runs.

def main():
    deck = Path(sys.argv[1]).resolve()
    shift = float(sys.argv[2]) if len(sys.argv) > 2 else 0.5
    text = deck.read_text()
    cells = (deck.parent / 'cells.spice').read_text()
    vdd = float(re.search(r'\.param vdd=(\S+)', text).group(1))
    nodes = [n for n in NODES if all(v == '0.85' or v in ('v(pd)', 'v(pd_ref)')
                                     or v[2:-1].removeprefix('x1.') in cells for v in n[1:])]
    nodes.append(('dout', 'v(dout)', str(vdd / 2)))
    vectors = sorted({v for _, a, b in nodes for v in (a, b) if v.startswith('v(')})

    def run(offset):
        name = f'split_{offset:+g}'
        body = text.replace('.control', f'ioffset pd_ref vssc {offset}u\n.control', 1)
        body = re.sub(r'^wrdata .*$', f'wrdata {name}.dat {" ".join(vectors)}', body, flags=re.M)
        body = re.sub(r'^tran .*$', 'tran 10p 291n', body, flags=re.M)
        (deck.parent / f'{name}.sp').write_text(body)
        result = subprocess.run(['ngspice', '-b', f'{name}.sp'], cwd=deck.parent, capture_output=True,
                                env={**os.environ, 'OMP_NUM_THREADS': '1'})
        if result.returncode:
            raise SystemExit(f'ngspice failed on {deck.parent / name}.sp')
        names, columns = measure.read_wave(deck.parent / f'{name}.dat')
        column = dict(zip(names, columns))
        signed = {}
        for node, a, b in nodes:
            wave = [x - (column[b][i] if b.startswith('v(') else float(b)) for i, x in enumerate(column[a])]
            rising, falling = measure.latencies(column['time'], wave, 2e-9, 1e-9, 0.0)
            if None in rising + falling:
                raise SystemExit(f'{node} lost an edge with {offset} uA on pd_ref')
            signed[node] = (sum(rising) / len(rising) - sum(falling) / len(falling)) * 1e12
        return signed

    with ThreadPoolExecutor(2) as pool:
        low, high = pool.map(run, (-shift, shift))
    for node, _, _ in nodes:
        print(f'{node:5s} {(high[node] - low[node]) / (2 * shift):7.1f} ps per uA')


if __name__ == '__main__':
    main()
