Grid refinement by axis
=======================

Each arc starts from the index grid of the nearest shipped corner. After the full grid is
simulated, the centre of every interval is simulated and compared with bilinear interpolation
of its four neighbours. A centre that misses by more than 2% or 1 ps, half the specification's
bound, is a miss.

We split a missed interval along one axis only. The middles of its four edges are simulated,
and each axis is judged by the worse of its two edge middles against linear interpolation
along that axis. Every axis whose edge middles miss is split. If neither misses, the axis that
comes nearer is split. The new row or column is simulated in full, and the new half intervals
are tested in the next round.

An index stops growing at 25 points. An arc that reaches this cap with centres still missing
reports each of them on stdout and under ``at_index_cap`` in ``char.json``, with the simulated
and interpolated values and the ratio of the miss to the specification's 5% or 2 ps. A cell
with a remaining miss past that bound is not written. ``char.json`` lists it under
``left_out``, ``merge --record`` leaves it out of the corner's library, and it must stand in
``signoff/pending`` as ``sky130hd:liberty:CELL/CORNER/present`` with its error.

Before and after
----------------

Both runs are ``make libs JOBS=4`` from an empty build folder on the 8-core development
machine (2026-12-22), the first on the previous landing, the second on this change, each
followed by ``signoff run signoff/sky130hd.toml``. Table points are the sum of the grid sizes
of every arc of inv_8 and nor4b_2. Simulated points include interval centres, edge middles and
the step proof. The second run shared the machine with other ngspice runs, so its core-seconds
are high by an unknown share, and the counts compare better than the times.

.. list-table::
   :header-rows: 1

   * - Corner
     - Table points, before
     - Table points, after
     - Simulated points, before
     - Simulated points, after
     - Core-seconds, before
     - Core-seconds, after
   * - tt_025C_1v80
     - 1157
     - 676
     - 2536
     - 1574
     - 600
     - 311
   * - tt_n40C_1v40
     - 1632
     - 817
     - 3562
     - 1982
     - 790
     - 424
   * - tt_125C_1v80
     - 954
     - 660
     - 2003
     - 1558
     - 400
     - 351

signoff passed all 156 arcs items in both runs. The largest arc error was 1.54% before
(nor4b_2 B to Y fall delay between points, tt_n40C_1v40) and 2.25% after (inv_8 A to Y fall
slew between points, tt_n40C_1v40). The kit median error at tt_025C_1v80 was 12.1% before and
9.9% after. The two faults took 714 s and 314 s of signoff's time.

Screening by covering
---------------------

Each state of an arc is first simulated at the screening points, the four corners and the centre
of the grid. A state is near for an output edge where its delay or slew comes within 2% or 1 ps
of the largest at one of those points. Before this change every near state was gridded, and
a221oi_1 took about 40% of a corner's transients, since mirror states such as A2&!B1&B2 and
A2&B1&!B2 on A1, and most of C1's nine states on the falling edge, all lie near the largest.

A near state is now left to a kept one that covers it: at every screening point, for delay and
slew alike, the kept state's value is at least the near state's less a quarter of the screening
bound. The kept states are the fewest that cover every near state. Among covers of that size we
take the one nearest the largest values, then the one with more states already gridded for the
other edge, then the first by the states' ``when`` strings. The tables stay the worst of the
gridded states, so a left-out state can lower a table by at most that quarter at the screening
points.

Between the screening points a left-out state could still overtake. After refinement each one
is simulated at nine interval centres of its arc's final grid (the four corner intervals, the
middle one and the four edge-middle ones, none of them a grid point) and compared with the
largest gridded state that the refinement simulated there. Where it lies above by more than the
same quarter, the state is gridded for that edge and the arc is refined again from its grid, and
the arc's other left-out states are checked again on the new grid. ``char.json`` gives, for every
arc, the states left out by edge, those that returned with their excess, and the largest excess
of those that stayed out as a share of the quarter.

Both runs below are ``make libs JOBS=4`` on ``taskset -c 2-5`` from a clean clone, the first of
6f52bf8 (the landing before this change, with the per-cell counts in ``char.json``), the second
of 91c303e (this change), 2026-12-24. Other ngspice runs shared the machine in both, so the
seconds compare less well than the counts. The table is printed by ``doc/runs/covering_table.py``
from the two builds' ``char.json`` files.

