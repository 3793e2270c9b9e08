Design review
=============

The failing cases below come from the design review held before the build, from a second reading of
the plan, from building the first release, and from the review of the reduction design, which was
written before PRIMA was built and reviewed while the build went on. Each is kept with its fix and with the test or run
that covers it. A case whose part is not built yet names that part and stands in
``signoff/pending`` until it is.

.. list-table:: First review
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pi model wrote the far capacitance y2²/y3 into SPEF's C2 slot, which OpenSTA takes as the
       capacitor at the driver, so the planted swap fault could never be caught.
     - serious
     - Far C1 = y2²/y3, R1 = -y3²/y2³, near C2 = y1 - C1.
     - ``test_pi_model_of_uniform_line`` (C/6, 12R/25, 5C/6) and ``test_pi_model_of_one_resistor``
       (unequal end capacitances, both ways round) in ``tests/test_linear.py``; the same two through the
       ``*R_NET`` and back from OpenSTA in ``tests/test_spef.py``; run R's ``pi_error_pct`` against
       OpenSTA's own reduction of the full ``*D_NET`` on every net of the sample, and the planted
       ``pi_driver_far_swapped`` fault.
   * - 2
     - With current inputs at every pin G is a Laplacian: no expansion at s = 0, no Gramian.
     - serious
     - One form only, the driver pin a voltage input. Every factorisation checks its pivots and names
       the net.
     - ``test_current_inputs_at_every_pin_fail``, ``test_net_without_path_to_driver_fails`` and
       ``test_pivot_limit`` in ``tests/test_linear.py``. The check of negative poles before the
       Lyapunov solve waits for balanced truncation (``nodred:reduce:tbr``).
   * - 3
     - ``sta::set_pi_model`` replaces the SPEF's values on both edges, so a SPEF unit fault changes no
       STA figure.
     - serious
     - Two STA runs, a SPEF fault judged on the run that reads the SPEF alone.
     - The SPEF faults are judged on run R, which reads the SPEF alone (``spef_capacitance_unit``
       and ``pi_driver_far_swapped`` fail ``spec:spef_arrival``). Run B with the companion Tcl is not
       built: ``nodred:review:3``.
   * - 4
     - dlxtp_1 has no CLK pin. Its clock pin is GATE.
     - serious
     - Each sink's pin is its cell's ``clock : true`` pin in the kit Liberty, checked when the nets are
       written. dlclkp2_fan4_60um has a dlxtp_1 sink.
     - The clock pin tests of ``tests/test_liberty.py`` and ``tests/test_fixtures.py``, and
       ``test_a_case_table_pin_that_is_not_the_clock_pin_fails`` in ``tests/test_flow.py``. Run R's
       ``read_messages`` (no warning and no partially annotated driver on any SPEF of the sample), and
       ``test_spef_with_a_pin_the_netlist_lacks_raises_read_messages`` in ``tests/test_sta.py``.
   * - 5
     - On dlclkp_2 nets up to 1.5 mm the pi swap moves the arrival by less than the bound.
     - serious
     - A fault's case is chosen by its computed shift. The stress case is sdlclkp4_fan2_2800um,
       sdlclkp_4 with 2.8 mm of minimum-width met1 and two sinks. ``nodred shift`` measures in ngspice
       how far swapping the pi model's near and far capacitors moves the gating cell's delay on each
       edge at tt, and the case table records the shift with the run that made it. The stress case
       shows at least 31% on both edges at 40, 150 and 400 ps. dlclkp2_fan2_1500um shows 7.4% to 8.6%
       on the rising edge, under twice the 5% bound, so it is no fault case, as the review predicted.
     - The ``pi_swap_shift`` entries of ``layout/cases.toml`` and ``tests/test_shift.py``, whose
       linear stand-in for the cell matches a second computation on both edges and both pi copies.
       The ``pi_driver_far_swapped`` fault entry, judged on run R's sink arrival, which the stress
       case fails (``reports/faults.md``).
   * - 6
     - On a 20 um net the Elmore delay is about 0.13 ps, and a 1 ps edge decides the bound by rounding.
     - minor
     - The linear decks ramp in at most 1% of the net's smallest first moment, with a step limit equal
       to the ramp, and record it.
     - ``test_writer_refuses_rise_fraction_past_one_percent``,
       ``test_collect_refuses_rise_time_just_past_one_percent`` and
       ``test_collect_refuses_step_limit_just_past_rise_time`` in ``tests/test_ngspice.py``.
   * - 7
     - Magic can print negative capacitances, which would show up as a passivity miss.
     - minor
     - The fixture check fails on a node with negative total capacitance and on a zero or negative
       resistor, naming them.
     - ``tests/test_netlist.py`` and ``tests/test_fixtures.py``.
   * - 8
     - The EDA tools cannot be installed at these versions from the registries.
     - minor
     - ``.ci/run`` checks the versions on PATH and installs only Python and Debian packages.
     - ``.ci/run``.
   * - 9
     - No run counts were given.
     - minor
     - Every stage states its run count. Release 1 runs one ngspice session per corner in
       ``make`` and one per corner and bench in signoff.
     - The time that ``.ci/run`` prints.
   * - 10
     - On the 60 um net the wire adds about 0.6 ps to 165 ps, under the 2 ps floor.
     - minor
     - Such cases prove accuracy, and faults are judged on the stress case.
     - None needed.

