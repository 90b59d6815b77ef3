# gm/ID tables

`lacrxsizer tables --kit KIT` sweeps the two standard-threshold transistors of a kit at the processes tt, ss
and ff and writes one table per process. Each table holds every temperature of the kit's sign-off corners and
runs up to the highest corner supply, so that the sizing can read a device at any crossing of process,
supply and temperature that the specification names. The sizing commands read these tables through
`lacrxsizer.lookup`.

## How a corner is simulated

Each process is one ngspice process with one model load. The deck places one instance per device, finger
width and length, all on shared gate, drain and bulk nodes, and runs a nested `.dc` of VGS by VSB. VDS is
stepped by `alter` of the drain source between the runs, and each temperature is set by `option temp` before
its VDS runs, so that one run writes one binary raw file per temperature and VDS. The pfet nodes are driven
through gain -1 sources from the nfet nodes, so one sweep covers both devices and every voltage is stored as a
magnitude with the source at 0 (VSG, VSD and VBS for the pfet). Lengths are set per instance, never by
`alter`, because `alter` of L breaks the rebinning of the sky130 models under their `scale` option. Every run
has one thread, and the three processes of a kit run side by side (`--jobs`).

| kit | devices | models |
| --- | --- | --- |
| `sky130A` | `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` | the fet files of the `tt`, `ss` or `ff` section of `libs.tech/combined/sky130.lib.spice` |
| `ihp-sg13g2` | `sg13_lv_nmos`, `sg13_lv_pmos` | `libs.tech/ngspice/models/cornerMOSlv.lib`, sections `mos_tt`, `mos_ss`, `mos_ff`, with `psp103.osdi` and `psp103_nqs.osdi` |

The whole sky130 section reads every device family of the kit and takes about 8 s to load, so the deck reads
only its parameters and the files of `parameters_fet_PROCESS`, `models_global`, `models_fet` and
`corners/PROCESS.spice` (0.3 s). A test holds the drain current of an nfet and a pfet from these files equal to
that from the whole section at tt, ss and ff, and the direct runs below load the whole section.

The temperatures and supplies are those of every corner in the kit's locked limits file
(`signoff/sky130.limits.toml`, `signoff/sg13g2.limits.toml`). Both files give -40 C, 27 C and 85 C, and
supplies of 1.62 V, 1.8 V and 1.98 V (sky130) and 1.08 V, 1.2 V and 1.32 V (SG13G2). The sf and fs processes
get no table, so no figure is predicted there from the tables.

## Grid

| axis | `sky130A` | `ihp-sg13g2` |
| --- | --- | --- |
| temperature (C) | -40, 27, 85 | -40, 27, 85 |
| L (um) | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 | 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 |
| finger W (um) | 0.5, 1, 2, 4, 5, 10, 16 | 0.5, 1, 2, 4, 5, 10 |
| VDS (V) | 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.5, 1.62, 1.8, 1.98 | 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.08, 1.2, 1.32 |
| VSB (V) | 0 to 1.0 in 0.2 | 0 to 0.8 in 0.2 |
| VGS (V) | 0 to 1.98 in 10 mV | 0 to 1.32 in 10 mV |

Every corner supply is a VDS value, because a device that sees the whole supply (an output mirror with `dout`
low) is read there. The bulk range reaches the source of the receiver's input pair, which sits at 0.69 V to
0.84 V at 1.98 V. The lengths hold every length of the SKY130 receiver up to 4 um (0.15, 0.5, 1, 2 and 4 um).
The widths are finger widths, because the sky130 models are binned by W and gm/ID at equal ID/W moves by up to
22 % between W = 1 um and 10 um at the minimum length. The SG13G2 widths stop at 10 um, the top of the range
that its model file states.

A sky130 table holds 6,619,536 points of the two devices and an SG13G2 table 2,633,400. The arrays are stored
as 32-bit floats, whose rounding (6e-8) lies far under the solver's reltol of 1e-5, and a table takes about
127 MB (sky130) or 49 MB (SG13G2). The run times are in the section on time below.

