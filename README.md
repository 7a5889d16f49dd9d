# knit-corners

knit-corners re-characterises sky130_fd_sc_hd combinational cells with ngspice at process, voltage and temperature corners that the kit does not ship, and writes Liberty that OpenSTA and Yosys read. Every table comes from our own ngspice runs on the kit's transistor netlists, with the device models from `libs.tech/combined`. Index grids, thresholds and units are taken from the nearest shipped corner, and grid points are added where bilinear interpolation misses a simulated interval middle by more than 2% and 1 ps.

The cells built so far are inv_8 and nor4b_2 (`cells.txt`). Everything else the specification asks for is listed in `signoff/pending`.

## Set-up and use

The machine needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with venv, make and `signoff`. Two commands do all the rest, each making the virtual environment `.venv` first if it is missing:

    make char
    make check

`make char` characterises the cells of `cells.txt` at tt:1.40V:-40C and merges them into `build/kit/lib/sky130_fd_sc_hd__tt_n40C_1v40.lib`. The command behind it is

    knit-corners char --corner tt:1.40V:-40C --cells cells.txt --out build/

`make check` runs the unit tests, prints `signoff/pending`, builds the three corners of `signoff/sky130hd.toml` and runs sign-off on them.

## Sign-off

The project needs the `signoff` command installed on the machine. `make check` runs `signoff run signoff/sky130hd.toml` on the libraries it has just built. Only a last line of SIGNOFF PASS means signed off.

## First figures

From `make libs JOBS=6` and `signoff run signoff/sky130hd.toml` on 2026-12-22 (8-core machine, empty cache):

| Corner | Table points | Transients | ngspice runs | Core-seconds |
|---|---|---|---|---|
| tt_025C_1v80 | 2536 | 5072 | 143 | 262 |
| tt_n40C_1v40 | 3562 | 7124 | 190 | 333 |
| tt_125C_1v80 | 2003 | 4006 | 112 | 195 |

signoff passed all 156 arcs items, with a largest delay error of 1.5% (nor4b_2 B to Y fall between grid points at tt_n40C_1v40), and a kit median error of 12.1% at tt_025C_1v80. Less than 1% of the CPU time was spent outside ngspice.

`.ci/run` on a clean clone, with an empty HOME and two cores (`taskset -c 0,1`, `-j 2`), ended with SIGNOFF PASS in 814 s, both faults caught.