.. list-table:: Second reading of the plan
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - OpenSTA keeps an ``*R_NET`` pi model for rising edges at maximum delay only, so a SPEF that
       ships as ``*R_NET`` gives a latch's closing edge and every hold check no wire. Both STA runs
       could pass while the SPEF is wrong on three of four edge and delay combinations.
     - serious
     - The shipped SPEF must give OpenSTA the wire on both edges at minimum and maximum delay, judged
       from the SPEF alone by report_dcalc on all four. A small ``*D_NET`` is one way.
     - The small ``*D_NET`` ships beside the ``*R_NET``, and run R judges its driver-arc delay and
       every sink's arrival on both edges at minimum and maximum delay against the full net
       (``doc/spef.rst``). On a net with a loop its falling edge waits for the STA comparisons
       (``nodred:sta:comparisons``).
   * - 2
     - Extracted capacitance was never compared with an independent value, so a doubled capacitance
       or a corner that kept nominal capacitance would pass every later check.
     - serious
     - Pairs of isolated straight trunks that differ only in length are extracted at all three RC
       corners. The difference of their capacitance must match length times area and fringe
       capacitance from Magic's technology file, and their resistance sheet resistance times squares.
     - The segment tests of ``tests/test_fixtures.py``.

.. list-table:: Found while building
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Magic 8.3.629's ext2spice with extresist keeps the net's whole substrate capacitance on its
       named node and writes the coupling capacitance a second time as rnode capacitance (on a two-cell
       net the rnode capacitances summed to the coupling total exactly). Its labels of one net also
       merge into one node, so the trunk's resistors vanish.
     - serious
     - ``nodred extract`` reads Magic's ``.ext`` and ``.res.ext`` instead. The capacitance that the
       route adds to the bare pins is spread over the route's nodes by extresist's area weights.
     - The segment tests of ``tests/test_fixtures.py``, and ``tests/test_extract.py``.
   * - 2
     - extresist's last digits followed Magic's memory layout. With address randomization off, the
       loop net rebuilt in a temporary folder differed from the same build in ``build/layout`` in the
       seventh digit of its node capacitances, so a fixture could not be rebuilt in a clone elsewhere.
     - minor
     - Magic runs in a scratch folder whose path has one length, with one fixed environment and paths
       relative to that folder.
     - ``test_build_repeats_committed_fixture`` and ``test_build_repeats_committed_loop_fixture`` in
       ``tests/test_extract.py``, which build in a temporary folder.