.. list-table::
   :header-rows: 1

At tt_025C_1v80 a221oi_1 took 3494 transients against 9072 (38.5%), and the corner 16640
against 23047 (72.2%) and 1242 core-seconds against 1496. At tt_n40C_1v40 the corner took 22501
transients against 31127 and 1441 core-seconds against 1769, and at tt_125C_1v80 16230 against
22200 and 1072 against 1370. Screening left 31, 29 and 31 near state edges out at the three
corners. One returned at tt_025C_1v80 and at tt_125C_1v80, both fa_1's CIN to SUM
(``positive_unate``) rising output with A and B low, whose slew overtook the kept state at
slew 1.288 ns between the screening points by 4.06 and 2.41 times the quarter. The arc was
refined again with it, which is why fa_1 simulated more points after than before. The states that
stayed out lay at most 0.497, 0.999 and 0.738 of the quarter above the largest gridded state at
their nine centres, each on an arc of fa_1 (A to COUT, B to SUM ``negative_unate`` and A to COUT).
The 0.999 at tt_n40C_1v40 is a state that stayed out just inside the quarter, which is where the
rule puts its limit; it lowers that table by at most half a percent there.

Grids at 1.6 V
--------------

``knit-corners char --corner tt:1.60V:25C`` and ``--corner tt:1.60V:85C`` on inv_8 and nor4b_2,
``-j 4`` (2026-12-22). Both corners take their grids from ss corners (ss_n40C_1v60 and
ss_100C_1v60) that reach 10 ns. No arc reached the cap, and nothing was reported under
``at_index_cap``.

.. list-table::
   :header-rows: 1

   * - Arc
     - tt_025C_1v60
     - tt_085C_1v60
   * - inv_8 A to Y
     - 22 by 23
     - 19 by 24
   * - nor4b_2 A to Y
     - 16 by 10
     - 17 by 10
   * - nor4b_2 B to Y
     - 16 by 10
     - 17 by 10
   * - nor4b_2 C to Y
     - 16 by 13
     - 16 by 13
   * - nor4b_2 D_N to Y
     - 11 by 7
     - 12 by 7

The issue that asked for this repair records that the previous landing grew inv_8 A to Y to
25 by 25 at both corners, with 13 and 9 centres still missing. That run was not repeated here.

Largest values and sense groups
-------------------------------

Each table holds, point by point, the largest delay or the largest slew of the gridded states,
and a pin whose states differ in sense has one group for each sense. Before this change a table
held the slowest state's delay with that state's own slew, and intervals where the slowest state
changed were exempt from refinement. The runs below are ``make libs JOBS=4`` from an empty build
folder on the 8-core development machine (2026-12-23), the first on the previous landing and the
second on this change. Table points are the sum of the grid sizes of every written arc of the six
cells. The largest centre miss is the final grid's interval centre farthest from bilinear
interpolation, over every arc, as a share of the specification's 5% or 2 ps. Before, it is an
exempt interval in each case.

.. list-table::
   :header-rows: 1

   * - Corner
     - Table points, before
     - Table points, after
     - Transients, before
     - Transients, after
     - Core-seconds, before
     - Core-seconds, after
     - Largest centre miss, before
     - Largest centre miss, after
   * - tt_025C_1v80
     - 2095
     - 2422
     - 16352
     - 20506
     - 505
     - 715
     - 3.06 (mux2i_1 S to Y fall_transition)
     - 0.49 (a221oi_1 C1 to Y cell_fall)
   * - tt_n40C_1v40
     - 2699
     - 3033
     - 23059
     - 27769
     - 726
     - 895
     - 1.88 (a221oi_1 A2 to Y fall_transition)
     - 0.42 (a221oi_1 A2 to Y fall_transition)
   * - tt_125C_1v80
     - 2102
     - 2385
     - 16012
     - 19949
     - 492
     - 681
     - 3.74 (mux2i_1 S to Y fall_transition)
     - 0.48 (inv_8 A to Y cell_fall)

No arc reached the index cap in either run. Most of the added cost is fa_1, whose six SUM groups
now keep both of their states for both edges (4437 transients at tt_125C_1v80 against 1926), and
mux2i_1, whose A0 and A1 arcs keep both states for the sake of the largest slew (2923 against
1731).
