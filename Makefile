# dense-bridge: build and check targets. `make test` is what CI and the README call.
SHELL := /bin/bash
CONFIG := signoff/dense-bridge.toml
PYTHON ?= python3
# Icarus 13: ngspice's d_cosim loads its run-time library, which refuses older .vvp files
IVERILOG ?= /usr/local/bin/iverilog
export TMPDIR ?= /tmp

.PHONY: tables cosim typical rdac chopk corners crossed mismatch layout extract model fit trimsteps trim datasheet test pytest signoff ctrl flow lvsfault clean

## gm/ID tables of the kit's MOS devices (tables/gmid.csv, tables/gmid.png)
tables:
	$(PYTHON) tables/gmid.py

## the controller compiled for ngspice's d_cosim (used by every conversion deck)
cosim: build/cosim/db_ctrl.vvp
build/cosim/db_ctrl.vvp: rtl/db_ctrl.sv rtl/db_ctrl_cosim.sv
	mkdir -p build/cosim
	$(IVERILOG) -g2012 -s db_ctrl_cosim -o $@ rtl/db_ctrl_cosim.sv rtl/db_ctrl.sv

## one 128-cycle conversion of the whole macro at tt: count against the ideal bridge ratio
typical: cosim extract
	signoff sim signoff/long.toml typical --corner tt

## the steered RDAC's test (design review F7): the count with BS held at 0, then at 1, through the
## wake, with the capacitance the kit leaves out of res_generic_po (outside CI)
rdac: cosim extract
	signoff sim signoff/long.toml rdac_cap --corner tt

## the trimmed conversion (trim at 25 C on the bridge, then 128 cycles) at every corner
corners: cosim extract
	signoff sim $(CONFIG) trimmed --corner tt,ss_cold,ss_hot,ff_hot,ff_cold

## each leaf's shortest bench once at the crossed corners (outside CI; the issue "Crossed corners"),
## then the bridge at the four combinations of transistor and resistor corners that complete the
## nine (design review G1, G2): bridge_dc (range and margins) at all four, bridge_codes (the trim
## terms' drift) at tt transistors with high and with low resistors
CROSSED := x_ss_cold_hv,x_ff_hot_lv,x_ss_rlow,x_ff_rhigh
NINE := x_ss_rnom,x_ff_rnom,x_tt_rhigh,x_tt_rlow
crossed: cosim extract
	signoff sim signoff/crossed.toml bias comparator integrator ota_loop bridge_dc powerdown wakeup --corner $(CROSSED)
	signoff sim signoff/crossed.toml bridge_dc --corner $(NINE)
	signoff sim signoff/crossed.toml bridge_codes --corner x_tt_rhigh,x_tt_rlow

## the chopped residual's conversion constants (benches/include/chop_k.sp) against the real bridge's
## (outside CI, ~6 minutes; run again whenever the bridge changes)
chopk: extract
	signoff sim signoff/long.toml chop_factor --corner tt

## the short benches and the trimmed conversion over 30 mismatch samples at tt, then a table of each
## sample's figures and the worst (outside CI; ~13 CPU-hours with the trimmed conversions on the
## extracted bridge, ~25 CPU-minutes a sample in run mm7; a sample on the schematic bridge took ~20
## minutes, one sample timed on a shared machine on 2026-12-21).
## The trimmed conversion runs on the bridge's schematic (--schematic): mismatch moves the bridge's DC
## ratio, which the extraction's capacitance does not; the extraction's capacitance moves the RDAC's
## edges, which make corners judges on the extracted bridge at five corners.
mismatch: cosim extract
	signoff sim signoff/mismatch.toml ota_loop integrator comparator bias --corner tt --samples 30 --out build/mismatch; s1=$$?; \
	signoff sim signoff/mismatch.toml trimmed --corner tt --samples 30 --schematic --out build/mismatch-trimmed; s2=$$?; \
	$(PYTHON) measure/mismatch_table.py build/mismatch build/mismatch-trimmed; s3=$$?; \
	test $$s1 -eq 0 && test $$s2 -eq 0 && test $$s3 -eq 0

