# knit-corners

knit-corners re-characterises sky130_fd_sc_hd combinational cells, and those of IHP's sg13g2_stdcell, with ngspice at process, voltage and temperature corners that the kit does not ship, and writes Liberty that OpenSTA and Yosys read. Every table comes from our own ngspice runs on the kit's transistor netlists, with the device models from `libs.tech/combined` on sky130 and `libs.tech/ngspice/models` on sg13g2. Index grids, thresholds and units are taken from the nearest shipped corner, and grid points are added where bilinear interpolation misses a simulated interval middle by more than 2% or 1 ps, whichever is larger. A miss splits only the axis that causes it.

`cells.txt` lists the specification's six cells: a221oi_1, mux2i_1, fa_1, nor4b_2, ebufn_2 and inv_8. It also lists the kit's buffer and two-input NAND, buf_1 and nand2_1, which the kit object names with its inverter, because ABC aborts on a library without a buffer, a two-input gate and an inverter (design review R54, R87). They are characterised and signed off like the others. Everything the specification asks for that is not built or not met yet is listed in `signoff/pending`.

## Arcs and side states

Each arc's sensitising side states come from the Boolean difference of the output function. A pin whose states differ in sense, such as mux2i_1's S and fa_1's A, B and CIN to SUM, gets two timing groups, as the kit writes them: `positive_unate` from its states of that sense and `negative_unate` from the others. Each group is screened and refined on its own and is named apart in `char.json` and the logs (`S->Y~pos`, `S->Y~neg`). Each of the two groups carries its own states as `when` and as `sdf_cond`, which the kit's do not. Without them, case analysis cannot disable the other group, and OpenSTA writes both into one SDF `IOPATH`, so that a fresh OpenSTA reading the file back gives each group the other's delays (design review R80).

Every state of a group is simulated at the four corners and the centre of the grid. A state is near for an output edge where its delay comes within 2% or 1 ps of the largest delay at one of those points, or its slew within that of the largest slew. A near state is left to a kept one that covers it: at every screening point, for delay and slew alike, the kept state's value is at least the near state's less a quarter of that bound. The kept states are the fewest that cover every near state. Among covers of that size, the one nearest the largest values wins, then the one with more states already gridded for the other edge, then the first by the states' `when` strings, so the choice does not depend on the order of the states. Mirror states such as a221oi_1's A2&!B1&B2 and A2&B1&!B2 on A1 thus share one grid. A left-out state can lower a table by at most that quarter at the screening points, and between them it could overtake, so after refinement each one is simulated at nine interval centres of its arc's final grid (the four corner intervals, the middle one and the four edge-middle ones). Where it lies above the largest gridded state there by more than the same quarter, it is gridded and the arc refined again (design review R64, R72). `char.json` gives, for every arc, the states left out by edge, those that returned with their excess, and the largest excess of those that stayed out as a share of the quarter (`covering`). At each point, `cell_rise` and `cell_fall` hold the largest delay of the gridded states, and each transition table the largest slew, as a default arc is built from its conditional ones. Each table is thus continuous where the slowest state changes, and every interval is refined to the same bound.

ebufn_2's Z is a `three_state` pin. A to Z is taken with TE_B low. The `three_state_enable` arcs from TE_B start from Z held at the other rail by a switch that opens as TE_B begins to move, and Z's level is checked then. Z's capacitance is the charge that a ramp on Z draws with TE_B high, and every `char` run checks it against the mean of an AC admittance across the swing (within 5%). OpenSTA adds the driver's own capacitance to the net it drives, so Z's tables are simulated with an external load of the index less Z's capacitance, and the index is the grid source's less its Z capacitance plus ours. The kit's index holds Z's capacitance in the same way, but its values are those of a run with the bare index as the external load (design review R91). At tt_025C_1v80, sky130_fd_sc_hd__einvp_8's A to Z `cell_rise` at slew 282.3 ps and index load 21.67 fF is 170.3 ps in the kit's table, 169.4 ps in signoff's bare-index run and 128.9 ps in ours (figures of design review R91). `doc/runs/driver_load.tcl` shows OpenSTA's side: with `set_load` 1 fF on the port that ebufn_2 drives, `report_dcalc` looks the kit's table up at 3.75 fF, the 1 fF and Z's 2.754 fF. Under OpenSTA the kit's three-state tables therefore count Z's capacitance twice and ours count it once, and a kit median taken on a three-state cell measures that difference as well as the model. signoff's re-simulation puts the bare index on Z, so it cannot judge these tables. ebufn_2 is in the merged libraries, the delay and slew items of its Z groups stand in `signoff/pending` under 'tool:' rows, and the stand-in table check (below) judges those tables. `knit-corners merge --pending signoff/pending --configuration sky130hd` leaves out every cell that a `NAME:liberty:CELL/CORNER/present` row names for that corner, with signoff's wildcard `*` honoured in NAME and in the item.

The `three_state_disable` arcs follow our own definition, because the kit does not state its own and none that we tried reproduces both of its edges. Z is held at half the supply by an ideal source, and the run's window ends 3 ns after TE_B's ramp. The driver counts as off from the last moment after the ramp starts at which the charge that it still delivers into that source before the window ends, less the current at the window's end, is at least a tenth of the supply on the smallest load of Z's index. After that moment the driver cannot move the lightest net by more than a tenth of the swing within the window. The disable delay runs from TE_B's threshold crossing to that moment, and ngspice's own integral of the hold current gives the charge in the deck's measurement lines. The window is part of the definition, because at cold an inner node of the driver drains into Z at a few nA for 100 ns and more, which carries about the whole charge level: at tt_n40C_1v40, 1 to Z at slew 8.3 ns, a window that ends 0.45 ns, 3 ns and 100 ns after the ramp puts the moment at -1941 ps, -1712 ps and -471 ps (design review R79). `cell_rise` is 0 to Z (A low) and `cell_fall` is 1 to Z (A high). The measurement also takes the first such moment, and a point where the two lie more than 5% or 2 ps apart is ambiguous. The hold current must end the window within 5% of its value before the edge, or `char` fails. The disable runs take reltol 1e-5, since at reltol 1e-4 that point lay 28 ps (1.7%) from a run with a 1 ps step, and a step proof of their own at the grid's four corners, where halving the step must move no delay by more than 0.5% or 0.2 ps. The hold source fixes Z, so every load is simulated and the loads of one slew must agree within 0.5 ps. The group carries scalar zero `rise_transition` and `fall_transition` tables, the form the kit writes, since OpenSTA warns on a disable group without them.