.. list-table:: Review of the reduction plan
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The training ramps started at 5 ps, which is a slow ramp on a net of 0.1 to 0.8 ps, so any model
       that matched two moments passed training there. The rule chose one block (q = 5) for
       dlclkp2_fan4_60um at ss_100C_1v60, with a training error of 0.064%, and that model missed the
       1% bound by 1.22% at s1_CLK against the release 1 near step in ngspice. The short nets missed
       by 0.15% to 1.22% on delay in the same way. The near step was also no unseen point, because on
       the long nets it gave the same error as the 5 ps training ramp to four digits.
     - serious
     - The ideal step joins the training ramps, and every short net now takes two blocks. The
       validation point is a ramp of the net's largest first moment with 10 fF extra at each sink,
       between the training points on both axes, run in ngspice for every net and corner. The near
       step is still reported and gates nothing.
     - ``tests/test_validation.py``, the regeneration test of ``orders.toml`` in
       ``tests/test_choose.py``, and the linear step figures of the release 2 report.
   * - 2
     - The sweep starts at 1/100 of the slowest pole, and a model whose G_dd is short of the reduced
       network's DC conductance is not passive at DC. With G_dd lowered by 1e-6 of itself, the sweep
       passed 20 of 36 sample models (dlclkp2_fan2_20um at tt: sweep ratio +7.3e-11, DC ratio -3.1e-3).
       A model rounded to nine digits was judged by chance.
     - serious
     - An exact driver test, G_dd - b̂ᵀĜ⁻¹b̂ not below -1e-10 of G_dd and C_dd not negative, which
       with definite Ĝ and Ê is the remaining condition of passivity. Model files carry full double
       precision, and the subcircuit writer of the next release must write 17 digits.
     - The driver tolerance cases of ``tests/test_passivity.py``.
   * - 3
     - The planted one-sided projection breaks passivity through a unit error. B̂ = WᵀB serves the
       outputs too, so the sink DC gain is 143 to 1.8e5. The one-sided bug that keeps the outputs on
       the unprojected ports breaks only the symmetry of Ê and passes the sweep on many nets.
     - minor
     - The reduction design says which test catches which form of the bug, and the fault report
       records the unit error.
     - ``reports/faults.md``.
   * - 4
     - With J = I in place of diag(-1, 1, ...), clean models give the same verdicts, so a test on clean
       models cannot pin the sign of the hybrid matrix.
     - minor
     - The sign is pinned by the closed-form entries of a one-resistor net and by a model with G_dd
       0.1% short, which the sweep fails under J.
     - The hybrid matrix tests of ``tests/test_passivity.py``.
   * - 5
     - At the second expansion point the start vectors of sdlclkp4_fan8_240um have deflation ratios
       near the 1e-8 tolerance (1.10e-8 at tt, kept, 9.70e-9 at ss, dropped), so q can change with the
       BLAS build. No such candidate is chosen in the case table.
     - minor
     - ``orders.toml`` keys each model by its blocks per point, and a run whose PRIMA gives another q
       than the recorded one stops and names both. Each drop's ratio is written with the model.
     - The order check of ``nodred/reduce.py`` and its test in ``tests/test_choose.py``.
   * - 6
     - The plan reversed the delay thresholds in words, claimed κ(V) of 1e16 to 1e18 on every net
       where V with more columns than states is singular by count, claimed real poles under the
       one-sided fault where one net has a complex pair, failed a run whose validation ramp came near
       a training ramp, and did not say what the passivity bench checks for a net without a chosen
       model or that it reduces afresh.
     - minor
     - The reduction design states each point as built. A validation ramp near a training ramp is
       moved off it, and ``nodred choose`` stops on a net that has no candidate within target.
     - ``tests/test_validation.py``.

