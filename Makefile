VENV = .venv
PYTHON = $(VENV)/bin/python
JOBS ?= $(shell nproc)
CELLS ?= cells.txt
BUILD ?= build

# Run the package from this tree, so that a fault patched into a copy is the code that runs
KNIT = PYTHONPATH=src $(PYTHON) -m knit_corners.cli

CORNERS = tt_025C_1v80 tt_n40C_1v40 tt_125C_1v80
# the release run's grid: 1.2 V to 1.8 V by -40 C to 125 C, as knit-corners gaps lists it, at each
# process of PROCESS
PROCESS ?= tt ss ff
GRID_tt = tt_n40C_1v20 tt_025C_1v20 tt_085C_1v20 tt_125C_1v20 tt_n40C_1v40 tt_025C_1v40 tt_085C_1v40 tt_125C_1v40 \
       tt_n40C_1v60 tt_025C_1v60 tt_085C_1v60 tt_125C_1v60 tt_n40C_1v80 tt_025C_1v80 tt_085C_1v80 tt_125C_1v80
GRID_ROUNDS = 3
corner_tt_n40C_1v20 = tt:1.20V:-40C
corner_tt_025C_1v20 = tt:1.20V:25C
corner_tt_085C_1v20 = tt:1.20V:85C
corner_tt_125C_1v20 = tt:1.20V:125C
corner_tt_n40C_1v40 = tt:1.40V:-40C
corner_tt_025C_1v40 = tt:1.40V:25C
corner_tt_085C_1v40 = tt:1.40V:85C
corner_tt_125C_1v40 = tt:1.40V:125C
corner_tt_n40C_1v60 = tt:1.60V:-40C
corner_tt_025C_1v60 = tt:1.60V:25C
corner_tt_085C_1v60 = tt:1.60V:85C
corner_tt_125C_1v60 = tt:1.60V:125C
corner_tt_n40C_1v80 = tt:1.80V:-40C
corner_tt_025C_1v80 = tt:1.80V:25C
corner_tt_085C_1v80 = tt:1.80V:85C
corner_tt_125C_1v80 = tt:1.80V:125C

