# gm/ID tables

`lacrxsizer tables --kit KIT` sweeps the two standard-threshold transistors of a kit at tt, ss and ff and
writes one table per corner. The sizing commands read these tables through `lacrxsizer.lookup`.

## How a corner is simulated

Each corner is one ngspice process with one model load. The deck places one instance per device, finger
width and length, all on shared gate, drain and bulk nodes, and runs a nested `.dc` of VGS by VSB. VDS is
stepped by `alter` of the drain source between the runs, and each run writes one binary raw file. The pfet
nodes are driven through gain -1 sources from the nfet nodes, so one sweep covers both devices and every
voltage is stored as a magnitude with the source at 0 (VSG, VSD and VBS for the pfet). Lengths are set per
instance, never by `alter`, because `alter` of L breaks the rebinning of the sky130 models under their
`scale` option. Every run has one thread, and the corners of a kit run side by side (`--jobs`).

| kit | devices | models |
| --- | --- | --- |
| `sky130A` | `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` | the fet files of the `tt`, `ss` or `ff` section of `libs.tech/combined/sky130.lib.spice` |
| `ihp-sg13g2` | `sg13_lv_nmos`, `sg13_lv_pmos` | `libs.tech/ngspice/models/cornerMOSlv.lib`, sections `mos_tt`, `mos_ss`, `mos_ff`, with `psp103.osdi` and `psp103_nqs.osdi` |

The whole sky130 section reads every device family of the kit and takes about 8 s to load, so the deck reads
only its parameters and the files of `parameters_fet_PROCESS`, `models_global`, `models_fet` and
`corners/PROCESS.spice` (0.3 s). A test holds the drain current of an nfet and a pfet from these files equal to
that from the whole section at tt, ss and ff, and the single-device runs below load the whole section.

The supply and temperature of each corner are read from the locked limits file of the kit
(`signoff/sky130.limits.toml`, `signoff/sg13g2.limits.toml`).

| kit | corner | supply (V) | temperature (C) |
| --- | --- | --- | --- |
| `sky130A` | tt | 1.8 | 27 |
| `sky130A` | ss | 1.62 | 85 |
| `sky130A` | ff | 1.98 | -40 |
| `ihp-sg13g2` | tt | 1.2 | 27 |
| `ihp-sg13g2` | ss | 1.08 | 85 |
| `ihp-sg13g2` | ff | 1.32 | -40 |

## Grid

| axis | `sky130A` | `ihp-sg13g2` |
| --- | --- | --- |
| L (um) | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 | 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 |
| finger W (um) | 0.5, 1, 2, 4, 5, 10, 16 | 0.5, 1, 2, 4, 5, 10 |
| VDS (V) | 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.5 and the corner supply | 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9 and the corner supply |
| VSB (V) | 0, 0.2, 0.4, 0.6 | 0, 0.15, 0.3, 0.45 |
| VGS (V) | 0 to the corner supply in 10 mV | 0 to the corner supply in 10 mV |

The lengths hold every length of the SKY130 receiver up to 4 um (0.15, 0.5, 1, 2 and 4 um). The widths are
finger widths, because the sky130 models are binned by W and gm/ID at equal ID/W moves by up to 22 % between
W = 1 um and 10 um at the minimum length. The SG13G2 widths stop at 10 um, the top of the range that its model
file states. A sky130 table at tt holds 1,114,960 points and an SG13G2 table 511,104. With the three corners of a kit
run at once, `make tables` took 19 to 22 s per sky130 corner and 15 to 18 s per SG13G2 corner, 55 s for both
kits (commit 98c4cc1, 8 cores, load average about 1).

## Stored quantities

The arrays are named `ROLE_QUANTITY` (`nfet_gm`, `pfet_cgg`) with the axes width, length, VDS, VSB and VGS,
beside the axis arrays `width`, `length`, `vds`, `vsb` and `vgs`. A table is a plain `.npz` file, and numpy
reads it without the tool.

| quantity | unit | meaning |
| --- | --- | --- |
| `id` | A | drain current |
| `gm`, `gds`, `gmb` | S | terminal transconductance, output conductance and body transconductance |
| `cgg` | F | total gate capacitance, the intrinsic part plus overlap and fringe |
| `cgov` | F | the overlap and fringe part of `cgg` |

The lookup forms gm/ID, gm/gds, ID/W and fT = gm / (2 pi cgg) from these.

The sky130 subcircuit gives its BSIM4 instance source and drain resistance through `nrs` and `nrd`, and the
instance's own `gm`, `gds` and `gmbs` leave that resistance out. We save the instance's internal VGS and VDS
as well, take the source and drain drops from them, and store

    g_terminal = g / (1 + ((gm + gmb + gds) * Vdrop_source + gds * Vdrop_drain) / ID)

for each of the three conductances. The PSP instances of SG13G2 have no drops, so their values pass
unchanged. At W = 5 um, L = 0.15 um, VGS = 1.2 V and VDS = 0.9 V the correction is 4.2 %.

## Checks

