Design review findings
======================

The findings below come from readings of the plan before design work and after the first
landing, and from runs of the landed code. Each is a case that broke the plan, with the fix we
adopted and the test or run that now covers it. Where the part it guards is not built yet, the row says so and the rule stands in the part's
row of ``signoff/pending``.

Severity is *serious* where a wrong model could ship or CI could not pass, and *minor* otherwise.
Rows numbered R follow the design review's own numbers; rows numbered K were found by the
project's runs and have no row there.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A header copied from tt_025C_1v80 keeps its library name, ``default_operating_conditions``,
       ``default_wire_load`` and 1.8 V supplies at tt_n40C_1v40, so OpenSTA warns on every file.
     - serious
     - The header writer renames the library and conditions from the corner, sets every
       ``voltage_map`` supply, and drops the wire-load groups and their defaults.
     - ``tests/test_header.py``; signoff's liberty check at the three CI corners.
   * - R2
     - pfet_01v8_lvt has no model bin at L = 0.15 um, and three of the five devices have no
       size in the six cells.
     - serious
     - Each device is simulated at an explicit size at its own minimum length, printed in the
       report.
     - Part not built yet (``vth``).
   * - R3
     - The card's ``kt1`` is binned, so the printed value is not the effective one (inv_8's
       pfet_01v8_hvt: -0.119 V on the card, -0.631 V effective).
     - serious
     - The fitted slope is compared with the model's own threshold (``@m[vth]``) at two
       temperatures.
     - Part not built yet (``vth``).
   * - R4
     - Summing drain currents misses every device whose source is on the rail, so KCL fails on
       both inv_8 states.
     - serious
     - Currents are split per supply node over every device terminal on it, with
       is = -(id + ig + ib), and KCL is checked node by node within 1% (with the floor of
       R35) in every state and temperature of a ``leak`` run.
     - ``tests/test_leak.py`` (KCL on both inv_8 states and on nor4b_2 with a partly open
       pull-up stack, recorded by ``tests/cases/leak_values.py``; a dropped device found;
       terminal currents against a hand calculation in both channel senses); the KCL check of every
       state and temperature in the ``leak`` run of ``make check``.
   * - R5
     - ``gaps`` counted sky130_sram_macros corners as shipped for the hd library.
     - serious
     - Shipped corners are grouped by library, and missing points are computed for
       sky130_fd_sc_hd unless ``--library`` names another.
     - Part not built yet (``gaps``).
   * - R6
     - a221oi_1's mirror states tie at the screening points, so every state got a full grid and
       CI was estimated at 58 to 73 minutes on 2 cores.
     - serious
     - Only states within 2% or 1 ps of the slowest at some screening point get a full grid,
       and each fault rebuilds nor4b_2 alone. Measured on the six cells, this rule still kept
       nearly every state (R31).
     - ``tests/test_screening.py`` (a state 1.9% below the slowest at one point near, one
       2.1% below everywhere dropped, both orders, mirror states, the 1 ps floor); faults in
       ``signoff/sky130hd.toml``; the CI time in the README.
   * - R7
     - At tt_n40C_1v40 a slew index from tt_025C_1v80 stops at 1.5 ns while a221oi_1 drives
       3.7 ns edges, so downstream lookups extrapolate.
     - serious
     - Index grids come from the shipped hd corner nearest in voltage, then temperature, and
       ``max_capacitance`` is lowered to where the output transition fits the last slew index.
     - ``tests/test_grid.py`` (``max_capacitance`` just past the limit, both row orders);
       signoff's arcs check at tt_n40C_1v40.
   * - R8
     - At -40 C the default ``gmin`` adds more current than nor4b_2 leaks.
     - serious
     - Leakage decks run with ``gmin`` 1e-18 and ``reltol`` 1e-6 (``abstol`` in R25), and one
       state is rerun at each corner with ``gmin`` ten times lower, which must move it by less
       than 1%.
     - The rerun in every ``char`` run (``gmin_rerun`` in ``char.json``); the leak deck's
       solver options in ``tests/test_leak.py``.
   * - R9
     - Near-equal leakage states make crossovers out of solver noise, and a confirmation run
       next to -40 C falls outside the allowed range.
     - serious
     - States are ordered only beyond a stated resolution (1%), and confirmation runs are
       clamped to -40 C and 125 C.
     - ``tests/test_leak.py`` (a pair just inside and just outside 1%, both orders; crossings
       next to each end with a clamped confirmation); the ``leak`` run of ``make check``, which
       fails on a crossover that is not confirmed.
   * - R10
     - A disabled ebufn_2 output rests wherever leakage leaves it, near A's level or near
       VDD/2, so an enable edge may never cross 50%.
     - serious
     - Z is held at the opposite rail until just before the TE_B edge, and its level is
       checked before the measurement.
     - ``tests/test_tristate.py`` (an output at mid-rail or 2% off the rail fails); the
       stand-in table check of ebufn_2's enable tables at the three CI corners (R39). signoff
       runs them too, at the bare index, under 'tool:' rows.
   * - R11
     - OpenSTA adds Z's own pin capacitance to the net, so tables simulated at the bare index
       overstate A to Z rise by 27 ps at the smallest load.
     - serious
     - Z's tables are simulated at the index minus Z's capacitance, and the index is rebuilt
       on the corner's own Z capacitance. signoff's re-simulation puts the bare index on Z
       (below), so the delay and slew items of ebufn_2's Z groups stand under 'tool:' rows
       and the stand-in table check judges those tables (R39, R40).
     - ``doc/runs/z_convention.py``; the stand-in table check in ``make check``, whose second
       simulation reproduces signoff's figure with the bare index at signoff's item of least
       load.
   * - R12
     - A run that never crosses could leave the cell out and end as a pending row, so CI
       would pass.
     - serious
     - A simulation or measurement error fails ``char`` with a non-zero exit. Pending rows are
       for measured misses only.
     - ``tests/test_runner.py`` (failed, missing and garbled measurements, ngspice errors,
       missing model files).
   * - R13
     - argparse reads ``--temps -40:125:5`` as an option.
     - minor
     - A value that starts with a minus sign and a digit is joined to its option.
     - ``tests/test_cli.py``; ``tests/test_leak.py`` (the specification's ``leak`` command
       line).
   * - R14
     - Kit and extracted builds wrote the same files.
     - minor
     - The netlist kind is part of every output path (``build/kit/``, ``build/extracted/``).
     - The Makefile's paths. The extracted build is not built yet.
   * - R15
     - A disable delay taken to 50% through the pull resistor measures the resistor, 0.9 ns
       at 0.128 pF.
     - minor
     - First fixed by a stated 10 kOhm pull and a 10% change of Z, which missed the kit (R32).
       No pull resistor is used now: Z is held by an ideal source and the delay is taken from
       its current (R58, R60).
     - Superseded by R58 and R60.
   * - R16
     - ``assign y = a & b;`` has no cover among the six cells.
     - minor
     - The mapping design uses functions that the library covers, and ABC's log is checked
       for unmapped nodes.
     - Part not built yet (mapping).
   * - R17
     - inv_8 leaks about 0.15 pA at -20 C, where the 20 pA floor passes any prediction.
     - minor
     - The fit's test temperatures are 95 C, 105 C and 115 C, where the 5% term binds.
     - Part not built yet (``vth``).
   * - R18
     - The plan said that nor4b_2's 16 states all differ by more than the bound, but several
       lie within 0.4% of each other.
     - minor
     - Wording. The rotated ``when`` fault is still caught, because a rotation by one state
       flips D_N in half the groups. At tt_125C_1v80, 9 of the 16 rotated groups are past 5%
       or 20 pA, the worst by 9.3 times the bound.
     - The rotated_when fault in ``signoff/sky130hd.toml``, caught by ``make
       leakage-check-tt_125C_1v80``.
   * - R19
     - inv_8 at tt_n40C_1v40 on a 7 by 7 grid: a print step of tstop / 2000 was 40 times
       cheaper than slew / 50 and differed by up to 12%.
     - serious
     - The largest step is chosen so that halving it moves no delay or slew by more than
       0.5%, shown at the four grid corners of one arc in every characterisation.
     - The step proof in every ``char`` run (``step_proof`` in ``char.json``).
   * - R20
     - inv_8 A to Y at tt:1.60V:25C and tt:1.60V:85C grew to the 25 by 25 cap with 13 and 9
       interval centres still missing, and the library was written with no word of it.
     - serious
     - A missed centre is split only along the axis whose edge middles miss. An arc that
       reaches the cap with misses left reports each in ``char.json`` and on stdout, and a
       cell with a remaining miss past the specification's 5% or 2 ps is left out of the
       library.
     - ``tests/test_refinement.py`` (one point short of the cap, at the cap, 5% and 2 ps just
       past and just within); ``tests/test_grid.py`` (axis attribution); ``char`` at
       tt:1.60V:25C and tt:1.60V:85C.
   * - R21
     - A C-only extraction of nor4b_2, state !A&B&C&!D_N at tt_025C_1v80: every stepping
       failed, ngspice fell back to a transient operating point, and the sources carried
       0.1 uA against 3 pA on the kit netlist.
     - serious
     - The runner fails a deck whose output shows the transient-op fallback and names the
       state. ngspice's stdout is line-buffered into the same pipe as its notes, so each note
       is charged to the value printed next. The deck and its output are kept under
       ``build/failed/``.
     - ``tests/test_runner.py`` (fallback with a positive power, fallback after the last
       value, source stepping completed after failed gmin steppings).
   * - R22
     - A leakage ratio that crosses 1 at 55 C is tied at 55 C, so no two neighbouring
       temperatures hold opposite resolved orders and the crossover is lost.
     - serious
     - Each resolved order is compared with the last resolved one, skipping ties, and the
       bisection runs on the sign of the raw difference.
     - ``tests/test_leak.py`` (R22's own case, found in the 50 to 60 C bracket).
   * - R23
     - Thirteen of the 16 tt grid corners would ship with no delay check between points.
     - serious
     - ``make grid`` signs off every grid corner and releases a corner only after its own
       items passed.
     - Part not built yet (the full tt grid).
   * - R24
     - signoff does not simulate disable arcs, so a disable table 15% wrong between points at
       tt_n40C_1v40 would ship.
     - serious
     - An own check simulates both disable edges at unseen points, last intervals included, at
       every new corner, within 5% or 2 ps.
     - ``make disable-check`` in ``make check`` at the three CI corners and on the extracted
       netlists at tt_025C_1v80 (R58); ``tests/test_disable_check.py``.
   * - R25
     - With ``abstol`` 1e-18, inv_8's state !A at tt_025C_1v80 failed gmin and source stepping
       and reached its value by the transient-op fallback, so refusing it would fail ``char``
       in CI.
     - serious
     - Leakage decks run with ``abstol`` 1e-16, and only the fallback is refused. Measured
       reason below.
     - ``doc/runs/abstol_probe.py``; ``char`` at the three CI corners.
   * - R26
     - The ``netlist`` key judges a netlist as plain, against 25%.
     - serious
     - The extracted configuration uses ``extracted``, which signoff judges against 10%.
     - Part not built yet (extracted netlists).
   * - R27
     - The inversion reference point moves with each corner's grid source, enough to reverse
       a sign on inv_8 at 1.4 V.
     - serious
     - One slew and load per arc for the whole study.
     - Part not built yet (``inversion``).
   * - R28
     - One missing library stops signoff's liberty check for every corner of a configuration.
     - serious
     - ``make grid`` writes its configuration from the libraries that exist and lists each
       dropped corner.
     - Part not built yet (the full tt grid).
   * - R29
     - Rerunning the bracket ends confirms a bisection that kept the wrong half.
     - minor
     - Confirm by the raw sign 0.1 C either side of the found temperature.
     - ``tests/test_leak.py`` (a bisection that lands on a sliver of the other order is not
       confirmed).
   * - R30
     - The plan's gridded states at the measured cost per grid gave 49 to 75 minutes of CI on
       2 cores.
     - serious
     - Refinement by axis (R20), and a CI sample that shrinks before any bound if CI passes
       50 minutes.
     - The CI time measured at every landing that adds runs.
   * - R31
     - On the six cells, R6's rule kept 49 to 51 of 53 states, each for both edges, because
       at the largest load every side state of an arc falls within 0.5% (a221oi_1's nine C1
       states on the falling edge). One corner then ran past 2,700 core-seconds.
     - serious
     - States are screened per output edge and gridded only for the edges they were kept for.
       Where every state lies within the bound of the slowest in delay and slew at a screening
       point, one state stands for all: a state already kept whose delay is within a quarter
       of the bound, else the slowest. A second review of this rule showed that running
       interval centres for only some states hides a bend of a tied state, so centres and
       edge middles run for every kept state. The tie rule gave way to covering (R64).
     - ``tests/test_screening.py`` (ties, slews apart, the quarter bound both sides);
       ``tests/test_refinement.py`` (a tied state's bend found at its centre); signoff's arcs
       check at the three CI corners.
   * - R32
     - The disable delay to a 10% change of Z through 10 kOhm is 45% (0 to Z) and 57% (1 to
       Z) below the kit's at its first point of tt_025C_1v80. 100 kOhm gives 112% and 220%
       above it, and both grow with load, while the kit's table is flat with load. At
       tt_n40C_1v40, 10 kOhm holds a driven Z at only 0.32 V.
     - serious
     - The disable arcs were left out of every library while the comparison missed. They are
       now written by a stated definition of our own, and the kit's tables are reported beside
       them (R58, R60).
     - Superseded by R58 and R60; ``doc/disable.md``.
   * - R33
     - fa_1's transients took 0.37 core-seconds each, six times a221oi_1's. Under ``reltol``
       1e-5 ngspice took about 1,000 time points for a 260 ps window, and the fixed 200 ps
       margin left its carry path (221 ps at the smallest load) unsettled, so points ran again.
     - serious
     - Transient decks run with ``reltol`` 1e-4, which halved the time points on fa_1 and moved
       no delay or slew by more than 0.08% at two grid corners. Each state's window adds twice
       the delay that its first run shows beyond the output's own RC, on a 50 ps margin.
     - The step proof in every ``char`` run; signoff's arcs check at the three CI corners.
   * - R34
     - Two states of nearly equal delay can differ in slew by a quarter (a221oi_1 A1 to Y
       fall at the smallest load, 27.3 ps against 34.2 ps), so the slew table steps where the
       slowest state changes. Refinement split there until a221oi_1, mux2i_1 and fa_1 reached
       the 25-point cap and were left out at all three corners.
     - serious
     - First fixed by exempting such intervals from refinement. That eased the bound (R38),
       so the exemption is gone: each table now holds the largest value of the gridded states,
       which is continuous where the slowest state changes.
     - ``tests/test_refinement.py`` (recorded a221oi_1 values across a change of the slowest
       state refine with nothing exempt).
   * - R35
     - KCL within 1% alone fails on supply nodes that no device current reaches: inv_8's VPB
       with A low carries 0.81 fA at the source and zero at the terminals.
       ``doc/runs/kcl_probe.py`` ran every state of the six cells at 1.2 V, 1.4 V and 1.8 V
       and -40 C, 25 C and 125 C (2026-12-23): where 1% of the source current is below
       2 fA, source and terminals differed by at most 1.0 fA, which is rounding in the
       supply rows.
     - minor
     - KCL holds node by node within 1% or 2 fA, whichever is larger. The figures that use
       the split are picowatts, so the floor is a thousandth of them.
     - ``tests/test_leak.py`` (1% and 2 fA just inside and just past).
   * - R36
     - The confirmation 0.1 C either side of a crossover cannot decide a slow one: nor4b_2's
       !A&!B&C&D_N and !A&B&!C&D_N differ by 1.6 fW per degree near 38.5 C, while 21 runs
       0.02 C apart scatter about a straight line by up to 0.54 fW, and by up to 0.92 fW for
       other pairs (``doc/runs/difference_noise.py``, 2026-12-23).
     - serious
     - A raw difference shows an order only beyond 2 fW or 1e-5 of the larger state. A
       confirming point within that moves twice as far out, up to the bracket's end, and the
       distance reached is reported with the crossover. A crossover confirmed only at the
       bracket ends, or contradicted either side, fails ``leak``.
     - ``tests/test_leak.py`` (the floor just inside and past, both orders; a slow crossing
       confirmed at 1.6 C; a flat difference undecided at the bracket ends).
   * - R37
     - fa_1 A to SUM rise at tt_n40C_1v20, slew 79.4 ps, load 6.99 fF: the single
       ``non_unate`` group gave 2110 ps, the delay of a falling A with B=0 and CIN=1, while a
       rising A takes 571 ps to 631 ps. A timed path with A rising would be 3.3 times too slow.
     - serious
     - A pin whose states differ in sense gets a ``positive_unate`` group from its states of
       that sense and a ``negative_unate`` group from the others, each screened and refined on
       its own and named apart (``S->Y~pos``, ``S->Y~neg``) in ``char.json`` and the logs.
     - ``tests/test_cells.py`` (mux2i_1 and fa_1 functions, a unate arc, a group of both
       senses refused); ``tests/test_liberty.py`` (two groups of a pin read back);
       ``doc/runs/sense_groups.py``; signoff's arcs check, which judges the groups apart.
   * - R38
     - The exemption of R34 let tables ship up to 3.74 times the specification's bound between
       grid points (mux2i_1 S to Y fall_transition at tt_125C_1v80), and a random probe found
       transition tables 1.5 to 2.7 times past it where the slowest state changes.
     - serious
     - ``cell_rise`` and ``cell_fall`` hold the largest delay of the gridded states at each
       point, and the transition tables the largest slew, table by table. Screening keeps a
       state near the largest delay or near the largest slew. No interval is exempt, and an arc
       that reaches the cap past the bound leaves its cell out.
     - ``tests/test_screening.py`` (the largest delay and the largest slew from different
       states, both orders; 1.9% and 2.1% from either, both orders);
       ``tests/test_refinement.py``; signoff's arcs check at the three CI corners.
   * - R39
     - With ebufn_2 left out of the merged libraries, signoff judged none of its logic,
       capacitances or reading by OpenSTA and Yosys, and a timed path ending in it met a black
       box. At a corner that the ``present`` rows did not name, the merge kept it.
     - serious
     - ebufn_2 is in the merged library at every corner. Only the delay and slew items of its
       Z groups stand, under two 'tool:' rows with wildcards in the configuration and the
       corner, and ``merge --pending`` honours wildcards in ``present`` keys.
     - signoff's logic, liberty and capacitance items of ebufn_2 in ``make check``;
       ``tests/test_liberty.py`` (wildcards in NAME and in the item, another cell left alone).
   * - R40
     - A stand-in check over the corners whose files exist skips a missing one, three points a
       table need not land on a missed interval, and a Z capacitance read from the file under
       test lets a writer that drops it pass.
     - serious
     - The stand-in table check runs over the configured corners, reads each item's point from
       signoff's report.json, adds the middle of the last interval and points off the grid in
       the first and a middle interval, runs every side state there with Z's capacitance from
       its own run, and fails on a missing or garbled library, report, item or table and on a
       'tool:' row that matches nothing. The pending gate lets a 'tool:' row on arcs items
       stand only where this check judged it and passed on the same signoff report.
     - ``tests/test_standin.py`` (5% and 2 ps just within and just past, both conventions at
       one point, each missing or garbled input, the gate's refusals); ``make standin-check``
       and ``make pending`` in ``make check``.
   * - R41
     - signoff samples side states on wide arcs: a221oi_1 C1 rising at tt_n40C_1v40, slew
       31.6 ps, 2.89 fF, has slews of 22.37 ps, 24.82 ps and 28.96 ps, the last from one state
       only, so a sample without it lies 16.7% below a correct table.
     - serious for CI, not for the model
     - None in the method. An item that fails only because its sample left out the state
       that sets the table stands under a 'tool:' row naming that state and its direct-run
       value, and the stand-in table check covers it.
     - The stand-in table check, which runs every side state.
   * - R42
     - Counts and names after the split: the inversion study has 52 arc edges, not 44; the Z
       offset is each grid source's own Z capacitance (2.52 fF in ss_n40C_1v40); a 'tool:' row
       blocks a release while it stands.
     - minor
     - Wording in the plan.
     - None needed.
   * - R43
     - A cell list naming inv_8 twice wrote it twice ("wrote 2 cells").
     - minor
     - A cell named twice fails ``char`` in one line that names it.
     - ``tests/test_cli.py``.
   * - R44
     - With the charge-to-capacitance scale of input pins times 1.25, inv_8's A was written as
       11.79 fF where signoff's own charge over the swing is 14.71 fF. signoff compares pin
       capacitance within a factor of 1.35 only, and no own check looked at input capacitance,
       so the unit tests, signoff and the leakage check all passed. A 20% error in every input
       capacitance moves every upstream delay.
     - serious
     - Every ``char`` run also measures each input as the mean of its small-signal capacitance
       across the swing, at 10 kHz, where the output follows as at DC. On nor4b_2 at
       tt_n40C_1v40, 1 kHz and 10 kHz agreed within 0.05%, while 1 MHz fell 3.2% to 4.1% and
       100 MHz 11.5% to 14.4% short of the charge figure, since the Miller charge is lost
       (``doc/runs/input_capacitance.py``, 2026-12-23). The curve starts at 10 mV steps and halves its
       intervals while their estimated error passes 0.2% of the integral, at most 12 halvings
       and 2000 points: fa_1's CIN dips to -120 fF within 1 mV where its inner nodes switch. The
       two figures more than 5% apart fail ``char`` with the pin, the corner and both values;
       ``char.json`` records both. A dip that lies wholly between two first biases is not seen;
       the comparison is what catches it. The AC points moved to 1 kHz after R59.
     - ``tests/test_capacitance.py`` (5% just within and just past with the charge above and
       below, fa_1's recorded CIN curve, a missing and a garbled AC value, halving and point
       caps just within and just past, a listed miss for the unseen dip); the ``pin_cap_low``
       fault.
   * - R45
     - The second method found the charge window short at tt_n40C_1v20, a corner of the tt
       grid: in the first window nor4b_2's C fall capacitance was 2.998 fF against 3.357 fF
       once settled, and mux2i_1's A0 1.605 fF against 1.728 fF, so ``char`` failed there with
       C 6.2% below its admittance figure.
     - serious
     - The charge deck also measures the charge in the last quarter of each window; past 0.2%
       of the window's charge, the cell's settling time doubles and the deck runs again, at
       most 6 times, and then ``char`` fails. At tt_n40C_1v20, nor4b_2, a221oi_1 and mux2i_1
       took four times the first settling time and fa_1 twice; all inputs then agreed within
       1.6%. At tt_n40C_1v40, a221oi_1 and nor4b_2 took twice, which moved no input by more
       than 0.3% (``doc/runs/input_capacitance.py``, 2026-12-23).
     - ``tests/test_capacitance.py`` (a tail just within and just past 0.2%, the worse edge in
       both orders, a window that never settles).
   * - R46
     - With VPB's current dropped from the leakage sum, the leakage check passed all 30 groups
       at tt_n40C_1v40, because the specification's 20 pA floor is 28 pW at 1.4 V and every
       state there leaks 0.2 to 1 pW. Only signoff's rough comparison caught it.
     - minor: the bound is the specification's and stays
     - The leakage check prints, per corner, how many groups leak less than the floor (where
       any value from none to twice the group's own passes), for how many the floor is wider
       than 5%, and the largest relative difference among all groups.
     - ``tests/test_leakage_check.py`` (below the floor and the 5% crossing just within and just
       past, the largest difference in both orders, no group).
   * - R47
     - With ebufn_2's Z tables at the bare index, signoff passed every ebufn_2 item (SIGNOFF
       PASS), though such tables break the kit's and OpenSTA's convention by 20% to 48% at the
       small loads. The stand-in table check needs signoff's report, which a fault's copy does
       not hold while signoff runs.
     - serious
     - ``standin-check --own-points CORNER`` judges one corner's tables under the 'tool:' rows
       at their own three points, found from the library. It reads no report and writes no
       record, so the pending gate never takes it for the whole check.
     - The ``z_bare_index`` fault (13 of 24 points missed at tt_n40C_1v40, up to 22 times the
       bound); ``tests/test_standin.py``.

   * - R48
     - The kit's headers are not all Liberty that a parser reads: 40 IO files leave lines of their
       licence comment outside it, 16 name type groups with brackets and no quotes, some end a
       simple attribute without its semicolon, and in 350 of the 655 files a ``nom_voltage`` or
       ``nom_temperature`` gives another value than the operating_conditions in use (an IO pad at
       ff_100C_1v95 states ``nom_voltage : 1.8``).
     - minor
     - ``gaps`` reads from the library group to the first cell group, takes simple attributes to
       a semicolon or the end of their line, skips groups by their braces, and fails on any other
       text with its file and line. The corner is the operating_conditions in use, with the
       ``nom_*`` attributes named where they differ.
     - ``tests/test_gaps.py`` (headers written for the test with each of these, a broken one, and
       all 655 headers of the kit on this machine).

   * - R49
     - The first ``make grid`` run failed its stand-in table check at six of the 16 corners. There
       signoff's item of least load was a TE_B to Z enable item, and our enable run at the bare
       index lay 1.8% to 17% from signoff's figure (tt_125C_1v40: signoff 298 ps, the bare index
       348 ps, our convention -106 ps, since an enable with 0.2 fF on Z moves before TE_B's middle).
       Our enable run holds Z at the far rail by a switch that opens as TE_B moves; signoff's
       start of an enabled Z is its own, so an enable item cannot show the load convention alone.
     - serious for the 'tool:' rows' reason
     - The bare-index comparison takes signoff's item of least load on a combinational arc. Run
       again on the same report, it agreed within 0.15% at all 16 corners. Which start of Z is
       right for the enable tables is not settled; the kit's enable tables at tt_025C_1v80 would
       decide it, and were not compared.
     - ``tests/test_standin.py`` (the combinational item of least load chosen in both orders); the
       rerun of the check on the grid's report.

   * - R50
     - Fitted to inv_8's supply totals, the leakage law failed in state A (1/n = -0.843): the drain
       junctions draw about 12 pA at every temperature up to 50 C, which the law of subthreshold
       current has no term for.
     - serious for the fit playback
     - The law is fitted to, and played back against, the current through the channels of the
       off devices, from the leak deck's terminal split; the totals are printed beside it. The
       worst playback error was -0.21% (state A at 95 C).
     - ``tests/test_vth.py`` (the law recovered from its own data, the bound just within and just
       past 5% and 20 pA, the off devices of inv_8); ``make vth`` in ``make check``.

   * - R51
     - On the extracted netlists, the operating points of a221oi_1 A1&A2&B1&B2&C1 and nor4b_2
       A&B&C&!D_N at tt_025C_1v80 ran past ngspice's 100 DC iterations; gmin and source stepping
       then failed, and the transient-op fallback gave -265 nW and -528 nW, which ``char`` refused.
     - serious
     - The leakage and leak decks allow 5000 DC iterations (1000 still fell back on nor4b_2).
       Every state of the six extracted cells then converged by Newton's method, and ``char``
       reruns each cell's least-leaking state with gmin ten times lower, which moved none by more
       than 0.05%.
     - ``gmin_rerun`` in ``char.json``, one entry a cell; ``make leakage-extracted``.

   * - R52
     - A disable group with ``cell_rise`` and ``cell_fall`` only makes OpenSTA print Warning 1210
       (no ``rise_transition`` and ``fall_transition``), so signoff's liberty check fails at every
       corner.
     - serious
     - The writer adds scalar zero ``rise_transition`` and ``fall_transition`` tables to a
       disable group, the form the kit writes.
     - ``tests/test_liberty.py`` (the scalar tables of a disable group); signoff's liberty check
       at the three CI corners and on the extracted netlists.

   * - R53
     - With the disable group, TE_B has two timing groups to Z, and signoff names the enable
       items ``TE_B-Z~neg/...``, which the 'tool:' rows' keys ``*-Z/*`` do not match, so the
       verdict turns from OPEN to FAIL. The stand-in check dropped disable groups before it
       chose a sense suffix, so it named the same table ``TE_B-Z``.
     - serious
     - The rows' keys take ``*-Z*/*``. The stand-in check counts every timing group of a related
       pin, the disable group too, when it names an item, and judges the enable group only.
     - ``tests/test_standin.py`` (on a library with the disable group: the enable items named
       ``TE_B-Z~neg``, the old key missing them, an item finding its enable group).

   * - R54
     - ABC cannot map onto the six cells alone. Yosys 0.69, ``synth`` and ``abc -liberty`` on the
       four complex functions and a two-bit adder abort with "ABC failed with status B" on the six
       hd cells, and still abort with a buffer added.
     - serious
     - The kit module names a buffer and a two-input NAND (buf_1 and nand2_1). Both are
       characterised by the same method and stand in ``cells.txt`` and in every configuration's
       cell list, so that signoff judges them like the others. The mapping check fails on a
       library that lacks either.
     - ``make mapping`` on the four libraries of ``make check``; ``tests/test_mapping.py`` (a
       library without the buffer, a generic Yosys cell, no complex cell used, a netlist that is
       not equivalent).

   * - R55
     - The kit's ``mc`` section is per-device process variation under ngspice. It sets
       ``MC_PR_SWITCH=1`` and ``MC_MM_SWITCH=0``, and ngspice evaluates each process parameter's
       ``AGAUSS`` where it is used. Two identical nfet_01v8 (W 0.65 um, L 0.15 um, Vgs 0, Vds
       1.8 V, 27 C) in one sample of ``.lib sky130.lib.spice mc`` differ (0.1418 against 0.1533 pA
       at seed 3), and their 16 currents over seeds 1 to 8 spread by 5.6% of the mean against
       94% under ``tt_mm`` (probe decks run here on 2026-12-24). A "process" figure from ``mc``
       would be neither die-level nor of the kit's size.
     - serious
     - ``knit-corners mc --variation process`` draws every process parameter once a sample with
       the project's seeded generator, from the nominal values and spreads of the kit's own files
       under ``libs.tech/combined``, and writes them into the sample's deck as constants with the
       kit's switch off. ``mismatch`` sets ``MC_MM_SWITCH=1`` as ``tt_mm`` does, and ``both`` pairs
       the two. Each kind of figure has a second method: the threshold spread against the kit's
       (R84) and one state's mismatch U against signoff's own Monte Carlo, within a bound from
       both sample counts and the skewness and kurtosis of our sample.
     - ``tests/test_mc.py`` (two identical nfet_01v8 in ngspice: equal within a process sample,
       apart between two, apart within a mismatch sample; the same seed giving the same figures
       in two fresh builds); ``make mc-check`` (nor4b_2, 50 samples, both second methods).

   * - R56
     - Phase 2 in CI would pass the 50-minute trigger, and dropping a221oi_1 or inv_8 to save time
       would unlink the timed-path chains.
     - serious
     - Each new step adds its measured row to the README's figures, and no shrink of the CI
       sample drops a cell that a chain or the mapping check needs.
     - The README's figures from the clean-clone ``.ci/run``.

   * - R58
     - No stated definition reproduces the kit's disable tables. With Z held by an ideal source
       at a level from the driven rail and the delay taken when that source's current falls to a
       share of its value before the edge, the best member at tt_025C_1v80 (half the supply, a
       tenth) fits 1 to Z within 10 ps and reads 17 to 101 ps short on 0 to Z, and at
       ss_100C_1v60 35% to 63% short. A 10 kOhm pull grows with load, where the kit is flat.
     - serious
     - Our own definition (R60 gives its share), judged against direct runs: ``make
       disable-check`` simulates both edges at three slews that no table used, at the first and
       last load, within 5% or 2 ps, with the loads of each slew within 0.5 ps, and at the
       largest of them an independent deck (the whole ``sky130.lib.spice``, the hold current
       from its own operating point, its own measurement, since R66 a bisection on the charge
       that ``.meas`` integrates) must agree within 2%. The
       kit's tables at three corners are reported edge by edge in ``doc/disable.md``, with no
       bound.
     - ``tests/test_disable_check.py`` (5% and 2 ps just within and just past, swapped edges
       in the library, the independent deck swapped, doubled and just past 2%, a missing or
       garbled library, cell, group and table); ``make disable-check`` in ``make check``; the
       ``swapped_disable_edges`` fault (the independent deck 124% and 519% from the char deck at
       tt_025C_1v80).

   * - R59
     - The quasi-static proof that the fault draw asked for found the AC points at 10 kHz not
       quasi-static: fa_1's CIN at tt_n40C_1v40 gave 2.1959 fF at 10 kHz and 2.1797 fF at
       1 kHz, 0.74% apart, and 1.40% at tt_n40C_1v20, while 100 Hz and 1 kHz agreed within
       0.05% there.
     - serious
     - The AC points run at 1 kHz. Each ``char`` run takes one pin's final curve again at
       100 Hz in one deck, the pin of most AC points (fa_1's CIN at every corner run), and fails
       naming the cell, pin, corner and both means past 0.5%. At 1 MHz, the fault the draw
       planted, CIN lay 2.90% from its low-frequency mean at tt_125C_1v80. The charge and AC
       figures of CIN now lie up to 3.94% apart (tt_125C_1v20), inside the 5% comparison.
     - ``tests/test_capacitance.py`` (0.5% just within and just past with either mean higher, a
       missing, garbled or non-positive mean, the pin choice in both orders, the decade guard);
       ``quasi_static`` in ``char.json``.

   * - R60
     - The disable definition of R58 at a tenth is ambiguous at CI corners: the hold current's
       first fall through a tenth and its last one lie more than 5% or 2 ps apart, so ``char``
       failed at tt_025C_1v80 (slew 32.9 ps, 31.2 and 35.1 ps), and at tt_n40C_1v40 a sweep
       found 18.5 times the bound. Feed-through is not the cause. On the 1 to Z edge
       the header turns off first, the node between header and pull-up
       (``a_320_309#``) then discharges into Z through the pull-up pair, and where TE_B's
       inverter falls it pushes the foot node (``a_392_47#``) below ground (-0.33 V at
       tt_n40C_1v20), so the pull-down pair conducts weakly. The current dwells between 5% and
       40% of its first value, with bumps there.
     - serious
     - The share is a fifth. ``doc/runs/disable_levels.py`` swept 100 slews a corner
       (2026-12-23): at a tenth, 10 of the 16 grid corners were ambiguous somewhere; at a fifth,
       no point was at the three CI corners, on the extracted netlists at tt_025C_1v80, and at
       15 of the 16 grid corners, and ``char`` passed at the CI corners on both netlists. At
       200 slews tt_n40C_1v20 is ambiguous at every share from 0.05 to 0.6 (23.3 times the
       bound at a fifth), and tt_025C_1v20 at a fifth (1.07 times), so ``char`` fails there
       where its grid or refinement meets such a slew. Both stood in ``signoff/pending`` until
       the charge member of R66 replaced this member.
     - ``tests/test_tristate.py`` (a synthetic hold current run through the deck's own
       measurement lines with feed-through, a reversal and a dip before the ramp; first and last
       crossing just within and just past); every ``char`` run.

   * - R61
     - With the sign of K flipped in the linear law's evaluation, the leakage fit's A and n
       absorbed it and the playback still passed (0.004 of its bound), while n (0.895 against
       1.617), A and the fitted thresholds in ``thresholds.csv`` were wrong.
     - serious
     - ``make vth`` compares each device's law at 105 C, which no fit reads, with the
       constant-current threshold extracted there, within 10 mV (at most 1.16 mV on
       nfet_01v8); the flipped K misses by 106 to 368 mV.
     - ``tests/test_vth.py`` (the law against a hand calculation at 25 C and 125 C, 10 mV just
       within and just past both ways, a missing and a non-finite threshold, a training
       temperature refused); ``make vth`` in ``make check``.

   * - R62
     - One ambiguous disable point failed a whole corner: ``char --corner ss:1.28V:-40C``
       stopped on ebufn_2's 1 to Z at slew 79.4 ps (first fall of the hold current through a
       fifth at 66.15 ps, last at 96.62 ps) and wrote no cell, and tt_n40C_1v20 and
       tt_025C_1v20, the low-supply cold corners, were listed for the same reason.
     - serious
     - A disable point leaves out only the disable group of its corner (R67), and the
       definition changed to the charge member, which passed the three criteria of R66 at every
       corner swept.
     - ``doc/runs/disable_levels.py`` at 200 slews a corner (``doc/disable.md``): the member of
       R60 ambiguous at tt_n40C_1v20 (23.3 times the bound), tt_025C_1v20 (1.07), ss_n40C_1v28
       (9.18) and ss_n40C_1v20 (72.1), the charge member at none; ``make grid``.

   * - R63
     - The quasi-static proof took one pin, the one of most AC points. With the AC points at
       1 MHz at tt_n40C_1v40 it took fa_1's B (0.357% from its 100 Hz mean), while fa_1's CIN
       moved from 2.64% to 4.31% from its charge figure, and ``char`` passed.
     - serious
     - Every input's final curve is taken again at the proof's frequency (and at the lower
       gmin of R78), and ``char`` fails naming the pin past 0.5%. Each input's entry in
       ``char.json`` holds its ``quasi_static`` figures.
     - ``tests/test_capacitance.py`` (the proof failing on the second of two pins, with either
       mean higher, just within and just past 0.5%); every ``char`` run.

   * - R64
     - The method's own cost would take phase 2 past the 50-minute trigger. Every near state was
       gridded, and a221oi_1 took 9072 of tt_025C_1v80's 23047 transients with the buffer and
       NAND in the library, because its mirror states and most of C1's nine falling states lie
       near the largest at some screening point.
     - serious for the budget
     - A near state is left to a kept one that trails it by at most a quarter of the screening
       bound at every screening point, for delay and slew alike, and the kept states are the
       fewest that cover every near state, chosen the same way whatever the states' order. On
       clean clones of 6f52bf8 and 91c303e, a221oi_1 at tt_025C_1v80 fell to 3494 transients and
       the three corners to 72% to 73% of their transients (``doc/refinement.rst``).
     - ``tests/test_screening.py`` (one kept state covering two, misses just over a quarter in
       delay only and in slew only, the 1 ps floor, four orders of the states, a missing and a
       non-finite value failing); the figures in ``doc/refinement.rst`` and the README.

   * - R65
     - The kit median at a cold, low-supply ss corner lies close to its 25% bound (23.5% plain at
       the review, every cell faster than the kit, fa_1 at 35.3%); a measurement, not a fault of
       the plan.
     - minor
     - No change to the method: ``make ssff-report`` gives the kit median at all 14 shipped ss and
       ff corners on the kit netlists and at three of them on the extracted ones, per cell and per
       table kind with the sign, and a corner past its bound is left out of the report's
       configuration and stands in ``signoff/pending`` with its figure.
     - ``make ssff-report`` on 9fabbb4 (``doc/ssff.md``, 2026-12-25: 22.88% at ss_n40C_1v28,
       fa_1 furthest at 35.3%, the largest of the 14; the extracted corners under K4).

   * - R66
     - The near-rail disable member (Z at 0.9 or 0.1 of the supply, the current down to half)
       is unique and smooth in slew, but declares the driver off while a run with Z at half the
       supply still draws a third or more of its current; the last crossing of the member of R60
       is unique but jumps with slew (12.3 times the bound at tt_n40C_1v20).
     - serious
     - A member is judged by three criteria at 200 slews a corner: unique (first and last
       moment within 5% or 2 ps), continuous (within 5% or 2 ps of the line through its two
       neighbours in log slew), and its meaning with Z at half the supply (after the declared
       moment at most a fifth of the current before the edge, or at most the charge that moves
       the smallest index load by a tenth of the supply). The charge member (Z at half the
       supply, the last moment at which the charge still to come is at least a tenth of the
       supply on the smallest index load) passed all three at the 16 tt grid corners,
       ss_100C_1v60, ff_n40C_1v95, ss_n40C_1v20, ff_125C_1v80, ss_n40C_1v28 and the extracted
       netlists at tt_025C_1v80, continuous within 0.17 of the bound, and ``char`` uses it.
       The other three members failed somewhere, the near-rail one at every corner on its
       meaning (1.66 to 2.25 times the bound).
     - ``tests/test_disable_members.py`` (each criterion just within and just past, the charge
       member against a hand calculation of an exponential current with both signs, the worst
       taken over both edges in either order); ``tests/test_tristate.py`` (the deck's own
       measurement lines on synthetic currents against the same hand figure); the sweep in
       ``doc/disable.md``.

   * - R67
     - Naming the disable group under ``left_out`` drops the whole ebufn_2, since
       ``write_libraries`` and ``merge`` drop every cell named there, so one point at
       tt_n40C_1v20 would remove ebufn_2 from the corner and fail signoff's ``present`` item;
       kept without a row, the group's absence stands on no list.
     - serious
     - The group has its own key, ``left_out_groups``, in ``char.json``, ``char`` writes the
       rest of the cell and goes on, the merge strips only that group, a row
       ``knit:left_out:NETLIST/CELL/CORNER/TE_B-Z/three_state_disable`` gives its gap
       (``grid-config`` writes these rows for the grid's corners), and the disable check skips
       exactly the groups that rows name, failing on a missing group with no row and on a row
       whose group is present.
     - ``tests/test_refinement.py`` (an ambiguous point stops its group's refinement only, a
       disable miss past the bound leaves out the group and not the cell);
       ``tests/test_liberty.py`` (the rest of the cell written, the merge stripping one group);
       ``tests/test_disable_check.py`` (a named group skipped, an unnamed missing group and a
       row whose group is present failing); ``tests/test_release.py`` (the rows that
       ``grid-config`` writes).

   * - R68
     - The CI sample's shrink rule could break the path check, and the kit-median ss and ff
       corners with every cell would push CI past its budget.
     - serious
     - CI's ss and ff sample is nor4b_2, ebufn_2, the buffer and the NAND at ss_n40C_1v20 and
       ff_125C_1v80 (``signoff/sky130hd_ssff.toml``, ``make ssff-check``); the kit's
       ss_100C_1v60 and ff_n40C_1v95 with every cell are in ``signoff/sky130hd_ssff_kit.toml``,
       which ``make grid`` runs (``make ssff-kit``).
     - The clean-clone CI with the ss and ff sample: 31.9 wall-minutes and 59.8 CPU-minutes on two
       cores for 9210689 and 30.0 and 56.7 for d6a006f, against 28.5 and 53.8 for c1f3298 without
       it (README, Figures).

   * - R72
     - A left-out state is bounded only at the screening points, and a recheck at four of them
       against the whole refinement bound would prove little.
     - minor
     - After refinement every left-out state is simulated at nine interval centres of its arc's
       final grid (four corner intervals, the middle one, four edge-middle ones, none a grid
       point) against the largest gridded state there, within the same quarter of the screening
       bound; one past it is gridded and the arc refined again. fa_1's CIN to SUM rising output
       with A and B low returned at tt_025C_1v80 and tt_125C_1v80 (its slew 4.06 and 2.41 times
       the quarter above at slew 1.288 ns).
     - ``tests/test_refinement.py`` (the nine centres, a state just inside the quarter staying
       out, one just past it returning and refined with, a state kept for one edge returning for
       the other); every ``char`` run's ``covering`` record.

   * - R73
     - At cold and low supply 1 kHz is not quasi-static: on the kit netlists at ss_n40C_1v20,
       fa_1's CIN has 2.0244 fF at 1 kHz against 2.0135 fF at 100 Hz (0.54%), and on the
       extracted netlists at ss_n40C_1v28 ``char`` failed the corner on fa_1's A.
     - serious
     - The AC points run at 10 Hz and every input is proved at 1 Hz; a pin whose proof fails
       is measured again a decade lower (R75) before ``char`` fails.
     - ``tests/test_capacitance.py``; ``char`` at ss:1.20V:-40C on the six cells (2026-12-24:
       every input within 0.002% of its 10 Hz mean at 1 Hz and within 0.0005% at gmin 1e-19 S,
       none needing the curve a decade lower).

   * - R75
     - A fallback that compared only the two lowest frequencies would pass R63's 1 MHz fault
       again: 1 Hz and 0.1 Hz agree within 0.01%, while the 1 MHz working figure stays 4.31% from
       its charge figure.
     - serious
     - A pin whose proof fails gets a new working curve, with its own halving, a decade lower,
       compared again with the charge figure and proved a decade below that; both tries go in
       ``char.json``.
     - ``tests/test_capacitance.py`` (a working curve 2.5% off its low-frequency mean failing
       even where the two lowest frequencies agree, a pin that passes only a decade lower
       recorded with both frequencies).

   * - R78
     - The AC method's low-frequency plateau was set by ngspice's default gmin of 1e-12 S: at
       ss_n40C_1v20 fa_1's CIN is 2.0134 fF with it and 2.0034 fF with 1e-15 or 1e-18 S.
     - minor
     - The AC decks set gmin to the leakage decks' 1e-18 S, and every input is also proved at
       1e-19 S within 0.5%; ``char.json`` records both gmin values.
     - ``tests/test_capacitance.py`` (the gmin proof just within and just past 0.5%); every
       ``char`` run.

   * - R79
     - The charge member of R66 has no settled end at cold. After TE_B's ramp an inner node of
       the driver drains into Z through the off pull-up at a few nA for 100 ns and more, which
       carries about the whole charge level (0.39 fC at tt_n40C_1v40). There, for 1 to Z at slew
       8.3 ns, a window that ends 0.45 ns, 3 ns, 10 ns and 100 ns after the ramp puts the moment
       at -1941, -1712, -1397 and -471 ps, and at slew 10 ps at 22, 42, 67 and 187 ps, still
       moving; a first version whose independent deck ended its window 4 ns after twice the ramp
       lay 5.65% from the char deck at the CI corner tt_n40C_1v40. Found here, before landing.
     - serious
     - The window is part of the definition: it ends 3 ns after the related pin's ramp, as in
       the sweep that judged the members, and the settled current is the current there, which
       must be within 5% of its value before the edge. The char deck, the independent deck and
       the sweep share it, and the disable runs take reltol 1e-5 (at 1e-4 the same point lay
       28 ps, 1.7%, from a 1 ps step).
     - ``tests/test_tristate.py`` (the window's end in the deck, the current there just within
       and just past 5%); ``make disable-check`` (the independent deck within 2%).

Leakage solver tolerance
------------------------

``doc/runs/abstol_probe.py`` ran the leakage deck for inv_8, nor4b_2, a221oi_1, mux2i_1 and
fa_1, every input state, at the 16 tt corners of 1.2 V to 1.8 V and -40 C to 125 C, with
``abstol`` at 1e-18 and at 1e-16 (2026-12-22, ngspice 45, kit netlists):

- at 1e-18, 6 of the 80 cell-corners printed a failed stepping or the transient-op fallback;
  at 1e-16, none did;
- the largest change of any state between the two settings was 0.40% (nor4b_2 at
  tt_025C_1v20);
- the least state current is about 15 fA (a221oi_1 at tt_n40C_1v20), so 1e-16 A is 0.67% of
  it.

Z's own capacitance
-------------------

Z's capacitance is the charge that a ramp on Z draws with TE_B high, divided by the swing.
Every ``char`` run checks it against the mean of the small-signal capacitance from AC runs at
nine biases across the swing, within 5%. A 50 ps wait after the ramp left part of the charge
out (3.9% apart at tt_n40C_1v40), so the deck waits 500 ps. Run on 2026-12-22:

.. list-table::
   :header-rows: 1

   * - Corner
     - Charge (fF)
     - AC mean (fF)
     - Apart
   * - tt_025C_1v80
     - 2.543
     - 2.539
     - 0.16%
   * - tt_n40C_1v40
     - 2.301
     - 2.276
     - 1.08%
   * - tt_125C_1v80
     - 2.616
     - 2.652
     - 1.35%

With zero external load, OpenSTA times ebufn_2's A to Z rise at a total output net
capacitance of 0.002521 pF, Z's own ``rise_capacitance``, so it adds the driver pin's
capacitance to the net as the kit's index does. signoff's arcs check puts the index value
itself on Z. ``doc/runs/z_convention.py`` ran our A to Z deck both ways at the points where
signoff's arcs check failed at tt_025C_1v80 (slew 122.5 ps and 466.5 ps, index 3.745 fF):

.. list-table::
   :header-rows: 1

   * - Item
     - signoff (ps)
     - Index less Z (ps)
     - Bare index (ps)
   * - delay fall
     - 280.56
     - 265.78
     - 280.66
   * - slew fall
     - 38.14
     - 29.61
     - 37.93
   * - delay rise
     - 125.38
     - 103.69
     - 125.40
   * - slew rise
     - 59.29
     - 32.79
     - 59.25

signoff's figures follow the bare index to 0.6%. Our tables keep OpenSTA's convention, which
signoff cannot judge. ebufn_2 is in the merged libraries, the delay and slew items of its Z
groups stand in ``signoff/pending`` under 'tool:' rows, and the stand-in table check judges
those tables.

   * - R80
     - fa_1's SUM and mux2i_1's S have a timing group of each sense, with no condition, as the kit
       writes them. OpenSTA writes both as one ``IOPATH A SUM`` and a fresh OpenSTA gives each
       the other's delays on reading the SDF file back: a chain through SUM timed 620.5 ps from
       SPEF and 388.5 ps from its own SDF file at tt_025C_1v80.
     - serious
     - Each group of a pin that has two carries its states as ``when`` and as ``sdf_cond``, so
       that case analysis disables the other group and the SDF file names each with ``COND``.
     - ``tests/test_liberty.py`` and ``tests/test_cells.py`` (the conditions of both groups);
       ``make paths`` (every chain's SDF file read back within 0.1 ps); signoff's liberty check.

   * - R81
     - OpenSTA gives an output pin the largest slew of every arc into it, those that
       ``set_case_analysis`` disables among them, and a tied pin's arcs start from a slew of 0.
       In a chain with B and CIN tied, fa_1's SUM fell with 0.06795 ns from B's arc where its
       own arc from A gives 0.06765 ns.
     - minor
     - The timed-path script disables the tied pins' arcs with ``set_disable_timing``. The other
       sense group of the path's own pin still counts, so a stage's output slew is reported and
       not held to the table; its delay must be our own bilinear lookup of the table within 0.1%.
     - ``tests/test_paths.py`` (the case library's stages, off the grid in both axes and in the
       last interval, against our lookup; swapped axes and a unit slip failing); every
       ``make paths`` run.

   * - R82
     - A SPEF net with its capacitance on the driver pin and no resistor leaves the load pins
       "partially unannotated", and OpenSTA drops the capacitance from the net.
     - serious
     - Each internal net joins its driver to its load pin by a 0 Ohm resistor, which OpenSTA
       reads with no warning and counts in full.
     - ``tests/test_paths.py`` (the SPEF text, a garbled and a missing SPEF file failing);
       ``make paths``, whose stage loads include the stated capacitance.

   * - R83
     - A later ``.param`` does not replace a kit parameter that holds ``AGAUSS``. With
       ``.param sw_polycd=2e-9`` after the kit's parameter file, a source of value
       ``{sw_polycd*1e9}`` read 0 V and the threshold did not move, while the plain ``*_mc``
       parameters of the global file did take a later ``.param`` (a threshold 29.95 mV higher for
       10 mV).
     - serious
     - The parameter files are written into each process sample's deck line by line, with the
       draw's constant in place of each Monte Carlo statement, and the ``*_mc`` parameters are set
       after the global file.
     - ``tests/test_mc.py`` (the statements replaced and nothing else, the ``*_mc`` block after the
       global file, the two-device probe apart between process samples).

   * - R84
     - The kit's stated sigma is not the device's. The statistics block gives 6 mV for
       ``sw_vth0_sky130_fd_pr__nfet_01v8_mc``, but the device multiplies it by a size factor
       (2.995 at W 0.65 um, L 0.15 um), and ``sw_polycd`` moves the same device's threshold by
       -10.0 mV and +6.8 mV at plus and minus one sigma, so a comparison with 6 mV would fail on a
       correct draw.
     - serious
     - The process second method runs the probe device at plus and minus one sigma of each
       parameter (``alterparam`` and ``reset`` in one deck) and sums each parameter's variance to
       second order, 19.95 mV at 25 C. The samples' standard deviation must lie within the
       chi-square range of the sample count: 20.85 mV and 20.36 mV at 200 samples of seeds 1 and
       2, 23.38 mV at 50 samples of seed 1 (ratio 1.172 of at most 1.197).
     - ``tests/test_mc.py`` (the sum against a hand calculation of two parameters, a spread just
       inside and just past each end of the range); ``make mc-check``.

   * - R85
     - Three of the kit's laws do not mean under ngspice what its statistics block states.
       ``GAUSS(0,r,n)`` is relative to a nominal of 0, so it gives no spread at all to the
       junction capacitances, ``sw_nldd`` and most resistors, where the block states r as a
       percentage. ``EXP(AGAUSS(...))`` is added to the nominal, so the kit's ``mc`` section
       gives ``sw_nw_rs_mult`` a mean of about 2 where the block states a log-normal spread around its nominal of 1.
     - minor, since none of them sets a standard cell's leakage
     - The draw follows the block: a relative spread of the nominal, and the nominal times
       ``exp`` of a normal draw. Where a parameter file and the block both state a spread they
       must agree, every ``*_mc`` parameter must have one, and a statement in neither form fails.
     - ``tests/test_mc.py`` (each law against a hand calculation, two spreads of one parameter, a die-level parameter
       with no spread, garbled statements in either file, every statement of the installed kit).

   * - R69
     - The disable check cannot run on a phase 2 configuration that holds no cell with a disable
       arc, and signoff does not simulate disable groups, so sg13g2's would have no judge.
     - serious
     - ``sg13g2_ebufn_2`` is in ``signoff/sg13g2.toml``, and ``make disable-sg13g2`` runs the
       disable check on it at the three corners, with one point of each edge by the independent
       deck, in CI and in ``make grid-sg13g2``. ebufn_2 is in ``signoff/sky130hd_ssff.toml`` and
       ``signoff/sky130hd_ssff_kit.toml``, and ``make ssff-check`` (in CI) and ``make ssff-kit``
       (in ``make grid``) run the stand-in, leakage and disable checks on them.
     - ``make disable-sg13g2`` (2026-12-24: 12 points a corner, worst 0.297 of the bound at
       typ_1p08V_m40C; the independent deck within 0.04% at each corner); ``make ssff-check`` on
       the sources of 6f49a25 (2026-12-25: the disable check's worst point 0.415 of the bound at ss_n40C_1v20
       and 0.167 at ff_125C_1v80, the independent deck within 0.20%; the stand-in check's worst
       point 0.167 of the bound, the bare index within 0.02% of signoff's figure at each corner;
       104 leakage groups passed).

   * - R70
     - On sg13g2 the kit's Z index is the bare load plus Z's capacitance of that edge (0.001 +
       0.0044993 pF for rise, 0.001 + 0.0074036 pF for fall at typ_1p20V_25C), so one mean
       capacitance (0.0059515 pF) would put the first rise point at -0.45 fF, which ngspice runs
       without a word.
     - minor
     - Each edge's index less that edge's capacitance must come to one bare index (within
       0.01%), and the tables' index is that bare index plus Z's own capacitance at the corner;
       a load at or below zero fails ``char``.
     - ``tests/test_kit.py`` (the two edges of the kit's form to one bare index of 0.001 pF, and
       two edges that come to two bare indexes, which fail).

   * - R86
     - On sg13g2 Newton's method fails at the leakage decks' abstol of 1e-16 A: ngspice fell back
       to its transient-op for ``sg13g2_nor4_2`` at 1.2 V with A&!B&C&D at -40 C and with A&B&!C&D
       at 49.4 C (a crossover's bisection), where gmin down to 1e-14 S did not help.
     - serious
     - The kit object holds the leakage decks' abstol: 1e-16 A on sky130 (R25) and 1e-15 A on
       sg13g2, 0.012% of the least state current at the coldest CI corner there (9.2 pW at
       typ_1p08V_m40C). The transient-op fallback still fails the run.
     - ``make leak-sg13g2`` (2026-12-24: 16 states at -40, 25, 85 and 125 C and 84 crossovers,
       each bisected and confirmed, with no fallback; KCL at 0.21 of its bound at worst).

   * - R87
     - The buffer and NAND2 are not enough for ABC: with sg13g2_nor4_2, sg13g2_ebufn_2,
       sg13g2_buf_1 and sg13g2_nand2_1, and with the same four of sky130_fd_sc_hd, ``abc
       -liberty`` aborts with "ABC failed with status B" even on a two-gate design (Yosys 0.69,
       tried on the kits' own tables of those cells at this review); adding the kit's inv_8 maps.
     - serious
     - The kit object names an inverter beside the buffer and NAND2 (inv_8 on both kits), the
       mapping check requires all three, and the sg13g2 CI sample holds ``sg13g2_inv_8``. The
       ss and ff sample of the next issue needs it too.
     - ``tests/test_mapping.py`` (a library without the buffer fails); ``make mapping-sg13g2``.

   * - R88
     - A runner writes one ``.spiceinit`` into its folders, and sg13g2's models need the kit's
       psp103.osdi and psp103_nqs.osdi loaded there, so an sg13g2 deck on a sky130 runner fails
       to find its models, and a cache entry of one kit could answer the other.
     - minor
     - The runner takes its kit's ``.spiceinit``; the cache key holds that text and the hashes of
       the OSDI files, which the decks list among the files they read; a runner refuses a deck
       whose OSDI files it does not load.
     - ``tests/test_kit.py`` (the OSDI lines in every run folder, two keys for one deck under two
       kits, a sg13g2 deck refused by a sky130 runner).

   * - R89
     - The clean-clone CI of 76e7493 took 69.9 minutes on two cores, past the 50-minute trigger
       and the 60-minute limit, with the sg13g2 sample in it (the first 17 minutes beside a grid
       run on four other cores). fa_1 takes 48% to 51% of every sky130 corner's ngspice time,
       0.16 s a transient against about 0.04 s for the other cells, and a221oi_1 13% to 16%.
     - serious
     - The extracted netlists shrink first, as the CI sample section of the plan orders, to
       ``cells_extracted.txt``: the cells of the three chains that the timed-path check times there
       and ebufn_2 for the disable and stand-in checks. The delay decks keep only the two nodes
       they measure, which took 5% off an fa_1 deck and changed no table entry of nor4b_2 at
       tt_025C_1v80. A truncation error factor of 2 in place of 1 took 24% off the tt_025C_1v80
       corner but moved table entries by up to 0.79% (nand2_1's rise transition), and a step
       proof that halved both the step and the factor failed at tt_n40C_1v40 (0.569%), so it was
       not adopted; fa_1's cost is the next lever. With the extracted sample cut to six cells
       the clean-clone CI of f7ff134 still took 60.5 minutes, so the two faults that rebuild a
       cell to be caught by signoff's arcs check rebuild inv_8 in place of nor4b_2 at tt_n40C_1v40
       (148 against 317 core-seconds; signoff caught both), and ``make check`` runs the sky130 and
       sg13g2 chains side by side, which share no file, so that each fills the other's
       single-threaded stretches.
     - ``tests/test_paths.py`` (the chains a configuration holds); the clean-clone CI's time in
       the README's figures.

   * - R90
     - sg13g2's PSP models carry gate current, which flows through the input source at DC. At
       the kit's fast_1p65V_m40C, sg13g2_inv_8's A draws 0.90 nA when low and 3.28 nA when high,
       so the charge over a window grows as the window doubles, and ``char --kit ihp-sg13g2
       --corner ff:1.65V:-40C`` failed the whole corner ("input charge still flowing at the end
       of a window 64 times the first settling time").
     - serious
     - The charge deck sweeps each input at DC over the swing (at most 10 mV a step) with the
       side inputs and loads of its ramps, and the integral of that current along the ramp's
       waveform is taken off each window's charge and off its last quarter before the settling
       test. A straight line between the two ends would not do, since each device's gate
       current follows its own gate voltages through the switching region. ``char.json`` gives
       each input's ``static_correction``.
     - ``tests/test_capacitance.py`` (2 fF beside 1 Mohm to either rail gives 2 fF within 0.5%
       at the first window, while the uncorrected last quarter of the longest window is past ten
       times its share; a current that bends, in closed form; a short or missing sweep fails; nand2_1's
       sweep on sky130 reads zero); ``char --kit ihp-sg13g2 --corner ff:1.65V:-40C`` on the
       eight cells of ``cells_sg13g2.txt`` (the run on a15bdbe, 2026-12-24: all eight written, the
       two capacitance methods at most 2.62% apart on sg13g2_xor2_1's B, the largest correction
       1.15% of sg13g2_inv_8's rise charge on A, 0.31 fF).

   * - R91
     - The kit's three-state tables follow the bare index in their values and not only in their
       index. At tt_025C_1v80, sky130_fd_sc_hd__einvp_8's A to Z ``cell_rise`` at slew 282.3 ps
       and index load 21.67 fF is 170.3 ps in the kit, 169.4 ps in signoff's bare-index run and
       128.9 ps in ours, while OpenSTA's ``report_net`` on einvp_8 driving a 1 fF port gives
       10.484 fF (Z is 9.484 fF). The 'tool:' rows said that the kit counts Z's capacitance in
       its index, which holds of its index only, and einvp_8's own kit median was 29.7% where 13
       cells gave 12.7%.
     - serious
     - The rows say what the kit's values follow and that under OpenSTA they count Z twice; our
       convention stays OpenSTA's. The stand-in check reads the kit's own table at its
       bare-index point where the kit ships the corner and reports both runs' signed difference
       from it, and the README gives each three-state cell's kit median with this reason.
     - ``tests/test_standin.py`` (the kit's value against a hand bilinear lookup in the last
       interval of both axes, the signed differences in both orders, an unshipped corner, a
       missing or garbled kit table, which fail); the stand-in record of the clean-clone CI;
       ``doc/runs/driver_load.tcl`` (OpenSTA 3.1.0 looks ebufn_2's table up at 3.75 fF where
       ``set_load`` puts 1 fF on its port, Z being 2.754 fF in the kit's Liberty).

   * - R92
     - The same tree's clean-clone CI took 54.5 minutes in the project's run and 26.8 minutes at
       the review, on two cores each. At tt_025C_1v80 the review's ngspice processes took 976
       seconds for 484 CPU-seconds, since four processes share two cores, and the README gave
       such process-seconds as core-seconds. The 50-minute trigger then dropped fa_1 and
       a221oi_1 from the extracted sample.
     - serious
     - ``.ci/run`` runs ``make check`` under ``knit_corners.citime``, which prints the wall time
       and the CPU time of its cgroup2 control group (``cpu.stat``), or of the children's rusage
       where that file is missing, saying so. The README names CPU-seconds and process-seconds
       for what they are, and the extracted sample holds all eight cells again (R97).
     - ``tests/test_citime.py`` (a ``cpu.stat`` fixture, a missing one and a garbled one, and the
       rusage fallback against a child's known CPU time); the clean-clone CI's printed line.

   * - R94
     - A CPU budget alone does not keep CI within the specification's wall time: the project's
       clean-clone runs took 54.5, 60.5 and 69.9 minutes, and with a trigger at 80 CPU-minutes
       such a host would pass 80 wall-minutes before anything shrinks. A child's rusage misses
       Slurm jobs and orphaned worker processes, and a Slurm job left pending would hang CI.
     - serious
     - Wall time stays the gate: the CI sample shrinks at 50 wall-minutes on two cores or 80
       CPU-minutes, whichever comes first. CPU time is read from the control group's
       ``cpu.stat``. The bounded waits for workers and batch jobs belong to the cluster runner,
       which is not built yet (``knit:unbuilt:cluster_runner``).
     - ``tests/test_citime.py``; the cluster runner's tests once it is built.

   * - R97
     - With every chain timed on the extracted netlists, "shrink to the cells the extracted
       chains need" frees nothing; read as the landed code did, it drops fa_1 and a221oi_1, the
       cells furthest from the kit, and no other run holds the 10% for them.
     - serious
     - The eight extracted sky130 cells stay in the CI sample, which reverses R89's first step.
       The shrink order names levers that the specification's CI requirements do not need (the
       sg13g2 Monte Carlo check, the extracted sg13g2 sample, the Slurm test), none of which is
       built yet. The timed-path check times every chain whose cells a library holds, read from
       the library itself.
     - ``tests/test_paths.py`` (a target holds its library's cells; the chains that a library
       holds, and the rest named); the clean-clone CI with eight extracted cells.

   * - R74
     - On the extracted netlists at ss_n40C_1v28, Newton's method failed for a221oi_1's all-low
       state, gmin and source stepping failed too, and ngspice's transient-op fallback gave 160 nW,
       six orders above the state.
     - serious
     - The fallback is never a solution: ``Runner.require_points`` returns the values charged to
       it, uncached, and such a state goes to the settling transient of R76. A singular matrix that
       source stepping meets on its way to the fallback is part of that fallback (mux2i_1's
       !A0&A1&!S at gmin 1e-19 there), as is every one before it (K2); anywhere else it still
       fails the run.
     - ``tests/test_runner.py`` (a fallback returned to a caller that takes it and not cached, and
       failing every other caller; a singular matrix before a fallback and one without);
       ``make leak-settle``.

   * - R76
     - Newton fails at the cold corner itself, so no continuation reaches it: the stack nodes carry
       about 1e-18 A through about 1e-16 S. With ``itl1`` at 5000, 30 states of the five cells fell
       back at ss_n40C_1v28 and 20 at ff_n40C_1v95.
     - serious
     - Newton on the cell without its devices' series resistance comes first (K3); where that
       falls back too, a settling transient at the corner solves such a state: from the same netlist's operating
       point at 25 C (85 C where the corner is at 25 C), its first point holding every node there,
       gear integration, Newton's voltage test at 10 uV (at ngspice's 1 uV a step took 27
       iterations on a221oi_1's all-high state, and at 100 uV floating stack nodes wandered 81 mV
       past the rail), to 1000 s, then 10000 s, then 100000 s. It is settled where over its last decade every
       node moves by less than a thousandth of the supply and the figure by less than 0.1%, and no
       node ends outside the rails by a thousandth of the supply, since at DC none can. A state
       that no method solves leaves its cell out of the corner's library, named in ``char.json``
       with the reason and printed with its ``signoff/pending`` row.
     - ``tests/test_leakage_solve.py`` (a settled state, one not settled at either stop, one whose
       node ends above the rail, Newton falling back at the corner and at both starts, the settled
       test just inside and just past each bound, the largest node move in either order, an
       unsolved state leaving its cell out); ``make leak-settle``, which runs every state of the
       extracted cells at ss_n40C_1v28, ff_n40C_1v95 and ss_100C_1v60 and compares the settling
       transient with Newton where Newton solves (``doc/leak_settle.md``; on fcee3e8, before K3,
       with stops to 10000 s: 65, 73 and 76 of the 76 states solved at the three corners, the
       largest difference from Newton -0.012% over 102 states, and 14 states unsolved; on c937910
       with K3 every state solved, one of them, nor4b_2's A&!B&C&!D_N at ff_n40C_1v95, by the
       settling transient).

   * - R77
     - At femtowatt leakage the supply sources' currents are rounding: on the extracted a221oi_1 at
       ss_n40C_1v28 they gave 4.3 times the devices' own current, and the least state moved
       1.14% with gmin ten times lower, one rounding step.
     - serious
     - Each state's figure is the power that the devices dissipate, each terminal's current from
       the models' operating-point values times its node's voltage, and the sources' power is held
       to it within the split's KCL bound, 1% or 2 fA times the supply. A state where gmin across
       the junctions carries more than 0.5% of the figure runs again at a tenth of its gmin, down
       to 1e-22 S, and the gmin proof runs at a tenth of the least state's own gmin.
     - ``tests/test_leakage_solve.py`` (the figure of a two-device circuit against a hand sum, and
       gmin's junction power by hand; a source sum just inside and just past the KCL floor and the
       1% bound; a figure that is not positive; a missing node voltage and a terminal current read
       as nan, each failing the run; gmin lowered where its share shows, and a state whose share
       stays past it at 1e-22 S left unsolved); the leakage check and the gmin proofs of the
       clean-clone CI.

   * - K1
     - Taking the figure from the device terminals moved leakage groups on the kit netlists by more
       than R77 expected. Against the clean-clone CI of 52b64b1, 52 of the 228 groups of the eight
       sky130 cells at the three CI corners moved by more than 0.1%, 49 of them at tt_n40C_1v40, the
       largest +0.525% (a221oi_1's !A1&A2&!B1&!B2&!C1, 42.54 fW to 42.76 fW); one of the 84 sg13g2
       groups did, by -0.227% (sg13g2_nor4_2's A&!B&C&D at typ_1p08V_m40C, 46.03 pW to 45.92 pW).
     - serious
     - At that sky130 state the VPB source reads -0.16 fA while the devices on VPB draw 9e-22 A,
       and the four supply sources' currents sum to -0.16 fA, not zero, the same at ``abstol``
       1e-16 to 1e-20 and gmin 1e-18 to 1e-21; with VPB tied to VPWR in the netlist, VPWR's source
       reads that much less, while every inner node's terminal currents sum to within 5e-18 A. The
       earlier figures carried that error of the sources, about 0.22 fW at 1.4 V, and the terminal
       figure is kept. At sg13g2's state the split's gate parts carry 49% of the current, and its
       terminals lie 0.2% from the sources within the split's 1% bound; that difference now
       stands in the figure, and which of the two is nearer the devices was not settled here.
     - ``doc/runs/leakage_against_build.py`` on the per-cell libraries of the clean-clone CI of
       52b64b1 at its six corners (2026-12-24); the leakage check of the clean-clone CI.

   * - K2
     - The leakage method of R76 does not carry ``char`` through a cold corner on the extracted
       netlists: at ss_n40C_1v28, ``char --netlist extracted`` stopped before any leakage run, on
       a221oi_1's input admittance, where the operating point of A2 at 0.54 V (gmin 1e-18 S) was
       reached only by ngspice's transient-op fallback.
     - serious
     - An admittance deck with a point that falls back runs again whole without the devices'
       series resistance (K3), and its pins' records in ``char.json`` say so
       (``ac_without_series_resistance``); on a kit whose devices take none, the run fails. The
       AC points of fa_1 at ss_n40C_1v28 moved by at most 0.034% where both decks converge. A
       second singular matrix on the way to one fallback (fa_1 at gmin 1e-19) failed the run, as
       only the first was taken as part of the fallback; now all are.
     - ``tests/test_capacitance.py`` (a fallen point taking the deck without series resistance
       for the cell's pins and proofs, none without a fallback, and a kit without series
       resistance failing); ``tests/test_runner.py`` (two singular matrices before one fallback);
       ``char --netlist extracted`` at ss_n40C_1v28 and ff_n40C_1v95 on ``cells_extracted.txt``
       (2026-12-25).

   * - K3
     - Newton cannot resolve a stack node between two off devices on the extracted netlists at
       the cold corners. Each sky130 device's drain and source lie behind rsh times nrd or nrs,
       some hundred ohms, and ngspice finds a node's current as that conductance times a voltage
       difference, so currents are resolved to about 1e-18 A (a held node's source read in steps
       of 8.7e-19 A), while a221oi_1's node a_193_297# in A1&A2&B1&B2&!C1 at ss_n40C_1v28 carries
       less. Newton fell back there from a start 0.1 mV off, at ``itl1`` 200000, and with
       ``pivtol``, ``klu``, ``rshunt`` or looser ``reltol`` and ``abstol``; the settling
       transient of R76 wandered at that rounding and did not settle by 10000 s on 14 states.
     - serious
     - Where Newton falls back on a state, Newton runs on the cell with every transistor's
       ``nrd`` and ``nrs`` set to 0 (``Kit.without_series_resistance``); only where that falls
       back too does the settling transient run. A leakage current of a nanoampere drops under a
       microvolt across those resistances. Without them the three states of a221oi_1 that its
       symmetry makes equal at 1e-20 S gave one figure, 1.97074e-17 W, where Newton gave three
       within 0.21%, and the largest difference from Newton over the 163 states solved at 1e-18 S
       was -0.023% (``doc/leak_settle.md``). At 1e-20 S, on figures of a few attowatts, it
       reached -1.44% (nand2_1's !A&!B at ss_n40C_1v28, 3.7e-18 W). sg13g2's devices take no
       such parameter, and there a fallen state goes to the settling transient. Newton also stops
       wherever such a node's current rounds to zero: a221oi_1's a_109_297# in A1&A2&!B1&!B2&C1
       and mux2i_1's a_27_297# in A0&A1&S stood 67 mV above the 1.28 V supply, and without the
       series resistance nor4b_2's a_27_297# in A&!B&C&!D_N 2.2 mV above it. A point with a node
       outside the rails by a thousandth of the supply is solved again with those nodes held at
       the nearer rail, and stands where its figure moves by less than 0.1% (those three moved by
       at most 0.0023%); otherwise the next method runs.
     - ``tests/test_kit.py`` (the parameters set on every transistor, a continuation line and a
       kit value replaced, a subcircuit without transistors and a kit without the parameters
       failing); ``tests/test_leakage_solve.py`` (the method where Newton falls back, a kit
       without it going to the settling transient, and the extracted a221oi_1 state above on
       ngspice, whose node voltage, held in the cell as the kit gives it, leaves the holding
       source within the rounding and the figure within 0.1%; a Newton point outside the rails held
       at the rail, its figure moving just under and just past 0.1%, and the held run falling
       back); ``make leak-settle``; ``doc/runs/leakage_against_build.py`` on a3c0ea9 against the
       per-cell libraries of the clean-clone CI of bf94526, where all 228 sky130 groups at the three
       CI corners and all 84 sg13g2 groups kept their figures to within 0.001%.

   * - K4
     - On the extracted netlists the kit median at the kit's shipped ss and ff corners lies past
       the specification's 10%: 10.37% at ss_100C_1v60 (ebufn_2 furthest, 20.3%), 17.74% at
       ff_n40C_1v95 (a221oi_1, 35.2%, every cell but ebufn_2 slower than the kit) and 16.56% at
       ss_n40C_1v28 (nand2_1, 25.8%), where tt_025C_1v80 gives 6.53%; on the kit netlists the
       same corners give 20.87%, 10.75% and 22.88%, within 25%.
     - serious
     - The three corners are left out of ``signoff/sky130hd_ssff_shipped_extracted.toml`` and
       stand in ``signoff/pending`` with their figures; no bound moves. Why the extracted cells
       lie further from the kit at ss and ff than at tt, where the kit's own tables of those
       corners may follow another netlist, is not settled here.
     - ``make ssff-report`` on 9fabbb4 (``doc/ssff.md``, 2026-12-25).

   * - K5
     - Two corners of the ss and ff grid miss a check of the project's: at ff_n40C_1v20 fa_1's
       CIN gives 2.237 fF by charge and 2.358 fF by AC admittance, 5.1% apart, past 5%, so
       ``char`` stops there; at ss_025C_1v60 the disable check's independent deck gives
       ebufn_2's 1 to Z at slew 4.597 ns as -40.35 ps against the char deck's -39.35 ps, 2.54%
       apart, past its 2%, which on a value near zero is 1 ps. ``make grid`` stops on a disable
       check miss instead of dropping the corner and running again.
     - serious
     - Both corners are left out of ``signoff/sky130hd_grid_ssff.toml`` and stand in
       ``signoff/pending`` with their figures; neither bound moves. For the run on 9210689
       ss_025C_1v60 went into the grid's dropped file outside the recipe. Since then the disable
       check's record lists each corner's misses, and ``make grid`` drops a corner with a miss
       (``knit-corners grid-drop-disable``) and runs the round again, as for a failed signoff item.
     - ``make grid PROCESS="ss ff"`` on 9210689 (``doc/grid.md``, 2026-12-25);
       ``tests/test_disable_check.py`` (the record's misses); ``tests/test_release.py`` (the misses
       of two corners in either order, a garbled or missing record failing, a corner dropped once).
