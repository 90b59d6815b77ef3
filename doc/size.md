# Sizing the receiver channel

`lacrxsizer size examples/rx16.yaml --kit KIT` sizes one receiver channel from the kit's gm/ID tables
and prints every predicted figure with its equation and source. It writes
`build/size/rx16-KIT/sizes.json` (the format that `lacrxsizer.schematic` and the Magic layout generator
read) and `build/size/rx16-KIT/predictions.json`. A requirement that the sizing cannot meet is named with
the value reached, at every condition where it is missed, and then nothing is written. With `--keep-unmet`
the sizing goes on with the best value reached (for the input stage, the load and sink closest to tau and
the margin), writes both files with a `misses` list, and exits 0, so that `emit` and `verify` can look at
the design (`doc/verify.md`).

The requirements file holds the specification's figures for one channel (bit rate, peak photocurrent,
threshold, output load, detector size, supply per kit, responsivity) and the limits of the binding rows
(supply current, PWD, threshold sigma, area). Its `design` section holds the designer's choices, each
with a default in `lacrxsizer/requirements.py`. A missing, unknown or garbled key is an error that
names it.

## Channel

The channel has the four parts of the specification. Device names follow the plan.

| part | devices | what sets them |
| --- | --- | --- |
| detector | D1 (in `rx_channel`), dummy D2 | the requirements file |
| input | ML, ML_ref (pMOS diode loads from `vdd_f`), IB, IB_ref (standing sinks), ITH (threshold sink on `pd_ref`), MS, MS_ref (pMOS source followers, body tied to the source), IS, IS_ref (their bias) | tau and the S1 margin, the follower's pole |
| buffer | `stages - 1` differential stages M*k*A/B with pMOS triode loads MR*k*A/B and tails MT*k*; a last stage with pMOS diode loads MP*N*A/B, whose B side MX copies into `x`; the replica diode MXD and the standing sink XS on `x` | gain per stage, the drop ahead of the last stage, the replica ratio |
| output | M7 against the mirrored load M8, mirror M9 and M10 | the charge current, L of 0.35 um |
| bias | MB1 to MB4 and MBR (beta multiplier with an nMOS in triode as its resistor), start-up MSP, MSN, MSS | the unit current |
| supply filter | MF, MC | fixed choices |

Light pulls `pd` down, so `ls` falls and each differential stage inverts. The last stage takes the
input that falls with light on its B side, so `x` falls and `dout` rises when light is on. Every sink
gated by `nb` is drawn from fingers of MB1, and every pMOS source gated by `bz` from fingers of MB3, so a
current is a whole number of units.

All widths and lengths are grid values of the tables, because the lookup reads a size only where it was
swept. The MOS capacitor MC is not read from the tables.

## Operating point

`lacrxsizer/receiver.py` solves the channel's DC operating point from the tables at one process, temperature
and supply, and one photocurrent. It works stage by stage: the reference loop by bisection in the log of its
current, the input nodes by fixed-point iteration on the diode and follower, each stage by bisection of its
tail node with the output of each branch found by bisection of the load against the input device, the
replica node `x`, then `dout`. The filter's drop is updated once from the front-end current. Below the
least VDS of the tables (0.05 V) a channel is taken as linear in VDS. The conditions are tt, ss and ff at
-40, 27 and 85 C and at the low, nominal and high supply (27 points). sf and fs have no tables, so no
figure is predicted there.

## Input stage

- The detector capacitance is the drawn area times the kit's coefficient (Magic's n-well area capacitance
  on SKY130, the deep n-well junction model on SG13G2), from `lacrxsizer/detector.py`. The junction figure
  of the kit's diode model is printed beside it. Both are taken at a fixed reverse bias of VDD - 0.9 V on
  SKY130 and VDD - 0.7 V on SG13G2, not at the solved dark level of `pd`. Magic's figure does not depend on
  it, and SG13G2's does, so there the figure is an estimate until the bias is taken from the solution.
- C_T = C_det + C_gg,ML + C_in,MS + C_gd,IB + C_wire. The diode-connected load's whole gate capacitance
  sits on `pd`. The follower's gate sees its drain overlap fully and the rest of its gate capacitance
  reduced by its gain, C_in,MS = C_gd + (C_gg - C_gd)(1 - A_MS) with A_MS = g_m / (g_m + g_ds,MS + g_ds,IS),
  where half of the overlap figure of the tables is taken as C_gd. Junction capacitances are not in the
  tables and are left out.
