# ----------------------------------------------------------------------
# Makefile  Lavbiq typical runs, tests and sign-off
# ----------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/lavbiq.toml

.PHONY: typical test pytest signoff plots probed clean

# ----------------------------------------------------------------------
# Filter at typical, both ranges
# ----------------------------------------------------------------------
typical:
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) twotone --corner tt
	signoff sim $(CONFIG) twotone_lo --corner tt
	$(PYTHON) -m lavbiq.plots build/signoff build/plots

# The datasheet's plots come from the typical runs.
plots: typical
	cp build/plots/response.png build/plots/twotone.png build/plots/twotone_lo.png doc/

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG); status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

# ----------------------------------------------------------------------
# Generated bench netlist
# ----------------------------------------------------------------------
probed:
	$(PYTHON) benches/probed.py > benches/stability_probed.inc

clean:
	rm -rf build
