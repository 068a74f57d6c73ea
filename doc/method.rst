==============================
TAVIS characterisation method
==============================

1. Design
=========

TAVIS characterises sky130_fd_sc_hd cells directly in ngspice and writes the results as Liberty on the
header of the shipped tt_025C_1v80 corner. Each timing group of a cell's output becomes one arc, each
output edge of an arc is its own transient, and each transient is sized from the edge it is expected to
produce. Every number in a written table comes from a run of the kit's tt device models
(``libs.tech/combined/sky130.lib.spice``) on the kit's layout of the cell, extracted with capacitance.
No value is taken from a shipped table.

The flow is run by ``tavis build CONFIG``. It reads the reference corner, derives the arcs and their
side states from each cell's ``function`` and timing groups, runs the transients in batches of decks,
assembles the tables and writes one library per configured corner under ``build/<flow>/lib/``.

2. Cells and corners
====================

The written corners of the release flow are listed in the following table. A cell with anchors is
written by the scaler at every corner (section 8), and at an anchor the scaler returns that anchor's own
tables. CI writes the two mode corners and tt_000C_1v65, each with all five of its cells.

======================  ==========  ========  ===========================================================
corner                  supply (V)  temp (C)  role
======================  ==========  ========  ===========================================================
tt_025C_1v80            1.80        25        nominal mode, compared with the kit
tt_100C_1v80            1.80        100       kit corner, an anchor, compared with the kit
tt_025C_1v00            1.00        25        near-threshold (NTV) mode
tt_060C_1v05            1.05        60        held-out
tt_n15C_1v18            1.18        -15       held-out
tt_100C_1v35            1.35        100       held-out
tt_000C_1v65            1.65        0         held-out, also in CI
tt_n20C_1v27            1.27        -20       held-out
======================  ==========  ========  ===========================================================

The release flow characterises all six first-release cells (sky130_fd_sc_hd__a222oi_1, __or4_1,
__nor3_2, __mux2i_1, __xor2_4 and __buf_8) with __inv_1 and __nand2_1. The CI sample carries nor3_2,
mux2i_1, buf_8, inv_1 and nand2_1.

Both flows also characterise their anchor cells at every anchor supply at every anchor temperature, as
the input of the scaler. The release flow has 50 anchors: the supplies 1.00, 1.05, 1.10, 1.15, 1.20,
1.30, 1.40, 1.55, 1.70 and 1.80 V at -40, 0, 50, 100 and 125 C. CI has 24: 1.00, 1.10, 1.25, 1.45, 1.62
and 1.80 V at -40, 25, 75 and 125 C, the release set before the anchor study (section 8). The
anchors are named as the kit names its corners (``tt_n40C_1v00``), an anchor at a written corner is that
corner, and each anchor's tables, side-state picks and deck costs are recorded in
``build/<flow>/char/<corner>.json``. No library is written at an anchor that is not a configured corner.
Every configured corner is run directly as well, with every cell it holds, for the points between index
points (section 4.1), and a held-out corner for the comparison of section 8.
The release flow runs all eight cells at the anchors, and CI its five. ``tavis anchors CONFIG`` prints the middle table point of every
arc at every characterised corner.

The inverter, the two-input NAND and a buffer are carried in every written library. ABC refuses
to map with a library that lacks an inverter or a two-input NAND ("cannot detect the invertor gate"), and
its ``&nf`` mapper, which Yosys's ``abc -liberty`` runs, stops with status B on a library that has no
buffer (tests/test_synth.py). Yosys maps the design ``tests/cases/synth/select4.v`` onto every written
library in ``make check`` (``tavis map``).

2.1 Cell netlists
-----------------

Cells are characterised on the kit's layouts extracted with capacitance by ``signoff extract`` (Magic),
written to ``build/extracted/CELL.spice`` by both flows before ``tavis build`` runs. Signoff simulates
the same extraction when its configuration sets ``parasitics = "c"``, which both signoff configurations
do, so the written tables are judged on the netlist they came from and against the specification's
10 % extracted bound on the kit median. The flow configuration names the netlist kind
(``netlist = "extracted"``, the default, or ``"plain"`` for the kit's schematic netlists) and the folder
of extracted netlists (``extracted``). The ports are read from the netlist used and must be the
schematic's in its order. A missing file, an empty file, a file without the cell and a file whose ports
differ fail by name before any deck runs. The netlist is an include of every deck, so the cache key
follows it.

The extraction adds the devices' drain and source areas and perimeters (``ad``, ``as``, ``pd``,
``ps``) and the wiring capacitance, which the schematic lacks. At tt_025C_1v80 the kit median of the
five CI cells fell from 10.17 % on schematic netlists to 5.58 % on extracted netlists (signoff runs of
``signoff/ci_plain.toml`` and ``signoff/ci.toml``; per cell and table in the netlist report). nor3_2 A
to Y fall at 0.122 ns and 6.8 fF went from 63.67 ps to 70.04 ps against the kit's 70.3 ps
(``tests/test_netlists.py``, which checks both values against a deck of its own).

