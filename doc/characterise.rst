Clock-cell Liberty
==================

Nodred characterises its own Liberty for the six kit cells of the clock branches, at the three
corners of ``corners.toml``, from the cells' layouts extracted with capacitance and simulated in
ngspice with the device models that signoff uses (``libs.tech/combined``). The library is written to
``build/lib/CORNER/nodred_clock_cells.lib`` and judged by ``signoff/clock_cells.toml``. Every figure
in it comes from the project's own runs. No table, pin capacitance or function is taken from a
shipped Liberty file, and the kit's Liberty is read only for its header and as the reference that
the library is compared with.

The transistor view
-------------------

The kit's Liberty agrees far worse with the kit's plain SPICE netlists than the bounds of this
project allow, and well with the kit's layouts extracted with capacitance. Signoff's arcs check, run
with the kit's own Liberty on sampled points (34 delays and 34 slews of the six cells per run),
measured the medians below before this stage existed.

.. list-table::
   :header-rows: 1

   * - Transistor view
     - Corner
     - Median delay error
     - Median slew error
     - Pin capacitances within a factor of 1.35
   * - kit SPICE netlists, plain
     - tt_025C_1v80
     - 23.9% (faster)
     - 15.4%
     - 3 of 16
   * - kit layouts extracted with C (signoff's ``parasitics = "c"``)
     - tt_025C_1v80
     - 2.8%
     - 6.4%
     - 16 of 16
   * - kit layouts extracted with C
     - ss_100C_1v60
     - 11.5% (faster)
     - 14.6%
     - 16 of 16

The extracted view is therefore the one transistor view of the project. It is the netlist that this
stage characterises and the netlist of the cells in every playback and STA comparison.

Signoff's extraction does not change with the corner, while Magic's corner styles change the cells'
capacitance: ``ngspice(hrhc)`` adds 18 to 20% and ``ngspice(lrlc)`` removes 14 to 15% (dlclkp_2 has
9.9 fF nominal, 11.9 fF high and 8.4 fF low). On the same sampled items, with two samples pooled and
signed medians, the nominal view lay -13.2% (delays) and -14.4% (slews) from the kit's ss tables and
+15.3% and +15.9% from its ff tables, while the cells extracted in the corner's own style lay -10.3%
and -10.4% at ss and +9.5% and +12.1% at ff. Both views were characterised at ss and ff on whole
grids, and the per-corner view was kept (section `Choice of view`_). It is the transistor view of every
check of the project: signoff receives it by ``[[cell]] netlist = "build/cells/{corner}/CELL.spice"``
in both configurations, and the playback deck includes the same files.

Cells and their extraction
--------------------------

``nodred.characterise.cells`` extracts each cell from the kit's ``.mag`` layout in Magic 8.3 with
capacitance only, once per corner in that corner's style (``ngspice()``, ``ngspice(hrhc)``,
``ngspice(lrlc)``), and writes ``build/cells/CORNER/CELL.spice`` with the kit schematic's pin order.
Each extraction is compared with the kit's schematic by netgen with the kit's setup file, and must
match uniquely. The nominal extraction must equal the netlist of ``signoff extract`` for the same
cell: the same devices with the same sizes and terminals, and every net's capacitance within the
tolerance that the module states. The area of a cell is its layout's bounding box, and the LEF's
``SIZE`` gives a second computation that a test compares.

Arcs and stimuli
----------------

