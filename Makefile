# ==============================================================================
# Makefile  benches, tests and sign-off of sutra-bitline
# ==============================================================================

CONFIG  := signoff/bitline.toml
SIM     := signoff sim $(CONFIG)
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: all test signoff benches layout cosim convergence crossings puf_conditions array array_puf column_read column_puf cell_margins sense_offset row_path model sequencer sequencer_flow

# ---- Main job: the whole macro at typical ----------------------------------------
all: array

benches:
	$(PYTHON) benches/make_benches.py

test:
	$(PYTHON) -m pytest -q tests

signoff: layout cosim
	signoff run $(CONFIG)

layout:
	$(MAKE) -C layout

# Icarus build of the sequencer harness that array_puf loads through d_cosim
cosim:
	$(MAKE) -C benches/cosim


# ---- One bench at one corner ----------------------------------------------------
array array_puf column_read column_puf cell_margins sense_offset row_path model: layout cosim
	$(SIM) $@ --corner $(CORNER)

sequencer sequencer_flow:
	$(SIM) $@

# ---- Records outside CI ------------------------------------------------------------
# Each writes its runs under build/records and is summarised in doc/records.rst.
RECORDS := build/records
JOBS    ?= 3

# PUF decisions with every step limit halved, at tt and ss. CHOSEN may name the
# spec folder of a sign-off run, which holds the same dies with the chosen steps.
CHOSEN ?= $(RECORDS)/chosen/spec
convergence: layout cosim
	mkdir -p $(RECORDS)/halved
	$(PYTHON) benches/make_benches.py --step-scale 0.5 --out $(RECORDS)/halved
	sed -e 's#"benches/\(column_puf\|array_puf\)\.sp"#"$(RECORDS)/halved/\1.sp"#' $(CONFIG) > $(RECORDS)/halved/halved.toml
	test -d $(CHOSEN) || $(SIM) column_puf array_puf --corner tt,ss -j $(JOBS) --out $(RECORDS)/chosen > $(RECORDS)/chosen.log
	signoff sim $(RECORDS)/halved/halved.toml column_puf array_puf --corner tt,ss -j $(JOBS) --out $(RECORDS)/halved_runs > $(RECORDS)/halved_runs.log
	$(PYTHON) -m bitline.convergence $(RECORDS)/halved_runs/spec $(CHOSEN) | tee $(RECORDS)/convergence.txt

# Whole macro at the crossings of the supply and temperature ranges
crossings: layout cosim
	$(SIM) array array_puf --corner ss --at vdd=1.98 --at temp=0 -j $(JOBS) --out $(RECORDS)/crossing_ss > $(RECORDS)/crossing_ss.log
	$(SIM) array array_puf --corner ff --at vdd=1.62 --at temp=85 -j $(JOBS) --out $(RECORDS)/crossing_ff > $(RECORDS)/crossing_ff.log

# Transistor responses of 20 dies at tt over the supply and temperature corners.
# REFERENCE may name the spec folder of a sign-off run, which holds the same dies.
REFERENCE ?= $(RECORDS)/puf_nominal/spec
puf_conditions: layout
	test -d $(REFERENCE) || $(SIM) column_puf --corner tt -j $(JOBS) --out $(RECORDS)/puf_nominal > $(RECORDS)/puf_nominal.log
	$(SIM) column_puf --corner tt --at vdd=1.62,1.98 --at temp=0,85 -j $(JOBS) --out $(RECORDS)/puf_corners > $(RECORDS)/puf_corners.log
	$(PYTHON) -m bitline.bitflips $(REFERENCE) $(RECORDS)/puf_corners/spec | tee $(RECORDS)/puf_conditions.txt