The rise tables of inv_1 and nand2_1 moved away from the kit (inv_1 rise_transition from 16.6 % to
29.6 %, nand2_1 from 12.2 % to 19.8 %). A study with its own decks over every point of their 7 by 7
A to Y tables, on variants of the extracted netlist, found the capacitance right and the pull-up weak:

* The capacitance the cell loads itself with, taken as the intercept over the slope of
  rise_transition against load at 10 ps input slew, is 1.28 fF in the kit's inv_1 table, 1.42 fF on
  the extracted netlist and 0.58 fF on the schematic.
* The slope at the largest loads is 8.03 ps/fF in the kit and 10.49 ps/fF on both netlists, so the
  pFET of the kit's ``tt`` models drives about 30 % less current than the kit's tables imply. The fall
  slopes agree within 4 % (inv_1) and 6 % (nand2_1).
* On the schematic the missing capacitance made small loads fast (-22 % at 10 ps and 0.5 fF) and the
  weak pull-up made large loads slow (+27 % at 1.5 ns and 181 fF), and the two errors partly cancelled
  in the median. The extraction removed the fast side, so every rise point of both cells is slow.
* Neither netlist carries the gate-to-diffusion-edge distances ``sa`` and ``sb``, so the models'
  stress effect is off. With the distances read from the kit's GDS (0.26 um on both sides of inv_1's
  gates), the hvt pFET drain current at 1.8 V rose from 133.7 uA to 155.2 uA
  (``reports/idsat_sa_sb.sp``) and the inv_1 rise_transition median error fell from 29.6 % to 12.9 %.
* The study's script and its netlist variants were not committed, and the stress distances are not
  used by the flow, because signoff simulates Magic's extraction as written.

2.2 Device models
-----------------

Each deck includes only the model files its cell uses, taken from the section of
``libs.tech/combined/sky130.lib.spice`` that the corner names. The section's own ``.param`` lines are
copied word for word, because they carry the corner itself (``tt_mm`` differs from ``tt`` only by
``MC_MM_SWITCH=1``). Its ``.include`` lines are then followed in order, and each file is treated as
follows:

* A file whose includes define no device (``.subckt`` or ``.model``) is kept, which keeps the
  parameter files.
* A file that defines a device the cell's netlist instantiates is kept whole, with its own includes.
* A file that holds ``.param`` or ``.option`` lines of its own, outside any subcircuit, is kept whole,
  because the devices may read them.
* Any other file is entered when a wanted device lies below it, and left out otherwise.

The devices are read from the netlist used, through the netlist's own subcircuits. The five CI cells use
``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8_hvt``, so the ``tt`` include holds the five
``.param`` lines, the three parameter files, ``models_global.spice``, ``models_fet.spice``,
``models_resistors.spice``, ``models_capacitors.spice``, ``corners/tt/specialized_cells.spice`` and the
two ``rescap`` files, and leaves out ``corners/tt.spice`` with its legacy, RF and special-device
models. A device that no kept file defines fails before ngspice runs. A model file that refers to a
model in a file left out fails when ngspice loads it, never silently.

``tavis include-check`` runs the four table corners of every arc, both output edges and every side
state with the reduced include and with the full section, and requires equal output crossing times
and slews within 0.01 %. Supply and temperature choose no model file and no bin, so the two includes
of one cell and section are the same text at every corner. Each cell is therefore checked once per
section, at the first corner of that section in the configuration, and the verdict is stored under
``build/include-check/`` by a key of both includes' text and files, the netlist, the cell and the
ngspice version. The other corners of the section find the stored verdict and print it as reused. A
corner whose include differs, such as one of another section, has another key and is checked afresh.
Both ``make check`` and ``make build`` check every configured cell this way. At commit 69d3f02 every CI
cell at both mode corners gave equal values to the printed seven digits, and a reduced and a full
build of the CI sample wrote byte-identical libraries. Model load fell to about 0.3 s a deck, and the CI characterisation on two
cores took 110 s against 419 s with the full section (medians of three paired runs, in the model include
report).

3. Stimulus and thresholds
==========================

The input edge is the library's ``normalized_driver_waveform`` at the table's input slew, interpolated
linearly in slew between the two nearest rows of the waveform table. A slew beyond the waveform table is
extrapolated linearly from the table's nearest interval, as STA extrapolates any table, because shipped
grids reach past the waveform's own index (the kit's waveform ends at 1.5 ns, and buf_8's tables run to
5 ns). The kit's waveform is a straight ramp, so its extrapolation is the same straight ramp. A slew that
would give a waveform starting before time zero or not rising at every point is refused. The input starts
its edge at time zero from the DC operating point, and the side inputs are held at the rails of the
chosen side state.

