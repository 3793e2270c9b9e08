Subcircuit and playback
=======================

Every reduced model is written as a SPICE subcircuit with the ports of its net and played back in
ngspice between the kit's driver and sink cells, beside the full extracted net in the same circuit.
The playback is the accuracy gate of a reduced model. A model that meets its bound is delivered to
``build/models/CORNER/``, and one that misses is still written and played back but stands in
``signoff/pending`` and is not delivered.

Subcircuit
----------

``build/reduced/CORNER/NET_qN.sp`` holds one subcircuit ``NET_qN`` with the net's ports in the
fixture's order, the driver pin first. Its header names the generator, the net, the corner, q, the
expansion points with their blocks and the deflations. Values are written as the shortest decimal
that reads back to the same double, at most 17 significant digits, because the driver test of the
passivity check depends on the last digits of G_dd and b̂.

The model is realised in its modal form. The symmetric definite pencil (Ĝ, Ê) is solved by
``scipy.linalg.eigh``, and with x̂ = W z each mode z_k is one internal node with a grounded capacitor
and a grounded conductance, both positive. The elements are listed below, with a the driver column
and l the sink columns of B̂ in modal coordinates.

.. list-table::
   :header-rows: 1

   * - Port or node
     - Elements
   * - driver pin
     - conductance G_dd and capacitor C_dd to ground, and one VCCS per mode drawing -a_k v(z_k)
   * - mode z_k
     - capacitor and conductance to ground, a VCCS injecting a_k v(driver), and one CCCS per sink
       injecting l_ks i_s
   * - sink pin s
     - a 0 V source that senses i_s, in series with a chain of VCVS that sums v_s = Σ l_ks v(z_k)

No element takes the driver voltage's derivative, and no POLY or behavioural source is used, so
ngspice reads the file with no warning. Conductances are self-controlled G elements, so each value
is read back as the conductance written. Each mode is scaled so that the larger of its DC responses,
to 1 V at the driver or to G_dd times 1 V into its most coupled sink, is 1 V, because ngspice's
absolute tolerances (vntol 1 uV, abstol 1 pA) are set for circuit values and a mode of unit
capacitance would sit near 1e-8 V. The largest model of the case table, q = 54 on
sdlclkp4_fan8_800um with eight sinks, has 1090 elements in the ``make full`` run of the release 2
report.

One playback deck serves every corner and names the same subcircuits at each, so a net's models are
the chosen model of every corner and the stress model of six blocks at s0 = 0, all built at every
corner, with the multipoint model of a net that the case table marks. A model whose order an earlier one already has at that corner is not written, and the run
says so. A net whose set of orders differs between corners stops the run, since the deck could not
name its subcircuits at every corner. The chosen model is first, so it keeps the name. On
sdlclkp4_fan2_1200um the chosen models of tt and ss are both of order 5 at different points, so each
corner plays back its own.

AC check
--------

Before any playback, the subcircuits of a corner are simulated in one ngspice AC run and compared
with the hybrid matrix of their models evaluated in numpy, at a tenth of the slowest pole, at it,
and at ten times the fastest. Each port is driven in an instance of its own, the driver pin by 1 V
with the sinks open and each sink by 1 A with the driver pin at 0 V, so the controlled sources of
both directions are exercised. A decade above the fastest pole a far sink's transfer is a sum of
modal terms that cancel to 1e-15 of their size, so the error of each entry is taken against the
sum of the magnitudes of its terms. The limit is 1e-8. A doubled capacitor, a flipped CCCS or driver
VCCS and a dropped VCVS give errors from 0.49 to 6 in the tests. A subcircuit that misses stops
the run, because it is a fault of the writer and not of the model.

Playback circuit
----------------

The deck (``nodred/decks/playback.sp``) holds, for each net, one copy of the circuit with the full
net and one for each reduced model. In each copy the kit's gating cell drives the net or subcircuit,
and every sink pin carries the kit's sink cell and the point's extra capacitance. All copies share
one clock source, and both edges of a point come from one pulse.

