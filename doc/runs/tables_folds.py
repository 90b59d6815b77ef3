import itertools
import sys

import numpy as np

from lacrxsizer import lookup

TARGETS = (5.0, 10.0, 15.0, 20.0)  # gm/ID, 1/V


def folds(table, device):
    ratio = table.arrays[f'{device}_gm'] / table.arrays[f'{device}_id']
    rises = []
    for curve in ratio.reshape(-1, ratio.shape[-1]):
        branch = curve[int(np.argmax(curve)):]
        rise = np.max(branch - np.minimum.accumulate(branch))
        if rise > 0:
            rises.append(rise)
    return ratio.size // ratio.shape[-1], np.array(rises)


def refused(table, device):
    count = 0
    axes = (table.axes[name] for name in ('temp', 'width', 'length', 'vds', 'vsb'))
    for (temp, w, l, vds, vsb), target in itertools.product(itertools.product(*axes), TARGETS):
        try:
            table.lookup(device, 'vgs', gm_id=target, l=l, w=w, vds=vds, vsb=vsb, temp=temp)
        except lookup.TableLookupError:
            count += 1
    return count


print('| table | device | curves | curves that rise above their peak | largest rise | median rise | '
      'lookups at gm/ID 5, 10, 15, 20 | refused |')
print('| --- | --- | --- | --- | --- | --- | --- | --- |')
for path in sys.argv[1:]:
    table = lookup.load(path)
    for device in table.devices:
        curves, rises = folds(table, device)
        largest = f'{rises.max():.2f}' if rises.size else '-'
        median = f'{np.median(rises):.2f}' if rises.size else '-'
        print(f'| `{path}` | {device} | {curves} | {rises.size} | {largest} | {median} | '
              f'{curves * len(TARGETS)} | {refused(table, device)} |')
