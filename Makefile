PYTHON ?= python3
ASCSIZE ?= $(PYTHON) -m ascsize
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
JOBS ?= $(shell nproc)
export PDK_ROOT PDK

CELLS := rxmix_core_plain rxmix_core rxmix_bias rxmix
# every schematic but the testbenches, the drawn cells and the study cells alike
SCHEMATICS := $(patsubst xschem/%.sch,%,$(filter-out xschem/tb_%.sch,$(wildcard xschem/*.sch)))
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all install lut size export netlist compare loops linearity offset layout checks extract signoff test clean

all: signoff

install:
	$(PYTHON) -m pip install -q -e ".[test]"

lut:
	$(ASCSIZE) lut --jobs $(JOBS)

size: lut
	$(ASCSIZE) size design/rxmix.toml --jobs $(JOBS)

export:
	$(ASCSIZE) export design/sizes/rxmix.toml

# xschem exits 0 even when a tcleval fails, so look for its marks
netlist: export
	mkdir -p build/netlist
	for cell in $(sort $(SCHEMATICS)); do \
	  $(XSCHEM) --tcl "set undo_type memory; set top_is_subckt 1; source build/sizes/rxmix.tcl" \
	    -o build/netlist xschem/$$cell.sch > build/netlist/$$cell.out 2>&1 || exit 1; \
	  if grep -nE '=\?|tcleval|\?$$' build/netlist/$$cell.spice; then \
	    echo "netlist of $$cell has unevaluated sizes"; exit 1; fi; \
	done

# testbench decks for sign-off, named by bench (xschem/tb_conv.sch gives build/bench/conv.spice)
BENCHES := $(patsubst xschem/tb_%.sch,%,$(wildcard xschem/tb_*.sch))

.PHONY: benches
benches: export
	mkdir -p build/bench
	for bench in $(BENCHES); do \
	  rm -f build/bench/$$bench.spice; \
	  $(XSCHEM) --tcl "set undo_type memory; source build/sizes/rxmix.tcl" -N $$bench.spice \
	    -o build/bench xschem/tb_$$bench.sch > build/bench/$$bench.out 2>&1 || exit 1; \
	  test -s build/bench/$$bench.spice || { echo "xschem wrote no deck for $$bench"; exit 1; }; \
	  if grep -nE '=\?|tcleval|\?$$|IS MISSING' build/bench/$$bench.spice; then \
	    echo "deck of $$bench has unevaluated values or a missing symbol"; exit 1; fi; \
	done

layout: export
	mkdir -p build/gds build/layout
	for cell in $(CELLS); do \
	  (cd build/layout && $(MAGIC) ../../layout/$$cell.tcl < /dev/null > $$cell.log 2>&1) \
	    || { tail -20 build/layout/$$cell.log; exit 1; }; \
	  $(PYTHON) layout/gds_fixup.py build/layout/$$cell.gds build/gds/$$cell.gds || exit 1; \
	done

checks: layout
	mkdir -p build/checks
	for cell in $(CELLS); do \
	  $(ASCSIZE) layoutcheck build/gds/$$cell.gds -o build/checks/$$cell.txt || exit 1; \
	done

# a missing view is made by the target that builds every cell, so a fresh clone can start at extract
build/netlist/%.spice:
	$(MAKE) netlist

build/gds/%.gds:
	$(MAKE) layout

# netlists with parallel devices merged, for the testbenches
MERGED := $(CELLS:%=build/merged/%.spice)

extract: $(MERGED)

$(MERGED): build/merged/%.spice: build/gds/%.gds layout/extract.tcl build/netlist/%.spice $(wildcard xschem/tb_*.sch)
	rm -rf build/merged/$*
	mkdir -p build/merged/$*
	(cd build/merged/$* && EXTRACT_CELL=$* EXTRACT_GDS=$(CURDIR)/$< \
	  EXTRACT_SCHEMATIC=$(CURDIR)/build/netlist/$*.spice EXTRACT_NETLIST=$(CURDIR)/$@ \
	  $(MAGIC) $(CURDIR)/layout/extract.tcl < /dev/null > extract.log 2>&1) \
	  || { tail -20 build/merged/$*/extract.log; exit 1; }
	grep '^extract:' build/merged/$*/extract.log

compare: size netlist benches
	$(ASCSIZE) compare design/rxmix.toml --supply-ends --jobs $(JOBS)

loops: size netlist
	$(ASCSIZE) loops design/rxmix.toml --jobs $(JOBS)

linearity: size netlist benches layout extract
	$(ASCSIZE) linearity design/rxmix.toml --jobs $(JOBS)

offset: size netlist benches layout extract
	$(ASCSIZE) offset design/rxmix.toml --jobs $(JOBS)

signoff: size compare loops netlist benches layout checks extract linearity offset
	signoff run signoff/rxmix.toml

# test files run side by side, each in one worker, so that a module's fixtures run once
TEST_JOBS ?= 4

test: size netlist benches layout extract
	$(PYTHON) -m pytest -q -n $(TEST_JOBS) --dist loadfile tests

clean:
	rm -rf build
