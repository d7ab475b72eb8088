# amplegate build and checks

PYTHON ?= .venv/bin/python
CORES ?= $(shell nproc)
STAGE = scripts/stage

.PHONY: library views test enumeration extract signoff check review clean

# Build every cell of library/cells.toml into build/
library:
	$(PYTHON) -m amplegate.cli library --gds build/gds --views build/views

# Refresh the committed views from a fresh build
views: library
	rm -rf views/cdl views/lef views/verilog
	cp -r build/views/cdl build/views/lef build/views/verilog views/

# Unit tests
test:
	$(PYTHON) -m pytest -v tests

# Solver against exhaustive enumeration, with its table
enumeration:
	$(PYTHON) -m pytest -v tests/test_enumerate.py
	cat build/enumeration.md

# Own RC netlists of the tapless logic cells, which signoff reads through its extracted key
extract: library
	$(PYTHON) -m amplegate.pex

# Whole sign-off run
signoff: extract
	signoff run signoff/amplegate.toml

# Kit-cell simulations behind the design review's second cases
REVIEW = $(patsubst benches/review/%.sp,build/review/%/run.log,$(wildcard benches/review/*.sp))

review: $(REVIEW)

build/review/%/run.log: benches/review/%.sp
	rm -rf build/review/$* && mkdir -p build/review/$*
	sed "s|@PDK_ROOT@|$$PDK_ROOT|g" $< > build/review/$*/$*.sp
	$(PYTHON) -c "from amplegate.kit import spiceinit; spiceinit('build/review/$*')"
	cd build/review/$* && ngspice -b $*.sp > run.tmp 2>&1 && mv run.tmp run.log
	grep -E '^(result|summary)' $@

check:
	@mkdir -p build && rm -f build/stage-times.txt
	@$(STAGE) "unit tests" $(PYTHON) -m pytest -v tests --ignore=tests/test_enumerate.py
	@$(STAGE) "enumeration" $(MAKE) --no-print-directory enumeration
	@$(STAGE) "library build" $(MAKE) --no-print-directory library
	@$(STAGE) "rc extraction" $(PYTHON) -m amplegate.pex
	@$(STAGE) "signoff run" signoff run signoff/amplegate.toml
	@echo "=== stage times"
	@cat build/stage-times.txt
	@echo "=== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
