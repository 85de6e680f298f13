# ----------------------------------------------------------------------
# Makefile  Lavbiq typical runs, tests and sign-off
# ----------------------------------------------------------------------

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG   := signoff/lavbiq.toml

.PHONY: typical slow test pytest signoff plots layout headroom yield linearity mixed tune_mismatch clean

# ----------------------------------------------------------------------
# Filter at typical, both ranges
# ----------------------------------------------------------------------
typical: layout cosim
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) twotone --corner tt
	signoff sim $(CONFIG) twotone_lo --corner tt
	$(PYTHON) -m lavbiq.plots build/signoff build/plots

# The model's cutoff distribution at slow against the transistor filter's
# mismatch samples there
slow: layout cosim
	signoff sim $(CONFIG) ac --corner slow --samples 30
	signoff sim $(CONFIG) model --corner slow
	$(PYTHON) -m lavbiq.plots build/signoff build/plots slow

# The datasheet's plots come from these runs and the drawn layouts. Each
# run draws its plots at once, because a later run of the same bench
# empties its folder.
plots: linearity typical slow
	cp build/plots/response.png build/plots/twotone.png build/plots/twotone_lo.png build/plots/cutoff_slow.png \
	   build/plots/linearity.png doc/
	klayout -zz -r layout/picture.py -rd gds=build/gds/lavbiq_biquad_b.gds -rd png=doc/biquad_b_layout.png
	klayout -zz -r layout/picture.py -rd gds=build/gds/lavbiq.gds -rd png=doc/lavbiq_layout.png

# IM3 against tone level at tt, high range, and the dynamic range against
# the output noise. The datasheet records the last run.
linearity: layout cosim
	-signoff sim $(CONFIG) twotone --corner tt --samples 0 --at tone=0.08,0.16,0.24
	signoff sim $(CONFIG) noise --corner tt --samples 0
	$(PYTHON) -m lavbiq.linearity build/signoff build/plots > build/linearity.txt; \
	status=$$?; cat build/linearity.txt; exit $$status

# ----------------------------------------------------------------------
# Drawn blocks
# ----------------------------------------------------------------------
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

DRAWN := lavbiq_biquad_a lavbiq_biquad_b lavbiq_bias lavbiq

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/lavbiq.py
	klayout -zz -r layout/lavbiq.py -rd cell=$*

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run signoff/biquad_a.toml; first=$$?; \
	signoff run signoff/biquad.toml || first=1; \
	signoff run signoff/bias.toml || first=1; \
	signoff run signoff/top.toml || first=1; \
	signoff run $(CONFIG); status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	[ $$first -eq 0 ] && exit $$status || exit $$first

# ----------------------------------------------------------------------
# Tuning logic for ngspice co-simulation
# ----------------------------------------------------------------------
# A Verilator build that d_cosim loads. vlnggen ends with status 0 even when
# Verilator or the compiler fails, so the library is removed first and must
# exist afterwards.
COSIM     := build/logic/lavbiq_tune_cosim.so
COSIM_DIR := build/logic/cosim

.PHONY: cosim
cosim: $(COSIM)

# Every whole-filter bench loads the library, with the logic held in reset
signoff: cosim

$(COSIM): benches/lavbiq_tune_cosim.v logic/lavbiq_tune.sv
	rm -rf $(COSIM_DIR) $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen $(CURDIR)/benches/lavbiq_tune_cosim.v $(CURDIR)/logic/lavbiq_tune.sv > vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/lavbiq_tune_cosim.so || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	cp $(COSIM_DIR)/lavbiq_tune_cosim.so $@

# ----------------------------------------------------------------------
# Long model run
# ----------------------------------------------------------------------
# The model bench at slow with 1000 biquad samples, with the short test
# and every figure of the model; the datasheet records them, met or not.
yield: layout
	LAVBIQ_MODEL_SAMPLES=1000 LAVBIQ_MODEL_WORKERS=6 signoff sim $(CONFIG) model --corner slow > build/yield_slow.txt 2>&1; \
	status=$$?; \
	cat build/signoff/lavbiq.sim.model/spec/model/slow/command.log >> build/yield_slow.txt; \
	cat build/yield_slow.txt; exit $$status

# The tuning bench at tt with the mixed run: rst_n pulled low during the
# first search, then a request while the filter runs. The design notes
# record the last run.
mixed: layout cosim
	LAVBIQ_TUNE_MIXED=1 signoff sim $(CONFIG) tune --corner tt --samples 0 > build/mixed_tt.txt 2>&1; \
	status=$$?; cat build/mixed_tt.txt; exit $$status

# The tuning bench at slow over 30 fixed-seed mismatch samples, each a
# calibration of the extracted filter from its supply ramp. It runs for
# hours, so it stays out of CI.
tune_mismatch: layout cosim
	signoff sim $(CONFIG) tune --corner slow --samples 30 > build/tune_mismatch_slow.txt 2>&1; \
	status=$$?; cat build/tune_mismatch_slow.txt; exit $$status

# ----------------------------------------------------------------------
# Generated bench netlist
# ----------------------------------------------------------------------
headroom:
	$(PYTHON) benches/headroom.py > benches/twotone_headroom.inc

clean:
	rm -rf build
