PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
CORNER := tt_025C_1v80
SET := kit
PLAIN := plain

.PHONY: install netlist stack-order extract characterise leakage first-index check-disable liberty compare \
	compare-kit signoff standin pending kit plain all test

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

install: $(VENV)/.installed

extract:
	signoff extract signoff/kitcheck.toml

characterise: install
	$(BIN)/umbrellabus characterise --set $(SET) --corner $(CORNER)

leakage: install
	$(BIN)/umbrellabus leakage --set $(SET) --corner $(CORNER)

first-index: install
	$(BIN)/umbrellabus first-index --set $(SET) --corner $(CORNER)

check-disable: install
	$(BIN)/umbrellabus check-disable --set $(SET) --corner $(CORNER)

liberty: install
	$(BIN)/umbrellabus liberty --set $(SET) --corner $(CORNER)

# signoff's verdict is its last line, and only PASS or OPEN lets the run go on
signoff:
	mkdir -p build
	signoff run signoff/kitcheck.toml | tee build/kitcheck.verdict
	tail -n 1 build/kitcheck.verdict | grep -Eq '^SIGNOFF (PASS|OPEN) '

compare: install
	$(BIN)/umbrellabus compare-disable --set kit --corner $(CORNER)

netlist: install
	$(BIN)/umbrellabus netlist

stack-order: install
	$(BIN)/umbrellabus stack-order --set plain

compare-kit: install
	$(BIN)/umbrellabus compare-kit --set $(PLAIN) --corner $(CORNER)

standin: install
	$(BIN)/umbrellabus standin signoff/kitcheck.toml

pending: install
	$(BIN)/umbrellabus pending

kit: install extract characterise leakage first-index check-disable liberty compare signoff standin pending

# the own close and far cells from their schematics, which netlist rewrites from the cell table
plain: install stack-order
	$(MAKE) characterise leakage check-disable liberty SET=$(PLAIN)
	$(MAKE) compare-kit

all: kit plain

test: install
	$(BIN)/python -m pytest -q
