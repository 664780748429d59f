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
KLAYOUT_PY  ?= $(or $(PYTHON_EXE),python3)
MAGIC       := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT      := $(wildcard layout/*.tcl layout/*.py)

.PHONY: all netlists layout layout-png rule-margins cosim logic flow gates datasheet kat run test signoff pending crossings slow-ramp-fast noise-transient model-curve model-spread clean

all: netlists layout cosim

netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder, or some runs exit 1 with no netlist (kit notes).
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o $(CURDIR)/$(@D) -N $*.spice $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@if grep -qE '\bnet[0-9]+\b' $@; then echo "$@: unlabelled net (xschem's netN) in $*"; exit 1; fi

# tp_core's schematic for LVS and for --schematic runs: the hand-written level and its two leaves.
build/netlist/tp_core.spice: netlist/tp_core.spice build/netlist/tp_ptat.spice build/netlist/tp_opamp.spice
	cat $^ > $@

# LAYOUT
# Magic writes rhigh without EXTBlock and nSD; fix_res.py adds them (kit notes).
layout: build/layout/tp_core.gds build/layout/tp_core_pex.spice

build/layout/npn13G2_nx4.gds: layout/npn_nx4.py
	@mkdir -p $(@D)
	$(KLAYOUT_PY) $< $@

build/layout/tp_core.gds: $(LAYOUT) build/layout/npn13G2_nx4.gds
	@mkdir -p $(@D)
	$(MAGIC) layout/write_gds.tcl </dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/tp_core_magic.gds || { tail -20 build/layout/magic.log; echo "Magic wrote no GDS"; exit 1; }
	$(KLAYOUT_PY) layout/fix_res.py build/layout/tp_core_magic.gds $@

# Magic's extraction through signoff, then the schematic's instance settings (tools/pex_params.py).
build/layout/tp_core_pex.spice: build/layout/tp_core.gds build/netlist/tp_core.spice tools/pex_params.py
	signoff extract -D pex= signoff/tp_core.toml tp_core
	$(PYTHON) tools/pex_params.py build/extracted/tp_core.spice $@

layout-png: build/layout/tp_core.gds
	$(KLAYOUT_PY) tools/layout_png.py $< docs/tp_core_layout.png

rule-margins: build/layout/tp_core.gds
	$(KLAYOUT_PY) tools/rulemargins.py $<

cosim: build/tb/tp_ctrl_cosim.vvp

build/tb/tp_ctrl_cosim.vvp: rtl/tp_ctrl.sv tb/tp_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/tb/tp_ctrl_tb.vvp: rtl/tp_ctrl.sv tb/tp_ctrl_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

logic: build/tb/tp_ctrl_tb.vvp
	vvp -n $<

# tp_ctrl through the stock flow, its slack and routing DRC, and the bench on its netlist.
flow:
	$(PYTHON) tools/flow_bench.py

gates:
	bash tools/gate_bench.sh

kat:
	$(PYTHON) -m pytest -q tests

run: netlists layout cosim
	$(PYTHON) tools/readout.py

signoff: netlists layout cosim
	signoff run -j $(NPROC) signoff/tp_core.toml
	signoff run -j $(NPROC) signoff/tareperiod.toml

pending:
	@echo "---- signoff/pending: open items ----"
	@cat signoff/pending

# tp_core's own configuration first: its DRC, LVS, extraction, loop_core row and layout fault.
test: netlists layout cosim kat
	$(KLAYOUT_PY) tools/rulemargins.py build/layout/tp_core.gds
	signoff run -j $(NPROC) signoff/tp_core.toml; core=$$?; \
	signoff run -j $(NPROC) signoff/tareperiod.toml; rc=$$?; \
	$(MAKE) -s pending; test $$core -eq 0 && exit $$rc || exit $$core

# Crossings of the ranges, once outside CI: each block's shortest bench at the slow corner and at
# the crossing corners of crossings/crossings.toml, then the input pairs' headroom on the
# schematic (it probes devices by name). The supply row is judged at tt only, so the first run
# reports it missed at the hot crossings; both runs go on.
CROSS_BENCHES := loop switches startup supply conv4
CROSS_SKEWED  := sf_hot_low,sf_hot_high,sf_cold_low,sf_cold_high,fs_hot_low,fs_hot_high,fs_cold_low,fs_cold_high
CROSS_CORNERS := slow,fast_low,ss_bcs,ff_wcs,$(CROSS_SKEWED)

crossings: netlists layout cosim
	signoff sim -j $(NPROC) crossings/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) --samples 0 --out build/crossings; \
	signoff sim -j $(NPROC) crossings/crossings.toml headroom --schematic --corner tt,fast,$(CROSS_CORNERS) --samples 0 --out build/crossings_headroom; \
	$(PYTHON) tools/crossings_table.py --crossings build/crossings/spec --headroom build/crossings_headroom/spec \
	  --corners $(CROSS_CORNERS) --headroom-corners tt,fast,$(CROSS_CORNERS)

# The 1 ms supply ramp at the fast corner, outside CI: 13 to 19 minutes of oscillation.
slow-ramp-fast: netlists layout cosim
	signoff sim signoff/tareperiod.toml ramp_slow --corner fast --samples 0 --out build/slow_ramp_fast

# The resolution estimate against a seeded noise transient at tt, outside CI: the noise bench, then
# NOISE_RUNS conversions with noise shaped to its spectra, each its own window of one record.
NOISE_RUNS ?= 30
NOISE_OUT  ?= build/noise_transient

noise-transient: netlists layout
	signoff sim signoff/tareperiod.toml noise --corner tt --samples 0 --out $(NOISE_OUT)/estimate
	$(PYTHON) tools/noise_tran.py --noise $(NOISE_OUT)/estimate/spec/noise/tt --out $(NOISE_OUT) --runs $(NOISE_RUNS) --seed 1

# Long records on the model, outside CI: the transfer curve from -40 to 125 C at each corner,
# and the model bench over mismatch samples at tt.
model-curve: netlists layout
	signoff sim -j 3 signoff/tareperiod.toml model --corner tt,slow,fast --samples 0 --out build/model_curve
	$(PYTHON) tools/model_records.py curve build/model_curve/spec/model --out build/model_curve/records

model-spread: netlists layout
	signoff sim -j $(NPROC) signoff/tareperiod.toml model --corner tt --samples 10 --out build/model_spread
	$(PYTHON) tools/model_records.py spread build/model_spread/spec/model

# The datasheet's plots from a model-curve run and a conv4 run, and its table from a signoff
# run's values; each names its run.
CURVES  ?= build/model_curve/records
CONV4   ?= build/run/spec/conv4/tt
SIGNOFF ?= build/signoff

datasheet:
	@test -n "$(RUN_CURVES)" -a -n "$(RUN_CONV4)" -a -n "$(RUN_TABLE)" || \
	  { echo "datasheet: name the runs, RUN_CURVES=... RUN_CONV4=... RUN_TABLE=..."; exit 1; }
	$(PYTHON) tools/datasheet_plots.py --curves $(CURVES) --conv4 $(CONV4) \
	  --run-curves "$(RUN_CURVES)" --run-conv4 "$(RUN_CONV4)" --out docs
	$(PYTHON) tools/datasheet_table.py --run "$(RUN_TABLE)" --into docs/datasheet.md \
	  --pair signoff/tareperiod.toml $(SIGNOFF)/tareperiod/spec/values.csv \
	  --pair signoff/tp_core.toml $(SIGNOFF)/tp_core/spec/values.csv
	$(PYTHON) tools/datasheet_supply.py --run "$(RUN_TABLE)" --into docs/datasheet.md \
	  $(foreach c,tt slow fast,--model $(c)=$(SIGNOFF)/tareperiod/spec/model/$(c)/command.log \
	  --noise $(c)=$(SIGNOFF)/tareperiod/spec/noise/$(c))

clean:
	rm -rf build
