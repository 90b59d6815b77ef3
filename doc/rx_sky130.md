# SKY130 receiver channel, first cut

This note gives the hand sizing of the SKY130 receiver channel in `blocks/rx/sky130/sizes.json`, the
equations behind it and the figures that the sign-off runs give after extraction. The schematic
(`rx_frontend.sch`) and the layout (`blocks/rx/layout/`) are both generated from that file.

## Circuit

The detector D1 is an n-well on the p-substrate, so light pulls `pd` down. We mirror the thesis's receiver:
the load sits between the filtered supply `vdd_f` and `pd`, and the reference input `pd_ref` carries a copy of
the load, the dummy well D2 and the threshold sink ITH.

- **Load.** ML is the thesis's low-impedance load (Section 2.2.2), a pMOS in its triode region. Its gate is not
  tied to `vss_rx` but to `vgl`, the gate of the diode-connected copy MLB that carries one bias unit. The
  channel conductance of ML is then a multiple of the transconductance of MLB, which the constant-gm bias
  holds near its nominal value over the corners. With the gate at `vss_rx` the conductance would follow the
  pMOS mobility and threshold, and the input swing and time constant with it. The triode load has no
  zero-current region, so the standing sink IB of the plan is left out. `pd` rests within 45 mV of `vdd_f`,
  where the nMOS pair has headroom, so no level-shift device MS is needed.
- **Threshold.** ITH sinks 0.9 of a bias unit from `pd_ref`, so `pd` crosses `pd_ref` when the photocurrent
  equals ITH. The first-stage pair compares the two, and ML and ML_ref see the same bias, so the decision point
  rests on the ratio ITH / I_REF and on matching.
- **First stage.** M1A/M1B with the poly loads R1A/R1B (high-resistance poly, 0.69 um wide) and a 120 uA
  tail. The pair's common-mode drop is a product of a poly resistor and a current set by a poly resistor, so it
  holds over the corners.
- **Second stage.** M2A/M2B on a 80 uA tail. M2A's drain is the node `xg`, fed by the source MS2 (80 uA) and a
  small bleed MBL. The diode MD on `xg` is a copy of M7 at M7's current density (thesis Section 3.4), so the
  current of M7 is eight times the current that the second stage leaves for MD. M2B's drain goes to `vdd_f`
  through R2B so that M2A and M2B see similar drain voltages.
- **Output.** M7 (16 fingers) against the current source M8 (32 fingers), both at L = 0.3 um. M8 is biased by a
  replica of the second stage at a quarter of its size (MS2R, MBLR, M2R, MT2R into MDR), so M8 carries eight
  times the current that MD carries when the second stage is balanced. The output therefore switches where
  the pair is balanced, and the charge and discharge currents are equal (thesis Section 3.4). The replica's
  pair device M2R has its gate on `o1c`, a copy of the first stage's balanced output level (R1C with one unit).
- **Bias.** One beta multiplier (MB1 to MB4 with RB, and the start-up MSP, MSN, MSS) gives the unit current of
  the `nb` mirrors (ITH, MLS, MPSN). MB5 copies it into MBT, a wider diode for the tails, whose lower overdrive
  leaves the tails more headroom at ss.
- **Supply filter.** MF, a wide pMOS in triode, feeds `vdd_f` from `vdd_rx`, and four 10 um x 10 um nMOS
  capacitors decouple it. M8, M8D and the capacitor MCB on M8's gate stay on `vdd_rx`.

## Hand calculation

The operating-point values come from `doc/runs/operating_point.spice` at tt, 1.8 V, 27 C, with the photocurrent
at I_TH, on the cell with one instance a finger. The bias unit I_REF is the current of one finger of MB1.

