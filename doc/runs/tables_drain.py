import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from lacrxsizer import kits, lookup, tables  # noqa: E402

FINE = 0.025  # V, drain step of the reference sweep
FLOOR = 1e-9  # A/um, least ID/W counted


# Sweeps one width at three lengths at tt, 27 C and VSB = 0 with VDS in 25 mV steps, keeps the kit's VDS
# points as a table, and compares the lookup between them with the sweep. Usage: tables_drain.py KIT

def main():
    typed = sys.argv[1]
    settings = kits.kit(typed)
    _, conditions = tables.corner_conditions(tables.REPOSITORY / settings['limits'], ('tt',))
    top = max(conditions.supplies)
    kept = tables.grid_for(settings, conditions.supplies, conditions.temps).vds
    fine = sorted(set(np.round(np.arange(kept[0], top + 1e-9, FINE), 6)) | set(kept))
    grid = tables.Grid((settings['lengths'][0], 0.5, 4.0), (5.0,), tuple(fine), (0.0,), (27.0,), top)
    arrays = tables.simulate(typed, settings, 'tt', 'tt', grid, kits.pdk_root(), Path('build/tables_drain') / typed)
    arrays = {name: value.astype(float) for name, value in arrays.items()}

    keep = [fine.index(v) for v in kept]
    axes = {'temp': np.array(grid.temps), 'width': np.array(grid.widths), 'length': np.array(grid.lengths),
            'vds': np.array(kept), 'vsb': np.array(grid.vsb), 'vgs': grid.vgs}
    meta = {'devices': {role: device['model'] for role, device in settings['devices'].items()}}
    table = lookup.Table(Path('coarse'), meta, {**axes, **{k: v[:, :, :, keep] for k, v in arrays.items()}})

    print('| kit | device | quantity | worst error | where |')
    print('| --- | --- | --- | --- | --- |')
    for role in settings['devices']:
        for quantity in ('id', 'gm', 'gds'):
            worst, where = 0.0, ''
            for j, length in enumerate(grid.lengths):
                for k, vds in enumerate(fine):
                    if k in keep:
                        continue
                    truth = arrays[f'{role}_{quantity}'][0, 0, j, k, 0]
                    counted = arrays[f'{role}_id'][0, 0, j, k, 0] / 5.0 >= FLOOR
                    point = dict(l=length, w=5.0, vds=vds, vsb=0.0, temp=27.0)
                    found = np.array([table.lookup(role, quantity, vgs=v, **point) for v in grid.vgs])
                    error = np.abs(found / truth - 1)[counted]
                    if error.size and error.max() > worst:
                        worst = float(error.max())
                        where = f'L {length:g} um, VDS {vds:g} V, VGS {grid.vgs[counted][int(np.argmax(error))]:g} V'
            print(f'| {typed} | {role} | {quantity} | {100 * worst:.1f} % | {where} |')


if __name__ == '__main__':
    main()