We chose this member of the definition by three criteria, at 200 slews a corner over the 16 tt grid corners, ss_100C_1v60, ff_n40C_1v95, ss_n40C_1v20, ff_125C_1v80, ss_n40C_1v28 and the extracted netlists at tt_025C_1v80: it is unique (first and last moment within 5% or 2 ps), continuous in slew (within 5% or 2 ps of the line through its neighbours), and its meaning holds with Z at half the supply. It passed all three at every corner, continuous within 0.17 of the bound at worst. The member used before, the first fall of the hold current to a fifth, was ambiguous at tt_n40C_1v20 (23.3 times the bound), tt_025C_1v20 (1.07), ss_n40C_1v28 (9.18) and ss_n40C_1v20 (72.1). A hold near the driven rail with a cut-off at half is unique and continuous, but at every corner swept it declared the driver off while the half-supply run still drew a third or more of its current before the edge, with more than the charge level still to come (design review R62, R66). `doc/disable.md` gives the sweep from `doc/runs/disable_levels.py`.

Where a corner's disable group has an ambiguous point, or still misses interpolation past 5% or 2 ps when its index reaches the cap, `char` leaves that group out, writes the rest of ebufn_2 and goes on with the corner. `char.json` names the group under `left_out_groups` with the point, both moments and the gap as a share of 5% or 2 ps, and `char` prints one line with the row that lists it, `knit:left_out:NETLIST/CELL/CORNER/TE_B-Z/three_state_disable`. The merge strips the groups that the record names and nothing else, and `grid-config` writes these rows for the grid's corners as it writes the `present` rows. Every other failure of a disable run still stops `char`.

`make disable-check`, part of `make check`, simulates both disable edges of every corner that `signoff/sky130hd.toml` and `signoff/sky130hd_extracted.toml` name, at three slews that no table used (the middle of the last interval, and a third of the way into the first and into a middle interval), each at the first and the last load, and compares them with the library's bilinear value within 5% or 2 ps, whichever is larger. Each table's loads of one slew must lie within 0.5 ps. At the largest of those slews an independent deck (the whole `sky130.lib.spice`, the hold current's sense from its own operating point, and the moment bisected on the charge that `.meas` integrates from each trial time to the end) must give both edges within 2% of the char deck. A group that a `knit:left_out` row names is skipped and must be absent from the library, and a group that is absent with no row fails, as does an ambiguous direct run. It fails on a missing or garbled library, cell, group or table, and writes its record to `build/disable/check.json`. `make disable-check-CORNER` runs it on one corner of `signoff/sky130hd.toml` as its library stands, so that a fault's copy rebuilds nothing else. The kit's disable tables follow another, unstated definition, and `doc/disable.md` compares them with ours at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 with no bound. On 0 to Z ours lie below the kit's at every slew, by a median of 18 to 66 ps by corner and at most 423 ps (ss_100C_1v60 at 5 ns). On 1 to Z ours lie 4 to 13 ps below in the median, and above at the slowest slews, where the kit's value turns negative and ours stays positive, by up to 1033 ps (`doc/disable.md`, from `doc/runs/disable_against_kit.py`, 2026-12-24).

## Pin capacitance

Each input's rise and fall capacitance is the charge that its source delivers over a ramp up and a ramp down, with the side inputs at the levels of the first state of an arc it drives and every output at its index's middle load. Where more than 0.2% of a window's charge still flows in its last quarter, the cell's settling time doubles and the deck runs again, at most six times. Every `char` run also measures each input as the mean of its small-signal capacitance across the swing, from AC points at 10 Hz with gmin at the leakage decks' 1e-18 S, where the output follows as at DC. The curve starts at 10 mV steps and halves the intervals where it turns sharply, until its estimated error is within 0.2% of the integral. The two figures more than 5% apart fail `char` with the pin, the corner and both values. Each input's final curve is then taken again at 1 Hz and again at gmin 1e-19 S, and both means must lie within 0.5% of the working mean. An input that fails this gets a new curve, halved on its own, at 1 Hz, compared again with the charge figure and proved at 0.1 Hz and at gmin 1e-19 S; if that also fails, `char` fails naming the pin and every pair compared. 1 kHz with ngspice's default gmin was not quasi-static at cold and low supply, where fa_1's CIN at ss_n40C_1v20 lay 0.54% from its 100 Hz mean and the default gmin of 1e-12 S set a plateau 0.5% high (design review R73, R78), and a proof of one pin let the AC points at 1 MHz pass while fa_1's CIN moved 1.7 points toward the 5% bound (R63). `char.json` gives both figures of every input under `input_capacitance`, with the settling stretch, the count of AC points, the working frequency and gmin, both proofs under `quasi_static`, and for an input that passed only a decade lower its first try under `first_working`.

The PSP models of sg13g2 carry gate tunnelling current, which flows through the input source at DC and is no part of the pin's capacitance. At the kit's fast_1p65V_m40C, sg13g2_inv_8's A draws 0.90 nA when low and 3.28 nA when high, so over a window that doubles its charge never settles, and `char` failed the whole corner (design review R90). The charge deck therefore also sweeps each input at DC over the swing, at most 10 mV a step, with the side inputs and loads of its ramps. The integral of that current along the ramp's waveform is taken off each window's charge and off its last quarter before the settling test. `char.json` gives each input's correction under `static_correction`: the current at both ends of the swing, and the charge taken off each edge, also as a capacitance and as a share of the measured charge. On sky130, whose models give no gate current, every sweep point reads exactly zero. `knit-corners char --kit ihp-sg13g2 --corner ff:1.65V:-40C --cells cells_sg13g2.txt`, the kit's fast_1p65V_m40C, wrote all eight cells on a15bdbe (2026-12-24, four cores, 285 s). The two capacitance methods lay at most 2.62% apart there (sg13g2_xor2_1's B) and Z's two figures 1.36% apart, every cell settled in its first window, and the largest correction was 1.15% of sg13g2_inv_8's rise charge on A (0.31 fF, from 0.90 nA with A low and -3.28 nA with A high), 0.32% of its fall charge.

## Leakage

Each input state gets a `leakage_power` group with its `when` string. Its figure is the power that the devices dissipate: the current into each device terminal, as the `leak` split below reads it from the models' operating-point values, times the voltage of that terminal's node, summed over the cell. The supply sources' power is held to it within the split's KCL bound, 1% or 2 fA times the supply, and is not the figure, because at femtowatt leakage the sources' currents carry the solver's rounding: on the extracted a221oi_1 at ss_n40C_1v28 they gave 4.3 times the devices' own current (design review R77). Each state is a DC operating point with `gmin` 1e-18, `abstol` 1e-16 and `reltol` 1e-6, because at -40 C the defaults carry more current than the cells leak. A state where gmin across the devices' junctions carries more than 0.5% of the figure runs again at a tenth of its gmin, down to 1e-22 S. Z is left floating where it is disabled. At each corner the least state is run again at a tenth of its gmin, by the method that solves it there, and must move by less than 1%.

