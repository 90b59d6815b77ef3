# Verifying the sized channel

`size` predicts each figure of the channel from the gm/ID tables. `emit` writes the sized channel as xschem
schematics with the kit's device symbols, and `verify` simulates those schematics in ngspice and puts every
prediction beside its simulation. A ratio of prediction to simulation outside 1/1.5 to 1.5 is a miss, and so is
a figure that a bench cannot give (a failed run, a garbled or short waveform, an output that loses edges).
`make verify` runs both on the sized SKY130 channel under `build/` and passes only while the misses are
exactly the `miss:verify:` rows of `signoff/pending`. CI runs it after `make size`.

## Benches

The benches run on the schematic netlist, so they carry no extracted wells. Every deck sets `cdet` and
`cdet_ref` from the drawn detector (25 um x 25 um) and the kit's coefficient (on SKY130, Magic's n-well area
capacitance of 0.12 fF/um2, 75.0 fF, with no bias term), taken at the simulated dark level of `pd`, and prints
the values it ran with, which `verify` checks. The capacitance never comes from `size`'s output, so a sizing
that forgets the detector shows as a miss (the fault below).

| bench | run | figures |
| --- | --- | --- |
| `op` | `.op` dark and at the 20 uA peak | I_TH (drain current of the sink ITH), V_pd,dark, x_dark, x_peak, I_dd,low (dark, `dout` low), I_dd,high (peak, `dout` high) |
| `ramp` | the `thresh` ramp of 0 to 20 uA in 2 us, writing `dout` and `x` | I_threshold (`dout` crosses VDD/2), V_sw (`x` at that crossing) |
| `ac` | AC current into `pd` with the photocurrent at the I_TH of `op` | g_L (1/abs(Z) at 1 kHz), tau (1/(2 pi f) at the -3 dB point) |
| `prbs` | the sign-off PRBS-7 deck at 500 Mb/s | t_on and t_off (mean latencies of the light-on and light-off edges), PWD from them |
| `ramp` in mismatch | 40 samples at tt in one ngspice run, `setseed 1000 + k` and `mc_source` per sample | sigma_I (sample deviation of I_threshold) |

The conditions are tt, ss, ff, sf and fs at 27 C and 1.8 V, ss at -40 C and 1.62 V (least headroom) and ff at
85 C and 1.98 V (highest supply current). `size` has no tables at sf and fs, so those rows show the simulation
alone. PWD is printed beside the latencies and not judged by ratio. `--quick` runs tt alone.

## Figures at tt

From `make verify` on the design that `lacrxsizer size examples/rx16.yaml --kit sky130A --keep-unmet` writes
at commit 323550f (the same design as `tests/cases/rx16-sky130A-size/`), 29 ngspice starts:

| figure | predicted | simulated | ratio |
| --- | --- | --- | --- |
| I_TH | 10.91 uA | 10.83 uA | 1.008 |
| V_pd,dark | 0.572 V | 0.570 V | 1.003 |
| x_dark | 0.831 V | 0.832 V | 0.999 |
| x_peak | 0.040 V | 0.008 V | 4.931 (miss) |
| I_dd,low | 625.8 uA | 620.8 uA | 1.008 |
| I_dd,high | 391.9 uA | 387.1 uA | 1.012 |
| I_threshold | 12.07 uA | 11.73 uA | 1.030 |
| V_sw | 0.7476 V | 0.7472 V | 1.000 |
| g_L | 0.594 mS | 0.628 mS | 0.946 |
| tau | 300.8 ps | 315.9 ps | 0.952 |
| t_on | 1954 ps | not measured, 20 of 64 edges lost | miss |
| t_off | 1771 ps | not measured | miss |
| PWD | 9.1 % of UI | not measured | |
| sigma_I (40 samples) | 6.70 uA | not measured: 6 samples never switch, the other 34 spread by 5.07 uA | miss |

Over all seven conditions the operating point, the supply current, the threshold, V_sw and the input pole agree
within 1.12x, except at ss, -40 C, 1.62 V, where ngspice gives g_L 0.991 mS against 0.579 mS predicted (tau
191 ps against 307 ps) with `pd` at 0.29 V at the threshold. The worst ratios are I_TH 1.032 (ff), I_dd,high
1.119 (ff), I_threshold 1.100 (ff, 85 C, 1.98 V, 18.4 uA simulated against 20.24 uA predicted) and V_sw 1.006.

## Misses

`signoff/pending` lists 21 rows:

- t_on and t_off at all seven conditions: `prbs` loses 14 to 48 of the 64 measured edges. The sized channel
  cannot follow 500 Mb/s, as `size` already predicts latencies near one UI (1.95 ns for t_on at tt). This is
  the finding of the first look at the fixture design, now a verify row.
- x_peak at tt, ss, ff and ss, -40 C: where both levels lie near ground (0.04 V against 0.008 V at tt) the ratio
  of two small levels is large. At ff, 27 C the model keeps `x` at 0.613 V, above V_L, while ngspice takes it to
  0.101 V, so there the model is wrong.
- g_L and tau at ss, -40 C, 1.62 V, above.
- sigma_I: a sigma of 6.7 uA puts some samples outside the 0 to 20 uA ramp, so the spread cannot be taken
  over all 40. The predicted sigma is 13 times the S5 budget of 0.52 uA, which the third cut must meet.

## SG13G2

The SG13G2 schematics netlist with the kit's xschem rc file, and `verify` runs them with the kit's
compiled PSP models and the `mos_tt_mismatch` section for the samples. On the design that
`size --keep-unmet` writes for ihp-sg13g2 (`tests/cases/rx16-ihp-sg13g2-size/`), `lacrxsizer verify
build/rx-ihp-sg13g2 --quick --mc 5` gives ratios of 0.997 to 1.009 at tt for the operating point, supply
current, threshold (15.89 uA predicted, 15.75 uA simulated), V_sw, g_L and tau (390.8 ps against 388.3 ps),
with C_det 82.0 fF from the deep n-well junction at the simulated dark level of `pd`. `prbs` loses 32 of the
64 edges, and one of the five samples never switches. Two runs gave the same samples. This kit is not
verified in CI and has no `miss:verify:` rows, because `size` does not yet size it (`miss:size-ihp-sg13g2`).

## Planted fault

`tests/faults/dropped_cdet.patch` leaves the detector capacitance out of C_T in `lacrxsizer/receiver.py`.
The `[[fault]]` entry `dropped_cdet` of `signoff/sky130.toml` builds a copy with `make size emit` and runs
`make verify-quick`, which must fail with the new miss `miss:verify:sky130A:tt:tau`. In a copy of the working
tree shortly before commit 323550f the patched sizing predicted tau 183 ps at tt against 387 ps simulated (ratio 0.473), and
the clean tree passes `make verify-quick`. In the sign-off run of `.ci/run` on a clean clone of that commit the
faults check reports the entry as caught ("the command exited with 2 and printed 'a miss not listed in
signoff/pending: miss:verify:sky130A:tt:tau'").

## Speed

`lacrxsizer verify build/rx-sky130A --mc 40 --jobs 8` takes 16 s on 8 cores with 29 ngspice starts (four
benches at seven conditions, and one run for the 40 mismatch samples, which takes 15 s alone). The target is
2 minutes on 8 cores. In `.ci/run` on two cores (commit 323550f) `make verify` took 19 s, with the same
29 starts and the same misses. The SKY130 decks load the fet part of the kit's model section (0.3 s).
`lacrxsizer size` on sky130A takes 54 s after the scalar lookups were made plain Python (238 s before, with
the same output to the last digit).
