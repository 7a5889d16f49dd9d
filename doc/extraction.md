# Extracted netlists

`make extract` runs `extract/extract_cell.tcl` in Magic 8.3.629 (batch mode, the sky130A tech
file) on each cell's layout in `libs.ref/sky130_fd_sc_hd/mag/`. It extracts devices and
capacitance, coupling between nets and to the substrate, with no resistance, and writes
`build/extracted/CELL.spice`. `knit-corners extract-ports` then puts the subcircuit's ports in the
kit netlist's order and fails by name on a missing, extra or repeated port. Magic gives the kit's
order for all six cells from the `.mag` files.

`knit-corners char --netlist extracted` characterises those netlists, writes
`build/extracted/CORNER/CELL.lib` and merges them into `build/extracted/lib/`.
`signoff/sky130hd_extracted.toml` names the same files as `extracted`, so signoff simulates the
netlists that we characterised and holds the kit median to 10%. `make check` runs it at
tt_025C_1v80 after the kit configuration, with the stand-in table check and the leakage check on
the extracted netlists.

## What the extraction adds

Each extracted device carries the kit netlist's model, width and length, and also its drain and
source areas and perimeters (`ad`, `as`, `pd`, `ps`), which the kit netlist leaves out, so the
models add junction capacitance. Capacitance to the substrate goes to VNB.

| Cell | Devices (kit netlist) | Capacitors | Total (fF) | To VNB (fF) | Between other nets (fF) |
|---|---|---|---|---|---|
| a221oi_1 | 10 (10) | 70 | 4.450 | 1.971 | 2.479 |
| mux2i_1 | 10 (10) | 71 | 5.068 | 2.261 | 2.807 |
| fa_1 | 28 (28) | 112 | 12.443 | 4.361 | 8.082 |
| nor4b_2 | 18 (18) | 67 | 7.273 | 3.111 | 4.161 |
| ebufn_2 | 12 (12) | 51 | 6.123 | 2.553 | 3.570 |
| inv_8 | 16 (16) | 15 | 5.404 | 2.433 | 2.971 |

## Against the kit's tables

signoff's reference check at tt_025C_1v80 gave a kit median error of 10.1% on the kit netlists
(9616 table entries) and 6.13% on the extracted netlists (8364 entries), in the clean-clone CI run
of ff63cd3 on 2026-12-23. The extracted tables have fewer entries because refinement added fewer
points to their grids. Per cell, from `knit-corners histograms` on that run's reference CSV files,
the signed error is (ours - kit) / kit, and the median size is the median of its magnitude, the
figure that signoff's kit median takes over all cells:

| Cell | Kit netlist: median size | median, 10th, 90th | Extracted: median size | median, 10th, 90th |
|---|---|---|---|---|
| a221oi_1 | 7.9% | -7.9%, -26.5%, +1.5% | 6.8% | +6.8%, +0.6%, +11.8% |
| mux2i_1 | 6.6% | -5.1%, -19.1%, +5.4% | 6.1% | +4.2%, -5.6%, +17.3% |
| fa_1 | 17.3% | -17.3%, -29.7%, +6.1% | 9.0% | +9.0%, +2.1%, +13.5% |
| nor4b_2 | 10.4% | -10.4%, -24.4%, -2.8% | 2.1% | +1.2%, -4.4%, +6.0% |
| ebufn_2 | 11.9% | -11.9%, -23.1%, -6.5% | 10.9% | -10.5%, -24.6%, +6.4% |
| inv_8 | 9.0% | -8.9%, -21.4%, -1.7% | 4.3% | -2.0%, -9.5%, +5.5% |

The plain netlists are faster than the kit's tables in every cell. With the extracted wiring and
junctions, five cells move to within about 10% of the kit at the median and some become slower,
while ebufn_2 stays 10% fast. `make histograms` prints the full bins (5% wide from -50% to +50%,
with the tails) and writes a plot of each configuration under `build/histograms/`.

## Leakage on extracted netlists

On the extracted netlists, Newton's method from the first guess needs more than ngspice's default
of 100 DC iterations in some states (a221oi_1 A1&A2&B1&B2&C1, nor4b_2 A&B&C&!D_N at
tt_025C_1v80). ngspice then tries gmin and source stepping, which fail there, and falls back to a
transient operating point that gave -265 nW and -528 nW, where the converged figures are 2.70 pW
and 5.46 pW. The leakage decks therefore allow 5000 iterations (`itl1`); at 1000, nor4b_2's state
still fell back. With that, every state of the six extracted cells converged by Newton's method,
and the rerun of each cell's least-leaking state with gmin ten times lower moved it by at most
0.05% (a221oi_1 A1&A2&!B1&!B2&!C1).
