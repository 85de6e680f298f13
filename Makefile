# ----------------------------------------------------------------------
# Makefile  Lavbiq typical runs, tests and sign-off
# ----------------------------------------------------------------------

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG   := signoff/lavbiq.toml

.PHONY: typical test pytest signoff plots layout headroom clean

# ----------------------------------------------------------------------
# Filter at typical, both ranges
# ----------------------------------------------------------------------
typical: layout
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) twotone --corner tt
	signoff sim $(CONFIG) twotone_lo --corner tt
	$(PYTHON) -m lavbiq.plots build/signoff build/plots

# The datasheet's plots come from the typical runs and the drawn biquad.
plots: typical
	cp build/plots/response.png build/plots/twotone.png build/plots/twotone_lo.png doc/
	klayout -zz -r layout/picture.py -rd gds=build/gds/lavbiq_biquad_b.gds -rd png=doc/biquad_b_layout.png

# ----------------------------------------------------------------------
# Drawn biquad B
# ----------------------------------------------------------------------
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/lavbiq_biquad_b.gds

build/gds/lavbiq_biquad_b.gds: layout/biquad_b.py
	klayout -zz -r layout/biquad_b.py -rd cell=lavbiq_biquad_b

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run signoff/biquad.toml; first=$$?; \
	signoff run $(CONFIG); status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	[ $$first -eq 0 ] && exit $$status || exit $$first

# ----------------------------------------------------------------------
# Generated bench netlist
# ----------------------------------------------------------------------
headroom:
	$(PYTHON) benches/headroom.py > benches/twotone_headroom.inc

clean:
	rm -rf build
