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

# the drawn cells: CI's sample, and every drawn cell in the release variant of signoff/umbrellabus.toml
DRAWN_CI := ub_einvn_close_1 ub_einvn_far_1 ub_einvp_close_2 ub_einvp_far_2 ub_ebufn_close_2 ub_ebufn_far_2
DRAWN_ALL := $(foreach kind,einvn einvp,$(foreach drive,1 2 4,$(foreach arrangement,close far,ub_$(kind)_$(arrangement)_$(drive)))) \
	$(foreach drive,1 2 4 8,$(foreach arrangement,close far,ub_ebufn_$(arrangement)_$(drive)))
DRAWN_CORNERS := tt_025C_1v80 ss_125C_1v60
SAMPLE = $(if $(filter drawn,$(SET)),release,ci)
DRAWN_SET = $(if $(filter drawn,$(SET)),drawn,drawn-ci)
DRAWN_EXTRACTED = $(patsubst %,build/extracted/%.spice,$(if $(filter drawn,$(SET)),$(DRAWN_ALL),$(DRAWN_CI)))
DRAWN_LIBS = $(foreach corner,$(DRAWN_CORNERS),build/lib/$(DRAWN_SET)_$(corner).lib)
# the receiver from the C-only extraction that signoff simulates for signoff/receiver.toml, at both locked corners
RECEIVER_NETLIST := build/extracted/c/sky130_fd_sc_hd__buf_1.spice
RECEIVER_LIBS := $(foreach corner,$(DRAWN_CORNERS),build/lib/receiver_$(corner).lib)
NETLISTS = $(if $(filter kit,$(SET)),$(EXTRACTED),$(if $(filter drawn drawn-ci,$(SET)),$(DRAWN_EXTRACTED),$(if \
	$(filter receiver,$(SET)),$(RECEIVER_NETLIST))))
STACKS = $(if $(filter kit,$(SET)),plain,$(SET))
RECORD = build/characterise/$(SET)_$(CORNER).json
DISABLE = $(if $(filter receiver,$(SET)),,build/checks/disable_$(SET)_$(CORNER).json)
CAPACITANCE = $(if $(filter kit,$(SET)),,build/checks/capacitance_$(SET)_$(CORNER).json)
LIBRARY = build/lib/$(SET)_$(CORNER).lib
REPORT := build/signoff/kitcheck/report.json

.PHONY: install netlist stack-order extract characterise leakage first-index check-disable check-capacitance liberty compare \
	compare-kit signoff standin pending kit plain all test draw extract-drawn signoff-drawn standin-drawn \
	compare-drawn drawn layout-table straps piece-rule strap-config signoff-straps check-straps reduction-rule reduce \
	receiver playback

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

install: $(VENV)/.installed

# each stage names the files it reads, and a missing one is made by the stage that writes it
$(EXTRACTED) &:
	signoff extract signoff/kitcheck.toml

$(RECEIVER_NETLIST):
	signoff extract signoff/receiver.toml sky130_fd_sc_hd__buf_1 --to $(dir $@)

$(DRAWN_EXTRACTED) &:
	$(BIN)/umbrellabus draw
	signoff extract signoff/umbrellabus.toml -D sample=$(SAMPLE)

build/characterise/%_$(CORNER).json:
	$(MAKE) characterise SET=$* CORNER=$(CORNER) RELEASE=$(RELEASE)

build/checks/disable_%_$(CORNER).json:
	$(MAKE) check-disable SET=$* CORNER=$(CORNER) RELEASE=$(RELEASE)

build/checks/capacitance_%_$(CORNER).json:
	$(MAKE) check-capacitance SET=$* CORNER=$(CORNER) RELEASE=$(RELEASE)

build/lib/%_$(CORNER).lib:
	$(MAKE) liberty SET=$* CORNER=$(CORNER) RELEASE=$(RELEASE)

$(REPORT):
	$(MAKE) signoff RELEASE=$(RELEASE)

build/lib/receiver_%.lib:
	$(MAKE) liberty SET=receiver CORNER=$* RELEASE=$(RELEASE)

build/lib/drawn-ci_%.lib:
	$(MAKE) liberty SET=drawn-ci CORNER=$* RELEASE=$(RELEASE)

build/lib/drawn_%.lib:
	$(MAKE) liberty SET=drawn CORNER=$* RELEASE=$(RELEASE)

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