Where Newton's method reaches a state only by ngspice's transient-op fallback, which is never taken as a solution, or stops with a node outside the rails by a thousandth of the supply or more, the state is solved again without the devices' series resistance: every transistor of the cell gets `nrd=0 nrs=0` (design review K3). On sky130 each device's drain and source lie behind some hundred ohms, and ngspice finds a node's current as that conductance times a voltage difference, so currents are resolved to about 1e-18 A, while a stack node between two off devices at ss_n40C_1v28 carries less; Newton then falls back, or stops wherever the node's current rounds to zero, which left a221oi_1's a_109_297# 67 mV above the 1.28 V supply. A leakage current of a nanoampere drops less than a microvolt across those resistances. Where that falls back too, and on sg13g2, whose devices take no such parameter, a settling transient at the corner itself solves the state (design review R74, R76). It starts from the same netlist's own operating point at 25 C (at 85 C where the corner is at 25 C), its first point holding every node there, and runs with gear integration, Newton's voltage test at 10 uV and output steps of a thousandth of its length, first to 1000 s and, where that has not settled, to 10000 s and then 100000 s. It has settled where over its last decade every node moves by less than a thousandth of the supply and the figure by less than 0.1%, and at its end no node lies outside the rails by a thousandth of the supply. A state that no method solves leaves its cell out of the corner's library: `char.json` names the state and the reason under `left_out`, and `char` prints the `CONFIGURATION:liberty:CELL/CORNER/present` row that `signoff/pending` must then hold; for a corner that no configuration names yet, the row is `knit:leakage_unsolved:NETLIST/CORNER/CELL`. `char.json` gives each state's method (`newton`, `newton_no_rs` or `settled`), gmin, figure, the sources' power and gmin's share under `leakage`, with the settling transient's start, length and moves. The input admittance's AC points take the same step: a deck with a point that falls back runs again whole without the series resistance, and its pins' records say `ac_without_series_resistance` (design review K2).

