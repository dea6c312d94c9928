Design review findings
======================

The plan's review (``../shared/design-review.md``) has three rounds on ``architecture.md``.
The first round gave DR-1 to DR-10, the review of the sign-inverter section DR-11 to DR-15,
and the review of the DR decision and the layout plan DR-16 to DR-20. A second reading of the
plan and the specification gave cases 1 to 5, and the work since then cases 6 onward. Every
finding is listed below with its failing case, its severity, the fix or the reason for none,
and the test or run that covers it. A finding whose part is not built yet stands as rows in
``signoff/pending``, and its fix is written into that part's description.

The block's figures are not repeated here. The filter's are in the figures table of
``logfilter/README.md``, and the library's in ``tiles/README.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 30 31

   * - finding
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - DR-1
     - The level-shift npn's emitter sits on its state node, so I_shift flows into C_j. At
       quarter-current shifts the poles move to -0.060 +- j0.947 and the response peaks by
       +12.7 dB.
     - high
     - Every level shift's bias is sunk from its state node by the mirror that sources it
       (``logfilter/synth/netlist.py``).
     - ``test_netlist_against_ideal_response`` (ngspice, ideal devices, sinks included, 0.05 dB
       to 100 MHz) and ``test_without_shift_sinks_peaks_as_dr1_predicts`` (sinks removed:
       the poles and the +12.7 dB peak, model and ngspice within 0.1 dB). Fixed at schematic
       level.
   * - DR-2
     - The tiles row ``ratio_offset`` measured the device's ideality (nf = 1.018, re) instead
       of the wiring: 0.3 to 1.7 mV against 200 uV.
     - medium
     - The locked row compares the cell with the same nine kit devices wired ideally.
     - ``tiles/benches/ratio.sp`` at tt, ss, ff and -40, 27, 85 C in ``signoff run
       signoff/tiles.toml``. signoff's netlist has no wire resistance for npn13G2 cells, so
       the wiring part rests on the hand calculation in ``tiles/README.md`` (``tool:`` row
       ``tiles:pex:hbt_ratio8``).
   * - DR-3
     - Sizing worked at 27 C typical. The rows bind at ff -40 C (DR, low edge) and ss 85 C
       (supply, high edge), where no tuning current met DR and supply together at k_n = 10.
     - high
     - Budget redone at the binding corners, tuning range at most 0.33 X to at least 2.75 X,
       the tune bench sweeps 5 to 500 MHz, and k_n and m are measured before X is chosen.
     - ``logfilter/study/sizing.md`` sections 1 and 2 (k_n and m measured), then
       ``logfilter/study/core.md``: with the 3:1 inverter the supply and both ends of the
       tuning range are met at every corner (figures table). Row ``dr`` open.
   * - DR-4
     - With 64-unit arrays the DC gain, a product of about eight coefficient ratios, spreads
       by about 0.32 dB against the +-0.5 dB the mask leaves.
     - high
     - sigma(DC gain) <= 0.17 dB budgeted. Levers in order: fewer independent ratios, more
       units within npn13G2.bR, a DC-gain trim searched by the bench.
     - The DC-gain trim is built (``out_trim``, 7 bits of about 0.04 dB, searched by the
       mask and noise benches): over 40 samples at tt 27 C the gain at 100 kHz spreads by
       0.65 dB untrimmed and 0.011 dB trimmed (``signoff run signoff/logfilter.toml`` at
       6fce99c). With the levers of the last schematic pass the mask misses in 1 of 120
       samples (0.574 dB at tt -40 C, run c26d938; 11 of 120 at 6fce99c), and in 3 of 120
       (0.607 dB, run 9fd13ab) once vbp's line capacitor is in thick oxide (case 11), by the
       passband's peak, which the sign inverters' ratio spread sets
       (``logfilter/study/core.md``). ``make mc`` over 200 samples. Row ``mask`` open.
   * - DR-5
     - Junction and wiring capacitance on the shifted nodes puts a pole at 12 to 18 times the
       edge, with +1.8 to +2.6 dB of peaking that tuning cannot remove.
     - high
     - A shape budget from synth's pole model, optional pre-distortion with a corner test,
       and no quarter-current shifts.
     - ``test_ladder.py`` (pole model against ngspice to 0.1 dB, pre-distortion and its corner
       test) and ``logfilter/study/sizing.md`` section 4 (8.1 fF per unit measured, pole at
       79 times the edge, so pre-distortion stays off).
   * - DR-6
     - With itune = 0 the state nodes sit at 0 V, so an injector sees the whole rail (1.500 V
       on the bench, 1.545 V from the LDO).
     - high
     - A keep-alive from the rail (an rppd into the tuning input,
       ``logfilter/cells/tune_bias.spice``) biases every node whatever itune does once the
       rail is up; while it rises, itune is held at zero (case 24).
     - The startup bench (rows ``vce_startup`` and ``vce_startup_rail``). The keep-alive
       into itune biases the nodes but does not charge the state capacitors within the 1 us
       ramp, so a second branch of it now makes the line vcl of a start-up clamp: npn13G2
       followers hold the state nodes at about 0.2 V while the rail ramps (``tune_bias``,
       ``QCL1`` to ``QCL3`` in the core). Both rows met at every corner on the schematic,
       ``vce_startup_rail`` at 1.487 V worst (ss 85 C, run 1a765a9; case 4 below).
   * - DR-7
     - Planted faults that cannot fail the item they name: an emitter on vss gives exactly
       1.500 V, and a sign flip in synth changes only the schematic.
     - medium
     - The Vce fault moves to the LDO, the sign flip is caught by synth's own pole test and by
       lvs, and every fault is a ``[[fault]]`` that signoff plants in a copy.
     - ``signoff/tiles.toml`` (seven checker faults and the XOR's) and
       ``signoff/logfilter.toml`` (``leapfrog_sign_flipped``, ``vce_scan_skips_one``), all
       caught. The rest stand under ``faults:`` in ``signoff/pending``.
   * - DR-8
     - At vin = 1.77 V an hv amplifier forcing Vbe-level nodes needs 1.9 V, and the pass
       device's R_on is 1.6 times higher at 85 C than at -40 C.
     - high
     - The bandgap core and its amplifier run from vout on LV devices with a start-up from
       vin, and the pass device is sized at ss 85 C.
     - None yet. The LDO is not built (``ldo:spec:dropout`` and its neighbours in
       ``signoff/pending``).
   * - DR-9
     - The filter at a 100 MHz edge, ss 85 C, draws 5 to 6 mA, beyond the LDO's 5 mA rows.
     - medium
     - The LDO is sized for 6.5 mA, with the stretch row ``vout_filter_max``.
     - None yet (``ldo:spec:vout_filter_max``).
   * - DR-10
     - About 350 to 450 single-thread minutes of sign-off against a 60-minute CI.
     - medium
     - A budget of run counts times measured seconds, searches started from committed
       tuning currents, short transients, one thread per ngspice run.
     - ``doc/ci-budget.md`` (the fresh-clone run it names) and
       ``logfilter/benches/start_itune.csv``.
   * - DR-11
     - The specification's fault "one capacitor array cut to 60 %" cannot fail the mask in C1
       or C3 after the search retunes the edge, and a trim searched on the mask could hide it
       in C2.
     - high
     - Plant the cut in C2, search the trim on DC gain alone, and require the fault to fail
       ``model_edge`` as well.
     - The trim is searched on the gain at 100 kHz alone, never on the mask figure
       (``search_code`` in ``logfilter/benches/run.py`` and its tests). The fault needs the
       layout and the model, which are not built (``faults:logfilter:c2_cut``).
   * - DR-12
     - Even with a 3:1 inverter ratio, DR stays near 44 dB at equal supply, and raising X for
       45 dB costs 3.8 mA.
     - high
     - The noise count must fall by at least 1 dB at no supply cost, from the MOS devices
       (sinks in strong inversion with filtered gates, a quieter inverter PMOS half).
     - Partly built: L = 4 um references with filtered gate lines (``tune_bias``). The
       inverter bench (``make inverter``) shows the inverter at about 2.3 times the mirrored
       shot noise, most of it from its PMOS pair. Tried after it (``logfilter/study/core.md``,
       variants A, D, E, G, K): a quieter inverter PMOS gains 0.1 dB at the worst point, the
       supply that the I_t / 10 input saves bought 0.9 dB but cost the top of the tuning range.
       The MOS devices hold 66 % of the noise power (``logfilter/study/noise.py``). The last
       schematic pass gained 1.5 dB at no supply (I_ref = I_t / 2, a bypass across the
       output level shift, vref 0.40 V, a smaller state-2 offset) and measured the floor:
       46.8 dB with every MOS and resistor noiseless, 45 dB by current alone at about
       6.6 mA (``logfilter/study/core.md``, the DR floor). Rows ``dr``, ``dr_25``,
       ``dr_100`` missed (41.75 dB at ff -40 C, run 9fd13ab), out of reach within the
       supply.
   * - DR-13
     - With the tuning input taken at I_t/10 the keep-alive is multiplied by ten, which puts
       the edge floor near 23 MHz at ff -40 C and fails ``edge_low``.
     - medium
     - Size the keep-alive for the input ratio, and check ``edge_low`` and
       ``vce_startup_rail`` together.
     - Fixed at b56f38c: the tuning input is I_t / 10 and the keep-alive a tenth (rppd 0.5 x
       4800 um, about 0.3 uA). ``edge_low`` met at 24.17 MHz (ff -40 C, run b56f38c);
       ``vce_startup_rail`` still missed at 1.5749 V, as it was before the change (the
       start-up on the high rail is still open). Test:
       ``logfilter/cells/tests/test_tune_bias.py`` ties tune_bias's references to the input
       ratio.
   * - DR-14
     - I_ref = I_t raises every state node by n Ut ln 4 (36 mV), leaving the PMOS sources 0.25
       to 0.30 V at ss -40 C on 1.455 V.
     - medium
     - Lower vref by about 36 mV and check the sources' headroom at ss -40 C on 1.455 V.
     - Tried (``logfilter/study/core.md``, variant A: I_ref = I_t, vref 0.314 V): the supply
       rose to 3.14 mA at ss 85 C and DR fell 3 to 5 dB, since in a log-domain filter the
       output noise grows with I_ref as the signal does. Not adopted. The last schematic pass
       takes I_ref = I_t / 2 with vref raised to 0.40 V for the sinks, so the PMOS sources
       lose headroom instead: at ss -40 C on 1.425 V they keep 0.23 V (rail less the shifted
       nodes, the input and the output level shift), and the trimmed mask there is 0.00 dB
       (row ``mask_rail``, runs c26d938 and 9fd13ab).
   * - DR-15
     - The inverter ratio moves 1.97 to 2.13 with current, so a trim found at 50 MHz leaves
       about +-0.5 dB at 25 and 100 MHz.
     - medium
     - One trim code per die, held in ac25 and ac100, and the inverter held to its 1 % ratio
       target over the range.
     - The inverter is built to the target: ``make inverter`` at 49779a4 gives a small-signal
       ratio within 0.72 % of 3 over 42 to 525 uA at tt 27 C and 0.66 % at ff -40 C, 1.59 % at
       ss 85 C (``logfilter/study/core.md``). The ac25 and ac100 benches hold the code found at
       50 MHz and 27 C. At c26d938, with the whole-unit 3:1 NMOS pairs (the small-signal
       ratio 1 to 3 % above 3), ``mask_25`` was met (0.31 dB) and ``mask_100`` missed by
       0.04 dB at sf 85 C, where the trimmed gain had drifted to -0.9 dB. Half of that drift
       was the gate current of vbp's line capacitor (case 11); with it in thick oxide both are
       met, 0.25 and 0.33 dB (run 9fd13ab). Fixed in the schematic.
   * - DR-16
     - A planted base-emitter short of one translinear npn13G2 leaves no path from iin to
       iout, so the trim and edge searches run out of range and the ac bench exits 1, which
       signoff counts as a crash, not a catch.
     - high
     - A search that reaches an end code or a range bound holds there, the bench measures
       and prints the failing figure and exits 0, and a simulator error still exits 1
       (``logfilter/benches/run.py``). The short is planted in the core's layout
       (``tests/faults/be_short.patch``), with the ``[[fault]]`` entry ``be_short_lvs``; the
       entry for spec:mask waits for the top cell's layout and for the mask row to pass on the
       clean design, since until then it can catch nothing (signoff said so of a first entry).
     - ``test_fault_bench.py`` (one QS1 unit's base on its emitter: exit 0, mask_dev_db
       123 dB), the held-search tests in ``test_run.py`` and ``test_trim.py`` (just inside and
       just past each end, garbled gains fail). ``be_short_lvs`` is caught; the mask's part
       stands as ``faults:logfilter:translinear_be_short`` in ``signoff/pending``.
   * - DR-17
     - MIM, its Metal5 plate or a top metal over a TRANS region breaks rule npnG2.b, and no
       deck rule or checker invariant sees it.
     - high
     - MIM over MOS devices, resistors and routing only, 4.9 um from every TRANS: the core's
       MIM sits 3 um above its npn13G2 rows (Metal5 5.3 um from the nearest TRANS) with the
       bias mirrors, the bypass and the lead under it. The layout checker's invariant
       ``trans`` (``tiles/check``) allows only the unit's own layers and Metal1 to Metal4 over
       a TRANS and keeps MIM, Metal5 and the top metals 4.9 um away.
     - ``tests/faults/mim_near_trans.patch`` (the MIM 1 um above the rows: "Metal5 at 3.33 um
       from TRANS"), ``[[fault]] mim_near_trans`` in ``signoff/logfilter.toml``, and
       ``hbt_pair``'s ``mim_over_trans`` in ``signoff/tiles.toml``; the checker's own cases
       just inside and just past 4.9 um in x and y (``tiles/tests/check.tcl``,
       ``check_test.sh``). Fixed.
   * - DR-18
     - ``mim_array`` takes one odd-count group, and synth's C1 73, C2 30, C3 49 had two.
     - high
     - Synth draws every capacitor as an even count and chooses the unit's side with the
       counts: 78, 32 and 52 units of 19.38 um, the shape within 0.010 dB of the Chebyshev
       up to 1.2 times the edge (``logfilter/synth/README.md``). Fixed in the schematic.
     - ``logfilter/synth/tests/test_caps.py`` (every count even, the best of the neighbours
       scored on their own, the side on the grid, the pick in both orders and past its tie,
       refusals) and ``test_written_capacitors_keep_the_shape`` with and without
       pre-distortion. The matched sets are one-row pairs, each diode-connected device with
       the devices its base drives, every unit in exactly one array
       (``logfilter/synth/tests/test_layout.py``); the core's one MIM array and its 11 npn13G2
       arrays pass DRC, LVS and the layout checker.
   * - DR-19
     - The inverters' 2.94:1 NMOS pair (5 um against 3 x 4.9 um) cannot be drawn from whole
       units within LVS's 1 %.
     - medium
     - Both pairs are exactly 3:1 in whole units: ``neg_mirror`` 4 and 12 fingers of 1.25 um
       (``mirror_inv``'s units), ``neg_mirror_k`` 4 and 12 of 0.375 um. The small-signal
       ratio then sits 1 to 3 % above 3, which the trim and the lead absorb at 50 MHz.
       Fixed in the schematic.
     - ``make inverter`` and the filter's benches before and after (``logfilter/study/core.md``,
       the whole-unit NMOS pair), and the full sign-off of the design (figures table).
   * - DR-20
     - The block's MOS lines expand to about 1,160 extracted units, which would take the
       sign-off to about 290 CPU-minutes.
     - medium
     - The core is extracted and timed: 864 devices (225 npn13G2, 416 MOS, 220 cap_cmim,
       3 rppd, 100 of them dummies), about twice the block's budget on its own. The widest
       finger that matching allows is the unit cell's own 8 um (case 13), so the bias mirrors
       take 344 fingers. Open: ``layoutcheck:logfilter:logfilter``.
     - ``logfilter/benches/exttime.py`` at tt 27 C: ac 56.3 against 6.5 CPU-s, thd 86.0
       against 11.8 (``doc/ci-budget.md``).
   * - case 1
     - One hbt_ratio8 is too few HBTs for the LDO's reference: the kit's per-instance spread
       moves dVbe by several mV, tens of mV at vout, against +-45 mV.
     - high
     - The reference uses many hbt_ratio8 cells in parallel, and the amplifier's offset is
       budgeted (``ldo/README.md``). Project row ``vout_mismatch`` in ``signoff/ldo.toml``.
     - ``signoff sim signoff/tiles.toml ratio --corner tt --samples 30`` (commit cff3cbb):
       dVbe of the extracted hbt_ratio8 at 10 uA per group is 55.3 mV, sigma 2.89 mV over 30
       samples. The LDO is not built (``ldo:spec:vout_mismatch``).
   * - case 2
     - With itune = 0 the filter draws only its keep-alive current, below the LDO's lightest
       specified load, and no LDO bench runs there.
     - medium
     - The keep-alive current is the LDO's minimum load (``ldo/README.md``). Project rows
       ``vout_keepalive`` and ``vce_keepalive_step`` in ``signoff/ldo.toml``.
     - Found by reading the locked LDO rows, which all sit at 0.5 to 5 mA. Not built
       (``ldo:spec:vout_keepalive``, ``ldo:spec:vce_keepalive_step``).
   * - case 3
     - A full-scale input high in the passband drives state 2 below zero current: its gain
       peaks at 2.08 near 0.93 of the edge, a swing of 1.04 Iref on a bias of Iref. The
       10 MHz THD row does not see it.
     - high
     - Synth holds state 2 above Iref with constant terms (``state_offset`` in
       ``design.toml``), and the two-tone bench prints state 2's least current over Iref
       (``state2_min_iref``). Measured, the two tones swing state 2 by about 0.86 Iref, so it
       stays above zero without an offset (0.16 Iref at fs 85 C); the offset, now 0.2 Iref,
       is set by the trade of IM3 against THD (``logfilter/study/core.md``, the last
       schematic pass). Project row ``im3_46mhz`` (two tones at 44 and 48 MHz).
     - ``python3 logfilter/study/case3_state_gain.py`` (the synthesis' state space: 2.083 at
       w = 0.934), ``test_state_offset_holds_state_two`` (ngspice, ideal devices), the
       measure's own tests in ``logfilter/benches/tests/test_measures.py``, an AC run of
       node n2 against the bench at tt 27 C (0.444 against 0.429 Iref), and row
       ``im3_46mhz``, missed (figures table). Open.
   * - case 4
     - The start-up Vce row cannot fail: with the keep-alive dead an injector sees at most the
       bench rail, 1.500 V, which meets 1.5 V, while the LDO may give 1.545 V.
     - high
     - Start-up also on a 1.575 V rail (project row ``vce_startup_rail``), and a planted fault
       that removes the keep-alive.
     - ``logfilter/study/case4_vce_unbiased.sp`` (the kit's npn13G2 with its nodes unbiased:
       1.49999 V on 1.5 V, 1.57499 V on 1.575 V) and row ``vce_startup_rail``, met at
       1.466 V worst with the start-up clamp (run 6fce99c, all 15 corner points; see case 7).
       The planted fault ``keepalive_removed`` (both branches of the keep-alive) fails that
       row, caught in the same run (``[[fault]]`` in ``signoff/logfilter.toml``).
   * - case 5
     - Grouping matched devices by collector alone merges groups whose collectors share a rail
       (the filter's injectors all sit on vdd), so an AABB drawn for ABBA passes.
     - high
     - ``tiles/check`` groups devices by all their terminal nets and leaves tied-off dummies
       out.
     - The case ``centroid-shared-collector`` in ``tiles/tests/check.tcl`` and the planted
       fault ``aabb_shared_collector`` in ``signoff/tiles.toml``, caught. Fixed.

   * - case 6
     - Giving the output expander a level shift of its own at I_t adds 1.4 I_t of bias sinks
       on the last state node, and THD at tt 27 C falls from -40.1 to -39.4 dB.
     - medium
     - The last state's shift and the output's each carry I_t / 2, which keeps that node's
       sinks at the current they had (``design.toml``: ``bias.last_shift_ratio``,
       ``trim.shift_ratio``).
     - Scratch runs of the thd deck at tt 27 C (``logfilter/study/core.md``, the output
       trim): -39.43 dB, -39.97 dB with the new sinks ideal, -40.17 dB with the halved shifts.
       Rows ``thd`` and ``thd_100`` (met at 6fce99c).
   * - case 7
     - With the trim, vce_startup_rail rose from 1.487 to 1.514 V at ss 85 C: while the rail
       ramps vcn lags, the inverters' NMOS diodes are cut off and an inverter sinks over
       400 uA from state 1.
     - high
     - The start-up device XPSU that lifts vcn is 20 um long instead of 80 um.
     - Row ``vce_startup_rail``, 1.466 V worst at 6fce99c (1.514 V at 1de8755's tree, the
       same bench). Fixed.
   * - case 8
     - ngspice with KLU finds no operating point from nothing at some corners (tune at ff
       85 C on 3b6fe2c), where the default solver's gmin stepping does.
     - medium
     - A bench's first operating point runs without KLU, every later one with KLU from the
       previous point as nodesets.
     - ``test_klu_only_from_a_nodeset_and_never_for_noise``, and every tune run at 6fce99c
       (15 of 15). Fixed.

   * - case 9
     - The noise study's split gives each MOS group a share of what the npn13G2 units and
       resistors leave, in proportion to the totals ngspice reports per device, which sum to
       about 5.7 times that rest. It put 12 % of the noise power on the output level shift's
       bias XB5; replaced by a noiseless source of the same current, XB5 holds 4.3 %
       (ff -40 C, design of 33988df).
     - low
     - The split stays as ngspice gives it, and ``logfilter/study/noise.md`` says that its
       MOS groups are approximate. A single device's share is measured by substitution, as
       the levers were (``logfilter/study/core.md``, the last schematic pass).
     - The substitution run in ``logfilter/study/core.md``. No test: the split's own tests
       check its arithmetic on synthetic totals, not ngspice's per-device figures.
   * - case 10
     - The plan's lever "the output level shift at I_t" with the trim's step left at I_t / 512
       halves the trim's range to about +-1.1 dB. Against the untrimmed gain of ``make mc`` on
       6fce99c (mean +0.15 dB, sigma 0.71 dB, taken as normal) about one die in eight could
       not be trimmed.
     - medium
     - Not adopted: a capacitor across the output level shift (60 pF of lv PMOS) shorts the
       noise that the higher current was to reduce, and gains as much DR with the shift at
       I_t / 2 (``logfilter/study/core.md``, the last schematic pass: base_c30 and
       shift_full_c30 both 40.70 dB at ff -40 C).
     - The variants shift_full, base_c30 and shift_full_c30 in ``logfilter/study/core.py``.

   * - case 11
     - The thin-oxide line capacitor on vbp (XCP, 10,000 um2 of lv PMOS) leaks gate current
       out through the line's 19 kohm filter resistor, which lifts vbp above the reference
       diode's gate by 1.4 mV at 27 C and 50 MHz and 5.5 mV at 85 C and 100 MHz. The sources
       lose 2.7 % against the sinks, and the trimmed gain at 100 MHz and 85 C with them:
       mask_100 missed by 0.04 dB at sf 85 C.
     - medium
     - XCP in thick oxide (sg13_hv_pmos, 100 units of 10 x 10 um, about 40 pF, no gate current
       in the kit's model), in the same area. IM3 loses up to 2.4 dB with it, through the same
       bias balance, and the mask over mismatch 3 of 120 samples against 1 (``make mc``: 15 of
       200 against 9) (``logfilter/study/core.md``, IM3 and mask_100 attempts).
     - Hand decks of the ac100 run (``logfilter/study/core.md``, where the trimmed gain goes),
       the variants ``vbp_mim15``, ``vbp_mim30`` and ``xcp_hv100`` in
       ``logfilter/study/core.py``, and row ``mask_100`` in the sign-off (figures table).
       Fixed in the schematic.

   * - case 12
     - The supply bench's first operating point, from nothing at trim code 127, failed at ss
       -40 C (gmin and source stepping and the transient start all gave up) once the starting
       tuning currents were regenerated from the run of 9fd13ab (14.635 uA, where 14.812 uA
       had converged); the same point at the nominal code converges.
     - medium
     - A bench whose first operating point is at another code solves the nominal code's first
       and starts from it as nodesets (``Bench.prime`` in ``logfilter/benches/run.py``); the
       point it measures is the same one.
     - ``test_first_operating_point_away_from_the_nominal_code_is_primed`` and
       ``test_a_failed_prime_keeps_the_bench_code_and_fails``; the supply bench at ss -40 C
       (1.683 mA, against 1.682 mA from 14.812 uA in the run of 9fd13ab) and the fresh-clone
       run that failed there (``.ci/run`` of 58b686e) and the one after the fix. Fixed.

   * - case 13
     - The core's first layout drew the bias mirrors in fingers of 20 um against their 8 um
       reference cell: at the unit's gate voltage the kit's lv NMOS carries 40 % more per um at
       20 um than at 8 um and the PMOS 8 % less, so the extracted core's gain fell to -7.5 dB
       and it needed twice the tuning current. The same fingers in the schematic gave the
       same -7.4 dB.
     - high
     - Every bias finger is the unit cell's own 8 um at 4 um; a node of an odd cell count
       draws its last cell as two fingers of 4 um in a side array (``logfilter/synth/layout.py``).
       The untrimmed gain of the extracted core is -0.43 dB.
     - ``test_bias_fingers_are_the_unit_cell``, ``test_bias_packing`` and
       ``test_mos_arrays_draw_the_netlists_widths`` (``logfilter/synth/tests/test_layout.py``);
       ``exttime.py`` on the extraction. Fixed.

   * - case 14
     - The extracted netlist keeps the arrays' dummy npn13G2, every terminal on one net. The
       kit's self-heating model sees no dissipation in them, and every operating point that
       holds one falls back to gmin stepping: 869 iterations and 19 s instead of 11 and 0.3 s.
     - medium
     - The benches leave out every npn13G2 whose terminals lie on one net (and the pieces
       NET__* of an RC extraction), with the line's continuations, and print how many
       (``without_dummies`` in ``logfilter/benches/run.py``).
     - ``test_dummy_npn_left_out`` and ``test_netlist_without_dummies_keeps_everything_else``
       (``logfilter/benches/tests/test_run.py``); the ac bench on the extraction, 143 CPU-s
       with the dummies and 19.5 without, the same figures. Fixed.

   * - case 15
     - On the extracted core the lead path's wiring adds 13.8 ohm to R2's 12.9 ohm (q2 4.7,
       p2 3.1, n2 6.0), and the edge reaches only 38.1 MHz at the range's top at tt 27 C.
       Left out, those three nets' resistance lets it tune to 50 MHz at 20.6 uA with a mask of
       0.30 dB. A first layout with the lead on 0.8 um channel tracks and single vias had
       reached 27 MHz.
     - high
     - Not fixed. Attempts: the lead's wires as Metal4 plates stacked from the MIM's stubs up
       (p2 8.3 um tall under both devices, n2 6 um from its track to R2's head, q2 7 um over
       SW2) took the path from 13.8 to 11.6 ohm (n2 4.4, q2 4.1, p2 3.1; commit a2c4305).
       What is left is the heads' via stacks (about 1 ohm each), C2's share of the MIM's buses
       and the point where the extraction joins the npn13G2's emitters. R2 drawn at 24 and
       32 um instead of 16 um (on that extraction, `exttime.py`): at 32 um the core tunes to
       50 MHz at tt 27 C with a mask of 0.37 dB and at ff -40 C with 0.21 dB, but at tt -40 C
       and ss 85 C the edge stays at 45 and 33 MHz at the range's top, so R2 was left as
       synthesised. Case 20 shows that the supplies and C1 and C3 weigh more than the lead.
     - ``logfilter/benches/exttime.py`` on the extraction and its variants without the three
       nets' resistance; ``logfilter:spec:edge_high`` in ``signoff/pending``.

   * - case 16
     - The extraction gives the wires to an npn13G2 no resistance, so the emitter paths are in
       no simulated figure. Estimated from RSMET2 to RSMET4 (88 mohm/sq) and RVIA2 and RVIA3 (9 ohm a cut,
       *SG13G2 Process Specification*): an array's Metal4 emitter bus, 0.9 um tall and up to
       291 um long, drops a third of its group current times 28 ohm on average, about 1 mV at
       75 uA; a jumper's four Via3 and the rows' 2 um Metal2 tracks (up to 13 ohm) add 0.3 to
       2 mV. Arrays on one state node then sit 1 to 3 mV apart, 4 to 12 % of a coefficient.
     - high
     - Not fixed yet: emitter buses and row tracks wide enough for a tenth of that (TopMetal
       tracks in the rows' channels, which sit 8 um from TRANS, and via arrays at the buses),
       or shorter arrays.
     - The estimate only; ``logfilter:spec:mask`` in ``signoff/pending``.

   * - case 17
     - A planted fault on row ``mask`` can catch nothing while that row fails on the clean
       design: the mask over the 40 mismatch samples misses (14 of 120 samples in the run of
       3596c3f), so signoff refuses the entry ("spec:mask fails without the fault too"). The
       specification's base-emitter short and C2 cut both name spec:mask.
     - medium
     - Not fixed: the two entries wait until the mask row passes on the clean design and the
       top cell is drawn. Rows ``mask_25`` and ``mask_100``, met, would catch both faults
       today, but the specification names ``mask``.
     - ``faults:logfilter:translinear_be_short`` and ``faults:logfilter:c2_cut`` in
       ``signoff/pending``; signoff's answer to the entry in the fresh-clone ``.ci/run`` of
       b35b2d5.

   * - case 18
     - The output trim, drawn with few large devices (146 against 536 before), is 206.6 x
       87.9 um: its return mirror keeps 16 um gates for the Vds difference of its diode and
       copy, a row of ten of them with its dummies, 168 um long. It does not fit under the MIM
       beside tune_bias's line capacitors, so it sits above the core, and the block is
       442.8 x 425.4 um, 188,353 um2 against the 150,000 um2 of row ``area``.
     - high
     - Not fixed: out_trim redrawn as a strip the block's width and 44 um tall gives about
       169,000 um2; the MIM's dummy ring in narrow dummies (about 15,000 um2) and the line
       capacitors in thick oxide under more of the MIM are the other reserves.
     - ``logfilter:spec:area`` in ``signoff/pending``; signoff's ``logfilter.area_um2`` in the
       run with ``-D top=build/gds/logfilter.gds``.

   * - case 19
     - The block's extracted netlist holds 1,305 devices (229 npn13G2, 764 lv and 10 hv MOS,
       220 cap_cmim, 82 rppd), 9,663 resistors and 5,349 capacitors. An ac step at tt 27 C
       takes about 30 s against 1.5 s on the schematic, so the sign-off's 69 CPU-minutes would
       grow to about 1,400, against about 100 for the whole of CI. Most of it is the supplies'
       resistor meshes (the rings of every array): the tune bench takes 185 CPU-s on the
       extraction and 33 with vdd's and vss's resistors merged.
     - high
     - CI runs drc, lvs and pex on the block's layout and judges the rows on the schematic
       with every drawn cell; ``make signoff-extracted`` judges every row on the extraction,
       outside CI. Next: fewer fingers (the bias units, 344 fingers of 8 um, in wider fingers
       with their reference), supply straps that leave fewer mesh nodes.
     - ``doc/ci-budget.md``; ``layoutcheck:logfilter:logfilter`` and the ``logfilter:spec``
       rows in ``signoff/pending``.

   * - case 20
     - On the block's extraction at tt 27 C the edge at the range's top (60 uA) is 39.4 MHz
       against 148.9 MHz on the schematic, and the bottom 12.3 against 15.7 MHz: the passband
       sags from 1 MHz on and the response loses its ripple. Merging the resistors of groups of
       nets (the tune bench on variants of signoff's netlist of commit 6233a13) gives the
       top edge at 127.2 MHz with every resistor merged, 56.2 with vdd's and vss's, 94.3 with
       those and n1's and n3's (C1 and C3 and their emitters), 68.5 with the supplies and the
       lead (n2, p2, q2), 57.4 with the supplies and the bias lines, and 121.0 with the
       supplies and every signal net.
     - high
     - Not fixed. The supplies run on 3 um Metal3 tracks 335 um long (about 11 ohm end to
       end) and through the rings' meshes, so tune_bias's references and the core's mirrors
       sit millivolts apart at the range's top, where the core draws about 6 mA. The schematic
       shows the same with a resistor in the core's supply alone (tune bench, tt 27 C): 3 ohm
       in vss takes the top edge from 147.3 to 48.3 MHz, 3 ohm in vdd to 126.5 MHz, 3 ohm in
       each to 49.1 MHz, while 20 ohm in each of tune_bias's own gives 142.9 MHz. The sinks'
       units (8 um by 4 um at I_t / 40) work near weak inversion, where 15 mV at their sources
       moves their current by about a third against the sources'. On the extraction the vss
       network puts 3.2 to 22.7 ohm (median 12.3) between the reference XNI's source and the
       sinks' sources (its resistors alone, solved for each sink). C1 and C3 see their buses'
       resistance in series. Attempt: the via bars and Metal4 stub at each bias array's ring
       run along the array's whole bottom side instead of its first 40 um; the top edge stayed
       at 38.7 MHz and the resistances as they were, so the rings are not where the drop is,
       and the change was left out. Next: the sinks' reference diode inside the sinks' arrays (its
       vbn taken where the sinks' sources are), source degeneration in the bias units, vss
       straps on TopMetal2, the MIM groups' buses strapped on TopMetal2.
     - The tune bench on the extraction and on its variants; ``logfilter:spec:edge_high`` in
       ``signoff/pending``.

   * - case 21
     - The layout checker takes a cell's arrays one level down. On the block's top cell the
       arrays lie two levels down, in the core and the periphery cells, so it would judge every
       device of the block as one group and fail it.
     - low
     - Not fixed: ``make check-layout`` checks the core and the four periphery cells on their
       own and leaves the top cell out. Across cells, the npn13G2 keep-out from the MIM stands
       on tune_bias's own figure (its TRANS 8.5 um from the core's Metal5) and the kit's DRC
       of the block passes.
     - ``layoutcheck:logfilter:logfilter`` in ``signoff/pending``; the Makefile's
       ``CHECKED_CELLS``.

   * - case 22
     - In a copy of the project, signoff ran the clean builds of two faults (``make layout``)
       and the layout checker of a third at the same time; the checker read
       ``logfilter_core.gds`` while another build was writing it and stopped on a garbled
       record, so ``mim_near_trans`` could not be judged (run of 6b6e208).
     - medium
     - Every GDS is written beside its target and renamed onto it (``tiles/build.tcl``,
       ``gds::write``), so a reader sees the old file or the new one. Fixed.
     - The faults of run 4534004, all eight caught.

   * - case 23
     - A mask sample whose edge search found no 50 MHz edge within its tolerance in twelve
       steps stopped the ac bench with an error: two of the 120 mask samples of run 6b6e208
       gave no value, and signoff counted the mask row as an error instead of a figure.
     - medium
     - The search is held at the run whose edge came nearest, says so and measures there,
       as it already did at a bound of the range (``Bench.tune`` in
       ``logfilter/benches/run.py``). Fixed.
     - ``test_search_that_finds_no_edge_in_its_steps_holds_at_the_nearest`` and
       ``test_search_holds_at_an_early_run_when_the_later_ones_drift_away``
       (``logfilter/benches/tests/test_run.py``); run 4534004 (two samples held, masks 0.36
       and 0.31 dB).

   * - case 24
     - The THD rows hold for ideal sources at vref and iin, the start-up rows for itune held
       at zero while the rail rises; the ports table said neither.
     - medium
     - The ports table says so.
     - signoff sim at b39fac0, sources changed.

   * - case 25
     - Issue 36, on a clean checkout of 9e8bc07: ``logfilter:drc:logfilter/M4.e`` and
       ``logfilter:drc:logfilter_core/M4.e``, one place at (62.045, 117.215). In the lead,
       the rings' vss line and the switch's gate line, both Metal4 0.5 um wide and side by
       side from x = 29.4 to 94.69 um, were 0.22 um apart against 0.24 um (M4.e). The
       kit's KLayout deck and signoff's drc both passed the layout.
     - high
     - The vss line sits M4.e from the gate line, and the lead's own guard keeps the
       lead's Metal4 heights M4.e apart, where it took M4.b before; it also holds the gate
       line M4.e above q2's piece over SW2 (0.40 um now), which it did not check before
       (``core::lead`` in ``logfilter/cells/logfilter_core.tcl``). Fixed.
     - The guard stops the build where two of the lead's Metal4 heights come closer. No
       committed test measures M4.e. A probe of M1.e and M2.e to M5.e, not committed, found
       this place and no other in the 33 cells built at 9e8bc07, and no place in the two
       cells rebuilt with the fix; the kit's deck passes both of them. After the fix,
       signoff's drc, lvs and pex of the block pass, and thd25 on its extraction at tt 27 C
       gives -42.96 dB, as before.

The library's arrays keep every group's collector, base and emitter on nets of their own
(``tiles/lib/hbt.tcl``). The filter's arrays, whose injectors share vdd, are what case 5
guards.