## the controller's own bench (Icarus)
ctrl:
	$(PYTHON) tests/ctrl/run_tb.py build/ctrl

## the controller through OpenROAD-flow-scripts on sky130hd ($FLOW_HOME, DESIGN_CONFIG flow/config.mk,
## its work in build/flow/orfs), then its slack at the flow's two corners, DRC after routing, the LVS of
## its GDS (flow/lvs.py), area,
## and the controller's bench on the synthesised and the routed netlists (flow/run.py; one thread)
flow:
	$(PYTHON) flow/run.py build/flow

## the LVS of the controller's routed block against a planted difference (tests/faults/lvs_swap_nets.patch
## applied to a copy of flow/lvs.py), on the finished flow in build/flow (make flow first); outside CI
lvsfault:
	$(PYTHON) tests/lvs_fault.py build/flow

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

model:
	@echo "make $@: not built yet (dense-bridge's first cut has no $@ target; see signoff/pending)" >&2
	@exit 1

## the datasheet, doc/datasheet.md with its plots doc/datasheet_*.png, from a sign-off run folder
## (default the one make test leaves): make datasheet [RUN=folder] [WAKE=folder] [NOTE="text"]
## (doc/datasheet.py's docstring: what it reads, and every refusal; it writes nothing on one)
RUN := build/signoff/dense-bridge
datasheet:
	$(PYTHON) doc/datasheet.py "$(RUN)" $(if $(WAKE),--wake "$(WAKE)") $(if $(NOTE),--note "$(NOTE)")

## the fixed second-order fit T = c0 + c1 mu + c2 mu^2 (model/fit.json) from tt's committed curve
## (tables/bridge_tt.csv): minimax over -40 to 125 C, zero error at 25 C; prints its worst residual
fit:
	$(PYTHON) model/fit.py

## the trim's nominal transfer at tt (trim/steps_tt.json) from bridge_codes' 25 C, 1.8 V lines: one
## ngspice run at tt on the schematic, ~2.2 CPU-minutes
trimsteps:
	$(PYTHON) trim/steps.py

## the production trim at one insertion: make trim TEMP=25.0 COUNTS=run.csv [OUT=build/trim/trim.txt]
## writes the next conversion to run, or the final trim code, to OUT (trim/db_trim.py's docstring)
OUT := build/trim/trim.txt
trim:
	@test -n "$(TEMP)" -a -n "$(COUNTS)" || { echo "make trim: give TEMP=<C> and COUNTS=<csv>" >&2; exit 1; }
	$(PYTHON) trim/db_trim.py --temp "$(TEMP)" --counts "$(COUNTS)" --out "$(OUT)"

## the extracted bridge that the benches simulate: Magic's capacitance-only extraction (signoff
## extract), with the coupling between nets that stay static during a conversion moved to ground
extract: layout
	signoff extract signoff/db_bridge.toml db_bridge
	$(PYTHON) layout/ground_static_coupling.py build/extracted/db_bridge.spice build/extracted/db_bridge.static.spice

## pytest, then the drawn bridge's sign-off (DRC, LVS) and the whole macro's; prints signoff/pending,
## each bench's wall time and the two runs' CPU-minutes; then the datasheet from that run into
## build/datasheet (a check that the generator reads the run; doc/datasheet.md is committed from a
## named run by make datasheet)
test: cosim extract
	$(PYTHON) -m pytest -q tests
	@echo "== signoff/pending"; grep -vE '^\s*(#|$$)' signoff/pending
	signoff run signoff/db_bridge.toml; s1=$$?; signoff run $(CONFIG); s2=$$?; times > build/signoff-times.txt; \
	$(PYTHON) measure/bench_times.py --times build/signoff-times.txt build/signoff/db_bridge build/signoff/dense-bridge || s2=1; \
	git rev-parse HEAD > build/signoff/dense-bridge.commit 2>/dev/null || rm -f build/signoff/dense-bridge.commit; \
	$(PYTHON) doc/datasheet.py build/signoff/dense-bridge --out build/datasheet/datasheet.md --plots build/datasheet || s3=1; \
	test $$s1 -eq 0 && test $$s2 -eq 0 && test "$$s3" != 1

clean:
	rm -rf build
