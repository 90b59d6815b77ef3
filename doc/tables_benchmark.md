# Tables benchmark

The `tables` command sweeps every process corner of a kit in one ngspice process. The deck holds one instance
per device, width and length on shared gate, drain and bulk nodes, runs a nested `.dc` of VGS by VSB, steps
VDS with `alter` and the temperature with `option temp` between runs, so the models are loaded once per
corner. The common public generators, such as
Mosplot, start one `ngspice -b` per length and bulk bias instead. We built `make bench-tables` to measure
what the single run saves on our own grids and to check that both schemes give the same tables.

## Method

`tools/bench_tables.py` runs both schemes one after the other in the same process, on the same grid and
with the same number of workers:

- The `tables` scheme is `tables.build` itself, timed from start to the written `.npz` files. It includes
  the model-file checksums, the `ngspice -v` call and the JSON sidecars, which the split scheme leaves out.
- The split scheme starts one run per corner, length and VSB. Each run holds every device and width at that
  length and VSB with all temperatures and all VDS and VGS values. Its deck comes from `tables.deck` with a one-length, one-VSB
  `tables.Grid`, and its raw files are read by `tables.assemble`. The parts are merged into full arrays and
  written with `tables.npz_bytes`, and this is inside the timed span.
- Every run has its own folder, `OMP_NUM_THREADS=1` (set by `ngspice.run`) and `set num_threads=1` in the
  deck, which the bench checks in every deck of both schemes.
- Before either scheme, the fixed cost of one run is measured on the smallest grid (one width, length, VDS
  and VSB) three times at each corner. This also loads the model files into the page cache for both schemes.

The `tables` scheme cannot keep more workers busy than there are corners, so the bench refuses `JOBS` above 3
rather than give the two schemes different counts.

Every stored array of the split tables (the twelve device quantities and the six axes) is compared with the
`tables` output. A relative difference past the tolerance (see Agreement) at any point where the device's
drain current is at least 1 pA, a missing or non-finite array, a failed ngspice run or a missing raw file
stops the bench with an error. Points under 1 pA are compared and reported, but not judged.

Run it with:

    make bench-tables KIT=sky130 JOBS=1

The Makefile maps `KIT=sky130` to `sky130A` and `KIT=sg13g2` to `ihp-sg13g2`. The report is printed and
kept in `build/bench-tables/KIT/report.txt`.

## Grid

The grids are the kits' defaults from `lacrxsizer/kits.py`. Every process corner is swept at the three
temperatures of the limits file, VGS runs from 0 to the highest corner supply in 10 mV steps, and every
corner supply is among the VDS values.

| Kit | Temperatures | W | L | VDS | VSB | VGS | Points, both devices, 3 corners |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130A | 3 | 7 | 11 | 12 | 6 | 199 | 19,858,608 |
| ihp-sg13g2 | 3 | 6 | 11 | 10 | 5 | 133 | 7,900,200 |

The `tables` scheme makes 3 ngspice runs per kit and the split scheme makes 198 on sky130A (3 corners, 11
lengths, 6 VSB) and 165 on ihp-sg13g2 (5 VSB).

## Results

