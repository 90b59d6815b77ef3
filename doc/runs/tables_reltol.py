import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from lacrxsizer import kits, ngspice, tables  # noqa: E402

RELTOL_LINE = '.option reltol=1e-5'


# Runs one corner of the tables deck whole and again as one run per VSB at the
# shortest length, each at the given reltol values, and prints the worst relative
# difference of every array. Usage: tables_reltol.py KIT CORNER RELTOL...

def run(settings, corner, process, grid, folder, reltol):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    text = tables.deck(settings, corner, process, grid, kits.pdk_root())
    if RELTOL_LINE not in text.splitlines():
        sys.exit(f'the tables deck has no "{RELTOL_LINE}" line')
    (folder / 'tables.spice').write_text(text.replace(RELTOL_LINE, f'.option reltol={reltol}'))
    ngspice.run(folder / 'tables.spice', folder / 'ngspice.log', done=tables.DONE)
    return tables.assemble(settings, grid, folder)


def main():
    typed, corner, reltols = sys.argv[1], sys.argv[2], sys.argv[3:]
    settings = kits.kit(typed)
    _, conditions = tables.corner_conditions(tables.REPOSITORY / settings['limits'], (corner,))
    process = conditions.processes[corner]
    grid = tables.grid_for(settings, conditions.supplies, conditions.temps)
    base = Path('build/tables_reltol') / typed / corner

    for reltol in reltols:
        whole = run(settings, corner, process, grid, base / reltol / 'whole', reltol)
        worst = dict.fromkeys(whole, 0.0)
        for m, vsb in enumerate(grid.vsb):
            part = tables.Grid(grid.lengths[:1], grid.widths, grid.vds, (vsb,), grid.temps, grid.vdd)
            arrays = run(settings, corner, process, part, base / reltol / f'b{m}', reltol)
            for name, value in arrays.items():
                reference = whole[name][:, :, :1, :, m:m + 1, :]
                scale = np.maximum(np.abs(reference), np.abs(value))
                difference = np.abs(reference - value) / np.where(scale > 0, scale, 1.0)
                worst[name] = max(worst[name], float(difference.max()))
        print(f'reltol {reltol}: ' + ', '.join(f'{name} {value:.2g}' for name, value in worst.items()), flush=True)


if __name__ == '__main__':
    main()