Delay and slew use the header's trip points (input and output 50 %, slew 20 % to 80 %,
``slew_derate_from_library`` 1.0 in the kit). Delay is the output's threshold crossing time, measured from
the start of the input edge, less the input's own time to its threshold, which is read from the driver
waveform rather than from the simulation. The last crossing of each level is taken, so an early glitch
through a level does not count. A table slew is the measured time between the slew thresholds divided by
the derate.

4. Transients
=============

Each output edge is one transient with its own maximum step and window. The rules are listed in the
following table. Times are in seconds of simulated time, and every limit is a count.

==========================  ===========================================================================
item                        rule
==========================  ===========================================================================
input edge                  driver waveform written as 20 equal segments, then held with a breakpoint
                            every tenth of a ramp for two more ramps
first window                planned from the nearest finished corner's edge at the same case and point;
                            else input ramp plus 0.5 ns, step a 400th of the window
planned step                expected output slew / 20
planned window              1.3 x expected far crossing + 3 x expected slew, at least 1.05 x the ramp
kept                        the output crossed its far slew level, and step <= measured slew / 10
window too short            window and step grow by the inverse of the share of the swing the output
                            covered, at least 4 and at most 16 times
step too coarse             rerun at the measured slew / 20
attempts                    at most 8 per point, then the build stops and names the point
start check                 output within 10 % of the swing of its starting rail, else the point fails
==========================  ===========================================================================

ngspice stops at every breakpoint of a source, so the breakpoints of the input edge resolve the edge and
an inner stage that switches on the input's time scale, whatever the step. The extra points lie on the
driver waveform, so the stimulus is unchanged. With the output slew alone setting the step, buf_8 A to X
at 1.00 V, -40 C, 79 ps and 10.8 fF missed its fine-step reference delay by 1.2 %. A global step of a
tenth of the ramp also fixed it, but cost 54,000 time points for one nor3_2 edge at 10 ps and 92 fF,
against about 250 with the breakpoints. The characteriser's error against a run with a twentieth of the
step and ``reltol=1e-5`` is at most 1 % of the larger of the value and 10 ps, so no point is asked for
less than 0.1 ps where a delay passes through zero. The characteriser accuracy report gives the sample
and its figures.

Expected values come from the table's four corners, which are run first. A point inside the table takes
its expectation from those corners, linear in load along both slew edges of the table and geometric
between them in input slew. An output edge grows about linearly with its load, so an estimate in the
logarithm of load put the middle of the 0.5 to 92 fF axis up to seven times too slow, and 14 % of the
points of the eight cells at 1.00 V (-40 C and 125 C) were run twice for a step too coarse; with the
linear estimate 43 of 7,650 were.

The table corners of each corner take their first windows from the corner of the same supply nearest in
temperature whose table corners have already run, for the same cell, side state and point. An anchor takes
them from anchors alone, while a held-out or written corner may take them from any corner. A source at
another supply is not taken, because 1.80 V table corners started from 1.00 V windows ran 141 transients
where the generic first window ran 113. Corners run their table corners one after another, lowest supply
first and then lowest temperature. A rerun for a coarse step is planned afresh from the edge just
measured, so a long window taken from a slower source is not run again at the fine step. The order
depends only on the configured corners, so a corner's tables do not depend on what the cache holds.
A corner's tables can depend on which other corners are configured, because the window changes the
result within the characteriser's tolerance (1.80 V, 125 C characterised alone and after 1.00 V, 125 C
differed by up to 0.375 % in slew), so the anchors, whose tables every scaled corner reads, never take a
window from another kind of corner. An anchor's decks, and their cache keys, are then the same whatever
held-out or written corners are configured beside it (``tests/test_anchor_decks.py``). The table sweeps,
the points between index points and the capacitance points of every corner then run as one batch each.

