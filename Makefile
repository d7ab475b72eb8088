# amplegate build and checks

PYTHON ?= .venv/bin/python
BASE_PYTHON ?= $(shell command -v python3.11 || command -v python3)
CORES ?= $(shell nproc)
STAGE = scripts/stage
# Tests spread over the cores, with each library cell's tests kept in one worker
PYTEST = $(PYTHON) -m pytest -v -n $(CORES) --dist loadgroup
CALIBRATION = build/calibration
CHARACTERISE = build/characterise
GRID = build/grid
ENUMERATION = build/enumeration
WF_GRID = tests/cases/wf_grid.toml
CORNERS = typ_1p20V_25C slow_1p08V_125C
TYPICAL = typ_1p20V_25C
PLATFORM_HOME = build/platform
BLOCK = build/block
BLOCK_CONFIG = block/divctl/config.mk
BLOCK_RESULTS = $(BLOCK)/results/amplegate/divctl_logic/base
BLOCK_FLOW = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/$(BLOCK_CONFIG) \
	PLATFORM_HOME=$(CURDIR)/$(PLATFORM_HOME) WORK_HOME=$(CURDIR)/$(BLOCK) NUM_CORES=$(CORES)
BLOCK_STAGE = STAGE_TIMES=$(BLOCK)/stage-times.txt $(STAGE)

.PHONY: library grid views test enumeration extract characterise liberty calibration crosscheck signoff platform block check review clean

# Virtual environment with the generator and its test packages
.venv: pyproject.toml
	$(BASE_PYTHON) -m venv .venv
	TMPDIR=/tmp PIP_DISABLE_PIP_VERSION_CHECK=1 .venv/bin/pip install --quiet --no-cache-dir -e '.[test]'
	touch .venv

# Build every cell of library/cells.toml into build/, or only the cells that CELLS names
CELLS ?=
library: .venv
	$(PYTHON) -m amplegate.cli library --gds build/gds --views build/views $(if $(strip $(CELLS)),--only $(CELLS))

# Fixed grid of cells over Wf and drive, and sweeps over every Wf step: one build job for each
# costly point and for each batch of cheap points, costliest first, then sign-off and the tables by Wf
grid: .venv
	rm -rf $(GRID)
	$(PYTHON) -m amplegate.grid jobs --grid $(WF_GRID) --out $(GRID) --python $(PYTHON)
	$(MAKE) --no-print-directory -j$(CORES) -f $(GRID)/jobs.mk
	$(PYTHON) -m amplegate.grid collect --grid $(WF_GRID) --out $(GRID)
	signoff run signoff/wfgrid.toml --only drc,lvs,lef
	$(PYTHON) -m amplegate.grid report --grid $(WF_GRID) --out $(GRID) --report build/signoff/wfgrid/report.json

# Refresh the committed views from a fresh build
views: library liberty
	rm -rf views/cdl views/lef views/verilog views/lib doc/datasheets
	cp -r build/views/cdl build/views/lef build/views/verilog build/views/lib views/
	cp -r build/doc/datasheets doc/

# Unit tests; the flow tests read the placed block
test: .venv block
	$(PYTEST) tests

# Solver against exhaustive enumeration: jobs for the enumerator's unit tests, one for each long
# case and batches of the others, then the table. The cases' results are judged even where a
# job failed, and a job's failure still fails the target.
enumeration: .venv
	rm -rf $(ENUMERATION) build/enumeration.md
	$(PYTHON) -m amplegate.enumeration jobs --out $(ENUMERATION) --python $(PYTHON)
	$(MAKE) --no-print-directory -k -Otarget -j$(CORES) -f $(ENUMERATION)/jobs.mk; jobs=$$?; \
	    $(PYTHON) -m amplegate.enumeration collect --out $(ENUMERATION) --table build/enumeration.md && exit $$jobs

# Own RC netlists of the tapless logic cells, which signoff reads through its extracted key
extract: .venv library
	$(PYTHON) -m amplegate.pex

