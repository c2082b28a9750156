# ----------------------------------------------------------------------------
# Makefile: Hunmira build, benches and tests
# ----------------------------------------------------------------------------

# Every Python step runs in a virtual environment under build/, because a
# Debian system python3 refuses pip installs. Putting its bin first on PATH
# hands the same interpreter to signoff's command benches.
VENV   := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/hunmira.toml
CORE   := signoff/hm_core.toml
RUN    := build/signoff/hunmira
B ?= main
C ?= tt
JOBS ?= 2


.PHONY: tables size bench signoff mismatch trip crossings test layout model distortion datasheet

# virtual environment and the pinned Python packages, once a build folder
build/packages.stamp: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	@touch $@

tables: build/packages.stamp
	$(PYTHON) -m hunmira.tables --out build/tables

size: tables
	$(PYTHON) -m hunmira.size --tables build/tables --ip ip

bench: build/packages.stamp layout
	signoff sim $(CONFIG) $(B) --corner $(C)

signoff: layout
	signoff run $(CORE)
	signoff run $(CONFIG)

# 200 mismatch samples of the transmission error at tt, outside CI
mismatch: build/packages.stamp layout
	signoff sim $(CONFIG) dc --corner tt --samples 200 -j $(JOBS) --out build/mismatch

# 200 mismatch samples of the trip point at 50 and 10 uA at tt, outside CI
trip: build/packages.stamp layout
	signoff sim bench/trip.toml main main_low --corner tt --samples 200 -j $(JOBS) --out build/trip

# shortest bench of each block at the crossing corners, outside CI
CROSSINGS := ff_hot_low,ss_hot_passive_low,ss_cold_passive_low,ff_cold_passive_high,ff_hot_passive_high,ss_cold_high
crossings: build/packages.stamp layout
	signoff sim bench/crossings.toml vin dc rout bw margins bias enable comp delay range \
	  --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings

test: build/packages.stamp layout
	$(PYTHON) -m pytest -q tests
	signoff run $(CORE)
	signoff run $(CONFIG)

layout: build/packages.stamp
	$(PYTHON) layout/hm_core.py
	signoff extract $(CORE) hm_core

# model parameters at one corner, the table under build/model/$(C)
model: build/packages.stamp layout
	signoff sim $(CONFIG) model --corner $(C) --out build/model/$(C)
	@cat build/model/$(C)/spec/model/$(C)/parameters.md

# transistor THD of the 40 uA plus 35 uA sine at one corner, outside CI
distortion: build/packages.stamp layout
	signoff sim bench/distortion.toml distortion --corner $(C) --out build/distortion/$(C)

# doc/datasheet.rst and its plots from the sign-off run in $(RUN), which is
# made first, with the layout it needs, only when it left no report.json
ifeq ($(wildcard $(RUN)/report.json),)
datasheet: layout
endif
datasheet: build/packages.stamp
	@if [ -f $(RUN)/report.json ]; then \
	  echo "make $@: using the sign-off run in $(RUN)"; \
	else \
	  signoff run $(CONFIG) --out $(RUN); \
	fi
	$(PYTHON) -m hunmira.datasheet --run $(RUN) --config $(CONFIG)