Every arc of a cell and corner runs in one ngspice session with one thread, in a run folder of its
own. A transient drives every input pin from an ideal source, the measured pin with a straight ramp
whose time between the Liberty slew thresholds is the table's input slew multiplied by
``slew_derate_from_library``. The output is loaded by a grounded capacitor, and any second output is left
open. Delays run from the input's ``input_threshold_pct`` crossing to the output's
``output_threshold_pct`` crossing, and transitions are the output's time between the slew thresholds
divided by the derate. Thresholds come from the kit's header of the corner.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc (related pin to pin)
     - Tables
     - Side pins while measured
     - Sequence of one transient
   * - dlclkp_2
     - CLK to GCLK, combinational, positive unate
     - cell_rise, cell_fall, rise_transition, fall_transition
     - GATE high
     - CLK rises, GCLK rises; CLK falls, GCLK falls
   * - sdlclkp_4
     - CLK to GCLK, as dlclkp_2
     - the same
     - GATE high, SCE low
     - the same
   * - dfrtp_1
     - CLK to Q, rising edge
     - the four
     - RESET_B high
     - a clock edge with D low sets Q low, then D high and an edge (Q rises), D low and an edge (Q falls)
   * - dfrtp_1
     - RESET_B to Q, clear
     - cell_fall, fall_transition
     - D high, CLK low
     - an edge stores a one, then RESET_B falls
   * - sdfxtp_2
     - CLK to Q, rising edge
     - the four
     - SCE low, SCD low
     - as dfrtp_1
   * - dfxbp_1
     - CLK to Q and CLK to Q_N, rising edge
     - the four, for each output with the other open
     - none
     - as dfrtp_1, one transient per output and load
   * - dlxtp_1
     - GATE to Q, rising edge
     - the four
     - none
     - GATE low, D set, GATE rises (Q follows D), once for each sense of D
   * - dlxtp_1
     - D to Q, combinational, positive unate
     - the four
     - GATE high
     - D rises, D falls

Signoff takes a delay from the slowest side state that an arc allows. The side pins were probed on
sdlclkp_4 at tt (GATE and SCE in the three states that enable the clock, 17 ps and 2.5 ns ramps, 2
and 500 fF): the three states gave delays within 0.03% of each other. The characteriser runs the other
states that enable an arc at the four corners of its table, and stops with the cell named if any of
them is slower than the state characterised by more than 0.5%. On dfrtp_1's RESET_B to Q the clock
level decides: with CLK high the fall was 1.9% slower at a 3.5 ns RESET_B slew and 40 fF, and with
CLK low 0.6% slower at 5 ps. Both states are therefore simulated at every point of that arc, and each
point keeps the state with the larger delay, with that state's transition.

Each transient is given a settling time after every edge, from the input ramp and the load with a
drive resistance above the cell's own, and the output's level is checked within 1% of its rail
before every measured edge, so a run that did not settle fails rather than gives a value.

Simulator settings
------------------

The decks use ``reltol = 1e-5`` with ngspice choosing its own time steps under a 49 ps limit. On
sdlclkp_4 at tt this put every delay within 0.1% of a run with a fixed 1 ps step, while the default
``reltol = 1e-3`` with a 10 ps step was 0.9% off on the falling delay at the smallest load. With the
print step and the step limit both 50 ps, ngspice stopped three runs of slow ramps into large loads
at their very stop time with its time step too small. An unequal limit ran all of them. Each run
prints its version and is read by the project's ngspice runner, so a problem line, a failed measure or
another ngspice version voids the session, and the cell and corner get no value and are left out.

Pin capacitance
---------------

Each input pin's capacitance is its charge over its swing: the integral of the current of the pin's
source over its own ramp, divided by the supply. The charge that flows after the ramp, while the
cell's inner nodes settle, is left out, because the driver of a clock net does not see it during its
edge. Taken over the ramp and its settling, dfrtp_1's CLK measured 2.071 fF rise and 2.070 fF fall at
tt, and eight such pins lumped on dlclkp_2's GCLK made its delay 6.3% (rise) and 5.6% (fall) longer
than eight real sink cells; over the ramp alone the pin measured 1.881 and 1.684 fF, and the lumped
delays were 3.0% and 1.5% longer. A clock pin has a rise and a fall capacitance, each from its own
edge, and ``capacitance`` is the larger of the two, as it is on every other input. The ramp has a
100 ps Liberty slew, with the outputs open and the other pins in the state of the table's first arc.
A charge of the wrong sign fails.

Grids
-----