The four runs below were made one after the other with `make bench-tables KIT=... JOBS=...` on clean
clones, with ngspice-45 on an 8-core machine. The sky130A runs are of commit cd6c010 and the ihp-sg13g2 runs of
commit df4f10c, which changed only how the bench judges points under 1 pA (see Agreement); the sky130A runs
passed the stricter judgement of every point. Short study runs of one ngspice process shared the machine
during the sky130A runs (1-minute load average 0.74 to 2.92 over the two), and the ihp-sg13g2 runs had it to
themselves (0.32 to 2.53, the bench's own workers included). The ratio is the split time over the `tables`
time.

| Kit | Workers | `tables` (s) | Split (s) | Ratio | Fixed cost per run, median (range) |
| --- | ---: | ---: | ---: | ---: | --- |
| sky130A | 1 | 205.4 | 315.2 | 1.53 | 0.16 s (0.15 to 0.26 s) |
| sky130A | 3 | 80.2 | 99.1 | 1.24 | 0.17 s (0.15 to 0.26 s) |
| ihp-sg13g2 | 1 | 151.8 | 226.6 | 1.49 | 0.17 s (0.11 to 0.19 s) |
| ihp-sg13g2 | 3 | 54.8 | 68.5 | 1.25 | 0.18 s (0.12 to 0.18 s) |

`make tables`, which builds both kits with three workers each, took 154 s at commit df4f10c on the same
machine (1-minute load average about 2.5 before it started), against 55 s on the earlier grid (commit
98c4cc1). In CI on two cores (`.ci/run` under `taskset -c 0,1` on a clean clone of commit 5a55c8d) the steps
tables-sky130A and tables-ihp-sg13g2 took 155 s and 93 s, against 51 s and 38 s on the earlier grid (commit
dfa97db), and the whole run 631 s.

The grid holds 5.9 times (sky130A) and 5.2 times (ihp-sg13g2) the points of the earlier one, with one
temperature per corner, VSB to 0.6 V and 0.45 V, and VGS and VDS to the corner's own supply. On that grid, on
commit 4280a1a, the `tables` scheme took 75.3 s and 37.1 s on sky130A and 49.5 s and 19.4 s on ihp-sg13g2 at
one and three workers, and the ratios were 1.52, 1.20, 1.44 and 1.55. Two sky130A runs of the earlier grid a
quarter of an hour apart gave ratios 0.3 apart, so one run of each is not enough to rank the kits or the
worker counts.

## Model load

The split scheme pays the fixed cost of a run 195 more times than `tables` on sky130A, about 31 s of its
315.2 s at one worker, and 162 more times on ihp-sg13g2, about 28 s of its 226.6 s. The rest of the gap is the
setup of each run's deck and sweeps, which we did not break down further. With three workers the `tables`
scheme waits on its slowest corner, while the split scheme spreads its short runs evenly, so the gain
shrinks.

The first runs of this benchmark (commit 6153b0f) loaded the whole `tt`, `ss` or `ff` section of
`libs.tech/combined/sky130.lib.spice`, 119 files with every device family of the kit. Its fixed cost was
8.2 s (7.4 to 12.7 s) per run, and the split scheme took 1124 s against 93.2 s for `tables` at one worker
(ratio 12.1), and 417 s against 51.5 s at three (8.1), on a machine with a load average near 2.5. That cost
is why the tables now read only the fet files of the section (see `doc/tables.md`), and those figures no
longer describe the command. The ihp-sg13g2 runs of that commit gave ratios of 1.62 (one worker) and 1.00
(three).

## Agreement

The worst relative differences between the two schemes, judged where the device's drain current is at least
1 pA, were the same at one and at three workers:

| Quantity | sky130A nfet | sky130A pfet | ihp-sg13g2 nfet | ihp-sg13g2 pfet |
| --- | ---: | ---: | ---: | ---: |
| id | 4.2e-06 | 6.8e-06 | 5.9e-07 | 1.1e-07 |
| gm | 7.4e-06 | 1.3e-05 | 1.2e-07 | 0 |
| gds | 3.8e-06 | 4.0e-06 | 2.8e-07 | 7.7e-08 |
| gmb | 7.8e-06 | 5.1e-05 | 2.0e-07 | 1.2e-07 |
| cgg | 4.5e-07 | 7.8e-07 | 0 | 0 |
| cgov | 0 | 9.3e-08 | 0 | 0 |

The zeros are exact agreement of the 32-bit values that the tables now store. The largest
difference (5.1e-5, sky130A ff pfet gmb at -40 C, W 0.5 um, L 0.15 um, VDS 1.2 V, VSB 1.0 V, VGS 1.64 V) lies
at the new end of the bulk range, and the largest of the earlier grid was 1.2e-5 at VSB 0.6 V. Both are of
the order of the deck's reltol of 1e-5. The two schemes reach each operating point from different starting
solutions, and ngspice accepts an iterate once its steps are within reltol, so the accepted solutions can
differ by about that much. This was confirmed on the earlier grid with `python3 doc/runs/tables_reltol.py
sky130A ff 1e-5 1e-7` on commit ac1e169 (whole model section), which runs the ff corner whole and as one run
per VSB at the shortest length. At reltol 1e-5 it repeated the worst differences of that grid exactly, and at
1e-7 the worst fell to 6.3e-9, a factor of about 2000. The script now takes the new grid but was not run on
it.

The tolerance is therefore 1e-4, ten times reltol and twice the worst difference seen. In the tt tables of
the earlier runs, the drain currents of two adjacent lengths or bulk biases differ by at least 23 % at some
point of the curve, so a slice merged into the wrong place is far past the tolerance.

Currents under ngspice's abstol of 1 pA are held by the solver only to that absolute tolerance, so their
relative agreement means little. On the new ihp-sg13g2 grid the first run failed there: at ss, -40 C,
W 5 um, L 0.13 um, VDS 0.6 V, VSB 0.8 V and VGS 0.03 V the nfet's gm of 2.5e-16 S differed by 5.1e-4 between
the schemes. An abstol of 1e-18 A made the deck fail to converge, so the bench now judges only points from
1 pA up and reports the rest. Under 1 pA the worst difference was 6.7e-4 (ss nfet gmb), over at most 95,637 of
the 1,316,700 points of one device's table. The sky130A runs above judged every point, and passed.

## Not run

- Each kit and worker count was run once on the new grid, and no run used two workers or an idle machine.
  The spread of the wall times is known only from the two sky130A runs of the earlier grid.
- Corners other than tt, ss and ff, and grids other than the kits' defaults, were not benchmarked.
- The reltol run covers the sky130A ff corner at the shortest length on the earlier grid only.
- The tests in `tests/test_bench_tables.py` run ihp-sg13g2 only, because one sky130A model load takes
  longer than the whole ihp-sg13g2 test.
