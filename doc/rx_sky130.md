# SKY130 receiver channel

This note gives the hand sizing of the SKY130 receiver channel in `blocks/rx/sky130/sizes.json`, the
equations behind it and the figures that the sign-off runs give after extraction. The schematic
(`rx_frontend.sch`) and the layout (`blocks/rx/layout/`) are both generated from that file. The circuit
described here is the second cut. It replaced the first cut's replica-biased current output with a three-stage
buffer and an inverter output, because the mismatch study below showed that the output stage set most of the
threshold spread (section on mismatch and the slope of PWD).

## Circuit

The detector D1 is an n-well on the p-substrate, so light pulls `pd` down. We mirror the thesis's receiver:
the load sits between the filtered supply `vdd_f` and `pd`, and the reference input `pd_ref` carries a copy of
the load, the dummy well D2 and the threshold sink ITH.

- **Load.** ML is the thesis's low-impedance load (Section 2.2.2), a pMOS in its triode region. Its gate is not
  tied to `vss_rx` but to `vgl`, the gate of the diode-connected copy MLB that carries one bias unit, so the
  channel conductance of ML is a multiple of the transconductance of MLB, which the constant-gm bias holds near
  its nominal value over the corners. The triode load has no zero-current region, so the standing sink IB of
  the plan is left out. `pd` rests within 45 mV of `vdd_f`, where the nMOS pair has headroom, so no level-shift
  device MS is needed.
- **Threshold.** ITH sinks 1.11 bias units from `pd_ref`, so `pd` crosses `pd_ref` when the photocurrent equals
  ITH. ML and ML_ref see the same bias, so the decision point rests on the ratio ITH / I_REF and on matching.
  ITH is set above half of the 20 uA peak because the PWD at tt is least with the threshold near 11 uA rather
  than 10 uA, the light-on and light-off edges of the input not being alike.
- **First stage.** M1A/M1B (six fingers of 5 um / 0.5 um each) with the poly loads R1A/R1B (high-resistance
  poly, 2.85 um wide) on a 240 uA tail. The pair's common-mode drop is a product of a poly resistor and a
  current set by a poly resistor, so it holds over the corners. The wide resistors keep their mismatch small.
- **Second stage, the equalizer.** M2A/M2B with the poly loads R2A/R2B, and each source on its own 50 uA tail
  (MT2A, MT2B). RS joins the two sources, and the MOS capacitors CSA and CSB hold each source to `vss_rx`. At
  low frequency RS degenerates the pair and its gain is gm2 R2 / (1 + gm2 RS / 2). Above the zero of RS with
  the capacitors the degeneration is shorted and the full gain gm2 R2 returns, so the stage takes up part of
  the input's time constant. This is the lever on the slope of PWD
  against threshold offset (below): a faster edge at the decision moves less for the same offset. The two
  capacitors to `vss_rx` act on the differential signal as one floating capacitor of half their value, and
  they need no floating MOS device. Their gates sit at 0.27 V to 0.49 V, near the nMOS threshold, so their
  capacitance moves with supply and temperature (design review R3-6).
- **Third stage.** M3A/M3B on a 160 uA tail with the pMOS mirror MPA/MPB turn the differential signal into the
  single node `x2`, which swings close to both rails. MPA and MPB are short (0.15 um) so that their
  source-gate voltage leaves M3A and M3B in saturation at balance at the sign-off corners. Cold and at 1.62 V
  they fall into triode, and the stage's gain drops (design review R3-2 and R3-5).
- **Output.** Two inverters, MI1N/MI1P on `x2` and M7/M8 on `x3`, drive `dout`. They run from `vdd_rx`,
  beside the front end's filtered supply. The buffer gain ahead of them divides their trip-point offsets, so at
  tt the decision point is set by the first stage and ITH and not by the inverters. The third stage's balanced
  level is no replica of the first inverter's trip point, so over the supply and temperature range their
  difference moves the threshold (design review R3-2).
- **Bias.** One beta multiplier (MB1 to MB4 with RB, and the start-up MSP, MSN, MSS) gives the unit current of
  the `nb` mirrors (ITH, MLS). MB5 copies two units into MBT, the diode of the tails. MB1 to MB4 are drawn at
  L = 4 um so that their mismatch moves the unit, and with it ITH, by little.