The slew axis of a sink's clock pin runs from the sharpest edge that a gating cell gives at the fast
corner to the slowest that a 3 mm net gives at its far sink at the slow corner, with margin. The
largest measured by the playback of release 2 is 2.3 ns at ss (dlclkp2_fan8_500um), so the axis runs
from 5 ps to 3.5 ns at every corner. The gating cells' CLK is driven by the playback's clock points,
up to 988 ps at tt and ff and 2.98 ns at ss, so their axis ends at 1.5 ns at tt and ff and at 3.5 ns
at ss. At ff a 3.5 ns edge into dlclkp_2 with 1 fF gave a delay of 18 ps that bent too sharply for 16
slews to interpolate within the bound. The data pins (D of the latch, RESET_B) are not on the clock net, and their axis ends at 1.5 ns. The
load axis of the gating cells reaches past the largest clock net's total capacitance at ss with the
playback's extra load at every sink (480 fF for sdlclkp4_fan6_3000um, 311 fF for
dlclkp2_fan8_500um), so it ends at 600 fF for sdlclkp_4 and 400 fF for dlclkp_2. Flip-flop and latch
outputs have a small-load grid up to 40 fF.

The STA driver arc carries table interpolation, effective capacitance and the wire model within one
5% bound, so the characteriser keeps interpolation within 2% and leaves 3% for the rest, with a floor
of 0.8 ps (the 2 ps floor of the arcs bound in the same proportion). After the grid runs, it simulates
the centre of every grid cell (the arithmetic middle of both intervals) and compares each of the four
tables with bilinear interpolation of the grid, as OpenSTA interpolates. Where a centre misses, the
axis whose interval bends more in the grid values (the quadratic through the interval and its
neighbour point against the straight line) gains the interval's middle point, or both axes do where
their bends lie within a ratio of 1.25, and the round repeats. Rounds are limited to four, and an axis
to 16 points. A table that still misses leaves its cell out of that corner's library with its error.
The final grids are committed in ``nodred/characterise/grids.toml`` as the start of the next run, so a
run from them simulates each grid and its centres once.

Liberty
-------

The library is written with liberty-parser 0.0.29. The header takes the units, thresholds, derate
and operating conditions of the kit's Liberty of the same corner, read by the release 1 header
reader, and adds ``lu_table_template`` groups of the project's own axes. Each cell carries its area,
every pin with direction and capacitance (rise and fall on the clock pins), ``max_transition`` on
inputs and ``max_capacitance`` on outputs at the ends of the characterised axes, its function, and
the NLDM tables of its arcs. Functions use Liberty's own groups: ``ff`` for the flip-flops (with
``clear`` for dfrtp_1 and the scan multiplexer in ``next_state`` for sdfxtp_2), ``latch`` for dlxtp_1
with GATE as its enable, and for the gating cells a ``latch`` with ``enable : "!CLK"`` under
``clock_gating_integrated_cell`` (``latch_posedge`` for dlclkp_2, ``latch_posedge_precontrol`` for
sdlclkp_4 with SCE its test pin), GCLK being ``CLK & IQ``.

Setup, hold, recovery and removal are not characterised yet and stand in ``signoff/pending``, one row
per cell. Internal power and leakage are not characterised either.

Choice of view
--------------

The library was characterised at ss and ff with both views, signoff's nominal extraction and the
corner's own, and signoff's reference check, which compares the tables with the kit's of the corner
and reports the median error, was run on each. The per-corner view was kept.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal extraction
     - Extraction in the corner's style
   * - ss_100C_1v60
     - 13.5%
     - 10.7%
   * - ff_n40C_1v95
     - 11.6%
     - 8.2%