The subcircuit and its playback were reviewed after the first build, by a reviewer with no part in
them, from the code, the decks and logs of a ``nodred run`` of the CI sample and signoff's runs of
its deck, and with probes of planted wrong models, failed measures and step limits. The findings
below were mended before the part was signed off, except where the fix column says otherwise. The
mends themselves (the first clock edge, the presets, the state check, the driver and wire parts)
were not reviewed again; their tests are named in the last column.

.. list-table:: Review of the subcircuit and playback
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The bound is a share of the whole delay from CLK, most of which is the gating cell's. On the
       four short nets of the sample the wire delay is 0.1 to 4.4 ps of 181 to 880 ps, and planted
       models with every wire resistance doubled, with the wire resistance removed, or with the sinks
       reversed passed there (at most 0.94 of the bound). On dlclkp2_fan2_1500um and
       sdlclkp4_fan2_2800um they missed by 2.1 to 8.3 times the bound.
     - serious
     - The bound is the specification's and stays. The long nets are the ones that test a model, as
       the case table intends, and the playback design says so with the planted figures. The deck now
       also measures the driver pin, and the report gives each model's worst driver and wire parts of
       the delay error, which gate nothing. A test plays the doubled resistance on
       dlclkp2_fan2_1500um with the kit cells and requires the miss.
     - ``tests/test_playback_cells.py``, and the playback tables of the release 2 report.
   * - 2
     - When a measure failed in a model copy, ngspice reported the error but the deck went on and
       printed the previous sink's error under the judged name, with exit status 0, so the count of
       judged figures did not change.
     - serious
     - Every measure is preset before it is taken, to -1 in the full copy and 1 in a model's, so a
       failed measure leaves a value that fails its error and nodred's level and delay checks.
     - The failed-measure cases of ``tests/test_playback.py``.
   * - 3
     - At tt the operating point leaves dlxtp_1 balanced with Q at 1.436 V, which flips during the
       slow clock edge just before the sink crosses. The check that compared each copy's state with
       the full copy's could not see it, since every copy holds the same balanced value.
     - minor
     - A first rising edge sets every sink cell's state, the fall and the second rise are measured,
       and every sink cell's Q must lie within 1% of the supply from ground before the measured fall.
     - The state and level cases of ``tests/test_playback.py``.
   * - 4
     - The design said slews are divided by the derate, which the deck never did. A run that failed
       before delivery left the previous run's models in ``build/models/``. Every sink takes the same
       extra load, and the load axis is the project's own, tied to no Liberty index. A new corner with
       the supply of another would take that corner's settling time and listing. A net whose orders
       differ between corners stops the run.
     - minor
     - The writer refuses a derate other than 1 and the design says so, and a run clears the delivered
       reduced models first. The equal sink loads, the load axis, the corner by supply (the writer
       refuses supplies within 0.1% of each other) and the one set of orders per net stay, and the
       playback design states them.
     - ``tests/test_playback.py``.

The repair of CI time and user runs took in the misses that the review of the playback listed after
it landed (the first six rows). A reviewer with no part in the repair then read its whole diff of the
package, the deck template, the docs and the tests' changes, and probed a multipoint row of one
point; the last five rows are its findings, all mended.

