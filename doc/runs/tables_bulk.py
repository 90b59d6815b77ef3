import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from lacrxsizer import kits, lookup, tables  # noqa: E402

FINE = 0.05  # V, bulk step of the reference sweep
FLOOR = 1e-9  # A/um, least ID/W counted


# Sweeps one width at three lengths and three VDS values at tt, every temperature of the limits and VSB in
# 50 mV steps, keeps the kit's bulk points as a table, and compares the lookup between them with the sweep.
# Straight lines in ID and in log ID are shown beside it. Usage: tables_bulk.py KIT

def reference(typed):
    settings = kits.kit(typed)
    _, conditions = tables.corner_conditions(tables.REPOSITORY / settings['limits'], ('tt',))
    top = settings['vsb'][-1]
    vsb = tuple(np.round(np.arange(0, top + FINE / 2, FINE), 6))
    grid = tables.Grid((settings['lengths'][0], 0.5, 4.0), (5.0,), (0.1, 0.6, max(conditions.supplies)), vsb,
                       conditions.temps, max(conditions.supplies))
    arrays = tables.simulate(typed, settings, 'tt', 'tt', grid, kits.pdk_root(), Path('build/tables_bulk') / typed)
    return settings, grid, {name: value.astype(float) for name, value in arrays.items()}


def coarse(settings, grid, arrays):
    keep = [int(round(v / FINE)) for v in settings['vsb']]
    axes = {'temp': np.array(grid.temps), 'width': np.array(grid.widths), 'length': np.array(grid.lengths),
            'vds': np.array(grid.vds), 'vsb': np.array(settings['vsb']), 'vgs': grid.vgs}
    meta = {'devices': {role: device['model'] for role, device in settings['devices'].items()}}
    return lookup.Table(Path('coarse'), meta, {**axes, **{k: v[:, :, :, :, keep, :] for k, v in arrays.items()}}), keep


def main():
    typed = sys.argv[1]
    settings, grid, arrays = reference(typed)
    table, keep = coarse(settings, grid, arrays)
    print('| kit | device | scheme | worst ID | worst gm/ID | where (ID) |')
    print('| --- | --- | --- | --- | --- | --- |')
    for role in settings['devices']:
        worst = {scheme: [0.0, 0.0, ''] for scheme in ('linear in ID', 'linear in log ID', 'lookup')}
        for m, temp in enumerate(grid.temps):
            for j, length in enumerate(grid.lengths):
                for k, vds in enumerate(grid.vds):
                    current = arrays[f'{role}_id'][m, 0, j, k]
                    gm = arrays[f'{role}_gm'][m, 0, j, k]
                    for q, vsb in enumerate(grid.vsb):
                        if q in keep:
                            continue
                        upper = next(n for n, point in enumerate(keep) if point > q)
                        low, high = keep[upper - 1], keep[upper]
                        t = (q - low) / (high - low)
                        counted = current[q] / 5.0 >= FLOOR
                        truth_id, truth_ratio = current[q], gm[q] / current[q]
                        linear = ((1 - t) * current[low] + t * current[high],
                                  (1 - t) * gm[low] + t * gm[high])
                        logarithmic = (np.exp((1 - t) * np.log(current[low]) + t * np.log(current[high])),
                                       np.exp((1 - t) * np.log(gm[low]) + t * np.log(gm[high])))
                        point = dict(l=length, w=5.0, vds=vds, vsb=vsb, temp=temp)
                        found = (np.array([table.lookup(role, 'id', vgs=v, **point) for v in grid.vgs]),
                                 np.array([table.lookup(role, 'gm_id', vgs=v, **point) for v in grid.vgs]))
                        schemes = {'linear in ID': (linear[0], linear[1] / linear[0]),
                                   'linear in log ID': (logarithmic[0], logarithmic[1] / logarithmic[0]),
                                   'lookup': found}
                        for scheme, (value, ratio) in schemes.items():
                            error = np.abs(value / truth_id - 1)[counted]
                            error_ratio = np.abs(ratio / truth_ratio - 1)[counted]
                            if error.size and error.max() > worst[scheme][0]:
                                gate = grid.vgs[counted][int(np.argmax(error))]
                                worst[scheme][0] = float(error.max())
                                worst[scheme][2] = (f'{temp:g} C, L {length:g} um, VDS {vds:g} V, '
                                                    f'VSB {vsb:g} V, VGS {gate:g} V')
                            if error_ratio.size:
                                worst[scheme][1] = max(worst[scheme][1], float(error_ratio.max()))
        for scheme, (error, error_ratio, where) in worst.items():
            print(f'| {typed} | {role} | {scheme} | {100 * error:.2f} % | {100 * error_ratio:.2f} % | {where} |')


if __name__ == '__main__':
    main()