## Stored quantities

The arrays are named `ROLE_QUANTITY` (`nfet_gm`, `pfet_cgg`) with the axes temperature, width, length, VDS,
VSB and VGS, beside the axis arrays `temp`, `width`, `length`, `vds`, `vsb` and `vgs`. A table is a plain
`.npz` file, and numpy reads it without the tool.

| quantity | unit | meaning |
| --- | --- | --- |
| `id` | A | channel current |
| `gm`, `gds`, `gmb` | S | terminal transconductance, output conductance and body transconductance |
| `cgg` | F | total gate capacitance, the intrinsic part plus overlap and fringe |
| `cgov` | F | the overlap and fringe part of `cgg` |

The lookup forms gm/ID, gm/gds, ID/W and fT = gm / (2 pi cgg) from these. Every stored value must be positive,
because the lookup interpolates logarithms, and the command refuses a run that gives a zero.

`id` is the instance's channel current. The drain terminal also carries the impact-ionization current to the
bulk, which the table leaves out. It is small but not zero: 15 nA of 13.8 uA (0.11 %) for the sky130 nfet at
W = 5 um, L = 0.5 um, ff, 85 C, VGS = 0.73 V, VDS = 1.98 V and VSB = 0.4 V.

The sky130 subcircuit gives its BSIM4 instance source and drain resistance through `nrs` and `nrd`, and the
instance's own `gm`, `gds` and `gmbs` leave that resistance out. We save the instance's internal VGS and VDS
as well, take the source and drain drops from them, and store

    g_terminal = g / (1 + ((gm + gmb + gds) * Vdrop_source + gds * Vdrop_drain) / ID)

for each of the three conductances. The PSP instances of SG13G2 have no drops, so their values pass
unchanged. At W = 5 um, L = 0.15 um, VGS = 1.2 V and VDS = 0.9 V the correction is 4.2 %.

## Lookup

`lookup.load(PATH)` reads a table and its sidecar and refuses a pair whose checksum does not match, so a
table that was replaced without its sidecar is never read. A table of the earlier layout, without the
temperature axis, is refused with a request to rebuild. `Table.lookup(device, quantity, l=, w=, vds=, temp=,
vsb=, vgs= or gm_id=)` returns one value.

- The temperature, L and W must be values of the table (within 1e-6 C or 1 nm). A value between two of them
  is an error, not the nearer one, and so is a temperature that was not swept. The temperature has no default.
- VDS is interpolated linearly between grid values, and VGS along its 10 mV grid.
- Between bulk points every quantity is read as a cubic in its logarithm through the four nearest VSB
  values (three or two where the table holds fewer). The body effect shifts the threshold with VSB, so in
  weak and moderate inversion the current changes by a factor rather than a step, and a straight line in ID
  reads it high.
- By gm/ID, the curve is read on its branch from its peak up to the top of the VGS sweep, the peak taken
  where ID/W is at least 1 pA/um. A value outside that branch is an error, and so is a value that the branch
  meets more than once.
- A point outside the grid is always an error, never an extrapolation or a clip.

The quantities are those stored, `gm_id`, `gm_gds`, `id_w`, `ft` and `vgs`.

### Between bulk points

A straight line in ID between bulk points read the nfet's current 5.5 % high and its gm/ID 3 % low at tt,
W = 5 um, L = 0.5 um, VGS = 0.7 V, VDS = 0.6 V and VSB = 0.1 V, halfway between the points 0 and 0.2 V. We
compared three ways of reading between the points with a sweep of VSB in 50 mV steps at tt, every temperature,
W = 5 um, the shortest length, 0.5 um and 4 um, and VDS of 0.1 V, 0.6 V and the highest supply, counting every
VGS where ID/W is at least 1 nA/um. The worst errors over all of them:

