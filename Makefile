# agate-lock: every block of spec/blocks.csv from netlist to extracted layout, one set of rules.
#   make          benches (short form: tt + two extremes), layout, DRC, LVS, layout rule scripts,
#                 extraction, post-layout benches, check and report, for every block
#   make test     all of that, the planted faults, and the pytest suite (what .ci/run calls)
#   make BLOCK=vco ...   one block (its rows, faults and report only; make test always runs all)
#   make MODE=full ...   the full form: every corner of the block's matrix, 40 Monte Carlo samples
# A block is its folder cells/<block>/, its rows in spec/spec.csv, its runs in spec/benches.csv,
# its layout/<block>.tcl and its measurement functions (flow/block_<block>.py); nothing here
# names a block. Every step runs in its own folder under run/ (ignored).
SHELL := /bin/bash
# ngspice runs are single-threaded: make runs as many at once as there are cores
MAKEFLAGS += --jobs=$(shell nproc)
# the kit: ihp-sg13g2 unless the caller names another (which then stops at once: nokit)
PDK ?= ihp-sg13g2
export PDK
MODE ?= ci
R := run/$(MODE)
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
BLOCKS := $(shell $(SPEC_Q) blocks)
BLOCK ?= $(BLOCKS)
# what a run reads besides its deck: the snippets, the runner, and the spec tables that feed a deck
# or a run's arguments (not the ledger, the release flag, the inventory, the limits or the layout
# rules: an edit to those re-measures and re-judges without re-simulating)
SIM_TABLES := $(filter-out spec/unmet.csv spec/release.csv spec/brief.csv spec/limits.csv spec/layout_rules.csv spec/centroid_groups.csv,$(wildcard spec/*.csv))
BENCH_SRC := $(wildcard benches/*.inc benches/*.ctl) flow/sim.tcl flow/common.tcl $(SIM_TABLES)
FAULT_CSV := tests/cases/faults/faults.csv
# every cell netlist: a cell's schematic may .include others (cells/core/core.spice holds its cells)
CELL_NETLISTS := $(wildcard cells/*/*.spice)
# the spec tables the layout rule scripts read (limits; flow/centroid.py's device groups)
RULE_TABLES := spec/layout_rules.csv spec/centroid_groups.csv
# the committed views come from the full form; the short form keeps its reports in its run folder
REPORT_DIR := $(if $(filter full,$(MODE)),reports,$(R))
comma := ,
space := $(subst ,, )
bar := |

.PHONY: all deps kit sim layout drc lvs rules pex signoff postlayout faults report test clean list-runs trial
all: report

# pip packages and any missing tool; then the kit check that every run waits for
deps:
	@bash flow/deps.sh
kit: deps
	@tclsh flow/kit.tcl

# needs: view/bench.tag (flow/spec.py needs_view: the run's own view, or the schematic's run of
# another block's bench where that block has no such view) at the same corner -> its results file
needs = $(R)/$(dir $(3))$(basename $(notdir $(3))).$(2).$(subst .,,$(suffix $(notdir $(3))))/results.txt
# ---- simulations: every run of spec/benches.csv for the blocks asked for -------------------
# One run: block view bench corner tag dut args(comma-joined) needs deps. deps: the netlists of the
# other blocks' cells the deck holds (spec/benches.csv uses), in the same view. A run that needs another
# (bench.tag at the same corner, in the view flow/spec.py needs_view names) waits for its results, and the block's measurement
# code turns them into this run's arguments (flow/bench_args.py: sizes read from the netlist,
# the trim code, the linearity grid); a block without such code gets none.
# a run depends on its block's measurement module only where that module gives runs their arguments
# (bench_args): an edit to a block's figures or report then re-measures without re-simulating
$(foreach b,$(BLOCKS),$(eval ARGS_SRC_$(b) := $(shell grep -l '^def bench_args' flow/block_$(b).py 2>/dev/null)))
define run
$(R)/$(2)/$(3).$(4).$(5)/results.txt: $(6) $(if $(filter-out -,$(9)),$(subst $(comma),$(space),$(9))) benches/$(3).spice $(BENCH_SRC) flow/bench_args.py $(ARGS_SRC_$(1)) $(if $(filter-out -,$(8)),$(call needs,$(2),$(4),$(8))) | kit
	@$(TIMED) "sim $(2) $(3) $(4) $(5)" tclsh flow/sim.tcl $(3) $(4) $(6) $(R)/$(2)/$(3).$(4).$(5) mode=$(MODE) $(subst $(comma),$(space),$(7)) $$$$($(PYTHON) flow/bench_args.py $(1) $(3) $(4) $(6) $(if $(filter-out -,$(8)),$(call needs,$(2),$(4),$(8)),-))
RUNS_$(1)_$(2) += $(R)/$(2)/$(3).$(4).$(5)/results.txt
RUNS_$(1) += $(R)/$(2)/$(3).$(4).$(5)/results.txt
RUNLIST_$(1) += $(2)|$(3)|$(4)|$(5)|$(6)|$(7)
endef
w = $(word $(1),$(subst $(bar),$(space),$(2)))
# the rules of every block's runs, whatever BLOCK says: a run may need another block's run (the PD's
# working-range top takes the VCO's sweep); only the runs of the blocks asked are made, with what they need
$(foreach r,$(shell $(SPEC_Q) runs $(MODE) $(BLOCKS)),$(eval $(call run,$(call w,1,$(r)),$(call w,2,$(r)),$(call w,3,$(r)),$(call w,4,$(r)),$(call w,5,$(r)),$(call w,6,$(r)),$(call w,7,$(r)),$(call w,8,$(r)),$(call w,9,$(r)))))

# ---- planted faults of $(FAULT_CSV) ----------------------------------------------------------
# Netlist faults: the block's schematic (its .include'd cells inlined) with one change of
# flow/mutate.py (a parameter scaled or stepped, a device removed, a net moved, two nets or ports
# swapped), run through the block's benches (spec/benches.csv, column fault); the spec rows must
# catch them (flow/check.py). A schematic fault's netlist is made by the same rule.
define netlist_fault
run/faults/$(1)/$(2).spice: cells/$(2)/$(2).spice $(CELL_NETLISTS) $(FAULT_CSV) flow/mutate.py flow/netlist.py
	python3 flow/mutate.py $(1) cells/$(2)/$(2).spice $$@
endef
# Layout faults: the good cell script plus the fault script, judged by the same DRC, LVS or layout
# rule step as the good cell. That step exits non-zero when it finds the fault, so its exit is not
# make's verdict: flow/check.py reads the result it wrote (a crash writes none and catches nothing;
# an LVS fault is caught only by the cross-reference's verdict, xref_match, never by the deck log).
define layout_fault
run/faults/$(1)/lay/$(2).gds: layout/$(2).tcl $(wildcard layout/lib/*.tcl) tests/cases/faults/$(3) flow/layout.tcl flow/gds_mark_rppd.py | kit
	@$$(TIMED) "layout fault $(1)" tclsh flow/layout.tcl $(2) run/faults/$(1)/lay tests/cases/faults/$(3)
$(call judge_$(if $(filter drc lvs,$(4)),$(4),rule),$(1),$(2),$(4))
FAULT_RESULTS_$(2) += run/faults/$(1)/$(4)/$(4).json
endef
define judge_drc
run/faults/$(1)/drc/drc.json: run/faults/$(1)/lay/$(2).gds flow/drc.tcl flow/rdb_count.py
	@$$(TIMED) "drc fault $(1)" tclsh flow/drc.tcl $$< $(2) $$(@D) || true
endef
define judge_lvs
run/faults/$(1)/lvs/lvs.json: run/faults/$(1)/lay/$(2).gds $(CELL_NETLISTS) flow/lvs.tcl flow/spice2cdl.tcl flow/lvsdb_check.py
	@$$(TIMED) "lvs fault $(1)" tclsh flow/lvs.tcl $$< $(2) cells/$(2)/$(2).spice $$(@D) || true
endef
define judge_rule
run/faults/$(1)/$(3)/$(3).json: run/faults/$(1)/lay/$(2).gds flow/$(3).py $(RULE_TABLES) cells/$(2)/$(2).spice
	@mkdir -p $$(@D); $$(TIMED) "$(3) fault $(1)" $$(KLAYOUT_PY) flow/$(3).py $$< $(2) $$@ || true
endef
# Schematic faults: the good layout against a mis-sized schematic, through the same LVS step (and
# the finger check on that LVS database when the fault is meant for it: same total W, other fingers).
define schematic_fault
run/faults/$(1)/lvs/lvs.json: run/layout/$(2)/$(2).gds run/faults/$(1)/$(2).spice flow/lvs.tcl flow/spice2cdl.tcl flow/lvsdb_check.py
	@$$(TIMED) "lvs fault $(1)" tclsh flow/lvs.tcl run/layout/$(2)/$(2).gds $(2) run/faults/$(1)/$(2).spice run/faults/$(1)/lvs || true
$(if $(filter fingers,$(3)),$(call judge_fingers,run/faults/$(1)/lvs,run/faults/$(1)/fingers,$(2),fingers fault $(1))
FAULT_RESULTS_$(2) += run/faults/$(1)/fingers/fingers.json,FAULT_RESULTS_$(2) += run/faults/$(1)/lvs/lvs.json)
endef
# The finger check (flow/fingers.py) on an LVS run's database and finger table: $(1) the LVS run
# folder, $(2) the check's folder, $(3) the cell, $(4) the step's label. It judges, it does not
# stop the flow: flow/check.py reads its JSON.
define judge_fingers
$(2)/fingers.json: $(1)/lvs.json flow/fingers.py $(RULE_TABLES)
	@mkdir -p $$(@D); $$(TIMED) "$(4)" $$(KLAYOUT_PY) flow/fingers.py $$$$(ls $(1)/lvs/*.lvsdb 2>/dev/null | head -1) $(1)/$(3).cdl.fingers $(3) $$@ || true
endef

# ---- sign-off chain of a block: Magic Tcl -> GDS (+ rppd marker) -> kit DRC -> kit LVS ->
# the block's layout rule scripts -> Magic RC extraction -------------------------------------
define block
$(foreach f,$(shell $(SPEC_Q) faults layout $(1)),$(eval $(call layout_fault,$(f),$(1),$(shell $(SPEC_Q) fault $(f) script),$(shell $(SPEC_Q) fault $(f) catch))))
$(foreach f,$(shell $(SPEC_Q) faults schematic $(1)),$(eval $(call schematic_fault,$(f),$(1),$(shell $(SPEC_Q) fault $(f) catch))))
RULES_$(1) := $(shell $(SPEC_Q) block $(1) layout_rules)
GDS_$(1) := run/layout/$(1)/$(1).gds
run/layout/$(1)/$(1).gds: layout/$(1).tcl $(wildcard layout/lib/*.tcl) flow/layout.tcl flow/gds_mark_rppd.py | kit
	@$$(TIMED) "layout $(1)" tclsh flow/layout.tcl $(1) run/layout/$(1)
run/drc/$(1)/drc.json: run/layout/$(1)/$(1).gds flow/drc.tcl flow/rdb_count.py
	@$$(TIMED) "drc $(1)" tclsh flow/drc.tcl $$< $(1) run/drc/$(1)
run/lvs/$(1)/lvs.json: run/layout/$(1)/$(1).gds $(CELL_NETLISTS) flow/lvs.tcl flow/spice2cdl.tcl flow/lvsdb_check.py
	@$$(TIMED) "lvs $(1)" tclsh flow/lvs.tcl $$< $(1) cells/$(1)/$(1).spice run/lvs/$(1)
$(call judge_fingers,run/lvs/$(1),run/fingers/$(1),$(1),fingers $(1))
# extraction with the n-well junctions (flow/wells.py); the netlist without them beside it
run/pex/$(1)/$(1).pex.spice: run/layout/$(1)/$(1).gds cells/$(1)/$(1).spice flow/pex.tcl flow/wells.py
	@$$(TIMED) "pex $(1)" tclsh flow/pex.tcl $$< $(1) run/pex/$(1)
# a layout rule script judges, it does not stop the flow: flow/check.py reads its JSON (the inner
# eval runs while call expands this block, so its recipe takes single-escaped $$). Besides the GDS
# a script reads its limits (and group lists) from RULE_TABLES and the block's schematic (device names).
$(foreach k,$(shell $(SPEC_Q) block $(1) layout_rules),$(eval run/$(k)/$(1)/$(k).json: run/layout/$(1)/$(1).gds flow/$(k).py $(RULE_TABLES) cells/$(1)/$(1).spice
	@mkdir -p $$(@D); $$(TIMED) "$(k) $(1)" $$(KLAYOUT_PY) flow/$(k).py $$< $(1) $$@ || true))
$(REPORT_DIR)/$(1)_layout.png: run/layout/$(1)/$(1).gds flow/layout_png.py
	@mkdir -p $$(@D)
	klayout -zz -r flow/layout_png.py -rd gds=$$< -rd png=$$@
SIGNOFF_$(1) := run/drc/$(1)/drc.json run/lvs/$(1)/lvs.json run/fingers/$(1)/fingers.json run/pex/$(1)/$(1).pex.spice $(foreach k,$(shell $(SPEC_Q) block $(1) layout_rules),run/$(k)/$(1)/$(k).json)
# the fault views of the block's runs: its own netlist faults and those of the blocks it uses
NETLIST_FAULTS_$(1) := $(shell $(SPEC_Q) faultviews $(1))
endef
# a GDS depends on every script its build sourced, not only its own (layout/core.tcl draws the four
# cells from their scripts): flow/layout.tcl writes them beside the GDS as <cell>.d, read here (none
# before the first build, which makes every GDS anyway)
-include $(wildcard run/layout/*/*.d run/faults/*/lay/*.d)
# every block's rules, whatever BLOCK says: a deck of one block may hold another block's cell
# (its extraction) or fault netlist; only the targets of the blocks asked are made
$(foreach b,$(BLOCKS),$(eval $(call block,$(b))))
# fault netlists of every block: a deck of one block may hold another block's fault netlist
$(foreach b,$(BLOCKS),$(foreach f,$(shell $(SPEC_Q) faults netlist $(b)) $(shell $(SPEC_Q) faults schematic $(b)),$(eval $(call netlist_fault,$(f),$(b)))))

sim: $(foreach b,$(BLOCK),$(RUNS_$(b)_sch))
postlayout: $(foreach b,$(BLOCK),$(RUNS_$(b)_pex))
faults: $(foreach b,$(BLOCK),$(foreach f,$(NETLIST_FAULTS_$(b)),$(RUNS_$(b)_fault_$(f))) $(FAULT_RESULTS_$(b)))
layout: $(foreach b,$(BLOCK),run/layout/$(b)/$(b).gds)
drc: $(foreach b,$(BLOCK),run/drc/$(b)/drc.json)
lvs: $(foreach b,$(BLOCK),run/lvs/$(b)/lvs.json run/fingers/$(b)/fingers.json)
rules: $(foreach b,$(BLOCK),$(foreach k,$(RULES_$(b)),run/$(k)/$(b)/$(k).json))
pex: $(foreach b,$(BLOCK),run/pex/$(b)/$(b).pex.spice)
signoff: $(foreach b,$(BLOCK),$(SIGNOFF_$(b)))
list-runs:
	@$(foreach r,$(foreach b,$(BLOCK),$(RUNLIST_$(b))),echo '$(r)';)

# ---- measurements -> spec check -> report and the one unmet list ---------------------------
# one measurement file per block (make BLOCK=x leaves the others as they are); flow/report.py
# merges those of the blocks asked into $(R)/measurements.json, which the check and the tests read
define measure_block
$(R)/measure/$(1).json: $(RUNS_$(1)) $(FAULT_RESULTS_$(1)) $(SIGNOFF_$(1)) flow/measure.py $(wildcard flow/block_*.py) \
		flow/kit.py flow/netlist.py flow/inventory.py $(FAULT_CSV) $(wildcard spec/*.csv)
	MODE=$(MODE) $(PYTHON) flow/measure.py $(R) $(1)
endef
$(foreach b,$(BLOCK),$(eval $(call measure_block,$(b))))
report: $(foreach b,$(BLOCK),$(R)/measure/$(b).json) $(foreach b,$(BLOCK),$(REPORT_DIR)/$(b)_layout.png) spec/unmet.csv
	$(PYTHON) flow/report.py $(R) $(MODE) $(BLOCK)

# the suite holds every block: make test runs them all whatever BLOCK says
test:
	@$(MAKE) --no-print-directory report BLOCK="$(BLOCKS)"
	$(PYTHON) -m pytest -q tests

# a design attempt of the ledger remade from its files: trials/<TRIAL>/change.patch applied to a
# copy of the tree in run/trials/<TRIAL>/, its blocks run there (flow/trial.tcl)
trial: kit
	tclsh flow/trial.tcl $(TRIAL)

clean:
	rm -rf run