check-capacitance: install $(NETLISTS) $(RECORD)
	$(BIN)/umbrellabus check-capacitance --set $(SET) --corner $(CORNER)

liberty: install $(RECORD) $(DISABLE) $(CAPACITANCE)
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

stack-order: install $(NETLISTS)
	$(BIN)/umbrellabus stack-order --set $(STACKS)

draw: install
	$(BIN)/umbrellabus draw

extract-drawn: draw
	signoff extract signoff/umbrellabus.toml -D sample=$(SAMPLE)

signoff-drawn: install $(DRAWN_EXTRACTED) $(DRAWN_LIBS)
	$(BIN)/umbrellabus verilog --set $(DRAWN_SET)
	mkdir -p build
	signoff run signoff/umbrellabus.toml -D sample=$(SAMPLE) | tee build/umbrellabus-$(SAMPLE).verdict
	tail -n 1 build/umbrellabus-$(SAMPLE).verdict | grep -Eq '^SIGNOFF (PASS|OPEN) '

standin-drawn: install build/signoff/umbrellabus-$(SAMPLE)/report.json
	$(BIN)/umbrellabus standin signoff/umbrellabus.toml --define sample=$(SAMPLE)

build/signoff/umbrellabus-%/report.json:
	$(MAKE) signoff-drawn SET=$(if $(filter release,$*),drawn,drawn-ci) RELEASE=$(RELEASE)

# the extracted cells against their schematics at the typical corner, and far against close at both
VIEW_CELLS = $(if $(filter drawn,$(SET)),$(foreach cell,einvn_close_1 einvn_far_1 einvn_close_4 einvn_far_4 \
	einvp_close_2 einvp_far_2 ebufn_close_1 ebufn_far_1 ebufn_close_8 ebufn_far_8,ub_$(cell)),ub_einvn_close_1 \
	ub_einvn_far_1 ub_einvp_close_2)

compare-drawn: install
	$(BIN)/umbrellabus compare-views --set $(if $(filter drawn,$(SET)),plain,plain-ci) --against $(DRAWN_SET) \
		--corner tt_025C_1v80 --cells $(VIEW_CELLS)
	$(foreach corner,$(DRAWN_CORNERS),$(BIN)/umbrellabus compare-arrangements --set $(DRAWN_SET) --corner $(corner);)

compare-kit: install build/characterise/$(PLAIN)_$(CORNER).json
	$(BIN)/umbrellabus compare-kit --set $(PLAIN) --corner $(CORNER)

# the receiver characterised at both corners and signed off as a library of one cell
receiver: install
	signoff extract signoff/receiver.toml sky130_fd_sc_hd__buf_1 --to $(dir $(RECEIVER_NETLIST))
	$(foreach corner,$(DRAWN_CORNERS),$(MAKE) characterise leakage check-capacitance liberty SET=receiver \
		CORNER=$(corner) RELEASE=$(RELEASE) &&) true
	mkdir -p build
	signoff run signoff/receiver.toml | tee build/receiver.verdict
	tail -n 1 build/receiver.verdict | grep -Eq '^SIGNOFF (PASS|OPEN) '

standin: install $(EXTRACTED) build/characterise/kit_$(CORNER).json $(REPORT)
	$(BIN)/umbrellabus standin signoff/kitcheck.toml

pending: install
	$(BIN)/umbrellabus pending

kit plain drawn all: RELEASE := yes

kit: install extract characterise leakage first-index check-disable check-capacitance liberty compare signoff standin pending

# the own close and far cells from their schematics, which netlist rewrites from the cell table
plain: install stack-order
	$(MAKE) characterise leakage check-disable check-capacitance liberty SET=$(PLAIN) RELEASE=$(RELEASE)
	$(MAKE) compare-kit PLAIN=$(PLAIN) RELEASE=$(RELEASE)

# the drawn einvn and einvp cells from their RC extraction at both locked corners, signed off as a library
drawn: install
	$(MAKE) draw
	$(MAKE) stack-order SET=drawn
	$(foreach corner,$(DRAWN_CORNERS),$(MAKE) characterise leakage check-disable check-capacitance liberty SET=drawn \
		CORNER=$(corner) RELEASE=$(RELEASE) &&) true
	$(MAKE) signoff-drawn standin-drawn compare-drawn layout-table SET=drawn RELEASE=$(RELEASE)
	$(MAKE) straps piece-rule strap-config signoff-straps check-straps reduction-rule reduce SET=drawn

