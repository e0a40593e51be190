PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
CORNER := tt_025C_1v80

.PHONY: install extract characterise leakage first-index check-disable liberty compare signoff standin pending kit test

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

install: $(VENV)/.installed

extract:
	signoff extract signoff/kitcheck.toml

characterise: install
	$(BIN)/umbrellabus characterise --set kit --corner $(CORNER)

leakage: install
	$(BIN)/umbrellabus leakage --set kit --corner $(CORNER)

first-index: install
	$(BIN)/umbrellabus first-index --set kit --corner $(CORNER)

check-disable: install
	$(BIN)/umbrellabus check-disable --set kit --corner $(CORNER)

liberty: install
	$(BIN)/umbrellabus liberty --set kit --corner $(CORNER)

# signoff's verdict is its last line, and only PASS or OPEN lets the run go on
signoff:
	mkdir -p build
	signoff run signoff/kitcheck.toml | tee build/kitcheck.verdict
	tail -n 1 build/kitcheck.verdict | grep -Eq '^SIGNOFF (PASS|OPEN) '

compare: install
	$(BIN)/umbrellabus compare-disable --set kit --corner $(CORNER)

standin: install
	$(BIN)/umbrellabus standin signoff/kitcheck.toml

pending: install
	$(BIN)/umbrellabus pending

kit: install extract characterise leakage first-index check-disable liberty compare signoff standin pending

test: install
	$(BIN)/python -m pytest -q