- **Supply filter.** MF, a wide pMOS in triode, feeds `vdd_f` from `vdd_rx`, and four 10 um x 10 um nMOS
  capacitors decouple it. The two inverters stay on `vdd_rx`.

The layout generator places the devices by group. The nets of the fast path (`x2`, `x3`, `dout`, `ma`, and
`o1a`, `o1b`, `o2a`, `o2b`) carry weights in `sizes.json` (`net_weights`) that count their length more in the
placement's wire estimate. Without them the generator ran `x2` beside the tail bias `nt` (9 fF), and the
rail-to-rail swing of `x2` kicked every tail. At tt that gave 81 ps of jitter and a PWD of 7.7 %, against 25 ps
and 3.0 % with the weights (attempts A and D below).

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| `pd` | input | the detector node: D1's n-well, ML's drain and M1A's gate; light pulls it down |
| `pd_ref` | input | the reference node: D2, ML_ref, ITH and M1B's gate; no connection is needed outside the cell |
| `dout` | output | CMOS data output on `vdd_rx`, high while the photocurrent is above the threshold; specified load 50 fF |
| `vdd_rx` | supply | the receiver's own supply, 1.62 V to 1.98 V; feeds the output inverters and, through MF, `vdd_f` |
| `vss_rx` | ground | the receiver's ground, tied to the guard rings and the substrate taps |

`rx_channel` adds the detector D1 on `pd` and has the same ports.

## How the channel maps onto the specification's parts

| Part of the plan | Devices | Notes |
| --- | --- | --- |
| detector and dummy | D1, D2 | n-wells of 25 um x 25 um |
| input load | ML, ML_ref, MLB, MLS | pMOS in triode with a replica-biased gate, the thesis's low-impedance load |
| level shift MS | none | `pd` rests within 45 mV of `vdd_f`, and the nMOS pair keeps 146 mV of saturation margin at ss without it |
| standing sink IB | none | the triode load has no zero-current region, so it does not need one |
| threshold ITH | ITH | 1.11 bias units on `pd_ref` |
| buffer | M1A/M1B, M2A/M2B, M3A/M3B | resistor-loaded pair, RC-degenerated pair (equalizer), pair with mirror load |
| output stage | MI1N/MI1P, M7/M8 | two inverters in place of the plan's M7 with a mirrored current-source load M8 |
| bias | MB1 to MB5, MBT, MSP, MSN, MSS, RB | beta multiplier and its mirrors |
| supply filter | MF, MC | pMOS in triode and nMOS capacitors on `vdd_f` |

The plan's output stage (M7 with a mirrored current-source load, its switching point set by a replica of the
second stage) was the first cut. Its offsets sit behind a current gain of only about 3 from the photocurrent
to the output diode, and they made 54 % of the threshold variance (section on mismatch). The inverter output
behind the third stage removes them and the 0.35 mA of standing output current. Equal charge and
discharge currents, which the plan's output gave, are replaced by the inverters' own drive. The PWD at the
five corners stays within the row (results below). With the output, the plan's rule that the last buffer
stage's balanced level is a replica of the output's switching point is lost (design review R3-2).

## Hand calculation

The operating-point values come from `doc/runs/operating_point.spice` at tt, 1.8 V, 27 C, with the photocurrent
at ITH, on the cell with one instance a finger. The bias unit I_REF is the current of one finger of MB1.

