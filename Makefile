# ---------------------------------------------------------------------------
# Makefile  TAVIS release flow and checks
# ---------------------------------------------------------------------------
PYTHON  ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
WORKERS ?= $(shell nproc)

.PHONY: setup build check test roundtrip clean

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

setup: $(VENV)/ready

# --- Flows -------------------------------------------------------------------
# $(1) flow configuration in config/, $(2) signoff configuration in signoff/
define flow
	signoff extract signoff/$(2).toml -j $(WORKERS) --to build/extracted --out build/extract/$(2)
	$(BIN)/tavis build config/$(1).toml --workers $(WORKERS)
	$(BIN)/tavis include-check config/$(1).toml --workers $(WORKERS)
	$(BIN)/tavis heldout config/$(1).toml
	$(BIN)/tavis scale config/$(1).toml --vdd 1.30 --temp 50 --budget 10
	$(BIN)/tavis budget config/$(1).toml
	$(BIN)/tavis map config/$(1).toml
	$(BIN)/tavis pending signoff/pending
	signoff run signoff/$(2).toml; status=$$?; \
	$(BIN)/tavis kit-figures build/signoff/$(2)/report.json && \
	$(BIN)/tavis histograms config/$(1).toml --signoff build/signoff/$(2) || status=1; exit $$status
endef

# --- Shipped corners ---------------------------------------------------------
# Outputs in build/roundtrip and build/subset are test outputs, not models
roundtrip: setup
	$(BIN)/tavis roundtrip --all --workers $(WORKERS)
	$(BIN)/tavis subset tt_025C_1v80

build: roundtrip
	$(call flow,release,tavis)

test: setup
	$(BIN)/python -m pytest -q

check: test
	$(BIN)/tavis roundtrip tt_025C_1v80 ff_n40C_1v95_ccsnoise --workers $(WORKERS)
	$(BIN)/tavis subset tt_025C_1v80
	$(call flow,ci,ci)

clean:
	rm -rf build
