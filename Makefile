SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
export PDK_ROOT
export PDK  := ihp-sg13g2
export TMPDIR ?= /tmp
PYTHON      ?= python3
NPROC       := $(shell nproc)

CELLS       := tp_ptat tp_opamp tp_mirror tp_thresh tp_comp tp_startup tp_lvl
NETLISTS    := $(CELLS:%=build/netlist/%.spice)
XSCHEM      := xschem -n -s -q -x --rcfile xschemrc

.PHONY: all schematics netlists cosim logic kat run test signoff pending crossings slow-ramp-fast clean

all: netlists cosim

# The schematics are generated from their device tables and committed; tests/test_schematics.py
# checks that the committed ones are what the tables give.
schematics:
	$(PYTHON) tools/schgen.py $(CELLS:%=xschem/src/%.py)

netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder, or some runs exit 1 with no netlist (kit notes).
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o $(CURDIR)/$(@D) -N $*.spice $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@if grep -qE '\bnet[0-9]+\b' $@; then echo "$@: unlabelled net (xschem's netN) in $*"; exit 1; fi

cosim: build/tb/tp_ctrl_cosim.vvp

build/tb/tp_ctrl_cosim.vvp: rtl/tp_ctrl.sv tb/tp_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/tb/tp_ctrl_tb.vvp: rtl/tp_ctrl.sv tb/tp_ctrl_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

logic: build/tb/tp_ctrl_tb.vvp
	vvp -n $<

kat:
	$(PYTHON) -m pytest -q tests

run: netlists cosim
	$(PYTHON) tools/readout.py

signoff: netlists cosim
	signoff run -j $(NPROC) signoff/tareperiod.toml

pending:
	@echo "---- signoff/pending: open items ----"
	@cat signoff/pending

test: netlists cosim kat
	signoff run -j $(NPROC) signoff/tareperiod.toml; rc=$$?; $(MAKE) -s pending; exit $$rc

# Crossings of the ranges, once outside CI: each block's shortest bench at the slow corner and at
# the three crossing corners of crossings/crossings.toml.
CROSS_BENCHES := loop switches startup supply conv4
CROSS_CORNERS := slow,fast_low,ss_bcs,ff_wcs

crossings: netlists cosim
	signoff sim -j $(NPROC) crossings/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) --samples 0 --out build/crossings

# The 1 ms supply ramp at the fast corner, outside CI: over 15 minutes of oscillation.
slow-ramp-fast: netlists cosim
	signoff sim signoff/tareperiod.toml ramp_slow --corner fast --samples 0 --out build/slow_ramp_fast

clean:
	rm -rf build
