# Tables benchmark

The `tables` command sweeps every corner of a kit in one ngspice process. The deck holds one instance per
device, width and length on shared gate, drain and bulk nodes, runs a nested `.dc` of VGS by VSB, and steps
VDS with `alter` between runs, so the models are loaded once per corner. The common public generators, such as
Mosplot, start one `ngspice -b` per length and bulk bias instead. We built `make bench-tables` to measure
what the single run saves on our own grids and to check that both schemes give the same tables.

## Method

`tools/bench_tables.py` runs both schemes one after the other in the same process, on the same grid and
with the same number of workers:

- The `tables` scheme is `tables.build` itself, timed from start to the written `.npz` files. It includes
  the model-file checksums, the `ngspice -v` call and the JSON sidecars, which the split scheme leaves out.
- The split scheme starts one run per corner, length and VSB. Each run holds every device and width at that
  length and VSB with all VDS and VGS values. Its deck comes from `tables.deck` with a one-length, one-VSB
  `tables.Grid`, and its raw files are read by `tables.assemble`. The parts are merged into full arrays and
  written with `tables.npz_bytes`, and this is inside the timed span.
- Every run has its own folder, `OMP_NUM_THREADS=1` (set by `ngspice.run`) and `set num_threads=1` in the
  deck, which the bench checks in every deck of both schemes.
- Before either scheme, the fixed cost of one run is measured on the smallest grid (one width, length, VDS
  and VSB) three times at each corner. This also loads the model files into the page cache for both schemes.

The `tables` scheme cannot keep more workers busy than there are corners, so the bench refuses `JOBS` above 3
rather than give the two schemes different counts.

Every stored array of the split tables (the twelve device quantities and the five axes) is compared with the
`tables` output. A relative difference past the tolerance (see Agreement) at any point, a missing or
non-finite array, a failed ngspice run or a missing raw file stops the bench with an error.

Run it with:

    make bench-tables KIT=sky130 JOBS=1

The Makefile maps `KIT=sky130` to `sky130A` and `KIT=sg13g2` to `ihp-sg13g2`. The report is printed and
kept in `build/bench-tables/KIT/report.txt`.

## Grid

The grids are the kits' defaults from `lacrxsizer/kits.py` at the supply of each corner in the limits file.
VGS runs from 0 to VDD in 10 mV steps, and VDD is added to the VDS list.

| Kit | W | L | VDS | VSB | VGS (tt, ss, ff) | Points, both devices, 3 corners |
| --- | ---: | ---: | ---: | ---: | --- | ---: |
| sky130A | 7 | 11 | 10 | 4 | 181, 163, 199 | 3,344,880 |
| ihp-sg13g2 | 6 | 11 | 8 | 4 | 121, 109, 133 | 1,533,312 |

The `tables` scheme makes 3 ngspice runs per kit and the split scheme makes 132 (3 corners, 11 lengths, 4 VSB).

## Results

The four runs below were made one after the other with `make bench-tables KIT=... JOBS=...` on commit
4280a1a with a clean tree, ngspice-45 and an 8-core machine with little other work (1-minute load average
0.25 to 2.11 over the four runs). The ratio is the split time over the `tables` time.

| Kit | Workers | `tables` (s) | Split (s) | Ratio | Fixed cost per run, median (range) |
| --- | ---: | ---: | ---: | ---: | --- |
| sky130A | 1 | 75.3 | 114.5 | 1.52 | 0.24 s (0.21 to 0.36 s) |
| sky130A | 3 | 37.1 | 44.5 | 1.20 | 0.24 s (0.22 to 0.38 s) |
| ihp-sg13g2 | 1 | 49.5 | 71.3 | 1.44 | 0.14 s (0.14 to 0.19 s) |
| ihp-sg13g2 | 3 | 19.4 | 30.0 | 1.55 | 0.14 s (0.13 to 0.18 s) |