# ngspice jobs, one for each cell, corner and arc and one for each cell's leakage, spread over the cores
characterise: .venv extract
	rm -rf $(CHARACTERISE) build/extracted
	signoff extract signoff/amplegate.toml --to build/extracted --out build/signoff-extract
	$(PYTHON) -m amplegate.characterise jobs --netlists build/extracted --out $(CHARACTERISE) --python $(PYTHON)
	$(MAKE) --no-print-directory -j$(CORES) -f $(CHARACTERISE)/jobs.mk
	$(PYTHON) -m amplegate.characterise times --out $(CHARACTERISE)

# Liberty at each corner, then the Verilog models with specify delays from the typical one,
# the comparison with the kit and the datasheets
liberty: .venv characterise
	mkdir -p build/views/lib
	for corner in $(CORNERS); do \
	    $(PYTHON) -m amplegate.liberty write --corner $$corner --results $(CHARACTERISE) --cells library/cells.toml \
	        --lef build/views/lef --out build/views/lib/amplegate_$$corner.lib || exit 1; \
	done
	$(PYTHON) -m amplegate.liberty verilog --liberty build/views/lib/amplegate_$(TYPICAL).lib --cells library/cells.toml \
	    --out build/views/verilog
	$(PYTHON) -m amplegate.summary --liberty build/views/lib/amplegate_$(TYPICAL).lib --out build/kit-comparison.md
	$(PYTHON) -m amplegate.datasheet --cells library/cells.toml --liberty build/views/lib --lef build/views/lef \
	    --out build/doc/datasheets

# Own RC extraction against signoff extract on the same layouts, net by net
calibration: .venv extract
	$(PYTHON) -m amplegate.calibrate prepare --out $(CALIBRATION)
	signoff extract $(CALIBRATION)/calibration.toml --to $(CALIBRATION)/signoff --out $(CALIBRATION)/log
	$(PYTHON) -m amplegate.calibrate check --out $(CALIBRATION)

# INV_8 simulated on the own RC netlist and on signoff's c-mode netlist, its Liberty and Verilog
# figures against a second bench, and the Liberty entries of tests/cases/settled_edges.toml
# against the same edges simulated from their operating points
crosscheck: .venv calibration liberty
	$(PYTHON) -m amplegate.crosscheck --own build/pex/INV_8/INV_8.spice --signoff $(CALIBRATION)/signoff/INV_8.spice --out build/crosscheck
	$(PYTHON) -m amplegate.crosscheck figures --netlist build/extracted/INV_8.spice \
	    --liberty build/views/lib/amplegate_$(TYPICAL).lib --verilog build/views/verilog/INV_8.v \
	    --out build/crosscheck/figures --table build/crosscheck-figures.md
	$(PYTHON) -m amplegate.settled --cases tests/cases/settled_edges.toml --liberty-folder build/views/lib \
	    --netlists build/extracted --pending signoff/pending --out build/settled --table build/settled-edges.md --jobs $(CORES)

# Whole sign-off run
signoff: extract
	signoff run signoff/amplegate.toml

# Flow platform of the library from the committed views and the kit's technology LEF
platform: .venv
	@test -d "$(FLOW_HOME)/scripts" || { echo "platform: FLOW_HOME ($(FLOW_HOME)) holds no OpenROAD-flow-scripts"; exit 1; }
	$(PYTHON) -m amplegate.platform --out $(PLATFORM_HOME) --views views

