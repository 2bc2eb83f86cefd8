# wetwell-bias: benches, measurements and sign-off

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/wetwell.toml

SCANS := build/scan/system.inc build/scan/system.save.inc build/scan/pump_block.inc build/scan/en_edge.inc build/scan/en_edge.save.inc
PATTERNS := array/pattern_t180.inc array/pattern_t180_check.inc array/pattern_idle.inc

.PHONY: all gen layout model logic picture flow flow-picture sim test pytest signoff pending ramps crossings datasheet clean ctrl-netlist \
	records records-params records-trimtemp records-ripple records-limit-cycle records-mismatch

all: gen layout model

# control logic: the routed gate netlist as a subcircuit of kit cells
NETLIST ?= build/flow/wwb_ctrl.v

build/ctrl/wwb_ctrl.sp: $(NETLIST) wwb/gates.py
	mkdir -p build/ctrl
	$(PYTHON) -m wwb.gates $(NETLIST) --out $@

# renew the committed copy; signoff's rebuilt check compares it with build/ctrl/wwb_ctrl.sp
ctrl-netlist: build/ctrl/wwb_ctrl.sp
	cp $< cells/wwb_ctrl.sp

# the logic's kit cells as signoff extracts them for the benches, for the scans and start states
KIT_CELLS := $(shell sed -n 's/^X.* \(sky130_fd_sc_hd__[a-z0-9_]*\)$$/\1/p' cells/wwb_ctrl.sp | sort -u)
EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)

build/extracted/kit_cells.stamp: cells/wwb_ctrl.sp $(CONFIG)
	$(SIGNOFF) extract $(CONFIG) $(KIT_CELLS)
	touch $@

# flops of the logic released, loaded, idle and READY high, for the pre-charged decks
build/ctrl/regulating.inc: build/extracted/kit_cells.stamp cells/wwb_ctrl.sp wwb/ctrlstate.py
	$(PYTHON) -m wwb.ctrlstate cells/wwb_ctrl.sp --instance xdut.xctrl --out $@ --library $(EXTRACTED)

