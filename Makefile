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
LEAVES := hm_core hm_iv hm_comp hm_bias
DRAWN  := $(LEAVES:%=signoff/%.toml)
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
	for config in $(DRAWN) $(CONFIG); do signoff run $$config || exit 1; done

# 200 mismatch samples of the transmission error and the comparator offset
# at tt, outside CI
mismatch: build/packages.stamp layout
	signoff sim $(CONFIG) dc comp_offset --corner tt --samples 200 -j $(JOBS) --out build/mismatch

# 200 mismatch samples of the trip point at 50 and 10 uA at tt, in both
# threshold modes, outside CI
trip: build/packages.stamp layout
	signoff sim bench/trip.toml main main_low main_ith --corner tt --samples 200 -j $(JOBS) --out build/trip

# shortest bench of each block at the crossing corners, outside CI
CROSSINGS := ff_hot_low,ss_hot_passive_low,ss_cold_passive_low,ff_cold_passive_high,ff_hot_passive_high,ss_cold_high
crossings: build/packages.stamp layout
	signoff sim bench/crossings.toml vin dc rout bw margins bias enable comp delay range \
	  main main_low main_ith \
	  --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings

test: build/packages.stamp layout
	$(PYTHON) -m pytest -q tests
	for config in $(DRAWN) $(CONFIG); do signoff run $$config || exit 1; done

# every leaf drawn from its schematic, extracted and matched
layout: build/packages.stamp
	for leaf in $(LEAVES); do \
	  $(PYTHON) layout/$$leaf.py && signoff extract signoff/$$leaf.toml $$leaf || exit 1; \
	done

# model parameters at one corner, the table under build/model/$(C)
model: build/packages.stamp layout
	signoff sim $(CONFIG) model --corner $(C) --out build/model/$(C)
	@cat build/model/$(C)/spec/model/$(C)/parameters.md

# transistor THD of the 40 uA plus 35 uA sine at one corner, outside CI
distortion: build/packages.stamp layout
	signoff sim bench/distortion.toml distortion --corner $(C) --out build/distortion/$(C)

# doc/datasheet.rst, its plots and the leaf pictures from the sign-off runs
# under build/signoff; the channel's run is made first, with the layout it
# needs, only when it left no report.json
ifeq ($(wildcard $(RUN)/report.json),)
datasheet: layout
endif
datasheet: build/packages.stamp
	@if [ -f $(RUN)/report.json ]; then \
	  echo "make $@: using the sign-off run in $(RUN)"; \
	else \
	  signoff run $(CONFIG) --out $(RUN); \
	fi
	for leaf in $(LEAVES); do $(PYTHON) layout/picture.py $$leaf || exit 1; done
	$(PYTHON) -m hunmira.datasheet --run $(RUN) --config $(CONFIG)
