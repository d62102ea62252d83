# agate-lock: the Gilbert phase detector gilbert_pd from netlist to extracted layout.
#   make          benches (short form), layout, DRC, LVS, extraction, post-layout benches, report
#   make test     all of that, the planted faults, and the pytest suite (what .ci/run calls)
#   make MODE=full ...   the full form: 19 phases, 40 Monte Carlo samples, five corner sets
# Every step runs in its own folder under run/ (ignored); sizes and corners come from spec/.
SHELL := /bin/bash
# ngspice runs are single-threaded: make runs as many at once as there are cores
MAKEFLAGS += --jobs=$(shell nproc)
# the kit: ihp-sg13g2 unless the caller names another (which then stops at once: nokit)
PDK ?= ihp-sg13g2
export PDK
MODE ?= ci
CELL := gilbert_pd
SCH := cells/$(CELL)/$(CELL).spice
R := run/$(MODE)
LAY := run/layout
GDS := $(LAY)/$(CELL).gds
PEX := run/pex/$(CELL).pex.spice
TIMES := $(R)/times.csv
TIMED := tclsh flow/timed.tcl $(TIMES)
PYTHON ?= python3
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
CORNERS := $(shell $(PYTHON) flow/spec.py corners $(MODE))
MC_PARTS := 1 2 3 4
BENCH_SRC := $(wildcard benches/*.inc benches/*.ctl) flow/sim.tcl flow/common.tcl $(wildcard spec/*.csv)
FAULTS := rload_half quad_half

.PHONY: all deps kit sim layout drc lvs pex signoff postlayout faults report test clean
all: report

# pip packages and any missing tool; then the kit check that every run waits for
deps:
	@bash flow/deps.sh
kit: deps
	@tclsh flow/kit.tcl

# $(call run,view,netlist,bench,corner,tag,extra args) -> one ngspice run folder
define run
$(R)/$(1)/$(3).$(4).$(5)/results.txt: $(2) benches/$(3).spice $(BENCH_SRC) | kit
	@$(TIMED) "sim $(1) $(3) $(4) $(5)" tclsh flow/sim.tcl $(3) $(4) $(2) $(R)/$(1)/$(3).$(4).$(5) mode=$(MODE) $(6)
RUNS_$(1) += $(R)/$(1)/$(3).$(4).$(5)/results.txt
endef
# the PD bench set of a view: sweep and nominal offset per corner, Monte Carlo offset at tt
define pd_core
$(foreach c,$(CORNERS),$(eval $(call run,$(1),$(2),pd_phase_sweep,$(c),nom)))
$(foreach c,$(CORNERS),$(eval $(call run,$(1),$(2),pd_offset_mc,$(c),nom)))
$(foreach p,$(MC_PARTS),$(eval $(call run,$(1),$(2),pd_offset_mc,tt,mc$(p),mc=1 part=$(p)/4)))
endef
# the modulator set: nominal and Monte Carlo under square and sine carriers
define pd_modulator
$(foreach k,square sine,$(eval $(call run,$(1),$(2),pd_modulator,tt,$(k).nom,CARRIER=$(k))))
$(foreach k,square sine,$(foreach p,$(MC_PARTS),$(eval $(call run,$(1),$(2),pd_modulator,tt,$(k).mc$(p),CARRIER=$(k) mc=1 part=$(p)/4))))
endef

# schematic view: everything, plus a known 1 mV offset on V2 for the hand-analysis check
$(eval $(call pd_core,sch,$(SCH)))
$(eval $(call pd_modulator,sch,$(SCH)))
$(eval $(call run,sch,$(SCH),pd_modulator,tt,square.vos,CARRIER=square VOS=1m))
# extracted view at tt: the binding PD and modulator figures again after RC extraction
$(eval $(call run,pex,$(PEX),pd_phase_sweep,tt,nom,))
$(eval $(call run,pex,$(PEX),pd_offset_mc,tt,nom,))
$(foreach p,$(MC_PARTS),$(eval $(call run,pex,$(PEX),pd_offset_mc,tt,mc$(p),mc=1 part=$(p)/4)))
$(foreach p,$(MC_PARTS),$(eval $(call run,pex,$(PEX),pd_modulator,tt,square.mc$(p),CARRIER=square mc=1 part=$(p)/4)))
# planted netlist faults (tests/cases/faults/netlist_faults.csv), made from the schematic
run/faults/%/$(CELL).spice: $(SCH) tests/cases/faults/netlist_faults.csv flow/mutate.py
	$(PYTHON) flow/mutate.py $* $(SCH) $@
$(foreach f,$(FAULTS),$(eval $(call pd_core,fault_$(f),run/faults/$(f)/$(CELL).spice)))
$(eval $(call pd_modulator,fault_quad_half,run/faults/quad_half/$(CELL).spice))

sim: $(RUNS_sch)
postlayout: $(RUNS_pex)
faults: $(foreach f,$(FAULTS),$(RUNS_fault_$(f)))

# sign-off chain: Magic Tcl -> GDS (+ rppd marker) -> kit DRC -> kit LVS -> Magic RC extraction
layout: $(GDS)
$(GDS): layout/$(CELL).tcl $(wildcard layout/lib/*.tcl) flow/layout.tcl flow/gds_mark_rppd.py | kit
	@$(TIMED) "layout $(CELL)" tclsh flow/layout.tcl $(CELL) $(LAY)
drc: run/drc/$(CELL)/drc.json
run/drc/$(CELL)/drc.json: $(GDS) flow/drc.tcl flow/rdb_count.py
	@$(TIMED) "drc $(CELL)" tclsh flow/drc.tcl $(GDS) $(CELL) run/drc/$(CELL)
lvs: run/lvs/$(CELL)/lvs.json
run/lvs/$(CELL)/lvs.json: $(GDS) $(SCH) flow/lvs.tcl flow/spice2cdl.tcl flow/lvsdb_check.py
	@$(TIMED) "lvs $(CELL)" tclsh flow/lvs.tcl $(GDS) $(CELL) $(SCH) run/lvs/$(CELL)
pex: $(PEX)
$(PEX): $(GDS) $(SCH) flow/pex.tcl
	@$(TIMED) "pex $(CELL)" tclsh flow/pex.tcl $(GDS) $(CELL) run/pex
signoff: drc lvs pex

# measurements -> spec check -> report and the one unmet list
$(R)/measurements.json: $(RUNS_sch) $(RUNS_pex) $(foreach f,$(FAULTS),$(RUNS_fault_$(f))) flow/measure.py
	$(PYTHON) flow/measure.py $(R) sch pex $(foreach f,$(FAULTS),fault_$(f))
# the committed views come from the full form; the short form keeps its report in its run folder
REPORT_DIR := $(if $(filter full,$(MODE)),reports,$(R))
$(REPORT_DIR)/$(CELL)_layout.png: $(GDS) flow/layout_png.py
	@mkdir -p $(@D)
	klayout -zz -r flow/layout_png.py -rd gds=$(GDS) -rd png=$@
report: $(R)/measurements.json signoff $(REPORT_DIR)/$(CELL)_layout.png
	$(PYTHON) flow/report.py $(R) $(MODE)

test: report
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf run
