# ---------------------------------------------------------------------------
# Makefile  TAVIS release flow and checks
# ---------------------------------------------------------------------------
PYTHON  ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
WORKERS ?= $(shell nproc)

.PHONY: setup build check test clean

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

setup: $(VENV)/ready

# --- Release flow ------------------------------------------------------------
build: setup
	$(BIN)/tavis build config/release.toml --workers $(WORKERS)
	$(BIN)/tavis budget config/release.toml
	$(BIN)/tavis map config/release.toml
	$(BIN)/tavis pending signoff/pending
	signoff run signoff/tavis.toml

# --- Checks ------------------------------------------------------------------
test: setup
	$(BIN)/python -m pytest -q

check: test
	$(BIN)/tavis build config/ci.toml --workers $(WORKERS)
	$(BIN)/tavis budget config/ci.toml
	$(BIN)/tavis map config/ci.toml
	$(BIN)/tavis pending signoff/pending
	signoff run signoff/ci.toml

clean:
	rm -rf build