Every deck states ``reltol=1e-3`` (ngspice's default), saves only the output node and runs ``destroy
all`` after each point, because ngspice otherwise keeps every plot in memory. A deck holds at most 160
points, and at most its corner's points and estimated time points in the batch (window over step, plus
the input source's breakpoints) divided by the workers, so that every worker has a deck while a corner has
as many points as workers. The limits are taken per corner so that the points of other corners in the
same batch do not change how a corner's points are cut into decks. The cut still depends on the number of
workers, so a cache filled by one worker count serves another only in part: a rebuild of the release
configuration on eight workers after a build on six ran 505 of its 3,492 decks again. Decks are started
costliest first.

4.1 Index points
----------------

Every arc is run at the shipped index points of its kit table and at points added where linear
interpolation between them misses. STA reads a table between its index points linearly in each axis, so
a written table must hold the specification's bound (5 % or 2 ps, whichever is larger) between the points
as well as on them. Three kinds of point between index points are run: midway along slew on every load
line, midway along load on every slew line, and the centre of every grid cell.

``tavis refine CONFIG`` runs every configured corner directly, every arc in every side state, at all three
kinds of point, and compares the longest delay and the longest slew over the states there with the
table's linear interpolation. A midpoint that misses splits its own interval. A centre that misses splits
its slew interval, its load interval or both: the axis whose second difference bends the table more is
split, and the other too where it bends at least half as much. Rounds repeat on the refined grid until no
point misses, four at most. Interpolation is held to 80 % of the bound (``--share 0.8``), because a
scaled table carries its own error at the index points on top of the interpolation's. The points are
written to ``config/refinement.toml``, a generated file that both flows read, so every anchor carries
them. A refined table gets a template of its own sizes (``del_1_7_7__8x7``), because ABC asserts that a
table's index has as many points as its template's.

The file was written by two runs of ``tavis refine config/release.toml --share 0.8`` on the eight release
cells at the release flow's eight configured corners. The first (commit 3a9c364), from the file of the
earlier refinement, found 124 points past 80 % of the bound in its first round, 17 of them past the bound
itself (the worst buf_8 A fall_transition at 1.35 V, 100 C, 0.427 ns and 0.5 fF, 7.83 % from its
interpolation), and none in its second. The second (commit a34f9bc), after the window of a point midway
along one axis was planned from its own interval alone, found one more (mux2i_1 A0 fall_transition at
1.05 V, 60 C, 0.202 ns and 0.5 fF, 4.01 %) and then none. Sixteen timing groups are refined, against
twelve before, and the release flow's table sweep holds 17.8 % more points. A run at ``--share 0.5`` found
1,846 points in its first round and would have grown the table sweep by 80 %, past the release flow's
time budget, so it was stopped in its second round. In the release build of commit a34f9bc every written
table of every configured corner holds the bound between its index points, the worst at 89 % of it
(xor2_4 B fall_transition at tt_n20C_1v27, 1.5 ns, midway between 0.5 and 1.38 fF, +4.43 %), and the
pass between index points ran 112,965 of the build's 477,575 transients (the scaling report).

Every build runs the same three kinds of point at every configured corner between -40 C and 125 C, for
every cell the corner holds, in every side state it sweeps (section 5), and records the longest delay and
the longest slew there. A mode corner that is written by the scaler is run directly for this alone. A
flow may list further points in its configuration (``[[point]]``, by corner, cell, related pin, slew and
load), which are run and judged in the same way at every build, whatever the grid. ``tavis heldout``
reads every written table at these points by linear interpolation and fails on a point past the bound,
as it does on the grid of a held-out corner (section 8). A record that lacks a point of its grid or a
listed point is refused as another build's.

Slew rows beyond the last shipped slew are not added in this release. A pass that continued the shipped
ratio up to each corner's largest output slew was built and run on the CI cells, and signoff's between
points missed in its wide rows. Its figures stand in ``signoff/pending``.

5. Side states
==============

The side states of an arc are the assignments of the other inputs for which the output follows the related
pin with the arc's sense, restricted by ``when`` where the timing group has one. Every state is run at the
four table corners. Where one state has both the longest delay and the longest slew at all four, only
that state is run over the rest of the table; otherwise every state is run. At each point the delay is
the longest over the states run and the slew the longest over states, so both tables bound every state.
The anchors of a flow then share their states: every state that gives the delay or the slew at some
point of some anchor is run over the whole table at every anchor of the arc (the pass of shared side
states), and a state that gives no point of any anchor is dropped from the anchors' records. A corner run
directly adds the anchors' states of its cell to its own, so that the held-out check compares it with the
scaled tables on every state they were scaled from. The delay and the slew can come from different
states. a222oi_1 A1 to Y fall at 1.00 V, 125 C, 1.5 ns and 0.5 fF has its longest delay (1034 ps, with B1,
B2, C1 and C2 low) in one state and a slew 27 % longer than that state's (409 ps against 323 ps, with B1
and C1 high) in another, when all nine states are run in decks of their own from the template of
``tests/point.py`` (a script outside the project). The anchor's record of the release build of commit
a34f9bc holds 1034.0 ps and 408.7 ps there. mux2i_1 has two states for A0 and for A1, and its S pin has
two timing groups, one for each sense, with one state each. Of two equal values the state listed first
wins, in the order of the arc's side states.

The record of a corner keeps, for every arc and output edge, the swept states (side-input levels and
input edge), the state that gave the delay and the state that gave the slew at every table point
(``picks``), and every swept state's own delay and slew tables where more than one was swept
(``state_tables``); where one was swept, its tables are the arc's. The reader refuses a record whose
picks are not states of the grid or whose arc table is not the picked state's table at every point.
``python reports/side_states.py FOLDER CELL PIN KIND CORNER ...`` prints the state of every point.