all: kit plain drawn

# the tests read the kit's and the own sample's built models, the extracted netlists, signoff's report and the
# CI sample's strap nets and their reduced forms
test: install $(EXTRACTED) build/lib/kit_$(CORNER).lib build/lib/plain-ci_$(CORNER).lib $(REPORT) \
	build/checks/straps_ci.json build/checks/reduction_ci.json
	$(BIN)/python -m pytest -q

# the strap designs of the drawn sample, their nets cut from Magic's flat extraction and signoff's flat netlists
RECEIVER_EXTRACTED := build/extracted/sky130_fd_sc_hd__buf_1.spice

$(RECEIVER_EXTRACTED):
	signoff extract signoff/straps.toml sky130_fd_sc_hd__buf_1

straps: install $(DRAWN_EXTRACTED) $(DRAWN_LIBS) $(RECEIVER_EXTRACTED)
	$(BIN)/umbrellabus verilog --set $(DRAWN_SET)
	$(BIN)/umbrellabus straps --sample $(SAMPLE)
	$(BIN)/umbrellabus strap-spef --sample $(SAMPLE)
	signoff extract signoff/straps.toml -D sample=$(SAMPLE)

# a release run derives the piece rule's figures again and fails when the stated ones differ
piece-rule: install build/lib/drawn_tt_025C_1v80.lib build/lib/drawn_ss_125C_1v60.lib
	$(BIN)/umbrellabus piece-rule

# a release run rewrites the committed configuration's steps from runs at the slow corner
strap-config: install
	$(BIN)/umbrellabus strap-config --sample $(SAMPLE)

signoff-straps: install
	mkdir -p build
	signoff run signoff/straps.toml -D sample=$(SAMPLE) | tee build/straps-$(SAMPLE).verdict
	tail -n 1 build/straps-$(SAMPLE).verdict | grep -Eq '^SIGNOFF (PASS|OPEN) '

# the least load of each strap at both corners, with the receiver's own Liberty of the corner
check-straps: install $(RECEIVER_LIBS)
	$(BIN)/umbrellabus check-division --sample $(SAMPLE)
	$(BIN)/umbrellabus check-spef --sample $(SAMPLE)
	$(BIN)/umbrellabus check-stacks --sample $(SAMPLE)
	$(BIN)/umbrellabus check-straps --sample $(SAMPLE)
	$(BIN)/umbrellabus strap-sta --sample $(SAMPLE)

# a release run derives the issuance rule's figures again and fails when the stated ones differ
reduction-rule: install build/lib/drawn_tt_025C_1v80.lib build/lib/drawn_ss_125C_1v60.lib
	$(BIN)/umbrellabus reduction-rule

reduce: install $(DRAWN_LIBS) build/checks/straps_$(SAMPLE).json
	$(BIN)/umbrellabus reduce --sample $(SAMPLE)

# every strap driver timed by OpenSTA in its own view and played back in ngspice; kept out of CI and the drawn run
# until its gate passes, as signoff/pending says
playback: install $(DRAWN_LIBS) $(RECEIVER_LIBS) build/checks/straps_$(SAMPLE).json
	$(BIN)/umbrellabus playback --sample $(SAMPLE)

build/checks/reduction_%.json:
	$(MAKE) reduce SET=$(if $(filter release,$*),drawn,drawn-ci)

build/checks/straps_%.json:
	$(MAKE) straps check-straps SET=$(if $(filter release,$*),drawn,drawn-ci)

# the kit's cells of the drawn functions and drives, extracted as the drawn cells are, for the size table
KIT_DRAWN := $(foreach kind,einvn einvp,$(foreach drive,1 2 4,sky130_fd_sc_hd__$(kind)_$(drive))) \
	$(foreach drive,1 2 4 8,sky130_fd_sc_hd__ebufn_$(drive))

layout-table: install build/signoff/umbrellabus-$(SAMPLE)/report.json
	signoff extract signoff/umbrellabus.toml $(KIT_DRAWN) --to build/kitwiring --out build/kitwiring/log
	$(BIN)/umbrellabus layout-table --config signoff/umbrellabus.toml --define sample=$(SAMPLE)
	$(BIN)/umbrellabus offstate-table --set $(DRAWN_SET) --corner tt_025C_1v80
