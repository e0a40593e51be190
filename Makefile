PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
CORNER := tt_025C_1v80
SET := kit
PLAIN := plain
# a release run refines the grids and rewrites cells/grids, any other run reads them
RELEASE :=
MODE = $(if $(RELEASE),--release)

KIT_CELLS := einvn_1 einvn_4 einvp_2 ebufn_1 ebufn_8
EXTRACTED := $(patsubst %,build/extracted/sky130_fd_sc_hd__%.spice,$(KIT_CELLS))
NETLISTS = $(if $(filter kit,$(SET)),$(EXTRACTED))
RECORD = build/characterise/$(SET)_$(CORNER).json
DISABLE = build/checks/disable_$(SET)_$(CORNER).json
LIBRARY = build/lib/$(SET)_$(CORNER).lib
REPORT := build/signoff/kitcheck/report.json

.PHONY: install netlist stack-order extract characterise leakage first-index check-disable liberty compare \
	compare-kit signoff standin pending kit plain all test

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

install: $(VENV)/.installed

# each stage names the files it reads, and a missing one is made by the stage that writes it
$(EXTRACTED) &:
	signoff extract signoff/kitcheck.toml

build/characterise/%_$(CORNER).json:
	$(MAKE) characterise SET=$* CORNER=$(CORNER) RELEASE=$(RELEASE)

build/checks/disable_%_$(CORNER).json:
	$(MAKE) check-disable SET=$* CORNER=$(CORNER) RELEASE=$(RELEASE)

build/lib/%_$(CORNER).lib:
	$(MAKE) liberty SET=$* CORNER=$(CORNER) RELEASE=$(RELEASE)

$(REPORT):
	$(MAKE) signoff RELEASE=$(RELEASE)

extract:
	signoff extract signoff/kitcheck.toml

characterise: install $(NETLISTS)
	$(BIN)/umbrellabus characterise --set $(SET) --corner $(CORNER) $(MODE)

leakage: install $(NETLISTS)
	$(BIN)/umbrellabus leakage --set $(SET) --corner $(CORNER)

first-index: install $(NETLISTS) $(RECORD)
	$(BIN)/umbrellabus first-index --set $(SET) --corner $(CORNER)

check-disable: install $(NETLISTS) $(RECORD)
	$(BIN)/umbrellabus check-disable --set $(SET) --corner $(CORNER) $(MODE)

liberty: install $(RECORD) $(DISABLE)
	$(BIN)/umbrellabus liberty --set $(SET) --corner $(CORNER)

# signoff's verdict is its last line, and only PASS or OPEN lets the run go on
signoff: install build/lib/kit_$(CORNER).lib
	mkdir -p build
	signoff run signoff/kitcheck.toml | tee build/kitcheck.verdict
	tail -n 1 build/kitcheck.verdict | grep -Eq '^SIGNOFF (PASS|OPEN) '

compare: install build/characterise/kit_$(CORNER).json
	$(BIN)/umbrellabus compare-disable --set kit --corner $(CORNER)

netlist: install
	$(BIN)/umbrellabus netlist

stack-order: install
	$(BIN)/umbrellabus stack-order --set plain

compare-kit: install build/characterise/$(PLAIN)_$(CORNER).json
	$(BIN)/umbrellabus compare-kit --set $(PLAIN) --corner $(CORNER)

standin: install $(EXTRACTED) build/characterise/kit_$(CORNER).json $(REPORT)
	$(BIN)/umbrellabus standin signoff/kitcheck.toml

pending: install
	$(BIN)/umbrellabus pending

kit plain all: RELEASE := yes

kit: install extract characterise leakage first-index check-disable liberty compare signoff standin pending

# the own close and far cells from their schematics, which netlist rewrites from the cell table
plain: install stack-order
	$(MAKE) characterise leakage check-disable liberty SET=$(PLAIN) RELEASE=$(RELEASE)
	$(MAKE) compare-kit PLAIN=$(PLAIN) RELEASE=$(RELEASE)

all: kit plain

# the tests read the kit's and the own sample's built models, the extracted netlists and signoff's report
test: install $(EXTRACTED) build/lib/kit_$(CORNER).lib build/lib/plain-ci_$(CORNER).lib $(REPORT)
	$(BIN)/python -m pytest -q