| Quantity | Equation | Source | Value |
| --- | --- | --- | --- |
| Reference unit | I = 2 / (u Cox (W/L) R^2) (1 - 1/sqrt(K))^2, K = 4 | beta multiplier, our derivation | 9.90 uA |
| Threshold | I_TH = (W_ITH / W_MB1) I_REF = 0.9 I_REF | mirror ratio | 9.20 uA |
| Load conductance | g_L = k (W/L)_ML (V_SG - V_T) = (W_ML / W_MLB) g_m,MLB | thesis Section 2.2.2, Eq. 2.12 and 3.5, mirrored | 0.46 mS |
| Detector capacitance | C_det = 625 um2 x 0.12 fF/um2 | Magic's n-well area capacitance | 75 fF |
| Input node | C_T = C_det + C_gg,M1A + wiring = 75 + 49 + about 20 fF | | about 145 fF |
| Input time constant | tau = C_T / g_L | thesis Section 3.2, Eq. 3.7 | 0.31 ns |
| Input swing | dV = (I_ph - I_TH) / g_L | thesis Section 3.2, Eq. 3.6 | +/- 22 mV |
| First-stage gain | A1 = g_m1 R1 = 0.91 mS x 7.59 kOhm | thesis Section 3.1 | 6.9 |
| First-stage drop | I_T1 / 2 x R1 | | 0.455 V |
| Second stage | g_m2 = 0.49 mS at 38 uA, full steering at about +/- 0.12 V on `o1a - o1b` | | |
| Output current | I_M8 = 16 I_M8D = 8 (I_S - I_T2 / 2 + I_BL) | replica | 349 uA at `dout` = 0.9 V |
| Charge and discharge | I_M8 - I_M7,min = I_M7,max - I_M8 = 8 I_T2 / 2 | thesis Section 3.4 | about 320 uA each |
| Output slew | 320 uA / (50 fF + device and wiring, about 50 fF) | | about 3 V/ns |

With `dout` at 0 V, M8 sees its full source-drain voltage and carries 385 uA. The supply current is then the
front end through MF (386 uA) plus M8D (23 uA) plus M8, 0.79 mA at tt. Every bias current follows the
reference, which moves with the threshold over the corners (`thresh.ith_ua` below is 0.91 of its tt value at
ss and 1.07 at ff), so the prediction is 0.72 mA at ss and 0.85 mA at ff.

## Saturation margins at ss

`doc/runs/margins.spice` prints |V_DS| - |V_DSAT| of every transistor at ss, 1.62 V, 85 C, with the
passives at their high corner, dark, at the threshold and at 20 uA. It runs on the cell with one instance a
finger, as extraction gives it. The lowest margins (V):

| Device | Dark | Threshold | 20 uA |
| --- | --- | --- | --- |
| MPSN | 0.076 | 0.078 | 0.079 |
| MLS | 0.096 | 0.098 | 0.099 |
| MB2 | 0.097 | 0.098 | 0.100 |
| MT2 | 0.114 | 0.106 | 0.132 |
| MT2R | 0.149 | 0.150 | 0.151 |
| M1B (first stage) | 0.302 | 0.237 | 0.154 |
| M1A (first stage) | 0.163 | 0.249 | 0.357 |

The first stage keeps at least 150 mV and every other transistor in saturation at least 76 mV. ML, ML_ref and
MF are in triode by design, MC and MCB are capacitors, MSN pulls the start-up node low, and M7 and M8 leave
saturation when `dout` is at a rail.

## Results after extraction

The table of every specification row, with its worst value, the corner where it falls and its status, is
`doc/results_sky130.md`. `make results KIT=sky130` makes it from the `spec/table.md` of a full sign-off run on a
clean tree, and names the commit, the command and the verdict of that run. The file must not be edited by hand.

The figures below come from `signoff run signoff/sky130.toml` on commit a2dc2ed (2026-12-21, verdict SIGNOFF
OPEN), and the run of `.ci/run` on a clean clone of commit c3a96e6 (2026-12-21, same circuit) gave the same
figures, on the netlists that Magic extracted from the layout with their capacitances. The specification's
corners are tt (1.8 V, 27 C), ss (1.62 V, 85 C, passives high), ff (1.98 V, -40 C, passives low), sf and fs
(1.8 V, 27 C).

Mismatch, 40 samples at tt: the threshold sigma is 1.37 uA (limit 1.6666 uA), and the PWD of the samples runs
from 0.03 % to 46.96 % of UI, with 8 samples above 15 %. The area of `rx_frontend` is 8098 um2 (limit
10,000 um2), D2 included, and `rx_channel` is 9839 um2.

Both faults are caught: the half-width ML gives 42.8 % to 100 % of UI on the pwd row at all five corners, and the
doubled M8 gives 0.92 mA to 1.12 mA on the supply_current row, over the limit at every corner but ss.

### Supply current with `dout` at 0 V

The bench `supply_dc` forces `dout` to 0 V and prints the receiver's supply current, dark and at 20 uA. Its
figures stand next to the hand prediction of the section above.