| Quantity | Equation | Source | Value |
| --- | --- | --- | --- |
| Reference unit | I = 2 / (u Cox (W/L) R^2) (1 - 1/sqrt(K))^2, K = 4 | beta multiplier, our derivation | 9.73 uA |
| Threshold sink | I_TH = (W_ITH / W_MB1) I_REF = 1.11 I_REF | mirror ratio | 11.2 uA |
| Load conductance | g_L = k (W/L)_ML (V_SG - V_T) = (W_ML / W_MLB) g_m,MLB | thesis Section 2.2.2, Eq. 2.12 and 3.5, mirrored | 0.454 mS |
| Detector capacitance | C_det = 625 um2 x 0.12 fF/um2 | Magic's n-well area capacitance | 75 fF |
| Input node | C_T = C_det + C_gg,M1A / 2 + Miller of C_gd,M1A + wiring | | about 150 fF |
| Input time constant | tau = C_T / g_L | thesis Section 3.2, Eq. 3.7 | about 0.33 ns |
| Input swing | dV = (I_ph - I_TH) / g_L | thesis Section 3.2, Eq. 3.6 | +/- 22 mV |
| First-stage gain | A1 = g_m1 R1 = 1.69 mS x 3.67 kOhm | thesis Section 3.1 | 6.2 |
| First-stage drop | I_T1 / 2 x R1 | | 0.456 V |
| Second stage, high frequency | A2 = g_m2 R2 = 0.726 mS x 5.94 kOhm | | 4.3 |
| Second stage, DC | A2 / (1 + g_m2 RS / 2), RS = 3.83 kOhm | source degeneration | 1.8 |
| Equalizer zero | tau_z = RS C_S / 2, C_S = 410 fF on each source | grounded capacitors act as C_S / 2 across RS | 0.79 ns |
| Equalizer pole | tau_p = tau_z / (1 + g_m2 RS / 2) | | 0.33 ns |
| Supply current | tails 248 + 96 + 162 uA, bias about 40 uA, output switching | | 0.63 mA at balance |

The review's AC runs put the input pole at 279 MHz at tt (0.57 ns), so the hand figure misses part of the
capacitance on `pd` (R3-8). The equalizer's zero lies above the input time constant because it also takes up the pole of the first stage's
loads and the wiring on `o1a` and `o1b`. A DC sweep of the same netlist gives 5.7 for the first stage and 1.6 for
the second at the balance point, so the first two stages give about 9 from `pd - pd_ref` to `o2b - o2a`. The
review found the third stage's gain between 1.1 and 7.9 over the supply and temperature crossings (R3-2).

Every tail follows the reference, so the supply current follows the unit. The sign-off run gives 0.62 mA at ss
and 0.69 mA at ff, against 0.67 mA at tt.

## Saturation margins at ss

`doc/runs/margins.spice` prints |V_DS| - |V_DSAT| of every transistor at ss, 1.62 V, 85 C, with the
passives at their high corner, dark, at the threshold (11 uA) and at 20 uA. The lowest margins of the transistors
that must be saturated (V):

| Device | Dark | Threshold | 20 uA |
| --- | --- | --- | --- |
| MB2 | 0.071 | 0.069 | 0.068 |
| MLS | 0.074 | 0.073 | 0.072 |
| MT2A | 0.081 | 0.114 | 0.150 |
| MT2B | 0.151 | 0.110 | 0.080 |
| MT3 | 0.100 | 0.175 | 0.194 |
| M1A (first stage) | 0.146 | 0.243 | 0.328 |
| M1B (first stage) | 0.306 | 0.234 | 0.170 |
| M3A | 0.295 | 0.176 | 0.041 |

ML, ML_ref and MF are in triode by design, MC, CSA and CSB are capacitors, MSN pulls the start-up node low, M3B
leaves saturation when `x2` is pulled to a rail, and the inverters switch. M1A keeps 146 mV in the dark, 4 mV
under the plan's 150 mV for the first stage, and every other transistor in saturation keeps at least 68 mV, apart from M3A at 20 uA (41 mV), where the third stage
is fully switched and its margin does not matter.

## Results after extraction

The table of every specification row, with its worst value, the corner where it falls and its status, is
`doc/results_sky130.md`. `make results KIT=sky130` makes it from the `spec/table.md` of a full sign-off run on a
clean tree, and names the commit, the command and the verdict of that run. The file must not be edited by hand.
The specification's corners are tt (1.8 V, 27 C), ss (1.62 V, 85 C, passives high), ff (1.98 V, -40 C, passives
low), sf and fs (1.8 V, 27 C).

