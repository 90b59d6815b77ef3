Design review findings
======================

The first design review of the plan found DR1 to DR11, a second reading of the plan raised four more cases
(R2-1 to R2-4), a review of the second cut of the receiver found R3-1 to R3-13, and a review of the sizing
model found S1 to S5. Each row gives the case,
its severity, what the design does about it, and the test or run that covers it. "Open" means that the
covering row or part is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 36 20

   * - Id
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - One pair stage cannot swing M7's gate far enough, and the replica level falls under the tail at ss.
     - high
     - The first cut built a second stage folded into the diode MD, a copy of M7. The second cut replaced that
       output with an equalizing second stage, a third stage with a mirror load and two inverters (design note),
       which swing the output's gate from rail to rail. The first stage keeps 146 mV of saturation margin at
       ss, 4 mV under the plan, and every other transistor that must be saturated at least 68 mV at the sign-off
       corners (R3-5 for the crossings).
     - ``doc/runs/margins.spice`` (table in ``doc/rx_sky130.md``); rows errors and pwd at five corners;
       ``miss:headroom``. The margins printed by ``size`` are open (``unbuilt:size``).
   * - DR2
     - Channel-length modulation of a short M8 drives the supply current over the row with ``dout`` low.
     - high
     - The second cut has no standing output current: M7 and M8 form an inverter. The supply current is the
       tails' and the bias's, 0.62 mA to 0.69 mA over the five corners. The reference is a beta multiplier
       with a high-resistance poly resistor.
     - Row supply_current at five corners; bench ``supply_dc`` (stretch rows).
   * - DR3
     - The doubled-mirror fault is not caught when ``dout`` sticks low.
     - high
     - The first cut's fault doubled M8. The second cut has no mirrored output current, so its supply fault
       draws the tail diode MBT at half width, which doubles every tail. In the sign-off run of the second cut
       it gives 0.90 mA to 1.27 mA, over the limit at four of the five corners.
     - ``[[fault]] mbt_half_width`` with ``fails = "spec:supply_current"``.
   * - DR4
     - The detector capacitance is missing from schematic runs, or counted twice in extracted ones.
     - high
     - Every deck has ``cdet`` and ``cdet_ref`` at 0 on capacitors from ``pd`` and ``pd_ref``, so the extracted
       wells count once under signoff. ``kits.py`` reads Magic's n-well coefficient (0.12 fF/um2) from the tech
       file.
     - ``tests/test_views.py``: D1 adds 75 fF to 82.5 fF to ``pd``. The dropped-capacitance fault waits for
       ``size`` and ``verify`` (``unbuilt:fault-dropped-cdet``).
   * - DR5
     - xschem writes the top cell without ``.subckt``.
     - high
     - Netlists are written with ``--preinit 'set top_is_subckt 1'``; ``make netlists`` stops when the line is
       missing.
     - ``tests/test_views.py``; lvs in ``signoff run``.
   * - DR6
     - The aggressor pattern is not the worst one.
     - medium
     - Not built: the register file is not drawn yet.
     - Open (``unbuilt:aggressor-pattern``).
   * - DR7
     - Wildcard pending rows let a met row come back.
     - high
     - ``signoff/met`` lists the rows once met, and ``make met`` fails when one of them failed, stands open or
       was not run.
     - ``tests/test_met.py``; the ``met`` step of ``make check``.
   * - DR8
     - The halved-load fault cannot be written while ML and ML_ref share one entry, and a stuck output voids
       the PWD measure.
     - high
     - ML and ML_ref are separate entries of ``sizes.json``. A stuck output or a lost bit reports
       ``pwd_pct = 100``.
     - ``[[fault]] ml_half_width`` with ``fails = "spec:pwd"``; the stuck-output cases of
       ``tests/test_measure.py``.
   * - DR9
     - The threshold spread allowed by its row breaks PWD in mismatch samples.
     - medium
     - The row pwd_mc runs 40 samples. The first cut missed it (46.96 %). The second cut lowers the slope of
       PWD against threshold offset to 5.6 % of UI per uA at tt and the threshold sigma to 0.80 uA, and its
       worst sample has 13.9 % (R3-9 for the margin).
     - Row pwd_mc; row pwd_slope (stretch).
   * - DR10
     - CI cannot end within 60 minutes.
     - high
     - The PRBS benches print every 50 ps, which ngspice also takes as its largest step, and the threshold
       bench is one 2 us transient. ``make check`` prints the time of each step.
     - The step table of ``make check`` under ``taskset -c 0,1`` (closing note).
   * - DR11
     - A diode-connected load leaves the pair no headroom.
     - high
     - The load is the thesis's low-impedance load mirrored: a pMOS in triode, its gate biased by a
       diode-connected copy so that its conductance follows the constant-gm bias. ``pd`` rests at most 45 mV
       under the filtered supply at 20 uA, and the nMOS pair keeps at least 0.15 V of margin at ss.
     - ``doc/runs/margins.spice``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 36 20

   * - Id
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R2-1
     - The register file runs without mismatch, so a cell with a small write margin passes while a few of
       256 cells with mismatch would fail.
     - high
     - Not built yet. The register file's description carries the rule: mismatch runs of the extracted bit cell
       at every corner for write margin, hold margin and read current, with the mean less 4 sigma above the
       failure limit.
     - Open (``unbuilt:rf-mismatch``).
   * - R2-2
     - ``prbs_rf`` tries each register-file clock phase once, mostly on bits without an edge.
     - medium
     - Not built yet. The rule: sweep the register file's start delay over one clock period in steps of
       160 ps or less at each corner outside CI, and start the committed ``prbs_rf`` at the worst delay.
     - Open (``unbuilt:prbs-rf-phase``).
   * - R2-3
     - The checkerboard pattern cannot see swapped address or data bits of equal parity.
     - high
     - Not built yet. The rule: a pass that writes a distinct value to each word, with every data column
       distinct, and reads all words after all writes.
     - Open (``unbuilt:rf-address-pass``).
   * - R2-4
     - A read of the word being written returns neither the old nor the new value.
     - medium
     - Not built yet. The port table and datasheet will state the rule for equal addresses, and a bench will
       test it.
     - Open (``unbuilt:rf-same-word``).