.. list-table:: Repair of CI time and user runs
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A case table of a user's own nets ran 924 s of simulation and then stopped without reports,
       because the playback bench for signoff needs ``[[cell]]`` rows that the user's nets lack.
     - serious
     - Orders, multipoint rows, kit cells, Liberty limits and the models to build are checked before
       any simulation, and signoff's benches are written only for the sample that the configuration
       names; a sample that it names in part stops the run.
     - ``tests/test_flow.py``, the cases of inputs checked before anything is simulated.
   * - 2
     - ngspice keeps a measure to seven digits, so every delay error below 0.0001 ps read as zero and
       the report named a place for a worst error of zero.
     - serious
     - The deck measures each error as the shift between the model's crossing and the full net's, a
       table that is zero throughout says so, and every histogram states its resolution.
     - ``tests/test_playback.py``, ``tests/test_playback_cells.py`` (the floor of the full net
       against itself), ``tests/test_report.py``.
   * - 3
     - The linear validation error of an exact model was the transient's own error, so the figure
       could not tell the model from the time step.
     - minor
     - Each model is also held against the full net's own poles, and the full net's poles against the
       transient, beside the step error.
     - ``tests/test_choose.py``, and the release 2 report.
   * - 4
     - No net of the CI sample had a multipoint model, so signoff judged the multipoint expansion on
       no net.
     - minor
     - dlclkp2_fan2_1500um is marked multipoint and plays back its q = 9 two-point model.
     - ``tests/test_choose.py``, signoff's passivity bench and playback.
   * - 5
     - Playback points at ss loaded the gating cell past the kit Liberty's max_capacitance and drove
       sinks past max_transition, which STA would time on extrapolated tables.
     - minor
     - Every point is held against the limits, and the report and the run list those outside.
     - ``tests/test_playback.py``, ``tests/test_report.py``.
   * - 6
     - Single-token mutants survived: the subcircuit writer's symmetry test with ``<`` for ``<=``, and
       the passivity sweep's worst point with ``>`` for ``>=``.
     - minor
     - A pencil exactly at the limit is taken and one just past refused, and a sweep of equal values
       reports its first point.
     - ``tests/test_subckt.py``, ``tests/test_passivity.py``.
   * - 7
     - A ``[[multipoint]]`` row of one point, or of the order of another model, passed every check
       and stopped the run after the simulations, or left the multipoint model unbuilt.
     - minor
     - A multipoint row needs two different points, and the models are planned from the recorded
       orders before any simulation.
     - ``tests/test_choose.py``, ``tests/test_flow.py``.
   * - 8
     - The worst sink against max_transition was the last port on a tie, and its limit was rebuilt by
       a division, so a slew one unit past the limit could read as inside.
     - minor
     - The first port takes a tie and every slew is compared with its own limit.
     - ``tests/test_playback.py``.
   * - 9
     - A run that failed left the previous run's benches in ``build/benches/`` for ``signoff run``.
     - minor
     - A run clears them first, with the delivered models.
     - ``tests/test_flow.py``.
   * - 10
     - A pin without max_transition failed the run after all the playback, where Liberty gives the
       library's default.
     - minor
     - The limits are read before any simulation, and a pin without one takes the library's
       ``default_max_transition`` or ``default_max_capacitance``.
     - ``tests/test_playback.py``.
   * - 11
     - The pi-swap shift ran the kit's models without the settings of every other kit session.
     - minor
     - It runs with them. The recorded shifts of both nets came out the same to two decimals.
     - ``tests/test_shift.py``.

The clock-cell Liberty stage was written into ``doc/characterise.rst`` before it was built, and
reviewed by one reviewer with no part in it, who worked cases through it at the worst corners with
ngspice runs of the extracted cells: the slowest edges into 300 to 500 fF at ss, and the sharpest
edges into 0.5 to 1 fF at ff. The rows below are its findings. The build took them in before the stage
landed; the mends were not reviewed again.