- g_L = g_m,ML + g_ds,ML + g_ds,IB, and tau = C_T / g_L (thesis, Section 3.2, Eq. 3.7, for the diode
  load of the mirrored circuit). tau is evaluated at the photocurrent of the threshold, where the decision
  is taken.
- The dark level and the swings come from the load's large-signal ID(VSG) in the tables: V_pd = V_dd,f -
  V_SG,ML(I_B + I_ph).
- The follower's pole is tau_ls = (C_gg,M1 + C_ov,IS / 2 + C_ov,MS / 2) / g_m,MS. Its current is sized so that
  tau_ls is `shift_pole_fraction` of the largest tau.

IB and ML are sized together (S1 of the plan's review). For each finger count of ML the least number of
IB units is found by bisection that meets tau <= `tau_fraction` x UI at every condition at the threshold
photocurrent and keeps IS at least `shift_bias` (150 mV) of VDS - V* in the dark at every condition. The
design takes the least IB over the finger counts. IS's VSD is V_SG,ML - V_SG,MS whatever the supply, and
the cold, dark case sets IB.

## Buffer

- Each differential stage has the gain A = g_m,in / (g_ds,load + g_ds,in) with the triode loads, and the
  last stage A = g_m,in / (g_m,load + g_ds,load + g_ds,in) with its diode loads. Each pole is
  tau_k = C_out,k / (g_load + g_ds,in), with C_out,k the next gate plus half the overlap capacitance of the
  two devices on the node and a wiring allowance.
- The load fingers of a differential stage are chosen for the gain target at tt, 27 C, except the stage
  ahead of the last one, whose load drop sets the last stage's input level and is chosen for
  `replica_input_drop`.
- The last stage is the replica. At balance MX carries half the tail, XS takes `replica_sink` of the tail
  and MXD the rest, and M7 is n times MXD with I_D8 = n I_MXD. M7 then sinks exactly I_D8 when the stage
  is balanced, so the switching point rests on matching. With the pair fully switched MXD carries
  (1 - f) / (1/2 - f) of its balance current, 2.5 times for f = 1/6, so x can pass V_H; with the pair off,
  XS pulls x to ground and M7 is off.
- The pole of `x` is tau_x = C_x / g_m,MXD, with C_x the gates of M7 and MXD.

## Output stage

Following Section 3.4 of the thesis (Eqs. 3.9 and 3.10), the output is a common-source M7 against the
mirrored current-source load M8. The rule is coded as two gate levels at VDS = VDD / 2: V_H where
I_D7 = 2 I_D8 and V_L where I_D7 = 0.05 I_D8. `x` must pass V_H in the dark and V_L at the peak at every
condition. The switching threshold V_sw is where I_D7 = I_D8.

## Edges

The charge current is the mean of I_D8 - I_D7(x_peak) over `dout` from 0 to VDD / 2, and the discharge
current the mean of I_D7(x_dark) - I_D8 over `dout` from VDD to VDD / 2. t_rise and t_fall are
C_o (VDD / 2) / I for each, with C_o = C_load + C_wire + (C_ov,M7 + C_ov,M8) / 2.

The input's crossing times come from the large-signal equation of the input node,
C_T dV/dt = I_ML(V) - I_B - I_ph, integrated on the load's ID(VSG) from the dark or lit level to the level
of the threshold photocurrent (the method of Section 2.2 of the thesis, with the tables in place of the
square law). The buffer adds tau_ls, the stage poles and tau_x (an Elmore sum). Then

    t_on = t_in,on + t_buffer + t_rise,   t_off = t_in,off + t_buffer + t_fall,
    PWD = |t_on - t_off| / UI.

Both edges are predicted, so PWD is never predicted as zero by construction (S4). The latency is the mean
of t_on and t_off.

## Threshold sigma

The slope of PWD against threshold offset is the change of t_on - t_off with the threshold level moved
by -0.5 and +0.5 uA, from the two input crossings. Mismatch terms are referred to the photocurrent:

- current terms on `pd` and `pd_ref` (IB, IB_ref, ITH): I sqrt((g_m/I_D sigma_VT)^2 + sigma_beta^2);
- the loads' threshold (times g_L) and current factor;
- the followers' threshold (times g_L), and their bias current divided by g_m,MS (times g_L);
- each stage's pair threshold and its loads' current, divided by the gain ahead of it.

sigma_VT and sigma_beta are Pelgrom's A / sqrt(W L) with the coefficients of
`lacrxsizer/data/mismatch-KIT.json` (two-device Monte Carlo, `doc/mismatch.md`). Those coefficients
are of a pair's difference, so one device's sigma is that over sqrt(2). SKY130's models draw the
threshold alone, so their current-factor spread is a by-product of that draw and is not counted a second
time (sigma_beta is taken as 0 there). The budget from the PWD row is

    sigma_I <= (15 % - PWD of the edges - margin) / (3 slope)

with the edge term and the slope predicted at tt (S5). A sigma over the budget or over the row's
1.6666 uA is a requirement error.

## Supply current

The supply current is the sum of every branch from `vdd_rx`: the front end through MF and the output
mirror M9 and M8, dark (`dout` low) and at the peak (`dout` high). It must stay under the limit at every
condition, ff at 85 C and the highest supply included (S3). The two planted faults (ML's W halved,
M8 doubled) are predicted at the five named conditions.

## Bias and threshold

The reference is a beta multiplier whose resistor is an nMOS in triode with its gate at `vdd_f`. Its unit
current follows the supply and the mobility, so it is not bounded to the plan's 15 %. ITH is a whole
number of units, and the threshold is the photocurrent at which `x` reaches V_sw, found by a secant on
the DC solution.

## Area

Area = k sum(W L nf) + A_D2, with k = `area_overhead` for wiring and spacing, and the dummy detector's
area.

## Runs on both kits

Neither kit meets every requirement. These are listed on `signoff/pending` as `miss:size-sky130A` and
`miss:size-ihp-sg13g2`. With `--keep-unmet` sky130A lists 22 misses (the threshold at ff, 85 C, 1.98 V,
tau 401 ps at ss, 85 C, 1.62 V, saturation margins of the second and third stages, MXD and XS, `x` above
V_L at the peak at nine conditions, and the threshold sigma) and ihp-sg13g2 lists 61.

- sky130A (54 s on one core, CI runs it): the sizing steps give ML 15 fingers and IB 38 units, three
  stages with gains of about 4.2, 4.3 and 0.68 at tt, and M7 of 20 fingers against a 4:1 mirror. The
  threshold follows the reference's unit (1.5 uA to 2.6 uA a finger over the conditions) and the last
  stage's gain into `x` is under 1, so the replica's offset moves the decision point by tens of mV at `x`.
  At ff, 85 C, 1.98 V it leaves the photocurrent range.
- ihp-sg13g2 (35 s with `--keep-unmet`): the input stage meets neither tau <= 400 ps nor the 150 mV margin of IS with a
  standing sink of up to 120 uA (best: ML 5 fingers, IB 34 units, tau 427 ps, margin 153 mV).

## First look at tt

The design that the sizing steps give on sky130A, before the requirement checks, is kept as
`tests/cases/rx16-sky130A-sizes.json` (written from an earlier state of these steps, with MSN of one
finger). `tools/first_look.py --sizes tests/cases/rx16-sky130A-sizes.json --out build/first_look/rx16-sky130A`
(at commit 075b1e6; `verify` has replaced it, see `doc/verify.md`) built its schematic with `lacrxsizer.schematic`, netlists it with xschem and runs `prbs` and `thresh` at
tt, 27 C, 1.8 V with `cdet` and `cdet_ref` of 75 fF from the drawn 25 um x 25 um well and Magic's
coefficient (3 ngspice runs, 9 s). The predictions came from `Prediction.condition` at the same point.

| figure | predicted | simulated | ratio |
| --- | --- | --- | --- |
| threshold | 12.09 uA | 12.32 uA | 1.02 |
| tau at `pd` | 0.302 ns | 0.304 ns (pole at 523 MHz) | 1.01 |
| supply current | 0.621 mA (dark, `dout` low) | 0.664 mA (prbs, highest bit mean) | 1.07 |
| latency | 1.86 ns (t_on 1.96 ns, t_off 1.77 ns) | not measured: 20 of 64 edges lost | |
| PWD | 9.2 % of UI | not measured | |
| errors | | 12 bits | |

The threshold, the input pole and the supply current agree within 1.1x. The channel loses bits at tt,
and the prediction already puts the latency at 0.93 of a UI, 1.44 ns of it in the buffer (the poles of the
two triode-loaded stages and of `x`, where M7's 20 fingers load the replica diode). A latency near one UI
is the finding of this look: the buffer is too slow for the delay that the sampling grid allows, and the
Elmore sum cannot say by how much the real edges are later. The second cut, run through the same tool as
a check of the tool, gives 0 errors, PWD 0.93 %, threshold 11.01 uA and tau 0.337 ns.

## Second simulations

`tests/test_size.py` compares each kind of device figure that `size` takes from the tables with ngspice on
the fixture design at tt, 27 C, 1.8 V unless noted.

| figure | ngspice | prediction |
| --- | --- | --- |
| V(pd), dark | 0.5762 V | 0.5762 V |
| g_L (`.ac` at 1 kHz) | 551.9 uS | 551.8 uS |
| M7's switching threshold | 0.7475 V | 0.7476 V |
| I_D7(V_H) / I_D8 at tt, ss 85 C 1.62 V, ff -40 C 1.98 V | 2.001, 2.000, 2.000 | 1.7 to 2.3 (S4) |
| stage 1 differential gain (`.ac`) | 4.224 | 4.229 |
| supply current, `dout` low, ff 85 C 1.98 V (S3) | 1.063 mA | 0.759 mA |

The S3 case misses because the fixture's start-up device MSS stays on and lifts `nb`, which the solution
left out. With MSS taken out ngspice gives 0.762 mA. `size` now judges MSS's current and draws MSN with
four fingers. The S1 case (IS at ss, -40 C, 1.62 V, dark) gives 149.3 mV against the 150 mV rule on the
fixture, because the search assumed a filter drop of 20 mV and the solution finds 28 mV; the search now
assumes 35 mV. Both cases stay in the suite as listed misses.

## Limits of the model

- The lookup is linear in VDS between grid points, so the output conductance near the edge of saturation
  is coarse (`doc/tables.md`).
- Junction capacitances are not in the tables, so node capacitances are gate and overlap terms only.
- The buffer's delay is an Elmore sum of small-signal poles, while the stages switch with large signals.
- Below the least VDS of the tables (0.05 V) a channel is taken as linear in VDS, in every lookup and
  its inverse.

## Sizing choices tried on sky130A

Two variants of the requirements file were run besides the committed one, to see which choices move the
misses: `doc/runs/rx16-replica80-l05.yaml` and `doc/runs/rx16-replica80-l10.yaml`. The figures come from
`python3 doc/runs/size_variants.py FILE` (`Prediction.condition` at the five named conditions, without
the requirement checks), rerun with the code that checks the threshold's secant for convergence, and
the list of misses from `lacrxsizer size` on the second file at commit 1a2a462, before that check.

| variant | tt threshold, latency, PWD | ff -40 C 1.98 V | ff 85 C 1.98 V | ss -40 C 1.62 V |
| --- | --- | --- | --- | --- |
| committed (replica tail 30 uA, M7 L 0.35 um) | 12.1 uA, 1.86 ns, 9.2 % | | threshold 20.2 uA, out of range | |
| replica tail 80 uA, M7 L 0.5 um | 11.0 uA, 1.71 ns, 6.0 % | threshold 17.1 uA, its PWD slope level at +0.5 uA out of the input's reach | 16.8 uA, 32 % | 8.6 uA, latency 3.75 ns |
| replica tail 80 uA, M7 L 1.0 um | 10.9 uA, 2.21 ns, 6.1 % | 17.0 uA, 21 %, 1.05 mA | 16.3 uA, 31 % | no photocurrent switches M7 (`x` 24 mV under V_sw at 8.9 uA) |

At commit 1a2a462 the last variant reached the requirement checks, which listed: tau 402 ps at ss 85 C,
margins under the rule for M2A/B, M3A/B, MT2, MP3A/B, MXD, XS and M10 at the low supply, 1.05 mA at
ff -40 C 1.98 V, `x` above V_L at the peak at the high supply, and a threshold sigma of 6.7 uA against a
budget of 0.87 uA. That run took a threshold at ss, -40 C, 1.62 V where the secant had not converged,
and it counted SKY130's current-factor spread a second time. With both mended, `lacrxsizer size` on the
file stops at tt, -40 C, 1.62 V, where `x` stays 27 mV under V_sw at 10.3 uA. On the fixture design at tt
the threshold sigma is now 6.6 uA against a budget of 0.51 uA, and MS and MS_ref give 4.0 uA each of it.
What these runs show, for the third cut:

- The reference's unit moves from 1.5 uA to 2.6 uA a finger over the conditions, and the threshold and
  supply current follow it (I_TH 7.5 uA to 16.9 uA).
- The level shifters MS and MS_ref are drawn at 0.18 um for the low threshold voltage that IS's margin needs
  (S1), and at that size their threshold mismatch goes straight to `pd`. They give most of the sigma.
- M7's length trades the replica's offset at `x` (CLM against MXD's VDS) for the pole of `x` and the
  latency. The replica stage's gain into `x` stays under 1.
- sky130's pfet thresholds (VSG about 1.2 V at 1 uA/um, ss, -40 C, L 0.5 um) leave the triode loads and the
  last stage little headroom at 1.62 V.
