# dense-bridge: build and check targets. `make test` is what CI and the README call.
SHELL := /bin/bash
CONFIG := signoff/dense-bridge.toml
PYTHON ?= python3
# Icarus 13: ngspice's d_cosim loads its run-time library, which refuses older .vvp files
IVERILOG ?= /usr/local/bin/iverilog
export TMPDIR ?= /tmp

.PHONY: tables cosim typical corners mismatch layout model trim datasheet test pytest signoff ctrl clean

## gm/ID tables of the kit's MOS devices (tables/gmid.csv, tables/gmid.png)
tables:
	$(PYTHON) tables/gmid.py

## the controller compiled for ngspice's d_cosim (used by every conversion deck)
cosim: build/cosim/db_ctrl.vvp
build/cosim/db_ctrl.vvp: rtl/db_ctrl.sv rtl/db_ctrl_cosim.sv
	mkdir -p build/cosim
	$(IVERILOG) -g2012 -s db_ctrl_cosim -o $@ rtl/db_ctrl_cosim.sv rtl/db_ctrl.sv

## one 128-cycle conversion of the whole macro at tt: count against the ideal bridge ratio
typical: cosim
	signoff sim $(CONFIG) typical --corner tt

## the same conversion at every corner of the specification
corners: cosim
	signoff sim $(CONFIG) typical --corner tt,ss_cold,ss_hot,ff_hot,ff_cold

## the controller's own bench (Icarus)
ctrl:
	$(PYTHON) tests/ctrl/run_tb.py build/ctrl

## the drawn bridge core: build/layout/db_bridge.gds (Magic, the kit's device generators), its
## area, and layout/db_bridge.png (KLayout)
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $(CURDIR)/layout/db_bridge.tcl </dev/null
	test -s build/layout/db_bridge.gds
	$(PYTHON_EXE) layout/finish.py build/layout/db_bridge.gds layout/db_bridge.png

mismatch model trim datasheet:
	@echo "make $@: not built yet (dense-bridge's first cut has no $@ target; see signoff/pending)" >&2
	@exit 1

## pytest, then the whole sign-off; prints signoff/pending and each bench's wall time
test: cosim
	$(PYTHON) -m pytest -q tests
	@echo "== signoff/pending"; grep -vE '^\s*(#|$$)' signoff/pending
	signoff run $(CONFIG); status=$$?; $(PYTHON) measure/bench_times.py build/signoff/dense-bridge; exit $$status

clean:
	rm -rf build
