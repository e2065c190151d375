#------------------------------------------------------------------------------
# Makefile           filter benches, unit tests and sign-off
#------------------------------------------------------------------------------
CONFIG  := signoff/aaf.toml
CONFIGS := signoff/aaf.toml signoff/vdta.toml
PYTHON  ?= python3
BENCH   ?= ac
CORNER  ?= tt
PDK_ROOT ?= /opt/pdk

.PHONY: all typical bench unit signoff pending test plots characterise datasheet records logic flow model crossings lines capacitance layout plot-layout clean

all: test

# corner of each code at typical
typical: layout
	signoff sim $(CONFIG) ac --corner tt --samples 0

# one bench at one corner while designing
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the layout test reads the drawn VDTA
unit: layout
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# the README's test command; the open items print whatever the verdict
test: layout unit
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# benches at the corner crossings, outside CI
crossings: layout
	bash scripts/crossings.sh

# bias lines' share of code 3's corner, outside CI
lines: layout
	$(PYTHON) scripts/lines.py

# filter nodes' capacitance by contributor at typical, outside CI
capacitance: layout
	signoff sim $(CONFIG) idd --corner tt > /dev/null
	$(PYTHON) scripts/capacitance.py build/signoff/aaf.sim.idd/spec/idd/tt

# characterisation beyond the rows, outside CI
characterise: layout
	$(PYTHON) doc/characterise.py
	$(PYTHON) doc/datasheet.py --without-signoff

# datasheet curves from the characterisation runs (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py

# datasheet tables after signoff run of both configurations
COMMIT ?= $(shell git rev-parse --short HEAD)
datasheet:
	$(PYTHON) doc/datasheet.py $(COMMIT)

# model, control logic and its stock flow, one run each
model: layout
	signoff sim $(CONFIG) model --corner $(CORNER)

logic:
	signoff sim $(CONFIG) logic --corner tt

flow:
	bash flow/run.sh build/flow

# records too long for CI, from the model at typical
records: layout
	$(PYTHON) model/records.py

# drawn VDTA core and its picture
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	rm -f build/gds/vdta.gds
	$(KLAYOUT) -r layout/vdta.py

plot-layout: layout
	$(KLAYOUT) -r layout/plot.py

clean:
	rm -rf build .pytest_cache tests/__pycache__ benches/__pycache__ benches/post/__pycache__ benches/logic/__pycache__ flow/__pycache__
