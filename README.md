# knit-corners

knit-corners re-characterises sky130_fd_sc_hd combinational cells with ngspice at process, voltage and temperature corners that the kit does not ship, and writes Liberty that OpenSTA and Yosys read. Every table comes from our own ngspice runs on the kit's transistor netlists, with the device models from `libs.tech/combined`. Index grids, thresholds and units are taken from the nearest shipped corner, and grid points are added where bilinear interpolation misses a simulated interval middle by more than 2% or 1 ps, whichever is larger. A miss splits only the axis that causes it.

`cells.txt` lists the specification's six cells: a221oi_1, mux2i_1, fa_1, nor4b_2, ebufn_2 and inv_8. Everything the specification asks for that is not built or not met yet is listed in `signoff/pending`.

## Arcs and side states

Each arc's sensitising side states come from the Boolean difference of the output function. Every state is simulated at the four corners and the centre of the grid, and a state is gridded for an output edge where it comes within 2% or 1 ps of the slowest state. Where every state lies within that bound in delay and slew, one state stands for all of them: a state already kept whose delay is within a quarter of the bound, else the slowest. A table holds, at each point, the delay of the slowest gridded state and that state's slew, so it needs no `when`. mux2i_1's S arc and fa_1's SUM arcs are `non_unate`, and each output edge comes from the states that give it.

Where two states of nearly equal delay differ in slew, the slew table steps where the slowest state changes, and no added grid point can follow the step. An interval whose centre misses only for that reason (each state's own table interpolates there within the refinement bound) is not split, and it is listed under `state_changes` in `char.json` with its ratio to the specification's bound.

ebufn_2's Z is a `three_state` pin. A to Z is taken with TE_B low. The `three_state_enable` arcs from TE_B start from Z held at the other rail by a switch that opens as TE_B begins to move, and Z's level is checked then. Z's capacitance is the charge that a ramp on Z draws with TE_B high, and every `char` run checks it against the mean of an AC admittance across the swing (within 5%). Z's index includes that capacitance, because OpenSTA adds it to the net, so Z's tables are simulated with an external load of the index less Z's capacitance. signoff's re-simulation puts the index itself on Z, so it cannot judge these tables, and ebufn_2 is written per cell but left out of the merged libraries until another check stands in (`doc/design_review.rst`, `signoff/pending`). `knit-corners merge --pending signoff/pending` leaves out every cell that a `NAME:liberty:CELL/CORNER/present` row names for that corner.

The `three_state_disable` arcs are simulated with 10 kOhm from Z to the other rail, to a change of Z by a tenth of the supply. Every `char` run compares that delay at the kit's first grid point with the kit's table at tt_025C_1v80, and the disable arcs are written only if both edges are within 25%. At present they are not (see `signoff/pending`).

## Leakage

Each input state gets a `leakage_power` group with its `when` string, from a DC operating point with `gmin` 1e-18, `abstol` 1e-16 and `reltol` 1e-6, because at -40 C the defaults carry more current than the cells leak. Z is left floating where it is disabled. One state is run again at each corner with `gmin` ten times lower and must move by less than 1%.

`make leakage-check` parses every group of the per-cell and merged libraries back into an input vector, simulates that state with the leak deck (its own operating point, apart from `char`'s), and fails on any group off by more than 5% or 20 pA, whichever is larger. Both runs use the same models and solver settings, so the check finds a value written under the wrong state, unit or cell, not a solver error.

    knit-corners leak --cell sky130_fd_sc_hd__nor4b_2 --temps -40:125:5

simulates every input state at each temperature (`--vdd` 1.8 and `--process` tt by default) and splits the current of VPWR, VPB, VGND and VNB into channel (drain and source), gate and bulk parts by summing every device terminal on that node. KCL must hold node by node within 1% or 2 fA. It prints the least-leakage state at each temperature, with the states within 1% of it as ties, and each crossover of two states' order, bisected to 0.05 C and confirmed by the order either side, 0.1 C out or as far as the two states' difference takes to pass 2 fW. It writes two CSV files and a plot under `--out` (default `build/leak`), and fails on a KCL miss or an unconfirmed crossover. The nor4b_2 results are in `doc/leak.md`.

## Set-up and use

The machine needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with venv, make and `signoff`. Two commands do all the rest, each making the virtual environment `.venv` first if it is missing:

    make char
    make check

`make char` characterises the cells of `cells.txt` at tt:1.40V:-40C and merges them into `build/kit/lib/sky130_fd_sc_hd__tt_n40C_1v40.lib`. The command behind it is

    knit-corners char --corner tt:1.40V:-40C --cells cells.txt --out build/

`make check` runs the unit tests, prints `signoff/pending`, builds the three corners of `signoff/sky130hd.toml`, runs sign-off on them, runs the leakage check on their libraries and runs the `leak` study on nor4b_2.

## Sign-off

The project needs the `signoff` command installed on the machine. `make check` runs `signoff run signoff/sky130hd.toml` on the libraries it has just built. Only a last line of SIGNOFF PASS means signed off.

## Runs

`char` writes `char.json` beside each corner's files: the grid source, run counts, core-seconds, the step and gmin proofs, the refinement rounds of every arc, and any interval centre still missing when an index reached its cap of 25 points (`at_index_cap`). A cell with such a miss past the specification's 5% or 2 ps is not written and is named under `left_out`. Refinement is described in `doc/refinement.rst`, and the design review's findings with their tests in `doc/design_review.rst`.

A simulation or measurement that fails stops `char` with one line naming the cell, arc, state and point. The deck and its ngspice output are kept under `build/failed/`, named by the deck's cache key, and the error gives the path. A leakage operating point that ngspice reached only by its transient-op fallback is such a failure.

## Figures

From `.ci/run` on a clean clone of the landing that added the leakage check and the `leak` study, with an empty HOME on two cores (`taskset -c 0,1`, `-j 2`), 2026-12-23:

| Corner | Table points | Simulated points | Transients | ngspice runs | Core-seconds | Wall seconds |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2095 | 11139 | 16352 | 576 | 1205 | 620 |
| tt_n40C_1v40 | 2699 | 15273 | 23059 | 702 | 1379 | 704 |
| tt_125C_1v80 | 2102 | 11318 | 16012 | 567 | 1070 | 554 |

Table points are the grid sizes of every written arc summed. Simulated points add the screening points, interval centres, edge middles, the step proof and the disable comparison, each for every gridded state. a221oi_1 took 55% to 57% of the transients at each corner.

signoff passed 595 of 595 arcs items for the five cells in the libraries. The largest delay errors against the slowest side state that signoff simulated were 4.90% for a221oi_1 (C1 to Y rise between grid points, tt_125C_1v80), 3.41% for fa_1, 1.40% for inv_8 and mux2i_1, and 1.13% for nor4b_2. The kit median error at tt_025C_1v80 was 10.2%. The three faults were caught in 190 s. The verdict was SIGNOFF OPEN, with ebufn_2's three `present` items open under their 'tool:' rows. The leakage check passed 408 groups, and the `leak` study on nor4b_2 took 52 s. The whole run took 2267 s.
