# ----------------------------------------------------------------------------
# Makefile    tests, sign-off, plots and tables of gyrologfilter
# ----------------------------------------------------------------------------

PYTHON ?= python3
CONFIG  = signoff/gyrologfilter.toml
JOBS   ?= 2

.PHONY: test sim probes blocks sensitivity samples tables

# unit tests, whole sign-off, then the open items
test:
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	cat signoff/pending

# whole filter at the typical corner, then the response plots
sim:
	signoff sim $(CONFIG) ac --corner tt --samples 0
	signoff sim $(CONFIG) pulse --corner tt
	signoff sim $(CONFIG) tone --corner tt
	$(PYTHON) doc/plots.py

# VCE probe lists, after any change to the cells
probes:
	$(PYTHON) benches/netlist.py

# block benches at the typical corner
blocks:
	signoff sim benches/blocks.toml split --corner tt
	signoff sim benches/blocks.toml integ --corner tt
	signoff sim benches/blocks.toml out --corner tt

# second harmonic per unit step of each + path, typical corner
# SENSITIVITY_PATHS=xq_ma,xq_cu runs only the paths named
sensitivity:
	signoff sim benches/blocks.toml sensitivity --corner tt --at vcm_in=1.35 --samples 0 -j 1

# full-scale tone on ten mismatch samples, typical corner
samples:
	TONE_WORKERS=1 signoff sim $(CONFIG) tone --corner tt --at vcm_in=1.35 --samples 10 -j $(JOBS)

tables:
	$(PYTHON) tables/sweep.py
