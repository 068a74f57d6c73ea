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

# --- Flows -------------------------------------------------------------------
# $(1) flow configuration in config/, $(2) signoff configuration in signoff/
define flow
	$(BIN)/tavis build config/$(1).toml --workers $(WORKERS)
	$(BIN)/tavis budget config/$(1).toml
	$(BIN)/tavis map config/$(1).toml
	$(BIN)/tavis pending signoff/pending
	signoff run signoff/$(2).toml
endef

build: setup
	$(call flow,release,tavis)

test: setup
	$(BIN)/python -m pytest -q

check: test
	$(call flow,ci,ci)

clean:
	rm -rf build
