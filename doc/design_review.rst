Design review findings
======================

The first design review of the plan found DR1 to DR11, and a second reading of the plan raised four more cases
(R2-1 to R2-4). Each row gives the case, its severity, what the design does about it, and the test or run that
covers it. "Open" means that the covering row or part is listed in ``signoff/pending``.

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
     - A second stage is built: the pair on ``o1a``/``o1b`` folds its drain current into the diode MD, which is
       a copy of M7 at the same current density, so the balanced level of ``xg`` is M7's switching point. The
       first stage keeps at least 150 mV of saturation margin at ss, every other transistor at least 50 mV,
       apart from the triode loads, the filter device, the decoupling capacitors and the start-up inverter,
       which are meant to leave saturation.
     - ``doc/runs/margins.spice`` (table in ``doc/rx_sky130.md``); rows errors and pwd at five corners.
       The margins printed by ``size`` are open (``unbuilt:size``).
   * - DR2
     - Channel-length modulation of a short M8 drives the supply current over the row with ``dout`` low.
     - high
     - M7, M8 and M8D are at L = 0.3 um. The reference is a beta multiplier with a high-resistance poly
       resistor, 9.2 uA to 10.1 uA over the five corners against 9.9 uA at tt.
     - Bench ``supply_dc`` (``dout`` forced low, dark and lit) at five corners on the extracted netlist; row
       supply_current.
   * - DR3
     - The doubled-mirror fault is not caught when ``dout`` sticks low.
     - high
     - In this design a doubled M8 wins against M7 at every input, ``dout`` sticks high and M8 carries its
       doubled current into M7, so the supply current rises. In the sign-off run of commit a2dc2ed the fault
       gives 0.92 mA to 1.12 mA over the five corners, over the limit at four of them (not at ss).
     - ``[[fault]] m8_double`` with ``fails = "spec:supply_current"``.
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
     - The row pwd_mc runs 40 samples. The first cut does not meet it: the PWD of a sample grows about 8.5 %
       of UI per uA of threshold offset, so 15 % needs a threshold sigma near 0.8 uA, and the design reaches
       about 1.1 uA to 1.5 uA.
     - Row pwd_mc (open, ``sky130:spec:pwd_mc``).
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