| kit | device | straight line in ID: ID, gm/ID | straight line in log ID: ID, gm/ID | the lookup: ID, gm/ID |
| --- | --- | --- | --- | --- |
| `sky130A` | nfet | 34.8 %, 6.6 % | 2.7 %, 1.6 % | 0.31 %, 0.32 % |
| `sky130A` | pfet | 18.7 %, 5.7 % | 2.4 %, 1.9 % | 0.30 %, 0.25 % |
| `ihp-sg13g2` | nfet | 14.5 %, 3.0 % | 1.3 %, 0.74 % | 0.08 %, 0.10 % |
| `ihp-sg13g2` | pfet | 27.3 %, 6.0 % | 2.0 %, 1.6 % | 0.31 %, 0.39 % |

The worst points of the lookup lie at VSB = 0.1 V, where the body effect bends most. The table is printed by
`python3 doc/runs/tables_bulk.py sky130A` and `python3 doc/runs/tables_bulk.py ihp-sg13g2` at commit 9f0dc25.

## Checks

The tests compare the stored gm of both kits at tt, at every temperature, width, length and VDS with VSB = 0,
with a five-point difference of the stored current along VGS, wherever ID is above 1 nA, against a limit of
5e-3.

| kit | device | -40 C | 27 C | 85 C |
| --- | --- | --- | --- | --- |
| `sky130A` | nfet | 7.5e-4 | 3.0e-4 | 1.5e-4 |
| `sky130A` | pfet | 1.1e-4 | 1.4e-4 | 1.9e-4 |
| `ihp-sg13g2` | nfet | 1.2e-3 | 2.7e-3 | 5.0e-3 (4.95e-3) |
| `ihp-sg13g2` | pfet | 9.6e-4 | 2.1e-3 | 8.0e-3 |

The SG13G2 pfet at 85 C misses the limit, at VSG = 0.02 V and VSD = 1.32 V, and the nfet comes to it at
VGS = 1.3 V and VDS = 0.05 V. The PSP gm is the derivative of the drain terminal current, which carries the
gate tunnelling and GIDL currents as well, while the table stores the channel current `ids`. At the nfet's
point (W = 0.5 um, L = 4 um) 1.1 nA of gate-drain current flows beside 1.69 uA in the channel, and a direct run
puts the stored gm 0.02 % from the derivative of the drain terminal current but 0.5 % from that of `ids`. The
miss is listed as `miss:tables-gm-sg13g2-85c`, and its case runs as an expected failure. The SG13G2 figures
at 27 C were 1.4e-3 and 6.0e-4 on the earlier grid, which stopped VGS and VDS at 1.2 V.

A second, separate ngspice run of one device (W = 5 um, L = 0.5 um, VDS = 0.6 V, VSB = 0, tt, 27 C) at the VGS
that the lookup gives for gm/ID = 15 takes gm, gds and gmb from central differences of 1 mV, and fT and the gate
capacitance from an AC run. fT is where the drain current over the gate current falls to 1, and the gate
capacitance is the imaginary part of the gate current at 10 MHz over omega. The limits are 2 % on gm/ID,
gm/gds, gmb/gm and cgg and 10 % on fT.

| kit | device | VGS (V) | gm/ID of the run | gm/gds table | gm/gds run | gmb/gm table | gmb/gm run | cgg table (fF) | cgg run (fF) | fT table (GHz) | fT run (GHz) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| `sky130A` | nfet | 0.7112 | 15.000 | 105.69 | 105.68 | 0.2127 | 0.2127 | 15.11 | 15.08 | 2.292 | 2.450 |
| `sky130A` | pfet | 1.0196 | 15.001 | 113.72 | 113.71 | 0.2612 | 0.2612 | 12.18 | 12.16 | 0.5107 | 0.5399 |
| `ihp-sg13g2` | nfet | 0.3421 | 14.995 | 26.44 | 26.43 | 0.1252 | 0.1252 | 17.84 | 17.84 | 2.178 | 2.347 |
| `ihp-sg13g2` | pfet | 0.4483 | 14.996 | 117.94 | 117.84 | 0.1869 | 0.1869 | 19.79 | 19.80 | 0.5572 | 0.5953 |

