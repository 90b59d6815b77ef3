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

All four runs were made with `make bench-tables KIT=... JOBS=...` on commit 6153b0f with a clean tree,
ngspice-45 and an 8-core machine that other jobs were using. `uptime` showed a load average of 2.31, 2.82,
2.85 before the first run. The load column gives the 1-minute load average at the start and at the end of
each run. The ratio is the split time over the `tables` time.

| Kit | Workers | `tables` (s) | Split (s) | Ratio | Fixed cost per run, median (range) | Load |
| --- | ---: | ---: | ---: | ---: | --- | --- |
| sky130A | 1 | 93.2 | 1124.1 | 12.06 | 8.21 s (7.44 to 12.72 s) | 2.85 to 1.00 |
| sky130A | 3 | 51.5 | 417.3 | 8.10 | 8.82 s (7.12 to 10.99 s) | 2.00 to 2.56 |
| ihp-sg13g2 | 1 | 58.0 | 93.9 | 1.62 | 0.23 s (0.17 to 0.27 s) | 2.31 to 2.85 |
| ihp-sg13g2 | 3 | 32.8 | 32.7 | 1.00 | 0.24 s (0.19 to 0.33 s) | 1.00 to 2.09 |

Each row is one run, so we have no spread of the wall times. The fixed cost varied by up to 70 % within a
single run on this shared machine, and the ratios should be read with that in mind.

## Model load

On sky130A the fixed cost of a run is about 8 s. Nearly all of it is the model load, because the same
smallest run takes 0.23 s on ihp-sg13g2. The sky130A section reads 119 files (2.9 MB) per corner, as listed
by `kits.model_files`. The split scheme pays this cost 129 more times than `tables`, which is about 1060 s
at one worker and 380 s at three, or most of its wall time in both cases. Per run, the split scheme spends
8.5 s at one worker, close to the fixed cost alone.

On ihp-sg13g2 the fixed cost is about 0.23 s, so the 129 extra runs cost about 30 s at one worker. The
remaining 6 s of the gap were not broken down further. At three workers the two schemes took the same time.
The `tables` scheme then waits on its slowest corner (ff, 28.1 s of simulation), while the split scheme
spreads 132 short runs evenly over the workers. Note also that each corner ran 22 % to 55 % slower with
three runs at once than alone, on both kits, by the per-corner times that `tables` printed in the same runs.

## Agreement

The worst relative differences between the two schemes were the same at one and at three workers:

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
ff 1e-5 1e-7` on commit ac1e169, which runs the ff corner whole and as one run per VSB at the shortest
length. At reltol 1e-5 it repeats the worst differences above exactly. At 1e-7 the worst falls to 6.3e-9,
a factor of about 2000.

The tolerance is therefore 1e-4, ten times reltol and eight times the worst difference seen. In the tt
tables of these runs, the drain currents of two adjacent lengths or bulk biases differ by at least 23 % at
some point of the curve, so a slice merged into the wrong place is far past the tolerance.

## Not run

- Each kit and worker count was run once, so the run-to-run spread of the wall times is unknown. No run
  used two workers.
- No run was made on an idle machine, so the wall times include contention with other jobs.
- Corners other than tt, ss and ff, and grids other than the kits' defaults, were not benchmarked.
- The reltol run covers the sky130A ff corner at the shortest length only.
- The tests in `tests/test_bench_tables.py` run ihp-sg13g2 only, because one sky130A model load takes
  longer than the whole ihp-sg13g2 test.
