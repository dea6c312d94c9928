Second review of the plan: cases and what became of them
=========================================================

Five cases came from a second reading of the plan and the specification. Each was checked by
the shortest run that could show it; every one of them held for the plan. Where the part is
built the fix is in it; where it is not, the rule is written into that part's description and
the case stands as a row of the project's own configuration, pending until the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - case
     - what holds
     - run that shows it
     - where it went
   * - 1
     - One 1:8 cell is too few HBTs for the LDO's reference: the kit's per-instance spread
       moves dVbe by several mV, which the bandgap's PTAT gain (about 10) and the scaling to
       1.5 V turn into tens of mV at vout, against a window of +-45 mV. No LDO row looks at
       mismatch.
     - ``signoff sim signoff/tiles.toml ratio --corner tt --samples 30`` (commit cff3cbb):
       dVbe of the extracted hbt_ratio8 at 10 uA per group is 55.3 mV, sigma 2.89 mV (5.2 %)
       over 30 samples; the case estimated 2.7 mV.
     - ``ldo/README.md`` (reference from many hbt_ratio8 cells in parallel, amplifier offset
       budgeted); project row ``vout_mismatch`` in ``signoff/ldo.toml`` (30 samples, same
       window); pending under ``ldo:spec:*``. Not built yet.
   * - 2
     - With itune = 0 the filter draws only its keep-alive current, far below the LDO's
       lightest specified load (0.5 mA); no LDO bench runs there, nor after the load falls to
       it, where only that small current discharges an overshoot.
     - By reading: every locked LDO row sits at 0.5 to 5 mA. Nothing is built to simulate.
     - ``ldo/README.md`` (the keep-alive current is the LDO's minimum load); project rows
       ``vout_keepalive`` and ``vce_keepalive_step`` in ``signoff/ldo.toml``; pending under
       ``ldo:spec:*``. Not built yet.
   * - 3
     - A full-scale input high in the passband drives state 2 below zero current: its gain
       from the input peaks at 2.08 near 0.93 of the edge, so a peak of Iref/2 needs a swing
       of 1.04 Iref on a bias of Iref. The 10 MHz THD row does not see it.
     - ``python3 doc/cases/case3_state_gain.py`` (ideal ladder state space): state 2's
       largest passband gain 2.083 at w = 0.934, swing 1.041 Iref.
     - Fixed in the synthesis: ``logfilter/synth`` holds state 2 at 1.3 Iref with constant
       terms (``state_offset`` in ``design.toml``), and ``test_state_offset_holds_state_two``
       (ngspice, ideal devices) shows it with the transfer function unchanged to 0.05 dB. On
       the transistor-level schematic the project row ``im3_46mhz`` (two tones at 44 and 48
       MHz) is met at every corner and temperature, -41.6 dB worst (``signoff run
       signoff/logfilter.toml`` at commit 4ab8209); it stays open only for want of a layout.
   * - 4
     - The filter's start-up Vce row cannot fail: with the keep-alive dead an injector sees at
       most the bench rail, 1.500 V, which meets the 1.5 V limit; the LDO may give 1.545 V.
     - ``doc/cases/case4_vce_unbiased.sp`` (ngspice, the kit's npn13G2 with its state and
       shifted nodes unbiased; run beside the kit's ``.spiceinit`` with ``PDK=ihp-sg13g2``):
       Vce = 1.49999 V on a 1.5 V rail, 1.57499 V on 1.575 V.
     - ``logfilter/README.md`` (start-up also on a 1.575 V rail; a planted fault removes the
       keep-alive); project row ``vce_startup_rail`` at vdd 1.575 V in
       ``signoff/logfilter.toml``. Still open: with the keep-alive built (about 5 uA into the
       tuning input) the row gives 1.575 V at ss -40 C (run at 4ab8209): the keep-alive biases
       the nodes but does not charge the state capacitors within the 1 us ramp. Pending under
       ``logfilter:spec:*``; the keep-alive fault under ``faults:*``.
   * - 5
     - Grouping matched devices by collector net alone merges two groups whose collectors
       share a rail (the filter's positive injectors all sit on vdd), so an AABB drawn for
       ABBA leaves one group and nothing to compare; dummies tied to the same rail join it.
     - By reading plan §3.3; then the checker built here (issue 3): the fixture test
       ``centroid-shared-collector`` in ``tiles/tests/check.tcl`` and the planted fault
       ``aabb_shared_collector`` (hbt_pair with both collectors on vdd, drawn AABB) fail as
       they should.
     - Fixed: ``tiles/check`` groups devices by all their terminal nets and leaves tied-off
       dummies out; the fault is a ``[[fault]]`` of ``signoff/tiles.toml``.

The library's arrays keep every group's collector, base and emitter on nets of their own
(``tiles/lib/hbt.tcl``); the filter's arrays, whose injectors share vdd, are what case 5
guards.
