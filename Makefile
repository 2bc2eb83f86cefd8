# wetwell-bias: benches, measurements and sign-off

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/wetwell.toml

SCANS := build/scan/system.inc build/scan/system.save.inc build/scan/pump_block.inc build/scan/en_edge.inc build/scan/en_edge.save.inc
PATTERNS := array/pattern_t180.inc array/pattern_t180_check.inc array/pattern_idle.inc

.PHONY: all gen layout picture sim test pytest signoff pending clean

all: gen layout

# generated includes
build/scan/system.inc: benches/system.sp $(wildcard cells/*.sp array/*.sp) $(PATTERNS) wwb/scan.py wwb/netlist.py
	$(PYTHON) -m wwb.scan benches/system.sp --out $@ --forward-from 9e-6

build/scan/pump_block.inc: benches/pump_block.sp cells/wwb_pump.sp cells/wwb_pump_core.sp wwb/scan.py wwb/netlist.py
	$(PYTHON) -m wwb.scan benches/pump_block.sp --out $@ --under xdut

build/scan/en_edge.inc: benches/en_edge.sp $(wildcard cells/*.sp) wwb/scan.py wwb/netlist.py
	$(PYTHON) -m wwb.scan benches/en_edge.sp --out $@ --under xdut --forward-from 1e-6

# save lines for the nodes that the scan and the bench's own measures read, so the bench
# keeps no other vector: with every internal node saved, the scan's lookups take minutes
build/scan/system.save.inc: build/scan/system.inc array/pattern_t180_check.inc benches/system.sp
	grep -h -v '^\*' $^ | grep -o 'v([^)]*)' | sort -u | xargs -n 12 echo save > $@

build/scan/en_edge.save.inc: build/scan/en_edge.inc
	grep -o 'v([^)]*)' $< | sort -u | xargs -n 12 echo save > $@

gen: $(SCANS)

# pump layout, drawn by klayout.db
build/layout/wwb_pump.gds: layout/wwb_pump.py
	$(PYTHON_EXE) layout/wwb_pump.py $@

layout: build/layout/wwb_pump.gds

# layout picture for the documents
picture: build/layout/wwb_pump.gds layout/render.py
	$(PYTHON_EXE) layout/render.py build/layout/wwb_pump.gds doc/layout_pump.png

# whole circuit at typical
sim: gen
	$(SIGNOFF) sim $(CONFIG) system --corner tt
	$(SIGNOFF) sim $(CONFIG) supply --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: gen layout
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
