# ----------------------------------------------------------------------------
# Makefile    tests, sign-off, plots and tables of gyrologfilter
# ----------------------------------------------------------------------------

PYTHON ?= python3
CONFIG  = signoff/gyrologfilter.toml
CORE    = signoff/gyro_core.toml
JOBS   ?= 2

# SIM_FLAGS=--schematic runs the trim targets on the schematic core
SIM_FLAGS ?=

.PHONY: test sim sim-ac sim-pulse sim-tone probes blocks crossings sensitivity \
        samples samples-corners \
        selfheating tables layout layout-plot datasheet-plots noise-snr model \
        model-bench model-sweeps model-check trim-samples trim-codes \
        trim-codes-corners bank-plots

# unit tests, both sign-off configurations, then the open items
test:
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	signoff run $(CORE)
	cat signoff/pending

# whole filter at the typical corner, the three benches side by side, then
# the response plots
sim:
	$(MAKE) -j 3 sim-ac sim-pulse sim-tone
	$(PYTHON) doc/plots.py

sim-ac:
	signoff sim $(CONFIG) ac --corner tt --samples 0

sim-pulse:
	signoff sim $(CONFIG) pulse --corner tt

sim-tone:
	signoff sim $(CONFIG) tone --corner tt

# VCE probe lists, after any change to the cells
probes:
	$(PYTHON) benches/netlist.py

# block benches at the typical corner
blocks:
	signoff sim benches/blocks.toml split --corner tt
	signoff sim benches/blocks.toml integ --corner tt
	signoff sim benches/blocks.toml out --corner tt

# each block's shortest bench and the filter's ac at the crossings, once
# outside CI
crossings: layout
	signoff sim benches/crossings.toml ac startup split out sleep integ --samples 0 -j 3

# second harmonic per unit step of each + path, typical corner
# SENSITIVITY_PATHS=xq_ma,xq_cu runs only the paths named
sensitivity:
	signoff sim benches/blocks.toml sensitivity --corner tt --at vcm_in=1.35 --samples 0 -j 1

# full-scale tone on ten mismatch samples (seeds 1 to 10), typical corner
samples:
	signoff sim $(CONFIG) tone --corner tt --at vcm_in=1.35 --samples 10 -j $(JOBS)

# ac bench on ten mismatch samples at the slow and fast corners, drawn core
# as extracted
samples-corners: layout
	signoff sim $(CORE) ac --corner ss_cold,ff_hot --samples 10 -j $(JOBS) \
	    --out build/samples_corners

# ac bench and a power-up from 0 V with the kit's self-heating on, typical
# corner, drawn core as extracted; the decks set hbt_selft=1 after the harness
selfheating: layout
	signoff sim benches/selfheating.toml ac powerup --corner tt -j 2 \
	    --out build/selfheating

# trim search on ten mismatch samples at every corner, both modes, beside
# the nominal runs
trim-samples:
	signoff sim $(CONFIG) trim --samples 10 -j $(JOBS) $(SIM_FLAGS) \
	    --out build/trim_samples

# 17 codes in both modes at ss_cold, for the datasheet's curve
TRIM_CORNER_CODES = 0,4,8,12,16,20,24,29,32,36,40,44,48,52,56,60,63
trim-codes-corners:
	TRIM_CODES=$(TRIM_CORNER_CODES) signoff sim $(DATASHEET) trim_codes \
	    --corner ss_cold $(SIM_FLAGS) --out build/trim_codes_corners

# the bank's curves, from the runs above and the sign-off run
bank-plots:
	$(PYTHON) doc/bank_plots.py

# every trim code in both modes at the typical corner, one ngspice run
TRIM_CODES_CSV = build/trim_codes/spec/trim_codes/tt/codes.csv
trim-codes:
	signoff sim $(DATASHEET) trim_codes --corner tt $(SIM_FLAGS) \
	    --out build/trim_codes
	$(PYTHON) benches/trim.py table $(TRIM_CODES_CSV) \
	    "signoff sim $(DATASHEET) trim_codes --corner tt $(SIM_FLAGS)" \
	    > doc/trim_codes.txt

tables:
	$(PYTHON) tables/sweep.py

# gyro_core GDS from its script, its extraction with the self-heating
# switch put back, then its picture
layout:
	$(PYTHON) layout/gyro_core.py build/gds/gyro_core.gds
	signoff extract $(CORE) gyro_core -D pex=
	$(PYTHON) layout/selft.py

layout-plot: layout
	$(PYTHON) layout/plot.py

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

DATASHEET = benches/datasheet.toml

# response at the corners and crossings, wake-up, THD against amplitude,
# then every curve of the datasheet
datasheet-plots: layout-plot noise-snr
	signoff sim $(DATASHEET) ac --samples 0 -j $(JOBS) --corner \
	    tt,ss_cold,ff_hot,ss_hot,ff_cold,ss_cold_high,ff_hot_low,ss_passives_low,ff_passives_high
	signoff sim $(DATASHEET) wake --corner tt,ss_cold,ff_hot -j $(JOBS)
	signoff sim $(DATASHEET) tone --corner tt -j $(JOBS) \
	    --at tone_level=0.1,0.25,0.5,1,1.5
	$(PYTHON) doc/datasheet_plots.py

# output noise at DC inputs of 0, 0.5 and 1 of full scale, quasi-static SNR
noise-snr: layout
	signoff sim $(DATASHEET) noise_level --corner tt,ss_cold,ff_hot -j $(JOBS) \
	    --at dc_level=0,0.5,1
	$(PYTHON) doc/noise_snr.py

# model bench at one corner, its cutoff from block runs against the window
MODEL_CORNER ?= ff_hot
model-check: layout
	$(PYTHON) model/check.py $(MODEL_CORNER)

# Verilog-A model, compiled by hand
model:
	mkdir -p build/model
	openvaf model/gyrologfilter.va -o build/model/gyrologfilter.osdi

# model bench at every corner, its parameters from block runs
model-bench: layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 1

# long sweeps on the model, parameters from one model bench run at tt
MODEL_PARAMS = build/signoff/gyrologfilter.sim.model/spec/model/tt/model.params
model-sweeps: layout
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) model/sweeps.py $(MODEL_PARAMS) --run "the model bench at tt (signoff sim $(CONFIG) model --corner tt)"
	$(PYTHON) model/plot.py