In the release build of commit c74d575 (``make build WORKERS=8`` on a clean clone), 11 of the 50 arcs
and output edges of the eight cells share more than one state, as listed in the following table, which
``python reports/state_union.py config/release.toml`` printed. Every other arc and edge has one state at
every anchor and keeps a single table. The point counts are over the 50 anchors.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 40 15 15

   * - cell
     - pin
     - edge
     - states (other inputs)
     - delay points
     - slew points
   * - mux2i_1
     - A0
     - rise
     - A1 = 0, A1 = 1 (S = 0)
     - 0 / 2800
     - 1775 / 1025
   * - mux2i_1
     - A0
     - fall
     - A1 = 0, A1 = 1 (S = 0)
     - 2800 / 0
     - 305 / 2495
   * - mux2i_1
     - A1
     - rise
     - A0 = 0, A0 = 1 (S = 1)
     - 0 / 2800
     - 1848 / 952
   * - mux2i_1
     - A1
     - fall
     - A0 = 0, A0 = 1 (S = 1)
     - 2800 / 0
     - 474 / 2326
   * - a222oi_1
     - A1
     - rise
     - B1 B2 C1 C2 = 1000, 1010 (A2 = 1)
     - 0 / 2450
     - 4 / 2446
   * - a222oi_1
     - A1
     - fall
     - B1 B2 C1 C2 = 0000, 1000, 1010 (A2 = 1)
     - 2450 / 0 / 0
     - 0 / 20 / 2430
   * - a222oi_1
     - A2
     - fall
     - B1 B2 C1 C2 = 0000, 1000, 1010 (A1 = 1)
     - 2450 / 0 / 0
     - 0 / 19 / 2431
   * - a222oi_1
     - B1
     - rise
     - C1 C2 = 00, 10 (A1 = 1, A2 = 0, B2 = 1)
     - 0 / 2450
     - 9 / 2441
   * - a222oi_1
     - B1
     - fall
     - C1 C2 = 00, 10 (A1 = 1, A2 = 0, B2 = 1)
     - 2450 / 0
     - 0 / 2450
   * - a222oi_1
     - B2
     - rise
     - C1 C2 = 00, 10 (A1 = 1, A2 = 0, B1 = 1)
     - 0 / 2450
     - 2 / 2448
   * - a222oi_1
     - B2
     - fall
     - C1 C2 = 00, 10 (A1 = 1, A2 = 0, B1 = 1)
     - 2450 / 0
     - 2 / 2448

The delay of each of these comes from one state at every point of every anchor, and only the slew moves
between states. The state a point takes explains the release flow's earlier miss of mux2i_1 A0
rise_transition at tt_n15C_1v18 (1.5 ns, 0.5 fF, +6.60 % with the polynomial step, +3.22 % with
``makima`` scaling the slowest table), whose values in the same build are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - corner
     - A1 = 0
     - A1 = 1
     - rise_transition at 1.5 ns and 0.5 fF
   * - 0 C, 1.15 V (anchor)
     - 384.4 ps
     - 402.4 ps
     - 402.4 ps from A1 = 1
   * - 0 C, 1.20 V (anchor)
     - 350.2 ps
     - 336.2 ps
     - 350.2 ps from A1 = 0
   * - -15 C, 1.18 V (direct run)
     - 370.0 ps
     - 393.4 ps
     - 393.4 ps from A1 = 1
   * - -15 C, 1.18 V (scaled state by state)
     - 373.1 ps
     - 401.2 ps
     - 401.2 ps, +1.98 %

The slower state changes between the anchors at 1.15 V and 1.20 V at this one point, so the slowest table
has a bend that moves between them. Scaled state by state, the point is 40 % of the bound, and what is
left is the scaling of A1 = 1 alone along temperature.

6. Input capacitance
====================

Input capacitance is charge over swing. For each input pin, edge and side state, the pin is driven by the
driver waveform at the smallest table slew into the smallest table load, and the charge delivered by the
input source is integrated until the output has settled within 2 % of the swing (three times the later of
the ramp end and the far crossing). The maximum step is the coarser of a 200th of the output slew at
that table point and a 40th of the shorter of the ramp and that slew. An arc point takes a twentieth of
the slew, but the charge holds the Miller charge of inner stages that switch faster than the output
(xor2_4 A rise at 1.00 V, -40 C came out 1.7 % low at a twentieth). The input edge is resolved by the
breakpoints of its own source. The largest value over side states is
written as ``rise_capacitance``
or ``fall_capacitance``, and ``capacitance`` is their mean. Charge between two settled states depends
only on those states, so rise and fall values come out equal within 0.1 % (inv_1 A in the tt_025C_1v80
written by the release build of commit a34f9bc: 2.4239 and 2.4262 fF).
This is kept on purpose, because it is the charge a driver must move for either edge. The Miller charge
that arrives after the input ramp has ended (13 % to 22 % of the total) flows through the pin's own
transistors and is counted.

7. Written library
==================

