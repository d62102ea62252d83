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
# the project's Python: .venv/ that flow/deps.sh makes (the deps target, before every run)
PYTHON := $(CURDIR)/.venv/bin/python
# the Python of the kit's KLayout decks and the flow's klayout.db scripts, as flow/deps.sh chose
# it (.venv/klayout_python); read when a recipe runs, so after deps. flow/*.tcl take it from here.
KLAYOUT_PY ?= $(or $(strip $(file <$(CURDIR)/.venv/klayout_python)),$(PYTHON_EXE),python3)
export KLAYOUT_PY
# parse-time questions to spec/ (standard library only: any python3 answers them)
SPEC_Q := python3 flow/spec.py
CORNERS := $(shell $(SPEC_Q) corners $(MODE))
MC_CORNER := $(shell $(SPEC_Q) runsize mc_corner $(MODE))
MC_PARTS := 1 2 3 4
BENCH_SRC := $(wildcard benches/*.inc benches/*.ctl) flow/sim.tcl flow/common.tcl $(wildcard spec/*.csv)
# the planted faults, declared once in tests/cases/faults/faults.csv
FAULT_CSV := tests/cases/faults/faults.csv
NETLIST_FAULTS := $(shell $(SPEC_Q) faults netlist $(CELL))
LAYOUT_FAULTS := $(shell $(SPEC_Q) faults layout $(CELL))
SCHEMATIC_FAULTS := $(shell $(SPEC_Q) faults schematic $(CELL))
comma := ,
space := $(subst ,, )

.PHONY: all deps kit sim layout drc lvs pex signoff postlayout faults report test clean list-runs
all: report

# pip packages and any missing tool; then the kit check that every run waits for
deps:
	@bash flow/deps.sh
kit: deps
	@tclsh flow/kit.tcl

# $(call run,view,netlist,bench,corner,tag,extra args) -> one ngspice run folder; RUNLIST keeps
# what each run is given (make list-runs prints it: tests/test_decks.py holds it against spec/)
define run
$(R)/$(1)/$(3).$(4).$(5)/results.txt: $(2) benches/$(3).spice $(BENCH_SRC) | kit
	@$(TIMED) "sim $(1) $(3) $(4) $(5)" tclsh flow/sim.tcl $(3) $(4) $(2) $(R)/$(1)/$(3).$(4).$(5) mode=$(MODE) $(6)
RUNS_$(1) += $(R)/$(1)/$(3).$(4).$(5)/results.txt
RUNLIST += $(1)|$(3)|$(4)|$(5)|$(2)|$(subst $(space),$(comma),$(strip $(6)))
endef
# the PD bench set of a view: sweep and nominal offset per corner, Monte Carlo offset at the
# Monte Carlo corner; $(3): extra arguments of the offset runs (XCAPS=sch: schematic device names)
define pd_core
$(foreach c,$(CORNERS),$(eval $(call run,$(1),$(2),pd_phase_sweep,$(c),nom)))
$(foreach c,$(CORNERS),$(eval $(call run,$(1),$(2),pd_offset_mc,$(c),nom,$(3))))
$(foreach p,$(MC_PARTS),$(eval $(call run,$(1),$(2),pd_offset_mc,$(MC_CORNER),mc$(p),mc=1 part=$(p)/4 $(3))))
endef
# the modulator set: nominal and Monte Carlo under square and sine carriers
define pd_modulator
$(foreach k,square sine,$(eval $(call run,$(1),$(2),pd_modulator,$(MC_CORNER),$(k).nom,CARRIER=$(k))))
$(foreach k,square sine,$(foreach p,$(MC_PARTS),$(eval $(call run,$(1),$(2),pd_modulator,$(MC_CORNER),$(k).mc$(p),CARRIER=$(k) mc=1 part=$(p)/4))))
endef

# schematic view: everything, plus a known 1 mV offset on V2 for the hand-analysis check
$(eval $(call pd_core,sch,$(SCH),XCAPS=sch))
$(eval $(call pd_modulator,sch,$(SCH)))
$(eval $(call run,sch,$(SCH),pd_modulator,$(MC_CORNER),square.vos,CARRIER=square VOS=1m))
# extracted view at tt: the binding PD and modulator figures again after RC extraction
$(eval $(call run,pex,$(PEX),pd_phase_sweep,tt,nom,))
$(eval $(call run,pex,$(PEX),pd_offset_mc,tt,nom,))
$(foreach p,$(MC_PARTS),$(eval $(call run,pex,$(PEX),pd_offset_mc,$(MC_CORNER),mc$(p),mc=1 part=$(p)/4)))
$(foreach p,$(MC_PARTS),$(eval $(call run,pex,$(PEX),pd_modulator,$(MC_CORNER),square.mc$(p),CARRIER=square mc=1 part=$(p)/4)))

# planted faults of $(FAULT_CSV). Netlist faults: the schematic with one parameter scaled, run
# through every PD bench; the check that must catch them is the spec rows (flow/check.py).
run/faults/%/$(CELL).spice: $(SCH) $(FAULT_CSV) flow/mutate.py
	python3 flow/mutate.py $* $(SCH) $@
$(foreach f,$(NETLIST_FAULTS),$(eval $(call pd_core,fault_$(f),run/faults/$(f)/$(CELL).spice,XCAPS=sch)))
$(foreach f,$(NETLIST_FAULTS),$(eval $(call pd_modulator,fault_$(f),run/faults/$(f)/$(CELL).spice)))
# Layout faults: the good cell script plus the fault script, judged by the same DRC or LVS step
# as the good cell. That step exits non-zero when it finds the fault, so its exit is not make's
# verdict: flow/check.py reads the result it wrote (a crash writes none and catches nothing).
define layout_fault
run/faults/$(1)/lay/$(CELL).gds: layout/$(CELL).tcl $(wildcard layout/lib/*.tcl) tests/cases/faults/$(2) flow/layout.tcl flow/gds_mark_rppd.py | kit
	@$(TIMED) "layout fault $(1)" tclsh flow/layout.tcl $(CELL) run/faults/$(1)/lay tests/cases/faults/$(2)
FAULT_RESULTS += run/faults/$(1)/$(3)/$(3).json
endef
$(foreach f,$(LAYOUT_FAULTS),$(eval $(call layout_fault,$(f),$(shell $(SPEC_Q) fault $(f) script),$(shell $(SPEC_Q) fault $(f) catch))))
run/faults/%/drc/drc.json: run/faults/%/lay/$(CELL).gds flow/drc.tcl flow/rdb_count.py
	@$(TIMED) "drc fault $*" tclsh flow/drc.tcl $< $(CELL) $(@D) || true
run/faults/%/lvs/lvs.json: run/faults/%/lay/$(CELL).gds $(SCH) flow/lvs.tcl flow/spice2cdl.tcl flow/lvsdb_check.py
	@$(TIMED) "lvs fault $*" tclsh flow/lvs.tcl $< $(CELL) $(SCH) $(@D) || true
# Schematic faults: the good layout against a mis-sized schematic, through the same LVS step.
define schematic_fault
run/faults/$(1)/lvs/lvs.json: $(GDS) run/faults/$(1)/$(CELL).spice flow/lvs.tcl flow/spice2cdl.tcl flow/lvsdb_check.py
	@$(TIMED) "lvs fault $(1)" tclsh flow/lvs.tcl $(GDS) $(CELL) run/faults/$(1)/$(CELL).spice run/faults/$(1)/lvs || true
FAULT_RESULTS += run/faults/$(1)/lvs/lvs.json
endef
$(foreach f,$(SCHEMATIC_FAULTS),$(eval $(call schematic_fault,$(f))))

sim: $(RUNS_sch)
postlayout: $(RUNS_pex)
faults: $(foreach f,$(NETLIST_FAULTS),$(RUNS_fault_$(f))) $(FAULT_RESULTS)
list-runs:
	@$(foreach r,$(RUNLIST),echo '$(r)';)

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
$(R)/measurements.json: $(RUNS_sch) $(RUNS_pex) $(foreach f,$(NETLIST_FAULTS),$(RUNS_fault_$(f))) \
		$(FAULT_RESULTS) run/drc/$(CELL)/drc.json run/lvs/$(CELL)/lvs.json $(PEX) \
		flow/measure.py flow/kit.py flow/netlist.py $(FAULT_CSV)
	$(PYTHON) flow/measure.py $(R) sch pex $(foreach f,$(NETLIST_FAULTS),fault_$(f))
# the committed views come from the full form; the short form keeps its report in its run folder
REPORT_DIR := $(if $(filter full,$(MODE)),reports,$(R))
$(REPORT_DIR)/$(CELL)_layout.png: $(GDS) flow/layout_png.py
	@mkdir -p $(@D)
	klayout -zz -r flow/layout_png.py -rd gds=$(GDS) -rd png=$@
report: $(R)/measurements.json signoff $(REPORT_DIR)/$(CELL)_layout.png spec/unmet.csv
	$(PYTHON) flow/report.py $(R) $(MODE)

test: report
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf run
