#------------------------------------------------------------------------------
# Makefile           filter benches, unit tests and sign-off
#------------------------------------------------------------------------------
CONFIG  := signoff/aaf.toml
PYTHON  ?= python3
BENCH   ?= ac
CORNER  ?= tt

.PHONY: all typical bench unit signoff pending test plots crossings clean

all: test

# corner of each code at typical
typical:
	signoff sim $(CONFIG) ac --corner tt

# one bench at one corner while designing
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# the README's test command; the open items print whatever the verdict
test: unit
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# benches at the corner crossings, outside CI
crossings:
	bash scripts/crossings.sh

# datasheet curves from typical runs
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build .pytest_cache tests/__pycache__ benches/post/__pycache__