`make leak-settle` (not in CI) is the method's acceptance run: every state of the eight extracted cells at ss_n40C_1v28, ff_n40C_1v95 and ss_100C_1v60 by `char`'s method, each cell's gmin proof, Newton without the series resistance run again on every state that Newton solves, at that state's gmin, and the settling transient on the first eight states of each cell that Newton solves at 1e-18 S, stopping at 10000 s; each against Newton's figure. It writes `doc/leak_settle.md` and fails where a state stays unsolved or a gmin proof fails. Its run on c937910 (2026-12-25, five workers, 9 s for 22 ngspice runs, the other 319 decks read from the cache of the run on fcee3e8 and of today's earlier runs) solved every state: at ss_n40C_1v28 46 by Newton and 30 without the series resistance, at ff_n40C_1v95 56, 19 and one settled (nor4b_2's A&!B&C&!D_N), and all 76 by Newton at ss_100C_1v60; every gmin proof held, the largest move 0.422% (a221oi_1 at ss_n40C_1v28). Three Newton points left a node outside the rails, 67 mV above the supply at most, and held at the rail moved their figure by at most 0.0023%. Newton without the series resistance lay within 0.023% of Newton on the 163 states solved at 1e-18 S, and within 1.44% on all 178, the largest at 1e-20 S on figures of a few attowatts (nand2_1's !A&!B at ss_n40C_1v28, 3.7 aW). The settling transient lay within 0.012% of Newton on the 102 states that settled by 10000 s (nand2_1's A&!B at ff_n40C_1v95). `char --netlist extracted --cells cells_extracted.txt` on a3c0ea9 at ss:1.28V:-40C and ff:1.95V:-40C wrote all eight cells at both corners; at ss_n40C_1v28 fifteen input pins of a221oi_1, mux2i_1, fa_1 and ebufn_2 took their AC points without the series resistance.

`make leakage-check` parses every group of the per-cell and merged libraries back into an input vector, solves that state by `char`'s method in runs of its own, apart from `char`'s, and fails on any group off by more than 5% or 20 pA, whichever is larger. Both runs use the same models and solver settings, so the check finds a value written under the wrong state, unit or cell, not a solver error. The floor of 20 pA times the supply is the specification's. It is 28 pW at 1.4 V, while every state of the six cells leaks 0.2 to 1 pW at tt_n40C_1v40, so the floor alone passes such groups at any value from none to twice their own. For each corner, the check prints how many groups lie below the floor, for how many the floor is wider than 5%, and the largest relative difference among all groups.

    knit-corners leak --cell sky130_fd_sc_hd__nor4b_2 --temps -40:125:5

simulates every input state at each temperature (`--vdd` 1.8 and `--process` tt by default) and splits the current of VPWR, VPB, VGND and VNB into channel (drain and source), gate and bulk parts by summing every device terminal on that node. KCL must hold node by node within 1% or 2 fA. It prints the least-leakage state at each temperature, with the states within 1% of it as ties, and each crossover of two states' order, bisected to 0.05 C and confirmed by the order either side, 0.1 C out or as far as the two states' difference takes to pass 2 fW. It writes two CSV files and a plot under `--out` (default `build/leak`), and fails on a KCL miss or an unconfirmed crossover. The nor4b_2 results are in `doc/leak.md`.

## Temperature inversion

    knit-corners inversion --vdd 1.2,1.4,1.6,1.8 --temps -40,25,85,125

measures every arc and output edge of `--cells` (default `cells.txt`; a pin with two sense groups gives two arcs, and the disable arcs are taken with their own two edges) at `--process` (tt by default) at one slew and load for the whole study: the middle index values of its cell's table in the shipped tt_025C_1v80 file, printed with the table. At each supply and temperature the delay is that of the slowest side state, with Z's load less its own capacitance at that corner. At each supply it prints the sign of delay(hottest) less delay(coldest), `+` slower when hot, `-` faster when hot and `0` within 0.5% (the step proof's bound), and whether the delay is monotonic over the temperatures, naming the temperature of an inner peak or dip; steps within 0.5% count as flat. Where the sign differs between neighbouring supplies, the supply is bisected on the raw sign of that difference down to 5 mV, at most 10 steps, and the flip is confirmed by runs 10 mV either side, which must give opposite raw signs. An unconfirmed flip is reported as such and fails the command. Where the raw difference keeps its sign across a bracket whose resolved signs differ, the study reports that it found no flip there. It writes `delays.csv`, `flips.csv` and `inversion.png` under `--out` (default `build/inversion`). `make inversion-check`, part of `make check`, runs it on inv_8 and nor4b_2 at 1.2 V and 1.8 V by -40 C and 125 C and fails without a confirmed flip. The results of the six cells are in `doc/inversion.md`.

## Threshold voltage and the fit playback

    knit-corners vth

finds the constant-current threshold (|Id| of 100 nA times W/L at |Vds| = 50 mV) of nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt and pfet_01v8_hvt, each 1 um wide at its own minimum length (0.35 um for pfet_01v8_lvt), from a DC sweep of the gate at each temperature. The kit has no nfet_01v8_hvt, and the report says so. It fits Vt(T) = Vt(T0) + K (T/T0 - 1) (equation 3 of the footed-domino leakage paper, section 2.1) on the training temperatures, -40, 0, 25, 50, 75, 85 and 125 C, and compares each fitted slope with that of the model's own threshold (`@m[vth]`) between -40 C and 125 C, whose ratio must lie within 0.6 to 1.6. It then fits I(T) = A (T/T0)^m exp(-q Vt(T) / (n k T)) to the current through the channels of inv_8's off devices at 1.8 V in each input state, from the leak deck, on the training temperatures only, and plays it back at 95, 105 and 115 C, which no fit reads, within 5% or 20 pA, whichever is larger. This fit playback is an accuracy gate: `make vth`, part of `make check`, fails when it misses. The fitted law is also compared with a second simulation: each device's law at 105 C, which the fit does not read, must lie within 10 mV of the constant-current threshold from the 105 C sweep, and a missing or non-finite threshold there, or 105 C among the training temperatures, fails `make vth`. It writes `thresholds.csv`, `inv_8_leakage.csv` and `vth.png` under `--out` (default `build/vth`). The results are in `doc/vth.md`.

## Monte Carlo leakage uncertainty

    knit-corners mc --cell sky130_fd_sc_hd__nor4b_2 --samples 200 --seed 1 --temps 25,110 --variation both

simulates every input state of the cell at each temperature in every sample, one deck a sample with the leakage deck's solver settings (`--vdd` 1.8 and `--process` tt by default). For each state and temperature it reports the mean leakage power, U (the standard deviation over the mean, as in the footed-domino leakage paper, section 5) and U's 95% confidence interval from the sample count, by Vangel's modification of McKay's interval. At each temperature it names the state of least U and the states whose interval overlaps it, and over the temperatures the state whose largest U is least. The sample count must lie within 50 to 200 and each temperature within -40 C to 125 C. The seed is printed, and the same seed gives the same figures bit for bit. A sample whose operating point fails, or comes from ngspice's transient-op fallback, fails the command with its number and seed, since a dropped sample would bias U. Two CSV files and a plot go under `--out` (default `build/mc`).

`--variation process` draws each of the kit's process parameters once a sample for the whole die, from the nominal values and spreads of the kit's parameter files and the statistics block of its global model file, and writes them into the sample's deck as constants (design review R55, R83, R85). The kit's `mc` section is not used, because under ngspice it draws these parameters afresh for every device. `mismatch` sets `MC_MM_SWITCH=1`, as the kit's `tt_mm` section does, so every device draws its own threshold shift from its ngspice seed. `both` pairs sample k of the other two.

Each kind of figure has a second method, and a miss fails the command. The process run simulates one nfet_01v8 of the cell's own size beside the cell, and the standard deviation of its threshold (`@m[vth]`) over the samples at the first temperature must lie within the chi-square range of the sample count around the spread that the kit's parameters give it, found by runs at plus and minus one sigma of each parameter (design review R84). With `--signoff-config`, `--signoff-row` and `--signoff-state`, the mismatch U of one state is compared with signoff's own Monte Carlo of it, a stretch `[[spec]]` row of `signoff/sky130hd.toml` with 50 samples and `statistic = "sigma/mean"` read from signoff's report.json, and must lie within the difference that two samples of those counts reach at 95%.

`make mc-check`, part of `make check`, runs nor4b_2 with 50 samples at 25 C and 110 C under each variation with both second methods. `make mc` runs nor4b_2, inv_8 and a221oi_1 at 200 samples, which `doc/mc.md` reports.

## Extracted netlists

`make extract` runs `extract/extract_cell.tcl` in Magic on each cell's layout from the kit, with capacitance to the substrate and between nets and no resistance, and puts each `build/extracted/CELL.spice` in the kit netlist's port order (`knit-corners extract-ports`, which fails on another set of ports). `knit-corners char --netlist extracted` characterises those netlists into `build/extracted/CORNER/` and `build/extracted/lib/`. `signoff/sky130hd_extracted.toml` names them as `extracted`, so that signoff simulates the very netlists that we characterised and holds the kit median to 10%. In CI the extracted netlists hold all eight cells of `cells_extracted.txt`, the same as `cells.txt`, because no other run holds the specification's 10% on extracted netlists for fa_1 and a221oi_1. They had left the sample when the clean-clone CI passed 50 minutes, and came back when that time was found to measure the host (design review R89, R92, R97). `make check` runs it at tt_025C_1v80, with the stand-in table check and the leakage check on the extracted netlists, and `make histograms` prints each cell's signed error against the kit's tables for both netlist kinds. The results are in `doc/extraction.md`.

## Mapping and timed paths

`make mapping`, part of `make check`, maps `tests/cases/map_small.v` (an a221oi, a mux2i, a nor4b and an inverter function beside a two-bit adder) onto each library of `signoff/sky130hd.toml` and `signoff/sky130hd_extracted.toml` with Yosys's `synth` and `abc -liberty` (`synth/map.tcl`). It prints the count of each cell, and fails on a cell that the library lacks, such as a generic `$_AND_`, and where none of a221oi_1, mux2i_1, nor4b_2 and inv_8 is used. `synth/equiv.tcl` proves the mapped netlist equivalent to the RTL with `equiv_make`, `equiv_simple` and `equiv_status -assert`, and OpenSTA reads the library and the netlist and reports the worst path (`sta/map.tcl`). A warning from Yosys or OpenSTA fails the check, while ABC's own notes do not. The record goes to `build/mapping/check.json`.

`make paths`, part of `make check`, times the seven chains of `tests/cases/paths.toml` on the three libraries of the kit netlists and on the extracted library, every chain whose cells the library holds. A chain with a cell that a library lacks is named in the log and in the record's `not_timed`, and a library that holds no whole chain fails the check. Each chain has four to six stages: one through each sense group of fa_1's SUM and of mux2i_1's S, one through fa_1's COUT and a221oi_1, one through nor4b_2's D_N and inv_8, and one that ends in ebufn_2's A to Z, with buf_1 and nand2_1 among them. Every side input is a port of its own. OpenSTA (`sta/path.tcl`) times the chain for a rising and a falling input with `set_case_analysis` on those ports, `set_input_transition` at the input, `set_load` at the output, and a SPEF file that gives each internal net its stated capacitance. The tied pins' arcs are also disabled, since OpenSTA still merges their slews into the output pin otherwise (design review R81). ngspice runs the same chain of transistor netlists (the extracted ones for the extracted library) with the same ties and capacitors, driven by a straight ramp whose 20% to 80% time is the input transition, and the step is halved until the path moves by at most 0.5%. Each stage's side inputs are tied to the state with the largest delay at that stage's slew and load in OpenSTA, found by direct runs of every state there.

The path delay, from the input's 50% crossing to the output's, must lie within 10% of ngspice. This is an accuracy gate, so a miss fails `make paths` and is never listed as open. Each stage's delay and output slew are reported beside ngspice's and do not gate. The check also fails where a stage's delay in OpenSTA differs by more than 0.1% from our own bilinear lookup of its table at OpenSTA's slew and load, or its load from the net's stated capacitance plus the pins' own, which catches swapped index axes, a unit slip or a SPEF net that OpenSTA did not count (design review R82). OpenSTA writes an SDF file of each chain, and a fresh OpenSTA must read it back with no warning and give the same path delay within 0.1 ps. Any OpenSTA warning, an unread report line, a path that is not the chain's, or a net that did not cross or settle in ngspice fails the check. The record goes to `build/paths/check.json`, and `doc/runs/paths_report.py` writes `doc/paths.md` from it.

## sg13g2_stdcell

Every command takes `--kit`: `sky130hd` (the default) or `ihp-sg13g2`; another name fails with the list of kits. The kit object (`src/knit_corners/kit.py`) holds each kit's model files and sections, netlist, Liberty file naming, corner naming, supplies, transistors, and its buffer, NAND2 and inverter, and no other module names a kit. A corner is given as `PROCESS:VDD:TEMP` on both kits and named in the kit's own style: `knit-corners char --kit ihp-sg13g2 --corner tt:1.08V:-40C --cells cells_sg13g2_ci.txt --out build/sg13g2` writes `build/sg13g2/kit/typ_1p08V_m40C/`. On sg13g2 the decks load `cornerMOSlv.lib` with `mos_tt`, `mos_ss` or `mos_ff`, the cells come from `sg13g2_stdcell.spice` with VDD and VSS as their only supplies, every run folder's `.spiceinit` loads the kit's psp103.osdi and psp103_nqs.osdi, and the cache key holds that `.spiceinit` and the OSDI files' hashes. The header facts come from the nearest shipped sg13g2 file, whose C-style licence comment the written libraries keep; its Liberty has no `pg_pin` groups and no `voltage_map`, so ours have none either. Every written library, on both kits, carries its own `date` (the day `char` wrote it, in UTC) and `revision` (`knit-corners` and its version) in place of the kit's, and the merge takes the latest date of its cells. `knit-corners gaps --kit ihp-sg13g2` prints the six shipped sg13g2_stdcell corners and the 14 points of the default grid (1.08, 1.2, 1.32 and 1.5 V by -40, 25, 85 and 125 C) that the kit lacks.

`cells_sg13g2.txt` lists the nearest cells of the kit to sky130's six, each with the same arc kinds: sg13g2_a221oi_1, sg13g2_mux2_1, sg13g2_nor4_2, sg13g2_ebufn_2, sg13g2_inv_8 and sg13g2_xor2_1 (arcs in both senses), with sg13g2_buf_1 and sg13g2_nand2_1. The method is the one used on sky130. The kit's Z index is the bare load plus Z's capacitance of that edge, which differs between rise and fall, so each edge's index less its own capacitance must give one bare index, and a load at or below zero fails `char` (design review R70). The leakage decks' abstol is 1e-15 A on sg13g2, where Newton failed at 1e-16 A (R86).

`make sg13g2-check`, part of `make check`, builds the CI sample of `cells_sg13g2_ci.txt` (sg13g2_nor4_2 and sg13g2_ebufn_2 with the buffer, NAND2 and inverter) at the three corners of `signoff/sg13g2.toml`: typ_1p20V_25C, where the kit median must hold, and typ_1p08V_m40C and typ_1p20V_125C, which the kit does not ship. It runs signoff on them, the stand-in table check on sg13g2_ebufn_2's Z tables under their own 'tool:' rows, the leakage check, the disable check with its independent deck, the mapping check, and `knit-corners leak --kit ihp-sg13g2 --cell sg13g2_nor4_2` at -40, 25, 85 and 125 C. The `leak` study splits each supply's current into channel, gate and junction parts from each PSP instance's operating-point values (`ids`, `idb`, `isb`, `igs`, `igd`, `igb`), holds their sum to each source within 1% or 2 fA, and reports the gate share, which sky130's models do not have. `make grid-sg13g2` (not in CI) runs all eight cells at the same three corners with the same checks and signoff on the configuration it writes, `signoff/sg13g2_grid.toml`. The inversion, `vth` and Monte Carlo studies run on sky130hd only so far.

`make grid-sg13g2` ran on a clean clone of 76e7493 on 2026-12-24 on four cores (`taskset -c 4-7`, `JOBS=4`, beside a CI run on two others) and took 17 minutes, of which `char` took 1194, 1109 and 1144 CPU-seconds (ngspice's and Python's, as `char` printed them) at typ_1p20V_25C, typ_1p08V_m40C and typ_1p20V_125C. All eight cells were written at the three corners with no cell or group left out. signoff's verdict was SIGNOFF OPEN: it passed 84 liberty, 24 logic and 672 of 693 arcs items, and the 21 that failed are sg13g2_ebufn_2's Z items under their 'tool:' rows. The kit median at typ_1p20V_25C was 3.58% over 11144 entries. Every cell's signed median is negative, our tables a little faster than the kit's:

| Cell | Entries | Median error size | Median signed error |
|---|---|---|---|
| sg13g2_a221oi_1 | 2264 | 3.73% | -0.93% |
| sg13g2_mux2_1 | 1276 | 1.60% | -0.67% |
| sg13g2_nor4_2 | 2256 | 4.47% | -3.52% |
| sg13g2_ebufn_2 | 1584 | 5.73% | -1.39% |
| sg13g2_inv_8 | 784 | 7.91% | -2.15% |
| sg13g2_xor2_1 | 1528 | 1.93% | -0.83% |
| sg13g2_buf_1 | 360 | 1.53% | -1.27% |
| sg13g2_nand2_1 | 1092 | 5.37% | -0.71% |

The stand-in table check passed at 0.32, 0.24 and 0.24 of the bound, and at signoff's A to Z item of least load the bare index gave signoff's figure within 0.04% at each corner. The disable check passed at 0.28, 0.30 and 0.28 of the bound, the independent deck within 0.04% of the char deck. The leakage check passed 432 groups, and the mapping check mapped the design onto a221oi_1 1, inv_8 4, mux2_1 1, nand2_1 4, nor4_2 1 and xor2_1 3 at each corner, equivalent to the RTL.

## Set-up and use

The machine needs ngspice 45 with OSDI, Yosys, OpenSTA (`sta`), the sky130A and ihp-sg13g2 PDKs under `$PDK_ROOT`, Python 3.11 with venv, make and `signoff`. Two commands do all the rest, each making the virtual environment `.venv` first if it is missing:

    make char
    make check

`make char` characterises the cells of `cells.txt` at tt:1.40V:-40C and merges them into `build/kit/lib/sky130_fd_sc_hd__tt_n40C_1v40.lib`. The command behind it is

    knit-corners char --corner tt:1.40V:-40C --cells cells.txt --out build/

`make check` runs the unit tests, builds the three corners of `signoff/sky130hd.toml`, runs sign-off on them, runs the stand-in table check and the leakage check on their libraries, does the same for the extracted netlists at tt_025C_1v80 under `signoff/sky130hd_extracted.toml`, runs the disable check, the mapping check and the timed-path check on both and the Monte Carlo check on nor4b_2, prints the error histograms of both, runs the `leak` study on nor4b_2, the inversion check and the `vth` study with its fit playback gate, runs `make sg13g2-check` and `make ssff-check`, and prints and gates `signoff/pending`.

## Shipped corners and the tt grid

    knit-corners gaps

reads the header of every Liberty file under `$PDK_ROOT/sky130A/libs.ref/*/lib/`, from its library group to its first cell group, and prints the shipped corners grouped by library: the process as the file name gives it, and the supply and temperature of the operating_conditions in use, with the `nom_*` attributes named where they give other values (350 of the kit's 655 files, all of them IO cells or SRAM macros). It then prints the points of the asked grid (`--process tt`, `--vdd 1.2,1.4,1.6,1.8` and `--temps -40,25,85,125` by default) that `--library` (default sky130_fd_sc_hd) does not ship: 15 of the 16 here. A header that can't be parsed fails with its file and line named, as does a library folder with no Liberty file.

`make grid` is the release run, and not part of `make check`. It characterises and merges `cells.txt` at the 16 corners of the default grid at each process of `PROCESS` (`tt ss ff` by default; `make grid PROCESS=ss` runs one), each with its log under `build/sky130hd_grid/` for tt and `build/sky130hd_grid_ssff/` for ss and ff. `knit-corners grid-config` writes `signoff/sky130hd_grid.toml` for tt and `signoff/sky130hd_grid_ssff.toml` for ss and ff (where a process left out of `PROCESS` leaves its corners without a library, each under its own row) from the libraries that exist: it includes the locked limits, adds the 13 corners that they do not name, and gives no `lib` for a corner without a library, which stands in `signoff/pending` as `sky130hd_grid:liberty:CORNER/present` with the error line of its char log. signoff then runs on it. `knit-corners grid-release` drops a corner with an item of its own that failed under no pending row, with that item's text, and signoff runs again, at most three times. A corner's merged library is copied to `build/kit/release/` only where its own liberty, logic and arcs items exist in the report and all passed. The stand-in table check then judges the 'tool:' rows' tables and the disable check the disable groups at every corner; a corner where the disable check misses is dropped with its first miss (`knit-corners grid-drop-disable`) and the round runs again, within the same three rounds. `make samples` copies inv_8 at tt_n40C_1v20 and tt_125C_1v80 to `doc/samples/`, and `doc/runs/grid_report.py` writes `doc/grid.md` from the run.

`make grid PROCESS=tt` ran on the working tree of ec270e1 on 2026-12-25 on six cores (`taskset -c 2-7`, `JOBS=6`) and took 32 minutes, of which the 16 corners' `char` took 8936 CPU-seconds (ngspice's and Python's, `cpu_seconds` in `char.json`; 981 decks came from the cache of earlier runs). Every corner was characterised and merged with all eight cells, and no disable group was left out. signoff's verdict on the 16 corners was SIGNOFF OPEN: it passed 448 liberty, 144 logic and 4223 of 4377 arcs items, and the 154 that failed are ebufn_2's Z items under the 'tool:' rows. No corner was released, since those items stand at every corner. The stand-in table check passed, its worst point at 0.40 of the bound (tt_n40C_1v40), and the disable check passed at all 16 corners. The run of 2026-12-24 on 30a9e75 had given the same verdicts with six cells.

`make grid PROCESS="ss ff"` ran on the working tree of 9210689 on 2026-12-25 on four cores (`taskset -c 2-5`, `JOBS=4`; five ff corners were built beside it on cores 6 and 7, and the steps after the disable check's miss ran on six) and took 67 minutes, of which the 32 corners' `char` took 13698 CPU-seconds. ss_n40C_1v40 and ss_n40C_1v60, which the kit ships, came from `make ssff-report`'s records, most of their decks from the cache. 30 of the 32 corners were characterised, merged and signed off with all eight cells. At ff_n40C_1v20 `char` stopped on fa_1's CIN, whose two capacitance methods lay 5.1% apart, and at ss_025C_1v60 the disable check's independent deck lay 2.54% from the char deck on a 1 to Z delay of -39 ps, past its 2%, which stopped the recipe as it then stood; that corner then went into the grid's dropped file and the steps after it ran again, as the recipe now does itself. Both corners stand in `signoff/pending` with their figures (design review K5). signoff's verdict on `signoff/sky130hd_grid_ssff.toml` was SIGNOFF OPEN: 270 logic, 840 of 842 liberty (the two corners' `present` items) and 7867 of 8192 arcs items passed, and the arcs items that failed are ebufn_2's Z items under the 'tool:' rows, so no corner was released. The stand-in table check passed at the 30 corners, its worst point at 0.40 of the bound (ss_085C_1v60), and so did the disable check, its worst at 0.42 (ss_n40C_1v20). `make ssff-kit` then gave the kit median at ss_100C_1v60 as 20.87% (fa_1 furthest, 27.0%) and at ff_n40C_1v95 as 10.75% (a221oi_1, 15.2%), SIGNOFF OPEN with 537 of 553 arcs items passing and the rest ebufn_2's Z items under the 'tool:' rows. `doc/grid.md` gives the figures of each corner of both runs, from `doc/runs/grid_report.py` and the runs that `doc/runs/grid_runs.json` names.

## ss and ff

`char` takes `ss:` and `ff:` corners as it takes `tt:`. An ss or ff corner takes its index grid and its header from the nearest shipped file of its own process, nearest in supply and then in temperature, and a tt corner its grid from the nearest file of any process, since the kit ships tt at 1.8 V only.

`signoff/sky130hd_ssff.toml` names the two ss and ff corners of the grid's voltages that the kit does not ship, ss_n40C_1v20 (the slowest) and ff_125C_1v80 (the leakiest), with nor4b_2, ebufn_2, the buffer and the NAND (`cells_ssff_ci.txt`), built under `build/ssff/`. `make ssff-check`, part of `make check`, builds them and runs signoff, the stand-in table check, the leakage check and the disable check on them, as on `signoff/sky130hd.toml` (design review R69). `signoff/sky130hd_ssff_kit.toml` names the kit's ss_100C_1v60 and ff_n40C_1v95 with every cell of `cells.txt`, where the kit median must hold; `make ssff-kit` builds them and runs signoff and the same three checks, and `make grid` runs it after the ss and ff grid. Each includes its locked limits file.

`make ssff-report` (not in CI) characterises `cells.txt` on the kit netlists at the kit's 14 shipped ss and ff corners of sky130_fd_sc_hd, and the extracted cells at ss_100C_1v60, ff_n40C_1v95 and ss_n40C_1v28, writes a configuration of each with `knit-corners grid-config` (`signoff/sky130hd_ssff_shipped.toml` and `signoff/sky130hd_ssff_shipped_extracted.toml`), runs signoff's reference check on both, and writes `doc/ssff.md` with `doc/runs/ssff_report.py`: the kit median of each corner, recomputed from signoff's reference table and held to signoff's figure within 0.01 percentage points, with the median size and the signed median per cell and per table kind, and the leakage of each cell on both netlist kinds at ss_n40C_1v28. A corner past its bound is then left out of its configuration, which `grid-config` writes again, and stands in `signoff/pending` with its figure.

`make ssff-report` ran on 9fabbb4 on 2026-12-25 (its extracted `char` run at ss_100C_1v60 and both signoff runs; the 14 corners' `char` records came from runs on the sources of d5622ec and c1f3298, which choose the same grid source at a shipped corner, on six cores, 72 to 167 s a corner, most decks read from the cache of earlier sessions' runs). On the kit netlists every corner held its 25%: 10.57% to 10.88% at the six ff corners (ff_n40C_1v95 10.75%), and 18.35% to 22.88% at the eight ss corners (ss_100C_1v60 20.87%), the largest at ss_n40C_1v28, where fa_1 lay furthest at 35.3% and every cell's tables are faster than the kit's, falls most (cell_fall -27.9% and fall_transition -33.0% in the signed median). On the extracted netlists the kit median was 10.37% at ss_100C_1v60, 17.74% at ff_n40C_1v95 and 16.56% at ss_n40C_1v28, past the 10% that holds at tt_025C_1v80 (6.53%), so the three corners are left out of the report's extracted configuration and stand in `signoff/pending` with their figures (design review K4). At ss_n40C_1v28 the extracted cells' leakage states lay at 0.00015 to 0.50 of the kit netlists' (a221oi_1's all-low state 52.5 aW against 38.5 fW).

`make leak-ssff` runs the `leak` study of nor4b_2 at ss and ff, and `make inversion-ssff` the inversion study at ss and ff (`knit-corners inversion --process`), each at the same points as at tt. `doc/runs/leak_processes.py` and `doc/runs/inversion_processes.py` write their figures beside tt's into `doc/leak.md` and `doc/inversion.md`.

## Sign-off

The project needs the `signoff` command installed on the machine. `make check` runs `signoff run signoff/sky130hd.toml` on the libraries it has just built. Only a last line of SIGNOFF PASS means signed off. The same configuration holds signoff's own mismatch Monte Carlo of one nor4b_2 state (the bench `signoff/benches/nor4b_2_leakage.sp`), a stretch row that gates nothing in signoff and that `make mc-check` compares with our figure.

`make standin-check` judges every table under a 'tool:' row on signoff's arcs items, at each corner of the configuration. For each such item it reads the point from signoff's `report.json`, and it adds three points that no table used: the middle of the last interval in both axes, and a point a third of the way into the first and into a middle interval in both axes. There it runs every side state of the arc with our load convention, Z's capacitance coming from its own capacitance run at that corner, and compares the table's bilinear value with the largest state within 5% or 2 ps, whichever is larger. At signoff's item of least load it also runs the bare index as the load, which must give signoff's figure within 1%, while our run must not. Where the kit ships the corner, it reads the kit's own table of that arc at the same point by bilinear interpolation and reports both runs' signed difference from it, which shows whether the kit's values follow the bare index. This difference is reported and not bounded, because it measures the kit's characterisation as well as ours. A missing or garbled kit table there fails the check. It fails on a point past the bound, on a missing or garbled library, report, item or table, and on a 'tool:' row that matches no item. Its record goes to `build/standin/sky130hd.json`.

`make standin-check-CORNER` judges one corner's tables under the 'tool:' rows at their three own points only, finding the tables in the corner's library. It reads no signoff report, so it can run in a fault's copy while signoff runs. It writes no record, so the pending gate never takes it for the whole check.

signoff's faults check plants six faults from `tests/faults/` in copies of the project: the decks at the corner temperature plus 273 and inputs ramped over the full swing (both caught by signoff's arcs check on inv_8 at tt_n40C_1v40, which costs a third of nor4b_2's build, design review R89), leakage values under the next state's `when` (the leakage check), input capacitance 20% low (`pin_cap_low`, the comparison of the two capacitance methods in `char`), ebufn_2's Z tables at the bare index (`z_bare_index`, `make standin-check-tt_n40C_1v40`), and ebufn_2's two disable edges swapped (`swapped_disable_edges`, `make disable-check-tt_025C_1v80`, whose independent deck names the edges by A's level).

`make pending` prints `signoff/pending` and fails on any row that names an accuracy check (`:arcs`, `:reference`, `knit:accuracy:`). The one exception is a 'tool:' row on arcs items that the stand-in check judged and passed on the same signoff report in the same run. `make check` runs it last.

## Runs

`char` writes `char.json` beside each corner's files: the grid source, run counts, the CPU-seconds of ngspice and of Python (`cpu_seconds`, from the process's rusage), the process-seconds of ngspice (`runs.seconds`, the wall time of every ngspice process summed, which counts time spent waiting for a core), each cell's ngspice runs, transients, simulated points and ngspice seconds (`by_cell`), the step proof, the disable runs' own step proof (`disable_step_proof`), the gmin proof, the refinement rounds of every arc, the final grid's interval centre farthest from interpolation (`worst_centre`, as a share of the specification's 5% or 2 ps), and any interval centre still missing when an index reached its cap of 25 points (`at_index_cap`). A cell with such a miss past the specification's 5% or 2 ps is not written and is named under `left_out`, except where the miss lies in a disable group, which alone goes under `left_out_groups`. Refinement is described in `doc/refinement.rst`, and the design review's findings with their tests in `doc/design_review.rst`.

A simulation or measurement that fails stops `char` with one line naming the cell, arc, state and point. The deck and its ngspice output are kept under `build/failed/`, named by the deck's cache key, and the error gives the path. A leakage operating point that ngspice reached only by its transient-op fallback is such a failure.

## Figures

From `.ci/run` on a clean clone of d6a006f with an empty HOME on two cores (`taskset -c 0,1`, `-j 2`), 2026-12-25, while the machine's other cores ran the tt grid. `make check` ran the sky130, sg13g2 and ss and ff chains two at a time, so each corner's wall seconds include another chain's share of the two cores. CPU-seconds are ngspice's and Python's, as `char` prints them (`cpu_seconds` in `char.json`). Process-seconds are the wall times of the corner's ngspice processes summed (`runs.seconds`), which count the time that a process waited for a core, so they pass the CPU-seconds where two chains overlapped (design review R92).

| Corner | Netlists | Simulated points | Transients | ngspice runs | CPU-seconds | Process-seconds | Wall seconds |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | kit | 9661 | 16640 | 580 | 449 | 873 | 448 |
| tt_n40C_1v40 | kit | 13459 | 22501 | 735 | 589 | 1052 | 536 |
| tt_125C_1v80 | kit | 9619 | 16230 | 572 | 453 | 449 | 233 |
| tt_025C_1v80 | extracted, eight cells | 8449 | 14491 | 552 | 428 | 427 | 221 |
| typ_1p20V_25C | sg13g2, five cells | 5183 | 8285 | 280 | 191 | 379 | 195 |
| typ_1p08V_m40C | sg13g2, five cells | 3952 | 7019 | 258 | 151 | 294 | 152 |
| typ_1p20V_125C | sg13g2, five cells | 6010 | 9293 | 306 | 208 | 396 | 204 |
| ss_n40C_1v20 | kit, four cells | 2253 | 3857 | 182 | 82 | 159 | 86 |
| ff_125C_1v80 | kit, four cells | 4217 | 6522 | 196 | 129 | 251 | 130 |

Simulated points are the table points of every state that ran, with the screening points, interval centres, edge middles, the step proofs and the left-out states' nine centres. The two input capacitance methods were at most 3.21%, 3.07% and 3.19% apart at the three sky130 corners (fa_1's CIN each time), 1.71% on the extracted netlists (a221oi_1's A2), 1.44%, 2.31% and 0.21% at the sg13g2 corners, and 1.60% and 0.62% at ss_n40C_1v20 and ff_125C_1v80 (ebufn_2's TE_B).

