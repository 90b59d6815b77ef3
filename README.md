# lacrxsizer

lacrxsizer is meant to size monolithic CMOS optical receivers on SKY130 and IHP SG13G2 from the design
equations of the thesis on simple integrated CMOS optical receivers, and to prove them on one receiver channel
and on the 16x16 register file beside it, each drawn in Magic and signed off after extraction over corners and
mismatch.

What stands today is the hand-sized SKY130 receiver channel (its second cut): its sizes file, the schematic and
layout generators that read it, the ngspice benches and their measurement script, and the sign-off
configuration. It is drawn, clean in DRC and LVS, and meets its rows at the five sign-off corners and in 40
mismatch samples at tt after extraction, but not yet over the whole supply and temperature range. The tool's four
commands are built. `size` does not yet meet every requirement on either kit, so the sized channel is emitted under `build/`
and compared with ngspice there by `verify`, and the signed-off block is still the second cut. The register file and the SG13G2 views
are not built yet. `signoff/pending` lists every open row.

## Set-up and use

The project needs Magic, Netgen, KLayout, ngspice, xschem, the SKY130 and IHP SG13G2 PDKs under `$PDK_ROOT`,
Python 3.11 and the machine's sign-off command `signoff` (`signoff help`). Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

Install the package, with NumPy and, for the plots, matplotlib, in a virtual environment in the clone:

    python3 -m venv .venv
    .venv/bin/pip install -e '.[test,plots]'
    export PATH="$PWD/.venv/bin:$PATH"

## gm/ID tables

    lacrxsizer tables --kit sky130A
    lacrxsizer tables --kit ihp-sg13g2

Each command sweeps the kit's standard-threshold nfet and pfet (`sky130_fd_pr__nfet_01v8` and
`sky130_fd_pr__pfet_01v8`, or `sg13_lv_nmos` and `sg13_lv_pmos`) at the processes tt, ss and ff, in one ngspice
run per process. Each run covers every temperature of the corners in `signoff/KIT.limits.toml` (-40, 27 and
85 C), with VGS and VDS up to the highest supply of those corners, so that the crossings of supply and
temperature are in the tables. It writes `build/tables/KIT/CORNER.npz` with a JSON sidecar `CORNER.json` (kit,
process, temperatures, models and their checksums, ngspice version, grid, command line). `--out DIR` writes
elsewhere, `--plots` adds PNGs of gm/ID, gm/gds and fT per corner and device under `plots/`, and `--jobs N` sets
how many corners run at once. `make tables` builds both kits. `lacrxsizer.lookup` reads a table, and the
temperature must be one of the table's:

    from lacrxsizer import lookup
    table = lookup.load('build/tables/sky130A/ss.npz')
    vgs = table.lookup('nfet', 'vgs', gm_id=15, l=0.5, w=5, vds=0.6, vsb=0.3, temp=-40)
    ft = table.lookup('nfet', 'ft', gm_id=15, l=0.5, w=5, vds=0.6, vsb=0.3, temp=-40)

The grid, the stored quantities and the checks against single-device runs are in `doc/tables.md`.
`make bench-tables KIT=sky130 JOBS=1` (or `KIT=sg13g2`) times the command against the same grid run as one
ngspice process per length and bulk bias, checks that both give the same tables, and prints the ratio. It is a
benchmark, not a test, and its figures are in `doc/tables_benchmark.md`.

## Sizing the channel

    lacrxsizer size examples/rx16.yaml --kit sky130A

sizes one receiver channel from the tables of the kit (build them first) and the requirements file, prints
every predicted figure with its equation and source at tt, ss and ff and at both temperature ends, and
writes `build/size/rx16-KIT/sizes.json` and `predictions.json`. A requirement that cannot be met is an
error that names it, and then nothing is written. With `--keep-unmet` the sizing goes on with the best value
reached, and both files are written with the misses listed in them (`make size` does this for
`SIZE_KIT=sky130A`). The equations are in `doc/size.md`. The mismatch coefficients that `size` uses come from
`tools/mismatch.py` (`doc/mismatch.md`).

    lacrxsizer emit --xschem build/rx-sky130A --kit sky130A
    lacrxsizer verify build/rx-sky130A --mc 40

`emit` reads `build/size/rx16-KIT` (or `--sizes DIR`) and writes the xschem schematics of `rx_frontend` and
`rx_channel` with the kit's device symbols, their symbols, an xschem rc file, the benches (`prbs`, `thresh` and
`supply_dc` as signoff runs them, and `op`, `ac` and `ramp` for `verify`), `sizes.json` and `predictions.json`.
`verify` netlists them with xschem, runs the benches at tt, ss, ff, sf and fs at 27 C, at ss, -40 C, lowest
supply and at ff, 85 C, highest supply, and the `--mc N` mismatch samples at tt in one ngspice run, then prints
prediction against simulation with the ratio for each figure and condition, and the misses (a ratio outside 1/1.5
to 1.5, or a figure that cannot be measured). It exits 1 when a miss is found, and with `--listed signoff/pending`
when the misses differ from the `miss:verify:` rows. `--quick` runs tt alone. `make verify` does emit and verify
on the sized SKY130 channel, and CI runs it. The figures, the benchmark and the misses are in `doc/verify.md`.