The same two sky130A runs on commit 98c4cc1, a quarter of an hour earlier (the tree held uncommitted edits to
`README.md` and `doc/tables.md` during the second), gave 71.5 s against 132.6 s (ratio 1.85) at one worker and
36.9 s against 51.5 s (1.39) at three. The run-to-run spread of the ratio is therefore about 0.3, and one run of
each is not enough to rank the kits or the worker counts.

## Model load

The split scheme pays the fixed cost of a run 129 more times than `tables`, about 31 s of its 114.5 s on
sky130A and 18 s of its 71.3 s on ihp-sg13g2 at one worker. The rest of the gap is the setup of each run's
deck and sweeps, which we did not break down further. With three workers the `tables` scheme waits on its
slowest corner, while the split scheme spreads 132 short runs evenly, so the gain shrinks on sky130A.

The first runs of this benchmark (commit 6153b0f) loaded the whole `tt`, `ss` or `ff` section of
`libs.tech/combined/sky130.lib.spice`, 119 files with every device family of the kit. Its fixed cost was
8.2 s (7.4 to 12.7 s) per run, and the split scheme took 1124 s against 93.2 s for `tables` at one worker
(ratio 12.1), and 417 s against 51.5 s at three (8.1), on a machine with a load average near 2.5. That cost
is why the tables now read only the fet files of the section (see `doc/tables.md`), and those figures no
longer describe the command. The ihp-sg13g2 runs of that commit gave ratios of 1.62 (one worker) and 1.00
(three).

## Agreement

The worst relative differences between the two schemes were the same at one and at three workers, and on
commits 6153b0f, 98c4cc1 and 4280a1a:

| Quantity | sky130A nfet | sky130A pfet | ihp-sg13g2 nfet | ihp-sg13g2 pfet |
| --- | ---: | ---: | ---: | ---: |
| id | 4.2e-06 | 6.4e-06 | 6.9e-08 | 1.6e-07 |
| gm | 7.4e-06 | 1.2e-05 | 1.7e-09 | 7.4e-08 |
| gds | 3.9e-06 | 3.8e-06 | 4.1e-08 | 6.4e-10 |
| gmb | 7.8e-06 | 1.2e-05 | 1.3e-08 | 8.7e-08 |
| cgg | 4.6e-07 | 7.4e-07 | 6.1e-13 | 9.8e-15 |
| cgov | 0 | 6.1e-09 | 1.4e-13 | 1.6e-15 |

The largest difference (1.2e-5, sky130A ff pfet gmb at W 0.5 um, L 0.15 um, VDS 0.3 V, VSB 0.6 V, VGS
1.34 V) is about the deck's reltol of 1e-5. The two schemes reach each operating point from different
starting solutions, and ngspice accepts an iterate once its steps are within reltol, so the accepted
solutions can differ by about that much. This was confirmed with `python3 doc/runs/tables_reltol.py sky130A
ff 1e-5 1e-7` on commit ac1e169 (whole model section), which runs the ff corner whole and as one run per VSB at the shortest
length. At reltol 1e-5 it repeats the worst differences above exactly. At 1e-7 the worst falls to 6.3e-9,
a factor of about 2000.

The tolerance is therefore 1e-4, ten times reltol and eight times the worst difference seen. In the tt
tables of these runs, the drain currents of two adjacent lengths or bulk biases differ by at least 23 % at
some point of the curve, so a slice merged into the wrong place is far past the tolerance.

## Not run

- Each kit and worker count was run once on commit 4280a1a, and sky130A twice in all, so the spread of the
  wall times is known only from those two. No run used two workers, and none was made on an idle machine.
- Corners other than tt, ss and ff, and grids other than the kits' defaults, were not benchmarked.
- The reltol run covers the sky130A ff corner at the shortest length only.
- The tests in `tests/test_bench_tables.py` run ihp-sg13g2 only, because one sky130A model load takes
  longer than the whole ihp-sg13g2 test.