A written corner carries the reference header with its operating conditions, ``default_operating_conditions``,
``nom_voltage``, ``nom_temperature`` and every non-zero ``voltage_map`` entry set to the corner. Its name is
``sky130_fd_sc_hd__<corner>__tavis``, so it never shares a name with a shipped library. Cells keep the shipped
pins, functions, timing groups and index grids, with new table values and capacitances. Internal power and
leakage groups are removed in this release. A comment at the top of the file names the command and the
ngspice version that wrote it. Table entries keep seven significant digits.

8. Scaling
==========

The scaler writes any corner from the recorded anchor tables (``tavis scale CONFIG``). For each table
point it interpolates the logarithm of a positive quantity: for a delay the output's crossing time from
the start of the input edge, which is the table delay plus the input's own time to its threshold on the
library's driver waveform. The logarithm is interpolated by a monotone cubic (PCHIP) in supply through
the anchors of each anchor temperature, then along 1/T through the anchor temperatures by the step that
the flow names in its ``[anchors]`` table (``step``). The steps are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - step
     - between anchor temperatures
     - beyond the first or last anchor temperature
   * - ``polynomial``
     - the polynomial through every anchor temperature (a cubic for four)
     - the same polynomial
   * - ``pchip``
     - a monotone cubic in each interval
     - the straight line in 1/T through the two end anchors
   * - ``akima``
     - Akima's local cubic
     - the straight line in 1/T through the two end anchors
   * - ``makima``
     - the modified Akima cubic (SciPy's ``makima``)
     - the straight line in 1/T through the two end anchors

A flow without ``step`` takes the polynomial, as CI's flow does with its four anchor temperatures. The
release flow takes ``makima``, chosen by the anchor study below. The polynomial through the five release
temperatures swings in the widest gap of 1/T, -40 C to 0 C, where several quantities are not monotone in
temperature: mux2i_1 A1 rise_transition at 1.35 V, -30 C was 217 % of the bound with it. PCHIP cannot
place a minimum between two anchors, and a delay that is lowest near 25 C is common at slow input slews
(buf_8 A cell_rise at 1.80 V, 5 ns and 0.5 fF reads 55.4, 46.8 and 52.7 ps at 0, 25 and 50 C, and PCHIP
gives 53.3 ps at 25 C). A request whose temperature lies inside the anchors' span by less than one
rounding step takes the value at that end, because the end is chosen by temperature and not by its 1/T.
Pin capacitance is interpolated the same way. The delay at slow input slews changes sign between supplies
(inv_1 cell_fall at 1.5 ns and 0.5 fF), while its crossing time does not, so no table value is fitted
directly.

A slew table is scaled along its input slews as well. At a fast input the output slew is the cell's own,
which falls steeply with supply; at a slow input the output follows the input and changes little, and
the input slew where one turns into the other moves with the own slew (inv_1 rise_transition at 0.5 fF,
-40 C: own slew 1303 ps at 1.00 V, 307 ps at 1.10 V and 91 ps at 1.25 V, while the output at a 1.5 ns
input is 216 ps at 1.25 V and 183 ps at 1.80 V). The own slew, the first row of each load column, is
interpolated as above. Each anchor is then read at the requested input slew measured in own slews, that
is at the input slew times its own slew over the requested one, by a monotone cubic in the logarithms of
both slews through its rows. The logarithm of the output slew over the own slew is interpolated across
the anchors as above and multiplied by the requested own slew. An anchor read beyond its last row
continues with the shape of the next supply up at the same temperature, whose rows reach further in own
slews, and one read below its first row with that of the next supply down; the first and last supplies
continue along the straight line in the logarithms of their end interval. The model passes through every
anchor, and a request at an anchor returns that anchor's own record.

Every side state that the anchors ran over the whole table (section 5) is scaled as a table of its own, in
the same way, and the written table holds the longest delay and the longest slew over those states at each
point, as a direct run does. The slowest state can change between anchors, and the slowest of two smooth
tables then has a bend that moves between them, which no step in supply or temperature follows. The
states scaled are those that give some point of some anchor in hand, matched by their levels and input
edge, so a set with an anchor left out scales what a flow built without it would have shared. The
scaler refuses an anchor that did not run one of them, naming the state and both anchors, and a record
whose state tables are garbled, naming its path.

A slew row that only some anchors carry is scaled from the full grid of the anchors that carry it, and
only where that grid brackets the request in supply and temperature; elsewhere the row is left out of
the written table. A supply outside the anchors' span is refused with the span in the error. A
temperature outside the anchors' -40 C to 125 C is written and flagged as model extrapolation, by a
comment in the header, a ``tavis_model_extrapolation`` library attribute with its ``define``, and a
warning. A held-out corner is marked ``held_out = true`` in the flow configuration. Its cells with
anchors are run directly on the same grid for comparison only, and the configuration is refused when the
corner equals an anchor or lies outside the anchors' supply span.

The held-out check (``tavis heldout CONFIG``) compares every point of every table of every written cell
at each held-out corner with the direct run, and fails if any point is off by more than 5 % of the direct
value or 2 ps, whichever is larger. It also reads every written table of every configured corner at the
points between its index points (section 4.1), against the direct runs there, with the same bound. A
cell whose tables miss at a corner is listed under ``left_out`` for that corner in the flow configuration. It is then not written there, the check prints its worst error
instead of judging it, and ``signoff/pending`` names it. A left-out cell that comes within the bound fails
the check, so the list cannot go stale. ``write = false`` keeps a corner's file from being written while
its other cells are still judged, for a corner that cannot be mapped once inv_1 or nand2_1 is left out.
Records carry their corner and what they were built from (netlist kind and a hash of the refinement
file), and the scaler refuses a record of another corner or build, anchors run by two ngspice versions,
and a corner of another process than the anchors'. The check also prints the Liberty k-factor baseline:
one ``k_volt`` and ``k_temp`` per table kind, fitted on the anchors' ratios of means to the nominal anchor
by least squares of the relative error, with the nominal tables derated to each held-out corner. The
nominal anchor lies at the reference corner's supply and the anchor temperature nearest the reference's,
the cooler of two equally near: 1.80 V and 0 C in the release flow, whose 25 C lies midway between its
anchors at 0 C and 50 C.

Before an anchor set is frozen, ``tavis study CONFIG DENSE`` compares the model with direct runs on a dense
grid, with all anchors and with each inner supply and temperature left out, using the flow's step or the
one named by ``--step``. The dense grid (``config/dense.toml``) holds inv_1, nand2_1, nor3_2, mux2i_1 and
buf_8 at every 50 mV from 1.00 V to 1.80 V at the five release anchor temperatures, one temperature
between each pair of them (-20, 25, 75 and 112 C) and two more in the widest gap (-30 and -10 C), so
both axes are judged. The study prints the worst point of each row, the worst by cell and table kind,
and the worst at each dense temperature, once at the anchor supplies (the step in temperature alone) and
once between them. A set is frozen only when the worst point with all anchors is within half the bound.
No set tried is. With the side states scaled apart, the release flow's 50 anchors with ``makima`` are at
85 % of the bound (buf_8 A cell_rise at 1.80 V and 25 C, whose delay at a slow input is lowest near
25 C), and the largest set tried, 104 anchors at 13 supplies and eight temperatures, at 51 % (the anchor
study report). The release set is therefore not frozen, and ``signoff/pending`` says so.

9. Runner and cache
===================

Decks run as separate ``ngspice -b`` processes, one per worker. Each deck is started through GNU time,
which records the deck's peak resident memory. The peak of a child started directly by the Python
process would include the parent's own resident memory (about 55 MB in the tests, against 11 MB for
ngspice with a small deck), so the per-worker limit would be judged on the wrong figure. GNU time and
ngspice are each started through util-linux ``setpriv --pdeathsig KILL``, so GNU time is killed when the
worker thread that started it ends and ngspice when GNU time ends. A build killed by SIGKILL leaves no
ngspice running. The peak reported through ``setpriv`` is ngspice's own: in three runs of a small deck it
differed from the peak under GNU time alone by at most 200 kB of 11.4 MB.