## Receiver channel

Build and sign off the SKY130 receiver channel:

    make rx KIT=sky130

Sign off from a clean tree and write the results table, with the run's commit and verdict, to `doc/results_sky130.md`:

    make results KIT=sky130

Run the receiver over every process corner at -40 C and 85 C, 1.62 V, 1.8 V and 1.98 V, and at the two corners with
the passives against the transistors (ss with passives low, ff with passives high), outside CI:

    make crossings KIT=sky130

Build everything from source and run every test, the sign-off and the check of rows once met, with a table
of step times:

    .ci/run

`.ci/run` installs what it uses (a Python virtual environment with the package, pytest and matplotlib, and
`make`, `patch` and `python3-venv` from Debian where missing) and then calls `make check`, which builds both
kits' tables before the tests and can also be run on its own after the set-up above.

## Mismatch study

Two tools look at the spread of the decision threshold. `make offsets KIT=sky130` extracts `rx_channel`, steps
the threshold voltage of every transistor and the body and head resistance of every poly resistor in one ngspice run at
tt, and writes the split of the threshold sigma to `doc/offsets_sky130.md` (and `build/offsets_sky130.json`).
`make samples KIT=sky130` reads the 40 mismatch samples that `make rx` leaves in `build/signoff/sky130/spec`
and writes the threshold and the signed PWD of each to `build/samples_sky130.csv`. Tables of several runs are
drawn against each other with

    python3 -m lacrxsizer.samples plot build/samples_sky130.csv:now doc/runs/samples_first_cut.csv:"first cut" --out build/samples.svg

The plot needs matplotlib (`pip install '.[plots]'`) and is written as SVG or PNG by the suffix of `--out`.
`doc/runs/samples_first_cut.csv` was collected by `python3 -m lacrxsizer.samples collect` from the sign-off run
of commit fff8c4e, the first cut, and `doc/runs/samples_second_cut.csv` by `make samples` from the sign-off run of
the circuit of commit 4ff2f27. `doc/pwd_mc_sky130.svg` plots both. It is generated by `lacrxsizer/samples.py`,
with matplotlib 3.11.2 for the committed file, by

    python3 -m lacrxsizer.samples plot doc/runs/samples_first_cut.csv:"first cut" doc/runs/samples_second_cut.csv:"second cut" --out doc/pwd_mc_sky130.svg

`python3 doc/runs/prototype.py doc/runs/prototype/NAME.json` runs one step of the design study of the second cut
at tt on a netlist written straight from a sizes file (slope of PWD by stage, threshold sigma split, PRBS
figures). It is a study script outside CI, and its netlist has no wiring, so its figures are lower than after
extraction. `python3 doc/runs/slope_split.py build/signoff/sky130/spec/prbs/tt/run.sp` splits the slope of PWD
against threshold shift over the stages of the extracted channel, from the tt deck of a sign-off run.

## Layout of the repository

| path | contents |
| --- | --- |
| `lacrxsizer/` | the Python package: `cli.py` (the `lacrxsizer` command), `tables.py`, `lookup.py` and `ngspice.py` (gm/ID tables), `kits.py` (kit table), `files.py` (atomic writes), `plots.py` (matplotlib figures to bytes), `measure.py` (bench figures), `schematic.py`, `benches.py`, `met.py`, `results.py` (results table), `offsets.py` and `samples.py` (mismatch study), `requirements.py`, `devices.py`, `receiver.py`, `detector.py`, `mismatch.py`, `figures.py` and `size.py` (the `size` command), `emit.py` and `verify.py` |
| `blocks/rx/sky130/` | `sizes.json`, the generated xschem schematics and symbol, the xschem rc file |
| `blocks/rx/layout/` | the Magic Tcl layout generator |
| `benches/` | the generated ngspice benches |
| `signoff/` | `sky130.toml`, the locked limits, `pending`, `met` |
| `doc/` | the design note, the review table, the generated results table and offset split, the notes on the gm/ID tables and their benchmark, and the decks, sizes, configuration and scripts of the study runs (`doc/runs/`) |
| `tests/` | pytest, with `faults/` (deliberate test bugs as patches), `cases/` (inputs the project writes) and `fixtures/` (cut-down files of a sign-off run) |
| `tools/` | `check.sh` (the steps of `make check`), `bench_tables.py` (`make bench-tables`) and `mismatch.py` (the two-device Monte Carlo) |
| `examples/` | `rx16.yaml`, the requirements file of one receiver channel |