In that run every binding row is met. The PWD is largest at ff (10.8 % of UI), where the threshold sits lowest
(9.5 uA against 11.0 uA at tt). The worst of the 40 mismatch samples at tt has 13.9 % of UI, and the threshold
sigma is 0.80 uA. The supply current is at most 0.69 mA, and the area of `rx_frontend` is 8811 um2. The jitter
rows give the larger of the peak-to-peak spreads of the light-on and of the light-off latencies, in a transient
without device noise. The duty-cycle part is held by the PWD row, and random jitter is not included. The
800 Mb/s stretch row is met at all five corners. The 10 uA stretch row still misses, because the threshold lies
above 10 uA.

Both faults are caught. The half-width ML gives 37.6 % to 55.7 % of UI on the pwd row at all five corners. The
half-width tail diode MBT doubles every tail and gives 0.90 mA to 1.27 mA on the supply_current row, over the
limit at four of the five corners.

The bench `supply_dc` forces `dout` to 0 V. Dark, the supply current is 0.54 mA to 0.61 mA over the corners. Lit,
the output inverter's pMOS drives its full current into the forced node, so the figure (1.08 mA to 1.68 mA)
measures that short and not the receiver. The first cut's current-source output made this bench meaningful. It
is kept as a stretch row.

## Mismatch and the slope of PWD

The PWD of a mismatch sample is close to its threshold offset times the slope of PWD against threshold, plus the
PWD of the nominal channel. A row of 15 % in every one of 40 samples, whose worst lies near 2.5 sigma, therefore
needs slope x sigma under about 5 % of UI. The first cut had 8.8 % per uA and 1.37 uA, so 12 %.

### The threshold sigma