Each deck's GNU time and ngspice form a process group of their own. A command that runs decks (build,
refine, accuracy and include-check) catches SIGINT and SIGTERM. On either signal the workers start no
further deck, every running group is killed, nothing of the killed decks is stored, and the command prints
one line naming the signal and the pass and round it interrupted, then exits with 128 plus the signal's
number. The worker threads are joined before the command leaves, so the interpreter has none left to wait
for at its exit. Python 3.13 waits for every non-daemon thread at exit, and there the workers of a build
interrupted without this went on taking decks until the queue was empty.

A build prints a progress line on stderr as each round of a pass ends, and within a round each time
another twentieth of the round's decks to run has ended (decks from the cache are not counted there), so
the release flow's table sweep, about 2,400 s in one round on six workers, prints a line every two minutes
or so.

Each batch of decks gets a new folder under ``build/runs/``, with one folder per worker inside it, so two
builds in the same folder, or a rerun after a killed build, never write to the same files. A batch whose
decks all ran clean removes its folder. A failed batch keeps its decks, outputs and GNU time notes, and
the error names the failed deck's path in that folder. A killed build's folder stays as it was, no later
build uses it, and it can be removed while no build runs.

A deck fails when ngspice exits with an error status, prints an error, prints no result or
leaves a result field empty, and the failure names the deck's path. The cache key is the SHA-256 of the
rendered deck, of every file it includes and of the ngspice version. Included files are followed through
their own ``.include`` and ``.lib FILE SECTION`` lines, so a deck on the full ``tt`` section counts 194
files and one on the reduced include counts only the files kept and what they include. A result is
stored under ``build/cache/`` only after a clean run, through a temporary file and a rename, so a failed
or interrupted run leaves no entry.

