# agate-lock

A test-chip tile on IHP SG13G2 for a sub-10 uA loop front end (3.3 V devices only). The brief,
with its binding specification table, is `../shared/BRIEF.md`; its reference documents are in
`../shared/refs/` (index `INDEX.md`).

Four blocks run through one flow, each from netlist to extracted layout: schematic, benches over
corners and Monte Carlo, hand analysis as code, Magic Tcl layout, the kit's KLayout DRC and LVS
with a finger check beside it (`flow/fingers.py`: every device's finger count and width against
the netlist, which the kit's LVS does not compare), layout rule scripts, Magic RC extraction with
the n-well junctions Magic leaves out (`flow/wells.py`: the kit's ddnwpsub on every n-well not on
VDD) and post-layout benches, with every gate failing the build on a miss:

| block | what | report |
|---|---|---|
| `gilbert_pd` | CMOS Gilbert-cell phase detector / balanced modulator in weak inversion (2 uA tail, 1200 um^2 lower pair for the feedthrough margin), the three laws of ref 000 9.5 (switched line, two cos(phi) cases), the modulator's coherent lines against A_n, and the quad driven by the VCO through a level-shift buffer (`cells/vco_buffer`, a netlist the core will lay out) | `reports/pd.md` |
| `vco` | source-coupled multivibrator VCO (ref 000 Fig. 9.9) in CMOS weak inversion, MOS clamps, 50-200 kHz after trim on the real chain, about 0.4 uA; period jitter from transient noise sized from the cell's own `.noise` (`benches/vco_jitter.spice`, printed) | `reports/vco.md` |
| `iref` | self-biased weak-inversion beta-multiplier reference (I = UT*ln(K)/R, PTAT, cascoded K device), 4-bit resistor trim, capacitive start-up, bias outputs for the PD's tail, the VCO buffer and the VCO's control range; its core bench measures the core current (reference + PD + VCO + buffer) | `reports/iref.md` |
| `core` | the core laid out whole: the three cells and the VCO buffer (`cells/vco_buffer`) as instances of one Magic top cell (`cells/core/core.spice`, `layout/core.tcl`), the reference's IPD on the PD's tail, the VCO driving the quad through the buffer; DRC, LVS and finger check of the whole, the layout rule scripts on its GDS, its extraction with the wells, a first post-layout check at tt beside the cells' figures | `reports/core.md` |

LVS's verdict rests on the `.lvsdb` cross-reference alone (`flow/lvsdb_check.py`; `run_lvs.py`
exits 0 on a mismatch): every circuit pair Match; every net, device, pin and subcircuit pair
matched with a partner on both sides; no device pair that the compare matched with a warning (how
the kit deck reports a W or L one 5 nm grid step off); and every matched pin pair of one name,
compared without case, on the top circuit and on every cell pair where both pins carry a name (the
compare pairs pins by the topology of their nets and calls two pins of different names Match, so
its statuses alone pass two trim bits labelled on each other's routes). The deck's log line ("Netlists don't match")
is recorded beside it (`lvs.json` `log_mismatch`) and may only make a good cell's verdict worse;
a planted fault counts as caught only on the cross-reference's verdict (`xref_match`), never on
the log. The shared case `../shared/cases/c-lvs-pins` (two ports swapped on an instance line and
in a cell's `.subckt` line, two pin labels swapped in the core layout, one W and one L moved by
5 nm) is planted in `tests/cases/faults/faults.csv` (column `case`) and held by
`tests/test_lvs_pins.py`: each damage on the cells its table names, each caught by LVS alone.

A layout's GDS follows every script its build sources, not only its own: `flow/layout.tcl` records
them (a trace on Tcl's `source` in the Magic run) in `run/layout/<cell>/<cell>.d`, which the
Makefile includes, so an edit to a cell's script rebuilds the core that draws it, and the core's
DRC, LVS, extraction and post-layout runs follow. The shared case `../shared/cases/c-core-deps`
(copied to `tests/fixtures/c-core-deps`) runs in every CI run on a scratch copy of the built
checkout (`tests/test_core_deps.py`): the OUTP/OUTN labels of the VCO's and of the PD's script
exchanged, `make lvs BLOCK=core` must rebuild the core and find the mismatch at the first run.

A block is its netlist `cells/<block>/<block>.spice`, its row in `spec/blocks.csv` (cell, the kit
corner axes its devices depend on, its layout rule scripts), its rows in `spec/spec.csv` (column
`block`), its runs in `spec/benches.csv`, its benches in `benches/`, its `layout/<block>.tcl`, and
its own measurement code `flow/block_<block>.py` (figures, hand analysis, report sections).
Nothing else in the flow names a block. A bench may hold other blocks' cells beside its own
(`spec/benches.csv` column `uses`): the VCO's tuning bench runs on the reference's real trim chain
and the reference's core bench holds all three cells; they run in the same view (schematic,
extracted, or a planted fault's netlist in its block's place).

## Two commands (a fresh machine of the `chip` kind)

    export PDK=ihp-sg13g2 && make          # the main job, every block: benches (short form: tt + two
                                           # extremes), layout, DRC, LVS, layout rules, extraction,
                                           # post-layout benches, reports
    export PDK=ihp-sg13g2 && make test     # all of the above, the planted faults and the pytest suite

`make BLOCK=vco ...` runs one block (its rows, faults and report only); `make test` always runs
every block, since the suite holds them all.

Both install what they need first: `flow/deps.sh` makes the project's Python environment `.venv/`
(with the `python3` first on PATH, pyenv's 3.11 or Debian's 3.13) holding the pins of
`requirements.txt`, and takes a missing tool from Debian's packages (apt-get). make runs the
flow's Python in `.venv/` (only the standard-library `flow/spec.py` questions at parse time run
with plain `python3`). deps.sh is idempotent: about 1 s when all is there. `.ci/run` calls
`flow/deps.sh` and `make test`, and prints the unmet list.
`make MODE=full` runs the full form (every mos x res or mos x cap corner a block depends on: 15
sets at 27 C (res and cap share a row's bcs/typ/wcs), plus tt at -40 and 125 C where a bench asks; 19 phases, 40 Monte Carlo samples, at tt and the two
extremes where a bench asks (the PD's offset, feedthrough and phase sweep; the reference's codes, the core current and the
VCO's trim chain), each with that corner's `*_mismatch` sections; each of the last three sigmas is held against its
Pelgrom sum from the kit's mismatch cards and the netlist's W*L, and CI's 8 seeds sample by sample against the printed draws) and
writes the committed reports `reports/*.md` with their plots.
The shell's default `PDK` on these machines is sky130A: any kit other than ihp-sg13g2, or a kit
missing under `PDK_ROOT`, stops the flow at once with `nokit: <name>`.

## Tree: spec -> benches -> measurements -> checks

| folder | what |
|---|---|
| `spec/` | `spec.csv` every row of the brief (brief value, limit in force, min/max, unit, bench, the conditions of spec/conditions.csv its bench reads (printed beside the row in every report; a test holds them against the bench's own placeholders), revision reason (held empty: a limit never changes), block), `blocks.csv` the blocks, `benches.csv` every run of a block (tag, arguments (a value `@NAME@` takes the condition NAME),  Monte Carlo, corner selectors per view, the run whose results it needs, the other blocks' cells it holds), `corners.csv` corner sets, `runs.csv` run sizes, phases, seeds, sweep grids and the Monte Carlo corners (selector `mc`: one corner; `mcs`: tt and the two extremes in the full form, tt in CI; `full:<selector>` a selector in the full form only), `conditions.csv` bench conditions and design values (bias, drive levels, tones, ramps and sweeps: the benches and the hand analysis read them), `limits.csv` the blocks' own gates that are not brief rows, `layout_rules.csv` the layout rule scripts' limits, `centroid_groups.csv` the matched device groups each block's centroid check holds, `brief.csv` the brief's inventory (every item the brief asks for, its words, its built-when rule, what builds it), `unmet.csv` the unmet ledger, `release.csv` |
| `cells/<block>/` | schematic netlists (ngspice X-form, the source; the LVS M/R/C form is generated from it) |
| `layout/` | Magic Tcl layout, one cell per file |
| `benches/` | ngspice decks and control snippets (`@CTL:..@` pasted in by `flow/sim.tcl`) |
| `flow/` | `sim.tcl` one ngspice run per folder; `bench_args.py` a run's arguments from its block's code; `layout.tcl`, `drc.tcl`, `lvs.tcl`, `pex.tcl` sign-off (`spice2cdl.tcl` the LVS netlist with its finger table, `fingers.py` the finger check on the LVS database, `wells.py` the n-well junctions pex.tcl adds), `guard_ring.py` the VCO's layout rule script (on the core: the MIMs of the cells that declare it); `centroid.py` the common-centroid check (matched groups of spec/centroid_groups.csv named from the GDS by their nets); `layout_rule.py` what the rule scripts share (layer table, limits, verdict); `mutate.py` the planted netlist faults (a parameter scaled or stepped by a signed delta, a device removed, a net moved, two nets of an instance line or two ports of a `.subckt` line swapped, within one named cell); `measure.py` the measuring step, `block_<block>.py` each block's figures, hand analysis and report sections; `kit.py` values read from the kit's model files, `netlist.py` sizes read from a cell netlist (both for the hand analysis); `check.py` the gate, the fault verdicts, the ledger and the release rule; `inventory.py` the brief's inventory and its built-when rules; `confirm.py` the table confirmed from hand analysis (reports/spec.md); `report.py` |
| `tests/` | pytest; `tests/cases/` inputs the project writes (`faults/faults.csv`: every planted fault, declared once, with the check meant to catch it and the shared case it answers), `tests/fixtures/` files from elsewhere |
| `reports/` | committed report, datasheet and plots |
| `run/` | (ignored) one folder per run: `run/<mode>/<view>/<bench>.<corner>.<tag>/` |

Make targets: `sim`, `layout`, `drc`, `lvs`, `pex`, `signoff`, `postlayout`, `faults`, `report`,
`test`, `clean`, `list-runs` (what every ngspice run is given). Runs are single-threaded ngspice
processes; parallelism comes from `make -j`.

## Tools and packages

Everything the brief names is served on this machine kind: ngspice 45 (with the kit's OSDI
models), Magic 8.3, KLayout 0.30 with the kit's DRC/LVS decks, Tcl 8.6 with tcllib, OpenVAF,
Verilator, Icarus, xschem. Nothing was substituted. What `flow/deps.sh` does:

- `.venv/` in the repository root (ignored), from PyPI: numpy 2.4.6, matplotlib 3.11.2,
  pytest 9.2.0 (pinned in `requirements.txt`; pip runs only when an import shows another version).
  A broken `.venv/` (say, of a python that is gone) is made anew.
- The Python of the kit's KLayout DRC/LVS decks and of the flow's `klayout.db` scripts:
  `$PYTHON_EXE` where it imports `klayout.db` (the machine image's), else `.venv/` with
  klayout 0.30.12 from PyPI. Its path is written to `.venv/klayout_python`; make exports it as
  `KLAYOUT_PY`.
- Tools, checked at usable versions: klayout >= 0.29.11, ngspice >= 42 (it must load the kit's
  OSDI models and solve one sg13_hv_nmos operating point), magic 8.3, tclsh 8.6 with tcllib. A
  missing one comes from Debian (apt-get update, then install); one that cannot (Debian 13 has no
  magic) or is too old stops it with one line naming the tool.

## Status

The unmet list (printed by CI, and at the end of every report) holds every binding row not yet
met, every planted fault not yet caught, and every item of the brief not yet built. The items are
the brief's inventory `spec/brief.csv`: one line for every row, block, bench, view, layout property
and fault the brief asks for, in the brief's own words (a test holds each phrase against the brief
and every bullet, sentence and deliverable of the milestones and the CI paragraph against a line),
with a "built when" rule `flow/inventory.py` evaluates from the repository and the run (a block:
DRC 0, LVS match and extracted; a bench: every run of the form left results; a row: measured on the
schematic and the extracted view; a fault: planted and judged; a view: generated and its own check
passed) and what will build it. The list must equal the committed ledger `spec/unmet.csv` (row,
fault or `build:<item>`; brief value, limit, the shift a fault may cause, why, what will close it,
and for a row that cannot be met its analysis and three recorded attempts with their best figures,
each naming its trial: `trials/<name>/` holds what was tried as files, `change.patch` against this
tree, `blocks` and `README.md`, and `make trial TRIAL=<name>` (`flow/trial.tcl`) applies it to a
copy in `run/trials/<name>/` and runs the project's own flow there; an attempt that names no trial
the repository holds does not count, and must say it "cannot be remade"):
`make report` fails on any difference, so a met row that regresses, a row met but still in the
ledger, a fault that moves a row more than its ledger entry says, an item built but still in the
ledger or a built item that breaks all fail CI. No release is cut (`spec/release.csv`) while the
list holds an item, except a binding row whose ledger line carries its analysis and three attempts
that can be remade (`flow/check.py` remade_attempts; `tests/test_inventory.py`).

Every binding row's limit is the brief's figure, and `flow/spec.py` stops on one that differs: a
limit never changes. `reports/spec.md` (`flow/confirm.py`) confirms the table from hand analysis:
each binding row's hand prediction from its block's hand law at the worst corner, beside the
measured worst on the schematic, extracted and over the Monte Carlo, its margin, and whether hand
and simulation agree within the brief's factor of 2.

The phase detector misses pd_offset and pd_linearity, and both rows stand in the unmet list: no
release can be cut. The offset is mostly charge per edge over I_tail*T, so it grows as f/I_tail
(per V2 edge: the lower pair's gate-drain coupling, the X nodes' swing, its channel charge; per V1
edge under the VCO's slow edges: the X node's dip), and the transfer follows it: a zero crossing
moved by d deg shifts the whole line I*R*(2*phi/pi - 1) by d/90 of full scale. Both rows are judged
over the PD's working range, not at one comfortable point: besides the bench's 100 kHz (2 uA tail
for the offset, 0.5 uA for the sweep), at the top of the VCO's range (200 kHz) with the biases the
core gives the PD there (its IBIAS is the reference's IPD, 4.571 times the VCO's control current,
so at 200 kHz at least 4.571 x I_ctl(200 kHz) of the VCO's own sweep at the corner), under ideal
squares (`spec/benches.csv` pd_offset_mc top and pd_phase_sweep top, nominal at every 27 C corner,
and their topmc, the Monte Carlo) and driven by the VCO through its buffer with the buffer's bias
from the reference too (pd_vco_drive top: offset at quadrature and the whole phase sweep), on the
schematic and on the extracted view, each at tt and the two extremes (`tests/test_spec.py` holds
every nominal run a binding row reads at those three corners in CI, in every view it runs).
There the cell misses both rows (CI form, VCO-driven top, ff_bcs / tt / ss_wcs):

| row | schematic | extracted | limit |
|---|---|---|---|
| pd_offset [deg] | -4.05 / -3.48 / -3.07 | -6.36 / -5.58 / -4.98 | 3 |
| pd_linearity [% FS] | 4.50 / 3.87 / 3.41 | 7.19 / 6.33 / 5.65 | 5 |

Under ideal squares at the top the extracted view gives -4.51 / -3.87 / -3.40 deg and 5.20 / 4.47 /
3.92 % FS; at the bench's 100 kHz both rows are met (-1.75 deg, 2.02 % FS extracted). The figures
are in the unmet list CI prints and in the PD report's "top of the working range" tables. The
shared cases `c-pd-offset-range` and `c-pd-linearity-range` (copied to `tests/fixtures/`) run on
both views in every CI run, and their worst points are held against the rows' figures
(`tests/test_pd_offset_range.py`, `tests/test_pd_linearity_range.py`). What will close them is a
redesign of the edge charge (the ledger lines in `spec/unmet.csv`, with the attempt): the trial
`trials/pd-neutralized` (a 100/6 um lower pair and cross-coupled MIM neutralization, laid out DRC-
and LVS-clean with the core; `make trial TRIAL=pd-neutralized` remakes it, its figures are in
`trials/pd-neutralized/README.md`) brings the extracted ideal-square top to -0.9..-1.2 deg and
meets pd_linearity (4.54 % FS extracted under the VCO) but leaves the VCO-driven top at
-3.6..-3.9 deg extracted (the X node's dip at the VCO's slow V1 edges), so it is not merged: the
V1 edges need the buffer's attention too, and the PD's hand analysis has no term for the
neutralization yet. Issue 20 first drew that trial on a branch that was
lost; issue 28 drew it again from the ledger's description, and its figures are the redrawn
trial's, measured by the command above.

The committed full-form reports (`reports/*.md`, from `make MODE=full`) predate these gates and
were not regenerated in issues 20, 25 and 26 (the full form takes about 9 CPU-hours): their
pd_offset and pd_linearity lines are the 100 kHz figures, and `reports/spec.md` calls both rows
"confirmed" and `reports/pd.md` "met", which no longer holds. CI's short-form reports
(`run/ci/*.md`, `run/ci/spec.md`: both rows NOT confirmed) and its unmet list carry the judged
figures; the next full-form run rewrites them.

CI's cost: every step make runs is one thread, and `flow/ci_cost.py` sums their times
(`run/ci/times.csv`); `.ci/run` prints the sum and its own wall time, and the gate ci_steps_cpu
(`spec/limits.csv`, `tests/test_ci_cost.py`) holds the short form to 110 CPU-min. Measured on clean
clones: before issue 22, 116 CPU-min and 60.5 min on two cores; after it, 75 CPU-min and 42 min on
two cores with the machine's other six cores busy (memory-bound ngspice runs slow each other down,
so that is an upper figure), and 88 CPU-min and 20 min with six cores. Issues 25 and 26 added the
top of the range's sweeps and the extracted VCO-driven top at three corners over the whole sweep
(its step 600 per period in CI, within 0.1 % of 1000's offset): a clean clone then took 37.5 min
on two cores (`taskset -c 0,1`; three other cores ran a trial for its first 20 minutes), 65
CPU-min of steps, 965 tests. Two cores are thus inside the brief's 60 minutes with about 20
minutes to spare, not more: the open rows' benches will need their own room. What made room: the extracted view's VCO benches take 400 steps per
period in CI (their period repeats within 0.02 % of a 5x finer step; `spec/runs.csv` column
ci_pex), the schematic's 800 (within 0.06 %; its sharper edges need more), the VCO-driven PD bench
800 and 1000 (its phase points need the period steady to 100 ppm), the full form 1000 on all; the
planted netlist faults run their benches at tt in CI (the trim chain's at three corners, where the
half timing capacitor is caught with margin) and are judged against the good cell on the runs both
hold (`flow/check.py` common); the wells bench and the start-up benches of the extracted view run
at tt in CI.

Period jitter (stretch row vco_jitter): the brief asks for trnoise sources sized from .noise. In
ngspice 45 `trnoise` draws its white noise from a pool seeded by the process id, not by `setseed`,
so two runs of the same deck differ; the figure therefore comes from `trrandom` Gaussian sources
of the same density (which `setseed` does seed), and a `trnoise` run at tt is printed beside it as
a cross-check (`benches/vco_jitter.spice`).