# Divider-control logic: synthesis, cell census, functional test, placement and its checks
block: platform
	rm -rf $(BLOCK) && mkdir -p $(BLOCK)
	@$(BLOCK_STAGE) "synthesis" $(BLOCK_FLOW) synth
	@$(BLOCK_STAGE) "cell census" $(PYTHON) -m amplegate.block --netlist $(BLOCK_RESULTS)/1_2_yosys.v
	@$(BLOCK_STAGE) "functional test" $(PYTHON) -m amplegate.divctl check --netlist $(BLOCK_RESULTS)/1_2_yosys.v \
	    --out $(BLOCK)/functional/synthesis
	@$(BLOCK_STAGE) "floorplan" $(BLOCK_FLOW) floorplan
	@$(BLOCK_STAGE) "placement" $(BLOCK_FLOW) place
	@$(BLOCK_STAGE) "placement report" env PLACED_ODB=$(BLOCK_RESULTS)/3_place.odb PLACED_SDC=$(BLOCK_RESULTS)/3_place.sdc \
	    SLOW_LIB=$(PLATFORM_HOME)/amplegate/lib/amplegate_slow_1p08V_125C.lib SET_RC=$(PLATFORM_HOME)/amplegate/setRC.tcl \
	    PLACED_DEF=$(BLOCK)/placed.def PLACED_VERILOG=$(BLOCK)/placed.v \
	    openroad -no_init -no_splash -log $(BLOCK)/place_report.log -exit block/flow/place_report.tcl
	@grep -E '^place report: worst' $(BLOCK)/place_report.log
	@$(BLOCK_STAGE) "placed census" $(PYTHON) -m amplegate.block --netlist $(BLOCK)/placed.v
	@$(BLOCK_STAGE) "placed functional test" $(PYTHON) -m amplegate.divctl check --netlist $(BLOCK)/placed.v \
	    --out $(BLOCK)/functional/placed
	@$(BLOCK_STAGE) "tap test" $(PYTHON) -m amplegate.taps --def $(BLOCK)/placed.def --lef $(PLATFORM_HOME)/amplegate/lef/amplegate.lef
	@echo "=== block stage times"
	@cat $(BLOCK)/stage-times.txt

# Kit-cell simulations behind the design review's second cases
REVIEW = $(patsubst benches/review/%.sp,build/review/%/run.log,$(wildcard benches/review/*.sp))

review: $(REVIEW)

build/review/%/run.log: benches/review/%.sp .venv
	rm -rf build/review/$* && mkdir -p build/review/$*
	sed "s|@PDK_ROOT@|$$PDK_ROOT|g" $< > build/review/$*/$*.sp
	$(PYTHON) -c "from amplegate.kit import spiceinit; spiceinit('build/review/$*')"
	cd build/review/$* && ngspice -b $*.sp > run.tmp 2>&1 && mv run.tmp run.log
	grep -E '^(result|summary)' $@

# Stages of CI; -o keeps make from building the stages before again
check: .venv
	@mkdir -p build && rm -f build/stage-times.txt && date +%s > build/check-start.txt
	@$(STAGE) "unit tests" $(PYTEST) --durations=10 tests --ignore=tests/test_enumerate.py --ignore=tests/test_block_flow.py
	@$(STAGE) "enumeration" $(MAKE) --no-print-directory enumeration
	@$(STAGE) "library build" $(MAKE) --no-print-directory library
	@$(STAGE) "block" $(MAKE) --no-print-directory block
	@$(STAGE) "block faults" $(PYTEST) tests/test_block_flow.py
	@$(STAGE) "wf grid" $(MAKE) --no-print-directory grid
	@$(STAGE) "rc extraction" $(PYTHON) -m amplegate.pex
	@$(STAGE) "calibration" $(MAKE) --no-print-directory -o library -o extract calibration
	@$(STAGE) "characterisation" $(MAKE) --no-print-directory -o library -o extract liberty
	@$(STAGE) "cross-check" $(MAKE) --no-print-directory -o library -o extract -o calibration -o liberty crosscheck
	@$(STAGE) "signoff run" signoff run signoff/amplegate.toml
	@echo "total $$(( $$(date +%s) - $$(cat build/check-start.txt) ))" >> build/stage-times.txt
	@echo "=== stage times (s)"
	@cat build/stage-times.txt
	@echo "=== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