The tests compare the stored gm of both kits at tt, at every width and length and all VDS with VSB = 0,
with a five-point difference of the stored current along VGS, wherever ID is above 1 nA. The largest
deviation is 3.0e-4 (sky130 nfet), 1.3e-4 (sky130 pfet), 1.4e-3 (SG13G2 nfet) and 6.0e-4 (SG13G2 pfet), against
a limit of 5e-3.

A second, separate ngspice run of one device (W = 5 um, L = 0.5 um, VDS = 0.6 V, VSB = 0) at the VGS that the
lookup gives for gm/ID = 15 takes gm, gds and gmb from central differences of 1 mV, and fT and the gate
capacitance from an AC run. fT is where the drain current over the gate current falls to 1, and the gate
capacitance is the imaginary part of the gate current at 10 MHz over omega. The limits are 2 % on gm/ID,
gm/gds, gmb/gm and cgg and 10 % on fT.

| kit | device | VGS (V) | gm/ID of the run | gm/gds table | gm/gds run | gmb/gm table | gmb/gm run | cgg table (fF) | cgg run (fF) | fT table (GHz) | fT run (GHz) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| `sky130A` | nfet | 0.7112 | 15.000 | 105.69 | 105.68 | 0.2127 | 0.2127 | 15.11 | 15.08 | 2.292 | 2.450 |
| `sky130A` | pfet | 1.0196 | 15.001 | 113.72 | 113.71 | 0.2612 | 0.2612 | 12.18 | 12.16 | 0.5107 | 0.5399 |
| `ihp-sg13g2` | nfet | 0.3421 | 14.995 | 26.44 | 26.44 | 0.1252 | 0.1252 | 17.84 | 17.84 | 2.178 | 2.347 |
| `ihp-sg13g2` | pfet | 0.4483 | 14.996 | 117.94 | 117.84 | 0.1869 | 0.1869 | 19.79 | 19.80 | 0.5572 | 0.5953 |

The table's fT is 5 to 7 % below the AC figure on every device while its cgg agrees within 0.2 %. The AC
drain current also carries the current of the gate-drain capacitance, which adds to gm in quadrature near fT,
and the table uses the usual gm / (2 pi cgg). The figures above are printed by
`pytest -s tests/test_tables_second.py` at commit f3a3e9a, on the tables that `make tables` built at commit
98c4cc1 (the deck and the stored values have not changed between them).

## Lookup

`lookup.load(PATH)` reads a table and its sidecar and refuses a pair whose checksum does not match, so a
table that was replaced without its sidecar is never read. `Table.lookup(device, quantity, l=, w=, vds=, vsb=,
vgs= or gm_id=)` returns one value.

- L and W must be lengths and widths of the table (within 1 nm). A value between two of them is an error,
  not the nearer one.
- VDS and VSB are interpolated linearly between grid values, and VGS along its 10 mV grid.
- By gm/ID, the curve is read on its branch from its peak up to the supply, the peak taken where ID/W is at
  least 1 pA/um. A value outside that branch is an error, and so is a value that the branch meets more than
  once.
- A point outside the grid is always an error, never an extrapolation.

The quantities are those stored, `gm_id`, `gm_gds`, `id_w`, `ft` and `vgs`.

## Model behaviour seen in the tables

The sky130 pfet's gm/ID does not fall steadily with VSG. At W = 5 um, VSD = 0.9 V and tt it steps near
ID/W = 1e-8 A/um, and at L = 0.15 um it rises from 14.2 back to 15.3 between VSG = 0.41 V and 0.63 V. On the
SG13G2 pfet at long lengths, VSD = 1.2 V and VSB = 0.45 V, leakage sets gm/ID below about 1 pA/um, where it
dips to about 1 and climbs back to the weak-inversion value. The lookup therefore takes the peak of gm/ID only
where ID/W is at least 1 pA/um, and refuses a value in a fold with the VGS values where it is met.

| table | device | curves | curves that rise above their peak | largest rise | median rise | lookups at gm/ID 5, 10, 15, 20 | refused |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sky130A tt | nfet | 3080 | 0 | - | - | 12320 | 0 |
| sky130A tt | pfet | 3080 | 1968 | 1.22 | 0.11 | 12320 | 297 |
| ihp-sg13g2 tt | nfet | 2112 | 0 | - | - | 8448 | 0 |
| ihp-sg13g2 tt | pfet | 2112 | 15 | 32.97 | 30.79 | 8448 | 0 |

A curve is one width, length, VDS and VSB, and its rise is counted from the peak of the whole curve, the
leakage points included. The lookups run over every curve of the table. The table is printed by
`python3 doc/runs/tables_folds.py build/tables/sky130A/tt.npz build/tables/ihp-sg13g2/tt.npz` at commit 98c4cc1,
on the tables that `make tables` built at the same commit.

## Not covered

The tables hold no noise, no junction capacitance and no sf or fs corner. They do not cover the
thick-oxide or low- and high-threshold devices, widths below 0.5 um, more than one finger per instance, or
VSB above 0.6 V (sky130) and 0.45 V (SG13G2). `--plots` draws W = 5 um at the VDS nearest half the supply and
VSB = 0 only. The timing against one ngspice process per length and bulk bias is in `doc/tables_benchmark.md`.