signoff passed 785 of 820 arcs items on the kit netlists, 260 of 274 on the extracted ones, 297 of 318 on sg13g2 and 166 of 187 at the ss and ff corners. Those that failed are ebufn_2's and sg13g2_ebufn_2's Z delay and slew items at the bare index, open under their 'tool:' rows, and every other check passed or had nothing to judge; the verdict was SIGNOFF OPEN on all four. The kit median error was 9.69% at tt_025C_1v80 on the kit netlists, 6.53% on the eight extracted cells and 4.93% at typ_1p20V_25C on the sg13g2 sample; the kit ships neither ss_n40C_1v20 nor ff_125C_1v80. The six faults were caught in 101 s. The stand-in table check's worst point was 0.40 of the bound on the kit netlists (tt_n40C_1v40), 0.26 on the extracted ones, 0.32 on sg13g2 (typ_1p20V_25C) and 0.17 at the ss and ff corners. The leakage check passed 456, 152, 168 and 104 groups. The disable check's worst point was 0.20, 0.29 and 0.12 of the bound at the three sky130 corners, 0.29 on the extracted netlists, 0.28, 0.30 and 0.28 at the sg13g2 corners, and 0.42 and 0.17 at ss_n40C_1v20 and ff_125C_1v80. The timed-path check passed 56 paths, the worst +3.55% (tt_125C_1v80, select_positive). The `leak` study of sg13g2_nor4_2 at -40, 25, 85 and 125 C confirmed 84 crossovers, with KCL at 0.21 of its bound at worst and up to 49% of the supply nodes' current flowing through gates (A&B&C&!D at -40 C). The fit playback's worst point was 0.004 of its bound (inv_8's A at 105 C).

The three-state cells' own kit medians, from `knit-corners histograms` on the same run's reference tables, were 11.9% for ebufn_2 on the kit netlists (540 entries, signed median -11.9%), 10.9% on the extracted ones (432 entries) and 5.7% for sg13g2_ebufn_2 (1584 entries, signed median -1.4%). On sky130 the kit's Z tables follow a run with the bare index as the external load, while ours are simulated at the index less Z's capacitance, so a kit median on a three-state cell measures that difference of convention as well as the model (design review R91).

`knit_corners.citime` read the whole run from its control group: 30.0 minutes of wall time and 56.7 CPU-minutes, within the 50 wall-minutes and 80 CPU-minutes past which the CI sample shrinks. The clean-clone run of c1f3298, before the ss and ff sample entered CI, took 28.5 minutes and 53.8 CPU-minutes on the same cores, and that of 9210689, the first with it, 31.9 and 59.8 while the ss and ff grid ran on the other cores, so the sample costs about 1.5 to 3.4 wall-minutes and 2.9 to 6.0 CPU-minutes. The same tree's earlier clean-clone runs took 54.5 to 69.9 minutes on hosts where other runs shared the cores (design review R92).

The checks added between 30a9e75 and ed69895, timed on the clean clone of ed69895 on cores 0 and 1 with an empty ngspice cache, when the extracted library still held all eight cells:

| Check | Result in the CI run | Seconds |
|---|---|---|
| mapping (four libraries) | each maps to a221oi_1 1, inv_8 9, mux2i_1 1, nand2_1 9, nor4b_2 2, equivalent to the RTL, no warning | 6 |
| timed paths (56 paths) | worst +3.16% at tt_025C_1v80, -3.24% at tt_n40C_1v40, +3.55% at tt_125C_1v80, +3.07% extracted; SDF read back within 0.00012 ps (`doc/paths.md`) | 73 |
| Monte Carlo (`make mc-check`) | nor4b_2's threshold sigma 23.38 mV against 19.95 mV from the kit's spreads (ratio 1.172 within 0.802 to 1.197); mismatch U of !A&!B&!C&D_N at 25 C 0.1242 against signoff's 0.1061, 0.0182 apart within 0.0375 | 44 |
| signoff's Monte Carlo row (50 samples, inside `make signoff`) | 0.1061 | 39 |