| Corner | Prediction (mA) | Dark (mA) | 20 uA (mA) |
| --- | --- | --- | --- |
| tt | 0.79 | 0.810 | 0.774 |
| ss | 0.72 | 0.728 | 0.698 |
| ff | 0.85 | 0.852 | 0.812 |
| sf | | 0.800 | 0.763 |
| fs | | 0.820 | 0.783 |

### Slope of PWD against the threshold

The bench `slope` runs the light of `prbs` twice in one deck, with an extra DC sink on `pd_ref` of -0.5 uA and
then +0.5 uA, which moves the input-referred threshold by about the same amount. The measure takes the signed PWD
of each run (mean light-on latency minus mean light-off latency) and prints its change per uA of shift. A higher
threshold delays the light-on edges and advances the light-off edges, so the slope of this channel is positive.
A run with a lost edge or a bit error gives no figure. The stretch row pwd_slope prints the slope at tt without a
limit, so that a change to the circuit that moves it shows in the table.

| Figure | tt |
| --- | --- |
| `slope.pwd_per_ua_pct` (% UI per uA) | 8.74 |
| `slope.pwd_per_ua_ps` (ps per uA) | 174.8 |
| `slope.pwd_signed_low_pct` (% UI, sink -0.5 uA) | -6.48 |
| `slope.pwd_signed_high_pct` (% UI, sink +0.5 uA) | 2.26 |

The figures come from `signoff sim signoff/sky130.toml slope --corner tt --samples 0` on the extracted netlists
of the first cut. They agree with the 176 ps per uA of the section on the threshold attempts, and the mean of the
two signed PWDs (-2.11 %) is close to the 2.10 % of `prbs.pwd_pct` at tt, with the light-off edges the later ones.

## Corner crossings

The specification holds the receiver to 1.62 V to 1.98 V and -40 C to 85 C at every process corner. CI runs
the grid of the five process corners at both ends of both ranges as the rows errors_crossings, pwd_crossings,
supply_current_crossings and threshold_crossings of `signoff/sky130.toml`. The passives against the transistors
(ss with passives low, ff with passives high) need corners that the locked rows must not see, so `make crossings`
runs them with the study configuration `doc/runs/crossings.toml`, outside CI.

The table comes from `make crossings` (`signoff sim doc/runs/crossings.toml prbs thresh supply_dc --corner
tt,ss,ff,sf,fs,ss_rlow,ff_rhigh --at temp=-40,85 --at vdd=1.62,1.98 --samples 0`) on the circuit of commit
6663eea, 2026-12-21. Each cell gives `prbs.pwd_pct` (% UI), `thresh.ith_ua` (uA) and `prbs.idd_ma` (mA). No run
lost a bit. Cells that miss a row are marked with an asterisk.

| Corner | -40 C, 1.62 V | -40 C, 1.98 V | 85 C, 1.62 V | 85 C, 1.98 V |
| --- | --- | --- | --- | --- |
| tt | 24.65\*, 7.92, 0.602 | 15.79\*, 8.68, 0.701 | 7.06, 11.19, 0.873 | 14.11, 11.96, 1.011\* |
| ss | 48.98\*, 6.67, 0.505 | 38.76\*, 7.28, 0.587 | 12.69, 9.24, 0.743 | 5.68, 9.84, 0.845 |
| ff | 4.28, 9.85, 0.738 | 4.31, 10.88, 0.870 | 33.07\*, 14.28, 1.036\* | 45.05\*, 15.57, 1.283\* |
| sf | 22.99\*, 8.06, 0.580 | 6.45, 9.19, 0.694 | 7.58, 11.23, 0.830 | 18.11\*, 12.34, 1.000 |
| fs | 27.49\*, 7.72, 0.616 | 19.96\*, 8.37, 0.707 | 5.72, 11.07, 0.901 | 10.80, 11.62, 1.023\* |
| ss, passives low | 3.16, 10.01, 0.741 | 8.23, 11.44, 0.937 | 35.86\*, 14.37, 0.997 | 67.06\*, 17.23, 1.407\* |
| ff, passives high | 54.67\*, 6.45, 0.477 | 29.19\*, 7.65, 0.550 | 19.08\*, 8.69, 0.700 | 9.34, 9.42, 0.784 |

