# ----------------------------------------------------------------------------
# Makefile    tests, sign-off and tables of gyrologfilter
# ----------------------------------------------------------------------------

PYTHON ?= python3
CONFIG  = signoff/gyrologfilter.toml

.PHONY: test sim tables

# unit tests, whole sign-off, then the open items
test:
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	cat signoff/pending

# benches that exist, typical corner
sim:
	signoff sim $(CONFIG) startup --corner tt

tables:
	$(PYTHON) tables/sweep.py
