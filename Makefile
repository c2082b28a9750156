# ----------------------------------------------------------------------------
# Makefile: Hunmira build, benches and tests
# ----------------------------------------------------------------------------

PYTHON ?= python3
CONFIG := signoff/hunmira.toml
B ?= main
C ?= tt

.PHONY: tables size bench signoff test layout model datasheet

tables:
	$(PYTHON) -m hunmira.tables --out build/tables

size: tables
	$(PYTHON) -m hunmira.size --tables build/tables --ip ip
	$(PYTHON) ip/hm_bias_gen.py

bench:
	signoff sim $(CONFIG) $(B) --corner $(C)

signoff:
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

layout:
	$(PYTHON) layout/hm_core.py
	signoff extract signoff/hm_core.toml hm_core

# not built yet, listed in signoff/pending
model datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2
	@exit 1