Review of the second cut
------------------------

A fresh review of the second cut worked headroom, start-up, range, mismatch and supply coupling on the
extracted cell, over the five corners and the supply and temperature crossings. Its decks are not in the
repository. Rows R3-1 to R3-13 are its findings. Where no fix was taken, the reason is given, and the covering
row or pending entry is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 36 20

   * - Id
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R3-1
     - The PWD misses 15 % at 7 of the 20 supply and temperature crossings (worst 37.2 % at ss, -40 C,
       1.98 V), and the supply current is 1.021 mA at ff, 85 C, 1.98 V.
     - high
     - Not fixed. The causes are R3-2, R3-4 and R3-6. Both rows are stretch rows with ``miss:`` entries.
     - Rows pwd_crossings and supply_current_crossings in ``signoff run``; ``miss:pwd_crossings``,
       ``miss:supply_current_crossings``.
   * - R3-2
     - The third stage's balanced level (``vdd_f`` less the source-gate voltage of MPA, 0.53 V to 1.30 V) is no
       replica of the first inverter's trip point (0.69 V to 1.05 V), and the third stage's gain falls to 1.1
       where M3A and M3B leave saturation. Referred to the input this moves the threshold by -3.3 uA to
       +2.7 uA over the crossings, -1.9 uA at the ff corner.
     - high
     - Not fixed. The plan's rule of a replica-set balanced level is not met by the inverter output. A self-biased
       copy of the first inverter setting the third stage's level is the fix seen. It is listed.
     - ``miss:stage3-replica``; rows pwd and threshold_crossings.
   * - R3-3
     - With ss transistors and low passives at 85 C and 1.8 V the channel loses 16 bits: the threshold is
       18.9 uA against the 20 uA peak, because the beta multiplier's unit goes as 1/R^2 and MB2 leaves
       saturation at 1.62 V. The passives crossings ran only at 1.62 V and 1.98 V.
     - high
     - 1.8 V is added to ``make crossings``. The reference is not changed (R3-4).
     - ``make crossings`` (table in ``doc/rx_sky130.md``); ``miss:crossings-passives``.
   * - R3-4
     - ITH follows the beta multiplier's unit over temperature, 7.2 uA to 17.5 uA over the crossings, and the
       slope at ss, -40 C is 10.6 % of UI per uA.
     - medium
     - Not fixed in this issue. The threshold attempts of the crossings issue (a VGS/R unit for ITH) can be
       taken up again now that the slope at tt is 5.6 % per uA.
     - Row threshold_crossings; ``miss:pwd_crossings``.
   * - R3-5
     - Headroom: M1A keeps 146 mV at ss (plan 150 mV); M3A and M3B fall into triode at -40 C, 1.62 V (ss, sf
       and ss with passives low); MB2 and MLS leave saturation at 85 C, 1.62 V at ff, sf and ss with passives
       low.
     - medium
     - Not fixed. A trial with MB3 to MB5 at L = 2 um, R1A/R1B at 30 um, pMOS equalizer capacitors and a
       wider MSN (attempt G of the design note) raised the slope to 7.47 % per uA and the jitter at tt to
       69 ps, and was not taken. Listed.
     - ``doc/runs/margins.spice``; ``miss:headroom``.
   * - R3-6
     - The equalizer's nMOS capacitors sit near threshold (gate at ``t2a``, 0.27 V to 0.49 V), so their
       capacitance runs from 215 fF to 538 fF with the supply and temperature, and the boost from 1.01 to 2.15.
     - medium
     - Not fixed. pMOS capacitors in inversion with the well on ``vdd_f`` were tried in attempt G and lost
       slope and jitter at tt in that layout. Listed.
     - Row pwd_slope at tt; ``miss:pwd_crossings``.
   * - R3-7
     - Quiet jitter reaches 86 ps (ss, -40 C, 1.98 V) and 110 ps (ff with passives high, -40 C, 1.98 V),
       against the 100 ps of the jitter row with the register file active. It is single-bit intersymbol
       interference, not supply coupling.
     - medium
     - Not fixed. The causes are R3-2 and R3-4. The row with the register file is not built yet.
     - Row jitter_quiet (stretch); ``sky130:spec:jitter_rf`` (unbuilt).
   * - R3-8
     - The input pole is 242 MHz to 345 MHz (tau 0.46 ns to 0.66 ns), over the plan's 0.4 ns.
     - medium
     - Kept. Raising g_L shortens the pole but raises the threshold sigma in proportion (design note, the
       trade). The equalizer in the second stage takes up the input pole instead.
     - Row pwd_slope; the slope split in ``doc/rx_sky130.md``.
   * - R3-9
     - The pwd_mc margin is thin: signed PWD = -2.1 % + 5.9 % per uA of offset, so a sample fails below
       -2.72 sigma, and another set of 40 seeds fails with about 13 % chance.
     - medium
     - Not fixed. A larger input pair (attempt F) kept the same product of slope and sigma at 300 um2 more.
       Under wire-resistance extraction the nominal PWD moves by about +3 % at tt; pwd_mc was not run with it
       (design note, extraction with wire resistance).
     - Row pwd_mc (met at 13.9 %); the closing note of this issue.
   * - R3-10
     - After a 10 ns supply ramp ``dout`` stays high for 245 ns to 672 ns, and for 1.6 us to 2.5 us of a
       10 us ramp.
     - low
     - Not fixed. The benches start from an operating point. Listed under known limits.
     - Known limits in ``doc/rx_sky130.md``.
   * - R3-11
     - At ff with passives high, -40 C, 1.98 V the start-up device MSS leaks 2.8 nA, and 0.29 uA with MSN
       20 mV weaker.
     - low
     - Not fixed (part of the trial of R3-5).
     - Known limits in ``doc/rx_sky130.md``.
   * - R3-12
     - Above the 20 uA peak the PWD grows (23.8 % at 30 uA at tt), and at 40 uA bits are lost at ss, -40 C.
     - low
     - Outside the specification, which gives a 20 uA peak.
     - None.
   * - R3-13
     - The draft note gave a buffer gain of 6 x 1.8 x 30, said M3A/M3B stay saturated and gave 0.15 V for
       the pair at ss.
     - low
     - Corrected in the note with the measured figures.
     - ``doc/rx_sky130.md``.

