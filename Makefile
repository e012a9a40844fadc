# ======================================================================
# Makefile   set-up, build, tests and sign-off of lerassist
# ======================================================================

VENV      := .venv
KPEX      := .kpex
PYTHON    := $(VENV)/bin/python
LERASSIST := $(PYTHON) -m lerassist.cli
BUILD     := build/column16

export PDK := ihp-sg13g2

.PHONY: all setup kpex size build test checks signoff check budget

all: setup build

# ----------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

# klayout-pex needs Python 3.12 or later and the project's environment is
# 3.11, so kpex gets an environment of its own.
kpex: $(KPEX)/installed

$(KPEX)/installed:
	python3.12 -m venv $(KPEX)
	$(KPEX)/bin/pip install --quiet klayout-pex==0.11.1
	touch $@

# ----------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------

# Rewrites designs/column16.toml, which is committed; about 16 minutes on
# eight cores. The build comes first because the runner recognises the
# benches' standalone includes by the cells in the built files, and an
# include of a missing file would stop every run.
size: setup kpex build
	$(LERASSIST) size --vdd 0.9 --rows 16 --corners tt,ss,ff,sf,fs

# ----------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------

build: setup
	$(LERASSIST) build column16 --out build/

# ----------------------------------------------------------------------
# Tests and own checks
# ----------------------------------------------------------------------

test: build kpex
	$(PYTHON) -m pytest -q

CELLS := bitcell precharge write_driver boost_cap column16

checks: build
	$(PYTHON) -m lerassist.checks.features mirror $(BUILD)/bitcell.gds --geometry $(BUILD)/bitcell.json
	$(PYTHON) -m lerassist.checks.features mirror $(BUILD)/precharge.gds --cell precharge \
		--ports BL,BLB,PRE_N,VDD,VSS
	$(PYTHON) -m lerassist.checks.rules wide-space $(foreach cell,$(CELLS),$(BUILD)/$(cell).gds)
	$(PYTHON) -m lerassist.checks.rules lu-b $(BUILD)/column16.gds
	$(PYTHON) -m lerassist.checks.features column $(BUILD)/column16.gds

# ----------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------

# The post-processing scripts of the benches run the python3 on PATH, so the
# project's environment goes first.
signoff: build
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/column16.toml

check: build test checks signoff

# ----------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------

# Runs one column bench and the whole sign-off on cores 0 and 1 and prints
# the figures with the run that made each; it takes about an hour.
budget: build
	signoff extract signoff/column16.toml column16
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) -m lerassist.budget