The errors row holds at every crossing and is binding. The PWD misses at 10 of the 20 points of the grid and the
supply current at 4, so both crossing rows are stretch rows with `miss:` rows on `signoff/pending`. Both passives
crossings miss the PWD at their own supply and temperature.

The threshold runs from 6.45 uA to 17.23 uA. ITH is 0.9 of the beta multiplier's unit, which grows 1.44x to 1.52x
from -40 C to 85 C and goes as 1/R^2 with the poly sheet resistance. Every branch follows the same unit, so the
supply current misses at 85 C. At the sign-off corners the two effects nearly cancel, because ss (passives high)
is specified hot and ff (passives low) cold.

## Threshold and bias attempts

### Attempt 1: a VGS/R reference for every bias

- **Change.** The beta multiplier (MB2, RB) gave way to a self-biased VGS/R loop: MR1 (1 um / 2 um) sets
  `V(rx) = V_GS,MR1`, RB (high-resistance poly, 0.35 um x 100 um) turns it into a current, MR5 (1 um / 4 um)
  closes the loop through the diode MB3, and MCR (10 um x 10 um) on `ry` compensates it. MB4 and MB5 copy two
  units to `nb` and `nt` as before, so ITH, the tails and M8 all follow the new unit. The patch is
  `doc/runs/attempt_vgs_reference.patch` (on `sizes.json`).
- **Why.** A small device in strong inversion has a V_GS that barely moves with temperature, and the poly
  resistor's temperature coefficient is +0.05 %/K, so the current is flat in temperature and goes as 1/R instead
  of 1/R^2. The extra-high-resistance poly (2 kOhm/sq) was not used because its model computes the body through a
  voltage-dependent expression that drops the temperature coefficient in ngspice, so it would look flat in
  simulation but not on silicon.
- **The reference alone.** `doc/runs/reference_alone.spice` at ss, -40 C, 1.62 V gives 18.5 uA on `nt`, a
  start-up 483 ns after a 10 ns supply step, and on a slow supply sweep a start at 1.53 V and a stop at 1.40 V,
  with 18.6 uA and 18.5 uA at 1.62 V going up and down, so there is one operating point in the specified range.
  With MCR shrunk to 0.42 um x 0.5 um the same deck shows the loop oscillating at 15.8 uA peak to peak, which is
  why MCR is there.
- **Figures.** `make crossings` with the patch applied (and the layout that the generator drew for it, 8610 um2,
  6 rows). Over the grid of the five process corners the threshold spans 8.65 uA (ss, 85 C, 1.62 V) to
  11.93 uA (ff, -40 C, 1.98 V), the supply current stays at or under 0.990 mA, and the PWD holds at 16 of the 20
  points, against 10 for the first cut. But the PWD misses at the sign-off corners ss (27.46 %) and ff
  (16.59 %), which the first cut meets, and the supply current at ff is 0.990 mA against the 1.0 mA row. With the
  passives crossed the threshold spans 7.62 uA to 13.36 uA, and at ff with passives high, 85 C and 1.62 V the
  channel loses 4 bits.
- **Layout.** The generator's placement for the new device set raised the jitter at tt from 70 ps to 262 ps. The
  extracted netlist shows 4 fF more on `o1a` and 3 fF more on `o1b`, and 5.8 fF between `pd_ref` and `xg`.
  In reruns of the tt deck outside the repository, moving that coupling to ground only took the jitter to
  206 ps, and holding every bias node with a large ideal capacitor did not lower it (241 ps), so the loss lies
  in the signal path. Weighting `o1a`, `o1b`, `xg`, `pd`
  and `pd_ref` four to ten times in the placement's wire estimate brought it to 148 ps. The weights were not kept.
- **Verdict.** Not taken, because it loses two met rows.

### Attempt 2: the VGS/R reference for the threshold only

- **Change.** The first cut is kept whole, and a second loop of the same VGS/R form (MV1, MV5, RV, MV3, MV4,
  MV7, MVC and its own start-up MVP, MVN, MVS) feeds the diode MVD through MV6. ITH mirrors MVD instead of MB1,
  so only the threshold leaves the beta multiplier. The patch is `doc/runs/attempt_vgs_threshold.patch`.
- **Why.** Attempt 1 moved the whole chain onto the flat unit, which slowed ss at 85 C. Here the tails and M8
  keep the unit that speeds up when hot.