Every arc and capacitance deck runs ``rusage`` as its first and last control line. The first elapsed
time is the model and netlist load, and the difference is the time of the transients. ``tavis budget``
prints both per supply from these figures. A deck that prints other than two elapsed times fails.

10. Liberty round trip
======================

The reader is an LALR grammar of Liberty's generic structure (groups with any arguments, simple and complex
attributes, ``define``, bare expressions, comments and line continuations), so the ccsnoise groups need no
rule of their own. A number keeps its source text, so ``0.0043840000`` is written back as read, and a bare
expression keeps its source text. A quoted number list of a table is checked when it is read, and a bad
item is reported at the line where its own row starts. The other rows stay text until a view asks for
numbers, because a round trip never needs them. The writer keeps source order and writes through a
temporary file in the target folder that is renamed only after the whole text was rendered, so a failure
leaves no file.

``tavis roundtrip`` reads a corner, writes it, reads the written file, and runs the four comparisons of the
following table. Each difference is printed with its path (``cell (NAME) / pin (NAME) / timing [2] /
cell_rise (del_1_7_7) / values``). A group without arguments, such as ``timing``, always carries its place
among its siblings, and any other label that repeats does too, so a dropped group is never matched by its
neighbour.

===========================  =====================  ============================================================
comparison                   files                  items
===========================  =====================  ============================================================
TAVIS                        original, re-read      every group and attribute, in order, numbers by source text
liberty-parser               original, re-read      every group, attribute and ``define``, in order
readers, original            original in both       every group below a cell; ``function``, ``related_pin``,
                                                    ``timing_sense``, ``timing_type``, ``when``; every
                                                    ``index_1`` to ``index_4`` and ``values`` as numbers
readers, re-read             re-read in both        as above
===========================  =====================  ============================================================

The printed counts of pins, timing groups and tables include those inside ``test_cell`` groups. Each file
runs in its own process, and a worker whose peak resident memory is not under 4 GB fails the run. Each
corner's time and peak are in the round-trip report under ``reports/``. ``make roundtrip`` runs all 18
installed corners, and ``make check`` runs tt_025C_1v80 and ff_n40C_1v95_ccsnoise.

``tavis subset`` cuts the six first-release cells, inv_1 and nand2_1 out of a shipped corner, reads the
result in OpenSTA and fails on any warning or error, and maps ``tests/cases/synth/select4.v`` with Yosys
through ``abc -liberty``. The inverter and the two-input NAND are carried because ABC cannot map without
them. ABC's ``map`` command, run as ``yosys-abc -c "read_lib -w LIB; read_blif select4.blif; strash; map"``
on the subset without them, warns that the "genlib library reader cannot detect the invertor gate" (no
inverter) or the AND2 and NAND2 gates (no NAND2), then stops with "Could not match both phases of AIG
node". Yosys 0.69's ``abc -liberty`` runs the ``&nf`` mapper
instead, which ends with status B without the inverter and with a failed assertion (status 6) without the
NAND2 (``tests/test_subset.py``).

11. Rules for parts not built yet
=================================

The following rules come from the design review and bind the parts that do not exist yet. Each part
stands in ``signoff/pending`` until it is built.

11.1 Extension rows
-------------------

Extension rows beyond the last shipped input slew are chosen from the requested corner's own predicted
output slews, not only from the anchors that happen to carry them. They are characterised at all four
anchor temperatures of every supply the interpolation uses, so that every requested corner is bracketed.
Outside -40 C to 125 C they are extrapolated and the corner is flagged as model extrapolation. The reason
is a direct run of nor3_2 A to Y rise at 1.00 V, 1.5 ns input and 92.5 fF: its output slew is 21.4 ns at
25 C, 62.9 ns at -20 C and 128 ns at -40 C, so a -20 C table ending at the 25 C anchor's rows would leave the
next gate's input slew far beyond the table.

11.2 Reduced-library delay ratio
--------------------------------

The near-threshold to nominal delay ratio is the mean near-threshold delay over the mean nominal delay,
both taken over exactly the (input slew, load) points present in both tables. Extension rows of the
near-threshold table hold its longest delays and have no nominal counterpart, so including them would
inflate the ratio and drop cells wrongly.

11.3 CI sample of anchors
-------------------------

CI runs every anchor of its five anchor cells, because the scaler's held-out corner tt_000C_1v65 uses
all of them. buf_8 is among them because ABC's mapper stops with status B on a library without a buffer,
so a scaled tt_000C_1v65 of inv_1, nand2_1 and nor3_2 alone could not be mapped, and mux2i_1 because its
slowest side state changes between anchors (section 5). The sample is sized from measured per-deck costs
including signoff and the fault runs, within the 45 min two-core budget, and the CI budget report gives
the run that measured it.
