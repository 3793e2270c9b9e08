SPEF and run R
==============

Every net is written for OpenSTA at every corner and at every STA point (an input slew at the gating
cell's CLK pin and an extra capacitance at every sink) as three SPEF files under
``build/spef/CORNER/POINT/``, where POINT reads like ``180ps_14fF``. Run R reads each of them in
OpenSTA and compares what OpenSTA holds and times with its own timing of the full extracted net.

.. list-table::
   :header-rows: 1

   * - File
     - Form
     - Contents
     - Shipped
   * - ``NET.spef``
     - ``*R_NET``
     - pi model, and per load the first moment (``*RC``) and the poles and residues (``*Q``, ``*K``)
       of the reduced model
     - yes, for the rising edge at maximum delay only
   * - ``NET_dnet.spef``
     - ``*D_NET``
     - small tree of resistors and grounded capacitors that keeps every sink's Elmore delay and the
       total capacitance
     - yes
   * - ``NET_full.spef``
     - ``*D_NET``
     - the full extracted net of the RC corner paired with the corner
     - no, it is the baseline of every OpenSTA comparison

Three files are written because no one form serves every reader. The ``*R_NET`` is the reduced
model in the form the SPEF standard gives it, but OpenSTA 3.1 keeps only its pi model and ``*RC``
values, under the rising edge at maximum delay. A falling edge at either delay, and a rising edge at
minimum delay, then see no wire and no load beyond the sink pins' Liberty capacitance, so timing from
the ``*R_NET`` alone fails the comparison with transistor-level timing on those edges. The small
``*D_NET`` is the form to time with: OpenSTA reduces it itself, per edge, with each load pin's Liberty
capacitance of that edge, so it carries the wire on both edges at minimum and maximum delay. The full
``*D_NET`` is the reference that both are held against.

Header and units
----------------

Every file names its form in ``*DESIGN_FLOW`` (``reduced *R_NET``, ``small *D_NET`` or ``full
extracted *D_NET``). The ``*R_NET`` holds its loads' pin capacitance, so it says ``PIN_CAP
INPUT_ONLY`` and names the Liberty whose rise capacitances it holds (``TERMINATIONS rise_capacitance
of build/characterise/CORNER/nodred_clock_cells.lib``), and the two ``*D_NET`` files say ``PIN_CAP
NONE``. OpenSTA 3.1 reads these strings and acts on none of them. Every file states its units: ``*T_UNIT 1 PS``, ``*C_UNIT 1 FF``,
``*R_UNIT 1 OHM``. Every value is written in those units as the shortest decimal that reads back to
the same double, so it reaches OpenSTA's single precision unchanged. The net is ``gclk``, the pins
are ``INSTANCE:PIN`` of the Verilog netlist of run R (``drv:GCLK``, ``s1:CLK``, ``s3:GATE``), and
internal nodes are numbered ``gclk:N``.

Poles and residues are written in reciprocal picoseconds, the reciprocal of ``*T_UNIT``. With
H(s) = Σ k/(s − p) for the voltage at a load over the voltage at the driver pin, H is a plain ratio,
so a residue has the unit of its pole, and with both in 1/ps the file's own numbers satisfy
Σ −k/p = 1 (the DC gain) and Σ k/p² = the ``*RC`` value in ps. A reader that scales times by
``*T_UNIT`` scales rates by its reciprocal and reads the same model.

Reduced ``*R_NET``
------------------

The ``*R_NET`` is written from a reduced model that matches at least two block moments at s0 = 0,
because the pi model needs the admittance moments y1 to y3. That is the chosen PRIMA model, or the
stress model of six blocks at s0 = 0 where the chosen one is multipoint with one block at zero
(sdlclkp4_fan2_1200um at ss). The model is terminated at every sink by the clock pin's rise
capacitance in the clock-cell Liberty plus the point's extra load, because OpenSTA adds no pin
capacitance to an ``*R_NET``. From its admittance moments:

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Place
   * - C2
     - y1 − y2²/y3
     - driver pin
   * - R1
     - −y3²/y2³
     - between them
   * - C1
     - y2²/y3
     - far end

``*R_NET`` takes y1 as the net's total capacitance. Each load has one ``*RC`` with the model's first
moment at that sink, followed by ``*Q`` and ``*K`` with every pole of the terminated model and that
load's residues. Before anything is written, y1 to y3 and every sink's first moment of the model are
compared with the full net's under the same terminations, and a difference past 1e-6 stops the run
with the net named. The poles and residues as written must give each load a DC gain of one and its
``*RC`` value to 1e-9, since OpenSTA keeps neither and no later check would see a slip in their
units.

Small ``*D_NET``
----------------

On a tree the small ``*D_NET`` keeps the ports, every branch point (a node with three or more
resistors) and 16 interior nodes of each trunk between two kept nodes, those nearest to equal steps
of the trunk's resistance. A removed node's capacitance is handed to the kept nodes on either side in
proportion to the resistance on the far side. That keeps every sink's Elmore delay and the total
capacitance exactly, whatever the terminations.

Trimming alone leaves the pi model a fraction of a percent off (C2 +0.7%, R1 +0.2% and C1 −0.14% on
the stress case at 16 nodes), and OpenSTA's dmp_ceff_elmore driver-arc delay moves in steps of up to
3 ps as the pi model crosses its internal tolerances. The trimmed tree then missed run R's bound by up
to 3.3 times at legal points of the stress case that the CI points do not hit (tt at 5 ps with 130
fF, in the design review of this part), although it met it at every CI point. The capacitance along
the longest kept trunk from the driver pin is therefore moved once more, keeping its sum and its
first moment about the driver, so that y2 and y3 under the rising-edge terminations and the point's
load are the full net's to 1e-12. Every sink's path runs through the whole trunk or not at all, so the
sum and the first moment fix its Elmore delay, and the move is the least relative change (Gauss-Newton
in the two moments over the directions that keep both). The writer then checks y1 to y3 and every
Elmore delay against the full net to 1e-9. Over the sweep that ``bench/spef_sweep.py`` runs (seven
slews from 5 ps to 1.5 ns and eight loads from 0 to 150 fF, on every net of the case table at every
corner, ``reports/spef_sweep.md``) no run R item then reached a hundredth of the bound, on either edge
at either delay, although the falling edge's pin capacitances are a tenth below the rising ones that
y2 and y3 were matched for.

OpenSTA walks a ``*D_NET`` depth first and drops the resistor that closes a loop, so on a net with a
loop its reduction of the full net is wrong and depends on the order of the resistor lines. The
small ``*D_NET`` of such a net is therefore a star tree, built in closed form from the full net's
moments under the rising-edge terminations and the point's load. The driver pin keeps a capacitor
C_d, one resistor R_p leads to a hub with C_h, each sink whose Elmore delay T_k exceeds the hub's
delay τ hangs from the hub by R_k = (T_k − τ)/c_k, and every other sink hangs from the driver pin by
R_k = T_k/c_k, where c_k is the sink's termination. The moments fix

    C_h τ = −y2 − Σ c_k T_k,   C_h τ² = y3 − Σ c_k T_k²,   R_p = τ / (C_h + Σ c_k of the hub's sinks),

and C_d takes the rest of the wire capacitance. For any RC net both hub quantities are positive and
the hub never takes more than the wire's capacitance. They reach zero only when all wire capacitance
sits at the driver pin, and then every sink hangs from the driver pin and there is no hub. A hub that
passes the wire capacitance by rounding (1e-12) is set to it, and any other case stops the writer with
the net named. The star tree has the net's y1 to y3 and every Elmore delay on the rising edge, so
OpenSTA's reduction of it equals the ``*R_NET``.

The falling edge of the star tree is not the net's. Its sink resistors are fitted to the rise
capacitances, 11% to 14% above the fall ones, so on dlclkp2_loop_fan4_300um its falling Elmore delays
were 4.8% to 10.3% short with no extra load and 1.0% to 2.2% short at 4 fF (at most 0.19 ps in
OpenSTA), and on a synthetic 3 mm ring the falling wire delay came out 10% short, in the design review
of this part. Run R cannot judge that edge, because OpenSTA's own reduction of the full net is wrong
on a loop, so it is left to the comparison with transistor-level timing.

The point's extra load is a capacitor at each sink pin in both ``*D_NET`` files.

Run R
-----

Run R needs no transistor-level run. ``nodred/sta.py`` writes a Verilog netlist of the gating cell
(instance ``drv``) and its sinks (``s1`` onwards) with the net ``gclk`` between them, GATE tied high
and SCE low on the gate, and the sinks' other inputs tied as in the playback deck. One OpenSTA process
with one thread runs per corner and shard of up to eight nets, from ``nodred/tcl/run_r.tcl``. For each
net it links the design, puts a 10 ns clock on the CLK port with ``set_propagated_clock`` and
dmp_ceff_elmore, and for each point sets the input transition and reads the three files in turn. After
each read it runs ``report_checks`` to update the timing, because ``get_property`` before the first
update crashed OpenSTA 3.1, and prints ``report_parasitic_annotation``, the pi model and every load's
Elmore value that OpenSTA holds (``sta::find_pi_elmore``, ``sta::find_elmore``, rising edge at
maximum), the arrival of both edges at maximum and minimum delay at the gate's CLK and GCLK pins and
at every sink's clock pin, and ``report_dcalc`` of CLK to GCLK at maximum and minimum delay. The parser reads every line of the log; an OpenSTA error, an unread
line, a report without a delay of both edges or a log that ends early stops the run.

Run R reads the clock-cell Liberty as characterised, ``build/characterise/CORNER/``, at every corner.
Its rise capacitances are the sink terminations of the reduced models, so the ``*R_NET`` and OpenSTA's
reduction of a ``*D_NET`` see the same pin capacitance, and run R refuses a net whose terminations
differ from the library it reads. A library with other pin capacitances would put the pi and Elmore
rows out by up to 1.1% and 1.3% on a tree (the kit's ss Liberty with these terminations, in the design
review of this part), while on the loop net, whose rows are judged against its own moments, it would
pass. At ss the clock-cell Liberty is left out of the shipped ``build/lib/``, since it misses the kit
median, and run R still uses it there, because run R compares OpenSTA with OpenSTA and the Liberty
cancels. The ss SPEF therefore ships with terminations from a library that does not ship, which its
header names, and runs A and B, which compare with transistor-level timing, do not run at ss.

.. list-table::
   :header-rows: 1

   * - Figure
     - On a tree
     - On a net with a loop
   * - ``read_messages``
     - every Warning or Error that OpenSTA prints while reading any of the three files, and every
       driver that ``report_parasitic_annotation`` calls partially annotated
     - the same
   * - ``pi_error_pct``
     - C2, R1 and C1 of the ``*R_NET`` as OpenSTA holds them against OpenSTA's reduction of the
       full ``*D_NET``
     - against the pi model of the full net's moments
   * - ``elmore_error_pct``
     - every load's ``*RC`` as OpenSTA holds it against OpenSTA's Elmore value of the full ``*D_NET``
     - against the full net's first moment
   * - ``arrival_error_of_bound``
     - driver-arc delay and every sink's arrival from the gate's CLK pin, ``NET.spef`` on the rising
       edge at maximum delay and ``NET_dnet.spef`` on both edges at maximum and minimum delay, against
       ``NET_full.spef``, over the larger of 0.5 ps and 0.5%
     - ``NET_dnet.spef`` against ``NET.spef`` on the rising edge at maximum delay

The limits are those of the locked ``signoff/spef.limits.toml``. A Warning or Error that OpenSTA
prints outside a read stops the run rather than counting. ``nodred run`` writes every file and runs run
R for the report, and a net that misses a limit keeps only its full ``*D_NET`` and must stand in
``signoff/pending`` as ``nodred:model:NET/CORNER/spef``. Signoff's ``spef`` bench runs the same code
on the CI sample at the CI points of the corner it is given, with the models built afresh from
``orders.toml``, and the two planted SPEF faults are judged there.

Planted faults
--------------

Two planted faults, each a patch in ``tests/faults/`` that signoff applies to a copy of the project,
must fail run R's arrival row (``spec:spef_arrival``) on the CI sample.

.. list-table::
   :header-rows: 1

   * - Fault
     - What it does
     - Where run R sees it
   * - ``spef_capacitance_unit``
     - the header says ``*C_UNIT 1 PF`` while the values stay in femtofarads
     - every capacitance of all three files is read 1000 times too large, while the ``*RC`` values,
       which are times, are not, so the ``*R_NET``'s arrivals leave the full net's on every net
   * - ``pi_driver_far_swapped``
     - the ``*R_NET`` writes C1 in the C2 slot and C2 in the C1 slot
     - the driver sees the far capacitance, so the driver-arc delay and the sink arrivals move; on
       the stress case sdlclkp4_fan2_2800um by far more than the bound, on the shortest nets by less

``reports/faults.md`` gives what each does to run R on every net of the sample at every corner. A
third patch, ``pole_units.patch``, writes the poles in 1/s and must be refused by the writer's own
check of the poles and residues, which a test applies.

Runs and time
-------------

On the CI sample a corner is one OpenSTA process that reads 54 SPEF files (six nets, three points,
three forms), once in ``make`` and once in each corner of signoff's ``spef`` bench. In CI at commit
b9b9efe each took 0.14 to 0.17 s. The sixteen nets of ``make full`` at nine points are two processes
per corner and 432 reads, 0.78 to 0.88 s per corner at commit 52e9a2d (``reports/release2.md``).