- **Figures.** `signoff sim doc/runs/crossings.toml prbs thresh supply_dc --corner tt,ss,ff,sf,fs --samples 0`
  with the patch applied (9215 um2, 6 rows), which also runs the grid of the crossing rows. The threshold spans
  8.66 uA to 11.99 uA over the grid, almost flat in temperature (ss 9.25 uA at -40 C and 8.66 uA at 85 C,
  1.62 V). The PWD misses at ss (26.98 %) and ff (20.50 %) at the sign-off corners, and the supply current still
  misses at 85 C (1.330 mA at ff, 1.98 V).
- **Layout.** This placement also raised the jitter at tt, to 219 ps, so part of the PWD above comes from the
  layout. To separate the two, the first cut's own ss and ff decks of the sign-off run were rerun outside the
  repository with an extra current on `pd_ref` that moves the threshold to that of the attempt (-0.58 uA at ss,
  +1.11 uA at ff). The PWD goes from 12.57 % to 18.87 % at ss and from 3.81 % to 12.38 % at ff, so the
  threshold alone loses the ss corner.
- **Verdict.** Not taken, because it loses the pwd row at ss.

### What the attempts show

The PWD of this channel moves 8.8 % of UI per uA of threshold shift at tt (measured for the mismatch issue),
and the first cut's own figures at ss and 85 C give 12.69 % at 9.24 uA (1.62 V) and 5.68 % at 9.84 uA
(1.98 V), about 12 % per uA with the supply change included. Both sets of runs put the point of least PWD
between 10 uA and 10.5 uA. The PWD row therefore needs the threshold within roughly 1.2 uA of that point, about
plus or minus 12 %, at every corner. A resistor-referenced current cannot give that, because the poly sheet
resistance alone spreads plus or minus 15 % over the kit's corners, and the sign-off corners pair passives high
with ss and passives low with ff, which puts the two ends of that spread exactly at the corners where the chain
is slowest and fastest. The first cut stays inside the window at the sign-off corners only because its
temperature and resistance terms cancel there.

The bias has the same problem. With every branch scaled by the unit, ss (85 C) needs at least the first cut's
0.909 of the tt unit to keep its PWD, and ff (-40 C) at most about 1.15 of it to stay under 1.0 mA, a ratio of
1.26 between the two. The beta multiplier gives 1.18 and the VGS/R unit 1.38.

So the crossings cannot be closed by the reference alone. The slope of PWD against threshold must come down
first, after which a VGS/R unit of plus or minus 15 % fits. The tt deck of the sign-off run, rerun outside the
repository with an extra sink of -1 uA, 0 and +1 uA on `pd_ref` and a 10 ps step, splits the 176 ps per uA
between the edges at the input node (`pd_ref - pd`, 87 ps per uA), the first stage (`o1a - o1b`, 32 ps more)
and the stages after it (57 ps more). The input node alone therefore acts as a time constant near 0.43 ns
rather than the 0.31 ns of the hand calculation. Until the slope comes down, the first cut stays as drawn and
the crossing misses are listed.

## Known misses and limits

- **Mismatch PWD.** The row pwd_mc is missed. Across mismatch samples the PWD grows about 8.5 % of UI per uA
  of threshold offset, because the slope of the input at the decision point is set by the input time constant
  and the later poles together. Meeting 15 % in every one of 40 samples needs a threshold sigma near 0.8 uA.
  The largest contributors are the output mirrors (M8D, MD) and the input pair.
- **Crossings.** The PWD misses at 10 of the 20 supply and temperature crossings and at both passives
  crossings, and the supply current at 4 crossings, all at 85 C (section on corner crossings). The reference
  alone cannot close them (section on threshold and bias attempts).
- **Start-up.** The beta multiplier settles about 100 ns to 150 ns after the supply ramps. The benches start
  from an operating point, so they do not see it.
- **Threshold bench.** A DC sweep's first point converged to a non-physical state in some mismatch samples, so
  `thresh` ramps the photocurrent at 10 uA/us in one transient.
- **Sensitivity at 10 uA.** The threshold sits near 10 uA, so a 10 uA peak never crosses it with margin and the
  stretch row prbs10u misses. The 800 Mb/s stretch row misses 8 bits at ss.
- **Threshold offset.** The threshold is about 1.2 uA above I_TH at tt, because the output balance comes from a
  replica at a quarter of the second stage's size. I_TH was set to 0.9 I_REF for that reason.