`make offsets KIT=sky130` (`lacrxsizer/offsets.py`) splits the threshold sigma over the devices. It moves the
threshold voltage of every finger of one device by +/-2 mV (a resistor's body by +/-1 %), finds the threshold
in a DC sweep of the extracted netlist at tt, and weights each sensitivity with the kit's mismatch sigma of that
device (A_VT / sqrt(W L) per finger, with the kit's geometry factor for the nfet, and the body and head terms of
the poly resistors).

| Group | First cut (uA) | Second cut (uA) |
| --- | --- | --- |
| input pair (M1A, M1B) | 0.79 | 0.64 |
| first cut's output stage, fold and replica (MD, M8D, M7, M8, MS2R, MDR, M8S, MS2 and the rest) | 1.05 | |
| second cut's third stage and first inverter (MPA, MPB, M3A, M3B, MT3, MI1N, MI1P) | | 0.31 |
| bias (MB1 to MB5, MBT, RB) | 0.41 | 0.31 |
| first-stage loads and tail (R1A, R1B, MT1) | 0.31 | 0.11 |
| second stage | 0.21 | 0.23 |
| input loads and ITH (ML, ML_ref, MLB, MLS, ITH) | 0.16 | 0.13 |
| root sum of squares | 1.43 | 0.83 |

Each group is the root sum of squares of its devices in `doc/runs/offsets_first_cut.md` (made at commit 1cc8577
on the first cut's extraction) and `doc/offsets_sky130.md` (made at commit 5acb62e on the second cut's). The
split predicts 1.43 uA for the first cut, against 1.37 uA from the 40 samples of its sign-off run, and 0.83 uA
for the second cut, against 0.80 uA.

The first cut's output stage (M7 against a mirrored current source M8, biased by a replica of the second stage)
compares currents behind a current gain of only about 3 from the photocurrent. The offsets of its small mirror
devices (MD and M8D at 1 um / 0.3 um) therefore reached the input almost unscaled. In the second cut the
decision is taken by a pair with a mirror load after a gain of about 9, so every device behind the first stage
is divided by it, and the input pair is left as the largest term.

### The slope

The bench `slope` prints the slope at tt as the stretch row pwd_slope. To split it over the stages,
`python3 doc/runs/slope_split.py build/signoff/sky130/spec/prbs/tt/run.sp` reruns the tt deck of a sign-off run
with a 10 ps step and an extra sink of -0.5 uA and +0.5 uA on `pd_ref`, and takes the signed PWD at the zero
crossing of each differential node (`pd_ref - pd`, `o1a - o1b`, `o2b - o2a`), at `x2` = 0.85 V and at `dout` =
0.9 V. The second cut's column is its output on the tt deck of this circuit. The first cut's column comes from the
same method with sinks of -1 uA and +1 uA in the crossings issue (section on the threshold and bias attempts).

| Node | First cut (ps per uA) | Second cut (ps per uA) |
| --- | --- | --- |
| input, `pd_ref - pd` | 87 | 108 |
| first stage, `o1a - o1b` | 119 | 130 |
| second stage, `o2b - o2a` | | 94 |
| third stage, `x2` | | 102 |
| `dout` | 176 | 112 |

A linear chain adds the time constant of each stage to the slope (about 0.2 ps per uA for every ps of time
constant at a 20 uA peak), which is what the first cut shows: the input gave half and the stages after it the
other half. In the second cut the equalizer takes 36 ps per uA off, so `o2b - o2a` is faster than the input
itself, and the third stage and the inverters add only 18 ps per uA. The input node is slower than in the first
cut (108 against 87 ps per uA) because the larger input pair adds capacitance on `pd`.

### The trade

Each step below was run with `doc/runs/prototype.py` on a sizes file in `doc/runs/prototype/` (commit f4d3ca8),
at tt, on a netlist with one instance a finger and fixed capacitors in place of the wells and the wiring, so its slopes are
lower than after extraction (92 against 112 ps per uA for the chosen point). Sigma is the split's prediction.

| Step | Change | Slope (ps/uA) | Sigma (uA) | Product (ps) | Jitter (ps) | Supply (mA) |
| --- | --- | --- | --- | --- | --- | --- |
| 00 | first cut | 194 | 1.41 | 274 | 118 | 0.82 |
| 01 | a pair with a mirror load (the later third stage) and two inverters in place of the replica-biased output | 191 | 0.91 | 173 | 39 | 0.36 |
| 02 | first-stage tail 240 uA with half the load resistance, mirror-load stage tail 160 uA | 155 | 1.00 | 155 | 20 | 0.55 |
| 03 | mirror at 0.15 um, so the pair under it no longer falls into triode | 135 | 1.14 | 154 | 17 | 0.55 |
| 04 | a resistor-loaded stage ahead of the mirror-load stage | 135 | 0.98 | 133 | 17 | 0.65 |
| 05 | RC degeneration (ideal 200 fF) in the first stage | 73 | 1.56 | 114 | 7 | 0.65 |
| 06 | as 05, with wide first-stage loads, MOS capacitors to ground and larger bias devices | 101 | 1.23 | 123 | 7 | 0.64 |
| 07 | degeneration moved to the second stage, two 5 um x 5 um capacitors on each source | 92 | 0.96 | 88 | 7 | 0.64 |
| 08 | as 07, three capacitors on each source | 78 | 0.96 | 75 | 24 | 0.64 |
| 09 | as 08, RS 10 um long instead of 7 um | 62 | 1.00 | 62 | 43 | 0.64 |
| 10 | as 07, input pair of six fingers instead of four | 109 | 0.81 | 88 | 7 | 0.64 |
| 11 | as 08, input pair of six fingers (chosen) | 92 | 0.81 | 74 | 24 | 0.64 |

What the steps show:

- **Gate area against capacitance.** A larger input pair lowers its own offset and adds capacitance on `pd`, so
  the slope rises in proportion (07 to 10). The product stays the same, because slope x sigma of the input pair
  is close to C_T x sigma(V_OS) / I_peak whatever the load. The pair was made larger anyway because the
  equalizer recovers part of the slope (11).
- **Stage gain against delay.** Degeneration in the first stage (05) equalizes the input best, but its low DC
  gain lets the offsets of every later stage through (sigma 1.56 uA). In the second stage (07) the first stage
  keeps its full gain of 6 ahead of it, and the offsets behind it stay small.
- **Equalization against jitter.** More boost lowers the slope (07 to 09), but over-equalized edges carry
  intersymbol interference, and the jitter grows from 7 ps to 43 ps. Step 08 is the point taken.
- **Current against the 1 mA row.** The inverter output frees the 0.35 mA of standing output current, and part
  of it goes into the first stage and the mirror-load stage (02). The chosen point draws 0.64 mA at tt in the prototype, 0.67 mA
  after extraction, and 1.02 mA at the worst crossing (ff, 85 C, 1.98 V).

### The samples

![Signed PWD of each mismatch sample against its threshold offset](pwd_mc_sky130.svg)

The plot (`doc/pwd_mc_sky130.svg`) is generated by `python3 -m lacrxsizer.samples plot` from the two sample tables
named below, with the command given in the README. It shows each sample's signed PWD against its threshold offset
from the set's mean. The first cut's samples (`doc/runs/samples_first_cut.csv`,
from the sign-off run of commit fff8c4e) lie on a line of about 10 % of UI per uA with 1.37 uA of spread. The
second cut's (`doc/runs/samples_second_cut.csv`, from the sign-off run of the circuit of commit 4ff2f27) lie on
one of 5.9 % per uA, through -2.1 % at zero offset, with 0.80 uA of spread, so all 40 stay inside 15 %. Its
worst sample sits 2.6 uA above the mean (3.2 sigma) at 13.9 %. That margin is thin: the review puts the
chance that another set of 40 seeds fails near 13 % (R3-9). The nominal PWD of -2.1 % helps this sample.

## Design attempts after extraction

The chosen prototype point was drawn and extracted several times before the layout was settled. Each run below
is `signoff sim signoff/sky130.toml` on a copy of the tree with the change named, after `make schematics netlists
layout`. Slopes are from the `slope` bench at tt, the mismatch figures from `prbs` and `thresh` with
`--samples 40` at tt.

| Attempt | Change against commit 4ff2f27 | Area (um2) | Slope (% UI/uA) | Jitter at tt (ps) | PWD at tt, ff (% UI) | pwd_mc (% UI) | Sigma (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A | no placement weights, MT1 and MT3 at 5 um fingers | | 6.44 | 81 | 7.7, 15.7 | | |
| B | weights twice as large, MT1 and MT3 at 5 um fingers | 10009 | 5.97 | 30 | 2.1, 10.6 | 11.1 | 0.87 |
| C | as B, four capacitor fingers on each source | 9475 | 4.93 | 99 | 4.1 | | |
| D | the committed circuit | 8811 | 5.58 | 25 | 3.0, 10.8 | 13.9 | 0.80 |
| E | four capacitor fingers on each source | 8589 | 5.17 | 60 | 3.5 | 11.9 | 1.01 |
| F | as E, input pair of eight fingers | 8886 | 6.29 | 49 | 2.8 | 12.5 | 0.66 |
| G | pMOS equalizer capacitors to `vdd_f` (two fingers of 5 um x 5 um), MB3 to MB5 at L = 2 um, R1A/R1B 30 um, MSN 5 um | 8238 | 7.47 | 69 | 1.5, 11.1 | | |
| H | as G, input pair of eight fingers, R2A/R2B 14 um | 8402 | 8.56 | 35 | 1.1, 7.6 | | |

- **A** missed the pwd row at ff. The placement ran `x2` beside the tail bias `nt`, and the 9 fF between them
  kicked every tail at each edge. The weights on the fast nets (section on the circuit) fixed it.
- **B** met the rows that were run but went over the area row by 9 um2, because the larger weights spread the
  placement.
- **C** and **E** equalize more. The slope falls, but the jitter rises to between 60 ps and 99 ps. The jitter
  row with the register file active (100 ps) is not built yet, and this margin is kept for it.
- **F** trades slope for sigma at the same product and 300 um2 more.
- **G** and **H** take up the design review's headroom and equalizer findings (R3-5, R3-6). Both keep the
  rows at the five corners, and H centers the threshold better at ff, but the slope rises to 7.5 % and 8.6 % per
  uA and G's jitter to 69 ps. With the same sigma a sample at 2.5 sigma would lie near 15 % or above, so their
  40 samples were not run. They were not taken, and the findings stay open.
- **D** is the committed circuit. Its figures come from the full sign-off run of the results table.

Sigma from 40 samples is itself uncertain by about 11 % (one standard error), and every change of the layout
renumbers the instances and so draws new samples. The product of slope and the split's predicted sigma is the
steadier guide, and it is what the trade above minimizes.

## Extraction with wire resistance

The sign-off figures come from Magic's extraction with capacitance only (`parasitics = "c"`, the default). One run
with `parasitics = "rc"` in `[library]` of a copy of `signoff/sky130.toml` was started on the circuit of commit
4ff2f27 (`make signoff KIT=sky130` in that copy, 8 cores shared with other runs). The extracted netlist of
`rx_channel` grew to 9726 resistors. One 291 ns `prbs` run took about 1100 s, against about 20 s with "c" on the
same machine, so the whole run (about 160 decks) would take many hours on two cores. The run was stopped after the
five corners of `prbs` and three mismatch samples. Samples 20 and 40, the worst two of the "c" run, were rerun
from the same decks by hand.

| Corner | PWD, c / rc (% UI) | Jitter, c / rc (ps) | Supply, c / rc (mA) | Delay, c / rc (ns) |
| --- | --- | --- | --- | --- |
| tt | 2.98 / 0.08 | 24.5 / 24.8 | 0.670 / 0.634 | 1.35 / 1.52 |
| ss | 0.89 / 1.48 | 10.4 / 10.0 | 0.619 / 0.553 | 1.70 / 1.90 |
| ff | 10.85 / 7.62 | 35.5 / 41.4 | 0.694 / 0.654 | 1.06 / 1.22 |
| sf | 5.93 / 2.10 | 34.2 / 34.6 | 0.661 / 0.626 | 1.35 / 1.53 |
| fs | 0.53 / 2.30 | 15.2 / 13.2 | 0.679 / 0.642 | 1.36 / 1.54 |

The "c" figures are those of the sign-off run of the results table (same circuit). No bit was lost in either.

The wire resistance delays the output by about 0.17 ns and moves the signed PWD by about +3 % of UI at tt, sf
and fs and at ff (from -2.98 % to -0.08 % at tt), and the supply current falls by about 5 %. The mismatch
samples cannot be compared one by one, because the "rc" netlist orders its instances differently, so a seed draws
a different set of threshold shifts: samples 20 and 40 gave a signed PWD of -3.3 % and +1.9 % with "rc", against
+13.9 % and -11.5 % with "c". Whether pwd_mc holds with "rc" is therefore not known without its 40 samples. CI
keeps "c", because "rc" cannot end within 60 minutes on two cores, and every figure of this note is from the
"c" extraction.

## Corner crossings

The specification holds the receiver to 1.62 V to 1.98 V and -40 C to 85 C at every process corner. CI runs
the grid of the five process corners at both ends of both ranges as the rows errors_crossings, pwd_crossings,
supply_current_crossings and threshold_crossings of `signoff/sky130.toml`. The passives against the transistors
(ss with passives low, ff with passives high) need corners that the locked rows must not see, so `make crossings`
runs them with the study configuration `doc/runs/crossings.toml`, outside CI. After the design review (R3-3) the
study also runs 1.8 V.

The table comes from `make crossings` (`signoff sim doc/runs/crossings.toml prbs thresh supply_dc --corner
tt,ss,ff,sf,fs,ss_rlow,ff_rhigh --at temp=-40,85 --at vdd=1.62,1.8,1.98 --samples 0`) on the circuit of commit
4ff2f27. Each cell gives `prbs.pwd_pct` (% UI), `thresh.ith_ua` (uA) and `prbs.idd_ma` (mA), and the bits lost
where there are any. Cells that miss a row are marked with an asterisk.

| Corner | -40 C, 1.62 V | -40 C, 1.8 V | -40 C, 1.98 V | 85 C, 1.62 V | 85 C, 1.8 V | 85 C, 1.98 V |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 11.95, 9.81, 0.522 | 17.66, 9.14, 0.545\* | 23.47, 8.27, 0.570\* | 13.14, 12.72, 0.726 | 7.47, 12.45, 0.773 | 0.75, 11.74, 0.801 |
| ss | 28.62, 8.78, 0.445\* | 32.79, 8.04, 0.487\* | 37.21, 7.39, 0.502\* | 0.89, 10.85, 0.619 | 5.58, 10.58, 0.656 | 10.51, 10.16, 0.677 |
| ff | 4.80, 11.65, 0.616 | 3.10, 10.81, 0.660 | 10.85, 9.46, 0.694 | 26.38, 14.74, 0.854\* | 25.82, 15.35, 0.979\* | 14.71, 14.11, 1.021\* |
| sf | 6.68, 11.09, 0.495 | 18.61, 9.35, 0.540\* | 30.54, 6.69, 0.567\* | 7.42, 12.21, 0.697 | 4.54, 12.28, 0.763 | 2.96, 11.38, 0.796 |
| fs | 10.23, 9.73, 0.533 | 14.99, 9.16, 0.552 | 19.20, 8.53, 0.574\* | 17.05, 13.02, 0.740\* | 10.09, 12.58, 0.784 | 3.54, 11.95, 0.808 |
| ss, passives low | 20.61, 13.16, 0.622\* | 10.60, 13.19, 0.719 | 0.74, 12.54, 0.738 | 44.03, 15.79, 0.840\* | 100.00, 18.98, 1.059, 16 bits\* | 60.96, 18.82, 1.106\* |
| ff, passives high | 33.15, 7.17, 0.428\* | 38.33, 6.17, 0.449\* | 47.70, 4.64, 0.483\* | 13.47, 8.84, 0.580 | 19.16, 7.91, 0.611\* | 26.08, 6.85, 0.649\* |

On the CI grid (1.62 V and 1.98 V, the five process corners) the PWD misses at 7 of the 20 points, against 10
for the first cut, and the supply current at one, against four. The errors row holds at all 20 and is binding.
At 1.8 V the PWD misses at 4 of the 10 points of the process corners. With ss transistors and low passives at
85 C and 1.8 V the threshold reaches 19 uA, close to the 20 uA peak, and the channel loses 16 bits. The
threshold spans 4.6 uA to 19.0 uA over the whole study: it follows the beta multiplier's unit, which goes as
1/R^2 with the poly sheet resistance and rises about 1.5 times from -40 C to 85 C (section on the threshold and
bias attempts), and the third stage's level moves against the first inverter's trip point (R3-2). Cold, the
PWD is worst at 1.98 V, where the threshold is lowest.

## Threshold and bias attempts

These two attempts were made on the first cut (commit fff8c4e), before the second cut. Their patches apply to
that commit's `sizes.json`.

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
rather than the 0.31 ns of the hand calculation. The second cut brings the slope at tt to 5.6 % of UI per uA
(section on mismatch and the slope of PWD), but the reference has not been taken up again yet (design review
R3-4), so the crossing misses stay listed.

## Known misses and limits

- **Crossings.** The PWD misses at several supply and temperature crossings and at the passives crossings, and
  the supply current at ff, 85 C, 1.98 V (section on corner crossings). The threshold follows the beta
  multiplier's unit, and the third stage's level is no replica of the first inverter's trip point (design review
  R3-1 to R3-4).
- **Headroom.** M1A keeps 146 mV at ss in the dark, under the plan's 150 mV. Cold at 1.62 V, M3A and M3B leave
  saturation, and hot at 1.62 V, MB2 and MLS do at ff, sf and ss with passives low (R3-5).
- **Equalizer.** The nMOS capacitors CSA and CSB sit near threshold, so the boost moves with supply and
  temperature (R3-6).
- **Mismatch margin.** pwd_mc is met at 13.9 % in the worst of the 40 samples at tt, a thin margin (R3-9). At
  ff, where the nominal PWD is largest, some mismatch samples exceed 15 % of UI. Under extraction with wire
  resistance the nominal PWD moves by about +3 % at tt, and the mismatch row was not run with it (section
  above).
- **Start-up.** After a 10 ns supply ramp `dout` reads light for up to 0.67 us before the bias settles (R3-10).
  The benches start from an operating point, so they do not see it.
- **Supply current with `dout` forced low.** With an inverter output the `supply_dc` bench measures the output's
  short into the forced node when lit. It is kept as a stretch row.
- **Threshold bench.** A DC sweep's first point converged to a non-physical state in some mismatch samples of the
  first cut, so `thresh` ramps the photocurrent at 10 uA/us in one transient.
- **Sensitivity at 10 uA.** The threshold sits near 11 uA, above a 10 uA peak, so the stretch row prbs10u misses.