SOURCES = $(wildcard src/knit_corners/*.py src/knit_corners/*/*.py src/knit_corners/decks/*.sp)
LIBRARIES = $(foreach corner,$(CORNERS),$(BUILD)/kit/lib/sky130_fd_sc_hd__$(corner).lib)
CELL_NAMES = $(shell sed -e 's/\#.*//' $(CELLS))
EXTRACTED_CELLS ?= cells_extracted.txt
EXTRACTED_NAMES = $(shell sed -e 's/\#.*//' $(EXTRACTED_CELLS))

.PHONY: all char libs signoff signoff-extracted standin-extracted leakage-extracted histograms extract check test \
	pending standin-check disable-check leak leakage-check inversion inversion-check vth grid samples bench clean \
	mapping paths mc-check mc sg13g2-libs signoff-sg13g2 leakage-sg13g2 disable-sg13g2 mapping-sg13g2 \
	leak-sg13g2 sg13g2-check grid-sg13g2 standin-sg13g2 check-sky130 check-sg13g2 leak-settle \
	ssff-libs signoff-ssff standin-ssff leakage-ssff disable-ssff ssff-check ssff-report ssff-kit check-ssff \
	leak-ssff inversion-ssff
GRID_SUPPLIES = 1v20 1v40 1v60 1v80
GRID_TEMPS = n40 025 085 125
grid_volts_1v20 = 1.20
grid_volts_1v40 = 1.40
grid_volts_1v60 = 1.60
grid_volts_1v80 = 1.80
grid_temp_n40 = -40
grid_temp_025 = 25
grid_temp_085 = 85
grid_temp_125 = 125
$(foreach process,ss ff,$(eval GRID_$(process) = $(foreach volts,$(GRID_SUPPLIES),$(foreach temp,$(GRID_TEMPS),\
	$(process)_$(temp)C_$(volts)))))
$(foreach process,ss ff,$(foreach volts,$(GRID_SUPPLIES),$(foreach temp,$(GRID_TEMPS),\
	$(eval corner_$(process)_$(temp)C_$(volts) = $(process):$(grid_volts_$(volts))V:$(grid_temp_$(temp))C))))
.SECONDARY: $(foreach corner,$(GRID_tt) $(GRID_ss) $(GRID_ff),$(BUILD)/kit/$(corner)/char.json) \
	$(BUILD)/extracted/tt_025C_1v80/char.json

all: libs

# PACKAGE
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

# MAIN JOB
char: $(BUILD)/kit/lib/sky130_fd_sc_hd__tt_n40C_1v40.lib

libs: $(LIBRARIES)

$(BUILD)/kit/%/char.json: $(CELLS) $(SOURCES) $(VENV)/installed
	$(KNIT) char --corner $(corner_$*) --cells $(CELLS) --out $(BUILD) -j $(JOBS)

$(BUILD)/kit/lib/sky130_fd_sc_hd__%.lib: $(BUILD)/kit/%/char.json signoff/pending
	$(KNIT) merge $(foreach cell,$(CELL_NAMES),$(BUILD)/kit/$*/$(cell).lib) --record $< --pending signoff/pending --configuration sky130hd -o $@

# EXTRACTED NETLISTS
# Magic's C-only extraction of each cell's layout, in the kit netlist's port order
EXTRACTED = $(foreach cell,$(EXTRACTED_NAMES),$(BUILD)/extracted/$(cell).spice)
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

extract: $(EXTRACTED)

$(BUILD)/extracted/%.spice: extract/extract_cell.tcl $(VENV)/installed
	mkdir -p $(BUILD)/extracted
	CELL=$* OUT=$@ $(MAGIC) extract/extract_cell.tcl < /dev/null > $(BUILD)/extracted/$*.log 2>&1 \
		|| { tail -5 $(BUILD)/extracted/$*.log; exit 1; }
	$(KNIT) extract-ports $@

$(BUILD)/extracted/%/char.json: $(EXTRACTED) $(EXTRACTED_CELLS) $(SOURCES) $(VENV)/installed
	$(KNIT) char --netlist extracted --corner $(corner_$*) --cells $(EXTRACTED_CELLS) --out $(BUILD) -j $(JOBS)

$(BUILD)/extracted/lib/sky130_fd_sc_hd__%.lib: $(BUILD)/extracted/%/char.json signoff/pending
	$(KNIT) merge $(foreach cell,$(EXTRACTED_NAMES),$(BUILD)/extracted/$*/$(cell).lib) --record $< --pending signoff/pending \
		--configuration sky130hd_extracted -o $@

signoff-extracted: $(BUILD)/extracted/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	signoff run signoff/sky130hd_extracted.toml

# The stand-in table check and the leakage check on the extracted netlists
standin-extracted: $(VENV)/installed
	$(KNIT) standin-check signoff/sky130hd_extracted.toml --pending signoff/pending \
		--report $(BUILD)/signoff/sky130hd_extracted/report.json --record $(BUILD)/standin/sky130hd_extracted.json \
		-j $(JOBS)

leakage-extracted: $(BUILD)/extracted/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	$(KNIT) leakage-check --netlist extracted $(BUILD)/extracted/tt_025C_1v80/char.json $< --build $(BUILD) -j $(JOBS)

# Per-cell error histograms against the kit's tables, from both configurations' signoff runs
histograms: $(VENV)/installed
	$(KNIT) histograms $(BUILD)/signoff/sky130hd/models/reference.tt_025C_1v80.csv \
		$(BUILD)/signoff/sky130hd_extracted/models/reference.tt_025C_1v80.csv --out $(BUILD)/histograms

# SG13G2_STDCELL
# The same method on ihp-sg13g2 under a build folder of its own: CI's sample of five cells
# (cells_sg13g2_ci.txt) at the three corners of signoff/sg13g2.toml, and make grid-sg13g2 with all
# eight of cells_sg13g2.txt
SG13G2 = --kit ihp-sg13g2
SG13G2_BUILD ?= $(BUILD)/sg13g2
SG13G2_CELLS ?= cells_sg13g2_ci.txt
SG13G2_CONFIGURATION ?= sg13g2
SG13G2_CORNERS = typ_1p20V_25C typ_1p08V_m40C typ_1p20V_125C
corner_typ_1p20V_25C = tt:1.20V:25C
corner_typ_1p08V_m40C = tt:1.08V:-40C
corner_typ_1p20V_125C = tt:1.20V:125C
SG13G2_CELL_NAMES = $(shell sed -e 's/\#.*//' $(SG13G2_CELLS))
SG13G2_LIBRARIES = $(foreach corner,$(SG13G2_CORNERS),$(SG13G2_BUILD)/kit/lib/sg13g2_stdcell_$(corner).lib)
.SECONDARY: $(foreach corner,$(SG13G2_CORNERS),$(SG13G2_BUILD)/kit/$(corner)/char.json)

sg13g2-libs: $(SG13G2_LIBRARIES)

$(SG13G2_BUILD)/kit/%/char.json: $(SG13G2_CELLS) $(SOURCES) $(VENV)/installed
	$(KNIT) char $(SG13G2) --corner $(corner_$*) --cells $(SG13G2_CELLS) --out $(SG13G2_BUILD) -j $(JOBS)

$(SG13G2_BUILD)/kit/lib/sg13g2_stdcell_%.lib: $(SG13G2_BUILD)/kit/%/char.json signoff/pending
	$(KNIT) merge $(foreach cell,$(SG13G2_CELL_NAMES),$(SG13G2_BUILD)/kit/$*/$(cell).lib) --record $< \
		--pending signoff/pending --configuration $(SG13G2_CONFIGURATION) -o $@

signoff-sg13g2: sg13g2-libs
	signoff run signoff/sg13g2.toml

leakage-sg13g2: sg13g2-libs
	$(KNIT) leakage-check $(SG13G2) $(foreach corner,$(SG13G2_CORNERS),$(SG13G2_BUILD)/kit/$(corner)/char.json) \
		$(SG13G2_LIBRARIES) --build $(SG13G2_BUILD) -j $(JOBS)

disable-sg13g2: sg13g2-libs
	$(KNIT) disable-check $(SG13G2) signoff/$(SG13G2_CONFIGURATION).toml --pending signoff/pending \
		--record $(SG13G2_BUILD)/disable/check.json --build $(SG13G2_BUILD) -j $(JOBS)

# sg13g2_ebufn_2's tables under the 'tool:' rows, as on sky130
standin-sg13g2: $(VENV)/installed
	$(KNIT) standin-check $(SG13G2) signoff/$(SG13G2_CONFIGURATION).toml --pending signoff/pending \
		--report $(BUILD)/signoff/$(SG13G2_CONFIGURATION)/report.json \
		--record $(BUILD)/standin/$(SG13G2_CONFIGURATION).json --build $(SG13G2_BUILD) -j $(JOBS)

mapping-sg13g2: sg13g2-libs
	$(KNIT) mapping $(SG13G2) signoff/$(SG13G2_CONFIGURATION).toml --record $(SG13G2_BUILD)/mapping/check.json \
		--build $(SG13G2_BUILD)

# The terminal split with gate current: channel, gate and junction parts of each supply, KCL held
leak-sg13g2: $(VENV)/installed
	$(KNIT) leak $(SG13G2) --cell sg13g2_nor4_2 --vdd 1.2 --temps -40,25,85,125 --out $(SG13G2_BUILD)/leak \
		--build $(SG13G2_BUILD) -j $(JOBS)

sg13g2-check: signoff-sg13g2 standin-sg13g2 leakage-sg13g2 disable-sg13g2 mapping-sg13g2 leak-sg13g2

# All eight cells at the three corners with the same checks, and signoff on the configuration
# written from the libraries that exist
grid-sg13g2: $(VENV)/installed
	mkdir -p $(BUILD)/sg13g2_grid
	$(MAKE) --no-print-directory sg13g2-libs SG13G2_CELLS=cells_sg13g2.txt SG13G2_BUILD=$(BUILD)/sg13g2_grid \
		SG13G2_CONFIGURATION=sg13g2_grid
	$(KNIT) grid-config $(SG13G2_CORNERS) --libraries $(BUILD)/sg13g2_grid/kit/lib --logs $(BUILD)/sg13g2_grid \
		--records $(BUILD)/sg13g2_grid/kit --dropped $(BUILD)/sg13g2_grid/dropped.json --cells cells_sg13g2.txt \
		--include signoff/sg13g2.limits.toml -o signoff/sg13g2_grid.toml
	signoff run signoff/sg13g2_grid.toml
	$(MAKE) --no-print-directory standin-sg13g2 leakage-sg13g2 disable-sg13g2 mapping-sg13g2 SG13G2_CELLS=cells_sg13g2.txt \
		SG13G2_BUILD=$(BUILD)/sg13g2_grid SG13G2_CONFIGURATION=sg13g2_grid

# SS AND FF
# CI's sample at the two ss and ff corners that the kit does not ship (architecture, CI sample), under a
# build folder of its own, since make grid characterises every cell at the same corners
SSFF_BUILD ?= $(BUILD)/ssff
SSFF_CELLS ?= cells_ssff_ci.txt
SSFF_CORNERS = ss_n40C_1v20 ff_125C_1v80
SSFF_CELL_NAMES = $(shell sed -e 's/\#.*//' $(SSFF_CELLS))
SSFF_LIBRARIES = $(foreach corner,$(SSFF_CORNERS),$(SSFF_BUILD)/kit/lib/sky130_fd_sc_hd__$(corner).lib)
corner_ss_n40C_1v20 = ss:1.20V:-40C
corner_ff_125C_1v80 = ff:1.80V:125C
.SECONDARY: $(foreach corner,$(SSFF_CORNERS),$(SSFF_BUILD)/kit/$(corner)/char.json)

ssff-libs: $(SSFF_LIBRARIES)

$(SSFF_BUILD)/kit/%/char.json: $(SSFF_CELLS) $(SOURCES) $(VENV)/installed
	$(KNIT) char --corner $(corner_$*) --cells $(SSFF_CELLS) --out $(SSFF_BUILD) -j $(JOBS)

$(SSFF_BUILD)/kit/lib/sky130_fd_sc_hd__%.lib: $(SSFF_BUILD)/kit/%/char.json signoff/pending
	$(KNIT) merge $(foreach cell,$(SSFF_CELL_NAMES),$(SSFF_BUILD)/kit/$*/$(cell).lib) --record $< \
		--pending signoff/pending --configuration sky130hd_ssff -o $@

signoff-ssff: ssff-libs
	signoff run signoff/sky130hd_ssff.toml

# The stand-in, leakage and disable checks as on signoff/sky130hd.toml (design review R69)
standin-ssff: $(VENV)/installed
	$(KNIT) standin-check signoff/sky130hd_ssff.toml --pending signoff/pending \
		--report $(BUILD)/signoff/sky130hd_ssff/report.json --record $(BUILD)/standin/sky130hd_ssff.json \
		--build $(SSFF_BUILD) -j $(JOBS)

leakage-ssff: ssff-libs
	$(KNIT) leakage-check $(foreach corner,$(SSFF_CORNERS),$(SSFF_BUILD)/kit/$(corner)/char.json) \
		$(SSFF_LIBRARIES) --build $(SSFF_BUILD) -j $(JOBS)

disable-ssff: ssff-libs
	$(KNIT) disable-check signoff/sky130hd_ssff.toml --pending signoff/pending \
		--record $(SSFF_BUILD)/disable/check.json --build $(SSFF_BUILD) -j $(JOBS)

ssff-check: signoff-ssff standin-ssff leakage-ssff disable-ssff

# The kit's ss_100C_1v60 and ff_n40C_1v95 with every cell, where the kit median must hold, with the same
# checks; make grid runs it, CI does not
SSFF_KIT = ss_100C_1v60 ff_n40C_1v95
ssff-kit: $(foreach corner,$(SSFF_KIT),$(BUILD)/kit/lib/sky130_fd_sc_hd__$(corner).lib)
	signoff run signoff/sky130hd_ssff_kit.toml; status=$$?; [ $$status -le 1 ] || exit $$status
	$(KNIT) standin-check signoff/sky130hd_ssff_kit.toml --pending signoff/pending \
		--report $(BUILD)/signoff/sky130hd_ssff_kit/report.json --record $(BUILD)/standin/sky130hd_ssff_kit.json -j $(JOBS)
	$(KNIT) leakage-check $(foreach corner,$(SSFF_KIT),$(BUILD)/kit/$(corner)/char.json) \
		$(foreach corner,$(SSFF_KIT),$(BUILD)/kit/lib/sky130_fd_sc_hd__$(corner).lib) -j $(JOBS)
	$(KNIT) disable-check signoff/sky130hd_ssff_kit.toml --pending signoff/pending \
		--record $(BUILD)/disable/ssff_kit.json -j $(JOBS)

# The kit's 14 shipped ss and ff corners of sky130_fd_sc_hd: every cell on the kit netlists, and on the
# extracted ones at the two corners of signoff/sky130hd_ssff_kit.toml and the shipped corner closest to
# its bound; signoff's reference check on each, and doc/ssff.md from them (not in CI)
SSFF_SHIPPED = ss_n40C_1v28 ss_n40C_1v35 ss_n40C_1v40 ss_n40C_1v44 ss_n40C_1v60 ss_n40C_1v76 ss_100C_1v40 \
	ss_100C_1v60 ff_n40C_1v56 ff_n40C_1v65 ff_n40C_1v76 ff_n40C_1v95 ff_100C_1v65 ff_100C_1v95
SSFF_EXTRACTED = ss_100C_1v60 ff_n40C_1v95 ss_n40C_1v28
corner_ss_n40C_1v28 = ss:1.28V:-40C
corner_ss_n40C_1v35 = ss:1.35V:-40C
corner_ss_n40C_1v40 = ss:1.40V:-40C
corner_ss_n40C_1v44 = ss:1.44V:-40C
corner_ss_n40C_1v60 = ss:1.60V:-40C
corner_ss_n40C_1v76 = ss:1.76V:-40C
corner_ss_100C_1v40 = ss:1.40V:100C
corner_ss_100C_1v60 = ss:1.60V:100C
corner_ff_n40C_1v56 = ff:1.56V:-40C
corner_ff_n40C_1v65 = ff:1.65V:-40C
corner_ff_n40C_1v76 = ff:1.76V:-40C
corner_ff_n40C_1v95 = ff:1.95V:-40C
corner_ff_100C_1v65 = ff:1.65V:100C
corner_ff_100C_1v95 = ff:1.95V:100C
.SECONDARY: $(foreach corner,$(SSFF_SHIPPED),$(BUILD)/kit/$(corner)/char.json) \
	$(foreach corner,$(SSFF_EXTRACTED),$(BUILD)/extracted/$(corner)/char.json)

# The report's configurations, written again without the corners past their bound, which then stand in
# signoff/pending with their figure
SSFF_SHIPPED_CONFIG = $(KNIT) grid-config $(SSFF_SHIPPED) --libraries $(BUILD)/kit/lib --logs $(BUILD)/ssff_report \
	--records $(BUILD)/kit --dropped $(BUILD)/ssff_report/sky130hd_ssff_shipped.json --cells $(CELLS) \
	--include signoff/sky130hd_ssff_kit.limits.toml -o signoff/sky130hd_ssff_shipped.toml
SSFF_EXTRACTED_CONFIG = $(KNIT) grid-config $(SSFF_EXTRACTED) --libraries $(BUILD)/extracted/lib \
	--logs $(BUILD)/ssff_report --records $(BUILD)/extracted \
	--dropped $(BUILD)/ssff_report/sky130hd_ssff_shipped_extracted.json --cells $(EXTRACTED_CELLS) \
	--include signoff/sky130hd_ssff_kit.limits.toml --extracted "$(BUILD)/extracted/{cell}.spice" \
	-o signoff/sky130hd_ssff_shipped_extracted.toml
ssff-report: $(VENV)/installed $(EXTRACTED)
	mkdir -p $(BUILD)/ssff_report
	$(MAKE) --no-print-directory $(foreach corner,$(SSFF_SHIPPED),$(BUILD)/kit/lib/sky130_fd_sc_hd__$(corner).lib) \
		$(foreach corner,$(SSFF_EXTRACTED),$(BUILD)/extracted/lib/sky130_fd_sc_hd__$(corner).lib)
	rm -f $(BUILD)/ssff_report/*.json
	$(SSFF_SHIPPED_CONFIG)
	$(SSFF_EXTRACTED_CONFIG)
	signoff run signoff/sky130hd_ssff_shipped.toml --only reference; [ $$? -le 1 ]
	signoff run signoff/sky130hd_ssff_shipped_extracted.toml --only reference; [ $$? -le 1 ]
	PYTHONPATH=src $(PYTHON) doc/runs/ssff_report.py $$(git rev-parse --short HEAD) sky130hd_ssff_shipped \
		sky130hd_ssff_shipped_extracted $(BUILD)/kit $(BUILD)/extracted ss_n40C_1v28 doc/ssff.md $(BUILD)/ssff_report
	$(SSFF_SHIPPED_CONFIG)
	$(SSFF_EXTRACTED_CONFIG)

# FAULT BUILDS
# fault-CELL-CORNER, CELL without its sky130_fd_sc_hd__ prefix: one cell again at one corner, then
# the corner's library merged again. Not phony, because make applies no pattern rule to a phony target
fault_cell = $(firstword $(subst -, ,$*))
fault_corner = $(lastword $(subst -, ,$*))
fault-%: $(VENV)/installed
	echo sky130_fd_sc_hd__$(fault_cell) > $(BUILD)/fault_cells.txt
	$(KNIT) char --corner $(corner_$(fault_corner)) --cells $(BUILD)/fault_cells.txt --out $(BUILD) -j $(JOBS)
	$(KNIT) merge $(foreach cell,$(CELL_NAMES),$(BUILD)/kit/$(fault_corner)/$(cell).lib) \
		--record $(BUILD)/kit/$(fault_corner)/char.json --pending signoff/pending --configuration sky130hd \
		-o $(BUILD)/kit/lib/sky130_fd_sc_hd__$(fault_corner).lib

# CHECKS
test: $(VENV)/installed
	$(PYTHON) -m pytest -q

# A 'tool:' row on arcs items stands only where this run's stand-in table check judged it and passed
pending: $(VENV)/installed
	$(PYTHON) -m knit_corners.pending signoff/pending --standin $(BUILD)/standin/sky130hd.json \
		--report $(BUILD)/signoff/sky130hd/report.json --standin $(BUILD)/standin/sky130hd_extracted.json \
		--report $(BUILD)/signoff/sky130hd_extracted/report.json --standin $(BUILD)/standin/sg13g2.json \
		--report $(BUILD)/signoff/sg13g2/report.json --standin $(BUILD)/standin/sky130hd_ssff.json \
		--report $(BUILD)/signoff/sky130hd_ssff/report.json

signoff: libs
	signoff run signoff/sky130hd.toml

# The tables under 'tool:' rows on arcs items, against direct runs at signoff's points and our own
standin-check: $(VENV)/installed
	$(KNIT) standin-check signoff/sky130hd.toml --pending signoff/pending \
		--report $(BUILD)/signoff/sky130hd/report.json --record $(BUILD)/standin/sky130hd.json -j $(JOBS)

# One corner's tables under 'tool:' rows at their own points, which needs no signoff report, as in
# a fault's copy; it writes no record, so the pending gate never reads it
standin-check-%: $(VENV)/installed
	$(KNIT) standin-check signoff/sky130hd.toml --pending signoff/pending --own-points $* -j $(JOBS)

# Both disable edges at slews that no table used, on both netlist kinds, and one point by an
# independent deck
disable-check: libs $(BUILD)/extracted/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	$(KNIT) disable-check signoff/sky130hd.toml signoff/sky130hd_extracted.toml --pending signoff/pending \
		--record $(BUILD)/disable/check.json -j $(JOBS)

# One corner of the kit netlists' libraries as they stand, so that a fault's copy rebuilds nothing else
disable-check-%: $(VENV)/installed
	$(KNIT) disable-check signoff/sky130hd.toml --pending signoff/pending --corner $* \
		--record $(BUILD)/disable/$*.json -j $(JOBS)

# Every leakage_power group of the per-cell and merged libraries against the leak deck
leakage-check: libs
	$(KNIT) leakage-check $(foreach corner,$(CORNERS),$(BUILD)/kit/$(corner)/char.json) $(LIBRARIES) -j $(JOBS)

# One corner as it stands, so that a fault's copy rebuilds nothing else
leakage-check-%: $(VENV)/installed
	$(KNIT) leakage-check $(BUILD)/kit/$*/char.json -j $(JOBS)

# The small design mapped onto every library, proved equivalent to its RTL and timed
mapping: libs $(BUILD)/extracted/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	$(KNIT) mapping signoff/sky130hd.toml signoff/sky130hd_extracted.toml --record $(BUILD)/mapping/check.json

# Whole chains timed by OpenSTA against the same chains of transistor netlists in ngspice
paths: libs $(BUILD)/extracted/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	$(KNIT) paths signoff/sky130hd.toml signoff/sky130hd_extracted.toml --record $(BUILD)/paths/check.json \
		-j $(JOBS)

# Monte Carlo leakage uncertainty of nor4b_2 under each variation; the process run holds its
# threshold spread to the kit's, and the mismatch run one state to signoff's own Monte Carlo
MC_CHECK = $(KNIT) mc --cell sky130_fd_sc_hd__nor4b_2 --samples 50 --seed 1 --temps 25,110 --out $(BUILD)/mc_check \
	--build $(BUILD) -j $(JOBS)
mc-check: $(VENV)/installed
	$(MC_CHECK) --variation process
	$(MC_CHECK) --variation mismatch --signoff-config signoff/sky130hd.toml --signoff-row nor4b_2_leakage_u \
		--signoff-state '!A&!B&!C&D_N'
	$(MC_CHECK) --variation both

# The three cells at 200 samples under each variation, which doc/mc.md reports
MC_CELLS = sky130_fd_sc_hd__nor4b_2 sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__a221oi_1
mc: $(VENV)/installed
	mkdir -p $(BUILD)/mc
	for cell in $(MC_CELLS); do for variation in process mismatch both; do \
		$(KNIT) mc --cell $$cell --samples 200 --seed 1 --temps 25,110 --variation $$variation --out $(BUILD)/mc \
			--build $(BUILD) -j $(JOBS) > $(BUILD)/mc/$$cell.$$variation.log 2>&1 \
			|| { tail -5 $(BUILD)/mc/$$cell.$$variation.log; exit 1; }; \
	done; done

# STUDIES
leak: $(VENV)/installed
	$(KNIT) leak --cell sky130_fd_sc_hd__nor4b_2 --temps -40:125:5 --out $(BUILD)/leak -j $(JOBS)

# The inversion study on two cells at the grid's ends; it fails without a flip confirmed by the
# runs either side of it, or with one unconfirmed
inversion-check: $(VENV)/installed
	printf 'sky130_fd_sc_hd__inv_8\nsky130_fd_sc_hd__nor4b_2\n' > $(BUILD)/inversion_cells.txt
	$(KNIT) inversion --vdd 1.2,1.8 --temps -40,125 --cells $(BUILD)/inversion_cells.txt --least-flips 1 \
		--out $(BUILD)/inversion_check -j $(JOBS)

# The whole study on the six cells, which doc/inversion.md reports
inversion: $(VENV)/installed
	$(KNIT) inversion --vdd 1.2,1.4,1.6,1.8 --temps -40,25,85,125 --cells $(CELLS) --out $(BUILD)/inversion -j $(JOBS)

# The leakage and inversion studies at ss and ff, which doc/leak.md and doc/inversion.md give beside tt
leak-ssff: $(VENV)/installed
	for process in ss ff; do \
		$(KNIT) leak --process $$process --cell sky130_fd_sc_hd__nor4b_2 --temps -40:125:5 --out $(BUILD)/leak_$$process \
			-j $(JOBS) > $(BUILD)/leak_$$process.log 2>&1 || { tail -5 $(BUILD)/leak_$$process.log; exit 1; }; \
	done

inversion-ssff: $(VENV)/installed
	for process in ss ff; do \
		$(KNIT) inversion --process $$process --vdd 1.2,1.4,1.6,1.8 --temps -40,25,85,125 --cells $(CELLS) \
			--out $(BUILD)/inversion_$$process -j $(JOBS) > $(BUILD)/inversion_$$process.log 2>&1 \
			|| { tail -5 $(BUILD)/inversion_$$process.log; exit 1; }; \
	done

# Thresholds over temperature, the linear law's fit against the model's own thresholds, and the
# fit playback gate on inv_8 at the held-out temperatures
vth: $(VENV)/installed
	$(KNIT) vth --out $(BUILD)/vth -j $(JOBS)

# The sky130 and sg13g2 chains share no file, so they run side by side and fill each other's
# single-threaded stretches; each runs its own targets in order, and the pending gate reads both
check: test
	$(MAKE) -j2 --no-print-directory check-sky130 check-sg13g2 check-ssff
	$(MAKE) --no-print-directory pending

check-sky130:
	$(MAKE) -j1 --no-print-directory signoff standin-check leakage-check signoff-extracted standin-extracted \
		leakage-extracted disable-check mapping paths mc-check histograms leak inversion-check vth

check-sg13g2:
	$(MAKE) -j1 --no-print-directory sg13g2-check

check-ssff:
	$(MAKE) -j1 --no-print-directory ssff-check

# RELEASE RUN
# Every grid corner characterised and merged, each with its log; a corner whose char or merge
# failed has no library. The configuration is written from the libraries that exist, signoff runs
# on it, and a corner with an item that failed under no pending row is dropped and signoff runs
# again, at most GRID_ROUNDS times. A timing group that char left out of a corner gets its own
# row. The stand-in table check judges the 'tool:' rows' tables and the disable check the disable
# groups at every corner, and a corner's library is released only where its own items all passed
# $(1): the configuration's corners; $(2): those to characterise; $(3): the configuration's name; $(4): its
# locked limits
define grid_run
	mkdir -p $(BUILD)/$(3)
	rm -f $(BUILD)/$(3)/dropped.json
	for corner in $(2); do \
		$(MAKE) --no-print-directory $(BUILD)/kit/lib/sky130_fd_sc_hd__$$corner.lib > $(BUILD)/$(3)/$$corner.log 2>&1 \
			|| echo "$$corner: char or merge failed, see $(BUILD)/$(3)/$$corner.log"; \
	done
	round=0; while :; do \
		round=$$((round + 1)); \
		[ $$round -le $(GRID_ROUNDS) ] || { echo "grid: corners still dropped after $(GRID_ROUNDS) rounds"; exit 1; }; \
		$(KNIT) grid-config $(1) --libraries $(BUILD)/kit/lib --logs $(BUILD)/$(3) --records $(BUILD)/kit \
			--dropped $(BUILD)/$(3)/dropped.json --cells $(CELLS) --include $(4) -o signoff/$(3).toml || exit 1; \
		signoff run signoff/$(3).toml; status=$$?; [ $$status -le 1 ] || exit $$status; \
		$(KNIT) grid-release --configuration signoff/$(3).toml --report $(BUILD)/signoff/$(3)/report.json \
			--dropped $(BUILD)/$(3)/dropped.json --libraries $(BUILD)/kit/lib --out $(BUILD)/kit/release; status=$$?; \
		[ $$status -eq 3 ] && continue; [ $$status -eq 0 ] || exit $$status; \
		$(KNIT) standin-check signoff/$(3).toml --pending signoff/pending \
			--report $(BUILD)/signoff/$(3)/report.json --record $(BUILD)/standin/$(3).json -j $(JOBS) || exit 1; \
		$(KNIT) disable-check signoff/$(3).toml --pending signoff/pending --record $(BUILD)/disable/$(3).json \
			-j $(JOBS) && break; \
		$(KNIT) grid-drop-disable --record $(BUILD)/disable/$(3).json --configuration signoff/$(3).toml \
			--dropped $(BUILD)/$(3)/dropped.json; status=$$?; [ $$status -eq 3 ] || exit 1; \
	done
endef

# tt in signoff/sky130hd_grid.toml; ss and ff in signoff/sky130hd_grid_ssff.toml, where a process left out
# of PROCESS leaves its corners without a library, each under a row of its own. A corner where the disable
# check misses is dropped like one with a failed signoff item, and the round runs again (design review K5)
GRID_SELECTED = $(foreach process,$(filter ss ff,$(PROCESS)),$(GRID_$(process)))
grid: $(VENV)/installed
ifneq ($(filter tt,$(PROCESS)),)
	$(call grid_run,$(GRID_tt),$(GRID_tt),sky130hd_grid,signoff/sky130hd.limits.toml)
endif
ifneq ($(filter ss ff,$(PROCESS)),)
	$(call grid_run,$(GRID_ss) $(GRID_ff),$(GRID_SELECTED),sky130hd_grid_ssff,signoff/sky130hd_ssff.limits.toml)
	$(MAKE) --no-print-directory ssff-kit
endif

# Small Liberty samples: inv_8 as char wrote it, with a first comment line giving the command and date
SAMPLES = $(foreach corner,tt_n40C_1v20 tt_125C_1v80,doc/samples/sky130_fd_sc_hd__inv_8__$(corner).lib)
samples: $(SAMPLES)

doc/samples/sky130_fd_sc_hd__inv_8__%.lib: $(BUILD)/kit/%/char.json
	mkdir -p doc/samples
	{ echo "/* Written by \`knit-corners char --corner $(corner_$*) --cells $(CELLS) --out $(BUILD)\` on" \
		"$$(date -u -r $(BUILD)/kit/$*/sky130_fd_sc_hd__inv_8.lib +%Y-%m-%d); copied here by \`make samples\` */"; \
		cat $(BUILD)/kit/$*/sky130_fd_sc_hd__inv_8.lib; } > $@

# The leakage method's acceptance runs (design review R74, R76, R77), not in CI: every state of the
# extracted cells at ss_n40C_1v28, ff_n40C_1v95 and ss_100C_1v60 with char's method, the gmin proofs,
# and the settling transient against Newton where Newton solves; doc/leak_settle.md is its report
leak-settle: $(VENV)/installed $(EXTRACTED)
	PYTHONPATH=src $(PYTHON) doc/runs/leak_settle.py $(BUILD) $(BUILD)/leak_settle.json doc/leak_settle.md $(JOBS) \
		$(EXTRACTED_NAMES)

# BENCHMARK
bench: $(VENV)/installed
	rm -rf $(BUILD)/bench
	echo sky130_fd_sc_hd__inv_8 > $(BUILD)/bench_cells.txt
	$(KNIT) char --corner tt:1.80V:25C --cells $(BUILD)/bench_cells.txt --out $(BUILD)/bench -j $(JOBS)

clean:
	rm -rf $(BUILD)
