# amplegate build and checks

PYTHON ?= .venv/bin/python
CORES ?= $(shell nproc)
STAGE = scripts/stage

.PHONY: library views test standin signoff check clean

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

# Own RC extraction and logic levels, standing in where signoff's RC extraction cannot serve tapless cells
standin: library
	$(PYTHON) -m amplegate.pex

# Whole sign-off run
signoff: library
	signoff run signoff/amplegate.toml

check:
	@mkdir -p build && rm -f build/stage-times.txt
	@$(STAGE) "unit tests" $(MAKE) --no-print-directory test
	@$(STAGE) "library build" $(MAKE) --no-print-directory library
	@$(STAGE) "rc stand-in" $(PYTHON) -m amplegate.pex
	@$(STAGE) "signoff run" signoff run signoff/amplegate.toml
	@echo "=== stage times"
	@cat build/stage-times.txt
	@echo "=== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