.. list-table:: Clock-cell Liberty
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff and 0.5 fF, with ``reltol = 1e-5`` and ngspice's own steps, the output transitions of
       sdlclkp_4 and dfxbp_1 read 3 to 6% high and scattered by 0.8 ps from point to point, more than
       the 2% that the grid refinement tests, which would then chase the noise.
     - serious
     - ``trtol = 1`` in the deck: the transitions fall within 0.5% of a 0.25 ps step at the same cost.
     - ``tests/test_characterise.py``, the smallest-load row at ff against a 0.25 ps step within
       0.2 ps; it fails with the default ``trtol``.
   * - 2
     - A purely relative 2% rule asks 0.3 ps of a 15 ps transition and is meaningless for a delay near
       zero (sdlclkp_4 at ff, 1 fF and 3.5 ns: 35 ps).
     - serious
     - A centre misses only past the larger of 2% and 0.8 ps, the 2 ps floor in the same share.
       A table that still misses leaves its cell out of the shipped library, as the specification
       asks, and the cell must be listed.
     - ``tests/test_characterise_grid.py``, a value just inside and just past the floor.
   * - 3
     - Charge over the ramp and its settling made dfrtp_1's CLK 2.07 fF on both edges against 1.88 and
       1.68 fF over the ramp, and eight such lumped pins made dlclkp_2's delay 6.3% longer than eight
       real sinks, most of the 3% left for effective capacitance and the wire.
     - serious
     - Each edge's charge is taken over its own ramp; rise and fall capacitance now differ.
     - ``tests/test_characterise.py``: a second deck with its own sources and windows
       (``tests/cases/characterise/gate_charge.sp``) gives the same charges within 1%, and eight
       lumped pins against eight real sinks, which still differ by 3.1% (rise) and 1.5% (fall), are
       an expected failure listed in ``signoff/pending``.
   * - 4
     - A crossing found by its count from time zero picked the initialising edge of sdfxtp_2 at ff
       (SCE and D high), a delay of -39.85 ns.
     - serious
     - Every measure starts at its own edge (``td``), and the output must sit at the rail it leaves
       before the edge and at the other one after it.
     - ``tests/test_characterise.py``, the level checks just inside and past 1%.
   * - 5
     - The design's own figures put ss and ff past signoff's 10% kit median in either view, and a
       corner left out of the library would stop the nets, which need its pin capacitances.
     - serious
     - Both views were measured with signoff's reference check; the per-corner view passes ff (8.2%)
       and misses ss (11.1%), which is left out and listed. The whole library of every corner is
       written to ``build/characterise/`` for the sink terminations.
     - ``signoff/pending``; ``tests/test_flow.py``, a missing library stops the nets by name.
   * - 6
     - The centre of an interval understated the interpolation error at a knee (sdlclkp_4 fall
       transition at ff, 1 fF: 2.02% at the centre, 5.13% at worst).
     - minor
     - The bound is stated as holding at the centres; signoff's own point between grid points passed
       on every table.
     - ``doc/characterise.rst``.
   * - 7
     - A side state faster than the one characterised would have stopped dfrtp_1, and the clock level
       decides RESET_B to Q (CLK low slower at ss by 2.7%).
     - minor
     - Only a slower state stops a cell, past the larger of 0.5% and 0.2 ps, and RESET_B to Q is two
       conditional arcs, ``when : "CLK"`` and ``when : "!CLK"``, each with its own tables.
     - ``tests/test_characterise.py``; signoff's arcs check of both conditional arcs.
   * - 8
     - Without the ``clock_gate_*_pin`` attributes Yosys reported a malformed library and mapped no
       flip-flop, and the derate was stated backwards.
     - minor
     - The writer sets every clock-gating pin attribute and ``clock : true``; the derate is stated as
       Liberty defines it.
     - ``tests/test_mapping.py``.
   * - 9
     - Choosing the view by the project's own median at the kit's points would extrapolate 19 of 49
       flip-flop points and use another statistic than signoff's.
     - minor
     - The view was chosen once, outside CI, by signoff's reference check on both libraries.
     - ``doc/characterise.rst``, section "Choice of view".

The revision for SPEF, STA and balanced truncation was reviewed before any of it was built, by a
reviewer with no part in it who worked concrete cases through the plan with the project's fixtures,
its recorded orders, OpenSTA 3.1 and numpy. Its findings are kept here with the part that covers each.

