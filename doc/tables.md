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

The tests compare the stored gm of both kits at tt and 27 C, at every width and length and all VDS with
VSB = 0, with a five-point difference of the stored current along VGS, wherever ID is above 1 nA, against a
limit of 5e-3. SECOND_GM

A second, separate ngspice run of one device (W = 5 um, L = 0.5 um, VDS = 0.6 V, VSB = 0, tt, 27 C) at the VGS
that the lookup gives for gm/ID = 15 takes gm, gds and gmb from central differences of 1 mV, and fT and the gate
capacitance from an AC run. fT is where the drain current over the gate current falls to 1, and the gate
capacitance is the imaginary part of the gate current at 10 MHz over omega. The limits are 2 % on gm/ID,
gm/gds, gmb/gm and cgg and 10 % on fT.

SECOND_TABLE

The table's fT is 5 to 7 % below the AC figure on every device while its cgg agrees within 0.2 %. The AC
drain current also carries the current of the gate-drain capacitance, which adds to gm in quadrature near fT,
and the table uses the usual gm / (2 pi cgg).

A third group of direct runs checks the temperatures and the bulk interpolation at the crossings. Each run
loads the kit's whole section at one process with `.temp` set, places one device per point (W = 5 um,
L = 0.5 um) and takes its channel current (drain less bulk terminal current) and gm/ID from a 1 mV central
difference. The points are both devices at the VGS of the 10 mV grid nearest gm/ID = 8 and 15, at a VSB
between two bulk points and at a VSB on one. On a bulk point the limit is 0.1 %, which tests that `option temp`
gives the same models as a fresh run at that temperature, and between two it is 1 %.

DIRECT_TABLE

The figures of the last three paragraphs are printed by `pytest -s tests/test_tables_second.py` at commit
CHECK_COMMIT, on the tables that `make tables` built at the same commit.

## Model behaviour seen in the tables

The sky130 pfet's gm/ID does not fall steadily with VSG. At W = 5 um, VSD = 0.9 V and tt it steps near
ID/W = 1e-8 A/um, and at L = 0.15 um it rises from 14.2 back to 15.3 between VSG = 0.41 V and 0.63 V. On the
SG13G2 pfet at long lengths and high VSD and VSB, leakage sets gm/ID below about 1 pA/um, where it dips to
about 1 and climbs back to the weak-inversion value. The lookup therefore takes the peak of gm/ID only where
ID/W is at least 1 pA/um, and refuses a value in a fold with the VGS values where it is met.

FOLDS_TABLE

A curve is one temperature, width, length, VDS and VSB, and its rise is counted from the peak of the whole
curve, the leakage points included. The lookups run over every curve of the table. The table is printed by
`python3 doc/runs/tables_folds.py build/tables/sky130A/tt.npz build/tables/ihp-sg13g2/tt.npz` at commit
CHECK_COMMIT, on the tables that `make tables` built at the same commit.

## Time

TIME_TEXT

## Not covered

The tables hold no noise, no junction capacitance and no sf or fs process. They do not cover the thick-oxide
or low- and high-threshold devices, widths below 0.5 um, more than one finger per instance, temperatures
other than those of the corners, or VSB above 1.0 V (sky130) and 0.8 V (SG13G2).

Between VDS points the lookup is linear. Near the edge of saturation that is coarse: against a sweep of VDS in
25 mV steps at tt, 27 C, W = 5 um, we saw ID off by up to 5.4 %, gm by up to 7.4 % and gds by up to 145 %
(nfet, L = 4 um, VDS = 0.15 V to 0.175 V), where gds falls by an order of magnitude between two grid points.
Read gds and gm/gds at a VDS of the grid where the margin to saturation is small. That sweep was a one-off
probe and its script is not in the repository. Between 10 mV VGS points the lookup is linear in ID, which put
ID up to 0.24 % off in moderate inversion in the direct runs above, where the lookup was first asked at the
VGS it gave for gm/ID = 15 rather than one of the grid.

`--plots` draws W = 5 um at the temperature nearest 27 C, the VDS nearest half the highest supply and VSB = 0
only. The timing against one ngspice process per length and bulk bias is in `doc/tables_benchmark.md`.