.. list-table::
   :header-rows: 1

   * - Pin
     - Connection
   * - gating cell CLK
     - the clock ramp
   * - GATE, VPWR, VPB
     - the supply (enable asserted)
   * - SCE, VGND, VNB
     - ground (scan enable inactive)
   * - sink clock pin (CLK, or GATE of dlxtp_1)
     - the net's sink port and the point's extra capacitor
   * - D, SCD, SCE of a sink
     - ground
   * - RESET_B
     - the supply (reset inactive)
   * - Q, Q_N
     - nodes of their own

The cells are the project's one transistor view, the kit's layouts extracted with capacitance in
each corner's Magic style by ``nodred characterise`` (``build/cells/CORNER/``, see the clock-cell
Liberty). ``signoff/clock_nets.toml`` gives each of the six cells by ``[[cell]] netlist =
"build/cells/{corner}/CELL.spice"``, which makes signoff give its decks that view, and nodred's own
runs include the same files, so the choice of view sits in that one place. A configuration that
instead sets ``parasitics = "c"`` in ``[library]`` is still read, and nodred then takes signoff's own
extraction from ``signoff extract``. The device
models are those of ``libs.tech/combined``, and nodred's own sessions set ngspice's compatibility
mode and model check as signoff sets them for its decks, which loads the kit's models in seconds.

The clock rises 50 ps after the operating point, falls one settling time after its ramp ends, rises
again one settling time after the fall, and the run stops one settling time after that. The first
rising edge only sets the sink cells' state, because at the operating point a flip-flop's slave latch
or the latch of dlxtp_1 may hold any state, and at tt the operating point leaves dlxtp_1 balanced
with Q at 1.44 V. The falling edge and the second rising edge are measured. Before the measured fall
every sink cell's Q must lie within 1% of the supply from ground, where its data input, tied low,
puts it.

The settling time of each point of a session is five times the slowest net's time constant at that
point, taken as a driver resistance (6 kOhm for dlclkp_2, 3 kOhm for sdlclkp_4, at or above the
cells' own at tt) times the net's total capacitance with the point's own extra load at every sink,
plus its largest first moment. At each
point the deck measures every sink's level where each measured edge starts and at the stop time,
and nodred's run fails if one lies more than 1% of the supply from its rail.

The step limit is 10 ps. On the CI sample at tt, one point played back with limits of 5, 10 and
20 ps moved the full net's delays and slews by up to 0.24 ps (10 against 5 ps) and 1.05 ps (20
against 10 ps), while the difference between a model and the full net moved by at most 0.001 ps,
because both copies are on the same time steps.

Figures
-------

Delay is taken from the gating cell's CLK crossing to each sink pin's crossing at the Liberty input
thresholds, and slew between the slew thresholds, both edges. The thresholds are read from each
corner's kit Liberty header, and the deck writer refuses corners whose thresholds differ, because
one deck serves them all, and a slew derate other than 1, which the deck does not apply. The corner
is known inside the deck by its supply, which sets its slews, its settling times and its listed
models, so the writer refuses corners whose supplies lie within 0.1% of each other. Every sink of a
point takes the same extra load.

For every reduced model, sink, edge and point the deck measures the shift of the model's crossing
from the full net's, at the input threshold and at both slew thresholds, and the shift of the
driver pin's crossing at the output threshold. ngspice keeps a measure to seven significant digits,
and a shift measured between the two crossings keeps seven digits of itself, where the difference of
two delays from CLK would lose every digit below a ten-millionth of the delay (0.0001 ps on 1 ns).
The slew error and the wire part are each the difference of two shifts, so they keep seven digits
of the larger shift.
The deck prints ``delay_error_of_bound`` and ``slew_error_of_bound``, the model's shift over the
larger of 5% of the full net's value and 2 ps, and ``delay_error_pct``. A model that stands in
``signoff/pending`` as ``nodred:model:NET/CORNER/qN`` prints the same figures at that corner as
``listed_delay_error_of_bound``, ``listed_slew_error_of_bound`` and ``listed_delay_error_pct``, which
no limit row judges, so its miss is still measured and the gate judges every other model. The deck
also prints every measure under a name of its own, and nodred rebuilds each error from them and
checks that the deck's printed errors agree to 1e-11 of their value, the rounding of a print to
thirteen digits. Each measure is preset before it is taken, a delay or slew to -1 in the full net's
copy and to 1 in a model's, a shift to 1 s, and the lower and upper slew shifts to -1 s and 1 s, so
a measure that fails keeps a value that fails its error, and a delay, slew or level that fails also
fails nodred's level check. Two copies of one
circuit cross within 1e-21 s of each other, which is the floor of a shift: the full net of
dlclkp2_fan2_1500um against itself with the kit cells at tt, 35 ps and 4 fF
(``tests/test_playback_cells.py``) gave shifts of 2e-24 to 4e-23 s.