.. list-table:: Review of the revision for SPEF, STA and balanced truncation
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - OpenSTA drops the resistor that closes a loop when it reduces a ``*D_NET``, so on
       dlclkp2_loop_fan4_300um its pi and Elmore values were 13% to 300% from the net's and the
       order of the resistor lines moved an arrival by 4.7 ps. A correct ``*R_NET`` would fail run R.
     - serious
     - On a net with a loop run R judges the ``*R_NET`` against the full net's moments and the small
       ``*D_NET`` against the ``*R_NET`` on the rising edge. The small ``*D_NET`` of a loop is a star
       tree that keeps y1 to y3 and every sink's Elmore delay (``doc/spef.rst``).
     - Run R on the loop net of the sample; ``test_run_r_on_loop_net_with_resistor_lines_in_two_orders``
       in ``tests/test_sta.py`` (OpenSTA's own R1 of the full net is 264 Ω one way and 149 Ω the
       other, while run R's items are equal); ``test_small_dnet_of_the_loop_net_keeps_elmore_and_total``
       and ``test_star_tree_hand_calculation`` in ``tests/test_spef.py``.
   * - 2
     - With one Hankel value discarded the bound of balanced truncation is reached exactly, at DC, so a
       limit of exactly 1 is decided by rounding.
     - serious
     - DC is added to the sweep and the locked limit is 1 + 1e-9.
     - Not built: ``nodred:reduce:tbr``.
   * - 3
     - Truncation does not keep the DC gain, so on 12 of the 18 net and corner pairs no order below q
       met the training target, and a bound checked at the chosen order only would be checked on
       nothing.
     - serious
     - The bound is checked at every order from 1 to q − 1, and where no order below q meets the
       target the report says so.
     - Not built: ``nodred:reduce:tbr``.
   * - 4
     - Only a model with two or more blocks at s0 = 0 carries y2 and y3. The chosen multipoint model of
       sdlclkp4_fan2_1200um at ss gave a pi 0.123% from the net's, and a truncated model matches no
       moment.
     - serious
     - The ``*R_NET`` is written from the chosen model with two blocks at zero, else the stress model,
       and the writer checks y1 to y3 and every first moment against the full net to 1e-6.
     - ``test_rnet_model_choice``, ``test_writer_refuses_a_model_past_the_moment_tolerance`` (0.99e-6
       passes, 1.01e-6 fails, on each moment) in ``tests/test_spef.py``; run R of ``make full`` writes
       sdlclkp4_fan2_1200um at ss from its stress model.
   * - 5
     - The baselines have no hybrid matrix, so the passivity sweep cannot run on them.
     - minor
     - Each baseline reports stability, and the eigenmode model the definiteness of its projected G
       and E.
     - Not built: ``nodred:reduce:baselines``.
   * - 6
     - The pi-swap fault was to fail on the driver-arc delay, which the specification does not name,
       and the budget left out two sets of transistor runs.
     - minor
     - The fault is judged on run R's sink arrival. The parts that add the runs state their counts.
     - The ``pi_driver_far_swapped`` fault entry, which fails ``spec:spef_arrival`` on the stress case
       at every corner (the rising sink arrival at tt and 35 ps moves from 736.5 to 892.7 ps in
       OpenSTA, ``reports/faults.md``); ``doc/ci.rst``.

The SPEF part departs from the plan in five places: run R reads the clock-cell Liberty as
characterised at every corner, ss included; the small ``*D_NET`` of a loop is a star tree; the small
``*D_NET`` of a tree keeps 16 nodes per trunk; the ``*R_NET`` folds in the rising-edge pin
capacitances; and poles and residues are written in 1/ps. One reviewer with no part in the design
tried to break each, with run R on every net of the case table at every corner, a sweep of 56 slews
and loads, synthetic loops and OpenSTA 3.1, before the part was committed.

.. list-table:: Review of the SPEF departures
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The trimmed tree met run R at every CI point but missed it at legal points of the stress case
       (1.40 of the bound at tt, 5 ps and 14 fF, and up to 3.33 at 5 ps and 130 fF), because
       OpenSTA's dmp_ceff_elmore driver-arc delay moves in steps of up to 3 ps and the trimmed pi was
       0.7% off. More trunk nodes only moved the steps (32 nodes still missed).
     - serious
     - The capacitance on the driver's trunk is moved, keeping its sum and first moment, until y2
       and y3 are the full net's, and the writer checks y1 to y3 and every Elmore delay to 1e-9.
     - ``test_small_dnet_keeps_y2_and_y3_on_every_tree_of_the_sample`` and
       ``test_small_dnet_of_the_stress_case_at_the_review_points`` in ``tests/test_spef.py``;
       ``reports/spef_sweep.md`` (worst 0.0054 of the bound over the sweep).
   * - 2
     - The ss SPEF ships with terminations from a library that does not ship, and only the bench
       checked that the terminations are the rise capacitances of the Liberty OpenSTA reads. With
       the kit's ss Liberty in OpenSTA the pi and Elmore rows missed by up to 1.1% and 1.3% on a
       tree, and passed on the loop net.
     - minor
     - Run R refuses terminations that are not the library's, the ``*R_NET`` names its library in
       ``*DESIGN_FLOW``, and ``doc/spef.rst`` and the ss row of ``signoff/pending`` say that run R
       runs at ss and runs A and B do not.
     - ``test_roundtrip_refuses_a_termination_one_percent_off`` and
       ``test_rnet_names_its_liberty_and_pin_cap``.
   * - 3
     - The star tree's sink resistors are fitted to the rise capacitances, so its falling Elmore
       delays on the loop net were 4.8% to 10.3% short with no extra load (at most 0.19 ps in
       OpenSTA) and a synthetic 3 mm ring's falling wire delay came out 10% short.
     - minor here, serious for a long loop
     - Recorded as a measured limit in ``doc/spef.rst``. The falling edge of a loop is judged against
       transistor-level timing, which is not built.
     - Not built: ``nodred:sta:comparisons``.
   * - 4
     - The star tree's closed form raised on two degenerate loops (all wire capacitance at the driver
       pin, and all of it at one node, where 904 of 2000 random cases failed on a rounding tie), and
       the check did not test y2 and y3.
     - minor
     - A hub-less tree when there is no hub charge, a hub clamped to the wire capacitance within
       1e-12, and y2 and y3 in the writer's check.
     - ``test_star_tree_with_all_wire_capacitance_at_the_driver`` and
       ``test_star_tree_hub_at_the_wire_capacitance``.
   * - 5
     - A capacitor on a node that no resistor reaches gives OpenSTA no message and no partially
       annotated driver.
     - minor
     - The ``*D_NET`` writer refuses such a node and a port on no resistor.
     - ``test_dnet_refuses_capacitance_that_no_resistor_reaches``.
   * - 6
     - OpenSTA keeps no pole or residue, so a slip in their units would pass every check.
     - minor
     - The writer checks that each load's written poles and residues give a DC gain of one and its
       ``*RC`` value to 1e-9.
     - ``test_poles_and_residues_against_rc_and_dc_gain`` and
       ``test_pole_units_fault_is_caught_by_the_writer``, which plants poles written in 1/s
       (``tests/faults/pole_units.patch``).

The reviewer found that the other departures hold: the ``*R_NET`` with the pin capacitances folded in
gave the full net's rising arrivals at every point, the star tree's pi in OpenSTA equalled the
``*R_NET``'s to 1e-7, reading the three files in any order or in separate processes gave identical
figures, and a wrong sink pin, a floating sink, a missing load and a wrong net name were each caught.

.. list-table:: Found after the SPEF part
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - OpenSTA 3.1 gives the shipped ``*R_NET``, read alone, no wire on falling edges or at minimum
       delay, and times the six cells from the kit's tables if the clock-cell Liberty precedes the kit's.
     - serious
     - Documented.
     - Not built: ``nodred:sta:comparisons``.