The table's fT is 5 to 7 % below the AC figure on every device while its cgg agrees within 0.2 %. The AC
drain current also carries the current of the gate-drain capacitance, which adds to gm in quadrature near fT,
and the table uses the usual gm / (2 pi cgg).

A third group of direct runs checks the temperatures and the bulk interpolation at the crossings. Each run
loads the kit's whole section at one process with `.temp` set, places one device per point (W = 5 um,
L = 0.5 um) and takes its channel current (drain less bulk terminal current) and gm/ID from a 1 mV central
difference. The points are both devices at the VGS of the 10 mV grid nearest gm/ID = 8 and 15, at a VSB
between two bulk points and at a VSB on one. On a bulk point the limit is 0.1 %, which tests that `option temp`
gives the same models as a fresh run at that temperature, and between two it is 1 %.

| kit | process, temperature | VDS (V) | between bulk points: VSB, worst ID, worst gm/ID | on a bulk point: VSB, worst ID, worst gm/ID |
| --- | --- | --- | --- | --- |
| `sky130A` | tt, 27 C | 0.6 | 0.1 V, 0.034 %, 0.103 % | 0 V, 0.000 %, 0.001 % |
| `sky130A` | ss, -40 C | 0.6 | 0.9 V, 0.018 %, 0.026 % | 0.8 V, 0.000 %, 0.000 % |
| `sky130A` | ff, 85 C | 1.98 | 0.5 V, 0.029 %, 0.018 % | 0.4 V, 0.000 %, 0.002 % |
| `ihp-sg13g2` | tt, 27 C | 0.6 | 0.1 V, 0.020 %, 0.034 % | 0 V, 0.000 %, 0.001 % |
| `ihp-sg13g2` | ss, -40 C | 0.6 | 0.7 V, 0.011 %, 0.003 % | 0.8 V, 0.000 %, 0.001 % |
| `ihp-sg13g2` | ff, 85 C | 1.32 | 0.5 V, 0.008 %, 0.018 % | 0.4 V, 0.000 %, 0.000 % |

The sky130 tt row includes the point where the straight line read 5.5 % and 3 % off (nfet, VGS = 0.7 V,
VSB = 0.1 V), which now reads ID -0.001 % and gm/ID +0.064 % from the run.

The figures of the three tables above are printed by `pytest -s tests/test_tables_second.py` at commit
df4f10c, on the tables that `make tables` built at the same commit.

## Model behaviour seen in the tables

The sky130 pfet's gm/ID does not fall steadily with VSG. At W = 5 um, VSD = 0.9 V and tt it steps near
ID/W = 1e-8 A/um, and at L = 0.15 um it rises from 14.2 back to 15.3 between VSG = 0.41 V and 0.63 V. On the
SG13G2 pfet at long lengths and high VSD and VSB, leakage sets gm/ID below about 1 pA/um, where it dips to
about 1 and climbs back to the weak-inversion value. The lookup therefore takes the peak of gm/ID only where
ID/W is at least 1 pA/um, and refuses a value in a fold with the VGS values where it is met.

| table | device | curves | curves that rise above their peak | largest rise | median rise | lookups at gm/ID 5, 10, 15, 20 | refused |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sky130A tt | nfet | 16632 | 20 | 0.00 | 0.00 | 66528 | 7 |
| sky130A tt | pfet | 16632 | 10386 | 1.95 | 0.76 | 66528 | 1310 |
| ihp-sg13g2 tt | nfet | 9900 | 22 | 36.58 | 33.41 | 39600 | 0 |
| ihp-sg13g2 tt | pfet | 9900 | 2559 | 43.56 | 36.26 | 39600 | 0 |