Review of the sizing model
--------------------------

One reviewer was given the requirements, the plan with its section on what ``size`` sizes, and the locked
limits, and worked cases at the limits and crossings with short ngspice runs and hand figures. Its decks are
not in the repository. Its fixes are in the plan. S2 is built (issue 13). ``size`` codes S1, S3, S4 and S5
(issue 14) with the tests named below, and ``make verify`` compares its figures with ngspice on the sized
schematic (issue 15, ``doc/verify.md``). The runs on the drawn third cut (issue 16) are open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 36 20

   * - Id
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - With a pMOS follower MS lifting the pair's input, its bias device sees VSD = VSG(ML) - VSG(MS) at any
       supply. With the plan's load (pfet W 8 um, L 0.5 um), IB 20 uA and MS at 2 uA the margin is 58 mV at
       ss, 85 C and 31 mV at ss, -40 C, 1.62 V. Starving MS instead puts a 0.7 ns pole at its source.
     - high
     - One saturation margin rule by device role, checked at every table corner and at both temperature
       ends, dark and at the peak photocurrent. IB is sized from the cold, dark margin and MS's current from
       its pole.
     - ``tests/test_size.py::test_shift_bias_margin_at_ss_cold`` reports IS's margin at ss, -40 C, 1.62 V,
       dark: 149.3 mV on the fixture design against the 150 mV rule (``miss:size-s1-fixture``); the rule in
       ``size_load`` is tested on both sides of the design's margin. The shortest bench on the drawn third
       cut is open (issue 16).
   * - S2
     - The tables held tt at 27 C, ss at 85 C and ff at -40 C, with VSB up to 0.6 V. The load's VSG moves by
       187 mV between ss, -40 C and ss, 85 C, while the worst headroom (ss, -40 C) and supply current (ff,
       85 C, 1.98 V) had no table, and the pair's tail sits at 0.69 V to 0.84 V at 1.98 V. Between bulk
       points the lookup read ID 5.5 % high and gm/ID 3 % low (tt, nfet W 5 um, L 0.5 um, VGS 0.7 V,
       VDS 0.6 V, VSB 0.1 V).
     - high
     - Built. Each process corner is swept at -40 C, 27 C and 85 C in its one model load, VGS and VDS up to
       the highest supply, VSB up to 1.0 V (0.8 V on SG13G2). The lookup takes the temperature as a grid
       value, refuses one that was not swept and a VSB past the last point, and interpolates the logarithm
       of every quantity between bulk points (``doc/tables.md``). No prediction is made at sf and fs.
     - ``tests/test_tables_second.py``: both kits and devices against direct runs at tt 27 C, ss -40 C and
       ff 85 C at the highest supply, between bulk points within 1 % (the review's point now reads ID
       -0.001 % and gm/ID +0.06 %, run named in ``doc/tables.md``) and on them within 0.1 %. ``tests/test_lookup.py``: an unswept
       temperature and a VSB just past the grid fail. ``make verify`` runs ss, -40 C, 1.62 V and ff, 85 C,
       1.98 V besides the five corners: the operating point, supply current and threshold agree within 1.1x
       there, while g_L and tau at ss, -40 C miss (``miss:verify:sky130A:ss_cold:g_L`` and ``:tau``).
   * - S3
     - M8 (490 uA), the tails and IB follow the bias unit, which is bounded only over the five corners, where
       ff is cold. With k the unit's ratio to tt, the supply current with ``dout`` low is about
       0.49 k 1.02 + 0.22 k + 0.02 mA, which reaches 1.0 mA at k = 1.36.
     - medium
     - The bias unit is bounded over the whole range, or M8 is fed from the reference that does not follow it.
       ``size`` predicts the supply current at ff, 85 C, the highest supply, ``dout`` low.
     - ``tests/test_size.py::test_supply_current_dout_low_ff_hot``: 1.063 mA in ngspice against 0.759 mA
       predicted, because the fixture's start-up device stays on (``miss:size-s3-startup``, ``doc/size.md``).
       ``make verify`` compares I_dd,low at ff, 85 C, 1.98 V on the sized design: 766 uA predicted,
       745 uA simulated (ratio 1.03). The row supply_current_crossings on the third cut (issue 16) is open.
   * - S4
     - M7 (nfet L 0.3 um, W 10 um) against I_D8 = 490 uA with its gate at V_T + 0.3 V gives I_D7 / I_D8 of
       2.46 to 3.13 over the corners, so discharge is 1.6 to 2.2 times charge and t_on - t_off is 58 ps to
       93 ps. A rule of equal edges applied as written predicts 0 % PWD, which no ratio check can pass.
     - medium
     - Two gate levels: V_H where I_D7 = 2 I_D8 and V_L where I_D7 is 5 % of I_D8, reached by the last buffer
       stage at every corner or the leftover asymmetry budgeted. t_on and t_off are predicted each and PWD
       derived from them.
     - ``tests/test_size.py``: a DC sweep of the sized M7 and M8 gives I_D7(V_H) / I_D8 of 2.001, 2.000 and
       2.000 at tt, ss and ff, and the switching threshold within 0.1 mV. ``size`` predicts t_on and t_off
       each (``doc/size.md``). ``make verify`` compares t_on and t_off each, but the sized design loses edges
       in ``prbs`` at every condition, so they are listed misses (``miss:verify:sky130A:*:t_on``); V_sw agrees
       within 1.006. The sweep of the drawn devices (issue 16) is open.
   * - S5
     - A single 0.4 ns pole with a 20 uA peak and a 10 uA threshold gives a slope of 4.0 % of UI per uA, and
       the second cut measures 5.6 %. The plan's sigma of 1.1 uA then gives 13.2 % and 18.5 % at 3 sigma
       before the edge term, and its 6.7 mV at ``pd`` times 0.25 mS is 1.68 uA, the whole row.
     - medium
     - sigma_I is taken from the PWD row, (15 % - PWD of the edges - margin) / (3 x slope), about 0.7 uA, and
       sigma_V at ``pd`` of all contributors about 2.8 mV. The threshold's drift over the range spends the
       same budget.
     - ``tests/test_size.py``: ``judge`` passes at 14.99 % and names S5 at 15.01 %. The rows pwd_mc and
       threshold_spread on the third cut against the budget are open (issue 16). On the second cut pwd_mc is
       met (13.9 %). ``make verify`` draws 40 mismatch samples of the sized schematic at tt: 6 never switch
       in 0 to 20 uA and the other 34 spread by 5.07 uA against 6.70 uA predicted
       (``miss:verify:sky130A:mc:sigma_I``).
