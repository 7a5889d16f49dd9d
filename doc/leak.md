# Leakage of nor4b_2 over temperature

## Method

`knit-corners leak` runs one DC operating point for every input state at each temperature, on the kit's netlist with the models from `libs.tech/combined`, under the leakage solver settings of `char` (`gmin` 1e-18, `abstol` 1e-16, `reltol` 1e-6). The leakage of a state is the sum of V times I over every source, as in the written `leakage_power` groups.

The current of each supply is split by device terminal. For every transistor we read BSIM4's operating point (`id`, `vds`, `ibd`, `ibs`, `isub`, `igidl`, `igisl` and the five gate currents) and form the current into its drain, gate, source and bulk. The drain and source parts of a node are its channel part, so a device whose source sits on the rail is counted as well as one whose drain does. Each node's terminals must match its source within 1% or 2 fA (design review R35). The sky130 models have `igcmod` and `igbmod` at 0, and every device reports zero gate current, so the report says that the models give no gate current. The split refuses a device that reports gate current, because it does not share that current between drain and source.

Two states are ordered only where they differ by more than 1%. Along the sweep each resolved order is compared with the last resolved one, skipping ties, and a change brackets a crossover. The bracket is bisected on the sign of the raw difference down to 0.05 C. The crossover is then confirmed by runs either side of the found temperature, which must show the bracket's two orders. A run starts 0.1 C out and moves twice as far out while the difference there is within 2 fW, which is the scatter of repeated runs (design review R36). The distance reached is printed with each crossover.

## Results at tt, 1.8 V

These figures come from `knit-corners leak --cell sky130_fd_sc_hd__nor4b_2 --temps -40:125:5` (2026-12-23, ngspice-45, 16 states at 34 temperatures, 364 ngspice runs, 52 s on two cores in the clean-clone CI run). `make leak` runs the same command in CI.

| Temperature | Least-leakage state | Leakage | Tied within 1% |
|---|---|---|---|
| -40 C | !A&!B&C&D_N | 4.210 pW | !A&B&C&D_N, A&!B&C&D_N, A&B&C&D_N, !A&!B&!C&D_N |
| 25 C | A&B&C&D_N | 4.411 pW | !A&B&C&D_N, A&!B&C&D_N, !A&!B&C&D_N, A&B&!C&D_N, !A&B&!C&D_N |
| 125 C | A&B&C&D_N | 29.25 pW | none |

From 75 C up, A&B&C&D_N is the least-leakage state with no tie.

Below room temperature the states differ little. Every state leaks 4.2 pW to 5.5 pW at -40 C, and 97% to 100% of it is VPB's bulk current. GIDL and GISL of the p-channel devices carry 94% to 99.6% of that current at -40 C, 25 C and 125 C alike (`doc/runs/gidl_share.py`), and it hardly changes with temperature. The states with D_N high leak about 1.2 pW less than those with D_N low at -40 C. Subthreshold current through VPWR grows with temperature and carries 81% to 99% of the leakage at 125 C, where the states span 29 pW to 376 pW.

The study found 50 crossovers of resolved pairs, every one confirmed. 41 were confirmed 0.1 C either side, and the slow ones needed 0.4 C to 3.2 C.

| Band | Crossovers | Pairs |
|---|---|---|
| -8.9 C to -3.1 C | 3 | !A&!B&!C&D_N rises past !A&B&!C&D_N, A&B&!C&D_N and A&!B&!C&D_N, confirmed within 0.4 C |
| 21.8 C | 8 | !A&!B&!C&D_N (Y high, so every n-channel device on Y is off) rises past the eight states with D_N low |
| 32.8 C to 55.8 C | 5 | D_N-high pairs that stay within 1% of each other over brackets of 40 C to 90 C, confirmed within 0.8 C to 3.2 C |
| 74.7 C to 78.3 C | 22 | the three D_N-high states with one of A, B and C high rise past seven D_N-low states (21), and two of them cross at 74.7 C |
| 110.4 C to 116.3 C | 12 | the three D_N-high states with two of A, B and C high rise past the four D_N-low states with two or three of them high |

The full list is the `_crossovers.csv` file that the run writes.

## Comparison with the footed-domino leakage paper

The footed-domino leakage paper (Temperature and Process Variations Aware Dual Threshold Voltage Footed Domino Circuits Leakage Management, section 4.2 and Fig. 7) finds that a 65 nm OR4 domino gate leaks less in its CLIL sleep state below 53 C and in its CHIH state above. We quote it for comparison only. Its crossover comes from gate tunnelling current, which dominates its low-Vt devices at low temperature. The sky130 models give no gate current, and nor4b_2's low-temperature floor is GIDL instead, so its crossovers fall in other places and come from the rise of subthreshold current against a flat GIDL floor.

<!-- doc/runs/leak_processes.py writes the section below from the runs that it names, and writes it again on each run. -->

## ss and ff beside tt, 1.8 V

From `knit-corners leak --process P --cell sky130_fd_sc_hd__nor4b_2 --temps -40:125:5` at each process (`make leak` and `make leak-ssff`), run on the sources of 6f49a25 (ss, ff) and 9210689 (tt), whose study code is the same, on 2026-12-25. The least-leakage state is the least of all 16; the span is that of the 16 states.

| Process | Temperature | Least-leakage state | Leakage | Span of the states |
|---|---|---|---|---|
| tt | -40 C | !A&!B&C&D_N | 4.21 pW | 4.21 pW to 5.45 pW |
| tt | 25 C | A&B&C&D_N | 4.41 pW | 4.41 pW to 5.84 pW |
| tt | 125 C | A&B&C&D_N | 29.2 pW | 29.2 pW to 376 pW |
| ss | -40 C | A&B&!C&!D_N | 3.91 pW | 3.91 pW to 4.91 pW |
| ss | 25 C | !A&!B&!C&!D_N | 3.91 pW | 3.91 pW to 5.33 pW |
| ss | 125 C | A&B&C&!D_N | 5.82 pW | 5.82 pW to 155 pW |
| ff | -40 C | !A&!B&!C&D_N | 3.6 pW | 3.6 pW to 6.97 pW |
| ff | 25 C | A&B&!C&D_N | 4.27 pW | 4.27 pW to 13.2 pW |
| ff | 125 C | A&B&C&!D_N | 170 pW | 170 pW to 2.8e+03 pW |

| Process | Crossovers | Confirmed | Lowest | Highest |
|---|---|---|---|---|
| tt | 50 | 50 | -8.9 C | 116.3 C |
| ss | 10 | 10 | 8.1 C | 118.8 C |
| ff | 71 | 71 | -28.5 C | 117.2 C |