The driver pin's shift is the driver's part of a sink's delay error, which the model changes through
the load it presents, and the sink's shift less the driver pin's is the wire's part. The report
gives the worst of each. They are reported and gate nothing.

The bound is a share of the whole delay from CLK, most of which is the gating cell's. On the short
nets of the sample the wire delay is 0.1 to 4.4 ps of 181 to 880 ps, so no wire model error can
reach the bound there, and the long nets are the ones that test a model, as the case table
intends. The review of this part planted wrong models at tt at the CI points. Every wire resistance
doubled, the wire resistance removed with all capacitance at the driver pin, and every capacitance
raised by 10% each missed the bound on dlclkp2_fan2_1500um and sdlclkp4_fan2_2800um (1.5 to 8.3
times the bound), and passed it on the four short nets, except the raised capacitance on
dlclkp2_loop_fan4_300um (1.06). A test plays dlclkp2_fan2_1500um with every wire resistance doubled
against the full net with the kit cells at tt and requires the miss.

Points
------

A point is a Liberty slew at the gating cell's CLK pin and an extra capacitance at every sink. The
slew axis is the drivers' clock-arc index in the corner's kit Liberty, and the load axis runs
through 0, 10, 20 and 40 fF, the training, validation and a top load. ``last`` stands for the
geometric middle of the last interval of the slew index at the corner, 988 ps at tt and ff and
2.98 ns at ss, whose index ends at 5 ns.

.. list-table::
   :header-rows: 1

   * - Set
     - Points
   * - CI (``make``, signoff)
     - 35 ps with 4 fF, 180 ps with 14 fF, ``last`` with 30 fF
   * - full (``make full``)
     - every pair of 35 ps, 180 ps or ``last`` and 4, 14 or 30 fF

The run refuses a point whose slew lies within 1% of the Liberty index, whose 0 to 100% ramp lies
within 1% of a training ramp or of a net's validation ramp, or whose load lies within 1% or 1 fF of
a training load, the validation load or an axis value, and a set with no slew in the last interval
of each driver's index or no load in the last interval of the load axis.

Every point of every net is also held against the kit Liberty of its corner. The slew at the gating
cell's clock pin is compared with that pin's max_transition, the net's total capacitance with the
point's extra load at every sink with the driver pin's max_capacitance, and the worst sink slew of
the full net's playback with that sink's clock pin max_transition. A point outside a limit stays a
valid playback, because the transistors need no table, and the report and the run list it. The
``last`` point at ss lies outside at every net, since its 2.98 ns slew is past the gating cells'
1.5 ns clock max_transition there. The STA comparisons read Liberty tables, so they keep their
points inside the written Liberty's limits or list them.

Runs
----

Nodred's own playback runs one ngspice session per corner and shard of four nets, the nets ranked
by settling time so that the short nets do not run as long as the stress case. The deck sets KLU as
ngspice's solver. The ss session of the four short nets of ``make`` at commit b461a07, run again
alone on one core, took 335 s with KLU against 435 s without, with the same delays and slews to
seven digits. Every point of a
session is one transient of every copy of its nets. Signoff simulates the deck that
``build/benches/playback.sp`` holds, the CI sample at the CI points, in one session per corner.

.. list-table::
   :header-rows: 1

   * - Run
     - Sessions
     - Transients
   * - ``make``, nodred's playback
     - 2 per corner, 6 in all
     - 3 per session, 18 in all
   * - signoff, playback bench
     - 1 per corner
     - 3 per corner, 9 in all
   * - ``make full``, nodred's playback
     - 4 per corner, 12 in all
     - 9 per session, 108 in all