The 20 sky130 nfet curves rise by at most 1.1e-6, at VGS = 0 V to 0.03 V, -40 C and VSB = 1.0 V, where gm/ID
sits flat at its weak-inversion value and the rounding of the 32-bit values shows. Its 7 refused lookups
are gm/ID = 20 at 85 C, L = 0.15 um and a high VDS, where the curve's peak stays just under 20, and none is a
fold. The SG13G2 nfet now shows the pfet's leakage dip too, on 22 curves at -40 C, VDS of 0.9 V and more and
VSB of 0.6 V and 0.8 V, below 1 pA/um (the dip's foot lies at 2e-14 to 5e-14 A/um), so the lookup refuses none.

A curve is one temperature, width, length, VDS and VSB, and its rise is counted from the peak of the whole
curve, the leakage points included. The lookups run over every curve of the table. The table is printed by
`python3 doc/runs/tables_folds.py build/tables/sky130A/tt.npz build/tables/ihp-sg13g2/tt.npz` at commit
df4f10c, on the tables that `make tables` built at the same commit. On the earlier grid (one temperature,
VSB to 0.6 V and 0.45 V) the sky130 pfet had 1,968 rising curves of 3,080 and 297 refused lookups, and the
other devices none refused.

## Time

Each process corner is one ngspice run whose time grows with the points it sweeps, 5.9 times (sky130) and
5.2 times (SG13G2) those of the earlier grid with one temperature per corner. With the three processes of a
kit run at once, `make tables` took 154 s for both kits on an 8-core machine at commit df4f10c: 73 s to 76 s
for a sky130 process and 46 s to 50 s for an SG13G2 one (1-minute load average about 2.5 before it started,
from the benchmark run just ahead of it). The earlier grid took 55 s for both kits (commit 98c4cc1). On two
cores (`.ci/run` under `taskset -c 0,1` on a clean clone of commit 5a55c8d, nothing else running) the steps
tables-sky130A and tables-ihp-sg13g2 took 155 s and 93 s, against 51 s and 38 s for the earlier grid (commit
dfa97db). The comparison with one run per length and bulk bias is in `doc/tables_benchmark.md`.

## Not covered

The tables hold no noise, no junction capacitance and no sf or fs process. They do not cover the thick-oxide
or low- and high-threshold devices, widths below 0.5 um, more than one finger per instance, temperatures
other than those of the corners, or VSB above 1.0 V (sky130) and 0.8 V (SG13G2).

Between VDS points the lookup is linear, and near the edge of saturation that is coarse, because gds falls by
an order of magnitude between two grid points there. Against a sweep of VDS in 25 mV steps at tt, 27 C,
VSB = 0, W = 5 um and the shortest length, 0.5 um and 4 um, counting every VGS where ID/W is at least
1 nA/um, the worst errors are:

| kit | device | ID | gm | gds | where |
| --- | --- | --- | --- | --- | --- |
| `sky130A` | nfet | 5.4 % | 7.4 % | 145 % | L = 4 um, VDS 0.15 V to 0.175 V |
| `sky130A` | pfet | 5.5 % | 7.5 % | 199 % | L = 4 um, VDS 0.15 V (gds at 0.8 V) |
| `ihp-sg13g2` | nfet | 5.4 % | 7.3 % | 134 % | L = 4 um, VDS 0.15 V |
| `ihp-sg13g2` | pfet | 5.6 % | 7.5 % | 386 % | L = 4 um, VDS 0.15 V |

A device with a small margin to saturation should therefore be read at a VDS of the grid, or its gds and
gm/gds taken as rough. The table is printed by `python3 doc/runs/tables_drain.py KIT` at commit e7a2344.

`--plots` draws W = 5 um at the temperature nearest 27 C, the VDS nearest half the highest supply and VSB = 0
only. The timing against one ngspice process per length and bulk bias is in `doc/tables_benchmark.md`.
