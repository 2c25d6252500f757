# modmatch

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := TCLLIBPATH=$(CURDIR) magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := pair_n_id pair_n_cc pair_p_id pair_p_cc pair_n_min pair_p_min pair_n_wide pair_n_l355 pair_n_tap pair_p_tap mirror_n mirror_p mirror_n_tap array_n array_n_lc550 array_n_bare steer_n16 steer_n1
SOURCES := $(wildcard modmatch/*.tcl)
DATASHEET := tclsh cace/datasheet.tcl
PYTHON := build/venv/bin/python
# one thread for numpy, so that the study's figures repeat to the last digit
STUDY := OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) study/study.py
POSITIONS := build/study/positions.txt
# the geometries of study/mismatch.py, whose assemble step refuses a run that misses one
STUDY_WIDTHS := 0.42 1 2 5 10
STUDY_LENGTHS := 0.15 0.5 1 2 4 8
STUDY_RUNS := $(foreach models,continuous binned,$(foreach device,nfet pfet,$(foreach w,$(STUDY_WIDTHS),$(foreach l,$(STUDY_LENGTHS),$(models)_$(device)_w$(w)_l$(l)))))
DAC8_BUILD := build/dac8
DAC8 := $(DAC8_BUILD)/built
DAC8_CELLS := dac8_array dac8_bias dac8
SOURCE ?= extracted
SAMPLES ?= 20

.PHONY: all cells dac8 dac8-switches dac8-nodes dac8-floorplan dac8-startup-plot dac8-hand irdrop views benches venv cace pytest study study-doc unit mc datasheets datasheets-fallback cace-check check check-layout hand-check balance-check gradient-check mismatch-check test signoff signoff-modmatch signoff-dac8 clean

all: cells

cells: $(foreach cell,$(CELLS),build/mag/$(cell).mag)

build/mag/%.mag: cells/%.tcl $(SOURCES)
	@echo "building $*"
	@$(MAGIC) $< </dev/null >build/$*.log 2>&1 || { cat build/$*.log | grep modmatch; exit 1; }
	@test -f $@

$(foreach cell,$(CELLS),build/mag/$(cell).mag): | build

build:
	@mkdir -p build

# build dac8_array, dac8_bias and dac8 from the library's cells at the study's unit, and print the unit's sigma beside the study's target
dac8: $(DAC8) venv
	$(STUDY) unit-sigma $(DAC8_BUILD)/sigma $$(cat $(DAC8_BUILD)/unit.txt)

$(DAC8): dac8/array.tcl dac8/bias.tcl dac8/block.tcl dac8/place.tcl dac8/steering.tcl study/results/unit_size.tcl \
		checks/gradient_core.tcl checks/matching_core.tcl $(SOURCES) | build
	@mkdir -p $(DAC8_BUILD)
	@for part in array bias block; do \
		MODMATCH_BUILD=$(DAC8_BUILD) $(MAGIC) dac8/$$part.tcl </dev/null >build/dac8_$$part.log 2>&1; \
		grep '^dac8: \|^modmatch: ' build/dac8_$$part.log; grep -q '^dac8: wrote' build/dac8_$$part.log || exit 1; \
	done
	@touch $@

# print the VDS of each group's on-switch at OUTP = 0.7 V at ss_hot
dac8-switches:
	tclsh dac8/switches.tcl build/dac8/switches

# measure dac8_array's moving nodes and X nodes at ff_cold, sum their extracted wiring and compare X's with the drawn tracks
dac8-nodes: $(DAC8) | venv
	signoff extract signoff/dac8.toml dac8_array
	signoff sim signoff/dac8.toml dac8_nodes --corner ff_cold
	$(PYTHON) checks/node_cap.py wiring build/extracted/dac8_array.spice
	$(PYTHON) checks/node_cap.py compare build/extracted/dac8_array.spice $(DAC8_BUILD)/mag

# draw the floorplan picture of doc/dac8.md from the extracted GDS, with KLayout's Python
dac8-floorplan: $(DAC8)
	signoff extract signoff/dac8.toml dac8
	$${PYTHON_EXE:-python3} dac8/floorplan.py build/extracted/dac8.gds \
		$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/dac8/floorplan.png

# run the power-up bench at ss_hot and at ss, 1.62 V, -40 C, and plot the cold run for doc/dac8.md
dac8-startup-plot: $(DAC8) | venv
	signoff sim signoff/dac8.toml startup --corner ss_hot
	$(PYTHON) dac8/startup_plot.py build/signoff/dac8.sim.startup/spec/startup/ss_hot_temp_-40/startup_wave.txt \
		"dac8 power-up at ss, 1.62 V, -40 C" doc/dac8/startup_cold.png

# compare dac8's full scale and compliance at tt with one unary group scaled to 255 units, and check the power-up bench on stand-ins
dac8-hand: $(DAC8)
	tclsh tests/dac8_hand.tcl

# copy the reference cells' and dac8's symbols and netlists into views/ for review and [[rebuilt]]
views: cells $(DAC8)
	@mkdir -p views/dac8
	@for cell in $(CELLS); do \
		cp build/xschem/$$cell.sym build/netlist/$$cell.spice views/; \
	done
	@cp $(DAC8_BUILD)/xschem/*.sym $(DAC8_BUILD)/netlist/*.spice views/dac8/

# netlist each family's xschem testbench for every cell as a plain bench, into build/benches
benches: cells
	$(DATASHEET) benches build/benches

# install CACE and the study's packages, pinned in requirements.txt, in a virtual environment under build/
venv: build/venv/installed

cace: venv

build/venv/installed: requirements.txt | build
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	@touch $@

# run every datasheet with CACE and write doc/datasheets/CELL.md
datasheets: cells benches cace
	$(DATASHEET) cace $(CELLS)

# write the same pages from the plain benches, without CACE (SOURCE=schematic for the netlist views)
datasheets-fallback: cells benches
	$(DATASHEET) fallback $(SOURCE) $(SAMPLES) $(CELLS)

# run mirror_n's CACE parameter at tt and compare it with the plain bench
cace-check: cells benches cace
	tclsh tests/cace_check.tcl

check:
	tclsh tests/all.tcl

pytest: venv
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# simulate the hand-check pairs live, fit the committed tables of the full run, run the yield link, check the report and rerun the chosen unit
study: venv $(POSITIONS)
	$(STUDY) live build/study/live
	$(STUDY) report build/study/live --positions $(POSITIONS)
	$(STUDY) unit-check build/study/unit-check

# size the dac8 unit source: every candidate's L, X's window, the bias diode, the boxes and the confirmation
unit: venv
	$(STUDY) size build/study/unit

# write the tables and plots of doc/study.md and the study's results files
study-doc: venv $(POSITIONS)
	$(STUDY) doc --positions $(POSITIONS)

# place every source finger of the 17 x 17 matrix of the dac8 groups, for the yield link
$(POSITIONS): study/positions.tcl study/results/unit_size.tcl $(SOURCES) checks/gradient.tcl checks/gradient_core.tcl checks/extract.tcl checks/flatten.tcl
	@mkdir -p $(dir $@)
	tclsh study/positions.tcl $@

# the full Monte Carlo of the study, one deck for each geometry and model set (make -j N mc)
mc: $(foreach run,$(STUDY_RUNS),build/study/mc/$(run)/table.txt)
	$(STUDY) assemble build/study/mc

build/study/mc/%/table.txt: | venv
	$(STUDY) simulate $* build/study/mc/$*

# check the dummies and guard ring of every cell and of dac8's, and fail once all are checked
check-layout: cells $(DAC8)
	@status=0; for path in $(foreach cell,$(CELLS),build/mag/$(cell).mag) $(foreach cell,$(DAC8_CELLS),$(DAC8_BUILD)/mag/$(cell).mag); do \
		output=$$(MATCHING_CELL=$$path $(MAGIC) checks/matching.tcl </dev/null 2>&1) || status=1; \
		printf '%s\n' "$$output" | grep '^matching: ' || { echo "matching: $$path: the check printed no result"; status=1; }; \
	done; exit $$status

# run the mirror and steering cell benches on stand-ins with known figures, and on the extracted cells against figures worked out by hand
hand-check: build/mag/mirror_n.mag build/mag/steer_n16.mag
	signoff extract signoff/modmatch.toml mirror_n
	tclsh tests/mirror_hand.tcl
	tclsh tests/array_hand.tcl
	signoff extract signoff/modmatch.toml steer_n16
	tclsh tests/steer_hand.tcl

# check the pair balance bench on known capacitors and on the extracted pair_n_cc
balance-check: build/mag/pair_n_cc.mag
	signoff extract signoff/modmatch.toml pair_n_cc
	tclsh tests/balance_hand.tcl

# evaluate the gradient on array_n, on the dac8 groups in three orders, and on dac8_array with two groups exchanged
gradient-check: $(DAC8)
	tclsh tests/gradient_figures.tcl

# compare the Monte Carlo mismatch of pair_n_cc's netlist view with its extracted layout
mismatch-check: build/mag/pair_n_cc.mag
	signoff extract signoff/modmatch.toml pair_n_cc
	tclsh tests/mismatch_check.tcl

signoff: signoff-modmatch signoff-dac8

signoff-modmatch: cells benches
	signoff run signoff/modmatch.toml

signoff-dac8: $(DAC8)
	signoff run signoff/dac8.toml

# extract dac8 with wire resistance and judge every unit source at ss_hot, then the hand checks and the planted vb_entry copy
irdrop: $(DAC8) | venv
	@mkdir -p build/irdrop
	@IRDROP_CELL=$(DAC8_BUILD)/mag/dac8.mag IRDROP_DIR=build/irdrop $(MAGIC) checks/irdrop.tcl </dev/null >build/irdrop.log 2>&1; \
		status=$$?; grep '^irdrop: ' build/irdrop.log; exit $$status
	$(PYTHON) checks/irdrop.py build/irdrop
	$(PYTHON) tests/irdrop_hand.py build/irdrop $(DAC8_BUILD)/mag/dac8_matrix.mag
	$(PYTHON) tests/irdrop_fault.py tests/faults/vb_entry.patch build/irdrop/faults

TESTS := check pytest dac8 check-layout dac8-nodes dac8-hand irdrop hand-check balance-check gradient-check \
	mismatch-check cace-check study signoff-modmatch signoff-dac8

# run the test targets one after another and print the time that each took
test: | build
	@rm -f build/test_times.txt
	@for target in $(TESTS); do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$target || exit 1; \
		echo "test: $$target took $$(( $$(date +%s) - start )) s" | tee -a build/test_times.txt; \
	done; cat build/test_times.txt

clean:
	rm -rf build
