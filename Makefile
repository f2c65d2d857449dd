# ==============================================================================
# Makefile  benches, tests and sign-off of sutra-bitline
# ==============================================================================

CONFIG  := signoff/bitline.toml
SIM     := signoff sim $(CONFIG)
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: all test signoff benches array column_read column_puf cell_margins sense_offset row_path

# ---- Main job: the whole macro at typical ----------------------------------------
all: array

benches:
	$(PYTHON) benches/make_benches.py

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# ---- One bench at one corner ----------------------------------------------------
array column_read column_puf cell_margins sense_offset row_path:
	$(SIM) $@ --corner $(CORNER)