# generated includes
build/scan/system.inc: benches/system.sp $(wildcard cells/*.sp array/*.sp) $(PATTERNS) wwb/scan.py wwb/netlist.py build/extracted/kit_cells.stamp
	$(PYTHON) -m wwb.scan benches/system.sp --out $@ --forward-from 9e-6 --library $(EXTRACTED)

build/scan/pump_block.inc: benches/pump_block.sp cells/wwb_pump.sp cells/wwb_pump_core.sp wwb/scan.py wwb/netlist.py
	$(PYTHON) -m wwb.scan benches/pump_block.sp --out $@ --under xdut

build/scan/en_edge.inc: benches/en_edge.sp $(wildcard cells/*.sp) wwb/scan.py wwb/netlist.py build/ctrl/regulating.inc
	$(PYTHON) -m wwb.scan benches/en_edge.sp --out $@ --under xdut --forward-from 1e-6 --library $(EXTRACTED)

# save lines for the nodes that the scan and the bench's own measures read, so the bench
# keeps no other vector: with every internal node saved, the scan's lookups take minutes
build/scan/system.save.inc: build/scan/system.inc array/pattern_t180_check.inc benches/system.sp
	grep -h -v '^\*' $^ | grep -o 'v([^)]*)' | sort -u | xargs -n 12 echo save > $@

build/scan/en_edge.save.inc: build/scan/en_edge.inc
	grep -o 'v([^)]*)' $< | sort -u | xargs -n 12 echo save > $@

gen: $(SCANS) build/ctrl/regulating.inc

# pump layout, drawn by klayout.db
build/layout/wwb_pump.gds: layout/wwb_pump.py
	$(PYTHON_EXE) layout/wwb_pump.py $@

layout: build/layout/wwb_pump.gds

# real-number model under Verilator
VERILATOR ?= verilator
MODEL_SOURCES := model/wwb_model.sv model/wwb_plant.sv

build/model/wwb_model: $(MODEL_SOURCES)
	@mkdir -p build/model
	$(VERILATOR) --binary --timing -O2 -Wno-ZERODLY --top-module wwb_model --Mdir build/model/obj -o ../wwb_model $(MODEL_SOURCES) > build/model/build.log
	@echo "model: built $@"

model: build/model/wwb_model

# control logic: the bench around the model's plant (Verilator) and the reset test (Icarus), into build/logic
logic:
	$(PYTHON) -m wwb.logic

# layout picture for the documents
picture: build/layout/wwb_pump.gds layout/render.py
	$(PYTHON_EXE) layout/render.py build/layout/wwb_pump.gds doc/layout_pump.png

# control logic through the stock OpenROAD flow; the routed netlist keeps fill and tap cells
FLOW_SOURCES := rtl/wwb_ctrl.sv flow/config.mk flow/wwb_ctrl.sdc flow/post_cts.tcl flow/timing.tcl wwb/flow.py

build/flow/wwb_ctrl.v: $(FLOW_SOURCES)
	$(PYTHON) -m wwb.flow --work build/flow

flow: build/flow/wwb_ctrl.v

flow-picture: build/flow/wwb_ctrl.v flow/render.py
	$(PYTHON_EXE) flow/render.py build/flow/results/sky130hd/wwb_ctrl/base/6_final.gds doc/layout_ctrl.png

# whole circuit at typical: every bench simulates the drawn pump core, so the layout comes first
# The benches run side by side, one ngspice thread each. signoff sim exits non-zero on a missed
# row, so each status is kept and the target fails once both have printed their figures.
SIM_BENCHES := system supply

sim: gen layout
	@mkdir -p build/sim
	@for bench in $(SIM_BENCHES); do \
	  ( echo "sim: $$bench at tt started"; status=0; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --out build/sim/$$bench > build/sim/$$bench.txt 2>&1 || status=$$?; \
	    grep -h "^$$bench tt\|^row " build/sim/$$bench.txt || true; \
	    echo "sim: $$bench ended with status $$status ($$(tail -n 1 build/sim/$$bench.txt))"; \
	    echo $$status > build/sim/$$bench.status ) & \
	done; wait; \
	for bench in $(SIM_BENCHES); do test "$$(cat build/sim/$$bench.status)" = 0 || exit 1; done

# power-on at both ends of the supported VDD ramp range, tt and ss side by side, outside CI
RAMP_TIMES := 5e-6 1e-3
RAMP_CORNERS := tt ss

ramps: gen layout
	@mkdir -p build/ramps
	@for corner in $(RAMP_CORNERS); do \
	  ( for ramp in $(RAMP_TIMES); do \
	      echo "ramps: $$corner, $$ramp s ramp, started"; \
	      $(SIGNOFF) sim benches/ramps.toml ramp --corner $$corner --at ramp=$$ramp --out build/ramps/$$corner-$$ramp \
	        > build/ramps/$$corner-$$ramp.txt 2>&1 || echo "ramps: $$corner, $$ramp s ramp failed"; \
	      grep -h "^ramp $$corner" build/ramps/$$corner-$$ramp.txt || true; \
	    done ) & \
	done; wait

# each block's shortest bench and the system bench at the crossings of the ranges, outside CI
CROSSINGS := ss_cold_high ff_hot_low ss_high_passives ff_low_passives
CROSSING_BENCHES := ref_block comp_block pump_block array_block en_edge system

crossings: gen layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  ( for bench in $(CROSSING_BENCHES); do \
	      echo "crossings: $$bench at $$corner started"; \
	      $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$corner-$$bench \
	        > build/crossings/$$corner-$$bench.txt 2>&1 || echo "crossings: $$bench at $$corner failed"; \
	      grep -h "^row \|^$$bench $$corner" build/crossings/$$corner-$$bench.txt || true; \
	    done ) & \
	done; wait

# long records of the model, outside CI: parameters at 0, 27 and 70 C for each corner, one corner at a time
RECORD_CORNERS := tt ss ff
RECORD_PARAMS := $(RECORD_CORNERS:%=build/records/params-%.txt)
RECORD_SOURCES := benches/records.toml wwb/extract.py wwb/codetable.py wwb/fixture.py $(wildcard cells/*.sp) build/layout/wwb_pump.gds

build/records/params-%.txt: $(RECORD_SOURCES)
	@mkdir -p build/records
	@echo "records: parameters at $* started"
	$(SIGNOFF) sim benches/records.toml model_params --corner $* --out build/records/params-$* > build/records/params-$*.log 2>&1
	cp build/records/params-$*/spec/model_params/$*/model_parameters.txt $@

records-params: $(RECORD_PARAMS)

records-trimtemp: model $(RECORD_PARAMS)
	$(PYTHON) -m wwb.records write trimtemp --target $@ $(foreach c,$(RECORD_CORNERS),--params $(c)=build/records/params-$(c).txt)

records-ripple: model $(RECORD_PARAMS)
	$(PYTHON) -m wwb.records write ripple --target $@ $(foreach c,$(RECORD_CORNERS),--params $(c)=build/records/params-$(c).txt)

records-limit-cycle: model build/records/params-ss.txt
	$(PYTHON) -m wwb.records write limit_cycle --target $@ --params ss=build/records/params-ss.txt

# 30 samples, two at a time, each on one ngspice thread. The record is written even when a
# sample fails, and names that sample, but the target still fails.
records-mismatch: model build/records/params-tt.txt
	@status=0; $(SIGNOFF) sim benches/records.toml model_mismatch --corner tt --samples 30 -j 2 \
	  --out build/records/mismatch > build/records/mismatch.log 2>&1 || status=$$?; \
	$(PYTHON) -m wwb.records write mismatch --target $@ --runs build/records/mismatch/spec || status=$$?; \
	exit $$status

records: records-trimtemp records-ripple records-limit-cycle records-mismatch

pytest:
	$(PYTHON) -m pytest -q tests

# datasheet tables and plots from the last signoff run, the model's records and make ramps
RUNS ?= build/signoff
RAMPS ?= build/ramps

datasheet:
	$(PYTHON) doc/datasheet.py $(RUNS) --ramps $(RAMPS)

# every configuration in signoff/: the drawn pump alone, then the whole generator
signoff: gen layout model build/ctrl/wwb_ctrl.sp
	@status=0; $(SIGNOFF) run signoff/pump.toml || status=$$?; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