Both columns come from the same characteriser before its transitions were run with ``trtol = 1``
(section `Simulator settings`_). With it, the per-corner view's median at ss is 11.1%, and at tt,
where both views are the same netlist, 3.3%. Signoff's limit is 10% for extracted netlists, so
ss_100C_1v60 is left out of the library and stands in ``signoff/pending`` as
``clock_cells:liberty:ss_100C_1v60/present`` with its measured error. At ss the project's tables are
faster than the kit's throughout: in signoff's reference entries of the per-corner view the signed
median is -10.9% for delays and -11.6% for slews, and the fall transitions lie 13% to 22% below the
kit's by arc, the rise transitions of the gating cells 9% to 17%. No cause was measured that the
specification would accept for a wider bound, so ss has no STA comparison either. Its tables are still
characterised and written to ``build/characterise/ss_100C_1v60/``, because the sink terminations of
every corner need their pin capacitances.

A cell whose tables miss the 2% interpolation bound after the last round, or whose session failed, is
left out of the library of that corner and must stand in ``signoff/pending`` as
``clock_cells:liberty:CELL/CORNER/present``; a run that leaves out a cell that the list lacks stops
with the cell and its error named.

Run counts
----------

A cell and corner needs one transient per grid point and per grid-cell centre, one per other side
state at the four corners of its tables, and one for its pin capacitances, all in one session. From
the committed grids a run needs no new point and makes one round. Such a run (``nodred characterise
--jobs 2`` under ``taskset -c 2,3``, at commit f8ff230 with the grids of this section) made the
transients below, 547 s of session time in 286 s of wall time.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - dlclkp_2
     - 174
     - 159
     - 231
   * - sdlclkp_4
     - 167
     - 152
     - 222
   * - dfrtp_1
     - 299
     - 208
     - 300
   * - sdfxtp_2
     - 66
     - 59
     - 80
   * - dlxtp_1
     - 100
     - 93
     - 155
   * - dfxbp_1
     - 107
     - 93
     - 154
   * - all six
     - 913
     - 764
     - 1142

The refinement that found these grids started from six slews (5 ps to 3.5 ns for a clock pin, 1.5 ns
for the gating cells at tt and ff and for the data pins) and four or five loads, and took two to four
rounds. The largest grid is dlclkp_2's at ff, 14 slews by 9 loads.

Sink terminations
-----------------

Release 1 terminates each sink with its clock pin's rise capacitance from the clock-cell Liberty of
the corner, as characterised (``build/characterise/CORNER/nodred_clock_cells.lib``, which holds every
cell that gave values, shipped or not). Its linear analyses are of the rising edge. The net files
under ``build/nets/`` and the release 1 report name the library.

Sign-off
--------

``signoff/clock_cells.toml`` includes the locked ``signoff/clock_cells.limits.toml``, gives each
corner's library and each cell's per-corner netlist, and lists one planted fault. Signoff simulates the
cells again: their logic against the functions, every table at one grid point and one between grid
points within 5% or 2 ps, the pin capacitances within a factor of 1.35, and the median error of the
tables against the kit's at most 10%. It reads the library in OpenSTA and Yosys with no warning. The
fault (``tests/faults/swapped_table_edges.patch``) writes every rising table with the falling values;
its build, ``nodred characterise --from-results``, writes the libraries again from the measurements
that the last run kept in ``build/characterise/results.json``, and signoff's arcs check must fail.
ss_100C_1v60 has no ``lib``, and the pending list holds it.

Mapping and STA
---------------

``nodred characterise`` maps a small gated design (``tests/cases/mapping/gated.v``) with every library
that holds all six cells: Yosys infers dlclkp_2 with ``clockgate -liberty`` and maps the flip-flops
and the latch with ``dfflibmap -liberty``, and OpenSTA reads the library and the mapped netlist and
times it with no warning. sdlclkp_4 and sdfxtp_2 are instantiated by name, because ``clockgate``
prefers the smaller dlclkp_2 and ties a test pin low, and ``dfflibmap`` does not map a multiplexer in
``next_state``. The library has no timing checks yet, so OpenSTA times the clock-to-output paths only.

In a design that also reads the kit's Liberty of the corner, the clock-cell Liberty must be read after
it, because OpenSTA 3.1 times each of the six cells from the library read last, whatever
``link_design`` reports: it binds a cell to the library read first. Either order prints warnings about
the pins and timing groups that only one of the two libraries has.
